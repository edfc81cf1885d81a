* matlo_core: every analog block, fourteen level shifters, the vin-good detector and the reference filter

.subckt matlo_core VIN VSS DVDD VREF IBIAS EN BIAS_EN RUN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ PH1 PH2 FILT VOUT PG_CMP VIN_OK
xloop VIN VSS DVDD VREF IBIAS EN BIAS_EN RUN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ PH1 PH2 FILT VOUT PG_CMP VIN_OK FB FB matlo_loop
.ends

* the feedback node is split into the pass stage's output FBO and the ota's input FBI,
* so that the stability bench can break the loop there
.subckt matlo_loop VIN VSS DVDD VREF IBIAS EN BIAS_EN RUN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ PH1 PH2 FILT VOUT PG_CMP VIN_OK FBO FBI

* enable and vin-good
xls_en EN DVDD VIN VSS DVDD_LOW ENV ENVB matlo_ls
xgood VIN VSS DVDD ENV BAD VIN_OK DVDD_LOW matlo_vgood

* control shifters, held safe while vin or dvdd is bad
xls_bias BIAS_EN DVDD VIN VSS BAD BEN BENB matlo_ls
xls_run RUN DVDD VIN VSS BAD RUNV RUNVB matlo_ls
xls_sel0 SEL0 DVDD VIN VSS BAD S0 S0B matlo_ls
xls_sel1 SEL1 DVDD VIN VSS BAD S1 S1B matlo_ls
xls_sel2 SEL2 DVDD VIN VSS BAD S2 S2B matlo_ls
xls_sel3 SEL3 DVDD VIN VSS BAD S3 S3B matlo_ls
xls_sel4 SEL4 DVDD VIN VSS BAD S4 S4B matlo_ls
xls_sel5 SEL5 DVDD VIN VSS BAD S5 S5B matlo_ls
xls_sel6 SEL6 DVDD VIN VSS BAD S6 S6B matlo_ls
xls_sel7 SEL7 DVDD VIN VSS BAD S7 S7B matlo_ls

* reference filter, bypassed while FILT's shifter is low or forced safe
xls_ph1 PH1 DVDD VIN VSS BAD PH1V PH1VB matlo_ls
xls_ph2 PH2 DVDD VIN VSS BAD PH2V PH2VB matlo_ls
xls_filt FILT DVDD VIN VSS BAD FILTV FILTVB matlo_ls
xrefilt VREF VREFF VSS PH1V PH1VB PH2V PH2VB FILTVB matlo_refilt

* analog blocks
xbias VIN VSS IBIAS BEN BENB VBN VBNC VBNS VBP VBPC matlo_bias
xea VIN VSS BEN FBI VREFF GATE VOUT CSC NWC VBN VBNC VBNS VBPC matlo_ea
xpass VIN VSS GATE VOUT FBO PGFB RUNV BEN BENB S0 S1 S2 S3 S4 S5 S6 S7 matlo_pass
xpg VIN VSS DVDD VBP PGFB VREFF CSC NWC PG_CMP matlo_pgcomp
.ends
