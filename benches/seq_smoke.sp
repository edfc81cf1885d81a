wake-up sequencer smoke test through the matlo_seqd wrapper

.include sg13g2_stdcell.spice
.include $ROOT/spice/matlo_seqd.spice

* supply and stimulus
vdvdd dvdd 0 {dvdd}
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 5u 0 5.01u {dvdd} 170u {dvdd} 170.01u 0)
ren en_src en 1k
vvin vin_src 0 pwl(0 0 1u 0 1.01u {dvdd})
rvin vin_src vin_ok 1k
vpg pg_src 0 pwl(0 0 30u 0 30.01u {dvdd} 80.1u {dvdd} 80.105u 0 80.3u 0 80.305u {dvdd})
rpg pg_src pg_cmp 1k
vtrim2 trim2 0 {dvdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xseq dvdd 0 clk en vin_ok pg_cmp trim2 trim1 trim0 bias_en run
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pgood ph1 ph2 filt matlo_seqd

* output loads
cbias_en bias_en 0 10f
crun run 0 10f
csel0 sel0 0 10f
csel1 sel1 0 10f
csel2 sel2 0 10f
csel3 sel3 0 10f
csel4 sel4 0 10f
csel5 sel5 0 10f
csel6 sel6 0 10f
csel7 sel7 0 10f
cpgood pgood 0 10f
cph1 ph1 0 10f
cph2 ph2 0 10f
cfilt filt 0 10f

.control
set num_threads=1
tran 10n 180u

let vmid = 0.5*v(dvdd)[0]
let vlow = 0.1*v(dvdd)[0]
let vhigh = 0.9*v(dvdd)[0]
let others = v(sel0)+v(sel1)+v(sel2)+v(sel3)+v(sel5)+v(sel6)+v(sel7)
let outputs = v(bias_en)+v(run)+v(sel4)+others+v(pgood)+v(ph1)+v(ph2)+v(filt)

* edge times
let t_en_on = -1
let t_bias = -1
let t_run = -1
let t_pgood = -1
let t_droop = -1
let t_drop = -1
let t_back = -1
let t_en_off = -1
let t_filt = -1
let t_filt_drop = -1
let t_filt_back = -1
let t_ph1_on = -1
let t_ph1_off = -1
meas tran t_en_on when v(en)=$&vmid rise=1 > /dev/null
meas tran t_bias when v(bias_en)=$&vmid rise=1 > /dev/null
meas tran t_run when v(run)=$&vmid rise=1 > /dev/null
meas tran t_pgood when v(pgood)=$&vmid rise=1 > /dev/null
meas tran t_droop when v(pg_cmp)=$&vmid fall=1 > /dev/null
meas tran t_drop when v(pgood)=$&vmid fall=1 > /dev/null
meas tran t_back when v(pgood)=$&vmid rise=2 > /dev/null
meas tran t_en_off when v(en)=$&vmid fall=1 > /dev/null
meas tran t_filt when v(filt)=$&vmid rise=1 > /dev/null
meas tran t_filt_drop when v(filt)=$&vmid fall=1 > /dev/null
meas tran t_filt_back when v(filt)=$&vmid rise=2 > /dev/null
meas tran t_ph1_on when v(ph1)=$&vmid rise=1 > /dev/null
meas tran t_ph1_off when v(ph1)=$&vmid fall=1 > /dev/null

* levels
let before = 1
let decoded = 0
let undecoded = 1
let run_hold = 0
let restarted = 1
let after = 1
let filt_restarted = 1
meas tran before max outputs from=0.1u to=4.9u > /dev/null
meas tran decoded find v(sel4) at=20u > /dev/null
meas tran undecoded max others from=10u to=160u > /dev/null
meas tran run_hold min v(run) from=15u to=160u > /dev/null
meas tran restarted max v(pgood) from=80.4u to=108u > /dev/null
meas tran filt_restarted max v(filt) from=80.4u to=108u > /dev/null
meas tran after max outputs from=170.5u to=180u > /dev/null

* figures
let bias_delay_us = (t_bias - t_en_on)*1e6
let run_delay_us = (t_run - t_en_on)*1e6
let bias_time_us = (t_run - t_bias)*1e6
let pgood_delay_us = (t_pgood - t_run)*1e6
let droop_clear_ns = (t_drop - t_droop)*1e9
let pgood_return_us = (t_back - t_droop)*1e6
let restart_ok = t_drop gt t_droop and droop_clear_ns lt 50 and restarted lt vlow and pgood_return_us gt 28 and pgood_return_us lt 36
let filt_rise_ns = (t_filt - t_pgood)*1e9
let filt_clear_ns = (t_filt_drop - t_droop)*1e9
let filt_return_ns = (t_filt_back - t_back)*1e9
let ph1_delay_us = (t_ph1_on - t_filt)*1e6
let ph1_width_us = (t_ph1_off - t_ph1_on)*1e6

* checks
let errors = 0
if before gt vlow
  let errors = errors + 1
end
if bias_delay_us lt 2 or bias_delay_us gt 3.1
  let errors = errors + 1
end
if abs(bias_time_us - 4) gt 0.05
  let errors = errors + 1
end
if decoded lt vhigh or undecoded gt vlow or run_hold lt vhigh
  let errors = errors + 1
end
if pgood_delay_us lt 28 or pgood_delay_us gt 30
  let errors = errors + 1
end
if restart_ok lt 0.5
  let errors = errors + 1
end
if t_en_off lt 0 or after gt vlow
  let errors = errors + 1
end
if t_filt lt 0 or abs(filt_rise_ns) gt 10
  let errors = errors + 1
end
if t_filt_drop lt t_droop or filt_clear_ns gt 50 or filt_restarted gt vlow or abs(filt_return_ns) gt 10
  let errors = errors + 1
end
if t_ph1_on lt t_filt or abs(ph1_delay_us - 1) gt 0.1 or abs(ph1_width_us - 1) gt 0.1
  let errors = errors + 1
end

echo "bias_delay_us = $&bias_delay_us"
echo "run_delay_us = $&run_delay_us"
echo "pgood_delay_us = $&pgood_delay_us"
echo "droop_clear_ns = $&droop_clear_ns"
echo "pgood_return_us = $&pgood_return_us"
echo "restart_ok = $&restart_ok"
echo "filt_rise_ns = $&filt_rise_ns"
echo "filt_clear_ns = $&filt_clear_ns"
echo "filt_return_ns = $&filt_return_ns"
echo "ph1_delay_us = $&ph1_delay_us"
echo "ph1_width_us = $&ph1_width_us"
echo "errors = $&errors"
.endc

.end
