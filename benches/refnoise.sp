matlo_refilt: VREFF noise from a seeded reference noise through the running filter, against its estimate

* The figures are at VREFF, whose transfer to VOUT the noise bench's .noise gives. rshunt is raised
* as in the refilt bench. reltol is ten times looser than there, because 220 ms at the refilt
* bench's tolerances would take hours, and the scaled noise at VREFF is some 40 uV.
.option method=gear reltol=1e-5 rshunt=1e30

.param vref=0.5
.param period=800u

* supplies
vvin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference through the pin's 1 kOhm, with the seeded noise behind it from 20 us on: 50 mV rms held
* for 2 us a sample, 100 uV/rtHz white well past 100 kHz
* The path to VREFF is linear, so the figures are scaled back to the 1 uV/rtHz of the estimate. A
* hundred times the noise puts VREFF's share far above the solver's resolution. The generator's
* own 1 us time constant rounds each sample's step, which otherwise took the solver tens of time
* points through the pin's picosecond time constant, and leaves the density flat to about 160 kHz.
.csparam noise_scale=100
vref vref_src 0 {vref}
vnoise vref_noisy vref_src dc 0 trrandom(2 2u 20u 50m 0)
rgenerator vref_noisy vref_smooth 10k noisy=0
cgenerator vref_smooth vref_src 100p
egenerator vref_out 0 vref_smooth 0 1
rref vref_out vref 1k noisy=0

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

* copies of the filter for the estimate
.include $ROOT/benches/include/refilt_copies.inc

.param record=200m
.csparam record_time={record}

.control
set num_threads=1

* estimate's inputs: X's noise and transfer with S1 closed, then C1 and C2
noise v(xsample.x) vsample dec 10 0.1 10g
setplot noise1
wrdata sample_noise.txt onoise_spectrum inoise_spectrum
alter @icaps_x[acmag] = 1
alter @icaps_vreff[acmag] = 1
ac lin 1 1k 1k
let c_one = 1e15/(2*pi*1e3*mag(v(xcaps.x)))
let c_two = 1e12/(2*pi*1e3*mag(v(caps_vreff)))
echo "filter_c1_ff = $&c_one"
echo "filter_c2_pf = $&c_two"
alter @icaps_x[acmag] = 0
alter @icaps_vreff[acmag] = 0

* the record after 20 ms, on a 2 us grid
option interp
save v(vreff)
let stop_time = record_time + 20m
tran 2u $&stop_time 20m 2u
set wr_singlescale
wrdata vreff_record.txt v(vreff)
let scale = noise_scale
echo "noise_scale = $&scale"
.endc
.end
