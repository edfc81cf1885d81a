v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {placed by tools/schgen.py from matlo_pass.net; edit that list, not this file} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=GATE}
C {opin.sym} -400 120 0 0 {name=p4 lab=VOUT}
C {opin.sym} -400 160 0 0 {name=p5 lab=FB}
C {opin.sym} -400 200 0 0 {name=p6 lab=PGFB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RUN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=BIAS_EN}
C {ipin.sym} -400 320 0 0 {name=p9 lab=BIAS_ENB}
C {ipin.sym} -400 360 0 0 {name=p10 lab=SEL0}
C {ipin.sym} -400 400 0 0 {name=p11 lab=SEL1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=SEL2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=SEL3}
C {ipin.sym} -400 520 0 0 {name=p14 lab=SEL4}
C {ipin.sym} -400 560 0 0 {name=p15 lab=SEL5}
C {ipin.sym} -400 600 0 0 {name=p16 lab=SEL6}
C {ipin.sym} -400 640 0 0 {name=p17 lab=SEL7}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w=1240u l=0.5u ng=248 m=1}
C {lab_pin.sym} 20 30 0 0 {name=l0_D lab=VOUT}
C {lab_pin.sym} -20 0 0 1 {name=l0_G lab=GATE}
C {lab_pin.sym} 20 -30 0 0 {name=l0_S lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VIN}
T {wide, so a load step needs little gate swing; at ff_hot and 10 uA the gate stays within reach of the ota} 60 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=CG model=cparasitic spiceprefix=X C=50f}
C {lab_pin.sym} 420 -30 0 0 {name=l1_c0 lab=GATE}
C {lab_pin.sym} 420 30 0 0 {name=l1_c1 lab=VSS}
T {gate wire across the pass array} 480 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MC1 model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 30 0 0 {name=l2_D lab=CL}
C {lab_pin.sym} 820 0 0 1 {name=l2_G lab=RUN}
C {lab_pin.sym} 860 -30 0 0 {name=l2_S lab=VIN}
C {lab_pin.sym} 860 0 0 0 {name=l2_B lab=VIN}
T {switch} 900 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MC2 model=sg13_hv_pmos spiceprefix=X w=8u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 30 0 0 {name=l3_D lab=GATE}
C {lab_pin.sym} 1240 0 0 1 {name=l3_G lab=VSS}
C {lab_pin.sym} 1280 -30 0 0 {name=l3_S lab=CL}
C {lab_pin.sym} 1280 0 0 0 {name=l3_B lab=VIN}
T {holds GATE near VIN against cc while VIN ramps} 1320 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RD model=rppd spiceprefix=X body=VSS w=6u l=16u m=1 b=0}
C {lab_pin.sym} 0 170 0 0 {name=l4_P lab=VOUT}
C {lab_pin.sym} 0 230 0 0 {name=l4_M lab=DN}
T {0.7 kOhm, so cc's current on a 10 us VIN ramp lifts VOUT by a few mV, and the discharge outruns cc's kick} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X w=48u l=0.45u ng=12 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l5_D lab=DN}
C {lab_pin.sym} 400 200 0 1 {name=l5_G lab=BIAS_ENB}
C {lab_pin.sym} 440 230 0 0 {name=l5_S lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l5_B lab=VSS}
T {small beside the 0.7 kOhm} 480 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=RT model=rppd spiceprefix=X body=VSS w=2u l=112.4u b=3 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l6_P lab=VOUT}
C {lab_pin.sym} 840 230 0 0 {name=l6_M lab=TAP0}
T {top, 58.86 kOhm} 900 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=R0 model=rppd spiceprefix=X body=VSS w=2u l=3.341u m=1 b=0}
C {lab_pin.sym} 1260 170 0 0 {name=l7_P lab=TAP0}
C {lab_pin.sym} 1260 230 0 0 {name=l7_M lab=TAP1}
T {code 0 to 1, 465 Ohm} 1320 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 model=rppd spiceprefix=X body=VSS w=2u l=3.267u m=1 b=0}
C {lab_pin.sym} 0 370 0 0 {name=l8_P lab=TAP1}
C {lab_pin.sym} 0 430 0 0 {name=l8_M lab=TAP2}
T {code 1 to 2, 456 Ohm} 60 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R2 model=rppd spiceprefix=X body=VSS w=2u l=3.196u m=1 b=0}
C {lab_pin.sym} 420 370 0 0 {name=l9_P lab=TAP2}
C {lab_pin.sym} 420 430 0 0 {name=l9_M lab=TAP3}
T {code 2 to 3, 447 Ohm} 480 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=R3 model=rppd spiceprefix=X body=VSS w=2u l=3.126u m=1 b=0}
C {lab_pin.sym} 840 370 0 0 {name=l10_P lab=TAP3}
C {lab_pin.sym} 840 430 0 0 {name=l10_M lab=TAP4}
T {code 3 to 4, 438 Ohm} 900 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 400 0 0 {name=R4 model=rppd spiceprefix=X body=VSS w=2u l=3.059u m=1 b=0}
C {lab_pin.sym} 1260 370 0 0 {name=l11_P lab=TAP4}
C {lab_pin.sym} 1260 430 0 0 {name=l11_M lab=TAP5}
T {code 4 to 5, 429 Ohm} 1320 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R5 model=rppd spiceprefix=X body=VSS w=2u l=2.994u m=1 b=0}
C {lab_pin.sym} 0 570 0 0 {name=l12_P lab=TAP5}
C {lab_pin.sym} 0 630 0 0 {name=l12_M lab=TAP6}
T {code 5 to 6, 421 Ohm} 60 540 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=R6 model=rppd spiceprefix=X body=VSS w=2u l=2.930u m=1 b=0}
C {lab_pin.sym} 420 570 0 0 {name=l13_P lab=TAP6}
C {lab_pin.sym} 420 630 0 0 {name=l13_M lab=TAP7}
T {code 6 to 7, 413 Ohm} 480 540 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RB model=rppd spiceprefix=X body=VSS w=2u l=79.8u b=3 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l14_P lab=TAP7}
C {lab_pin.sym} 840 630 0 0 {name=l14_M lab=FOOT}
T {bottom, 42.07 kOhm with the foot switch} 900 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X w=40u l=0.45u ng=8 m=1}
C {lab_pin.sym} 1280 570 0 0 {name=l15_D lab=FOOT}
C {lab_pin.sym} 1240 600 0 1 {name=l15_G lab=BIAS_EN}
C {lab_pin.sym} 1280 630 0 0 {name=l15_S lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l15_B lab=VSS}
T {foot switch, about 0.1 kOhm} 1320 540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CV model=cparasitic spiceprefix=X C=100f}
C {lab_pin.sym} 0 770 0 0 {name=l16_c0 lab=VOUT}
C {lab_pin.sym} 0 830 0 0 {name=l16_c1 lab=VSS}
T {output wire} 60 740 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 800 0 0 {name=RPG model=rppd spiceprefix=X body=VSS w=1u l=3.6u m=1 b=0}
C {lab_pin.sym} 420 770 0 0 {name=l17_P lab=TAP1}
C {lab_pin.sym} 420 830 0 0 {name=l17_M lab=PGFB}
T {the code 1 node is 97% of 1.2 V, 1 kOhm to the comparator gate} 480 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MS0 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 770 0 0 {name=l18_D lab=TAP0}
C {lab_pin.sym} 820 800 0 1 {name=l18_G lab=SEL0}
C {lab_pin.sym} 860 830 0 0 {name=l18_S lab=FB}
C {lab_pin.sym} 860 800 0 0 {name=l18_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 900 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MS1 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 770 0 0 {name=l19_D lab=TAP1}
C {lab_pin.sym} 1240 800 0 1 {name=l19_G lab=SEL1}
C {lab_pin.sym} 1280 830 0 0 {name=l19_S lab=FB}
C {lab_pin.sym} 1280 800 0 0 {name=l19_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 1320 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 970 0 0 {name=l20_D lab=TAP2}
C {lab_pin.sym} -20 1000 0 1 {name=l20_G lab=SEL2}
C {lab_pin.sym} 20 1030 0 0 {name=l20_S lab=FB}
C {lab_pin.sym} 20 1000 0 0 {name=l20_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=MS3 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 970 0 0 {name=l21_D lab=TAP3}
C {lab_pin.sym} 400 1000 0 1 {name=l21_G lab=SEL3}
C {lab_pin.sym} 440 1030 0 0 {name=l21_S lab=FB}
C {lab_pin.sym} 440 1000 0 0 {name=l21_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 480 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MS4 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 860 970 0 0 {name=l22_D lab=TAP4}
C {lab_pin.sym} 820 1000 0 1 {name=l22_G lab=SEL4}
C {lab_pin.sym} 860 1030 0 0 {name=l22_S lab=FB}
C {lab_pin.sym} 860 1000 0 0 {name=l22_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 900 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=MS5 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1280 970 0 0 {name=l23_D lab=TAP5}
C {lab_pin.sym} 1240 1000 0 1 {name=l23_G lab=SEL5}
C {lab_pin.sym} 1280 1030 0 0 {name=l23_S lab=FB}
C {lab_pin.sym} 1280 1000 0 0 {name=l23_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 1320 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS6 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l24_D lab=TAP6}
C {lab_pin.sym} -20 1200 0 1 {name=l24_G lab=SEL6}
C {lab_pin.sym} 20 1230 0 0 {name=l24_S lab=FB}
C {lab_pin.sym} 20 1200 0 0 {name=l24_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 60 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MS7 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 1170 0 0 {name=l25_D lab=TAP7}
C {lab_pin.sym} 400 1200 0 1 {name=l25_G lab=SEL7}
C {lab_pin.sym} 440 1230 0 0 {name=l25_S lab=FB}
C {lab_pin.sym} 440 1200 0 0 {name=l25_B lab=VSS}
T {gate current only, wide for low thermal noise in series with the ota input} 480 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 1200 0 0 {name=CF model=cparasitic spiceprefix=X C=30f}
C {lab_pin.sym} 840 1170 0 0 {name=l26_c0 lab=FB}
C {lab_pin.sym} 840 1230 0 0 {name=l26_c1 lab=VSS}
T {fb wire to the ota} 900 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1200 0 0 {name=CO1 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l27_c0 lab=VOUT}
C {lab_pin.sym} 1260 1230 0 0 {name=l27_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 1320 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CO2 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l28_c0 lab=VOUT}
C {lab_pin.sym} 0 1430 0 0 {name=l28_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 60 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=CO3 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 420 1370 0 0 {name=l29_c0 lab=VOUT}
C {lab_pin.sym} 420 1430 0 0 {name=l29_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 480 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 1400 0 0 {name=CO4 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l30_c0 lab=VOUT}
C {lab_pin.sym} 840 1430 0 0 {name=l30_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 900 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1400 0 0 {name=CO5 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 1260 1370 0 0 {name=l31_c0 lab=VOUT}
C {lab_pin.sym} 1260 1430 0 0 {name=l31_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 1320 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CO6 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l32_c0 lab=VOUT}
C {lab_pin.sym} 0 1630 0 0 {name=l32_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 60 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 1600 0 0 {name=CO7 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l33_c0 lab=VOUT}
C {lab_pin.sym} 420 1630 0 0 {name=l33_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 480 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CO8 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 840 1570 0 0 {name=l34_c0 lab=VOUT}
C {lab_pin.sym} 840 1630 0 0 {name=l34_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 900 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1600 0 0 {name=CO9 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 1260 1570 0 0 {name=l35_c0 lab=VOUT}
C {lab_pin.sym} 1260 1630 0 0 {name=l35_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 1320 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CO10 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l36_c0 lab=VOUT}
C {lab_pin.sym} 0 1830 0 0 {name=l36_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 60 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 1800 0 0 {name=CO11 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 420 1770 0 0 {name=l37_c0 lab=VOUT}
C {lab_pin.sym} 420 1830 0 0 {name=l37_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 480 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 1800 0 0 {name=CO12 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 840 1770 0 0 {name=l38_c0 lab=VOUT}
C {lab_pin.sym} 840 1830 0 0 {name=l38_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 900 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1800 0 0 {name=CO13 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 1260 1770 0 0 {name=l39_c0 lab=VOUT}
C {lab_pin.sym} 1260 1830 0 0 {name=l39_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 1320 1740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CO14 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l40_c0 lab=VOUT}
C {lab_pin.sym} 0 2030 0 0 {name=l40_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 60 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 2000 0 0 {name=CO15 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l41_c0 lab=VOUT}
C {lab_pin.sym} 420 2030 0 0 {name=l41_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 480 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 2000 0 0 {name=CO16 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l42_c0 lab=VOUT}
C {lab_pin.sym} 840 2030 0 0 {name=l42_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 900 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2000 0 0 {name=CO17 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 1260 1970 0 0 {name=l43_c0 lab=VOUT}
C {lab_pin.sym} 1260 2030 0 0 {name=l43_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 1320 1940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CO18 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l44_c0 lab=VOUT}
C {lab_pin.sym} 0 2230 0 0 {name=l44_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 60 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 2200 0 0 {name=CO19 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 420 2170 0 0 {name=l45_c0 lab=VOUT}
C {lab_pin.sym} 420 2230 0 0 {name=l45_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 480 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=CO20 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 840 2170 0 0 {name=l46_c0 lab=VOUT}
C {lab_pin.sym} 840 2230 0 0 {name=l46_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 900 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2200 0 0 {name=CO21 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 1260 2170 0 0 {name=l47_c0 lab=VOUT}
C {lab_pin.sym} 1260 2230 0 0 {name=l47_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 1320 2140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CO22 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l48_c0 lab=VOUT}
C {lab_pin.sym} 0 2430 0 0 {name=l48_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 60 2340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 2400 0 0 {name=CO23 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 420 2370 0 0 {name=l49_c0 lab=VOUT}
C {lab_pin.sym} 420 2430 0 0 {name=l49_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 480 2340 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 2400 0 0 {name=CO24 model=cap_cmim spiceprefix=X w=74.5u l=74.5u m=1}
C {lab_pin.sym} 840 2370 0 0 {name=l50_c0 lab=VOUT}
C {lab_pin.sym} 840 2430 0 0 {name=l50_c1 lab=VSS}
T {8.3 pF, within the largest mim plate} 900 2340 0 0 0.18 0.18 {}
