matlo: wake-up at an extreme trim code, with an output error that selects it

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference and bias current, each through 1 kOhm
vref_src vref_src 0 0.5
rref vref_src vref 1k
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* 1 MHz clock with 5 ns edges, through 1 kOhm
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k

* breakpoints at the ends of the clock's edges
* ngspice drops some of the clock's own once steps pass about 50 ns, and the sequencer then sees
* the edge up to 40 ns late.
vmark mark 0 pulse(0 1 0.505u 495n 500n 5n 1u)
rmark mark 0 1k

* trim pins from the code, each through 1 kOhm
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vtrim2 trim2_src 0 {dvdd*bit2}
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 {dvdd*bit1}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 {dvdd*bit0}
rtrim0 trim0_src trim0 1k

* output error as a dc offset from the pass stage's tap FBO to the ota input FBI.
* The loop holds FBI at VREF, so VOUT scales by (0.5 V - offset)/0.5 V. The trim search of
* matlo/accuracy.py and matlo/trim.py picks the code whose output lies nearest 1.2 V, which
* is code 0 for an untrimmed error above +3.6% and code 7 below -2.4%. The offsets put the
* untrimmed output at tt, 0.07% low on its own, at +4.17% and -2.91%, where those codes bring
* it back to 1.2 V (printed as trimmed_err_pct).
.param offset={code == 0 ? -21.2e-3 : (code == 7 ? 14.2e-3 : 0)}
voffset fbi fbo dc {offset}

xseq dvdd 0 clk en vin_ok pg_cmp trim2 trim1 trim0 bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pgood ph1 ph2 filt
+ matlo_seqd
xloop vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok fbo fbi
+ matlo_loop
xload_pgood pgood_buf pgood dvdd 0 sg13g2_buf_1

ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
save v(en) v(pgood) v(dvdd) v(vout) v(pg_cmp)

* no step limit until VOUT nears the comparator's trip
* nostepsizelimit lifts the 20 ns of tran 20n to a fiftieth of the run, and ngspice reads it again
* at every resume. A larger step through the comparator's slow trip has stalled the solver at the
* generator's pnpMPA, so the trip keeps the 20 ns.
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

* no step limit until PGOOD rises, then 5 us more and on in steps of 2 us until VOUT moves by
* less than 0.5 uV in one
* If PGOOD never rises, the measures fail.
delete all
set nostepsizelimit
stop when v(pgood) > 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 5e-6
let running = time[length(time) - 1] lt 77e-6
delete all
stop when time > $&t_stop
if running
  resume
end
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
  end
end
let t_end = time[length(time) - 1]

let en_mid = v(en) - 0.5*v(dvdd)
let pgood_mid = v(pgood) - 0.5*v(dvdd)
meas tran t_en when en_mid=0 rise=1
meas tran t_pgood when pgood_mid=0 rise=1

* settled output from 5 us after pgood to the end
let t_settled = t_pgood + 5e-6
meas tran v_final avg v(vout) from=$&t_settled to=$&t_end
meas tran v_peak max v(vout) from=$&t_en to=$&t_end
meas tran v_pgood find v(vout) at=$&t_pgood

let wake = (t_pgood - t_en)*1e6
let overshoot = (v_peak - v_final)/v_final*100
let pgood_error = (v_pgood - v_final)/v_final*100
let trimmed = (v_final/1.2 - 1)*100
echo "wake_us = $&wake"
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"
echo "trimmed_err_pct = $&trimmed"
.endc
.end
