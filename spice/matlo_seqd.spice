* Benches must set .param dvdd and include sg13g2_stdcell.spice.
.subckt matlo_seqd DVDD VSS CLK EN VIN_OK PG_CMP TRIM2 TRIM1 TRIM0 BIAS_EN RUN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PGOOD
+ PH1 PH2 FILT

* input bridges
* Both levels sit at mid-supply. A voltage between in_low and in_high reaches the Verilog
* as x, and 0 to x to 1 is two posedges, so a wider band would clock every flop twice.
ain [%vd(CLK VSS) %vd(EN VSS) %vd(VIN_OK VSS) %vd(PG_CMP VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)]
+ [clk_d en_d vin_ok_d pg_cmp_d trim2_d trim1_d trim0_d] seqd_in
.model seqd_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}

* sequencer
* $ROOT is replaced by the project's root before the run. The path must stay in lower case,
* because ngspice lowers the case of sim_args.
aseq [clk_d en_d vin_ok_d pg_cmp_d trim2_d trim1_d trim0_d]
+ [bias_en_d run_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pgood_d ph1_d ph2_d filt_d] seqd_rtl
.model seqd_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/matlo_seq.vvp"]

* output bridges
aout [bias_en_d run_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d pgood_d ph1_d ph2_d filt_d]
+ [%vd(bias_en_a VSS) %vd(run_a VSS) %vd(sel0_a VSS) %vd(sel1_a VSS) %vd(sel2_a VSS) %vd(sel3_a VSS)
+ %vd(sel4_a VSS) %vd(sel5_a VSS) %vd(sel6_a VSS) %vd(sel7_a VSS) %vd(pgood_a VSS) %vd(ph1_a VSS)
+ %vd(ph2_a VSS) %vd(filt_a VSS)] seqd_out
.model seqd_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}

* output buffers
xbias_en BIAS_EN bias_en_a DVDD VSS sg13g2_buf_2
xrun RUN run_a DVDD VSS sg13g2_buf_2
xsel0 SEL0 sel0_a DVDD VSS sg13g2_buf_2
xsel1 SEL1 sel1_a DVDD VSS sg13g2_buf_2
xsel2 SEL2 sel2_a DVDD VSS sg13g2_buf_2
xsel3 SEL3 sel3_a DVDD VSS sg13g2_buf_2
xsel4 SEL4 sel4_a DVDD VSS sg13g2_buf_2
xsel5 SEL5 sel5_a DVDD VSS sg13g2_buf_2
xsel6 SEL6 sel6_a DVDD VSS sg13g2_buf_2
xsel7 SEL7 sel7_a DVDD VSS sg13g2_buf_2
xpgood PGOOD pgood_a DVDD VSS sg13g2_buf_2
xph1 PH1 ph1_a DVDD VSS sg13g2_buf_2
xph2 PH2 ph2_a DVDD VSS sg13g2_buf_2
xfilt FILT filt_a DVDD VSS sg13g2_buf_2

.ends matlo_seqd
