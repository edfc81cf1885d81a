matlo: shutdown from a regulated output, VIN current and discharge

* no load source: with EN low VOUT is discharged, and a load would drive it below VSS
.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd} 60u {dvdd} 60.005u 0)
ren en_src en 1k

.control
save i(vin) v(vout) v(en) v(dvdd)
tran 20n 115u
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
