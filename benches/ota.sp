matlo_ota: tail current, headroom and pair forward bias in the regulating loop

vin vin 0 {vdd}
.include $ROOT/benches/include/analog.inc
rrun vin run 1k
rsel_on vin sel_on 1k
rsel_off sel_off 0 1k
* the ota and its generator as in matlo_ea, whose extraction renumbers the tail that is probed here
xota vin 0 fb vref gate csp nwp nwt vbn vbnc vbns vbpc matlo_ota
xgen vin 0 vbn ben csp csc nwp nwt nwc matlo_bbgen
xcc1 vout gate cap_cmim w=73u l=73u
xcc2 vout gate cap_cmim w=73u l=73u
xcc3 vout gate cap_cmim w=73u l=73u
xcc4 vout gate cap_cmim w=73u l=73u
xcc5 vout gate cap_cmim w=73u l=73u
xpass vin 0 gate vout fb pgfb run ben benb sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off
+ matlo_pass
rcsc vin csc 200k
.include $ROOT/benches/include/load.inc
.nodeset v(vout)=1.2 v(fb)=0.5 v(gate)={vdd-0.85}

.control
op
let tail = abs(@n.xota.xmt.nsg13_hv_pmos[ids])*1e6
let headroom = v(vin) - v(csp)
let pair_fbb = v(csp) - v(nwp)
let out = v(gate)
echo "tail_ua = $&tail"
echo "tail_vsd_v = $&headroom"
echo "pair_fbb_v = $&pair_fbb"
echo "out_v = $&out"
.endc
.end
