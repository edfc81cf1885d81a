matlo_bbgen: forward bias of each well

vin vin 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
iref 0 ref 5u
rref ref ibias 1k
xbias vin 0 ibias en enb vbn vbnc vbns vbp vbpc matlo_bias
xgen vin 0 vbn en csp csc nwp nwt nwc matlo_bbgen

* ota pair and tail in their wells
itail vin csp 5u
vinp inp 0 0.5
xpa pd inp csp nwp sg13_hv_pmos w=20u l=1u ng=4
xpb pd inp csp nwp sg13_hv_pmos w=20u l=1u ng=4
vpd pd 0 0.3
xtail vin vbp vin nwt sg13_hv_pmos w=32u l=2u ng=8

* comparator pair in nwc
icomp vin csc 2u
xca cd inp csc nwc sg13_hv_pmos w=10u l=1u ng=2
xcb cd inp csc nwc sg13_hv_pmos w=10u l=1u ng=2
vcd cd 0 0.3

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 50n 40u
let dp = v(csp)-v(nwp)
let dt = v(vin)-v(nwt)
let dc = v(csc)-v(nwc)
meas tran fbbp avg dp from=30u to=40u
meas tran fbbt avg dt from=30u to=40u
meas tran fbbc avg dc from=30u to=40u
meas tran legp avg i(vpd) from=30u to=40u
echo "fbb_nwp_v = $&fbbp"
echo "fbb_nwt_v = $&fbbt"
echo "fbb_nwc_v = $&fbbc"
let leg = 5 - legp*1e6
echo "nwp_leg_ua = $&leg"
meas tran legc avg i(vcd) from=30u to=40u
let cleg = 2 - legc*1e6
echo "nwc_leg_ua = $&cleg"
.endc
.end
