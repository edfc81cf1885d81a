matlo: EN low for 2 us, then the wake that follows

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}

.include $ROOT/benches/include/seq.inc
.include $ROOT/benches/include/load.inc

* the pulse follows a trigger that latches once the operating point is past: in the soft start (on_pgood=0) at once when VOUT first
* passes 0.3 V, and while regulating (on_pgood=1) 5 us after PGOOD first rises; a fixed time
* cannot serve both, because the vin-good start moves the wake by 4 us over the corners
vmode mode 0 {on_pgood}
.param pulse_delay = {on_pgood > 0.5 ? 5 : 0}
.csparam timer_delay = {pulse_delay}
vdelay delay 0 {pulse_delay}
btrigger trigger_set 0 v = ((v(mode)*(v(pgood) > 0.5*v(dvdd)) + (1 - v(mode))*(v(vout) > 0.3) > 0.5) || (v(trigger) > 0.5 && time > 1e-6)) ? 1 : 0
rtrigger trigger_set trigger 1k
ctrigger trigger 0 1p
btimer 0 timer i = v(trigger) > 0.5 ? 1e-6 : 0
ctimer timer 0 1p
rtimer timer 0 1g

* EN rises at 2 us, and is low for 2 us once the timer, at 1 V a microsecond, passes the delay.
* A buffer on dvdd gives the switched level a real edge: the bare step stopped ngspice at the
* vin-good detector's pnpMPA at tt as the detector was disabled.
ven en_base 0 pwl(0 0 2u 0 2.005u {dvdd})
ben en_src 0 v = (v(timer) > v(delay) + 0.001 && v(timer) < v(delay) + 2) ? 0 : v(en_base)
xen_drv en_drv en_src dvdd 0 sg13g2_buf_1
ren en_drv en 1k

.control
set num_threads=1
save v(en) v(pgood) v(dvdd) v(vout) v(trigger) v(timer)

* steps of at most 50 ns, and 20 ns through each edge of the pulse
* Free steps put the peak of the soft start 20 uV above a run with a 5 ns limit, and 50 ns keeps it
* within 5 uV. A longer step that took in the trigger and the EN fall together stopped ngspice at
* ss_cold, at the vin-good detector's pnpMPA. Each edge is therefore crossed by stopping every 20 ns,
* since a stop at a given time is also a breakpoint.
let t_stop = 115u
let fine = 20n
let fall_end = timer_delay + 0.1
let return_from = timer_delay + 1.5
let return_end = timer_delay + 2.1
if timer_delay > 0
  let fall_from = timer_delay - 0.5
  stop when v(timer) > $&fall_from
else
  stop when v(vout) > 0.2
end
tran 50n $&t_stop

let last = length(time) - 1
while (v(timer)[last] < fall_end) and (time[last] < t_stop)
  let t_next = time[last] + fine
  delete all
  stop when time > $&t_next
  resume
  let last = length(time) - 1
end

if time[last] < t_stop
  delete all
  stop when v(timer) > $&return_from
  resume
end
let last = length(time) - 1
while (v(timer)[last] < return_end) and (time[last] < t_stop)
  let t_next = time[last] + fine
  delete all
  stop when time > $&t_next
  resume
  let last = length(time) - 1
end

* then until pgood rises again, and 10 us more for the settled output
if time[last] < t_stop
  delete all
  stop when v(pgood) > 0.8
  resume
end
let t_end = time[length(time) - 1] + 10u
if t_end < t_stop
  delete all
  stop when time > $&t_end
  resume
end

let en_mid = v(en) - 0.5*v(dvdd)
let pgood_mid = v(pgood) - 0.5*v(dvdd)
meas tran t_low_edge when en_mid=0 fall=1
meas tran t_return when en_mid=0 rise=2
meas tran t_pgood when pgood_mid=0 rise=1 td=$&t_low_edge
let t_end = time[length(time)-1]

* settled output from 5 us after pgood to the end
let t_settled = t_pgood + 5e-6
meas tran v_final avg v(vout) from=$&t_settled to=$&t_end
meas tran v_low find v(vout) at=$&t_low_edge
meas tran v_kick max v(vout) from=$&t_low_edge to=$&t_return
meas tran v_peak max v(vout) from=$&t_low_edge to=$&t_end
meas tran v_pgood find v(vout) at=$&t_pgood

* state when EN falls, and pgood while EN is low
let t_before = t_low_edge - 0.1e-6
let t_after = t_low_edge + 0.5e-6
meas tran pgood_before find v(pgood) at=$&t_before
meas tran pgood_while_low max v(pgood) from=$&t_after to=$&t_return

let kick = (v_kick - v_low)*1e3
let overshoot = (v_peak - v_final)/v_final*100
let pgood_error = (v_pgood - v_final)/v_final*100
let vout_at_low = v_low/v_final*100
let pgood_at_low = pgood_before gt 0.5*v(dvdd)[0]
let pgood_cleared = pgood_while_low lt 0.1*v(dvdd)[0]
let rewake = (t_pgood - t_return)*1e6
echo "kick_mv = $&kick"
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"
echo "vout_at_low_pct = $&vout_at_low"
echo "pgood_at_low = $&pgood_at_low"
echo "pgood_cleared = $&pgood_cleared"
echo "rewake_us = $&rewake"
.endc
.end
