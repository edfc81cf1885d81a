v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {placed by tools/schgen.py from matlo_pgcomp.net; edit that list, not this file} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=DVDD}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=CSC}
C {iopin.sym} -400 280 0 0 {name=p8 lab=NWC}
C {opin.sym} -400 320 0 0 {name=p9 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=8u l=2u m=1 ng=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_D lab=CSC}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VIN}
T {one vbp unit} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=8u l=2u m=1 ng=1}
C {lab_pin.sym} 440 30 0 0 {name=l1_D lab=CSC}
C {lab_pin.sym} 400 0 0 1 {name=l1_G lab=VBP}
C {lab_pin.sym} 440 -30 0 0 {name=l1_S lab=VIN}
C {lab_pin.sym} 440 0 0 0 {name=l1_B lab=VIN}
T {one vbp unit} 480 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 model=sg13_hv_pmos spiceprefix=X w=8u l=2u m=1 ng=1}
C {lab_pin.sym} 860 30 0 0 {name=l2_D lab=CSC}
C {lab_pin.sym} 820 0 0 1 {name=l2_G lab=VBP}
C {lab_pin.sym} 860 -30 0 0 {name=l2_S lab=VIN}
C {lab_pin.sym} 860 0 0 0 {name=l2_B lab=VIN}
T {one vbp unit} 900 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=8u l=2u m=1 ng=1}
C {lab_pin.sym} 1280 30 0 0 {name=l3_D lab=CSC}
C {lab_pin.sym} 1240 0 0 1 {name=l3_G lab=VBP}
C {lab_pin.sym} 1280 -30 0 0 {name=l3_S lab=VIN}
C {lab_pin.sym} 1280 0 0 0 {name=l3_B lab=VIN}
T {one vbp unit} 1320 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=64u l=6u m=1 ng=1}
C {lab_pin.sym} 20 230 0 0 {name=l4_D lab=DP}
C {lab_pin.sym} -20 200 0 1 {name=l4_G lab=INP}
C {lab_pin.sym} 20 170 0 0 {name=l4_S lab=CSC}
C {lab_pin.sym} 20 200 0 0 {name=l4_B lab=NWC}
T {area for a 3-sigma offset near 1.5 mV, long against dibl from the unequal drains} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=M6 model=sg13_hv_pmos spiceprefix=X w=64u l=6u m=1 ng=1}
C {lab_pin.sym} 440 230 0 0 {name=l5_D lab=O1}
C {lab_pin.sym} 400 200 0 1 {name=l5_G lab=INN}
C {lab_pin.sym} 440 170 0 0 {name=l5_S lab=CSC}
C {lab_pin.sym} 440 200 0 0 {name=l5_B lab=NWC}
T {area for a 3-sigma offset near 1.5 mV, long against dibl from the unequal drains} 480 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=9.2u l=31u m=1 ng=1}
C {lab_pin.sym} 860 170 0 0 {name=l6_D lab=DP}
C {lab_pin.sym} 820 200 0 1 {name=l6_G lab=DP}
C {lab_pin.sym} 860 230 0 0 {name=l6_S lab=VSS}
C {lab_pin.sym} 860 200 0 0 {name=l6_B lab=VSS}
T {large, low gm for its mismatch while vds stays small} 900 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=9.2u l=31u m=1 ng=1}
C {lab_pin.sym} 1280 170 0 0 {name=l7_D lab=O1}
C {lab_pin.sym} 1240 200 0 1 {name=l7_G lab=DP}
C {lab_pin.sym} 1280 230 0 0 {name=l7_S lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l7_B lab=VSS}
T {large, low gm for its mismatch while vds stays small} 1320 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=0.3u l=32.5u m=1 ng=1}
C {lab_pin.sym} 20 370 0 0 {name=l8_D lab=DP}
C {lab_pin.sym} -20 400 0 1 {name=l8_G lab=DP}
C {lab_pin.sym} 20 430 0 0 {name=l8_S lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l8_B lab=VSS}
T {1/32 of the load, always on} 60 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=M10 model=sg13_hv_nmos spiceprefix=X w=0.3u l=32.5u m=1 ng=1}
C {lab_pin.sym} 440 370 0 0 {name=l9_D lab=HS}
C {lab_pin.sym} 400 400 0 1 {name=l9_G lab=DP}
C {lab_pin.sym} 440 430 0 0 {name=l9_S lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l9_B lab=VSS}
T {1/32 of the load, on while out is low} 480 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 370 0 0 {name=l10_D lab=O1}
C {lab_pin.sym} 820 400 0 1 {name=l10_G lab=O1B}
C {lab_pin.sym} 860 430 0 0 {name=l10_S lab=HS}
C {lab_pin.sym} 860 400 0 0 {name=l10_B lab=VSS}
T {hysteresis switch} 900 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 400 0 0 {name=C1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1260 370 0 0 {name=l11_c0 lab=DP}
C {lab_pin.sym} 1260 430 0 0 {name=l11_c1 lab=VSS}
T {wire load} 1320 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 570 0 0 {name=l12_c0 lab=O1}
C {lab_pin.sym} 0 630 0 0 {name=l12_c1 lab=VSS}
T {wire load} 60 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=M12 model=sg13_hv_nmos spiceprefix=X w=9.2u l=31u m=1 ng=1}
C {lab_pin.sym} 440 570 0 0 {name=l13_D lab=UNB}
C {lab_pin.sym} 400 600 0 1 {name=l13_G lab=DP}
C {lab_pin.sym} 440 630 0 0 {name=l13_S lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l13_B lab=VSS}
T {copy of the load, beats the pull-up whenever biased} 480 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M13 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u m=1 ng=1}
C {lab_pin.sym} 860 630 0 0 {name=l14_D lab=UNB}
C {lab_pin.sym} 820 600 0 1 {name=l14_G lab=VSS}
C {lab_pin.sym} 860 570 0 0 {name=l14_S lab=DVDD}
C {lab_pin.sym} 860 600 0 0 {name=l14_B lab=DVDD}
T {weak pull-up, tens of nA from dvdd} 900 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=M14 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 570 0 0 {name=l15_D lab=O1}
C {lab_pin.sym} 1240 600 0 1 {name=l15_G lab=UNB}
C {lab_pin.sym} 1280 630 0 0 {name=l15_S lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l15_B lab=VSS}
T {clamp} 1320 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M15 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 770 0 0 {name=l16_D lab=O1B}
C {lab_pin.sym} -20 800 0 1 {name=l16_G lab=O1}
C {lab_pin.sym} 20 830 0 0 {name=l16_S lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l16_B lab=VSS}
T {minimum inverter} 60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=M16 model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u m=1 ng=1}
C {lab_pin.sym} 440 830 0 0 {name=l17_D lab=O1B}
C {lab_pin.sym} 400 800 0 1 {name=l17_G lab=O1}
C {lab_pin.sym} 440 770 0 0 {name=l17_S lab=DVDD}
C {lab_pin.sym} 440 800 0 0 {name=l17_B lab=DVDD}
T {weak, o1 rises only to csc, near 1 V} 480 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=M17 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 770 0 0 {name=l18_D lab=OUT}
C {lab_pin.sym} 820 800 0 1 {name=l18_G lab=O1B}
C {lab_pin.sym} 860 830 0 0 {name=l18_S lab=VSS}
C {lab_pin.sym} 860 800 0 0 {name=l18_B lab=VSS}
T {drives one stdcell input} 900 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=M18 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 830 0 0 {name=l19_D lab=OUT}
C {lab_pin.sym} 1240 800 0 1 {name=l19_G lab=O1B}
C {lab_pin.sym} 1280 770 0 0 {name=l19_S lab=DVDD}
C {lab_pin.sym} 1280 800 0 0 {name=l19_B lab=DVDD}
T {drives one stdcell input} 1320 740 0 0 0.18 0.18 {}
