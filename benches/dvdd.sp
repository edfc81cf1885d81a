matlo: DVDD ramped up with EN low, removed while regulating, then returned for a second wake

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}

* dvdd: up from 5 us to 15 us, down from 70 us to 75 us, up again from 130 us to 135 us
vdvdd dvdd 0 pwl(0 0 5u 0 15u {dvdd} 70u {dvdd} 75u 0 130u 0 135u {dvdd})

* reference and bias current, each through 1 kOhm
vref_src vref_src 0 0.5
rref vref_src vref 1k
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* clock, en and trim collapse with dvdd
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

ven en_src 0 pwl(0 0 20u 0 20.005u {dvdd} 77u {dvdd} 77.005u 0 140u 0 140.005u {dvdd})
xen en_drv en_src dvdd 0 sg13g2_buf_1
ren en_drv en 1k

* The sequencer's bridges switch at half of the nominal dvdd, not of the ramping supply, and its
* state does not follow dvdd. EN is held low while dvdd is below its range, so the asynchronous
* reset keeps the logic in the state that a sequencer powered up with EN low would be in.
.include $ROOT/benches/include/seq_core.inc
.include $ROOT/benches/include/load.inc


.control
set num_threads=1
save v(vin) v(vout) v(pgood) v(dvdd) v(en) i(vin) v(xcore.xloop.env) v(xcore.xloop.ben)
+ v(xcore.xloop.runv) v(xcore.xloop.bad) v(xcore.xloop.filtvb) v(xcore.xloop.ph1v) v(xcore.xloop.ph2v)

* run until pgood rises on the second wake, then 6 us more for the settled output
let t_stop = 195u
stop when v(pgood) > 0.8 when time > 141u
tran 1u $&t_stop
let t_end = time[length(time) - 1] + 6u
if t_end < t_stop
  delete all
  stop when time > $&t_end
  resume
end
let t_end = time[length(time) - 1]
let settled_from = t_end - 5u

let nominal = v(dvdd)[length(v(dvdd)) - 1]
let half = 0.5*nominal
let pgood_mid = v(pgood) - half
let en_mid = v(en) - half

* first wake, after dvdd came up with EN low
meas tran t_en when en_mid=0 rise=1
meas tran t_pgood when pgood_mid=0 rise=1 from=20u to=70u
meas tran v_final avg v(vout) from=65u to=70u
meas tran v_peak max v(vout) from=20u to=70u
meas tran v_at_pgood find v(vout) at=t_pgood
let wake = (t_pgood - t_en)*1e6
let overshoot = (v_peak - v_final)/v_final*100
let pgood_error = (v_at_pgood - v_final)/v_final*100
echo "wake_us = $&wake"
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"

* dvdd removed: pgood below half of the present dvdd 1 us after dvdd passes half its level, and
* whenever dvdd is above half its level until EN is raised again. Below that a buffer on dvdd has
* no defined output level.
meas tran t_dvdd_half when v(dvdd)=$&half fall=1
let pgood_from = t_dvdd_half + 1u
meas tran pgood_falling find v(pgood) at=$&pgood_from
meas tran dvdd_falling find v(dvdd) at=$&pgood_from
let pgood_excess = (v(pgood) - 0.5*v(dvdd))*(v(dvdd) gt half) - 10m
meas tran pgood_off_max max pgood_excess from=$&pgood_from to=140u
let pgood_off_ok = (pgood_falling lt 0.5*dvdd_falling) and (pgood_off_max lt 0)
echo "pgood_off_ok = $&pgood_off_ok"

* safe state with dvdd absent, 45 us after it fell
meas tran env_off find v(xcore.xloop.env) at=120u
meas tran ben_off find v(xcore.xloop.ben) at=120u
meas tran run_off find v(xcore.xloop.runv) at=120u
meas tran bad_off find v(xcore.xloop.bad) at=120u
meas tran vin_level find v(vin) at=120u
let low = 0.1*vin_level
meas tran bypass_off find v(xcore.xloop.filtvb) at=120u
meas tran ph1_off find v(xcore.xloop.ph1v) at=120u
meas tran ph2_off find v(xcore.xloop.ph2v) at=120u
let safe_ok = (env_off lt low) and (ben_off lt low) and (run_off lt low) and (bad_off gt vin_level - low)
let safe_ok = safe_ok and (bypass_off gt vin_level - low) and (ph1_off lt low) and (ph2_off lt low)
echo "safe_ok = $&safe_ok"
meas tran v_off find v(vout) at=120u
let vout_off_mv = v_off*1e3
echo "vout_off_mv = $&vout_off_mv"

* vin current with dvdd absent, before its first ramp and after the run
meas tran supply_start avg i(vin) from=1u to=5u
meas tran supply_after avg i(vin) from=120u to=130u
let absent_start = -supply_start*1e6
let absent_after = -supply_after*1e6
echo "dvdd_absent_ua = $&absent_start"
echo "dvdd_absent_ua = $&absent_after"

* second wake, after dvdd and the clock came back with EN low
meas tran t_en_again when en_mid=0 rise=2
meas tran t_pgood_again when pgood_mid=0 rise=1 from=140u to=$&t_end
meas tran v_final_again avg v(vout) from=$&settled_from to=$&t_end
meas tran v_peak_again max v(vout) from=140u to=$&t_end
meas tran v_at_pgood_again find v(vout) at=t_pgood_again
let wake = (t_pgood_again - t_en_again)*1e6
let overshoot = (v_peak_again - v_final_again)/v_final_again*100
let pgood_error = (v_at_pgood_again - v_final_again)/v_final_again*100
echo "wake_us = $&wake"
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"
.endc
.end
