matlo_ea: forward bias of the pair's and the tail's wells in the regulating loop

* vin ramps up under a transient from rest, because the closed loop's operating point does not
* converge on the extracted core at tt
vin vin 0 pwl(0 0 5u {vdd})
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

.control
set num_threads=1
tran 0.1u 60u uic
meas tran csp_end find v(xea.csp) at=59u
meas tran nwp_end find v(xea.nwp) at=59u
meas tran vin_end find v(vin) at=59u
meas tran nwt_end find v(xea.nwt) at=59u
meas tran vout_end find v(vout) at=59u
let pair_fbb = csp_end - nwp_end
let tail_fbb = vin_end - nwt_end
echo "fbb_nwp_v = $&pair_fbb"
echo "fbb_nwt_v = $&tail_fbb"
echo "vout_v = $&vout_end"
.endc
.end
