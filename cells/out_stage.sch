v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_stage: gain-of-10 class-AB current mirror of the LP current into R_L (LPOUT to REF).} 0 -520 0 0 0.4 0.4 {}
T {IN: class-AB flipped voltage follower. MCG (common gate) holds IN near REF; the shunts MN1A (sinks) and M1 (sources) take i_in, driven from B and A,} 0 -470 0 0 0.25 0.25 {}
T {which the floating control MCN/MCP (Monticelli) ties together: I(MN1A) - I(M1) = i_in exactly, Iq about 4.5 uA, and neither shunt cuts off, so a DC} 0 -440 0 0 0.25 0.25 {}
T {offset of +-10 uA (3 sigma of the LP offset plus the 40 mV signal) stays linear. MN1A copied x10 sources, M1 copied x10 sinks: 10 x i_in reaches R_L.} 0 -410 0 0 0.25 0.25 {}
T {No cascode bias stacks: the one cascode (MP2C) rides on vb, so every device keeps its headroom from ss -40 C to ff 125 C.} 0 -380 0 0 0.25 0.25 {}
T {Bias: IBIAS diode, NMOS and PMOS references (units W=2 L=2 NMOS, W=4 L=2 PMOS, lvt: headroom at ss -40 C)} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MN0_1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN0_1 W=2 L=2 nfet_01v8_lvt: IBIAS diode, unit 1 of 2: u = IBIAS/2 = 3.4 uA at tt; L=2 for copy accuracy} 190 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 180 0 0 {name=MN0_2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 150 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 80 180 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MN0_2 W=2 L=2 nfet_01v8_lvt: IBIAS diode, unit 2 of 2} 190 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 360 0 0 {name=MNB2_1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 80 360 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MNB2_1 W=2 L=2 nfet_01v8_lvt: Ib2 = 2u sink at B (= Ib1 + MCG's u), unit 1 of 2; Vds = B = MN0's Vgs} 190 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 540 0 0 {name=MNB2_2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 80 540 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 570 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 540 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MNB2_2 W=2 L=2 nfet_01v8_lvt: Ib2 sink, unit 2 of 2} 190 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 720 0 0 {name=MN1_1 L=2 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l17 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 80 720 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 750 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 720 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN1_1 W=1.9 L=2 nfet_01v8_lvt: 2u into the PMOS reference, unit 1 of 2; W 5 % short: drain 0.6 V above MN0's (DIBL)} 190 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 900 0 0 {name=MN1_2 L=2 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 1 {name=l21 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 80 900 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 930 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 900 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MN1_2 W=1.9 L=2 nfet_01v8_lvt: PMOS reference feed, unit 2 of 2} 190 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1080 0 0 {name=MNFS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l25 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 80 1080 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MNFS W=1 L=2 nfet_01v8_lvt: follower load about u/2; weak inversion: saturated at vb 0.2 V (ss)} 190 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1260 0 0 {name=MNP L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l29 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 80 1260 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 1290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MNP W=1 L=2 nfet_01v8_lvt: VP stack current about u/2} 190 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1440 0 0 {name=MPB_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l34 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l35 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 1440 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MPB_1 W=4 L=2 pfet_01v8_lvt: PMOS reference diode, unit 1 of 2 (2u)} 190 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1620 0 0 {name=MPB_2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l38 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l39 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 1620 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MPB_2 W=4 L=2 pfet_01v8_lvt: PMOS reference diode, unit 2 of 2} 190 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1800 0 0 {name=MPS L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l42 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l43 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MPS W=4 L=2 pfet_01v8_lvt: I_S = u into IN: returns MCG's bias, so the shunts see only i_in} 190 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1980 0 0 {name=MPI1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1950 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1980 0 0 {name=l46 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 2010 0 1 {name=l47 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 1980 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MPI1 W=4 L=2 pfet_01v8_lvt: Ib1 = u into A: the floating control's current; Vsd = Vsg(M1)} 190 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2160 0 0 {name=MPN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2130 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2160 0 0 {name=l50 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 120 2190 0 1 {name=l51 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 120 2160 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MPN W=1 L=2 pfet_01v8_lvt: VN stack current about u/4} 190 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2340 0 0 {name=MNF L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2340 0 0 {name=l54 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l55 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MNF W=8 L=1 nfet_01v8_lvt: follower: vb = REF - Vgs, so IN = vb + Vsg(MCG) sits 0.04 to 0.28 V above REF} 190 2320 0 0 0.15 0.15 {}
T {Input: class-AB flipped voltage follower (MCG senses IN, MN1A and M1 shunt i_in, floating control MCN/MCP)} 1100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MCG L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l57 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l59 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=IN}
T {MCG W=3 L=1 pfet_01v8_lvt: common gate, u: holds IN at vb + Vsg; body on IN (own n-well); B high-impedance} 1290 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 180 0 0 {name=MN1A L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l61 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l62 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MN1A W=4 L=2 nfet_01v8_lvt: NMOS shunt, Iq about 4.5 uA at tt: sinks i_in > 0; L=2 to match MN2} 1290 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 360 0 0 {name=M1 L=1 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l66 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l67 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {M1 W=4.5 L=1 pfet_01v8_lvt: PMOS shunt, Iq about 4.5 uA: sources for i_in < 0, never cut off (class AB)} 1290 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 540 0 0 {name=MCN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l69 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l70 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l71 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MCN W=4 L=0.5 nfet_01v8_lvt: floating class-AB control (Monticelli): u/2 at rest, 2x MCNR} 1290 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 720 0 0 {name=MCP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l73 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l74 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l75 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l76 sig_type=std_logic lab=A}
T {MCP W=8 L=0.5 pfet_01v8_lvt: floating control, PMOS half: 2x MCPR; body on A (own n-well)} 1290 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MCNR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l77 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l78 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l79 sig_type=std_logic lab=nvn}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MCNR W=2 L=0.5 nfet_01v8_lvt: VN stack top: replica of MCN at u/4} 1290 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1080 0 0 {name=MN1AR L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l81 sig_type=std_logic lab=nvn}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l82 sig_type=std_logic lab=nvn}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MN1AR W=1.5 L=2 nfet_01v8_lvt: VN stack bottom: MN1A replica; Iq = (4/1.5) x its current} 1290 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1260 0 0 {name=M1R L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1260 0 0 {name=l86 sig_type=std_logic lab=pvp}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l87 sig_type=std_logic lab=pvp}
C {devices/lab_pin.sym} 1220 1260 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {M1R W=1.5 L=1 pfet_01v8_lvt: VP stack top: M1 replica (M1 = 3 x M1R)} 1290 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1440 0 0 {name=MCPR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l89 sig_type=std_logic lab=pvp}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l90 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l91 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l92 sig_type=std_logic lab=pvp}
T {MCPR W=4 L=0.5 pfet_01v8_lvt: VP stack bottom: replica of MCP; low density, VP 0.2 V at ss -40 C} 1290 1420 0 0 0.15 0.15 {}
T {P path: MN1A copied x2 into MP3, x5 by MP4 to LPOUT (sources 10 x I(MN1A))} 2200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 0 0 0 {name=MN2_1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l93 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l94 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MN2_1 W=4 L=2 nfet_01v8_lvt: copy of MN1A, unit 1 of 2 (x2)} 2390 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 180 0 0 {name=MN2_2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l97 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2280 180 0 0 {name=l98 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MN2_2 W=4 L=2 nfet_01v8_lvt: copy of MN1A, unit 2 of 2} 2390 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 360 0 0 {name=MP3_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l102 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 390 0 1 {name=l103 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 360 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {MP3_1 W=4 L=1 pfet_01v8_lvt: P-path diode, unit 1 of 2; lvt: d3 near IN, so MN2's Vds near MN1A's} 2390 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 540 0 0 {name=MP3_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 540 0 0 {name=l106 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l107 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 540 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MP3_2 W=4 L=1 pfet_01v8_lvt: P-path diode, unit 2 of 2} 2390 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 720 0 0 {name=MP4_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 690 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 720 0 0 {name=l110 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 750 0 1 {name=l111 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 720 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MP4_1 W=4 L=1 pfet_01v8_lvt: output source, unit 1 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 900 0 0 {name=MP4_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l114 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l115 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {MP4_2 W=4 L=1 pfet_01v8_lvt: output source, unit 2 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1080 0 0 {name=MP4_3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1050 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 1080 0 0 {name=l118 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 1110 0 1 {name=l119 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 1080 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {MP4_3 W=4 L=1 pfet_01v8_lvt: output source, unit 3 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1260 0 0 {name=MP4_4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 1260 0 0 {name=l122 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 1290 0 1 {name=l123 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 1260 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {MP4_4 W=4 L=1 pfet_01v8_lvt: output source, unit 4 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1440 0 0 {name=MP4_5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1410 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 1440 0 0 {name=l126 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 1470 0 1 {name=l127 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 1440 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {MP4_5 W=4 L=1 pfet_01v8_lvt: output source, unit 5 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1620 0 0 {name=MP4_6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1590 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 1620 0 0 {name=l130 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 1650 0 1 {name=l131 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 1620 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {MP4_6 W=4 L=1 pfet_01v8_lvt: output source, unit 6 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1800 0 0 {name=MP4_7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1770 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l134 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 1830 0 1 {name=l135 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 1800 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {MP4_7 W=4 L=1 pfet_01v8_lvt: output source, unit 7 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1980 0 0 {name=MP4_8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1950 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 1980 0 0 {name=l138 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 2010 0 1 {name=l139 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 1980 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {MP4_8 W=4 L=1 pfet_01v8_lvt: output source, unit 8 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 2160 0 0 {name=MP4_9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 2130 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 2160 0 0 {name=l142 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 2190 0 1 {name=l143 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 2160 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {MP4_9 W=4 L=1 pfet_01v8_lvt: output source, unit 9 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 2340 0 0 {name=MP4_10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 2310 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 2340 0 0 {name=l146 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 2370 0 1 {name=l147 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 2320 2340 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {MP4_10 W=4 L=1 pfet_01v8_lvt: output source, unit 10 of 10 (x5 of MP3); L=1: r_o against R_L} 2390 2320 0 0 0.15 0.15 {}
T {N path: M1 copied x2 into MN3, x5 by MN4 from LPOUT (sinks 10 x I(M1)); R_L} 3300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 0 0 0 {name=MP2_1 L=1 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l150 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l151 sig_type=std_logic lab=e3c}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {MP2_1 W=4.5 L=1 pfet_01v8_lvt: copy of M1, unit 1 of 2 (x2)} 3490 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 180 0 0 {name=MP2_2 L=1 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 150 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 180 0 0 {name=l154 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3420 210 0 1 {name=l155 sig_type=std_logic lab=e3c}
C {devices/lab_pin.sym} 3420 180 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {MP2_2 W=4.5 L=1 pfet_01v8_lvt: copy of M1, unit 2 of 2} 3490 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 360 0 0 {name=MP2C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 330 0 1 {name=l157 sig_type=std_logic lab=e3c}
C {devices/lab_pin.sym} 3380 360 0 0 {name=l158 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3420 390 0 1 {name=l159 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 360 0 1 {name=l160 sig_type=std_logic lab=e3c}
T {MP2C W=8 L=1 pfet_01v8_lvt: cascode at MCG's density, gate vb: MP2's drain at IN = M1's drain} 3490 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 540 0 0 {name=MN3_1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 510 0 1 {name=l161 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3380 540 0 0 {name=l162 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 540 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {MN3_1 W=2 L=1 nfet_01v8_lvt: N-path diode, unit 1 of 2; lvt: headroom for MP2C at ss -40 C} 3490 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 720 0 0 {name=MN3_2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 690 0 1 {name=l165 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3380 720 0 0 {name=l166 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 750 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 720 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {MN3_2 W=2 L=1 nfet_01v8_lvt: N-path diode, unit 2 of 2} 3490 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 900 0 0 {name=MN4_1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 870 0 1 {name=l169 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 900 0 0 {name=l170 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 930 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 900 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {MN4_1 W=2 L=1 nfet_01v8_lvt: output sink, unit 1 of 10 (x5 of MN3)} 3490 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1080 0 0 {name=MN4_2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1050 0 1 {name=l173 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 1080 0 0 {name=l174 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 1110 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1080 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {MN4_2 W=2 L=1 nfet_01v8_lvt: output sink, unit 2 of 10 (x5 of MN3)} 3490 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1260 0 0 {name=MN4_3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1230 0 1 {name=l177 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 1260 0 0 {name=l178 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 1290 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1260 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {MN4_3 W=2 L=1 nfet_01v8_lvt: output sink, unit 3 of 10 (x5 of MN3)} 3490 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1440 0 0 {name=MN4_4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1410 0 1 {name=l181 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 1440 0 0 {name=l182 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 1470 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1440 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {MN4_4 W=2 L=1 nfet_01v8_lvt: output sink, unit 4 of 10 (x5 of MN3)} 3490 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1620 0 0 {name=MN4_5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1590 0 1 {name=l185 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 1620 0 0 {name=l186 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 1650 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1620 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {MN4_5 W=2 L=1 nfet_01v8_lvt: output sink, unit 5 of 10 (x5 of MN3)} 3490 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1800 0 0 {name=MN4_6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1770 0 1 {name=l189 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 1800 0 0 {name=l190 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 1830 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1800 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {MN4_6 W=2 L=1 nfet_01v8_lvt: output sink, unit 6 of 10 (x5 of MN3)} 3490 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1980 0 0 {name=MN4_7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 1950 0 1 {name=l193 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 1980 0 0 {name=l194 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 2010 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 1980 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {MN4_7 W=2 L=1 nfet_01v8_lvt: output sink, unit 7 of 10 (x5 of MN3)} 3490 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 2160 0 0 {name=MN4_8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 2130 0 1 {name=l197 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 2160 0 0 {name=l198 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 2190 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 2160 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {MN4_8 W=2 L=1 nfet_01v8_lvt: output sink, unit 8 of 10 (x5 of MN3)} 3490 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 2340 0 0 {name=MN4_9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 2310 0 1 {name=l201 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 2340 0 0 {name=l202 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 2370 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 2340 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {MN4_9 W=2 L=1 nfet_01v8_lvt: output sink, unit 9 of 10 (x5 of MN3)} 3490 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 2520 0 0 {name=MN4_10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 2490 0 1 {name=l205 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3380 2520 0 0 {name=l206 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3420 2550 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 2520 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {MN4_10 W=2 L=1 nfet_01v8_lvt: output sink, unit 10 of 10 (x5 of MN3)} 3490 2500 0 0 0.15 0.15 {}
T {Power-down: PD high takes every gate to its off rail; LPOUT rests at REF through R_L} 4400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l209 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l210 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {MS1 W=1 L=0.15 nfet_01v8: PD: IBIAS (NMOS bias gates) to VSS} 4590 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 180 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 150 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 180 0 0 {name=l214 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 4520 210 0 1 {name=l215 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 4520 180 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {MS2 W=1 L=0.15 pfet_01v8: PD: PMOS bias gates to VDD} 4590 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 360 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 330 0 1 {name=l217 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 4480 360 0 0 {name=l218 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4520 390 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 360 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {MS3 W=1 L=0.15 nfet_01v8: PD: MN1A and MN2 gates to VSS} 4590 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 540 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 510 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 540 0 0 {name=l222 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 4520 570 0 1 {name=l223 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 4520 540 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {MS4 W=1 L=0.15 pfet_01v8: PD: M1 and MP2 gates to VDD} 4590 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 720 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 690 0 1 {name=l225 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 4480 720 0 0 {name=l226 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4520 750 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 720 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {MS5 W=1 L=0.15 nfet_01v8: PD: MCN gate to VSS} 4590 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 900 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 870 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 900 0 0 {name=l230 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 4520 930 0 1 {name=l231 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 4520 900 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {MS6 W=1 L=0.15 pfet_01v8: PD: MCP gate to VDD} 4590 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1080 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1050 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 1080 0 0 {name=l234 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 4520 1110 0 1 {name=l235 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 4520 1080 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {MS7 W=1 L=0.15 pfet_01v8: PD: MP3 and MP4 gates to VDD} 4590 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1260 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1230 0 1 {name=l237 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 4480 1260 0 0 {name=l238 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 4520 1290 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 1260 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {MS8 W=1 L=0.15 nfet_01v8: PD: MN3 and MN4 gates to VSS} 4590 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1620 0 0 {name=CAB model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l241 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1200 1650 0 0 {name=l242 sig_type=std_logic lab=B}
T {CAB W=12 L=12 cap_mim_m3_1: 0.3 pF across the control: A follows B above 10 MHz (no lag through MCN/MCP, no peaking)} 1290 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3400 2700 0 0 {name=RL W=2 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 2670 0 0 {name=l243 sig_type=std_logic lab=LPOUT}
C {devices/lab_pin.sym} 3400 2730 0 0 {name=l244 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 3380 2700 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {RL W=2 L=12 res_high_po: R_L = 1/(10 Gm), 2.15 kOhm at tt: 0 dB, pole with 2 pF near 37 MHz} 3490 2680 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 60 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -300 180 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -300 240 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -300 300 0 0 {name=p6 lab=PDB}
C {devices/ipin.sym} -300 360 0 0 {name=p7 lab=IN}
C {devices/opin.sym} -300 420 0 0 {name=p8 lab=LPOUT}
