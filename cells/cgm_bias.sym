v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 70 -120 70 120 {}
L 4 70 120 -70 120 {}
L 4 -70 120 -70 -120 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=VDD dir=inout}
L 7 -90 -80 -70 -80 {}
T {VDD} -65 -84 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VSS dir=inout}
L 7 -90 -40 -70 -40 {}
T {VSS} -65 -44 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=PD dir=in}
L 7 -90 0 -70 0 {}
T {PD} -65 -4 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=PDB dir=in}
L 7 -90 40 -70 40 {}
T {PDB} -65 36 0 0 0.2 0.2 {}
B 5 87.5 -82.5 92.5 -77.5 {name=IB1 dir=out}
L 7 70 -80 90 -80 {}
T {IB1} 65 -84 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=IB2 dir=out}
L 7 70 -40 90 -40 {}
T {IB2} 65 -44 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=IB3 dir=out}
L 7 70 0 90 0 {}
T {IB3} 65 -4 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=IB4 dir=out}
L 7 70 40 90 40 {}
T {IB4} 65 36 0 1 0.2 0.2 {}
B 5 87.5 77.5 92.5 82.5 {name=BIAS_OK dir=out}
L 7 70 80 90 80 {}
T {BIAS_OK} 65 76 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.2 0.2 {}
