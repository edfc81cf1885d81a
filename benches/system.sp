matlo: whole sequence with the sequencer acting: wake, 0 to 2 mA, EN low, wake again

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd} 165u {dvdd} 165.005u 0 230u 0 230.005u {dvdd})
ren en_src en 1k
iload vout 0 pwl(0 0 75u 0 76u 1m 105u 1m 106u 2m 135u 2m 136u 0)

.control
save v(vout) v(pgood) v(dvdd) v(en)
tran 20n 300u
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
