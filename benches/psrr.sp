matlo: rejection of VIN ripple at 1 kHz and 1 mA

.include $ROOT/benches/include/core.inc
vin vin 0 dc {vdd} ac 1
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok matlo_core
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
* settle the regulator in a transient, then reload the circuit with that state as its first guess
* only the last 0.4 us is stored; the step limit is given because a start time would shrink the
* default one to a fiftieth of the stored span
tran 0.2u 50u 49.6u 0.2u
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp
source settled.sp
ac dec 10 100 10k
meas ac ripple find vdb(vout) at=1k
let rejection = -ripple
echo "psrr_1k_db = $&rejection"
.endc
.end
