matlo_refilt: VREFF, running and free, through a VIN step from 1.5 to 2.0 V in 10 us

* the tolerances and rshunt are those of the refilt bench, for the same reasons
.option method=gear reltol=1e-6 chgtol=1e-18 rshunt=1e30

.param vref=0.5
.param period=800u

* vin from the corner's level to 1.5 V, then up to 2.0 V at 100 us, between two phase pairs
vvin vin 0 pwl(0 {vdd} 50u {vdd} 60u 1.5 100u 1.5 110u 2.0)
vdvdd dvdd 0 {dvdd}

* reference pin through its 1 kOhm
vref vref_src 0 {vref}
rref vref_src vref 1k

* phases on dvdd, shifted to vin, the filter released from the start
vph1 ph1_src 0 pulse(0 {dvdd} 10u 2n 2n 1u {period})
vph2 ph2_src 0 pulse(0 {dvdd} 12u 2n 2n 1u {period})
rph1 ph1_src ph1_in 1k
rph2 ph2_src ph2_in 1k
rfilt dvdd filt_in 1k
xls1 ph1_in dvdd vin 0 0 ph1 ph1b matlo_ls
xls2 ph2_in dvdd vin 0 0 ph2 ph2b matlo_ls
xls3 filt_in dvdd vin 0 0 filt filtb matlo_ls
xdut vref vreff 0 ph1 ph1b ph2 ph2b filtb matlo_refilt
.ic v(xdut.x)={vref} v(vreff)={vref}

.control
set num_threads=1
save v(vreff) v(vin)
tran 10n 220u 0 1u
meas tran vreff_before find v(vreff) at=99u
meas tran vreff_high max v(vreff) from=100u to=210u
meas tran vreff_low min v(vreff) from=100u to=210u
let rise = vreff_high - vreff_before
let fall = vreff_before - vreff_low
let moved = (rise + fall + abs(rise - fall))/2*1e6
echo "vin_step_uv = $&moved"
.endc
.end
