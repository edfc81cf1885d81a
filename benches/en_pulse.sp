matlo: EN low for 2 us, then the wake that follows

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}

* abstol is tightened because the default stalled with a time step too small at a pnpMPA
* of the generator or the vin-good detector while the bias lines come up
.option abstol=1e-13
.include $ROOT/benches/include/seq.inc
.include $ROOT/benches/include/load.inc

* en_low_us comes from the row. 19 us falls in the soft start, which the vin-good start and
* the fixed bias cycles place, and 66 us falls after the latest PGOOD that the wake-up row allows.
.param t_low={en_low_us*1e-6}
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd} {t_low} {dvdd} {t_low+5e-9} 0 {t_low+2e-6} 0 {t_low+2.005e-6} {dvdd})
ren en_src en 1k

.tran 20n {t_low+74e-6}

.control
save v(en) v(pgood) v(dvdd) v(vout)
run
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
