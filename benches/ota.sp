matlo_ota: tail current, headroom and pair forward bias in the regulating loop

vin vin 0 {vdd}

* reference and bias current, each through 1 kOhm
vref_src vref_src 0 0.5
rref vref_src vref 1k noisy=0
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* vin-domain controls through 1 kOhm, enabled in order while settling
.param settling=1
.param low={vdd*(1-settling)}
vben ben_src 0 pwl(0 {low} 12u {low} 12.005u {vdd})
ren ben_src ben 1k
vbenb benb_src 0 pwl(0 {vdd-low} 12u {vdd-low} 12.005u 0)
renb benb_src benb 1k
vrun run_src 0 pwl(0 {low} 16u {low} 16.005u {vdd})
rrun run_src run 1k
rsel_on vin sel_on 1k
rsel_off sel_off 0 1k

* the ota, its generator and cc as in matlo_ea, whose extraction renumbers the tail that is probed here
xbias vin 0 ibias ben benb vbn vbnc vbns vbp vbpc matlo_bias
xota vin 0 fb vref gate csp nwp nwt vbn vbnc vbns vbpc matlo_ota
xgen vin 0 vbn ben csp csc nwp nwt nwc matlo_bbgen
xcc1 gate vout cap_cmim w=73u l=73u
xcc2 gate vout cap_cmim w=73u l=73u
xcc3 gate vout cap_cmim w=73u l=73u
xcc4 gate vout cap_cmim w=73u l=73u
xpass vin 0 gate vout fb pgfb run ben benb sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off
+ matlo_pass
rcsc vin csc 200k
.include $ROOT/benches/include/load.inc

.control
set num_threads=1
* settle the loop in a transient, then reload the circuit with that state as its first guess
tran 0.2u 50u 49.6u 20n
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp
source settled.sp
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
