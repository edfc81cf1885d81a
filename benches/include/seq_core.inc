* trim code 4, the sequencer, the core and PGOOD's load, for benches with a clock of their own

* static trim, code 4
rtrim2 dvdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xseq dvdd 0 clk en vin_ok pg_cmp trim2 trim1 trim0 bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pgood ph1 ph2 filt
+ matlo_seqd
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok
+ matlo_core
xload_pgood pgood_buf pgood dvdd 0 sg13g2_buf_1
