v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1140 0 0 0 {name=p1 lab=VREF}
C {opin.sym} 1060 0 0 0 {name=p2 lab=VREFF}
C {iopin.sym} -1140 340 0 1 {name=p3 lab=VSS}
C {ipin.sym} -520 -170 0 0 {name=p4 lab=PH1}
C {ipin.sym} -520 -210 0 0 {name=p5 lab=PH1B}
C {ipin.sym} -520 -250 0 0 {name=p6 lab=PH2}
C {ipin.sym} -520 -230 0 0 {name=p7 lab=PH2B}
C {ipin.sym} -1140 -420 0 0 {name=p8 lab=FILTB}
N -1140 0 -1020 0 {}
N -1020 -320 -1020 0 {}
N -1020 0 -890 0 {}
N -1020 -140 -890 -140 {}
N -1020 -320 -30 -320 {}
C {sg13g2_pr/rhigh.sym} -860 0 3 0 {name=R0 model=rhigh body=VSS spiceprefix=X w=0.5e-6 l=109.2e-6 b=39 m=1}
T {13 MOhm meander; with C0 a pole near} -920 150 0 0 0.2 0.2 {}
T {610 Hz, below fs/2 = 625 Hz} -920 165 0 0 0.2 0.2 {}
N -830 0 -330 0 {}
C {lab_wire.sym} -780 0 0 0 {name=l_a lab=A}
N -600 0 -600 80 {}
C {sg13g2_pr/cap_cmim.sym} -600 110 0 0 {name=C0a model=cap_cmim spiceprefix=X w=66.5e-6 l=66.5e-6 m=1}
N -600 140 -600 340 {}
N -500 0 -500 80 {}
C {sg13g2_pr/cap_cmim.sym} -500 110 0 0 {name=C0b model=cap_cmim spiceprefix=X w=66.5e-6 l=66.5e-6 m=1}
N -500 140 -500 340 {}
N -400 0 -400 80 {}
C {sg13g2_pr/cap_cmim.sym} -400 110 0 0 {name=C0c model=cap_cmim spiceprefix=X w=66.5e-6 l=66.5e-6 m=1}
N -400 140 -400 340 {}
T {C0, 20 pF in three} -620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 -160 1 0 {name=MSR model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {shorts the resistor while FILTB is high,} -980 -250 0 0 0.2 0.2 {}
T {so C0 follows a rising reference} -980 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} -860 -140 1 0 {name=l_37 lab=VSS}
N -830 -140 -700 -140 {}
N -700 -140 -700 0 {}
N -1140 -420 0 -420 {}
N -860 -420 -860 -180 {}
N 0 -420 0 -360 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 1 0 {name=MSB model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
T {bypass while FILTB is high; narrow, so its opening moves} 120 -380 0 0 0.2 0.2 {}
T {VREFF by tens of uV, with no dummy whose gate sits at VIN} 120 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -320 1 0 {name=l_46 lab=VSS}
N 30 -320 820 -320 {}
N 820 -320 820 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -20 1 0 {name=MS1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1 m=1}
T {S1, near minimum} -400 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 0 1 0 {name=l_51 lab=VSS}
N -300 -170 -300 -40 {}
N -520 -170 -300 -170 {}
N -270 0 290 0 {}
C {lab_wire.sym} -220 0 0 0 {name=l_x lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -90 0 0 {name=MD1 model=sg13_hv_nmos spiceprefix=X w=0.15u l=0.45u ng=1 m=1}
T {half-size dummy of S1} -120 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -90 0 1 {name=l_58 lab=VSS}
N -80 -60 -80 0 {}
N -80 -120 -30 -120 {}
N -30 -120 -30 0 {}
N -120 -90 -140 -90 {}
N -140 -210 -140 -90 {}
N -520 -210 -140 -210 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -90 0 0 {name=MD2 model=sg13_hv_nmos spiceprefix=X w=0.15u l=0.45u ng=1 m=1}
T {half-size dummy of S2} 80 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -90 0 1 {name=l_67 lab=VSS}
N 120 -60 120 0 {}
N 120 -120 170 -120 {}
N 170 -120 170 0 {}
N 80 -90 60 -90 {}
N 60 -230 60 -90 {}
N -520 -230 400 -230 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -90 0 0 {name=MD3 model=sg13_hv_nmos spiceprefix=X w=0.15u l=0.45u ng=1 m=1}
T {half-size dummy of S2 on VREFF: it takes back} 420 -165 0 0 0.2 0.2 {}
T {what S2 moves on C2 at each edge, the ripple} 420 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -90 0 1 {name=l_68 lab=VSS}
N 460 -60 460 0 {}
N 460 -120 510 -120 {}
N 510 -120 510 0 {}
N 420 -90 400 -90 {}
N 400 -230 400 -90 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -20 1 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1 m=1}
T {S2, as S1} 220 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 1 0 {name=l_76 lab=VSS}
N 320 -250 320 -40 {}
N -520 -250 320 -250 {}
N 350 0 1060 0 {}
N -140 0 -140 80 {}
C {sg13g2_pr/cap_cmim.sym} -140 110 0 0 {name=C1 model=cap_cmim spiceprefix=X w=11.5e-6 l=11.5e-6 m=1}
N -140 140 -140 340 {}
T {C1, 0.2 pF, so the charge} -160 240 0 0 0.2 0.2 {}
T {injected per period over C1} -160 255 0 0 0.2 0.2 {}
T {stays well under 0.25 mV} -160 270 0 0 0.2 0.2 {}
N 60 0 60 80 {}
C {sg13g2_pr/cap_cpara.sym} 60 110 0 0 {name=CX model=cparasitic spiceprefix=X C=2f}
N 60 140 60 340 {}
T {wire load} 40 240 0 0 0.2 0.2 {}
N 500 0 500 80 {}
C {sg13g2_pr/cap_cmim.sym} 500 110 0 0 {name=C2a model=cap_cmim spiceprefix=X w=73e-6 l=73e-6 m=1}
N 500 140 500 340 {}
N 580 0 580 80 {}
C {sg13g2_pr/cap_cmim.sym} 580 110 0 0 {name=C2b model=cap_cmim spiceprefix=X w=73e-6 l=73e-6 m=1}
N 580 140 580 340 {}
N 660 0 660 80 {}
C {sg13g2_pr/cap_cmim.sym} 660 110 0 0 {name=C2c model=cap_cmim spiceprefix=X w=73e-6 l=73e-6 m=1}
N 660 140 660 340 {}
N 740 0 740 80 {}
C {sg13g2_pr/cap_cmim.sym} 740 110 0 0 {name=C2d model=cap_cmim spiceprefix=X w=73e-6 l=73e-6 m=1}
N 740 140 740 340 {}
N 820 0 820 80 {}
C {sg13g2_pr/cap_cmim.sym} 820 110 0 0 {name=C2e model=cap_cmim spiceprefix=X w=73e-6 l=73e-6 m=1}
N 820 140 820 340 {}
T {C2, 40 pF in five of 5,329 um2 (MIM.g allows 5,625);} 480 240 0 0 0.2 0.2 {}
T {with C1 at 1.25 kHz a 1 Hz corner} 480 255 0 0 0.2 0.2 {}
N 960 0 960 80 {}
C {sg13g2_pr/cap_cpara.sym} 960 110 0 0 {name=CF model=cparasitic spiceprefix=X C=20f}
N 960 140 960 340 {}
T {wire load to the OTA} 940 240 0 0 0.2 0.2 {}
T {and the comparator} 940 255 0 0 0.2 0.2 {}
N -1140 340 960 340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 160 1 0 {name=MSX model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1 m=1}
T {holds X at VREFF while bypassed, so C1} 200 200 0 0 0.2 0.2 {}
T {does not pull C0 down at the first PH1} 200 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 180 1 0 {name=l_sx_b lab=VSS}
C {lab_pin.sym} 320 140 1 0 {name=l_sx_g lab=FILTB}
N 250 0 250 180 {}
N 250 180 290 180 {}
N 350 180 390 180 {}
N 390 180 390 0 {}
