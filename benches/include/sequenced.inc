* clock, trim, sequencer and core

* 1 MHz clock with 5 ns edges, through 1 kOhm
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k

* breakpoints at the ends of the clock's edges
* ngspice drops some of the clock's own once steps pass about 50 ns, and the sequencer then sees
* the edge up to 40 ns late.
vmark mark 0 pulse(0 1 0.505u 495n 500n 5n 1u)
rmark mark 0 1k

* static trim, code 4
rtrim2 dvdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xseq dvdd 0 clk en vin_ok pg_cmp trim2 trim1 trim0 bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pgood ph1 ph2 filt
+ matlo_seqd
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok
+ matlo_core
xload_pgood pgood_buf pgood dvdd 0 sg13g2_buf_1
