matlo_pass: gate voltage at the top of the trimmed band, and the divider current

vin vin 0 {vdd}
.include $ROOT/benches/include/analog.inc

* regulating at code 7
rrun vin run 1k
rsel_on vin sel_on 1k
rsel_off sel_off 0 1k
xea vin 0 ben fb vref gate vout csc nwc vbn vbnc vbns vbpc matlo_ea
xpass vin 0 gate vout fb pgfb run ben benb sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_on
+ matlo_pass
rcsc vin csc 200k
.include $ROOT/benches/include/load.inc
.nodeset v(vout)=1.236 v(fb)=0.5 v(gate)={vdd-0.9}

* clamped copy with VOUT held at the lowest trimmed output, 1.2 V less 1.5%
rrun_off run_off 0 1k
vforce vout_forced 0 1.182
xpass_div vin 0 gate_div vout_forced fb_div pgfb_div run_off ben benb sel_on sel_off sel_off sel_off
+ sel_off sel_off sel_off sel_off matlo_pass

.control
op
let gate_at_load = v(gate)
let divider = -i(vforce)*1e6
echo "gate_v = $&gate_at_load"
echo "idiv_ua = $&divider"
.endc
.end
