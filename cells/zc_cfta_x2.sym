v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=REF dir=in}
L 7 -100 40 -80 40 {}
T {REF} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=inout}
L 7 -100 60 -80 60 {}
T {IBIAS} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PD dir=in}
L 7 -100 80 -80 80 {}
T {PD} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=PDB dir=in}
L 7 -100 100 -80 100 {}
T {PDB} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CLAMP dir=in}
L 7 -100 120 -80 120 {}
T {CLAMP} -75 116 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=CLAMPB dir=in}
L 7 -100 140 -80 140 {}
T {CLAMPB} -75 136 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=F dir=inout}
L 7 80 0 100 0 {}
T {F} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=Z dir=inout}
L 7 80 20 100 20 {}
T {Z} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ZC dir=out}
L 7 80 40 100 40 {}
T {ZC} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=XP1 dir=out}
L 7 80 60 100 60 {}
T {XP1} 75 56 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=XN1 dir=out}
L 7 80 120 100 120 {}
T {XN1} 75 116 0 1 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
