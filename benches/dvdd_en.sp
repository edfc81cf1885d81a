matlo: DVDD ramped up with EN already high, then a wake with the sequencer acting

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}

* dvdd: up from 1 us to 6 us
vdvdd dvdd 0 pwl(0 0 1u 0 6u {dvdd})

* reference and bias current, each through 1 kOhm
vref_src vref_src 0 0.5
rref vref_src vref 1k
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* clock and en follow dvdd, en from a driver tied high at its input
* The clock's swing follows dvdd, as a driver on dvdd would give it. A buffer's 0.2 ns output
* edges took two thirds of the run's time points.
vclk clk_unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk_src 0 v = v(dvdd)*v(clk_unit)
rclk clk_src clk 1k

* breakpoints at the ends of the clock's edges
* ngspice drops some of the clock's own once steps pass about 50 ns, and the sequencer then sees
* the edge up to 40 ns late.
vmark mark 0 pulse(0 1 0.505u 495n 500n 5n 1u)
rmark mark 0 1k

xen en_drv dvdd dvdd 0 sg13g2_buf_1
ren en_drv en 1k

* The bridges switch at half of the nominal dvdd and the sequencer's state does not follow dvdd,
* so this bench shows the analog side of the power-up reset: VIN_OK stays low until dvdd has
* passed the level at which the cells work. The logic side is the Icarus reset test.
.include $ROOT/benches/include/seq_core.inc
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
save v(vout) v(pgood) v(dvdd) v(vin_ok)

* run until pgood rises, then 6 us more for the settled output
let t_stop = 64u
stop when v(pgood) > 0.8
tran 1u $&t_stop
let t_end = time[length(time) - 1] + 6u
if t_end < t_stop
  delete all
  stop when time > $&t_end
  resume
end
let t_end = time[length(time) - 1]
let settled_from = t_end - 4u

let nominal = v(dvdd)[length(v(dvdd)) - 1]
let pgood_mid = v(pgood) - 0.5*nominal

* dvdd at which vin_ok first reads high to cells on the present dvdd
let ok_level = v(vin_ok) - 0.5*v(dvdd) - 10m
meas tran t_ok when ok_level=0 rise=1 from=1u
meas tran dvdd_ok find v(dvdd) at=t_ok
let dvdd_at_ok = dvdd_ok
echo "dvdd_at_ok_v = $&dvdd_at_ok"

* wake from dvdd entering its range, 90% of its level
let range_level = 0.9*nominal
meas tran t_range when v(dvdd)=$&range_level rise=1
meas tran t_pgood when pgood_mid=0 rise=1 from=1u
meas tran v_final avg v(vout) from=$&settled_from to=$&t_end
meas tran v_peak max v(vout) from=1u to=$&t_end
meas tran v_at_pgood find v(vout) at=t_pgood
let wake = (t_pgood - t_range)*1e6
let overshoot = (v_peak - v_final)/v_final*100
let pgood_error = (v_at_pgood - v_final)/v_final*100
echo "wake_us = $&wake"
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"
.endc
.end
