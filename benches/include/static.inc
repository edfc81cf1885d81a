* static drive: enabled, running, trim code from sel (the deck sets settling and code)

vdvdd dvdd 0 {dvdd}

* reference and bias current, each through 1 kOhm
vref_src vref_src 0 0.5
rref vref_src vref 1k noisy=0
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* logic levels through 1 kOhm, enabled in order while settling (the deck sets settling)
.param low={dvdd*(1-settling)}
ven en_source 0 pwl(0 {low} 1u {low} 1.005u {dvdd})
ren en_source en 1k
vbias_en bias_en_source 0 pwl(0 {low} 12u {low} 12.005u {dvdd})
rbias_en bias_en_source bias_en 1k
vrun run_source 0 pwl(0 {low} 16u {low} 16.005u {dvdd})
rrun run_source run 1k
rsel0 sel0 sel0_lvl 1k
rsel1 sel1 sel1_lvl 1k
rsel2 sel2 sel2_lvl 1k
rsel3 sel3 sel3_lvl 1k
rsel4 sel4 sel4_lvl 1k
rsel5 sel5 sel5_lvl 1k
rsel6 sel6 sel6_lvl 1k
rsel7 sel7 sel7_lvl 1k
vsel0 sel0_lvl 0 {code==0 ? dvdd : 0}
vsel1 sel1_lvl 0 {code==1 ? dvdd : 0}
vsel2 sel2_lvl 0 {code==2 ? dvdd : 0}
vsel3 sel3_lvl 0 {code==3 ? dvdd : 0}
vsel4 sel4_lvl 0 {code==4 ? dvdd : 0}
vsel5 sel5_lvl 0 {code==5 ? dvdd : 0}
vsel6 sel6_lvl 0 {code==6 ? dvdd : 0}
vsel7 sel7_lvl 0 {code==7 ? dvdd : 0}

* sequencer inputs as loads
xload_pg pg_cmp_buf pg_cmp dvdd 0 sg13g2_buf_1
xload_ok vin_ok_buf vin_ok dvdd 0 sg13g2_buf_1

* reference filter bypassed: its phases and good flag held low through 1 kOhm
rph1 ph1 0 1k
rph2 ph2 0 1k
rfilt filt 0 1k
