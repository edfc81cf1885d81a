matlo: wake-up from EN to PGOOD with the sequencer acting

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k
.include $ROOT/benches/include/load.inc

.control
save v(en) v(pgood) v(dvdd) v(vout) v(run)
tran 20n 65u
let en_mid = v(en) - 0.5*v(dvdd)
let pgood_mid = v(pgood) - 0.5*v(dvdd)
meas tran t_en when en_mid=0 rise=1
meas tran t_pgood when pgood_mid=0 rise=1
let run_mid = v(run) - 0.5*v(dvdd)
meas tran t_run when run_mid=0 rise=1
meas tran v_final avg v(vout) from=60u to=65u
meas tran v_peak max v(vout) from=2u to=65u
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
.endc
.end
