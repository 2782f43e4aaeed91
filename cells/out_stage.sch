v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_stage: gain-of-10 balanced class-A current mirror of the LP current into R_L (LPOUT to REF).} 0 -420 0 0 0.4 0.4 {}
T {IN: flipped voltage follower (M1 common gate, MN1A sink, Y high-impedance) gives 0.45 kOhm at 1 MHz; MN1A carries I0 + i_in,} 0 -380 0 0 0.3 0.3 {}
T {copied x2 by MN2 into MP3, x5 by MP4 to LPOUT; MNO sinks the 35 uA DC so only 10 x i_in reaches R_L. PD high: every gate to its off rail.} 0 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MN0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN0 W=4 L=1 nfet_01v8_lvt: IBIAS termination diode: 7 uA, Vgs 0.58 V} 190 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 180 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 150 0 1 {name=l5 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 80 180 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MN1 W=2 L=1 nfet_01v8_lvt: u = 3.5 uA into the PMOS reference; sets the scale only, every ratio below is unit against unit; no cascode here (its bias would need vgp: no start-up)} 190 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 360 0 0 {name=MPB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 390 0 1 {name=l9 sig_type=std_logic lab=pbs}
C {devices/lab_pin.sym} 80 360 0 0 {name=l10 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 330 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 360 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MPB W=8 L=1 pfet_01v8_lvt: PMOS reference u; bias unit W=8 L=1 at u: Vdsat 0.14 V} 190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 540 0 0 {name=MPBC L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l13 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 80 540 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 120 510 0 1 {name=l15 sig_type=std_logic lab=pbs}
C {devices/lab_pin.sym} 120 540 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MPBC W=12 L=1 pfet_01v8_lvt: low-voltage cascode (W=24 L=1 per 7 uA, all PMOS cascodes): every PMOS unit at the same Vsd, about 0.29 V} 190 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 720 0 0 {name=MPNR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 750 0 1 {name=l17 sig_type=std_logic lab=nrs}
C {devices/lab_pin.sym} 80 720 0 0 {name=l18 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 690 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 720 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MPNR W=8 L=1 pfet_01v8_lvt: copy u into the local NMOS reference MNR} 190 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 900 0 0 {name=MPNRC L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 930 0 1 {name=l21 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 80 900 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 120 870 0 1 {name=l23 sig_type=std_logic lab=nrs}
C {devices/lab_pin.sym} 120 900 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPNRC W=12 L=1 pfet_01v8_lvt: cascode of MPNR} 190 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1080 0 0 {name=MNRC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l25 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 80 1080 0 0 {name=l26 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l27 sig_type=std_logic lab=nrm}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNRC W=4 L=1 nfet_01v8_lvt: low-voltage cascode of the local reference: every NMOS unit at the same Vds} 190 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1260 0 0 {name=MNR L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l29 sig_type=std_logic lab=nrm}
C {devices/lab_pin.sym} 80 1260 0 0 {name=l30 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 120 1290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MNR W=4 L=4 nfet_01v8_lvt: local NMOS reference, unit W=4 L=4 at u (Vdsat 0.16 V): MNB and MNO copy it at equal Vds} 190 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1440 0 0 {name=MPV2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l33 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l34 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1440 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MPV2 W=4 L=1 pfet_01v8_lvt: about u/2 into the VBNC2 stack} 190 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1620 0 0 {name=MNS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l37 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l38 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l39 sig_type=std_logic lab=nsm}
C {devices/lab_pin.sym} 120 1620 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MNS2 W=2 L=1 nfet_01v8_lvt: VBNC2 stack top: replica of the NMOS cascode Vgs (W=4 L=1 per u)} 190 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1800 0 0 {name=MNS1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l41 sig_type=std_logic lab=nsm}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l42 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MNS1 W=0.5 L=4 nfet_01v8_lvt: VBNC2 stack bottom, gate at VBNC2: its Vds sets the NMOS units at Vdsat + 0.1 V} 190 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1980 0 0 {name=MPV L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2010 0 1 {name=l45 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 80 1980 0 0 {name=l46 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 1950 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1980 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MPV W=4 L=1 pfet_01v8_lvt: about u/2 into the VBNC stack} 190 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2160 0 0 {name=MNV1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2130 0 1 {name=l49 sig_type=std_logic lab=nvb}
C {devices/lab_pin.sym} 80 2160 0 0 {name=l50 sig_type=std_logic lab=nvb}
C {devices/lab_pin.sym} 120 2190 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2160 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MNV1 W=1 L=1 nfet_01v8_lvt: VBNC stack bottom} 190 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2340 0 0 {name=MNV2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l53 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 80 2340 0 0 {name=l54 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l55 sig_type=std_logic lab=nvb}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MNV2 W=1 L=1 nfet_01v8_lvt: VBNC stack top: MN1C, MN1AC, MN2C sources near 0.6 V} 190 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2520 0 0 {name=MNP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2490 0 1 {name=l57 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 80 2520 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 2550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MNP W=1 L=1 nfet_01v8_lvt: 1.5 uA into the VBPC diode} 190 2500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2700 0 0 {name=MPP1 L=2 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l61 sig_type=std_logic lab=ppm}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MPP1 W=0.65 L=2 pfet_01v8_lvt: VBPC stack top in triode, gate at VBPC: its Vsd sets the PMOS units at Vdsat + 0.1 V; W=0.65 balances ss -40 C (current sources 95 mV) against ss 125 C (MP3C saturated)} 190 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2880 0 0 {name=MPP2 L=1 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2910 0 1 {name=l65 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 80 2880 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 120 2850 0 1 {name=l67 sig_type=std_logic lab=ppm}
C {devices/lab_pin.sym} 120 2880 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MPP2 W=5.2 L=1 pfet_01v8_lvt: VBPC stack bottom: cascode density (W=24 L=1 per 7 uA), replica of the cascode Vsg} 190 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3060 0 0 {name=MNF L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3030 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 3060 0 0 {name=l70 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 120 3090 0 1 {name=l71 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 120 3060 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MNF W=1 L=1 nfet_01v8_lvt: follower from REF: VB = REF - Vgs(MNF), V(IN) = VB + Vsg(M1) = REF + 0.13 V at tt (0.08 to 0.25 V at the ss corners)} 190 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l73 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {CB W=10 L=10 cap_mim_m3_1: VB decoupling, 0.2 pF: holds the M1 gate at AC ground above the loop bandwidth (removes 2 dB of peaking)} 890 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3240 0 0 {name=MNFS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3210 0 1 {name=l75 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 80 3240 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 3270 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 3240 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {MNFS W=1 L=1 nfet_01v8_lvt: about 1 uA follower load} 190 3220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 180 0 0 {name=MPS1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l79 sig_type=std_logic lab=pss}
C {devices/lab_pin.sym} 780 180 0 0 {name=l80 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 820 150 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 180 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {MPS1 W=8 L=1 pfet_01v8_lvt: input source 4u = 14 uA = I(M1) 3u + I0 u, unit 1 of 4} 890 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 360 0 0 {name=MPS2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 1 {name=l83 sig_type=std_logic lab=pss}
C {devices/lab_pin.sym} 780 360 0 0 {name=l84 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 820 330 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 360 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {MPS2 W=8 L=1 pfet_01v8_lvt: input source, unit 2 of 4} 890 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 540 0 0 {name=MPS3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l87 sig_type=std_logic lab=pss}
C {devices/lab_pin.sym} 780 540 0 0 {name=l88 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 820 510 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 540 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {MPS3 W=8 L=1 pfet_01v8_lvt: input source, unit 3 of 4} 890 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 720 0 0 {name=MPS4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 1 {name=l91 sig_type=std_logic lab=pss}
C {devices/lab_pin.sym} 780 720 0 0 {name=l92 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 820 690 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 720 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {MPS4 W=8 L=1 pfet_01v8_lvt: input source, unit 4 of 4} 890 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MPSC L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l95 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 780 900 0 0 {name=l96 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 870 0 1 {name=l97 sig_type=std_logic lab=pss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {MPSC W=48 L=1 pfet_01v8_lvt: cascode of the input source, nf=4: little drain capacitance at IN} 890 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1080 0 0 {name=M1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l99 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l100 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l101 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 820 1080 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {M1 W=20 L=1 pfet_01v8_lvt: FVF common-gate sense device, nf=2: gm 137 uS at 10.5 uA sets the input pole near gm/(sqrt2 C_IN); L=1 for its intrinsic gain: Z_IN 0.43 kOhm} 890 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1260 0 0 {name=MNB1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l103 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 780 1260 0 0 {name=l104 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 820 1290 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1260 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {MNB1 W=4 L=4 nfet_01v8_lvt: FVF load 3u = 10.5 uA, unit 1 of 3} 890 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1440 0 0 {name=MNB2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l107 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l108 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1440 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {MNB2 W=4 L=4 nfet_01v8_lvt: FVF load, unit 2 of 3} 890 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1620 0 0 {name=MNB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l111 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 780 1620 0 0 {name=l112 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 820 1650 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1620 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {MNB3 W=4 L=4 nfet_01v8_lvt: FVF load, unit 3 of 3} 890 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=MNBC L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l115 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l116 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l117 sig_type=std_logic lab=nbm}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {MNBC W=12 L=1 nfet_01v8_lvt: cascode of the FVF load: its current no longer follows V(Y), so no signal leaks into M1} 890 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1980 0 0 {name=MN1A L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1950 0 1 {name=l119 sig_type=std_logic lab=n1s}
C {devices/lab_pin.sym} 780 1980 0 0 {name=l120 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 2010 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1980 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {MN1A W=2 L=2 nfet_01v8_lvt: signal device at IN: I0 + i_in = u + i_in; gm 38 uS; L=2 gives C_Y (3 x 21 fF) for FVF damping near 0.7} 890 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2160 0 0 {name=MN1AC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l123 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 780 2160 0 0 {name=l124 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 820 2190 0 1 {name=l125 sig_type=std_logic lab=n1s}
C {devices/lab_pin.sym} 820 2160 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {MN1AC W=2 L=1 nfet_01v8_lvt: cascode: MN1A Vds equal to MN2 Vds} 890 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2340 0 0 {name=MN2A L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2310 0 1 {name=l127 sig_type=std_logic lab=n2s}
C {devices/lab_pin.sym} 780 2340 0 0 {name=l128 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2340 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {MN2A W=2 L=2 nfet_01v8_lvt: x2 copy of MN1A, unit 1 of 2} 890 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2520 0 0 {name=MN2B L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2490 0 1 {name=l131 sig_type=std_logic lab=n2s}
C {devices/lab_pin.sym} 780 2520 0 0 {name=l132 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 2550 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2520 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {MN2B W=2 L=2 nfet_01v8_lvt: x2 copy of MN1A, unit 2 of 2} 890 2500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2700 0 0 {name=MN2C L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l135 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l136 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l137 sig_type=std_logic lab=n2s}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {MN2C W=4 L=1 nfet_01v8_lvt: cascode of the x2 copy, density of MN1AC} 890 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l139 sig_type=std_logic lab=p3s}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l140 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {MP3 W=8 L=0.5 pfet_01v8_lvt: mirror input 2u + 2 i_in; W=8 L=0.5: gm 83 uS at 7 uA, Vsg 0.52 V leaves room for MP3C; D3 pole near 150 MHz} 1590 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 180 0 0 {name=MP3C L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l143 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l144 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l145 sig_type=std_logic lab=p3s}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {MP3C W=24 L=1 pfet_01v8_lvt: low-voltage cascode: MP3 Vsd equal to MP4 Vsd} 1590 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 360 0 0 {name=MP41 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l147 sig_type=std_logic lab=p4s}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l148 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {MP41 W=8 L=0.5 pfet_01v8_lvt: x5 copy of MP3 (10u + 10 i_in), unit 1 of 5} 1590 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 540 0 0 {name=MP42 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l151 sig_type=std_logic lab=p4s}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l152 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 540 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {MP42 W=8 L=0.5 pfet_01v8_lvt: x5 copy of MP3 (10u + 10 i_in), unit 2 of 5} 1590 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 720 0 0 {name=MP43 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l155 sig_type=std_logic lab=p4s}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l156 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {MP43 W=8 L=0.5 pfet_01v8_lvt: x5 copy of MP3 (10u + 10 i_in), unit 3 of 5} 1590 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=MP44 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l159 sig_type=std_logic lab=p4s}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l160 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {MP44 W=8 L=0.5 pfet_01v8_lvt: x5 copy of MP3 (10u + 10 i_in), unit 4 of 5} 1590 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1080 0 0 {name=MP45 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1110 0 1 {name=l163 sig_type=std_logic lab=p4s}
C {devices/lab_pin.sym} 1480 1080 0 0 {name=l164 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {MP45 W=8 L=0.5 pfet_01v8_lvt: x5 copy of MP3 (10u + 10 i_in), unit 5 of 5} 1590 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1260 0 0 {name=MP4C L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l167 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 1480 1260 0 0 {name=l168 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l169 sig_type=std_logic lab=p4s}
C {devices/lab_pin.sym} 1520 1260 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {MP4C W=120 L=1 pfet_01v8_lvt: output cascode, 35 uA at cascode density, nf=4} 1590 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1440 0 0 {name=MNO0 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1410 0 1 {name=l171 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l172 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1440 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {MNO0 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 1 of 10} 1590 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1620 0 0 {name=MNO1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l175 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 1620 0 0 {name=l176 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 1650 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1620 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {MNO1 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 2 of 10} 1590 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MNO2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l179 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l180 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {MNO2 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 3 of 10} 1590 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1980 0 0 {name=MNO3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=l183 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 1980 0 0 {name=l184 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 2010 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1980 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {MNO3 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 4 of 10} 1590 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2160 0 0 {name=MNO4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l187 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 2160 0 0 {name=l188 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 2190 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 2160 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {MNO4 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 5 of 10} 1590 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2340 0 0 {name=MNO5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2310 0 1 {name=l191 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 2340 0 0 {name=l192 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 2340 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {MNO5 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 6 of 10} 1590 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2520 0 0 {name=MNO6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2490 0 1 {name=l195 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 2520 0 0 {name=l196 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 2550 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 2520 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {MNO6 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 7 of 10} 1590 2500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2700 0 0 {name=MNO7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l199 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l200 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {MNO7 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 8 of 10} 1590 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2880 0 0 {name=MNO8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2850 0 1 {name=l203 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 2880 0 0 {name=l204 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 2910 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 2880 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {MNO8 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 9 of 10} 1590 2860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3060 0 0 {name=MNO9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 3030 0 1 {name=l207 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1480 3060 0 0 {name=l208 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 3090 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 3060 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {MNO9 W=4 L=4 nfet_01v8_lvt: balancing sink 10u = 35 uA = 10 I0, unit 10 of 10} 1590 3040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3240 0 0 {name=MNOC L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 3210 0 1 {name=l211 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 1480 3240 0 0 {name=l212 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 1520 3270 0 1 {name=l213 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1520 3240 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {MNOC W=40 L=1 nfet_01v8_lvt: cascode of the balancing sink, nf=4: sink Vds = MNR Vds, so the DC at LPOUT cancels} 1590 3220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3420 0 0 {name=RL W=2 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3390 0 0 {name=l215 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 1500 3450 0 0 {name=l216 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1480 3420 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {RL W=2 L=12 res_high_po: load R_L = 1/(10 Gm): 2.15 kOhm at tt with L=12, W=2; the lead re-sizes L} 1590 3400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l218 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l219 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l221 sig_type=std_logic lab=VSS}
T {MS1 W=1 L=0.15 nfet_01v8: PD: NMOS bias gate to VSS} 2290 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 180 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l222 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l223 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l225 sig_type=std_logic lab=VDD}
T {MS2 W=1 L=0.15 pfet_01v8: PD: PMOS bias gate to VDD} 2290 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 360 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l226 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l227 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 360 0 1 {name=l229 sig_type=std_logic lab=VDD}
T {MS3 W=1 L=0.15 pfet_01v8: PD: mirror gate D3 to VDD} 2290 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 540 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l230 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l231 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 540 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {MS4 W=1 L=0.15 nfet_01v8: PD: FVF node Y to VSS} 2290 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 690 0 1 {name=l234 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l235 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 720 0 1 {name=l237 sig_type=std_logic lab=VSS}
T {MS5 W=1 L=0.15 nfet_01v8: PD: NMOS cascode bias to VSS} 2290 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l238 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l239 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l241 sig_type=std_logic lab=VDD}
T {MS6 W=1 L=0.15 pfet_01v8: PD: PMOS cascode bias to VDD} 2290 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1080 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1050 0 1 {name=l242 sig_type=std_logic lab=vbnc2}
C {devices/lab_pin.sym} 2180 1080 0 0 {name=l243 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2220 1110 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1080 0 1 {name=l245 sig_type=std_logic lab=VSS}
T {MS8 W=1 L=0.15 nfet_01v8: PD: NMOS unit cascode bias to VSS} 2290 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1260 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l246 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2180 1260 0 0 {name=l247 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2220 1290 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1260 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {MS7 W=1 L=0.15 nfet_01v8: PD: local NMOS reference gate to VSS} 2290 1240 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 60 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -300 180 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -300 240 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -300 300 0 0 {name=p6 lab=PDB}
C {devices/ipin.sym} -300 360 0 0 {name=p7 lab=IN}
C {devices/opin.sym} -300 420 0 0 {name=p8 lab=LPOUT}
