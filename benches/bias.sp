matlo_bias: mirror currents, enable and disable

vin vin 0 {vdd}
vdd_en en_src 0 pwl(0 0 2u 0 2.01u {vdd} 40u {vdd} 40.01u 0)
ren en_src en 1k
venb enb_src 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 40u 0 40.01u {vdd})
renb enb_src enb 1k

* 5 uA reference with 1 kOhm source
iref 0 ref 5u
rref_par ref 0 100meg
rref ref ibias 1k

xdut vin 0 ibias en enb vbn vbnc vbns vbp vbpc matlo_bias

* loads: a folding sink and a pmos source
vsink sink_top 0 1.0
xsink sink_mid vbn 0 0 sg13_hv_nmos w=24u l=2u ng=6
xsinkc sink_top vbnc sink_mid 0 sg13_hv_nmos w=24u l=1u ng=6
vsrc src_bot 0 0.6
xsrc src_mid vbp vin vin sg13_hv_pmos w=16u l=2u ng=2
xsrcc src_bot vbpc src_mid vin sg13_hv_pmos w=16u l=1u ng=2

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 60u
meas tran isink avg i(vsink) from=30u to=38u
meas tran isrc avg i(vsrc) from=30u to=38u
meas tran ivin_on avg i(vin) from=30u to=38u
meas tran ivin_off avg i(vin) from=55u to=60u
meas tran v_ibias avg v(ibias) from=30u to=38u
meas tran v_sinkmid avg v(sink_mid) from=30u to=38u
meas tran v_srcmid avg v(src_mid) from=30u to=38u
meas tran v_vin avg v(vin) from=30u to=38u
meas tran vbn_off avg v(vbn) from=55u to=60u
meas tran vbp_off avg v(vbp) from=55u to=60u
meas tran vref_off avg v(ibias) from=55u to=60u
let sink = -isink*1e6/6
let src = isrc*1e6/2
let ion = -ivin_on*1e6 - src*2
let ioff = -ivin_off*1e9
let sdrop = v_sinkmid
let pdrop = v_vin-v_srcmid
let vbpoff = abs(v_vin-vbp_off)
echo "unit_sink_ua = $&sink"
echo "unit_source_ua = $&src"
echo "ivin_ua = $&ion"
echo "ivin_off_na = $&ioff"
echo "ibias_v = $&v_ibias"
echo "sink_vds_v = $&sdrop"
echo "source_vsd_v = $&pdrop"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbpoff"
echo "ibias_off_v = $&vref_off"
.endc
.end
