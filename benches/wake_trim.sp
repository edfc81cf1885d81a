matlo: wake-up at an extreme trim code, with an output error that selects it

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference and bias current, each through 1 kOhm
vref_src vref_src 0 0.5
rref vref_src vref 1k
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* 1 MHz clock with 5 ns edges, through 1 kOhm
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k

* trim pins from the code, each through 1 kOhm
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vtrim2 trim2_src 0 {dvdd*bit2}
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 {dvdd*bit1}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 {dvdd*bit0}
rtrim0 trim0_src trim0 1k

* output error as a dc offset from the pass stage's tap FBO to the ota input FBI.
* The loop holds FBI at VREF, so VOUT scales by (0.5 V - offset)/0.5 V. The trim search of
* matlo/accuracy.py and matlo/trim.py picks the code whose output lies nearest 1.2 V, which
* is code 0 for an untrimmed error above +3.6% and code 7 below -2.4%. The offsets put the
* untrimmed output at tt, 0.07% low on its own, at +4.17% and -2.91%, where those codes bring
* it back to 1.2 V (printed as trimmed_err_pct).
.param offset={code == 0 ? -21.2e-3 : (code == 7 ? 14.2e-3 : 0)}
voffset fbi fbo dc {offset}

xseq dvdd 0 clk en vin_ok pg_cmp trim2 trim1 trim0 bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pgood
+ matlo_seqd
xloop vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vout pg_cmp vin_ok fbo fbi
+ matlo_loop
xload_pgood pgood_buf pgood dvdd 0 sg13g2_buf_1

ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k
.include $ROOT/benches/include/load.inc

.control
save v(en) v(pgood) v(dvdd) v(vout)
tran 20n 65u
let en_mid = v(en) - 0.5*v(dvdd)
let pgood_mid = v(pgood) - 0.5*v(dvdd)
meas tran t_en when en_mid=0 rise=1
meas tran t_pgood when pgood_mid=0 rise=1

* settled output from 5 us after pgood to the end
let t_settled = t_pgood + 5e-6
meas tran v_final avg v(vout) from=$&t_settled to=65u
meas tran v_peak max v(vout) from=$&t_en to=65u
meas tran v_pgood find v(vout) at=$&t_pgood

let wake = (t_pgood - t_en)*1e6
let overshoot = (v_peak - v_final)/v_final*100
let pgood_error = (v_pgood - v_final)/v_final*100
let trimmed = (v_final/1.2 - 1)*100
echo "wake_us = $&wake"
echo "overshoot_pct = $&overshoot"
echo "pgood_err_pct = $&pgood_error"
echo "trimmed_err_pct = $&trimmed"
.endc
.end
