v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -180 -420 2520 -420 {}
L 4 2520 -420 2520 1360 {}
L 4 2520 1360 -180 1360 {}
L 4 -180 1360 -180 -420 {}
T {pd_logic: buffers PD to PDI and PDB; CLAMP = PD or not(BIAS_OK delayed about 0.5 us); CLAMPB its complement.} -140 -390 0 0 0.3 0.3 {}
T {The delay acts on BIAS_OK's rise only: its fall (bias lost) clamps at once.} -140 -360 0 0 0.3 0.3 {}
T {PD buffers} 300 -260 0 0 0.3 0.3 {}
T {CLAMP: BIAS_OK delayed (MP4, MN4, MN9 into C1), NAND2 with PDB, CLAMPB} 300 840 0 0 0.3 0.3 {}
N 120 -200 700 -200 {}
N 120 200 700 200 {}
N 120 300 700 300 {}
N 120 700 700 700 {}
N 120 900 2160 900 {}
N 120 1300 2160 1300 {}
N -60 0 20 0 {}
N 20 0 160 0 {}
N 20 0 20 500 {}
N 20 500 160 500 {}
N 180 -110 160 -110 {}
N 160 -110 160 110 {}
N 160 110 180 110 {}
N 220 -80 220 80 {}
N 220 -140 220 -200 {}
N 220 140 220 200 {}
N 220 -110 240 -110 {}
N 240 -110 240 -200 {}
N 220 110 240 110 {}
N 240 110 240 200 {}
N 220 0 560 0 {}
N 580 -110 560 -110 {}
N 560 -110 560 110 {}
N 560 110 580 110 {}
N 620 -80 620 80 {}
N 620 -140 620 -200 {}
N 620 140 620 200 {}
N 620 -110 640 -110 {}
N 640 -110 640 -200 {}
N 620 110 640 110 {}
N 640 110 640 200 {}
N 620 0 900 0 {}
N 180 390 160 390 {}
N 160 390 160 610 {}
N 160 610 180 610 {}
N 220 420 220 580 {}
N 220 360 220 300 {}
N 220 640 220 700 {}
N 220 390 240 390 {}
N 240 390 240 300 {}
N 220 610 240 610 {}
N 240 610 240 700 {}
N 220 500 900 500 {}
N -60 1100 160 1100 {}
N 180 990 160 990 {}
N 160 990 160 1250 {}
N 160 1140 180 1140 {}
N 160 1250 180 1250 {}
N 220 1020 220 1110 {}
N 220 960 220 900 {}
N 220 1170 220 1220 {}
N 220 1280 220 1300 {}
N 220 990 240 990 {}
N 240 990 240 900 {}
N 220 1140 240 1140 {}
N 240 1140 240 1300 {}
N 220 1250 240 1250 {}
N 220 1100 1000 1100 {}
N 640 1100 640 1150 {}
N 640 1210 640 1300 {}
N 1020 990 1000 990 {}
N 1000 990 1000 1210 {}
N 1000 1210 1020 1210 {}
N 1060 1020 1060 1180 {}
N 1060 960 1060 900 {}
N 1060 1240 1060 1300 {}
N 1060 990 1080 990 {}
N 1080 990 1080 900 {}
N 1060 1210 1080 1210 {}
N 1080 1210 1080 1300 {}
N 1060 1100 1340 1100 {}
N 1340 990 1420 990 {}
N 1340 990 1340 1250 {}
N 1340 1250 1420 1250 {}
N 1460 1020 1620 1020 {}
N 1460 1020 1460 1110 {}
N 1460 1170 1460 1220 {}
N 1460 960 1460 900 {}
N 1620 960 1620 900 {}
N 1460 1280 1460 1300 {}
N 1460 990 1480 990 {}
N 1480 990 1480 900 {}
N 1620 990 1640 990 {}
N 1640 990 1640 900 {}
N 1460 1140 1480 1140 {}
N 1480 1140 1480 1300 {}
N 1460 1250 1480 1250 {}
N 1460 1080 2040 1080 {}
N 1880 1080 1880 1040 {}
N 2060 990 2040 990 {}
N 2040 990 2040 1210 {}
N 2040 1210 2060 1210 {}
N 2100 1020 2100 1180 {}
N 2100 960 2100 900 {}
N 2100 1240 2100 1300 {}
N 2100 990 2120 990 {}
N 2120 990 2120 900 {}
N 2100 1210 2120 1210 {}
N 2120 1210 2120 1300 {}
N 2100 1100 2380 1100 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -110 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP1 W=1 L=0.15: PD input inverter} 260 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 110 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN1 W=0.5 L=0.15: PD input inverter} 260 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -110 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP2 W=2 L=0.15: PDI driver:
gates of every PD switch} 660 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 110 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN2 W=1 L=0.15: PDI driver} 660 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 390 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP3 W=2 L=0.15: PDB driver:
gates of every PDB switch} 260 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 610 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN3 W=1 L=0.15: PDB driver} 260 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 990 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP4 W=2 L=0.15: fast reset of the
delay node when BIAS_OK falls} 260 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MN4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN4 W=0.5 L=20: weak pull-down, upper half:
with MN9, 0.5/40 sets the 0.5 us delay into C1} 260 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=MN9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN9 W=0.5 L=20: lower half (L=20 is the longest bin;
W=0.42 at L=20 has no valid ss model)} 260 1232 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1180 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X hide_texts=true}
T {C1 MIM 20x20 um, about 0.8 pF:
delay node of CLAMP's release} 660 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 990 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP5 W=1 L=0.15: delayed BIAS_OK} 1100 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1210 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN5 W=0.5 L=0.15: delayed BIAS_OK} 1100 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 990 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP6, MP7 W=1 L=0.15: NAND2 pull-ups:
CLAMP = PD or not(delayed BIAS_OK)} 1660 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 990 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1140 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN6 W=1 L=0.15: NAND2 series pull-down} 1500 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1250 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN7 W=1 L=0.15: NAND2 series pull-down} 1500 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 990 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP8 W=2 L=0.15: CLAMPB driver} 2140 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1210 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN8 W=1 L=0.15: CLAMPB driver} 2140 1195 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 400 0 0 0 {name=l1 sig_type=std_logic lab=pdb0}
C {devices/lab_pin.sym} 120 200 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 300 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 700 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 900 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 220 1195 0 0 {name=l6 sig_type=std_logic lab=okd_s}
C {devices/lab_wire.sym} 520 1100 0 0 {name=l7 sig_type=std_logic lab=okd_n}
C {devices/lab_wire.sym} 1300 1100 0 0 {name=l8 sig_type=std_logic lab=okd}
C {devices/lab_pin.sym} 1580 990 0 0 {name=l9 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1420 1140 0 0 {name=l10 sig_type=std_logic lab=PDB}
C {devices/lab_wire.sym} 1460 1195 0 0 {name=l11 sig_type=std_logic lab=nand_m}
C {devices/ipin.sym} -60 0 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -60 1100 0 0 {name=p2 lab=BIAS_OK}
C {devices/opin.sym} 900 0 0 0 {name=p3 lab=PDI}
C {devices/opin.sym} 900 500 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} 1880 1040 0 0 {name=p5 lab=CLAMP}
C {devices/opin.sym} 2380 1100 0 0 {name=p6 lab=CLAMPB}
C {devices/iopin.sym} 120 -200 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 120 1300 0 1 {name=p8 lab=VSS}
