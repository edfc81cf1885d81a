matlo_ota: tail current, headroom and pair forward bias in the regulating loop

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vout pg_cmp vin_ok matlo_core
.include $ROOT/benches/include/load.inc

.control
* settle the regulator in a transient, then reload the circuit with that state as its first guess
tran 0.2u 50u 0 50n
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp
source settled.sp
op
let tail = abs(@n.xcore.xloop.xea.xota.xmt.nsg13_hv_pmos[ids])*1e6
let headroom = v(vin) - v(xcore.xloop.xea.csp)
let pair_fbb = v(xcore.xloop.xea.csp) - v(xcore.xloop.xea.nwp)
let out = v(xcore.xloop.gate)
echo "tail_ua = $&tail"
echo "tail_vsd_v = $&headroom"
echo "pair_fbb_v = $&pair_fbb"
echo "out_v = $&out"
.endc
.end
