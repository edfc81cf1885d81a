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
B 4 -80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
L 4 -100 0 -80 0 {}
T {VREF} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREFF dir=out}
L 4 100 0 80 0 {}
T {VREFF} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 100 100 80 100 {}
T {VSS} 75 94 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PH1 dir=in}
L 4 -100 20 -80 20 {}
T {PH1} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PH1B dir=in}
L 4 -100 40 -80 40 {}
T {PH1B} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PH2 dir=in}
L 4 -100 60 -80 60 {}
T {PH2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PH2B dir=in}
L 4 -100 80 -80 80 {}
T {PH2B} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=FILTB dir=in}
L 4 -100 100 -80 100 {}
T {FILTB} -75 94 0 0 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
