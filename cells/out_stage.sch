v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -220 -400 4320 -400 {}
L 4 4320 -400 4320 1645 {}
L 4 4320 1645 -220 1645 {}
L 4 -220 1645 -220 -400 {}
T {out_stage: gain-of-10 class-AB current mirror of the LP current into R_L (LPOUT to REF).} -180 -370 0 0 0.4 0.4 {}
T {IN: class-AB flipped voltage follower. MCG (common gate) holds IN near REF; the shunts MN1A (sinks) and M1 (sources) take i_in, driven from B and A,
which the floating control MCN/MCP (Monticelli) ties together: I(MN1A) - I(M1) = i_in exactly, Iq about 4.5 uA, and neither shunt cuts off, so a DC
offset of +-10 uA (3 sigma of the LP offset plus the 40 mV signal) stays linear. MN1A copied x10 sources, M1 copied x10 sinks: 10 x i_in reaches R_L.
No cascode bias stacks: the one cascode (MP2C) rides on vb, so every device keeps its headroom from ss -40 C to ff 125 C.} -180 -320 0 0 0.25 0.25 {}
T {Input: class-AB flipped voltage follower (MCG senses IN, MN1A and M1 shunt i_in, floating control MCN/MCP)} 200 -50 0 0 0.25 0.25 {}
T {P path: MN1A copied x2 into MP3, x5 by MP4 to LPOUT (sources 10 x I(MN1A))} 2100 -80 0 0 0.25 0.25 {}
T {N path: M1 copied x2 into MN3, x5 by MN4 from LPOUT (sinks 10 x I(M1)); R_L to REF} 2100 -50 0 0 0.25 0.25 {}
T {Bias: IBIAS diode, NMOS and PMOS references (units W=2 L=2 NMOS, W=4 L=2 PMOS, lvt: headroom at ss -40 C), follower MNF for vb, replica stacks for vn and vp} 200 725 0 0 0.25 0.25 {}
T {Power-down: PD high takes every gate to its off rail (MS1..MS8); LPOUT rests at REF through R_L} 200 765 0 0 0.25 0.25 {}
N 100 0 3700 0 {}
N 100 565 3700 565 {}
N 220 40 220 0 {}
N 220 70 240 70 {}
N 240 70 240 0 {}
N 220 100 220 140 {}
N 220 140 520 140 {}
N 520 40 520 0 {}
N 520 70 500 70 {}
N 500 70 500 0 {}
N 520 100 520 475 {}
N 560 70 600 70 {}
N 600 70 600 160 {}
N 600 160 2060 160 {}
N 520 535 520 565 {}
N 520 505 500 505 {}
N 500 505 500 565 {}
N 560 505 600 505 {}
N 600 505 600 405 {}
N 600 405 2360 405 {}
N 0 250 520 250 {}
N 520 200 780 200 {}
N 780 200 780 230 {}
N 780 260 800 260 {}
N 800 260 800 230 {}
N 800 230 780 230 {}
N 780 290 780 405 {}
N 1140 40 1140 0 {}
N 1140 70 1160 70 {}
N 1160 70 1160 0 {}
N 1140 100 1140 160 {}
N 1140 240 1140 160 {}
N 1140 300 1140 405 {}
N 1140 270 1165 270 {}
N 1500 240 1500 160 {}
N 1500 300 1500 405 {}
N 1500 270 1520 270 {}
N 1520 270 1520 240 {}
N 1520 240 1500 240 {}
N 1800 245 1800 160 {}
N 1800 305 1800 405 {}
N 1140 475 1140 405 {}
N 1140 535 1140 565 {}
N 1140 505 1160 505 {}
N 1160 505 1160 565 {}
N 1500 475 1500 405 {}
N 1500 535 1500 565 {}
N 1500 505 1520 505 {}
N 1520 505 1520 565 {}
N 1500 100 1500 160 {}
N 1500 40 1500 0 {}
N 1500 70 1520 70 {}
N 1520 70 1520 0 {}
N 2060 160 2060 70 {}
N 2060 70 2080 70 {}
N 2120 40 2120 0 {}
N 2120 70 2140 70 {}
N 2140 70 2140 0 {}
N 2120 100 2120 200 {}
N 2120 200 2720 200 {}
N 2360 405 2360 505 {}
N 2360 505 2380 505 {}
N 2420 535 2420 565 {}
N 2420 505 2440 505 {}
N 2440 505 2440 565 {}
N 2420 475 2420 120 {}
N 2420 120 2420 100 {}
N 2420 40 2420 0 {}
N 2420 70 2440 70 {}
N 2440 70 2440 0 {}
N 2380 70 2360 70 {}
N 2360 70 2360 120 {}
N 2360 120 2420 120 {}
N 2420 120 3400 120 {}
N 2720 200 2720 230 {}
N 2720 260 2740 260 {}
N 2740 260 2740 230 {}
N 2740 230 2720 230 {}
N 2720 290 2720 475 {}
N 2680 505 2660 505 {}
N 2660 505 2660 425 {}
N 2660 425 2720 425 {}
N 2720 425 3400 425 {}
N 2720 535 2720 565 {}
N 2720 505 2740 505 {}
N 2740 505 2740 565 {}
N 3100 100 3100 120 {}
N 3100 40 3100 0 {}
N 3100 70 3120 70 {}
N 3120 70 3120 0 {}
N 3100 475 3100 425 {}
N 3100 535 3100 565 {}
N 3100 505 3120 505 {}
N 3120 505 3120 565 {}
N 3420 70 3400 70 {}
N 3400 70 3400 120 {}
N 3460 40 3460 0 {}
N 3460 70 3480 70 {}
N 3480 70 3480 0 {}
N 3460 100 3460 475 {}
N 3420 505 3400 505 {}
N 3400 505 3400 425 {}
N 3460 535 3460 565 {}
N 3460 505 3480 505 {}
N 3480 505 3480 565 {}
N 3460 300 4100 300 {}
N 3900 300 3900 330 {}
N 3900 390 3900 405 {}
N 100 865 3500 865 {}
N 100 1545 3500 1545 {}
N 0 1395 2200 1395 {}
N 320 1455 320 1395 {}
N 280 1485 260 1485 {}
N 260 1485 260 1395 {}
N 320 1515 320 1545 {}
N 320 1485 340 1485 {}
N 340 1485 340 1545 {}
N 700 1455 700 1395 {}
N 700 1515 700 1545 {}
N 700 1485 720 1485 {}
N 720 1485 720 1545 {}
N 1020 1485 1000 1485 {}
N 1000 1485 1000 1395 {}
N 1060 1515 1060 1545 {}
N 1060 1485 1080 1485 {}
N 1080 1485 1080 1545 {}
N 1060 1175 1060 865 {}
N 0 1205 1020 1205 {}
N 1060 1235 1060 1455 {}
N 1060 1305 1140 1305 {}
N 1060 1205 1085 1205 {}
N 1500 895 1500 865 {}
N 1500 925 1520 925 {}
N 1520 925 1520 865 {}
N 1460 925 1440 925 {}
N 1440 925 1440 1005 {}
N 1440 1005 1500 1005 {}
N 1500 955 1500 1155 {}
N 1500 1185 1520 1185 {}
N 1520 1185 1520 1155 {}
N 1520 1155 1500 1155 {}
N 1460 1185 1440 1185 {}
N 1440 1185 1440 1265 {}
N 1440 1265 1500 1265 {}
N 1500 1215 1500 1455 {}
N 1460 1485 1440 1485 {}
N 1440 1485 1440 1395 {}
N 1500 1515 1500 1545 {}
N 1500 1485 1520 1485 {}
N 1520 1485 1520 1545 {}
N 1500 1325 1940 1325 {}
N 1860 1175 1860 865 {}
N 1860 1235 1860 1325 {}
N 1860 1205 1880 1205 {}
N 1880 1205 1880 865 {}
N 2220 1485 2200 1485 {}
N 2200 1485 2200 1395 {}
N 2260 1515 2260 1545 {}
N 2260 1485 2280 1485 {}
N 2280 1485 2280 1545 {}
N 2260 895 2260 865 {}
N 2260 925 2280 925 {}
N 2280 925 2280 865 {}
N 2220 925 2200 925 {}
N 2200 925 2200 1015 {}
N 2260 955 2260 1015 {}
N 2260 1015 2260 1455 {}
N 2200 1015 2260 1015 {}
N 2260 1015 2960 1015 {}
N 2620 955 2620 1015 {}
N 2620 895 2620 865 {}
N 2620 925 2640 925 {}
N 2640 925 2640 865 {}
N 2980 925 2960 925 {}
N 2960 925 2960 1015 {}
N 3020 895 3020 865 {}
N 3020 925 3040 925 {}
N 3040 925 3040 865 {}
N 3020 955 3020 1155 {}
N 2980 1185 2960 1185 {}
N 2960 1185 2960 1085 {}
N 2960 1085 3020 1085 {}
N 3020 1215 3020 1455 {}
N 3020 1185 3045 1185 {}
N 2980 1485 2960 1485 {}
N 2960 1485 2960 1405 {}
N 2960 1405 3020 1405 {}
N 3020 1515 3020 1545 {}
N 3020 1485 3040 1485 {}
N 3040 1485 3040 1545 {}
N 3020 1055 3500 1055 {}
N 3420 1055 3420 1175 {}
N 3420 1235 3420 1545 {}
N 3420 1205 3440 1205 {}
N 3440 1205 3440 1545 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1485 0 0 {name=MN0[1:2] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN0[1:2] W=2 L=2 lvt: IBIAS diode,
u = IBIAS/2 = 3.4 uA at tt;
L=2 for copy accuracy} 360 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 505 0 0 {name=MNB2[1:2] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MNB2[1:2] W=2 L=2 lvt: Ib2 = 2u
sink at B (= Ib1 + MCG's u);
Vds = B = MN0's Vgs} 1180 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1485 0 0 {name=MN1[1:2] L=2 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN1[1:2] W=1.9 L=2 lvt: 2u into the
PMOS reference; W 5 % short: drain
0.6 V above MN0's (DIBL)} 2300 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1485 0 0 {name=MNFS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MNFS W=1 L=2 lvt: follower load
about u/2; weak inversion:
saturated at vb 0.2 V (ss)} 1100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1485 0 0 {name=MNP L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MNP W=1 L=2 lvt: VP stack
current about u/2} 1540 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 925 0 0 {name=MPB[1:2] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPB[1:2] W=4 L=2 lvt: PMOS
reference diode (2u)} 2300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 70 0 0 {name=MPS L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPS W=4 L=2 lvt: I_S = u into IN:
returns MCG's bias, so the
shunts see only i_in} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 70 0 0 {name=MPI1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPI1 W=4 L=2 lvt: Ib1 = u into A:
the floating control's current;
Vsd = Vsg(M1)} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 925 0 0 {name=MPN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPN W=1 L=2 lvt: VN stack
current about u/4} 3060 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1205 0 0 {name=MNF L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MNF W=8 L=1 lvt: follower:
vb = REF - Vgs, so IN = vb + Vsg(MCG)
sits 0.04 to 0.28 V above REF} 1140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 260 0 0 {name=MCG L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MCG W=3 L=1 lvt: common gate, u:
holds IN at vb + Vsg; body on IN
(own n-well); B high-impedance} 815 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 505 0 1 {name=MN1A L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN1A W=4 L=2 lvt: NMOS shunt,
Iq about 4.5 uA at tt: sinks
i_in > 0; L=2 to match MN2} 620 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 70 0 1 {name=M1 L=1 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {M1 W=4.5 L=1 lvt: PMOS shunt,
Iq about 4.5 uA: sources for
i_in < 0, never cut off (class AB)} 620 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 270 0 0 {name=MCN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MCN W=4 L=0.5 lvt: floating
class-AB control (Monticelli):
u/2 at rest, 2x MCNR} 1215 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 270 0 0 {name=MCP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MCP W=8 L=0.5 lvt: floating
control, PMOS half: 2x MCPR;
body on A (own n-well)} 1540 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1185 0 0 {name=MCNR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MCNR W=2 L=0.5 lvt: VN stack top:
replica of MCN at u/4} 3100 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1485 0 0 {name=MN1AR L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN1AR W=1.5 L=2 lvt: VN stack
bottom: MN1A replica;
Iq = (4/1.5) x its current} 3060 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 925 0 0 {name=M1R L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {M1R W=1.5 L=1 lvt: VP stack top:
M1 replica (M1 = 3 x M1R)} 1540 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 1185 0 0 {name=MCPR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MCPR W=4 L=0.5 lvt: VP stack bottom:
replica of MCP; low density,
VP 0.2 V at ss -40 C} 1540 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 505 0 0 {name=MN2[1:2] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN2[1:2] W=4 L=2 lvt:
copy of MN1A (x2)} 2460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 70 0 0 {name=MP3[1:2] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP3[1:2] W=4 L=1 lvt: P-path diode;
lvt: d3 near IN, so MN2's
Vds near MN1A's} 2460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 70 0 0 {name=MP4[1:10] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP4[1:10] W=4 L=1 lvt: output
source, x5 of MP3;
L=1: r_o against R_L} 3500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 70 0 0 {name=MP2[1:2] L=1 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP2[1:2] W=4.5 L=1 lvt:
copy of M1 (x2)} 2160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 260 0 0 {name=MP2C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP2C W=8 L=1 lvt: cascode at
MCG's density, gate vb: MP2's
drain at IN = M1's drain} 2780 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 505 0 0 {name=MN3[1:2] L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN3[1:2] W=2 L=1 lvt: N-path
diode; lvt: headroom for
MP2C at ss -40 C} 2780 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3440 505 0 0 {name=MN4[1:10] L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN4[1:10] W=2 L=1 lvt: output
sink, x5 of MN3} 3500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1485 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MS1 W=1 L=0.15: PD: IBIAS
(NMOS bias gates) to VSS} 740 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 925 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MS2 W=1 L=0.15: PD: PMOS
bias gates to VDD} 2660 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 505 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MS3 W=1 L=0.15: PD: MN1A
and MN2 gates to VSS} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 70 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MS4 W=1 L=0.15: PD: M1
and MP2 gates to VDD} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1205 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MS5 W=1 L=0.15: PD:
MCN gate to VSS} 3480 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1205 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MS6 W=1 L=0.15: PD:
MCP gate to VDD} 1900 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 70 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MS7 W=1 L=0.15: PD: MP3
and MP4 gates to VDD} 3140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 505 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MS8 W=1 L=0.15: PD: MN3
and MN4 gates to VSS} 3140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 275 0 0 {name=CAB model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X hide_texts=true}
T {CAB 12x12 um MIM, 0.3 pF across
the control: A follows B above
10 MHz (no lag through MCN/MCP,
no peaking)} 1820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 360 0 0 {name=RL W=2 L=12 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {RL W=2 L=12 res_high_po:
R_L = 1/(10 Gm), 2.15 kOhm at tt:
0 dB, pole with 2 pF near 37 MHz} 3940 335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 70 0 0 {name=l1 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 740 260 0 0 {name=l2 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l3 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l4 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1165 270 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l6 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1100 505 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1460 505 0 0 {name=l8 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l9 sig_type=std_logic lab=PDB}
C {devices/lab_wire.sym} 980 160 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} 980 405 0 0 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_wire.sym} 2300 200 0 0 {name=l12 sig_type=std_logic lab=e3c}
C {devices/lab_wire.sym} 2980 120 0 0 {name=l13 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2680 260 0 0 {name=l14 sig_type=std_logic lab=vb}
C {devices/lab_wire.sym} 2980 425 0 0 {name=l15 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 3060 70 0 0 {name=l16 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3060 505 0 0 {name=l17 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3900 405 0 1 {name=l18 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 3880 360 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 865 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1545 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1485 0 0 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1140 1305 0 1 {name=l23 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1085 1205 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1500 1085 0 0 {name=l25 sig_type=std_logic lab=pvp}
C {devices/lab_pin.sym} 1940 1325 0 1 {name=l26 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1820 1205 0 0 {name=l27 sig_type=std_logic lab=PDB}
C {devices/lab_wire.sym} 2500 1015 0 0 {name=l28 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2580 925 0 0 {name=l29 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3045 1185 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3020 1335 0 0 {name=l31 sig_type=std_logic lab=nvn}
C {devices/lab_pin.sym} 3500 1055 0 1 {name=l32 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 3380 1205 0 0 {name=l33 sig_type=std_logic lab=PD}
C {devices/iopin.sym} 100 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 565 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 1205 0 1 {name=p3 lab=REF}
C {devices/ipin.sym} 0 1395 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} 0 645 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} 0 675 0 0 {name=p6 lab=PDB}
C {devices/ipin.sym} 0 250 0 0 {name=p7 lab=IN}
C {devices/opin.sym} 4100 300 0 0 {name=p8 lab=LPOUT}
