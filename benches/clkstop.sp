matlo: clock stopped in GOOD, then a load step that pulls VOUT below the comparator's trip

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference and bias current, each through 1 kOhm
vref_src vref_src 0 0.5
rref vref_src vref 1k
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* 1 MHz clock with 5 ns edges that stops low after 70 cycles, 10 us past the specification's wake-up limit
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u 70)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k

* breakpoints at the ends of the clock's edges
* ngspice drops some of the clock's own once steps pass about 50 ns, and the sequencer then sees
* the edge up to 40 ns late.
vmark mark 0 pulse(0 1 0.505u 495n 500n 5n 1u 70)
rmark mark 0 1k

.include $ROOT/benches/include/seq_core.inc

* nmos mirror load, 0.1 mA stepping to 2 mA in 100 ns at 75 us
iload_ref 0 load_gate pwl(0 0.1m 75u 0.1m 75.1u 2m)
xload_ref load_gate load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40
xload vout load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40

.control
set num_threads=1
save v(vout) v(pgood) v(pg_cmp) v(clk) v(dvdd)

* no step limit until VOUT nears the comparator's trip
* nostepsizelimit lifts the 20 ns of tran 20n to a fiftieth of the run, and ngspice reads it again
* at every resume. A larger step through the comparator's slow trip has stalled the solver at the
* generator's pnpMPA, so the trip keeps the 20 ns.
set nostepsizelimit
stop when v(vout) > 1.1
tran 20n 85u
let running = time[length(time) - 1] lt 84e-6

* 20 ns through the trip and 1 us after it
delete all
unset nostepsizelimit
stop when v(pg_cmp) > 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 1e-6
let running = time[length(time) - 1] lt 84e-6
delete all
stop when time > $&t_stop
if running
  resume
end
let running = time[length(time) - 1] lt 84e-6

* no step limit until the load step
delete all
set nostepsizelimit
stop when time > 75u
if running
  resume
end
let running = time[length(time) - 1] lt 84e-6

* 20 ns from the load step until PGOOD has fallen and 1 us after it
* PG_CMP reaches the sequencer at the first time point after its crossing, so the delay keeps
* the 20 ns limit.
delete all
unset nostepsizelimit
stop when v(pgood) < 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 1e-6
let running = time[length(time) - 1] lt 84e-6
delete all
stop when time > $&t_stop
if running
  resume
end
let running = time[length(time) - 1] lt 84e-6

* no step limit for the rest
delete all
set nostepsizelimit
if running
  resume
end

let half = 0.5*v(dvdd)[0]
let pgood_mid = v(pgood) - half
let cmp_mid = v(pg_cmp) - half
let clk_mid = v(clk) - half
meas tran t_clk_last when clk_mid=0 fall=70
meas tran pgood_before find v(pgood) at=75u
meas tran t_cmp when cmp_mid=0 fall=1 from=75u
meas tran t_drop when pgood_mid=0 fall=1 from=75u
meas tran clk_after max v(clk) from=71u to=85u
let delay = (t_drop - t_cmp)*1e9
let droop_ok = (t_clk_last lt 75u) and (clk_after lt 0.1*half) and (pgood_before gt 1.8*half) and (t_drop gt t_cmp)
echo "droop_ok = $&droop_ok"
echo "pgood_delay_ns = $&delay"
.endc
.end
