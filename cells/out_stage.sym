v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -160 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VDD dir=inout}
L 7 -80 -140 -60 -140 {}
T {VDD} -55 -144 0 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VSS dir=inout}
L 7 -80 -120 -60 -120 {}
T {VSS} -55 -124 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=REF dir=inout}
L 7 -80 -100 -60 -100 {}
T {REF} -55 -104 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=IBIAS dir=in}
L 7 -80 -80 -60 -80 {}
T {IBIAS} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=PD dir=in}
L 7 -80 -60 -60 -60 {}
T {PD} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PDB dir=in}
L 7 -80 -40 -60 -40 {}
T {PDB} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
L 7 -80 -20 -60 -20 {}
T {IN} -55 -24 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=LPOUT dir=out}
L 7 60 0 80 0 {}
T {LPOUT} 55 -4 0 1 0.2 0.2 {}
T {@symname} -40 -190 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.2 0.2 {}
