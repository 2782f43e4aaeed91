ROUBIQ cell: a lone ZC-CFTA on the constant-gm bias, its terminal figures
* cgm_bias feeds the cell from IB1 (IB2..IB4 into receiving diodes). REF = VDD/2
* behind 10 Ohm with 100 pF,
* PD low, clamp off. Z is driven by a source at REF (Vz), every output is read by a
* 0 V source at REF, F is fed by a current source and held by the cell's own loop.
* Two AC runs, 1 kHz to 1 GHz:
*   1. Vz AC 1:  Gm of XP1..XP3 and XN1, XN2; the Z-node admittance (r_z, C_z)
*   2. If AC 1:  alpha (F to Z), gamma (F to ZC), the F input impedance
* Then the same Gm at VDD 1.62 and 1.98 V (finding R11), and R_B's value from a lone
* copy of it (the cgm_bias resistor, res_high_po W=1 L=RBL) for Gm*R_B (finding R3).
* The post script (benches/cell_post.py) prints, at the corner's VDD:
*   cell_gm_uas, cell_gmn_uas, cell_gm_spread_pct (largest output off the mean),
*   cell_alpha, cell_gamma, cell_gm_bw_mhz, cell_alpha_bw_mhz, cell_gm_ph_deg and
*   cell_alpha_ph_deg (phase lag at 0.96 MHz), cell_loop_excess_rad (two OTAs and two
*   followers of one filter loop at 0.96 MHz), cell_rf_ohm (1 kHz), cell_rf10_ohm
*   (10 MHz), cell_rz_mohm, cell_cz_pf, cell_gm_rb, cell_gm_vdd_pct.
* rbl: cgm_bias's R_B length (XRB); cell_post.py refuses a value that differs from it.
.param rbl=27.5
.options reltol=1e-6
Vdd VDD 0 {vdd}
* REF as the macro sees it (benches/fixture.spice): VDD/2 behind 10 Ohm, 100 pF
Eref REFS 0 VDD 0 0.5
Rref REFS REF 10
Cref REF 0 100p
Vpdb PDB 0 {vdd}
Xbias VDD 0 0 PDB IB1 IB2 IB3 IB4 BIAS_OK cgm_bias
XD2 IB2 IB2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 IB3 IB3 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 IB4 IB4 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   VDD VSS REF IBIAS PD PDB CLAMP CLAMPB F Z ZC XP1 XP2 XP3 XN1 XN2
XC VDD 0 REF IB1 0 PDB 0 PDB F Z ZC XP1 XP2 XP3 XN1 XN2 zc_cfta
Vz Z REF DC 0 AC 1
If 0 F DC 0 AC 0
Vzc ZC REF 0
Vxp1 XP1 REF 0
Vxp2 XP2 REF 0
Vxp3 XP3 REF 0
Vxn1 XN1 REF 0
Vxn2 XN2 REF 0
* R_B's lone copy, 1 V across it
Vrb RB 0 1
XRB RB 0 0 sky130_fd_pr__res_high_po W=1 L={rbl} mult=1 m=1
.control
op
let ivdd_ua = -i(vdd) * 1e6
echo "op_ivdd_ua = $&ivdd_ua"
if ivdd_ua < 20
  echo "ERROR: the cell and its bias draw $&ivdd_ua uA: they are off"
  quit 1
end
let rb_ohm = 1 / (-i(vrb))
echo "rb_ohm = $&rb_ohm"
ac dec 20 1k 1G
let gm1 = i(vxp1)
let gm2 = i(vxp2)
let gm3 = i(vxp3)
let gn1 = i(vxn1)
let gn2 = i(vxn2)
let yz = -i(vz)
write cell_gm.raw gm1 gm2 gm3 gn1 gn2 yz
alter vz acmag=0
alter if acmag=1
ac dec 20 1k 1G
let alpha = i(vz)
let gamma = i(vzc)
let zf = v(f)
write cell_alpha.raw alpha gamma zf
alter vz acmag=1
alter if acmag=0
alterparam vdd=1.62
reset
ac lin 1 1k 1k
let g162 = i(vxp1)
echo "gm_at_1v62 = $&g162"
alterparam vdd=1.98
reset
ac lin 1 1k 1k
let g198 = i(vxp1)
echo "gm_at_1v98 = $&g198"
.endc
.end
