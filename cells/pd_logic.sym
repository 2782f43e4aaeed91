v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 7 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 7 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PD dir=in}
L 7 -80 40 -60 40 {}
T {PD} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=BIAS_OK dir=in}
L 7 -80 60 -60 60 {}
T {BIAS_OK} -55 54 0 0 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=PDI dir=out}
L 7 60 80 80 80 {}
T {PDI} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=PDB dir=out}
L 7 60 100 80 100 {}
T {PDB} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=CLAMP dir=out}
L 7 60 120 80 120 {}
T {CLAMP} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=CLAMPB dir=out}
L 7 60 140 80 140 {}
T {CLAMPB} 55 134 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
