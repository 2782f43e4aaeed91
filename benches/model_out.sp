ROUBIQ model out: the output stage's transresistance, out_stage alone on its bias
* A block bench of the model bench (benches/model.py): out_stage on cgm_bias's IB4 as
* the macro feeds it (spice/roubiq.spice), IB1..IB3 into receiving diodes (the cells'
* nfet_01v8_lvt W=4 L=1 inputs, as in the cell bench), PD low and CLAMP low (the
* stage's PD is the macro's CLAMP, its PDB CLAMPB), REF as in benches/fixture.spice
* (VDD/2 behind 10 Ohm with 100 pF), the 2 pF sample capacitor on LPOUT. IN is fed by
* a current source (DC 0, AC 1 into IN), as the core's X2.XP1 output, a current out of
* its pin, feeds it. Written to model_out.raw at 1 kHz: rt = (v(LPOUT) - v(REF)) over
* that current (Ohm). The operating point must show the stage and its bias on (VDD
* current above 20 uA), else the run ends with an error.
Vdd VDD 0 {vdd}
Eref REFS 0 VDD 0 0.5
Rref REFS REF 10
Cref REF 0 100p
Vpdb PDB 0 {vdd}
Xbias VDD 0 0 PDB IB1 IB2 IB3 IB4 BIAS_OK cgm_bias
XD1 IB1 IB1 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 IB2 IB2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 IB3 IB3 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*    VDD VSS REF IBIAS PD PDB IN LPOUT
Xout VDD 0 REF IB4 0 VDD IN LPOUT out_stage
Iin 0 IN DC 0 AC 1
Csample LPOUT 0 2p
.options keepopinfo
.control
ac lin 1 1k 1k
setplot op1
let ivdd_ua = -i(vdd) * 1e6
echo "out_ivdd_ua = $&ivdd_ua"
if ivdd_ua < 20
  echo "ERROR: the output stage and its bias draw $&ivdd_ua uA: they are off"
  quit 1
end
setplot ac1
let rt = v(lpout) - v(ref)
write model_out.raw rt
.endc
.end
