matlo_ea: forward bias of the pair's well in the regulating loop

vin vin 0 {vdd}
.include $ROOT/benches/include/analog.inc
.include $ROOT/build/netlist/matlo_bias.spice
.include $ROOT/build/netlist/matlo_pass.spice
rrun vin run 1k
rsel_on vin sel_on 1k
rsel_off sel_off 0 1k
xea vin 0 ben fb vref gate vout csc nwc vbn vbnc vbns vbpc matlo_ea
xpass vin 0 gate vout fb pgfb run ben benb sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off
+ matlo_pass
rcsc vin csc 200k
.include $ROOT/benches/include/load.inc
.nodeset v(vout)=1.2 v(fb)=0.5 v(gate)={vdd-0.85}

.control
op
let pair_fbb = v(xea.csp) - v(xea.nwp)
let tail_fbb = v(vin) - v(xea.nwt)
echo "fbb_nwp_v = $&pair_fbb"
echo "fbb_nwt_v = $&tail_fbb"
.endc
.end
