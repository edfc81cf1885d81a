matlo: VIN ramped from 0 V in 10 us with EN low, the sequencer held in reset with its clock running

.include $ROOT/benches/include/core.inc
.param ramp=10u
.csparam t_range = {ramp*1.5/vdd}
vin vin 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 {dvdd}
ren en 0 1k

* reference and bias current come up over the same ramp, each through 1 kOhm
bref_src vref_src 0 v = 0.5*v(vin)/{vdd}
rref vref_src vref 1k
bbias 0 ibias_src i = 5u*v(vin)/{vdd}
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

.include $ROOT/benches/include/sequenced.inc

* the load mirror's current falls to zero below about 0.1 V, as a front end that is powered down
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
save v(vin) v(vout)

* every node from 0 V, as at power-up
tran 20n 20u uic

* VIN is within its range from 1.5 V on
meas tran peak_any max v(vout)
meas tran peak_range max v(vout) from=$&t_range
let vin_at_peak = vecmax(v(vin)*(v(vout) ge (peak_any - 10u)))
let vout_mv = peak_range*1e3
let vout_any = peak_any*1e3
echo "vout_mv = $&vout_mv"
echo "peak_any_mv = $&vout_any"
echo "vin_at_peak_v = $&vin_at_peak"
.endc
.end
