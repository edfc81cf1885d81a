matlo: load steps on transistors, droop and release overshoot

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xcore vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok matlo_core

* nmos mirror load: 0.1 to 1 mA and back, then 0 to 2 mA and back, each edge 1 us
iload_ref 0 load_gate pwl(0 0.1m 60u 0.1m 61u 1m 100u 1m 101u 0.1m 140u 0.1m 141u 0 180u 0 181u 2m 220u 2m 221u 0)
xload_ref load_gate load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40
xload vout load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40

.control
set num_threads=1
save v(vout) v(pg_cmp) v(dvdd)
* steps of up to 0.2 us. with 0.5 us and with 1 us the run at tt stalled at a pnpMPA at 180 us,
* where the load leaves zero
tran 0.2u 270u 0 0.2u
meas tran v_small avg v(vout) from=59u to=60u
meas tran v_low min v(vout) from=60.5u to=100u
meas tran v_mid avg v(vout) from=99u to=100u
meas tran v_high max v(vout) from=100.5u to=140u
meas tran v_idle avg v(vout) from=179u to=180u
meas tran v_dip min v(vout) from=180.5u to=220u
meas tran v_full avg v(vout) from=219u to=220u
meas tran v_peak max v(vout) from=220.5u to=270u
meas tran pg_min_small min v(pg_cmp) from=60u to=140u
meas tran pg_min_full min v(pg_cmp) from=180u to=270u
let droop_mv = (v_small - v_low)*1e3
let release_mv = (v_high - v_mid)*1e3
let droop_full_mv = (v_idle - v_dip)*1e3
let release_full_mv = (v_peak - v_full)*1e3
let pg_hold_small = pg_min_small gt 0.5*v(dvdd)[0]
let pg_hold_full = pg_min_full gt 0.5*v(dvdd)[0]
echo "droop_mv = $&droop_mv"
echo "release_mv = $&release_mv"
echo "droop_full_mv = $&droop_full_mv"
echo "release_full_mv = $&release_full_mv"
echo "pg_hold_small = $&pg_hold_small"
echo "pg_hold_full = $&pg_hold_full"
.endc
.end
