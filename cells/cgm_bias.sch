v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ROUBIQ cgm_bias: beta-multiplier constant-gm core (M1, M2A..D, RB), low-voltage cascoded PMOS mirror, four cascoded 1:1 outputs,\nstatic current-mode start-up (MP10, MN11, MN12), BIAS_OK comparator with current hysteresis (replica MN16A,B with RR), power-down switches.} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M1 W=4 L=1 lvt: unit diode of the core; 6.9 uA, gm 100 uA/V, kappa = gm*R_B = 0.935 at tt} 20 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M2A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M2A..D W=4 L=1 lvt: K = 4 device, four separate units, sources on R_B} 620 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l5 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l6 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l7 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=M2B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M2B: K unit 2 of 4} 1220 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l9 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l10 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l11 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -200 0 0 {name=M2C L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M2C: K unit 3 of 4} 1820 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l13 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l14 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l15 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -200 0 0 {name=M2D L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M2D: K unit 4 of 4} 2420 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l17 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l18 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l19 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -200 0 0 {name=M4 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M4 W=32 L=4 lvt: NMOS cascode on the K side, ND2 moves 1.6 mV from 1.62 to 1.98 V (M2 DIBL 18 %/V)} 3020 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l21 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l22 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l23 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MP1 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP1 W=64 L=4 lvt: PMOS mirror unit, Vdsat 0.14 V; L=4 for low DIBL near Vdsat} 20 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l25 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 220 130 0 1 {name=l26 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 220 70 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MP3 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP3 W=128 L=2 lvt: cascode of MP1 (feeds the M1 diode); wide: low Vdsat} 620 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 100 0 0 {name=l29 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 130 0 1 {name=l30 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 70 0 1 {name=l31 sig_type=std_logic lab=PD1}
C {devices/lab_pin.sym} 820 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=MP2 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP2 W=64 L=4 lvt: mirror input, low-voltage cascode diode with MP4 (same Vsd as MP1)} 1220 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l33 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l34 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MP4 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP4 W=128 L=2 lvt: cascode of MP2, its drain is PG} 1820 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l37 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l38 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l39 sig_type=std_logic lab=PD2}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 100 0 0 {name=MP5 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP5 W=16 L=4 lvt: 1:4 copy (1.7 uA) into the VCN diode} 2420 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l41 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l42 sig_type=std_logic lab=PB5}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 100 0 0 {name=MP6 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP6 W=32 L=2 lvt: cascode of MP5, keeps VCN flat against VDD} 3020 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l45 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l46 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l47 sig_type=std_logic lab=PB5}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MN7 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN7 W=0.5 L=6 lvt: VCN diode, 0.89 V: ND2 0.34 V (0.28 V slow_cold, 0.48 V slow_hot)} 20 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 370 0 1 {name=l50 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MN8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN8 W=4 L=2 lvt: copy (about 3.5 uA) for the VCP generator} 620 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 400 0 0 {name=l53 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 370 0 1 {name=l54 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 820 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=MP9A L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP9A W=4 L=2 lvt: triode under MP9B, sets the mirror Vsd (0.27 V at tt)} 1220 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l57 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l58 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=MP9B L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP9B W=16 L=1 lvt: diode, replica of the cascode Vsg} 1820 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l61 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l62 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l63 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 400 0 0 {name=MP10 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP10 W=16 L=4 lvt: 1:4 PMOS copy of I_core (1.7 uA) for the start-up sense} 2420 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l65 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l66 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 400 0 0 {name=MN10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN10 W=1 L=1 lvt: diode of the sense current (low impedance: blind to ramp coupling)} 3020 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l69 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l70 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MN10B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN10B W=2 L=1 lvt: 1:2 mirror, sinks I_core/2 from SU} 20 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 700 0 0 {name=l73 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 220 670 0 1 {name=l74 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 220 730 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MPR1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPR1,MPR2 W=0.42 L=20 lvt in series, gate PD: start-up reference, 0.57 uA at tt; off in PD} 620 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 700 0 0 {name=l77 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 820 730 0 1 {name=l78 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 820 670 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 700 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=MPR2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPR2: second half of the reference} 1220 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l81 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l82 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l83 sig_type=std_logic lab=SR1}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP13: SU to VDD in PD, so the start-up fires at once on PD release} 1820 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l85 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l86 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MN12 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN12 W=0.42 L=2: injector on PG while SU is high; Vgs near 0 once on} 2420 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l89 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l90 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l91 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=MN12B L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN12B W=0.42 L=2: injector on VCP, opens the cascodes from the zero state} 3020 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l93 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l94 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l95 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN12S L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN12S: injectors off in PD} 20 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l97 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 220 970 0 1 {name=l98 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN7S L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN7S: VCN injector off in PD} 620 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l101 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 820 970 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l103 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MN7I L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN7I: injector on VCN (follower) while SU is high; charges the M4 gate quickly} 1220 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l105 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l106 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l107 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MP14 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP14 W=32 L=4 lvt: 1:2 copy of I_core into CMP} 1820 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l109 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l110 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1000 0 0 {name=MP15 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP15 W=64 L=2 lvt: its cascode} 2420 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l113 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l114 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l115 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1000 0 0 {name=MN16A L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN16A,B W=4 L=1 lvt: half-size replica of the K side on RR; BIAS_OK rises at 0.76 I_core} 3020 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l117 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l118 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=l119 sig_type=std_logic lab=NSR}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MN16B L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MN16B: replica unit 2 of 2} 20 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l121 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l122 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l123 sig_type=std_logic lab=NSR}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=MP17 L=4 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP17 W=11 L=4 lvt: hysteresis copy (0.17 I_core) into CMP while BIAS_OK is high: falls at 0.40 I_core} 620 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l125 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l126 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MP18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP18: hysteresis switch} 1220 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l129 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l130 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l131 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN19: CMP to VSS in PD (BIAS_OK low)} 1820 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l133 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l134 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1300 0 0 {name=MN19B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN19B: CMP to VSS while the start-up injects (BIAS_OK low)} 2420 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l137 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l138 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 1300 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1300 0 0 {name=MP20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP20/MN21: inverter, L=0.5 limits crowbar current} 3020 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l141 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 3220 1330 0 1 {name=l142 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 3220 1270 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 1300 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MN21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN21} 20 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l145 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l146 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MP22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP22/MN23: output inverter, rail to rail} 620 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l149 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l150 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MN23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN23} 1220 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l153 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l154 sig_type=std_logic lab=BIAS_OK}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MP24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP24: PG to VDD in PD} 1820 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l157 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l158 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=MP25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP25: VCP to VDD in PD} 2420 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l161 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2620 1630 0 1 {name=l162 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 1600 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MN26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN26: NG to VSS in PD} 3020 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 1600 0 0 {name=l165 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3220 1570 0 1 {name=l166 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3220 1630 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 1600 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=MN27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MN27: VCN to VSS in PD} 20 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l169 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l170 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1900 0 0 {name=MPO1 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPO1 W=64 L=4 lvt: 1:1 copy of I_core for IB1} 620 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l173 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 1930 0 1 {name=l174 sig_type=std_logic lab=PO1}
C {devices/lab_pin.sym} 820 1870 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1900 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1900 0 0 {name=MPC1 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPC1 W=128 L=2 lvt: cascode; IB1 within 0.2 % from 0.3 V to VDD-0.4 V} 1220 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l177 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1420 1930 0 1 {name=l178 sig_type=std_logic lab=IB1}
C {devices/lab_pin.sym} 1420 1870 0 1 {name=l179 sig_type=std_logic lab=PO1}
C {devices/lab_pin.sym} 1420 1900 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1900 0 0 {name=MPO2 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPO2 W=64 L=4 lvt: 1:1 copy of I_core for IB2} 1820 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l181 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 1930 0 1 {name=l182 sig_type=std_logic lab=PO2}
C {devices/lab_pin.sym} 2020 1870 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1900 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1900 0 0 {name=MPC2 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPC2 W=128 L=2 lvt: cascode; IB2 within 0.2 % from 0.3 V to VDD-0.4 V} 2420 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 1900 0 0 {name=l185 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2620 1930 0 1 {name=l186 sig_type=std_logic lab=IB2}
C {devices/lab_pin.sym} 2620 1870 0 1 {name=l187 sig_type=std_logic lab=PO2}
C {devices/lab_pin.sym} 2620 1900 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1900 0 0 {name=MPO3 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPO3 W=64 L=4 lvt: 1:1 copy of I_core for IB3} 3020 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 1900 0 0 {name=l189 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3220 1930 0 1 {name=l190 sig_type=std_logic lab=PO3}
C {devices/lab_pin.sym} 3220 1870 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 1900 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=MPC3 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPC3 W=128 L=2 lvt: cascode; IB3 within 0.2 % from 0.3 V to VDD-0.4 V} 20 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l193 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l194 sig_type=std_logic lab=IB3}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l195 sig_type=std_logic lab=PO3}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2200 0 0 {name=MPO4 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPO4 W=64 L=4 lvt: 1:1 copy of I_core for IB4} 620 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l197 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l198 sig_type=std_logic lab=PO4}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2200 0 0 {name=MPC4 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MPC4 W=128 L=2 lvt: cascode; IB4 within 0.2 % from 0.3 V to VDD-0.4 V} 1220 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l201 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l202 sig_type=std_logic lab=IB4}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l203 sig_type=std_logic lab=PO4}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 200 2500 0 0 {name=RB W=1 L=27.5 model=res_high_po spiceprefix=X mult=1}
T {RB res_high_po W=1 L=27.5: R_B = 9.31 kOhm at tt; sets I_core 6.9 uA and gm = kappa/R_B} 20 2560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 2470 0 1 {name=l205 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 200 2530 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 2500 0 0 {name=RR W=1 L=75 model=res_high_po spiceprefix=X mult=1}
T {RR res_high_po W=1 L=75: replica R (2.7 R_B for the half replica): BIAS_OK trip ratio tracks R_B} 620 2560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 2470 0 1 {name=l208 sig_type=std_logic lab=NSR}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {C1 MIM 10x10 um (0.2 pF): holds CMP low against VDD-ramp coupling (no BIAS_OK glitch)} 1220 2560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 2470 0 1 {name=l211 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 1400 2530 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -300 -20 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} -300 40 0 0 {name=p5 lab=IB1}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=IB2}
C {devices/opin.sym} -300 160 0 0 {name=p7 lab=IB3}
C {devices/opin.sym} -300 220 0 0 {name=p8 lab=IB4}
C {devices/opin.sym} -300 280 0 0 {name=p9 lab=BIAS_OK}
