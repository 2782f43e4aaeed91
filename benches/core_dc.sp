ROUBIQ core: the drawn roubiq_core alone at its DC operating point
* The core (extracted once drawn) on cgm_bias, which feeds IB1..IB3 as in the macro
* (IB4 into a receiving diode, as in the cell bench). REF = VDD/2 behind 10 Ohm with
* 100 pF, VIN = REF through the 100 Ohm source, PD low, clamps off, every current
* output read by a 0 V source at REF. A transient of 30 us from the zero state (no
* operating-point shortcut: a failed op turns silently into a transient one) and the
* last 5 us averaged. Prints core_iq_ua (the core's own supply current, bias apart)
* and z1_mv, z2_mv, z3_mv (Z1..Z3 against REF).
.include ../build/netlist/cgm_bias.spice
.options reltol=1e-5
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vcl CLAMP 0 0
Vclb CLAMPB 0 {vdd}
Eref REFI 0 VDD 0 0.5
Rref REFI REF 10
Cref REF 0 100p
Vin VI REF 0
Rsrc VI VIN 100
Xbias VDDB 0 PD PDB IB1 IB2 IB3 IB4 BIAS_OK cgm_bias
XD4 IB4 IB4 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*     VDD VSS REF VIN PDI PDB CLAMP CLAMPB IB1 IB2 IB3 ILP IHP IBP1 IBP2 IBS IAP
Xdut VDD 0 REF VIN PD PDB CLAMP CLAMPB IB1 IB2 IB3 ILP IHP IBP1 IBP2 IBS IAP roubiq_core
Vlp ILP REF 0
Vhp IHP REF 0
Vbp1 IBP1 REF 0
Vbp2 IBP2 REF 0
Vbs IBS REF 0
Vap IAP REF 0
.control
tran 10n 30u
meas tran ivdd avg i(vdd) from=25u to=30u
meas tran z1 avg v(xdut.z1) from=25u to=30u
meas tran z2 avg v(xdut.z2) from=25u to=30u
meas tran z3 avg v(xdut.z3) from=25u to=30u
meas tran vref avg v(ref) from=25u to=30u
let core_iq_ua = -ivdd * 1e6
let z1_mv = (z1 - vref) * 1e3
let z2_mv = (z2 - vref) * 1e3
let z3_mv = (z3 - vref) * 1e3
echo "core_iq_ua = $&core_iq_ua"
echo "z1_mv = $&z1_mv"
echo "z2_mv = $&z2_mv"
echo "z3_mv = $&z3_mv"
.endc
.end
