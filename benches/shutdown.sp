matlo: shutdown from a regulated output, VIN current and discharge

* no load source: with EN low VOUT is discharged, and a load would drive it below VSS
.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd} 60u {dvdd} 60.005u 0)
ren en_src en 1k

.control
set num_threads=1
save i(vin) v(vout) v(en) v(dvdd) v(pg_cmp)

* no step limit until VOUT nears the comparator's trip
* nostepsizelimit lifts the 20 ns of tran 20n to a fiftieth of the run, and ngspice reads it again
* at every resume. A larger step through the comparator's slow trip has stalled the solver at the
* generator's pnpMPA, so the trip keeps the 20 ns.
set nostepsizelimit
stop when v(vout) > 1.1
tran 20n 115u
let running = time[length(time) - 1] lt 114e-6

* 20 ns through the trip and 1 us after it
delete all
unset nostepsizelimit
stop when v(pg_cmp) > 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 1e-6
let running = time[length(time) - 1] lt 114e-6
delete all
stop when time > $&t_stop
if running
  resume
end
let running = time[length(time) - 1] lt 114e-6

* no step limit for the rest
delete all
set nostepsizelimit
if running
  resume
end

let en_mid = v(en) - 0.5*v(dvdd)
meas tran t_off when en_mid=0 fall=1
meas tran v_off find v(vout) at=t_off
meas tran v_peak max v(vout) from=60u to=115u
meas tran v_after find v(vout) at=110u
meas tran supply avg i(vin) from=105u to=115u
let ishdn = -supply*1e6
let vout_after = v_after*1e3
let kick = (v_peak - v_off)*1e3
echo "ishdn_ua = $&ishdn"
echo "vout_mv = $&vout_after"
echo "kick_mv = $&kick"
.endc
.end
