matlo_pass: gate voltage at the top of the trimmed band, and the divider current

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}

* regulating at code 7
.param settling=1
.param code=7
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok matlo_core
.include $ROOT/benches/include/load.inc

* clamped copy with VOUT held at the lowest trimmed output, 1.2 V less 1.5%
rrun_off run_off 0 1k
ren_div vin ben_div 1k
renb_div benb_div 0 1k
rsel_div_on vin sel_div_on 1k
rsel_div_off sel_div_off 0 1k
vforce vout_forced 0 1.182
xpass_div vin 0 gate_div vout_forced fb_div pgfb_div run_off ben_div benb_div sel_div_on sel_div_off
+ sel_div_off sel_div_off sel_div_off sel_div_off sel_div_off sel_div_off matlo_pass

.control
set num_threads=1
* settle the regulator in a transient, then reload the circuit with that state as its first guess
tran 0.2u 50u 49.6u 50n
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp
source settled.sp
op
let gate_at_load = v(xcore.xloop.gate)
let divider = -i(vforce)*1e6
echo "gate_v = $&gate_at_load"
echo "idiv_ua = $&divider"
.endc
.end
