v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {placed by tools/schgen.py from matlo_ls.net; edit that list, not this file} -400 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 160 0 0 {name=p5 lab=FORCE}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUTB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=INB}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VSS}
T {drives one pull-down gate} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 30 0 0 {name=l1_D lab=INB}
C {lab_pin.sym} 400 0 0 1 {name=l1_G lab=IN}
C {lab_pin.sym} 440 -30 0 0 {name=l1_S lab=DVDD}
C {lab_pin.sym} 440 0 0 0 {name=l1_B lab=DVDD}
T {pmos is weak at dvdd 1.08, ss cold} 480 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 -30 0 0 {name=l2_D lab=SETB}
C {lab_pin.sym} 820 0 0 1 {name=l2_G lab=IN}
C {lab_pin.sym} 860 30 0 0 {name=l2_S lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l2_B lab=VSS}
T {wins over the latch at ss cold, dvdd 1.08} 900 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l3_D lab=SET}
C {lab_pin.sym} 1240 0 0 1 {name=l3_G lab=INB}
C {lab_pin.sym} 1280 30 0 0 {name=l3_S lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l3_B lab=VSS}
T {wins over the latch at ss cold, dvdd 1.08} 1320 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u m=1 ng=1}
C {lab_pin.sym} 20 230 0 0 {name=l4_D lab=SETB}
C {lab_pin.sym} -20 200 0 1 {name=l4_G lab=SET}
C {lab_pin.sym} 20 170 0 0 {name=l4_S lab=VIN}
C {lab_pin.sym} 20 200 0 0 {name=l4_B lab=VIN}
T {long so the pull-downs overpower it} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=M6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=2u m=1 ng=1}
C {lab_pin.sym} 440 230 0 0 {name=l5_D lab=SET}
C {lab_pin.sym} 400 200 0 1 {name=l5_G lab=SETB}
C {lab_pin.sym} 440 170 0 0 {name=l5_S lab=VIN}
C {lab_pin.sym} 440 200 0 0 {name=l5_B lab=VIN}
T {long so the pull-downs overpower it} 480 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 200 0 0 {name=C1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 840 170 0 0 {name=l6_c0 lab=SETB}
C {lab_pin.sym} 840 230 0 0 {name=l6_c1 lab=VSS}
T {wire load} 900 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 200 0 0 {name=C2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1260 170 0 0 {name=l7_c0 lab=SET}
C {lab_pin.sym} 1260 230 0 0 {name=l7_c1 lab=VSS}
T {wire load} 1320 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 370 0 0 {name=l8_D lab=OUT}
C {lab_pin.sym} -20 400 0 1 {name=l8_G lab=SETB}
C {lab_pin.sym} 20 430 0 0 {name=l8_S lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l8_B lab=VSS}
T {drives about 20 fF} 60 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 370 0 0 {name=l9_D lab=OUT}
C {lab_pin.sym} 400 400 0 1 {name=l9_G lab=FORCE}
C {lab_pin.sym} 440 430 0 0 {name=l9_S lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l9_B lab=VSS}
T {drives about 20 fF} 480 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=M9 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 430 0 0 {name=l10_D lab=OUT_P}
C {lab_pin.sym} 820 400 0 1 {name=l10_G lab=FORCE}
C {lab_pin.sym} 860 370 0 0 {name=l10_S lab=VIN}
C {lab_pin.sym} 860 400 0 0 {name=l10_B lab=VIN}
T {two in series} 900 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=M10 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 430 0 0 {name=l11_D lab=OUT}
C {lab_pin.sym} 1240 400 0 1 {name=l11_G lab=SETB}
C {lab_pin.sym} 1280 370 0 0 {name=l11_S lab=OUT_P}
C {lab_pin.sym} 1280 400 0 0 {name=l11_B lab=VIN}
T {two in series} 1320 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 0 570 0 0 {name=l12_c0 lab=OUT_P}
C {lab_pin.sym} 0 630 0 0 {name=l12_c1 lab=VSS}
T {wire load} 60 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 570 0 0 {name=l13_D lab=OUTB}
C {lab_pin.sym} 400 600 0 1 {name=l13_G lab=OUT}
C {lab_pin.sym} 440 630 0 0 {name=l13_S lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l13_B lab=VSS}
T {drives about 20 fF} 480 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M12 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 630 0 0 {name=l14_D lab=OUTB}
C {lab_pin.sym} 820 600 0 1 {name=l14_G lab=OUT}
C {lab_pin.sym} 860 570 0 0 {name=l14_S lab=VIN}
C {lab_pin.sym} 860 600 0 0 {name=l14_B lab=VIN}
T {drives about 20 fF} 900 540 0 0 0.18 0.18 {}
