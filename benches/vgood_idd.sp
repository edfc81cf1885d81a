matlo_vgood: current from VIN when enabled at a good VIN

.include sg13g2_stdcell.spice

vvin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}

* env rises at 2 us through 1 kOhm
venv env_src 0 pwl(0 0 2u 0 2.005u {vdd})
renv env_src env 1k

xdut vin 0 dvdd env bad vin_ok dvdd_low matlo_vgood

* loads as in the vgood bench
xcbad bad 0 cparasitic C=200f
xcforce dvdd_low 0 cparasitic C=5f
xload ok_buf vin_ok dvdd 0 sg13g2_buf_1

.save v(vin) v(bad) i(vvin)

.control
set num_threads=1
tran 0.1u 40u
meas tran i_on avg i(vvin) from=30u to=40u
meas tran bad_end find v(bad) at=40u
meas tran vin_level find v(vin) at=40u
let ivin_on_ua = -i_on*1e6
let enabled_ok = bad_end lt 0.1*vin_level
echo "ivin_on_ua = $&ivin_on_ua"
echo "enabled_ok = $&enabled_ok"
.endc
.end
