matlo: output noise from 10 Hz to 100 kHz at 1 mA, with the reference filter's own noise as an estimate

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok matlo_core
.include $ROOT/benches/include/load.inc

* copies of the filter for the estimate
.include $ROOT/benches/include/refilt_copies.inc

.control
set num_threads=1
* settle the regulator in a transient, then reload the circuit with that state as its first guess
* steps stay at 20 ns. with 0.2 us the figures are the same, but the oscillating core of the Cc
* fault then ends its settling where the operating point comes out regulating, and its noise passes
* keep the last 10 us on the 0.2 us grid, a full period of an oscillation at 100 kHz, and
* measure only after the write, or the measure goes into settle.raw as a node
option interp
tran 0.2u 50u 40u 20n
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp

* vout's swing at the end of the settle
meas tran vout_pp pp v(vout) from=40u to=50u
let settle_pp = vout_pp*1e6
echo "settle_pp_uv = $&settle_pp"

source settled.sp
* the regulator with the bypass closed, referred to the reference source for the loop's transfer
op
alter @vref_src[acmag] = 1
noise v(vout) vref_src dec 20 10 100k
setplot noise1
wrdata loop_noise.txt onoise_spectrum inoise_spectrum
setplot noise2
let total = onoise_total*1e6
echo "loop_uvrms = $&total"

* node X with S1 closed, to well past S1's bandwidth with C1
noise v(xsample.x) vsample dec 10 0.1 10g
setplot noise3
wrdata sample_noise.txt onoise_spectrum inoise_spectrum
setplot noise4
let total = onoise_total*1e6
echo "sample_uvrms = $&total"

* C1 and C2 from their admittance at 1 kHz
alter @icaps_x[acmag] = 1
alter @icaps_vreff[acmag] = 1
ac lin 1 1k 1k
let c_one = 1e15/(2*pi*1e3*mag(v(xcaps.x)))
let c_two = 1e12/(2*pi*1e3*mag(v(caps_vreff)))
echo "filter_c1_ff = $&c_one"
echo "filter_c2_pf = $&c_two"
.endc
.end
