matlo: VIN ramped from 0 V with EN high, the clock running and 1 mA of load

.include $ROOT/benches/include/core.inc
.param ramp=10u
.csparam ramp_time={ramp}
vin vin 0 pwl(0 0 {ramp} {vdd})
.include $ROOT/benches/include/seq.inc
ren dvdd en 1k
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
save v(vin) v(vout) v(pgood) v(dvdd) v(vref_src) v(xcore.xloop.vreff)

* run until pgood is high, then 11 us more for the settled output and on to 100 us after it for
* VREFF, which must hold VREF once the filter runs
* VOUT settles for about 20 us after VIN stops rising (1 ms ramp at tt), so the run goes on to at
* least 40 us after the ramp.
let stop_time = ramp_time + 200u
let settled_from = ramp_time + 40u
stop when v(pgood) > 0.8 when time > $&settled_from

* Start from every node at 0 V. At VIN = 0 V the operating point differs from this only in the DVDD
* domain, which settles within nanoseconds. ngspice cannot find that point at ss_cold because the
* VIN-good detector's sense nodes fall to subnormal floating-point values, which end in NaN.
tran 1u $&stop_time uic
let t_end = time[length(time) - 1] + 101u
if t_end < stop_time
  delete all
  stop when time > $&t_end
  resume
end
let t_end = time[length(time) - 1]
let t_settled = t_end - 90u
let final_from = t_settled - 10u

let pgood_mid = v(pgood) - 0.5*v(dvdd)
meas tran t_pgood when pgood_mid=0 rise=1
meas tran v_final avg v(vout) from=$&final_from to=$&t_settled
meas tran v_peak max v(vout) to=$&t_settled
meas tran v_at_pgood find v(vout) at=t_pgood
let overshoot = (v_peak - v_final)/v_final*100
let pgood_error = (v_at_pgood - v_final)/v_final*100
let after_ramp = (t_pgood - ramp_time)*1e6
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"
echo "pgood_after_ramp_us = $&after_ramp"

* VREFF against the reference from the first good flag to 100 us after it
* The reference is taken at its source, ahead of the pin's 1 kOhm, because the bypass's gate
* charge kicks the pin by about 15 mV for a nanosecond as it opens.
let t_hold = t_pgood + 100u
let vreff_error = v(xcore.xloop.vreff) - v(vref_src)
meas tran error_high max vreff_error from=$&t_pgood to=$&t_hold
meas tran error_low min vreff_error from=$&t_pgood to=$&t_hold
let worst = (abs(error_high) + abs(error_low) + abs(abs(error_high) - abs(error_low)))/2*1e3
echo "vreff_err_mv = $&worst"
.endc
.end
