matlo: wake-up from EN to PGOOD with the sequencer acting

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
save v(en) v(pgood) v(dvdd) v(vout) v(run) v(pg_cmp) v(filt)

* no step limit until VOUT nears the comparator's trip
* nostepsizelimit lifts the 20 ns of tran 20n to a fiftieth of the run, and ngspice reads it again
* at every resume. A larger step through the comparator's slow trip stalled the solver at the
* generator's pnpMPA (ss_cold, 2.0 V, 2 mA), so the trip keeps the 20 ns.
set nostepsizelimit
stop when v(vout) > 1.1
tran 20n 80u
let running = time[length(time) - 1] lt 79e-6

* 20 ns through the trip and 1 us after it
delete all
unset nostepsizelimit
stop when v(pg_cmp) > 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 1e-6
let running = time[length(time) - 1] lt 79e-6
delete all
stop when time > $&t_stop
if running
  resume
end
let running = time[length(time) - 1] lt 79e-6

* no step limit until PGOOD rises, then on in steps of 2 us until VOUT moves by less than 0.5 uV
* in one, and for at least 6 us, which holds the bypass opening and the filter's first phases
* The output still settles by up to 0.014% after PGOOD at ss_hot, with a time constant of about
* 2 us. The last step then holds the final value to about 1 uV, the resolution of the measures.
* If PGOOD never rises, the measures fail.
delete all
set nostepsizelimit
stop when v(pgood) > 0.5
if running
  resume
end
let t_least = time[length(time) - 1] + 6e-6
let moved = 1
while moved gt 0.5e-6
  let running = time[length(time) - 1] lt 77e-6
  let v_last = v(vout)[length(time) - 1]
  let t_stop = time[length(time) - 1] + 2e-6
  delete all
  stop when time > $&t_stop
  let moved = 0
  if running
    resume
    let moved = abs(v(vout)[length(time) - 1] - v_last)
    if time[length(time) - 1] lt t_least
      let moved = 1
    end
  end
end
let t_end = time[length(time) - 1]
let t_settled = t_end - 2e-6

let en_mid = v(en) - 0.5*v(dvdd)
let pgood_mid = v(pgood) - 0.5*v(dvdd)
meas tran t_en when en_mid=0 rise=1
meas tran t_pgood when pgood_mid=0 rise=1
let run_mid = v(run) - 0.5*v(dvdd)
meas tran t_run when run_mid=0 rise=1
meas tran v_final avg v(vout) from=$&t_settled to=$&t_end
meas tran v_peak max v(vout) from=2u to=$&t_end
meas tran v_pgood find v(vout) at=t_pgood
let band_low = 0.99*v_final
meas tran t_band when v(vout)=band_low rise=last
let wake = (t_pgood - t_en)*1e6
let overshoot = (v_peak - v_final)/v_final*100
let pgood_error = (v_pgood - v_final)/v_final*100
echo "wake_us = $&wake"
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"
let settle = (t_band - t_run)*1e6
let margin = (t_pgood - t_band)*1e6
echo "settle_us = $&settle"
echo "count_margin_us = $&margin"

* bypass opening at the good flag: VOUT within the 5 us after it, and PGOOD to the end
let filt_mid = v(filt) - 0.5*v(dvdd)
meas tran t_filt when filt_mid=0 rise=1
let t_window = t_filt + 5u
meas tran v_open find v(vout) at=t_filt
meas tran v_open_high max v(vout) from=$&t_filt to=$&t_window
meas tran v_open_low min v(vout) from=$&t_filt to=$&t_window
let rise = v_open_high - v_open
let fall = v_open - v_open_low
let step = (rise + fall + abs(rise - fall))/2*1e3
echo "bypass_step_mv = $&step"
let t_after = t_pgood + 0.1u
meas tran pgood_low min pgood_mid from=$&t_after to=$&t_end
let held = pgood_low gt 0
echo "pgood_held = $&held"
.endc
.end
