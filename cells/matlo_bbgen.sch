v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {placed by tools/schgen.py from matlo_bbgen.net; edit that list, not this file} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=CSP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=CSC}
C {iopin.sym} -400 240 0 0 {name=p7 lab=NWP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=NWT}
C {iopin.sym} -400 320 0 0 {name=p9 lab=NWC}
C {sg13g2_pr/pnpMPA.sym} 0 0 0 0 {name=QP model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_collector lab=VSS}
C {lab_pin.sym} -20 0 0 1 {name=l0_base lab=KP}
C {lab_pin.sym} 20 -30 0 0 {name=l0_emitter lab=CSP}
T {small emitter, vbe near 0.72 V at 0.5 uA} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RP1 model=rppd spiceprefix=X body=VSS w=0.5u l=95u b=9 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1_P lab=CSP}
C {lab_pin.sym} 420 30 0 0 {name=l1_M lab=NWP}
T {500 kOhm, half of vbe across the well} 480 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RP2 model=rppd spiceprefix=X body=VSS w=0.5u l=95u b=9 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l2_P lab=NWP}
C {lab_pin.sym} 840 30 0 0 {name=l2_M lab=KP}
T {500 kOhm, matches the upper half} 900 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MP model=sg13_hv_nmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l3_D lab=KP}
C {lab_pin.sym} 1240 0 0 1 {name=l3_G lab=VBN}
C {lab_pin.sym} 1280 30 0 0 {name=l3_S lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l3_B lab=VSS}
T {two nmos units, 1 uA leg} 1320 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CP model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 0 170 0 0 {name=l4_c0 lab=NWP}
C {lab_pin.sym} 0 230 0 0 {name=l4_c1 lab=VSS}
T {well wire} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 420 200 0 0 {name=QT model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 440 230 0 0 {name=l5_collector lab=VSS}
C {lab_pin.sym} 400 200 0 1 {name=l5_base lab=KT}
C {lab_pin.sym} 440 170 0 0 {name=l5_emitter lab=VIN}
T {as the nwp leg} 480 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=RT1 model=rppd spiceprefix=X body=VSS w=0.5u l=95u b=9 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l6_P lab=VIN}
C {lab_pin.sym} 840 230 0 0 {name=l6_M lab=NWT}
T {as the nwp leg} 900 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=RT2 model=rppd spiceprefix=X body=VSS w=0.5u l=95u b=9 m=1}
C {lab_pin.sym} 1260 170 0 0 {name=l7_P lab=NWT}
C {lab_pin.sym} 1260 230 0 0 {name=l7_M lab=KT}
T {as the nwp leg} 1320 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MT model=sg13_hv_nmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l8_D lab=KT}
C {lab_pin.sym} -20 400 0 1 {name=l8_G lab=VBN}
C {lab_pin.sym} 20 430 0 0 {name=l8_S lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l8_B lab=VSS}
T {as the nwp leg} 60 340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 400 0 0 {name=CT model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 420 370 0 0 {name=l9_c0 lab=NWT}
C {lab_pin.sym} 420 430 0 0 {name=l9_c1 lab=VSS}
T {well wire} 480 340 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 840 400 0 0 {name=QC model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 860 430 0 0 {name=l10_collector lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l10_base lab=KC}
C {lab_pin.sym} 860 370 0 0 {name=l10_emitter lab=CSC}
T {as the nwp leg} 900 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 400 0 0 {name=RC1 model=rppd spiceprefix=X body=VSS w=0.5u l=95u b=19 m=1}
C {lab_pin.sym} 1260 370 0 0 {name=l11_P lab=CSC}
C {lab_pin.sym} 1260 430 0 0 {name=l11_M lab=NWC}
T {1 MOhm, light leg for the small comparator tail} 1320 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RC2 model=rppd spiceprefix=X body=VSS w=0.5u l=95u b=19 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l12_P lab=NWC}
C {lab_pin.sym} 0 630 0 0 {name=l12_M lab=KC}
T {matches the upper half} 60 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X w=8u l=6u ng=1 m=1}
C {lab_pin.sym} 440 570 0 0 {name=l13_D lab=KC}
C {lab_pin.sym} 400 600 0 1 {name=l13_G lab=VBN}
C {lab_pin.sym} 440 630 0 0 {name=l13_S lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l13_B lab=VSS}
T {near one nmos unit's current, long because the leg multiplies its mismatch by the pnp's beta plus one} 480 540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=CC model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 840 570 0 0 {name=l14_c0 lab=NWC}
C {lab_pin.sym} 840 630 0 0 {name=l14_c1 lab=VSS}
T {well wire} 900 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=MEP model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 630 0 0 {name=l15_D lab=CSP}
C {lab_pin.sym} 1240 600 0 1 {name=l15_G lab=EN}
C {lab_pin.sym} 1280 570 0 0 {name=l15_S lab=VIN}
C {lab_pin.sym} 1280 600 0 0 {name=l15_B lab=VIN}
T {minimum switch} 1320 540 0 0 0.18 0.18 {}
