* roubiq_core: the drawn block of ROUBIQ. Three ZC-CFTAs, R and the two MIM capacitors
* of the mixed-mode KHN biquad (Herencsar et al., Fig. 2), written out as in the
* architecture's "Signal flow":
*   VIN --R-- Z1;  F1 <- X3.XN1 (-BP);  F3 <- X1.XP1 (+Gm1*vZ1) and X2.XN1 (-LP)
*   Z3 --C2-- VSS: BP = Gm3*vZ3;  F2 <- X3.XP1 (+BP);  Z2 --C1-- VSS: LP = Gm2*vZ2
* Outputs (currents out of the pins, read at REF): ILP = X2.XP1 (to the output stage),
* IHP = X3.ZC, IBP1 = X2.ZC, IBP2 = X1.ZC, IBS = X1.XP2, IAP = X1.XP3 + X3.XN2.
* Each cell builds only the outputs that are read (design review S4): zc_cfta_x1, _x2, _x3
* differ from zc_cfta (all five, the lone-cell bench's cell) only in their output copies. X1's clamp is held off (Z1 stays on R to VIN).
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
* R near 1/(alpha*Gm1) (Q = 1/(sqrt(2)*alpha*Gm*R) = 0.707, exact all-pass): res_high_po,
* 1 um wide like R_B and R_S so that Gm*R is a ratio of like resistors. L=64 (about
* 21.2 kOhm; alpha*Gm*R = 0.993 against Gm = 46.87 uA/V and alpha 1.000 of the lone
* cell) puts the LPOUT Q at 0.711 at tt (signoff sim cell and ac, tt).
XR VIN Z1 VSS sky130_fd_pr__res_high_po W=1 L=64 mult=1 m=1
* C2 and C1: 30.54 um unit MIMs (about 1.9 pF each), separate devices so that each
* draws its own mismatch; C1 = 2*C2 in units (6 and 3). Centring (finding R1), LPOUT f0
* from signoff sim ac, free-numerator fit: with the second ZC-CFTA (loop excess phase
* 0.017 rad) and 30.73 um units, 0.7035 MHz at slow_hot and 1.2612 MHz at fast_cold, a
* spread of 1.793 against the window's 1.857. 30.54 um units (1.25 % less capacitance)
* put the geometric mean of the two at the window's centre: 0.7123 MHz at slow_hot,
* 0.9441 MHz at tt, 1.2771 MHz at fast_cold.
XC2A Z3 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC2B Z3 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC2C Z3 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC1A Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC1B Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC1C Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC1D Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC1E Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
XC1F Z2 VSS sky130_fd_pr__cap_mim_m3_1 W=30.54 L=30.54 MF=1 m=1
.ends roubiq_core
