v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {placed by tools/schgen.py from matlo_vgood.net; edit that list, not this file} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=DVDD}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ENV}
C {opin.sym} -400 160 0 0 {name=p5 lab=BAD}
C {opin.sym} -400 200 0 0 {name=p6 lab=VIN_OK}
C {opin.sym} -400 240 0 0 {name=p7 lab=DVDD_LOW}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=ENV}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VSS}
T {minimum inverter} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 30 0 0 {name=l1_D lab=ENB}
C {lab_pin.sym} 400 0 0 1 {name=l1_G lab=ENV}
C {lab_pin.sym} 440 -30 0 0 {name=l1_S lab=VIN}
C {lab_pin.sym} 440 0 0 0 {name=l1_B lab=VIN}
T {minimum inverter} 480 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 30 0 0 {name=l2_D lab=TOP}
C {lab_pin.sym} 820 0 0 1 {name=l2_G lab=ENB}
C {lab_pin.sym} 860 -30 0 0 {name=l2_S lab=VIN}
C {lab_pin.sym} 860 0 0 0 {name=l2_B lab=VIN}
T {megaohm branch, any size switches it} 900 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=C8 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1260 -30 0 0 {name=l3_c0 lab=ENB}
C {lab_pin.sym} 1260 30 0 0 {name=l3_c1 lab=VSS}
T {wire load} 1320 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 model=rppd spiceprefix=X body=VSS w=0.5u l=98u b=1 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l4_P lab=TOP}
C {lab_pin.sym} 0 230 0 0 {name=l4_M lab=HYS}
T {100 kOhm, hysteresis step} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 230 0 0 {name=l5_D lab=HYS}
C {lab_pin.sym} 400 200 0 1 {name=l5_G lab=BAD}
C {lab_pin.sym} 440 170 0 0 {name=l5_S lab=TOP}
C {lab_pin.sym} 440 200 0 0 {name=l5_B lab=VIN}
T {shorts the step while vin is good} 480 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=R2 model=rppd spiceprefix=X body=VSS w=0.5u l=148.5u b=19 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l6_P lab=HYS}
C {lab_pin.sym} 840 230 0 0 {name=l6_M lab=T}
T {1.52 MOhm, sets the threshold near 1.35 V, clear of 1.5 V at every corner} 900 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=M23 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 170 0 0 {name=l7_D lab=T}
C {lab_pin.sym} 1240 200 0 1 {name=l7_G lab=ENB}
C {lab_pin.sym} 1280 230 0 0 {name=l7_S lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l7_B lab=VSS}
T {empties the branches when disabled, else the pair conducts from them} 1320 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3 model=rppd spiceprefix=X body=VSS w=0.5u l=196u b=9 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l8_P lab=T}
C {lab_pin.sym} 0 430 0 0 {name=l8_M lab=A}
T {1 MOhm, sense gain} 60 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R4 model=rppd spiceprefix=X body=VSS w=0.5u l=196u b=9 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l9_P lab=T}
C {lab_pin.sym} 420 430 0 0 {name=l9_M lab=B}
T {matches the other branch} 480 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=R5 model=rppd spiceprefix=X body=VSS w=0.5u l=175u b=3 m=1}
C {lab_pin.sym} 840 370 0 0 {name=l10_P lab=B}
C {lab_pin.sym} 840 430 0 0 {name=l10_M lab=E}
T {356 kOhm, delta vbe at 150 nA} 900 340 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1260 400 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 1280 430 0 0 {name=l11_collector lab=VSS}
C {lab_pin.sym} 1240 400 0 1 {name=l11_base lab=VSS}
C {lab_pin.sym} 1280 370 0 0 {name=l11_emitter lab=A}
T {unit emitter} 1320 340 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 0 600 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 20 630 0 0 {name=l12_collector lab=VSS}
C {lab_pin.sym} -20 600 0 1 {name=l12_base lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l12_emitter lab=E}
T {one of eight units} 60 540 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 420 600 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 440 630 0 0 {name=l13_collector lab=VSS}
C {lab_pin.sym} 400 600 0 1 {name=l13_base lab=VSS}
C {lab_pin.sym} 440 570 0 0 {name=l13_emitter lab=E}
T {one of eight units} 480 540 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 840 600 0 0 {name=Q4 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 860 630 0 0 {name=l14_collector lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l14_base lab=VSS}
C {lab_pin.sym} 860 570 0 0 {name=l14_emitter lab=E}
T {one of eight units} 900 540 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1260 600 0 0 {name=Q5 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 1280 630 0 0 {name=l15_collector lab=VSS}
C {lab_pin.sym} 1240 600 0 1 {name=l15_base lab=VSS}
C {lab_pin.sym} 1280 570 0 0 {name=l15_emitter lab=E}
T {one of eight units} 1320 540 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 0 800 0 0 {name=Q6 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 20 830 0 0 {name=l16_collector lab=VSS}
C {lab_pin.sym} -20 800 0 1 {name=l16_base lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=l16_emitter lab=E}
T {one of eight units} 60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 420 800 0 0 {name=Q7 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 440 830 0 0 {name=l17_collector lab=VSS}
C {lab_pin.sym} 400 800 0 1 {name=l17_base lab=VSS}
C {lab_pin.sym} 440 770 0 0 {name=l17_emitter lab=E}
T {one of eight units} 480 740 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 840 800 0 0 {name=Q8 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 860 830 0 0 {name=l18_collector lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l18_base lab=VSS}
C {lab_pin.sym} 860 770 0 0 {name=l18_emitter lab=E}
T {one of eight units} 900 740 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1260 800 0 0 {name=Q9 model=pnpMPA spiceprefix=X w=2u l=1u m=1}
C {lab_pin.sym} 1280 830 0 0 {name=l19_collector lab=VSS}
C {lab_pin.sym} 1240 800 0 1 {name=l19_base lab=VSS}
C {lab_pin.sym} 1280 770 0 0 {name=l19_emitter lab=E}
T {one of eight units} 1320 740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C9 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 970 0 0 {name=l20_c0 lab=TOP}
C {lab_pin.sym} 0 1030 0 0 {name=l20_c1 lab=VSS}
T {wire load} 60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 1000 0 0 {name=C10 model=cparasitic spiceprefix=X C=20f}
C {lab_pin.sym} 420 970 0 0 {name=l21_c0 lab=HYS}
C {lab_pin.sym} 420 1030 0 0 {name=l21_c1 lab=VSS}
T {wire, and damps the kick from the gate of the hysteresis switch} 480 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 1000 0 0 {name=C11 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 840 970 0 0 {name=l22_c0 lab=T}
C {lab_pin.sym} 840 1030 0 0 {name=l22_c1 lab=VSS}
T {wire load} 900 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1000 0 0 {name=C5 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1260 970 0 0 {name=l23_c0 lab=A}
C {lab_pin.sym} 1260 1030 0 0 {name=l23_c1 lab=VSS}
T {wire load} 1320 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CA model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l24_c0 lab=A}
C {lab_pin.sym} 0 1230 0 0 {name=l24_c1 lab=VSS}
T {150 fF filter on the sense node} 60 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 1200 0 0 {name=C6 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 420 1170 0 0 {name=l25_c0 lab=B}
C {lab_pin.sym} 420 1230 0 0 {name=l25_c1 lab=VSS}
T {wire load} 480 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CB model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 840 1170 0 0 {name=l26_c0 lab=B}
C {lab_pin.sym} 840 1230 0 0 {name=l26_c1 lab=VSS}
T {matches the other sense node} 900 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1200 0 0 {name=C7 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1260 1170 0 0 {name=l27_c0 lab=E}
C {lab_pin.sym} 1260 1230 0 0 {name=l27_c1 lab=VSS}
T {wire load} 1320 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CE model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l28_c0 lab=E}
C {lab_pin.sym} 0 1430 0 0 {name=l28_c1 lab=VSS}
T {filter on the emitter node} 60 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=4u l=8u m=1 ng=1}
C {lab_pin.sym} 440 1430 0 0 {name=l29_D lab=VBP}
C {lab_pin.sym} 400 1400 0 1 {name=l29_G lab=VBP}
C {lab_pin.sym} 440 1370 0 0 {name=l29_S lab=VIN}
C {lab_pin.sym} 440 1400 0 0 {name=l29_B lab=VIN}
T {diode, 32 um2 so that the mirror ratio holds over mismatch} 480 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1400 0 0 {name=M6 model=sg13_hv_pmos spiceprefix=X w=4u l=8u m=1 ng=1}
C {lab_pin.sym} 860 1430 0 0 {name=l30_D lab=VBN}
C {lab_pin.sym} 820 1400 0 1 {name=l30_G lab=VBP}
C {lab_pin.sym} 860 1370 0 0 {name=l30_S lab=VIN}
C {lab_pin.sym} 860 1400 0 0 {name=l30_B lab=VIN}
T {matches the diode} 900 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=8u l=4u m=1 ng=1}
C {lab_pin.sym} 1280 1370 0 0 {name=l31_D lab=VBN}
C {lab_pin.sym} 1240 1400 0 1 {name=l31_G lab=VBN}
C {lab_pin.sym} 1280 1430 0 0 {name=l31_S lab=VSS}
C {lab_pin.sym} 1280 1400 0 0 {name=l31_B lab=VSS}
T {unit, weak inversion, 32 um2 against a 56 mV loop drop} 1320 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=8u l=4u m=1 ng=1}
C {lab_pin.sym} 20 1570 0 0 {name=l32_D lab=VBP}
C {lab_pin.sym} -20 1600 0 1 {name=l32_G lab=VBN}
C {lab_pin.sym} 20 1630 0 0 {name=l32_S lab=RB}
C {lab_pin.sym} 20 1600 0 0 {name=l32_B lab=VSS}
T {one of four units} 60 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=M9 model=sg13_hv_nmos spiceprefix=X w=8u l=4u m=1 ng=1}
C {lab_pin.sym} 440 1570 0 0 {name=l33_D lab=VBP}
C {lab_pin.sym} 400 1600 0 1 {name=l33_G lab=VBN}
C {lab_pin.sym} 440 1630 0 0 {name=l33_S lab=RB}
C {lab_pin.sym} 440 1600 0 0 {name=l33_B lab=VSS}
T {one of four units} 480 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=M10 model=sg13_hv_nmos spiceprefix=X w=8u l=4u m=1 ng=1}
C {lab_pin.sym} 860 1570 0 0 {name=l34_D lab=VBP}
C {lab_pin.sym} 820 1600 0 1 {name=l34_G lab=VBN}
C {lab_pin.sym} 860 1630 0 0 {name=l34_S lab=RB}
C {lab_pin.sym} 860 1600 0 0 {name=l34_B lab=VSS}
T {one of four units} 900 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=8u l=4u m=1 ng=1}
C {lab_pin.sym} 1280 1570 0 0 {name=l35_D lab=VBP}
C {lab_pin.sym} 1240 1600 0 1 {name=l35_G lab=VBN}
C {lab_pin.sym} 1280 1630 0 0 {name=l35_S lab=RB}
C {lab_pin.sym} 1280 1600 0 0 {name=l35_B lab=VSS}
T {one of four units} 1320 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R6 model=rppd spiceprefix=X body=VSS w=0.5u l=58.5u b=9 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l36_P lab=RB}
C {lab_pin.sym} 0 1830 0 0 {name=l36_M lab=VSS}
T {300 kOhm, about 150 nA, still a quick start} 60 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=M12 model=sg13_hv_pmos spiceprefix=X w=0.3u l=1u m=1 ng=1}
C {lab_pin.sym} 440 1830 0 0 {name=l37_D lab=VBN}
C {lab_pin.sym} 400 1800 0 1 {name=l37_G lab=KICK}
C {lab_pin.sym} 440 1770 0 0 {name=l37_S lab=VIN}
C {lab_pin.sym} 440 1800 0 0 {name=l37_B lab=VIN}
T {start-up, pushes vbn until kick is released} 480 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1800 0 0 {name=M44 model=sg13_hv_pmos spiceprefix=X w=4u l=8u m=1 ng=1}
C {lab_pin.sym} 860 1830 0 0 {name=l38_D lab=KICK}
C {lab_pin.sym} 820 1800 0 1 {name=l38_G lab=VBP}
C {lab_pin.sym} 860 1770 0 0 {name=l38_S lab=VIN}
C {lab_pin.sym} 860 1800 0 0 {name=l38_B lab=VIN}
T {one unit, releases kick once the bias runs} 900 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=M45 model=sg13_hv_nmos spiceprefix=X w=0.3u l=40u m=1 ng=1}
C {lab_pin.sym} 1280 1770 0 0 {name=l39_D lab=KICK}
C {lab_pin.sym} 1240 1800 0 1 {name=l39_G lab=A}
C {lab_pin.sym} 1280 1830 0 0 {name=l39_S lab=VSS}
C {lab_pin.sym} 1280 1800 0 0 {name=l39_B lab=VSS}
T {long, a few nA hold kick low until the bias runs} 1320 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=M46 model=sg13_hv_pmos spiceprefix=X w=0.3u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 2030 0 0 {name=l40_D lab=KICK}
C {lab_pin.sym} -20 2000 0 1 {name=l40_G lab=ENV}
C {lab_pin.sym} 20 1970 0 0 {name=l40_S lab=VIN}
C {lab_pin.sym} 20 2000 0 0 {name=l40_B lab=VIN}
T {start-up off when disabled} 60 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=M13 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 2030 0 0 {name=l41_D lab=VBP}
C {lab_pin.sym} 400 2000 0 1 {name=l41_G lab=ENV}
C {lab_pin.sym} 440 1970 0 0 {name=l41_S lab=VIN}
C {lab_pin.sym} 440 2000 0 0 {name=l41_B lab=VIN}
T {disable} 480 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2000 0 0 {name=M14 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 1970 0 0 {name=l42_D lab=VBN}
C {lab_pin.sym} 820 2000 0 1 {name=l42_G lab=ENB}
C {lab_pin.sym} 860 2030 0 0 {name=l42_S lab=VSS}
C {lab_pin.sym} 860 2000 0 0 {name=l42_B lab=VSS}
T {disable} 900 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2000 0 0 {name=C1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1260 1970 0 0 {name=l43_c0 lab=VBP}
C {lab_pin.sym} 1260 2030 0 0 {name=l43_c1 lab=VIN}
T {wire load} 1320 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=C2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 2170 0 0 {name=l44_c0 lab=VBN}
C {lab_pin.sym} 0 2230 0 0 {name=l44_c1 lab=VSS}
T {wire load} 60 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 2200 0 0 {name=C12 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 420 2170 0 0 {name=l45_c0 lab=KICK}
C {lab_pin.sym} 420 2230 0 0 {name=l45_c1 lab=VSS}
T {wire load} 480 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=M15 model=sg13_hv_nmos spiceprefix=X w=8u l=4u m=1 ng=1}
C {lab_pin.sym} 860 2170 0 0 {name=l46_D lab=CS}
C {lab_pin.sym} 820 2200 0 1 {name=l46_G lab=VBN}
C {lab_pin.sym} 860 2230 0 0 {name=l46_S lab=VSS}
C {lab_pin.sym} 860 2200 0 0 {name=l46_B lab=VSS}
T {tail, one of two units} 900 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=M47 model=sg13_hv_nmos spiceprefix=X w=8u l=4u m=1 ng=1}
C {lab_pin.sym} 1280 2170 0 0 {name=l47_D lab=CS}
C {lab_pin.sym} 1240 2200 0 1 {name=l47_G lab=VBN}
C {lab_pin.sym} 1280 2230 0 0 {name=l47_S lab=VSS}
C {lab_pin.sym} 1280 2200 0 0 {name=l47_B lab=VSS}
T {tail, one of two units} 1320 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=M16 model=sg13_hv_nmos spiceprefix=X w=32u l=8u m=1 ng=1}
C {lab_pin.sym} 20 2370 0 0 {name=l48_D lab=DA}
C {lab_pin.sym} -20 2400 0 1 {name=l48_G lab=B}
C {lab_pin.sym} 20 2430 0 0 {name=l48_S lab=CS}
C {lab_pin.sym} 20 2400 0 0 {name=l48_B lab=VSS}
T {wide for headroom at ss hot, large for offset} 60 2340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2400 0 0 {name=M17 model=sg13_hv_nmos spiceprefix=X w=32u l=8u m=1 ng=1}
C {lab_pin.sym} 440 2370 0 0 {name=l49_D lab=O1}
C {lab_pin.sym} 400 2400 0 1 {name=l49_G lab=A}
C {lab_pin.sym} 440 2430 0 0 {name=l49_S lab=CS}
C {lab_pin.sym} 440 2400 0 0 {name=l49_B lab=VSS}
T {wide for headroom at ss hot, large for offset} 480 2340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=M18 model=sg13_hv_pmos spiceprefix=X w=8u l=16u m=1 ng=1}
C {lab_pin.sym} 860 2430 0 0 {name=l50_D lab=DA}
C {lab_pin.sym} 820 2400 0 1 {name=l50_G lab=DA}
C {lab_pin.sym} 860 2370 0 0 {name=l50_S lab=VIN}
C {lab_pin.sym} 860 2400 0 0 {name=l50_B lab=VIN}
T {mirror load, large for offset} 900 2340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=M19 model=sg13_hv_pmos spiceprefix=X w=8u l=16u m=1 ng=1}
C {lab_pin.sym} 1280 2430 0 0 {name=l51_D lab=O1}
C {lab_pin.sym} 1240 2400 0 1 {name=l51_G lab=DA}
C {lab_pin.sym} 1280 2370 0 0 {name=l51_S lab=VIN}
C {lab_pin.sym} 1280 2400 0 0 {name=l51_B lab=VIN}
T {mirror load, large for offset} 1320 2340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=M20 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 2570 0 0 {name=l52_D lab=O1}
C {lab_pin.sym} -20 2600 0 1 {name=l52_G lab=ENB}
C {lab_pin.sym} 20 2630 0 0 {name=l52_S lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l52_B lab=VSS}
T {holds o1 low when disabled} 60 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2600 0 0 {name=M21 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u m=1 ng=1}
C {lab_pin.sym} 440 2570 0 0 {name=l53_D lab=G2}
C {lab_pin.sym} 400 2600 0 1 {name=l53_G lab=O1}
C {lab_pin.sym} 440 2630 0 0 {name=l53_S lab=VSS}
C {lab_pin.sym} 440 2600 0 0 {name=l53_B lab=VSS}
T {weak, so g2 falls only when o1 is near vin} 480 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2600 0 0 {name=M22 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 2630 0 0 {name=l54_D lab=G2}
C {lab_pin.sym} 820 2600 0 1 {name=l54_G lab=O1}
C {lab_pin.sym} 860 2570 0 0 {name=l54_S lab=VIN}
C {lab_pin.sym} 860 2600 0 0 {name=l54_B lab=VIN}
T {holds g2 high at low vin, where o1 floats mid-rail} 900 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2600 0 0 {name=C13 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1260 2570 0 0 {name=l55_c0 lab=DA}
C {lab_pin.sym} 1260 2630 0 0 {name=l55_c1 lab=VSS}
T {wire load} 1320 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=C14 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 0 2770 0 0 {name=l56_c0 lab=CS}
C {lab_pin.sym} 0 2830 0 0 {name=l56_c1 lab=VSS}
T {wire load} 60 2740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 2800 0 0 {name=C3 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 420 2770 0 0 {name=l57_c0 lab=O1}
C {lab_pin.sym} 420 2830 0 0 {name=l57_c1 lab=VSS}
T {wire load} 480 2740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 2800 0 0 {name=C4 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 840 2770 0 0 {name=l58_c0 lab=G2}
C {lab_pin.sym} 840 2830 0 0 {name=l58_c1 lab=VSS}
T {wire load} 900 2740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2800 0 0 {name=M25 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u m=1 ng=1}
C {lab_pin.sym} 1280 2830 0 0 {name=l59_D lab=X}
C {lab_pin.sym} 1240 2800 0 1 {name=l59_G lab=DVDD}
C {lab_pin.sym} 1280 2770 0 0 {name=l59_S lab=VIN}
C {lab_pin.sym} 1280 2800 0 0 {name=l59_B lab=VIN}
T {long, a few nA with dvdd present} 1320 2740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=M26 model=sg13_hv_nmos spiceprefix=X w=0.15u l=20u m=1 ng=1}
C {lab_pin.sym} 20 2970 0 0 {name=l60_D lab=X}
C {lab_pin.sym} -20 3000 0 1 {name=l60_G lab=DVDD}
C {lab_pin.sym} 20 3030 0 0 {name=l60_S lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l60_B lab=VSS}
T {weak, so dvdd must pass 0.72 V before vin_ok rises} 60 2940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3000 0 0 {name=M24 model=sg13_hv_pmos spiceprefix=X w=0.3u l=20u m=1 ng=1}
C {lab_pin.sym} 440 3030 0 0 {name=l61_D lab=K}
C {lab_pin.sym} 400 3000 0 1 {name=l61_G lab=DVDD}
C {lab_pin.sym} 440 2970 0 0 {name=l61_S lab=VIN}
C {lab_pin.sym} 440 3000 0 0 {name=l61_B lab=VIN}
T {keeper current falls with dvdd like the pull-up's} 480 2940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3000 0 0 {name=M27 model=sg13_hv_pmos spiceprefix=X w=0.3u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 3030 0 0 {name=l62_D lab=X}
C {lab_pin.sym} 820 3000 0 1 {name=l62_G lab=DOK}
C {lab_pin.sym} 860 2970 0 0 {name=l62_S lab=K}
C {lab_pin.sym} 860 3000 0 0 {name=l62_B lab=VIN}
T {keeper switch, 60 to 140 mV of hysteresis over the corners} 900 2940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3000 0 0 {name=C21 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1260 2970 0 0 {name=l63_c0 lab=K}
C {lab_pin.sym} 1260 3030 0 0 {name=l63_c1 lab=VSS}
T {wire load} 1320 2940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=M28 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 3170 0 0 {name=l64_D lab=DOK}
C {lab_pin.sym} -20 3200 0 1 {name=l64_G lab=X}
C {lab_pin.sym} 20 3230 0 0 {name=l64_S lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=l64_B lab=VSS}
T {minimum inverter} 60 3140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3200 0 0 {name=M29 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 3230 0 0 {name=l65_D lab=DOK}
C {lab_pin.sym} 400 3200 0 1 {name=l65_G lab=X}
C {lab_pin.sym} 440 3170 0 0 {name=l65_S lab=VIN}
C {lab_pin.sym} 440 3200 0 0 {name=l65_B lab=VIN}
T {minimum inverter} 480 3140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 3200 0 0 {name=C15 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 840 3170 0 0 {name=l66_c0 lab=X}
C {lab_pin.sym} 840 3230 0 0 {name=l66_c1 lab=VSS}
T {wire load} 900 3140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3200 0 0 {name=C16 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1260 3170 0 0 {name=l67_c0 lab=DOK}
C {lab_pin.sym} 1260 3230 0 0 {name=l67_c1 lab=VSS}
T {wire load} 1320 3140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=M30 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 3370 0 0 {name=l68_D lab=DVDD_LOW}
C {lab_pin.sym} -20 3400 0 1 {name=l68_G lab=DOK}
C {lab_pin.sym} 20 3430 0 0 {name=l68_S lab=VSS}
C {lab_pin.sym} 20 3400 0 0 {name=l68_B lab=VSS}
T {drives the en shifter's force} 60 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3400 0 0 {name=M31 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 3430 0 0 {name=l69_D lab=DVDD_LOW}
C {lab_pin.sym} 400 3400 0 1 {name=l69_G lab=DOK}
C {lab_pin.sym} 440 3370 0 0 {name=l69_S lab=VIN}
C {lab_pin.sym} 440 3400 0 0 {name=l69_B lab=VIN}
T {drives the en shifter's force} 480 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 3400 0 0 {name=C20 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 840 3370 0 0 {name=l70_c0 lab=DVDD_LOW}
C {lab_pin.sym} 840 3430 0 0 {name=l70_c1 lab=VSS}
T {wire to the en shifter} 900 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3400 0 0 {name=M32 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 3370 0 0 {name=l71_D lab=BADB}
C {lab_pin.sym} 1240 3400 0 1 {name=l71_G lab=G2}
C {lab_pin.sym} 1280 3430 0 0 {name=l71_S lab=VSS}
C {lab_pin.sym} 1280 3400 0 0 {name=l71_B lab=VSS}
T {nor3} 1320 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=M33 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 3570 0 0 {name=l72_D lab=BADB}
C {lab_pin.sym} -20 3600 0 1 {name=l72_G lab=ENB}
C {lab_pin.sym} 20 3630 0 0 {name=l72_S lab=VSS}
C {lab_pin.sym} 20 3600 0 0 {name=l72_B lab=VSS}
T {nor3} 60 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3600 0 0 {name=M34 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 3570 0 0 {name=l73_D lab=BADB}
C {lab_pin.sym} 400 3600 0 1 {name=l73_G lab=X}
C {lab_pin.sym} 440 3630 0 0 {name=l73_S lab=VSS}
C {lab_pin.sym} 440 3600 0 0 {name=l73_B lab=VSS}
T {nor3} 480 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3600 0 0 {name=M35 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 3630 0 0 {name=l74_D lab=N1}
C {lab_pin.sym} 820 3600 0 1 {name=l74_G lab=G2}
C {lab_pin.sym} 860 3570 0 0 {name=l74_S lab=VIN}
C {lab_pin.sym} 860 3600 0 0 {name=l74_B lab=VIN}
T {nor3, three in series} 900 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3600 0 0 {name=M36 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 3630 0 0 {name=l75_D lab=N2}
C {lab_pin.sym} 1240 3600 0 1 {name=l75_G lab=ENB}
C {lab_pin.sym} 1280 3570 0 0 {name=l75_S lab=N1}
C {lab_pin.sym} 1280 3600 0 0 {name=l75_B lab=VIN}
T {nor3, three in series} 1320 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3800 0 0 {name=M37 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 3830 0 0 {name=l76_D lab=BADB}
C {lab_pin.sym} -20 3800 0 1 {name=l76_G lab=X}
C {lab_pin.sym} 20 3770 0 0 {name=l76_S lab=N2}
C {lab_pin.sym} 20 3800 0 0 {name=l76_B lab=VIN}
T {nor3, three in series} 60 3740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 3800 0 0 {name=C18 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 420 3770 0 0 {name=l77_c0 lab=N1}
C {lab_pin.sym} 420 3830 0 0 {name=l77_c1 lab=VSS}
T {wire load} 480 3740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 3800 0 0 {name=C19 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 840 3770 0 0 {name=l78_c0 lab=N2}
C {lab_pin.sym} 840 3830 0 0 {name=l78_c1 lab=VSS}
T {wire load} 900 3740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3800 0 0 {name=M38 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 3770 0 0 {name=l79_D lab=BAD}
C {lab_pin.sym} 1240 3800 0 1 {name=l79_G lab=BADB}
C {lab_pin.sym} 1280 3830 0 0 {name=l79_S lab=VSS}
C {lab_pin.sym} 1280 3800 0 0 {name=l79_B lab=VSS}
T {drives about 200 fF} 1320 3740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4000 0 0 {name=M39 model=sg13_hv_pmos spiceprefix=X w=4u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 4030 0 0 {name=l80_D lab=BAD}
C {lab_pin.sym} -20 4000 0 1 {name=l80_G lab=BADB}
C {lab_pin.sym} 20 3970 0 0 {name=l80_S lab=VIN}
C {lab_pin.sym} 20 4000 0 0 {name=l80_B lab=VIN}
T {drives about 200 fF} 60 3940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 4000 0 0 {name=C17 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 420 3970 0 0 {name=l81_c0 lab=BADB}
C {lab_pin.sym} 420 4030 0 0 {name=l81_c1 lab=VSS}
T {wire load} 480 3940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4000 0 0 {name=M40 model=sg13_hv_nmos spiceprefix=X w=0.5u l=2u m=1 ng=1}
C {lab_pin.sym} 860 3970 0 0 {name=l82_D lab=OKB}
C {lab_pin.sym} 820 4000 0 1 {name=l82_G lab=BADB}
C {lab_pin.sym} 860 4030 0 0 {name=l82_S lab=VSS}
C {lab_pin.sym} 860 4000 0 0 {name=l82_B lab=VSS}
T {weak, so a partial badb at low vin reads low} 900 3940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4000 0 0 {name=M41 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u m=1 ng=1}
C {lab_pin.sym} 1280 4030 0 0 {name=l83_D lab=OKB}
C {lab_pin.sym} 1240 4000 0 1 {name=l83_G lab=BADB}
C {lab_pin.sym} 1280 3970 0 0 {name=l83_S lab=DVDD}
C {lab_pin.sym} 1280 4000 0 0 {name=l83_B lab=DVDD}
T {strong, so a partial badb at low vin reads low} 1320 3940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4200 0 0 {name=M42 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 20 4170 0 0 {name=l84_D lab=VIN_OK}
C {lab_pin.sym} -20 4200 0 1 {name=l84_G lab=OKB}
C {lab_pin.sym} 20 4230 0 0 {name=l84_S lab=VSS}
C {lab_pin.sym} 20 4200 0 0 {name=l84_B lab=VSS}
T {drives one stdcell input} 60 4140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4200 0 0 {name=M43 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u m=1 ng=1}
C {lab_pin.sym} 440 4230 0 0 {name=l85_D lab=VIN_OK}
C {lab_pin.sym} 400 4200 0 1 {name=l85_G lab=OKB}
C {lab_pin.sym} 440 4170 0 0 {name=l85_S lab=DVDD}
C {lab_pin.sym} 440 4200 0 0 {name=l85_B lab=DVDD}
T {drives one stdcell input} 480 4140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4200 0 0 {name=M48 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u m=1 ng=1}
C {lab_pin.sym} 860 4170 0 0 {name=l86_D lab=VIN_OK}
C {lab_pin.sym} 820 4200 0 1 {name=l86_G lab=X}
C {lab_pin.sym} 860 4230 0 0 {name=l86_S lab=VSS}
C {lab_pin.sym} 860 4200 0 0 {name=l86_B lab=VSS}
T {holds vin_ok low from vin until dvdd passes its release, where the dvdd stage is too weak} 900 4140 0 0 0.18 0.18 {}
