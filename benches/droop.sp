matlo: a droop that drops PG_CMP closes the reference filter's bypass, with the sequencer acting

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k

* nmos mirror load: 0 to 2 mA in 1 us at 60 us, the largest step of the loadstep bench
iload_ref 0 load_gate pwl(0 0 60u 0 61u 2m)
xload_ref load_gate load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40
xload vout load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40

.control
set num_threads=1
save v(vout) v(pgood) v(pg_cmp) v(dvdd) v(filt) v(vref_src) v(xcore.xloop.vreff)

* no step limit until VOUT nears the comparator's trip
set nostepsizelimit
stop when v(vout) > 1.1
tran 20n 160u
let running = time[length(time) - 1] lt 159e-6

* 20 ns through the trip, the load step and PG_CMP's return, and 1 us after it
delete all
unset nostepsizelimit
stop when v(pg_cmp) > 0.5
if running
  resume
end
let running = time[length(time) - 1] lt 159e-6
delete all
set nostepsizelimit
stop when time > 59u
if running
  resume
end
let running = time[length(time) - 1] lt 159e-6
delete all
unset nostepsizelimit
stop when v(pg_cmp) < 0.5
if running
  resume
end
let running = time[length(time) - 1] lt 159e-6
delete all
stop when v(pg_cmp) > 0.5
if running
  resume
end
let t_stop = time[length(time) - 1] + 1e-6
let running = time[length(time) - 1] lt 159e-6
delete all
stop when time > $&t_stop
if running
  resume
end
let running = time[length(time) - 1] lt 159e-6

* no step limit until PGOOD returns, then 12 us more
delete all
set nostepsizelimit
stop when v(pgood) > 0.5 when time > 62u
if running
  resume
end
let t_stop = time[length(time) - 1] + 12e-6
let running = time[length(time) - 1] lt 147e-6
delete all
stop when time > $&t_stop
if running
  resume
end

let pgood_mid = v(pgood) - 0.5*v(dvdd)
let filt_mid = v(filt) - 0.5*v(dvdd)
meas tran t_drop when pgood_mid=0 fall=1
meas tran t_return when pgood_mid=0 rise=2
meas tran t_closed when filt_mid=0 fall=1
let t_window = t_return + 10u
* the reference is taken at its source, ahead of the pin's 1 kOhm, which the bypass's gate charge
* kicks by about 15 mV for a nanosecond as it opens
let vreff_error = v(xcore.xloop.vreff) - v(vref_src)
meas tran error_high max vreff_error from=$&t_return to=$&t_window
meas tran error_low min vreff_error from=$&t_return to=$&t_window
let worst = (abs(error_high) + abs(error_low) + abs(abs(error_high) - abs(error_low)))/2*1e3
let dropped = (t_drop gt 60u) and (t_closed gt 60u)
echo "pgood_dropped = $&dropped"
echo "vreff_err_mv = $&worst"
let back = (t_return - 60u)*1e6
echo "pgood_back_us = $&back"
.endc
.end
