* clock, then the trim, sequencer and core

* 1 MHz clock with 5 ns edges, through 1 kOhm
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k

* breakpoints at the ends of the clock's edges
* ngspice drops some of the clock's own once steps pass about 50 ns, and the sequencer then sees
* the edge up to 40 ns late.
vmark mark 0 pulse(0 1 0.505u 495n 500n 5n 1u)
rmark mark 0 1k

.include $ROOT/benches/include/seq_core.inc
