v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {placed by tools/schgen.py from matlo_ota.net; edit that list, not this file} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=CSP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=NWP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=NWT}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 360 0 0 {name=p10 lab=VBNC}
C {ipin.sym} -400 400 0 0 {name=p11 lab=VBNS}
C {ipin.sym} -400 440 0 0 {name=p12 lab=VBPC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR0 model=sg13_hv_nmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=VBT}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VSS}
T {two nmos units, 1 uA into the diode} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MTR model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {lab_pin.sym} 440 30 0 0 {name=l1_D lab=VBT}
C {lab_pin.sym} 400 0 0 1 {name=l1_G lab=VBT}
C {lab_pin.sym} 440 -30 0 0 {name=l1_S lab=VIN}
C {lab_pin.sym} 440 0 0 0 {name=l1_B lab=NWT}
T {tail reference, two fingers of the tail} 480 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MT model=sg13_hv_pmos spiceprefix=X w=56u l=2u ng=14 m=1}
C {lab_pin.sym} 860 30 0 0 {name=l2_D lab=CSP}
C {lab_pin.sym} 820 0 0 1 {name=l2_G lab=VBT}
C {lab_pin.sym} 860 -30 0 0 {name=l2_S lab=VIN}
C {lab_pin.sym} 860 0 0 0 {name=l2_B lab=NWT}
T {seven times the diode, 7 uA} 900 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=CT model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1260 -30 0 0 {name=l3_c0 lab=VBT}
C {lab_pin.sym} 1260 30 0 0 {name=l3_c1 lab=VSS}
T {gate wire} 1320 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X w=120u l=3u ng=24 m=1}
C {lab_pin.sym} 20 230 0 0 {name=l4_D lab=FA}
C {lab_pin.sym} -20 200 0 1 {name=l4_G lab=INP}
C {lab_pin.sym} 20 170 0 0 {name=l4_S lab=CSP}
C {lab_pin.sym} 20 200 0 0 {name=l4_B lab=NWP}
T {weak inversion near 2.9 uA, large area for low flicker noise} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X w=120u l=3u ng=24 m=1}
C {lab_pin.sym} 440 230 0 0 {name=l5_D lab=FB}
C {lab_pin.sym} 400 200 0 1 {name=l5_G lab=INN}
C {lab_pin.sym} 440 170 0 0 {name=l5_S lab=CSP}
C {lab_pin.sym} 440 200 0 0 {name=l5_B lab=NWP}
T {matches the other half} 480 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 200 0 0 {name=CS model=cparasitic spiceprefix=X C=15f}
C {lab_pin.sym} 840 170 0 0 {name=l6_c0 lab=CSP}
C {lab_pin.sym} 840 230 0 0 {name=l6_c1 lab=VSS}
T {common source wire} 900 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MNA model=sg13_hv_nmos spiceprefix=X w=36u l=16u ng=18 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l7_D lab=FA}
C {lab_pin.sym} 1240 200 0 1 {name=l7_G lab=VBNS}
C {lab_pin.sym} 1280 230 0 0 {name=l7_S lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l7_B lab=VSS}
T {eighteen low-gm units, 9 uA, well above the whole pair current, long for low flicker noise} 1320 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNB model=sg13_hv_nmos spiceprefix=X w=36u l=16u ng=18 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l8_D lab=FB}
C {lab_pin.sym} -20 400 0 1 {name=l8_G lab=VBNS}
C {lab_pin.sym} 20 430 0 0 {name=l8_S lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l8_B lab=VSS}
T {as the other sink} 60 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=MCA model=sg13_hv_nmos spiceprefix=X w=104u l=0.5u ng=26 m=1}
C {lab_pin.sym} 440 370 0 0 {name=l9_D lab=XA}
C {lab_pin.sym} 400 400 0 1 {name=l9_G lab=VBNC}
C {lab_pin.sym} 440 430 0 0 {name=l9_S lab=FA}
C {lab_pin.sym} 440 400 0 0 {name=l9_B lab=VSS}
T {wide cascode leaves the sinks near 0.35 V} 480 340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MCB model=sg13_hv_nmos spiceprefix=X w=104u l=0.5u ng=26 m=1}
C {lab_pin.sym} 860 370 0 0 {name=l10_D lab=OUT}
C {lab_pin.sym} 820 400 0 1 {name=l10_G lab=VBNC}
C {lab_pin.sym} 860 430 0 0 {name=l10_S lab=FB}
C {lab_pin.sym} 860 400 0 0 {name=l10_B lab=VSS}
T {as the other cascode} 900 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 400 0 0 {name=CFA model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1260 370 0 0 {name=l11_c0 lab=FA}
C {lab_pin.sym} 1260 430 0 0 {name=l11_c1 lab=VSS}
T {fold wire} 1320 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CFB model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 0 570 0 0 {name=l12_c0 lab=FB}
C {lab_pin.sym} 0 630 0 0 {name=l12_c1 lab=VSS}
T {fold wire} 60 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MLA model=sg13_hv_pmos spiceprefix=X w=192u l=4u ng=24 m=1}
C {lab_pin.sym} 440 630 0 0 {name=l13_D lab=LA}
C {lab_pin.sym} 400 600 0 1 {name=l13_G lab=XA}
C {lab_pin.sym} 440 570 0 0 {name=l13_S lab=VIN}
C {lab_pin.sym} 440 600 0 0 {name=l13_B lab=VIN}
T {about 6 uA, large area for low flicker noise within 0.2 V of vsd} 480 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=MLB model=sg13_hv_pmos spiceprefix=X w=192u l=4u ng=24 m=1}
C {lab_pin.sym} 860 630 0 0 {name=l14_D lab=LB}
C {lab_pin.sym} 820 600 0 1 {name=l14_G lab=XA}
C {lab_pin.sym} 860 570 0 0 {name=l14_S lab=VIN}
C {lab_pin.sym} 860 600 0 0 {name=l14_B lab=VIN}
T {matches the other half} 900 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MKA model=sg13_hv_pmos spiceprefix=X w=96u l=1u ng=24 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=l15_D lab=XA}
C {lab_pin.sym} 1240 600 0 1 {name=l15_G lab=VBPC}
C {lab_pin.sym} 1280 570 0 0 {name=l15_S lab=LA}
C {lab_pin.sym} 1280 600 0 0 {name=l15_B lab=VIN}
T {cascode} 1320 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MKB model=sg13_hv_pmos spiceprefix=X w=96u l=1u ng=24 m=1}
C {lab_pin.sym} 20 830 0 0 {name=l16_D lab=OUT}
C {lab_pin.sym} -20 800 0 1 {name=l16_G lab=VBPC}
C {lab_pin.sym} 20 770 0 0 {name=l16_S lab=LB}
C {lab_pin.sym} 20 800 0 0 {name=l16_B lab=VIN}
T {cascode} 60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 800 0 0 {name=CO model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 420 770 0 0 {name=l17_c0 lab=OUT}
C {lab_pin.sym} 420 830 0 0 {name=l17_c1 lab=VSS}
T {output wire to the pass gate} 480 740 0 0 0.18 0.18 {}
