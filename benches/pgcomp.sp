matlo_pgcomp: trip point, hysteresis, tail headroom, unbiased output and supply current

.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

vvin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpg_vin vin vin_pg 0
vpg_dvdd dvdd dvdd_pg 0

* bias mirror and body-bias generator, bias disabled from 500 us to 600 us
ven_src en_src 0 pwl(0 {vdd} 500u {vdd} 500.01u 0 600u 0 600.01u {vdd})
ren en_src ben 1k
venb_src enb_src 0 pwl(0 0 500u 0 500.01u {vdd} 600u {vdd} 600.01u 0)
renb enb_src benb 1k
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k
xbias vin 0 ibias ben benb vbn vbnc vbns vbp vbpc matlo_bias
xgen vin 0 vbn vin vin csc nwp nwt nwc matlo_bbgen

* vref from 1 kOhm, the fixed tap from 50 kOhm ramped across it
vref_src vref_src 0 0.5
rref vref_src inn 1k
vtap_src tap_src 0 pwl(0 0.49 20u 0.49 220u 0.51 240u 0.51 440u 0.49 450u 0.49 460u 0.51)
rtap tap_src inp 50k

xdut vin_pg 0 dvdd_pg vbp inp inn csc nwc out matlo_pgcomp
xload out_buf out dvdd 0 sg13g2_buf_1

.save v(inp) v(inn) v(out) v(vin) v(dvdd) v(csc) v(nwc) i(vpg_vin) i(vpg_dvdd)

.control
set num_threads=1
tran 100n 700u

* trip points on the slow ramps
let out_mid = v(out) - 0.5*v(dvdd)
let diff = v(inp) - v(inn)
meas tran t_up when out_mid=0 rise=1 from=20u to=220u
meas tran t_down when out_mid=0 fall=1 from=240u to=440u
meas tran d_up find diff at=$&t_up
meas tran d_down find diff at=$&t_down

* headroom and current near the trip
meas tran t_mid when diff=0 rise=1 from=20u to=220u
meas tran v_vin find v(vin) at=$&t_mid
meas tran v_csc find v(csc) at=$&t_mid
meas tran v_nwc find v(nwc) at=$&t_mid
meas tran i_vin avg i(vpg_vin) from=50u to=100u
meas tran i_dvdd avg i(vpg_dvdd) from=50u to=100u

* inp high: biased, then unbiased, then biased again
meas tran out_biased find v(out) at=495u
meas tran out_unbiased find v(out) at=595u
meas tran i_vin_off avg i(vpg_vin) from=550u to=595u
meas tran out_again find v(out) at=700u
meas tran dvdd_level find v(dvdd) at=495u

let trip_mv = d_up*1000
let hyst_mv = (d_up - d_down)*1000
let headroom_v = v_vin - v_csc
let fbb_v = v_csc - v_nwc
let ivin_ua = i_vin*1e6
let idvdd_ua = i_dvdd*1e6
let ivin_off_na = i_vin_off*1e9
let out_unbiased_ok = (out_biased gt 0.9*dvdd_level) and (out_unbiased lt 0.1*dvdd_level) and (out_again gt 0.9*dvdd_level)
echo "trip_mv = $&trip_mv"
echo "hyst_mv = $&hyst_mv"
echo "headroom_v = $&headroom_v"
echo "fbb_v = $&fbb_v"
echo "ivin_ua = $&ivin_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "ivin_off_na = $&ivin_off_na"
echo "out_unbiased_ok = $&out_unbiased_ok"
.endc
.end
