matlo: VIN ramped from 0 V in 10 us with EN low, the sequencer held in reset with its clock running

.include $ROOT/benches/include/core.inc
vin vin 0 pwl(0 0 10u {vdd})
.csparam t_range = {10u*1.5/vdd}
vdvdd dvdd 0 {dvdd}
ren en 0 1k

* reference and bias current come up over the same ramp, each through 1 kOhm
bref_src vref_src 0 v = 0.5*v(vin)/{vdd}
rref vref_src vref 1k
bbias 0 ibias_src i = 5u*v(vin)/{vdd}
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k

* static trim, code 4
rtrim2 dvdd trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xseq dvdd 0 clk en vin_ok pg_cmp trim2 trim1 trim0 bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pgood ph1 ph2 filt
+ matlo_seqd
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok
+ matlo_core
xload_pgood pgood_buf pgood dvdd 0 sg13g2_buf_1

* the load mirror's current falls to zero below about 0.1 V, as a front end that is powered down
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
save v(vin) v(vout) v(xcore.xloop.gate)

* every node from 0 V, as at power-up
tran 20n 20u uic

* VIN is within its range from 1.5 V on
meas tran peak_any max v(vout)
meas tran peak_range max v(vout) from=$&t_range to=20u
let vin_at_peak = vecmax(v(vin)*(v(vout) ge (peak_any - 10u)))
let vout_mv = peak_range*1e3
let vout_any = peak_any*1e3
echo "vout_mv = $&vout_mv"
echo "peak_any_mv = $&vout_any"
echo "vin_at_peak_v = $&vin_at_peak"
.endc
.end
