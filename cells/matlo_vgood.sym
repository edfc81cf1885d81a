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
B 5 97.5 -2.5 102.5 2.5 {name=VIN dir=inout}
L 4 100 0 80 0 {}
T {VIN} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 100 20 80 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=DVDD dir=inout}
L 4 100 40 80 40 {}
T {DVDD} 75 34 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ENV dir=in}
L 4 -100 0 -80 0 {}
T {ENV} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=BAD dir=out}
L 4 100 60 80 60 {}
T {BAD} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=VIN_OK dir=out}
L 4 100 80 80 80 {}
T {VIN_OK} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=DVDD_LOW dir=out}
L 4 100 100 80 100 {}
T {DVDD_LOW} 75 94 0 1 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} -80 -35 0 0 0.2 0.2 {}
