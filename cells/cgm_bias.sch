v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -220 -200 4160 -200 {}
L 4 4160 -200 4160 1725 {}
L 4 4160 1725 -220 1725 {}
L 4 -220 1725 -220 -200 {}
T {ROUBIQ cgm_bias: beta-multiplier constant-gm core (M1, M2[1:4], RB), low-voltage cascoded PMOS mirror, four cascoded 1:1 outputs,
static current-mode start-up (MP10, MN10, MN10B, MN12), BIAS_OK comparator with current hysteresis (replica MN16[1:2] with RR), power-down switches.} -180 -170 0 0 0.35 0.35 {}
T {Core and mirror: M1 and M2[1:4] on R_B, cascodes M4 (NMOS) and MP3, MP4 (PMOS); VCN (MP5, MP6, MN7) and VCP (MN8, MP9A, MP9B) for the cascode gates; outputs IB1..IB4} 200 -60 0 0 0.25 0.25 {}
T {Power-down: bias lines to their off rails} 3100 -60 0 0 0.25 0.25 {}
T {Start-up: MP10 senses I_core (SD); with no current SU stays high (MPR1, MPR2)
and MN12, MN12B, MN7I inject into PG, VCP and VCN} 200 905 0 0 0.25 0.25 {}
T {BIAS_OK: MP14, MP15 copy I_core into CMP against the replica MN16[1:2] on RR;
MP17, MP18 add the hysteresis; two inverters to BIAS_OK} 2200 905 0 0 0.25 0.25 {}
N 100 0 3720 0 {}
N 100 820 3720 820 {}
N 160 145 2720 145 {}
N 160 315 2720 315 {}
N 160 545 1360 545 {}
N 220 35 220 0 {}
N 220 65 240 65 {}
N 240 65 240 0 {}
N 180 65 160 65 {}
N 160 65 160 145 {}
N 220 95 220 195 {}
N 180 225 160 225 {}
N 160 225 160 315 {}
N 220 225 240 225 {}
N 220 255 220 545 {}
N 220 545 220 595 {}
N 180 625 160 625 {}
N 160 625 160 545 {}
N 220 655 220 820 {}
N 220 625 240 625 {}
N 240 625 240 820 {}
N 620 35 620 0 {}
N 620 65 640 65 {}
N 640 65 640 0 {}
N 580 65 560 65 {}
N 560 65 560 145 {}
N 620 95 620 195 {}
N 580 225 560 225 {}
N 560 225 560 315 {}
N 620 225 640 225 {}
N 620 255 620 415 {}
N 620 275 720 275 {}
N 720 275 720 145 {}
N 620 445 600 445 {}
N 620 475 620 595 {}
N 660 445 960 445 {}
N 580 625 560 625 {}
N 560 625 560 545 {}
N 620 625 640 625 {}
N 620 655 620 725 {}
N 620 785 620 820 {}
N 600 755 580 755 {}
N 580 755 580 820 {}
N 1020 35 1020 0 {}
N 1020 65 1040 65 {}
N 1040 65 1040 0 {}
N 980 65 960 65 {}
N 960 65 960 145 {}
N 1020 95 1020 195 {}
N 980 225 960 225 {}
N 960 225 960 315 {}
N 1020 225 1040 225 {}
N 1020 255 1020 415 {}
N 980 445 960 445 {}
N 960 445 960 385 {}
N 960 385 1020 385 {}
N 1020 475 1020 820 {}
N 1020 445 1040 445 {}
N 1420 35 1420 0 {}
N 1420 65 1440 65 {}
N 1440 65 1440 0 {}
N 1420 95 1420 195 {}
N 1380 225 1360 225 {}
N 1360 225 1360 315 {}
N 1420 225 1440 225 {}
N 1420 255 1420 315 {}
N 1420 315 1420 595 {}
N 1380 625 1360 625 {}
N 1360 625 1360 545 {}
N 1420 655 1420 820 {}
N 1420 625 1440 625 {}
N 1440 625 1440 820 {}
N 1820 35 1820 0 {}
N 1820 65 1840 65 {}
N 1840 65 1840 0 {}
N 1780 65 1760 65 {}
N 1760 65 1760 145 {}
N 1820 95 1820 195 {}
N 1780 225 1760 225 {}
N 1760 225 1760 315 {}
N 1820 225 1840 225 {}
N 1820 255 1820 385 {}
N 1820 385 1860 385 {}
N 2140 35 2140 0 {}
N 2140 65 2160 65 {}
N 2160 65 2160 0 {}
N 2100 65 2080 65 {}
N 2080 65 2080 145 {}
N 2140 95 2140 195 {}
N 2100 225 2080 225 {}
N 2080 225 2080 315 {}
N 2140 225 2160 225 {}
N 2140 255 2140 385 {}
N 2140 385 2180 385 {}
N 2460 35 2460 0 {}
N 2460 65 2480 65 {}
N 2480 65 2480 0 {}
N 2420 65 2400 65 {}
N 2400 65 2400 145 {}
N 2460 95 2460 195 {}
N 2420 225 2400 225 {}
N 2400 225 2400 315 {}
N 2460 225 2480 225 {}
N 2460 255 2460 385 {}
N 2460 385 2500 385 {}
N 2780 35 2780 0 {}
N 2780 65 2800 65 {}
N 2800 65 2800 0 {}
N 2740 65 2720 65 {}
N 2720 65 2720 145 {}
N 2780 95 2780 195 {}
N 2740 225 2720 225 {}
N 2720 225 2720 315 {}
N 2780 225 2800 225 {}
N 2780 255 2780 385 {}
N 2780 385 2820 385 {}
N 3120 35 3120 0 {}
N 3120 65 3140 65 {}
N 3140 65 3140 0 {}
N 3120 95 3120 135 {}
N 3460 35 3460 0 {}
N 3460 65 3480 65 {}
N 3480 65 3480 0 {}
N 3460 95 3460 135 {}
N 3120 755 3120 820 {}
N 3120 725 3140 725 {}
N 3140 725 3140 820 {}
N 3120 695 3120 655 {}
N 3460 755 3460 820 {}
N 3460 725 3480 725 {}
N 3480 725 3480 820 {}
N 3460 695 3460 655 {}
N 100 990 3920 990 {}
N 100 1645 3920 1645 {}
N 220 1025 220 990 {}
N 220 1055 240 1055 {}
N 240 1055 240 990 {}
N 220 1085 220 1550 {}
N 180 1580 160 1580 {}
N 160 1580 160 1500 {}
N 160 1500 220 1500 {}
N 220 1500 480 1500 {}
N 220 1610 220 1645 {}
N 220 1580 240 1580 {}
N 240 1580 240 1645 {}
N 500 1580 480 1580 {}
N 480 1580 480 1500 {}
N 540 1550 540 1300 {}
N 540 1610 540 1645 {}
N 540 1580 560 1580 {}
N 560 1580 560 1645 {}
N 540 1025 540 990 {}
N 540 1055 560 1055 {}
N 560 1055 560 990 {}
N 540 1085 540 1150 {}
N 540 1180 560 1180 {}
N 540 1210 540 1300 {}
N 540 1300 1760 1300 {}
N 840 1025 840 990 {}
N 840 1055 860 1055 {}
N 860 1055 860 990 {}
N 840 1085 840 1300 {}
N 1100 1380 1080 1380 {}
N 1080 1380 1080 1300 {}
N 1140 1350 1140 1320 {}
N 1140 1410 1140 1460 {}
N 1140 1380 1160 1380 {}
N 1440 1380 1420 1380 {}
N 1420 1380 1420 1300 {}
N 1480 1350 1480 1320 {}
N 1480 1410 1480 1460 {}
N 1480 1380 1500 1380 {}
N 1140 1460 1480 1460 {}
N 1300 1550 1300 1460 {}
N 1300 1610 1300 1645 {}
N 1300 1580 1320 1580 {}
N 1320 1580 1320 1645 {}
N 1820 1025 1820 990 {}
N 1820 1085 1820 1150 {}
N 1820 1055 1840 1055 {}
N 1820 1210 1820 1240 {}
N 1780 1180 1760 1180 {}
N 1760 1180 1760 1300 {}
N 1820 1180 1840 1180 {}
N 2220 1025 2220 990 {}
N 2220 1055 2240 1055 {}
N 2240 1055 2240 990 {}
N 2220 1085 2220 1150 {}
N 2220 1180 2240 1180 {}
N 2220 1210 2220 1390 {}
N 2220 1450 2220 1490 {}
N 2220 1420 2240 1420 {}
N 2220 1550 2220 1645 {}
N 2200 1520 2180 1520 {}
N 2180 1520 2180 1645 {}
N 2220 1300 3460 1300 {}
N 2580 1025 2580 990 {}
N 2580 1055 2600 1055 {}
N 2600 1055 2600 990 {}
N 2580 1085 2580 1150 {}
N 2580 1180 2600 1180 {}
N 2580 1210 2580 1300 {}
N 2580 1300 2580 1490 {}
N 2580 1550 2580 1645 {}
N 2580 1520 2600 1520 {}
N 2600 1520 2600 1645 {}
N 2920 1300 2920 1490 {}
N 2920 1550 2920 1645 {}
N 2920 1520 2940 1520 {}
N 2940 1520 2940 1645 {}
N 3200 1300 3200 1490 {}
N 3200 1550 3200 1645 {}
N 3520 1170 3520 990 {}
N 3520 1200 3540 1200 {}
N 3540 1200 3540 990 {}
N 3480 1200 3460 1200 {}
N 3460 1200 3460 1400 {}
N 3460 1400 3480 1400 {}
N 3520 1230 3520 1370 {}
N 3520 1430 3520 1645 {}
N 3520 1400 3540 1400 {}
N 3540 1400 3540 1645 {}
N 3520 1300 3740 1300 {}
N 3800 1170 3800 990 {}
N 3800 1200 3820 1200 {}
N 3820 1200 3820 990 {}
N 3760 1200 3740 1200 {}
N 3740 1200 3740 1400 {}
N 3740 1400 3760 1400 {}
N 3800 1230 3800 1370 {}
N 3800 1430 3800 1645 {}
N 3800 1400 3820 1400 {}
N 3820 1400 3820 1645 {}
N 3800 1300 4020 1300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 625 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {M1 W=4 L=1 lvt: unit diode of
the core; 6.9 uA, gm 100 uA/V,
kappa = gm*R_B = 0.935 at tt} 260 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 625 0 0 {name=M2[1:4] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {M2[1:4] W=4 L=1 lvt: K = 4,
four separate units, sources
on R_B} 700 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 445 0 1 {name=M4 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {M4 W=32 L=4 lvt: NMOS cascode
on the K side: ND2 moves 1.6 mV
from 1.62 to 1.98 V (M2 DIBL
18 %/V)} 700 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 65 0 0 {name=MP1 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP1 W=64 L=4 lvt: PMOS mirror
unit, Vdsat 0.14 V; L=4 for
low DIBL near Vdsat} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 225 0 0 {name=MP3 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP3 W=128 L=2 lvt: cascode of
MP1, feeds the M1 diode;
wide: low Vdsat} 290 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 65 0 0 {name=MP2 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP2 W=64 L=4 lvt: mirror input,
low-voltage cascode diode with
MP4 (same Vsd as MP1)} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 225 0 0 {name=MP4 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP4 W=128 L=2 lvt: cascode
of MP2, its drain is PG} 740 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 65 0 0 {name=MP5 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP5 W=16 L=4 lvt: 1:4 copy
(1.7 uA) into the VCN diode} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 225 0 0 {name=MP6 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP6 W=32 L=2 lvt: cascode of
MP5, keeps VCN flat against VDD} 1090 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 445 0 0 {name=MN7 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN7 W=0.5 L=6 lvt: VCN diode,
0.89 V: ND2 0.34 V (0.28 V
slow_cold, 0.48 V slow_hot)} 1090 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 625 0 0 {name=MN8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN8 W=4 L=2 lvt: copy (about
3.5 uA) for the VCP generator} 1460 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 65 0 0 {name=MP9A L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP9A W=4 L=2 lvt: triode
under MP9B, sets the mirror
Vsd (0.27 V at tt)} 1460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 225 0 0 {name=MP9B L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP9B W=16 L=1 lvt: diode,
replica of the cascode Vsg} 1490 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1055 0 0 {name=MP10 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP10 W=16 L=4 lvt: 1:4
PMOS copy of I_core (1.7 uA)
for the start-up sense} 260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1580 0 0 {name=MN10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN10 W=1 L=1 lvt: diode of the
sense current (low impedance:
blind to ramp coupling)} 260 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1580 0 0 {name=MN10B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN10B W=2 L=1 lvt: 1:2
mirror, sinks I_core/2
from SU} 580 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1055 0 0 {name=MPR1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPR1, MPR2 W=0.42 L=20
lvt in series, gate PD:
start-up reference, 0.57 uA
at tt; off in PD} 580 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1180 0 0 {name=MPR2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPR2: its second half} 610 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1055 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP13 W=0.42 L=0.15: SU to
VDD in PD, so the start-up
fires at once on PD release} 880 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1380 0 0 {name=MN12 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN12 W=0.42 L=2: injector on
PG while SU is high; Vgs
near 0 once on} 1210 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1380 0 0 {name=MN12B L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN12B W=0.42 L=2: injector
on VCP, opens the cascodes
from the zero state} 1550 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1580 0 0 {name=MN12S L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN12S W=1 L=0.5: injectors
off in PD} 1340 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1055 0 0 {name=MN7S L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN7S W=0.42 L=0.5: VCN
injector off in PD} 1890 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1180 0 0 {name=MN7I L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN7I W=0.42 L=1: injector
on VCN (follower) while SU
is high; charges the M4
gate quickly} 1890 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1055 0 0 {name=MP14 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP14 W=32 L=4 lvt: 1:2
copy of I_core into CMP} 2260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1180 0 0 {name=MP15 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP15 W=64 L=2 lvt:
its cascode} 2290 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1420 0 0 {name=MN16[1:2] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MN16[1:2] W=4 L=1 lvt:
half-size replica of the K
side on RR; BIAS_OK rises
at 0.76 I_core} 2290 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 1055 0 0 {name=MP17 L=4 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MP17 W=11 L=4 lvt: hysteresis
copy (0.17 I_core) into CMP
while BIAS_OK is high: falls
at 0.40 I_core} 2620 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1180 0 0 {name=MP18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP18 W=0.42 L=0.15:
hysteresis switch} 2650 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1520 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN19 W=0.42 L=0.15: CMP
to VSS in PD (BIAS_OK low)} 2620 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1520 0 0 {name=MN19B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN19B W=0.42 L=0.15: CMP
to VSS while the start-up
injects (BIAS_OK low)} 2960 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1200 0 0 {name=MP20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP20, MN21 W=0.42 L=0.5:
inverter, L=0.5 limits
crowbar current} 3560 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1400 0 0 {name=MN21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN21: its NMOS} 3560 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1200 0 0 {name=MP22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP22 W=1 L=0.15, MN23
W=0.5 L=0.15: output
inverter, rail to rail} 3840 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1400 0 0 {name=MN23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN23: its NMOS} 3840 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 65 0 0 {name=MP24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP24 W=0.42 L=0.15:
PG to VDD in PD} 3160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 65 0 0 {name=MP25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X hide_texts=true}
T {MP25 W=0.42 L=0.15:
VCP to VDD in PD} 3500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 725 0 0 {name=MN26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN26 W=0.42 L=0.15:
NG to VSS in PD} 3160 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 725 0 0 {name=MN27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X hide_texts=true}
T {MN27 W=0.42 L=0.15:
VCN to VSS in PD} 3500 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 65 0 0 {name=MPO1 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPO1 W=64 L=4 lvt:
1:1 copy of I_core
for IB1} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 225 0 0 {name=MPC1 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPC1 W=128 L=2 lvt:
cascode; IB1 within
0.2 % from 0.3 V to
VDD-0.4 V} 1890 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 65 0 0 {name=MPO2 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPO2 W=64 L=4 lvt:
1:1 copy for IB2} 2180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 225 0 0 {name=MPC2 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPC2 W=128 L=2 lvt:
cascode, as MPC1} 2210 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 65 0 0 {name=MPO3 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPO3 W=64 L=4 lvt:
1:1 copy for IB3} 2500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 225 0 0 {name=MPC3 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPC3 W=128 L=2 lvt:
cascode, as MPC1} 2530 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 65 0 0 {name=MPO4 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPO4 W=64 L=4 lvt:
1:1 copy for IB4} 2820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 225 0 0 {name=MPC4 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X hide_texts=true}
T {MPC4 W=128 L=2 lvt:
cascode, as MPC1} 2850 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 755 0 0 {name=RB W=1 L=27.5 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {RB res_high_po W=1 L=27.5:
R_B = 9.31 kOhm at tt; sets
I_core 6.9 uA, gm = kappa/R_B} 660 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2220 1520 0 0 {name=RR W=1 L=75 model=res_high_po spiceprefix=X mult=1 hide_texts=true}
T {RR res_high_po W=1 L=75:
replica R (2.7 R_B for the
half replica): BIAS_OK trip
ratio tracks R_B} 2260 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1520 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X hide_texts=true}
T {C1 MIM 10x10 um (0.2 pF):
holds CMP low against
VDD-ramp coupling (no
BIAS_OK glitch)} 3220 1500 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 220 175 0 0 {name=l1 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 240 225 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 400 545 0 0 {name=l3 sig_type=std_logic lab=NG}
C {devices/lab_wire.sym} 400 145 0 0 {name=l4 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 400 315 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {devices/lab_wire.sym} 620 175 0 0 {name=l6 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 640 225 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 445 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 620 510 0 0 {name=l9 sig_type=std_logic lab=ND2}
C {devices/lab_wire.sym} 860 445 0 0 {name=l10 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 640 625 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 620 700 0 0 {name=l12 sig_type=std_logic lab=NS2}
C {devices/lab_wire.sym} 1020 175 0 0 {name=l13 sig_type=std_logic lab=PB5}
C {devices/lab_pin.sym} 1040 225 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 445 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 65 0 0 {name=l16 sig_type=std_logic lab=VCP}
C {devices/lab_wire.sym} 1420 175 0 0 {name=l17 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 1440 225 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1820 175 0 0 {name=l19 sig_type=std_logic lab=PO1}
C {devices/lab_pin.sym} 1840 225 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2140 175 0 0 {name=l21 sig_type=std_logic lab=PO2}
C {devices/lab_pin.sym} 2160 225 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2460 175 0 0 {name=l23 sig_type=std_logic lab=PO3}
C {devices/lab_pin.sym} 2480 225 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2780 175 0 0 {name=l25 sig_type=std_logic lab=PO4}
C {devices/lab_pin.sym} 2800 225 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 65 0 0 {name=l27 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3120 135 0 1 {name=l28 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3420 65 0 0 {name=l29 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3460 135 0 1 {name=l30 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3080 725 0 0 {name=l31 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3120 655 0 1 {name=l32 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3420 725 0 0 {name=l33 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3460 655 0 1 {name=l34 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 100 990 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1645 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1055 0 0 {name=l37 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 400 1500 0 0 {name=l38 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 500 1055 0 0 {name=l39 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 540 1120 0 0 {name=l40 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l41 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 560 1180 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 720 1300 0 0 {name=l43 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 800 1055 0 0 {name=l44 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1140 1320 0 1 {name=l45 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1160 1380 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1320 0 1 {name=l47 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1500 1380 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1250 1460 0 0 {name=l49 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 1260 1580 0 0 {name=l50 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1780 1055 0 0 {name=l51 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1840 1055 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1820 1120 0 0 {name=l53 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 1820 1240 0 1 {name=l54 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1840 1180 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1055 0 0 {name=l56 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 2220 1120 0 0 {name=l57 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 2180 1180 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2240 1180 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 1420 0 0 {name=l60 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2240 1420 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2220 1475 0 0 {name=l62 sig_type=std_logic lab=NSR}
C {devices/lab_wire.sym} 2400 1300 0 0 {name=l63 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2540 1055 0 0 {name=l64 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 2580 1120 0 0 {name=l65 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2540 1180 0 0 {name=l66 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 2600 1180 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 1520 0 0 {name=l68 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2880 1520 0 0 {name=l69 sig_type=std_logic lab=SU}
C {devices/lab_wire.sym} 3700 1300 0 0 {name=l70 sig_type=std_logic lab=CMPB}
C {devices/iopin.sym} 100 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 820 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 880 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 0 910 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} 1860 385 0 0 {name=p5 lab=IB1}
C {devices/opin.sym} 2180 385 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} 2500 385 0 0 {name=p7 lab=IB3}
C {devices/opin.sym} 2820 385 0 0 {name=p8 lab=IB4}
C {devices/opin.sym} 4020 1300 0 0 {name=p9 lab=BIAS_OK}
