v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_logic: buffers PD to PDI and PDB; CLAMP = PD or not(BIAS_OK delayed about 0.5 us); CLAMPB its complement.} -400 -200 0 0 0.3 0.3 {}
T {The delay acts on BIAS_OK's rise only: its fall (bias lost) clamps at once.} -400 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=pdb0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MP1 W=1 L=0.15: PD input inverter} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l5 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 90 0 1 {name=l6 sig_type=std_logic lab=pdb0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MN1 W=0.5 L=0.15: PD input inverter} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=pdb0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MP2 W=2 L=0.15: PDI driver: gates of every PD switch} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=pdb0}
C {devices/lab_pin.sym} 20 390 0 1 {name=l14 sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 420 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN2 W=1 L=0.15: PDI driver} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l17 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l18 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 570 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MP3 W=2 L=0.15: PDB driver: gates of every PDB switch} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l21 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l22 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MN3 W=1 L=0.15: PDB driver} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l26 sig_type=std_logic lab=okd_n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MP4 W=2 L=0.15: fast reset of the delay node when BIAS_OK falls} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l29 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 620 90 0 1 {name=l30 sig_type=std_logic lab=okd_n}
C {devices/lab_pin.sym} 620 150 0 1 {name=l31 sig_type=std_logic lab=okd_s}
C {devices/lab_pin.sym} 620 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MN4 W=0.5 L=20: weak pull-down, upper half: with MN9, 0.5/40 sets the 0.5 us delay into C1} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MN9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 120 0 0 {name=l33 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 920 90 0 1 {name=l34 sig_type=std_logic lab=okd_s}
C {devices/lab_pin.sym} 920 150 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 120 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MN9 W=0.5 L=20: weak pull-down, lower half (L=20 is the longest bin; W=0.42 at L=20 has no valid ss model)} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l37 sig_type=std_logic lab=okd_n}
C {devices/lab_pin.sym} 600 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {C1 20x20 um MIM, about 0.8 pF: delay node of CLAMP's release} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 450 0 0 {name=l39 sig_type=std_logic lab=okd_n}
C {devices/lab_pin.sym} 620 480 0 1 {name=l40 sig_type=std_logic lab=okd}
C {devices/lab_pin.sym} 620 420 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 450 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {MP5 W=1 L=0.15: delayed BIAS_OK} 660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 570 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 0 {name=l43 sig_type=std_logic lab=okd_n}
C {devices/lab_pin.sym} 620 540 0 1 {name=l44 sig_type=std_logic lab=okd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 570 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {MN5 W=0.5 L=0.15: delayed BIAS_OK} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l47 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l48 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {MP6 W=1 L=0.15: NAND2 pull-up: CLAMP = PD or not delayed BIAS_OK} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l51 sig_type=std_logic lab=okd}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l52 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {MP7 W=1 L=0.15: NAND2 pull-up} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l55 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l56 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l57 sig_type=std_logic lab=nand_m}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {MN6 W=1 L=0.15: NAND2 series pull-down} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l59 sig_type=std_logic lab=okd}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l60 sig_type=std_logic lab=nand_m}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {MN7 W=1 L=0.15: NAND2 series pull-down} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l63 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l64 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {MP8 W=2 L=0.15: CLAMPB driver} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 770 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 770 0 0 {name=l67 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l68 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {MN8 W=1 L=0.15: CLAMPB driver} 1260 760 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=PD}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=BIAS_OK}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=PDI}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=CLAMP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=CLAMPB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
