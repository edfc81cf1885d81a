matlo: quiescent current from VIN at no load, once settled

* no load source: the figure is defined at no load, where VOUT carries only its divider
.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k

.control
set num_threads=1
save i(vin) v(vout) v(pg_cmp)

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

* no step limit for the rest
delete all
set nostepsizelimit
if running
  resume
end

meas tran supply avg i(vin) from=70u to=80u
let iq = -supply*1e6
echo "iq_ua = $&iq"
.endc
.end
