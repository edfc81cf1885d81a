v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 240 {}
B 5 97.5 -2.5 102.5 2.5 {name=VIN dir=inout}
L 4 100 0 80 0 {}
T {VIN} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 100 20 80 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=GATE dir=in}
L 4 -100 0 -80 0 {}
T {GATE} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VOUT dir=out}
L 4 100 40 80 40 {}
T {VOUT} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=FB dir=out}
L 4 100 60 80 60 {}
T {FB} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=PGFB dir=out}
L 4 100 80 80 80 {}
T {PGFB} 75 74 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RUN dir=in}
L 4 -100 20 -80 20 {}
T {RUN} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=BIAS_EN dir=in}
L 4 -100 40 -80 40 {}
T {BIAS_EN} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BIAS_ENB dir=in}
L 4 -100 60 -80 60 {}
T {BIAS_ENB} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SEL0 dir=in}
L 4 -100 80 -80 80 {}
T {SEL0} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SEL1 dir=in}
L 4 -100 100 -80 100 {}
T {SEL1} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SEL2 dir=in}
L 4 -100 120 -80 120 {}
T {SEL2} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SEL3 dir=in}
L 4 -100 140 -80 140 {}
T {SEL3} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SEL4 dir=in}
L 4 -100 160 -80 160 {}
T {SEL4} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=SEL5 dir=in}
L 4 -100 180 -80 180 {}
T {SEL5} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=SEL6 dir=in}
L 4 -100 200 -80 200 {}
T {SEL6} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=SEL7 dir=in}
L 4 -100 220 -80 220 {}
T {SEL7} -75 214 0 0 0.15 0.15 {}
T {@symname} 0 245 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
