matlo_vgood: thresholds, enable, dvdd absent, start-up and supply current

.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* vin ramps slowly through both thresholds, settles at vdd, then drops out and returns in 10 us
vvin vin 0 pwl(0 0 50u 0 300u 1.25 7.3m 1.6 7.4m 2.0 7.5m 2.0 7.6m 1.55 14.6m 1.2 14.8m {vdd}
+ 19.7m {vdd} 19.71m 0 19.9m 0 19.91m {vdd})

* dvdd ramps down from 17.3 ms to 18.3 ms and back up from 18.5 ms to 19.5 ms
vdvdd dvdd 0 pwl(0 {dvdd} 17.3m {dvdd} 18.3m 0 18.5m 0 19.5m {dvdd})

* env follows vin, low from 15.3 ms to 16.3 ms
ven en_ctl 0 pwl(0 1 15.3m 1 15.30001m 0 16.3m 0 16.30001m 1)
benv env_src 0 v=v(vin)*v(en_ctl)
renv env_src env 1k

xdut vin 0 dvdd env bad vin_ok dvdd_low matlo_vgood

* loads: ten shifter force inputs and a few gates, the en shifter's force, one stdcell input
xcbad bad 0 cparasitic C=200f
xcforce dvdd_low 0 cparasitic C=5f
xload ok_buf vin_ok dvdd 0 sg13g2_buf_1

.save v(vin) v(dvdd) v(bad) v(vin_ok) v(dvdd_low) i(vvin)

.control
set num_threads=1
tran 0.5u 20m 0 5u

* thresholds on the vin ramps
let bad_level = v(bad) - 0.5*v(vin)
meas tran t_rise when bad_level=0 fall=1 from=0.17m to=7.3m
meas tran t_fall when bad_level=0 rise=1 from=7.5m to=14.6m
meas tran vth_rise find v(vin) at=$&t_rise
meas tran vth_fall find v(vin) at=$&t_fall

* bad held high from 0.9 V to 1.25 V on the rising ramp, vin_ok low throughout
let bad_track = v(bad) - 0.8*v(vin)
meas tran bad_min_low min bad_track from=0.23m to=0.3m
meas tran ok_max_low max v(vin_ok) from=0 to=0.3m
meas tran ok_at_zero find v(vin_ok) at=40u

* supply current enabled, then with env low
meas tran i_on avg i(vvin) from=15.1m to=15.3m
meas tran i_off avg i(vvin) from=15.9m to=16.3m
meas tran bad_off find v(bad) at=16.3m
meas tran ok_on find v(vin_ok) at=15.3m
meas tran ok_off find v(vin_ok) at=16.3m

* restart of the bias on env rising
meas tran t_start when bad_level=0 fall=1 from=16.3m to=17.3m

* dvdd levels that set and release bad, and bad with dvdd absent
meas tran t_dvdd_fall when bad_level=0 rise=1 from=17.3m to=18.3m
meas tran dvdd_detect find v(dvdd) at=$&t_dvdd_fall
meas tran bad_absent find v(bad) at=18.5m
meas tran low_absent find v(dvdd_low) at=18.5m
meas tran low_present find v(dvdd_low) at=15.3m
meas tran t_dvdd when bad_level=0 fall=1 from=18.5m to=19.5m
meas tran dvdd_release find v(dvdd) at=$&t_dvdd
meas tran vin_level find v(vin) at=18.5m
meas tran dvdd_level find v(dvdd) at=15.3m

* vin returning in 10 us: bad held from 0.9 V to 1.25 V, then released
let t_low = 19.9m + 10u*0.9/vin_level
let t_high = 19.9m + 10u*1.25/vin_level
meas tran bad_min_fast min bad_track from=$&t_low to=$&t_high
meas tran ok_max_fast max v(vin_ok) from=19.9m to=$&t_high
meas tran bad_end find v(bad) at=20m

let vth_rise_v = vth_rise
let vth_fall_v = vth_fall
let hyst_mv = (vth_rise - vth_fall)*1000
let ivin_on_ua = -i_on*1e6
let ivin_off_na = -i_off*1e9
let startup_us = (t_start - 16.3m)*1e6
let env_off_ok = bad_off gt 0.9*vin_level
let dvdd_absent_ok = (bad_absent gt 0.9*vin_level) and (low_absent gt 0.9*vin_level) and (low_present lt 0.1)
let low_vin_ok = (bad_min_low gt 0) and (bad_min_fast gt 0) and (bad_end lt 0.1)
let vin_ok_absent_ok = (ok_at_zero lt 0.1) and (ok_max_low lt 0.1) and (ok_max_fast lt 0.1)
let vin_ok_follow_ok = (ok_on gt 0.9*dvdd_level) and (ok_off lt 0.1)
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "ivin_on_ua = $&ivin_on_ua"
echo "ivin_off_na = $&ivin_off_na"
echo "startup_us = $&startup_us"
echo "env_off_ok = $&env_off_ok"
echo "dvdd_absent_ok = $&dvdd_absent_ok"
echo "dvdd_detect_v = $&dvdd_detect"
echo "dvdd_release_v = $&dvdd_release"
echo "low_vin_ok = $&low_vin_ok"
echo "vin_ok_absent_ok = $&vin_ok_absent_ok"
echo "vin_ok_follow_ok = $&vin_ok_follow_ok"
.endc
.end
