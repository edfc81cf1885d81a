matlo: whole sequence with the sequencer acting: wake, 0 to 2 mA, EN low, wake again

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd} 165u {dvdd} 165.005u 0 230u 0 230.005u {dvdd})
ren en_src en 1k
iload vout 0 pwl(0 0 75u 0 76u 1m 105u 1m 106u 2m 135u 2m 136u 0)

.control
set num_threads=1
save v(vout) v(pgood) v(dvdd) v(en) v(pg_cmp)

* no step limit until VOUT nears the comparator's trip
* nostepsizelimit lifts the 20 ns of tran 20n to a fiftieth of the run, and ngspice reads it again
* at every resume. A larger step through the comparator's slow trip has stalled the solver at the
* generator's pnpMPA, so the trip keeps the 20 ns.
set nostepsizelimit
stop when v(vout) > 1.1
tran 20n 300u
let running = time[length(time) - 1] lt 299e-6

* 20 ns through the trip and 1 us after it
delete all
unset nostepsizelimit
stop when v(pg_cmp) > 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 1e-6
let running = time[length(time) - 1] lt 299e-6
delete all
stop when time > $&t_stop
if running
  resume
end
let running = time[length(time) - 1] lt 299e-6

* no step limit until EN rises again and VOUT nears the trip
delete all
set nostepsizelimit
stop when time > 230u
if running
  resume
end
let running = time[length(time) - 1] lt 299e-6
delete all
stop when v(vout) > 1.1
if running
  resume
end
let running = time[length(time) - 1] lt 299e-6

* 20 ns through the second trip and 1 us after it
delete all
unset nostepsizelimit
stop when v(pg_cmp) > 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 1e-6
let running = time[length(time) - 1] lt 299e-6
delete all
stop when time > $&t_stop
if running
  resume
end
let running = time[length(time) - 1] lt 299e-6

* no step limit for the rest
delete all
set nostepsizelimit
if running
  resume
end

let pgood_mid = v(pgood) - 0.5*v(dvdd)
meas tran t_first when pgood_mid=0 rise=1
meas tran t_second when pgood_mid=0 rise=1 from=230u
meas tran v_idle find v(vout) at=72u
meas tran v_1ma find v(vout) at=102u
meas tran v_2ma find v(vout) at=132u
meas tran v_idle_again find v(vout) at=162u
meas tran v_rewake find v(vout) at=298u
let first = (t_first - 2u)*1e6
let second = (t_second - 230u)*1e6
echo "wake_us = $&first"
echo "rewake_us = $&second"
let err = (v_idle/1.2 - 1)*100
echo "vout_err_pct = $&err"
let err = (v_1ma/1.2 - 1)*100
echo "vout_err_pct = $&err"
let err = (v_2ma/1.2 - 1)*100
echo "vout_err_pct = $&err"
let err = (v_idle_again/1.2 - 1)*100
echo "vout_err_pct = $&err"
let err = (v_rewake/1.2 - 1)*100
echo "vout_err_pct = $&err"
.endc
.end
