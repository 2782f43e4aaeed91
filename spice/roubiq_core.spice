* roubiq_core: the drawn block of ROUBIQ. Three ZC-CFTAs, R and the two MIM capacitors
* of the mixed-mode KHN biquad (Herencsar et al., Fig. 2), written out as in the
* architecture's "Signal flow":
*   VIN --R-- Z1;  F1 <- X3.XN1 (-BP);  F3 <- X1.XP1 (+Gm1*vZ1) and X2.XN1 (-LP)
*   Z3 --C2-- VSS: BP = Gm3*vZ3;  F2 <- X3.XP1 (+BP);  Z2 --C1-- VSS: LP = Gm2*vZ2
* Outputs (currents out of the pins, read at REF): ILP = X2.XP1 (to the output stage),
* IHP = X3.ZC, IBP1 = X2.ZC, IBP2 = X1.ZC, IBS = X1.XP2, IAP = X1.XP3 + X3.XN2.
* Each cell builds only the outputs that are read (design review, S4): zc_cfta_x1, _x2,
* _x3 differ from zc_cfta (all five, the lone-cell bench's cell) only in their output
* copies. X1's clamp is held off (Z1 stays on R to VIN).
* Design point: Gm1 = Gm2 = Gm3 = Gm, Gm*R = 1, C1 = 2*C2: Q = 0.707, exact all-pass,
* w0 = Gm/(sqrt(2)*C2). Sizes of R, C1, C2 and their reasons: below.
.subckt roubiq_core VDD VSS REF VIN PDI PDB CLAMP CLAMPB IB1 IB2 IB3 ILP IHP IBP1
+ IBP2 IBS IAP
*   VDD VSS REF IBIAS PD PDB CLAMP CLAMPB F Z ZC XP1 XP2 XP3 XN1 XN2
*   zc_cfta_x1: VDD VSS REF IBIAS PD PDB CLAMP CLAMPB F Z ZC XP1 XP2 XP3
X1 VDD VSS REF IB1 PDI PDB VSS VDD F1 Z1 IBP2 F3 IBS IAP zc_cfta_x1
*   zc_cfta_x2: VDD VSS REF IBIAS PD PDB CLAMP CLAMPB F Z ZC XP1 XN1
X2 VDD VSS REF IB2 PDI PDB CLAMP CLAMPB F2 Z2 IBP1 ILP F3 zc_cfta_x2
*   zc_cfta_x3: VDD VSS REF IBIAS PD PDB CLAMP CLAMPB F Z ZC XP1 XN1 XN2
X3 VDD VSS REF IB3 PDI PDB CLAMP CLAMPB F3 Z3 IHP F2 F1 IAP zc_cfta_x3
* R near 1/(alpha*Gm1) (Q = 1/(sqrt(2)*alpha*Gm*(R + R_src)) = 0.707, exact all-pass):
* res_high_po, 1 um wide like R_B and R_S so that Gm*R is a ratio of like resistors.
* L=64 (about 21.2 kOhm, plus the 100 Ohm source): alpha*Gm*(R + R_src) = 1.013 with the
* mismatch cells (Gm 46.5 uA/V, alpha 0.9995), so the all-pass is 1.3 % off and the
* LPOUT Q 0.705 at tt on the extracted core (signoff sim ac, tt).
XR VIN Z1 VSS sky130_fd_pr__res_high_po W=1 L=64 mult=1 m=1
* C2 and C1: 29.56 um unit MIMs (about 1.75 pF each), separate devices so that each
* draws its own mismatch; C1 = 2*C2 in units (6 and 3). Centring (finding R1) on the
* extracted core, LPOUT f0 from signoff sim ac with the free-numerator fit. With the
* first layout of these cells, 30.54 um units gave 0.7322 MHz at slow_hot and
* 1.3357 MHz at fast_cold (spread 1.824 against the window's 1.857) and 30.94 um
* 0.7073 and 1.2842 MHz. The layout with short tracks (less wiring on the mirror
* gates, so less loop lag) lowered f0 and the spread: 30.94 um gave 0.6488 and
* 1.1493 MHz (1.771); 27.82 um 0.7975 and 1.4317; 29.5 um 0.7120 and 1.2657; 29.4 um
* 0.7167 MHz at slow_hot, 0.9487 MHz at tt and 1.2746 MHz at fast_cold (margins 2.4
* and 2.0 %). With the follower inputs' spines left of the rows and CC 2.5 um (design
* notes, zc_cfta: F at 10 MHz) 29.4 um gave 0.7188 and 1.2936 MHz; 29.56 um, with MLD
* and MNIK 2.5/0.5 too, 0.7107 MHz at slow_hot, 0.9392 MHz at tt and 1.2796 MHz at
* fast_cold (margins 1.5 and 1.6 %; ac in the clean-clone sign-off runs of 2026-12-25,
* 09:59 and 11:13 UTC).
* The units are below the architecture's 30 um: the drawn core's own capacitance sets
* the size (design notes, The core drawn, item 14).
XC2A Z3 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC2B Z3 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC2C Z3 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC1A Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC1B Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC1C Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC1D Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC1E Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
XC1F Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=29.56 L=29.56 MF=1 m=1
.ends roubiq_core
