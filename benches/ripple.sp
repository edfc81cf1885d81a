matlo: ripple at fs on VOUT at 1 mA with the reference filter running

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1_run ph2_run filt_run vout pg_cmp
+ vin_ok matlo_core
.include $ROOT/benches/include/load.inc

* filter released at 40 us, then a phase pair every 800 us, each phase 1 us wide and 1 us apart
vfilt filt_source 0 pwl(0 0 40u 0 40.005u {dvdd})
rfilt_run filt_source filt_run 1k
vph1 ph1_source 0 pulse(0 {dvdd} 50u 5n 5n 995n 800u)
rph1_run ph1_source ph1_run 1k
vph2 ph2_source 0 pulse(0 {dvdd} 52u 5n 5n 995n 800u)
rph2_run ph2_source ph2_run 1k

.control
set num_threads=1
* settle the regulator in a transient, then reload the circuit with that state as its start
* The start is given as .ic, because gmin and source stepping fail at reltol 1e-6 even from the
* settled state as a guess. The settle takes steps of up to 0.2 us, as the psrr bench's does.
tran 0.2u 50u 49.6u 0.2u
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp ic
source settled.sp

* The header's rshunt leaks 0.5 pA from VREFF, which an open bypass leaves to C2 alone, and that
* ramps VOUT by about 25 uV a period. It is raised for this run, so the leak is the devices' own.
* A ripple of microvolts needs reltol 1e-6 on a 1.2 V output.
option rshunt=1e18 reltol=1e-6
save v(vout) v(xcore.xloop.vreff) v(vref) i(vin)
tran 0.1u 870u 0 10u
meas tran vout_top max v(vout) from=60u to=870u
meas tran vout_bottom min v(vout) from=60u to=870u
meas tran vreff_before find v(xcore.xloop.vreff) at=849u
meas tran vreff_after find v(xcore.xloop.vreff) at=868u
let ripple = (vout_top - vout_bottom)*1e6
let vreff_step = (vreff_after - vreff_before)*1e6
echo "ripple_uvpp = $&ripple"
echo "vreff_step_uv = $&vreff_step"
.endc
.end
