matlo: output noise from 10 Hz to 100 kHz at 1 mA, noiseless reference

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vout pg_cmp vin_ok matlo_core
.include $ROOT/benches/include/load.inc

.control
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
noise v(vout) iload_ref dec 20 10 100k
setplot noise2
let total = onoise_total*1e6
echo "vout_uvrms = $&total"
.endc
.end
