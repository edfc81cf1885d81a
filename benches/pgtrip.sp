matlo_pgcomp: trip point with the fixed tap, in percent of 1.2 V

.include sg13g2_stdcell.spice
vin vin 0 {vdd}
.include $ROOT/benches/include/analog.inc

* pass device clamped off, VOUT ramped slowly from a 1 kOhm source
rrun run 0 1k
rsel_on vin sel_on 1k
rsel_off sel_off 0 1k
xea vin 0 ben fb vref gate vout csc nwc vbn vbnc vbns vbpc matlo_ea
xpass vin 0 gate vout fb pgfb run ben benb sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off
+ matlo_pass
vramp vramp 0 pwl(0 1.10 20u 1.10 220u 1.22)
rramp vramp vout 1k
xpg vin 0 dvdd vbp pgfb vref csc nwc pg_cmp matlo_pgcomp
xload pg_buf pg_cmp dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vout) v(pg_cmp) v(dvdd)
tran 100n 220u 0 50n
let pg_mid = v(pg_cmp) - 0.5*v(dvdd)
meas tran t_trip when pg_mid=0 rise=1 from=20u
meas tran v_trip find v(vout) at=t_trip
let trip = v_trip/1.2*100
echo "trip_pct = $&trip"
.endc
.end
