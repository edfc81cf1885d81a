matlo: VOUT noise from a seeded reference noise through the running filter, transient at 1 mA

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref_noisy ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1_run ph2_run filt_run
+ vout pg_cmp vin_ok matlo_core
.include $ROOT/benches/include/load.inc

* reference noise behind the pin's 1 kOhm, from the seeded generator: 50 mV rms held for 2 us a
* sample, 100 uV/rtHz white well past 100 kHz, from 60 us on, after the settle
* The path from VREF to VOUT is linear, so the figure is scaled back to the 1 uV/rtHz of the
* estimate. A hundred times the noise puts VOUT's share far above the solver's resolution.
.csparam noise_scale=100
vnoise vref_noisy vref dc 0 trrandom(2 2u 60u 50m 0)

* filter released at 40 us, then a phase pair every 800 us, as in the ripple bench
vfilt filt_source 0 pwl(0 0 40u 0 40.005u {dvdd})
rfilt_run filt_source filt_run 1k
vph1 ph1_source 0 pulse(0 {dvdd} 50u 5n 5n 995n 800u)
rph1_run ph1_source ph1_run 1k
vph2 ph2_source 0 pulse(0 {dvdd} 52u 5n 5n 995n 800u)
rph2_run ph2_source ph2_run 1k

.param record=200m
.csparam record_time={record}

.control
* settle with the noise source at its first sample, then restart from that state
tran 0.2u 50u 49.6u 20n
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp ic
source settled.sp

* the record after 0.1 ms, on a 2 us grid
option rshunt=1e18 reltol=1e-6 interp
save v(vout)
let stop_time = record_time + 0.1m
tran 2u $&stop_time 0.1m 2u
set wr_singlescale
wrdata vout_record.txt v(vout)
let scale = noise_scale
echo "noise_scale = $&scale"
.endc
.end
