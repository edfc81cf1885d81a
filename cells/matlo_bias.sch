v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {placed by tools/schgen.py from matlo_bias.net; edit that list, not this file} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ENB}
C {opin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 240 0 0 {name=p7 lab=VBNC}
C {opin.sym} -400 280 0 0 {name=p8 lab=VBNS}
C {opin.sym} -400 320 0 0 {name=p9 lab=VBP}
C {opin.sym} -400 360 0 0 {name=p10 lab=VBPC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=40u l=2u ng=10 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=N0}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VSS}
T {ten nmos units, 5 uA near 0.62 V} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNC0 model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=10 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=l1_D lab=IBIAS}
C {lab_pin.sym} 400 0 0 1 {name=l1_G lab=VBNC}
C {lab_pin.sym} 440 30 0 0 {name=l1_S lab=N0}
C {lab_pin.sym} 440 0 0 0 {name=l1_B lab=VSS}
T {cascode, short for headroom} 480 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R0 model=rppd spiceprefix=X body=VSS w=0.5u l=19u m=1 b=0}
C {lab_pin.sym} 840 -30 0 0 {name=l2_P lab=IBIAS}
C {lab_pin.sym} 840 30 0 0 {name=l2_M lab=VBN}
T {10 kOhm keeps the pin apart from the gate line} 900 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=C0 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1260 -30 0 0 {name=l3_c0 lab=VBN}
C {lab_pin.sym} 1260 30 0 0 {name=l3_c1 lab=VSS}
T {gate line wire} 1320 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSU model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l4_D lab=IBIAS}
C {lab_pin.sym} -20 200 0 1 {name=l4_G lab=IBIAS}
C {lab_pin.sym} 20 230 0 0 {name=l4_S lab=VBNC}
C {lab_pin.sym} 20 200 0 0 {name=l4_B lab=VSS}
T {start-up, lifts vbnc until the input cascode conducts} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MSA model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l5_D lab=SU}
C {lab_pin.sym} 400 200 0 1 {name=l5_G lab=EN}
C {lab_pin.sym} 440 230 0 0 {name=l5_S lab=VIN}
C {lab_pin.sym} 440 200 0 0 {name=l5_B lab=VSS}
T {start-up, enabled with the bias} 480 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MSB model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 860 170 0 0 {name=l6_D lab=VBNC}
C {lab_pin.sym} 820 200 0 1 {name=l6_G lab=VBP}
C {lab_pin.sym} 860 230 0 0 {name=l6_S lab=SU}
C {lab_pin.sym} 860 200 0 0 {name=l6_B lab=VSS}
T {start-up, lifts vbnc from vin while vbp is still at vin, off once the mirror runs} 900 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l7_D lab=N1}
C {lab_pin.sym} 1240 200 0 1 {name=l7_G lab=VBN}
C {lab_pin.sym} 1280 230 0 0 {name=l7_S lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l7_B lab=VSS}
T {two nmos units} 1320 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNC1 model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l8_D lab=VBP}
C {lab_pin.sym} -20 400 0 1 {name=l8_G lab=VBNC}
C {lab_pin.sym} 20 430 0 0 {name=l8_S lab=N1}
C {lab_pin.sym} 20 400 0 0 {name=l8_B lab=VSS}
T {cascode matches the input leg} 60 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MPC1 model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=2 m=1}
C {lab_pin.sym} 440 430 0 0 {name=l9_D lab=VBP}
C {lab_pin.sym} 400 400 0 1 {name=l9_G lab=VBPC}
C {lab_pin.sym} 440 370 0 0 {name=l9_S lab=P1}
C {lab_pin.sym} 440 400 0 0 {name=l9_B lab=VIN}
T {cascode of the vbp diode} 480 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=16u l=2u ng=2 m=1}
C {lab_pin.sym} 860 430 0 0 {name=l10_D lab=P1}
C {lab_pin.sym} 820 400 0 1 {name=l10_G lab=VBP}
C {lab_pin.sym} 860 370 0 0 {name=l10_S lab=VIN}
C {lab_pin.sym} 860 400 0 0 {name=l10_B lab=VIN}
T {two pmos units, 0.5 uA each near 0.8 V} 900 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 400 0 0 {name=C1 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1260 370 0 0 {name=l11_c0 lab=VBP}
C {lab_pin.sym} 1260 430 0 0 {name=l11_c1 lab=VSS}
T {gate line wire} 1320 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l12_D lab=N2}
C {lab_pin.sym} -20 600 0 1 {name=l12_G lab=VBN}
C {lab_pin.sym} 20 630 0 0 {name=l12_S lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l12_B lab=VSS}
T {one nmos unit} 60 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MNC2 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {lab_pin.sym} 440 570 0 0 {name=l13_D lab=VBPC}
C {lab_pin.sym} 400 600 0 1 {name=l13_G lab=VBNC}
C {lab_pin.sym} 440 630 0 0 {name=l13_S lab=N2}
C {lab_pin.sym} 440 600 0 0 {name=l13_B lab=VSS}
T {cascode} 480 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 860 630 0 0 {name=l14_D lab=VBPC}
C {lab_pin.sym} 820 600 0 1 {name=l14_G lab=VBPC}
C {lab_pin.sym} 860 570 0 0 {name=l14_S lab=VIN}
C {lab_pin.sym} 860 600 0 0 {name=l14_B lab=VIN}
T {weak diode, sets vsd of the pmos units near 0.2 V} 900 540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 600 0 0 {name=C2 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1260 570 0 0 {name=l15_c0 lab=VBPC}
C {lab_pin.sym} 1260 630 0 0 {name=l15_c1 lab=VSS}
T {gate line wire} 1320 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 20 830 0 0 {name=l16_D lab=P2}
C {lab_pin.sym} -20 800 0 1 {name=l16_G lab=VBP}
C {lab_pin.sym} 20 770 0 0 {name=l16_S lab=VIN}
C {lab_pin.sym} 20 800 0 0 {name=l16_B lab=VIN}
T {one pmos unit} 60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=MPC2 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
C {lab_pin.sym} 440 830 0 0 {name=l17_D lab=VBNC}
C {lab_pin.sym} 400 800 0 1 {name=l17_G lab=VBPC}
C {lab_pin.sym} 440 770 0 0 {name=l17_S lab=P2}
C {lab_pin.sym} 440 800 0 0 {name=l17_B lab=VIN}
T {cascode} 480 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MNB model=sg13_hv_nmos spiceprefix=X w=1u l=20u ng=1 m=1}
C {lab_pin.sym} 860 770 0 0 {name=l18_D lab=VBNC}
C {lab_pin.sym} 820 800 0 1 {name=l18_G lab=VBNC}
C {lab_pin.sym} 860 830 0 0 {name=l18_S lab=VSS}
C {lab_pin.sym} 860 800 0 0 {name=l18_B lab=VSS}
T {long, sets vds of the nmos units and of the low-gm sinks} 900 740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 800 0 0 {name=C3 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1260 770 0 0 {name=l19_c0 lab=VBNC}
C {lab_pin.sym} 1260 830 0 0 {name=l19_c1 lab=VSS}
T {gate line wire} 1320 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 20 1030 0 0 {name=l20_D lab=P3}
C {lab_pin.sym} -20 1000 0 1 {name=l20_G lab=VBP}
C {lab_pin.sym} 20 970 0 0 {name=l20_S lab=VIN}
C {lab_pin.sym} 20 1000 0 0 {name=l20_B lab=VIN}
T {one pmos unit} 60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MPC3 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=1 m=1}
C {lab_pin.sym} 440 1030 0 0 {name=l21_D lab=VBNS}
C {lab_pin.sym} 400 1000 0 1 {name=l21_G lab=VBPC}
C {lab_pin.sym} 440 970 0 0 {name=l21_S lab=P3}
C {lab_pin.sym} 440 1000 0 0 {name=l21_B lab=VIN}
T {cascode} 480 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=1u l=8u ng=1 m=1}
C {lab_pin.sym} 860 970 0 0 {name=l22_D lab=VBNS}
C {lab_pin.sym} 820 1000 0 1 {name=l22_G lab=VBNS}
C {lab_pin.sym} 860 1030 0 0 {name=l22_S lab=VSS}
C {lab_pin.sym} 860 1000 0 0 {name=l22_B lab=VSS}
T {narrow and long, low gm for its current} 900 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1000 0 0 {name=C4 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 1260 970 0 0 {name=l23_c0 lab=VBNS}
C {lab_pin.sym} 1260 1030 0 0 {name=l23_c1 lab=VSS}
T {gate line wire} 1320 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS0 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l24_D lab=VBN}
C {lab_pin.sym} -20 1200 0 1 {name=l24_G lab=ENB}
C {lab_pin.sym} 20 1230 0 0 {name=l24_S lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l24_B lab=VSS}
T {takes ibias through the 10 kOhm} 60 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MS1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1170 0 0 {name=l25_D lab=VBNC}
C {lab_pin.sym} 400 1200 0 1 {name=l25_G lab=ENB}
C {lab_pin.sym} 440 1230 0 0 {name=l25_S lab=VSS}
C {lab_pin.sym} 440 1200 0 0 {name=l25_B lab=VSS}
T {minimum switch} 480 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MS4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 1170 0 0 {name=l26_D lab=VBNS}
C {lab_pin.sym} 820 1200 0 1 {name=l26_G lab=ENB}
C {lab_pin.sym} 860 1230 0 0 {name=l26_S lab=VSS}
C {lab_pin.sym} 860 1200 0 0 {name=l26_B lab=VSS}
T {minimum switch} 900 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=MS2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 1230 0 0 {name=l27_D lab=VBP}
C {lab_pin.sym} 1240 1200 0 1 {name=l27_G lab=EN}
C {lab_pin.sym} 1280 1170 0 0 {name=l27_S lab=VIN}
C {lab_pin.sym} 1280 1200 0 0 {name=l27_B lab=VIN}
T {minimum switch} 1320 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MS3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1430 0 0 {name=l28_D lab=VBPC}
C {lab_pin.sym} -20 1400 0 1 {name=l28_G lab=EN}
C {lab_pin.sym} 20 1370 0 0 {name=l28_S lab=VIN}
C {lab_pin.sym} 20 1400 0 0 {name=l28_B lab=VIN}
T {minimum switch} 60 1340 0 0 0.18 0.18 {}
