matlo_ls: delays, forced state, dvdd absent and static current

.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies, dvdd drops out from 7 us to 9.5 us
vvin vin 0 {vdd}
vdvdd dvdd 0 pwl(0 {dvdd} 7u {dvdd} 8u 0 9.5u 0 10u {dvdd})
vdvdd_cell dvdd dvdd_cell 0

* logic input through a dvdd buffer
vin_src in_src 0 pwl(0 0 1u 0 1.002u {dvdd} 3u {dvdd} 3.002u 0 5u 0 5.002u {dvdd})
rin in_src in_buf 1k
xbuf in in_buf dvdd 0 sg13g2_buf_1

* force from the vin domain, high from 4.5 us to 11 us
vforce_src force_src 0 pwl(0 0 4.5u 0 4.502u {vdd} 11u {vdd} 11.002u 0)
rforce force_src force 1k

xdut in dvdd_cell vin 0 force out outb matlo_ls

* output loads, about 20 fF of hv gates each
xcout out 0 cparasitic C=20f
xcoutb outb 0 cparasitic C=20f

.save v(in) v(out) v(outb) v(vin) v(dvdd) i(vvin) i(vdvdd_cell)

.control
set num_threads=1
tran 1n 12u
let half_dvdd = v(dvdd)[0]/2
let half_vin = v(vin)[0]/2
meas tran t_rise trig v(in) val=$&half_dvdd rise=1 targ v(out) val=$&half_vin rise=1
meas tran t_fall trig v(in) val=$&half_dvdd fall=1 targ v(out) val=$&half_vin fall=1

* leakage in every state
meas tran i_high avg i(vvin) from=2.5u to=2.9u
meas tran i_low avg i(vvin) from=4.0u to=4.4u
meas tran i_forced avg i(vvin) from=6.0u to=6.9u
meas tran i_absent avg i(vvin) from=8.9u to=9.4u
meas tran id_high avg i(vdvdd_cell) from=2.5u to=2.9u
meas tran id_low avg i(vdvdd_cell) from=4.0u to=4.4u

* forced with in high, then with dvdd absent, then released
meas tran out_forced find v(out) at=6.9u
meas tran outb_forced find v(outb) at=6.9u
meas tran out_absent find v(out) at=9.4u
meas tran outb_absent find v(outb) at=9.4u
meas tran out_released find v(out) at=12u

let delay_rise = t_rise*1e9
let delay_fall = t_fall*1e9
let leak = abs(vector(4))
let leak[0] = abs(i_high)
let leak[1] = abs(i_low)
let leak[2] = abs(i_forced)
let leak[3] = abs(i_absent)
let i_static = vecmax(leak)*1e9
let id_static = (abs(id_high) + abs(id_low))*0.5e9
let low = 0.2*half_vin
let high = 1.8*half_vin
let safe = (out_forced lt low) and (outb_forced gt high) and (out_absent lt low) and (outb_absent gt high)
let release = out_released gt high
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "safe_ok = $&safe"
echo "release_ok = $&release"
echo "ivin_static_na = $&i_static"
echo "idvdd_static_na = $&id_static"
.endc
.end
