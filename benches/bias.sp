ROUBIQ bias: start-up of the constant-gm bias after PD release and after supply ramps
* Three copies of cgm_bias, each with its own supply and four receiving diodes (the
* cells' nfet_01v8_lvt W=4 L=1 inputs), read through 0 V sources:
*   a: VDD on, PD high until 2 us, then released
*   b: PD low, VDD ramps from 0 at 1 us to its value at 2 us (1 us ramp)
*   c: PD low, VDD ramps from 0 at 1 us to its value at 101 us (100 us ramp)
* start_us, once per case: from PD's release (case a), or from VDD reaching 1.62 V
* (cases b and c, finding S9), to the last exit of IB1's current from +-1 % of its
* reference. Reference apart from the transient: the operating point with every
* supply on and PD low. A bias that never settles (a reference under 2 uA, or a late
* mean, last 10 us, more than 2 % off the reference) prints as start_us the time from
* the event to the end of the run, which fails the row, and the log says that it is a
* bound (architecture, Measuring). Also per case, startup_final_pa: the start-up's
* injection once on (drain currents of the injector switches MN12S and MN7S, late
* mean), against finding R7's bound of 0.1 % of the reference. The device names are
* the schematic's; cgm_bias is not drawn. Post script: benches/bias_post.py.
.options reltol=1e-5 abstol=1e-13
.subckt bias_load VDD PD PDB
Xb VDD 0 PD PDB IB1 IB2 IB3 IB4 BIAS_OK cgm_bias
Vr1 IB1 D1 0
Vr2 IB2 D2 0
Vr3 IB3 D3 0
Vr4 IB4 D4 0
XD1 D1 D1 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 D2 D2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 D3 D3 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 D4 D4 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_load
Vdda VDDA 0 {vdd}
Vpda PDA 0 DC 0 PWL(0 {vdd} 2u {vdd} 2.001u 0)
Epdba PDBA 0 VDDA PDA 1
Xa VDDA PDA PDBA bias_load
Vddb VDDB 0 DC {vdd} PWL(0 0 1u 0 2u {vdd})
Vpdb PDB_ 0 0
Xb VDDB PDB_ VDDB bias_load
Vddc VDDC 0 DC {vdd} PWL(0 0 1u 0 101u {vdd})
Vpdc PDC 0 0
Xc VDDC PDC VDDC bias_load
.control
op
let iref_ua = i(v.xa.vr1) * 1e6
echo "ref_bias_ua = $&iref_ua"
save v.xa.vr1#branch v.xb.vr1#branch v.xc.vr1#branch v(vddb) v(vddc)
save @m.xa.xb.xmn12s.msky130_fd_pr__nfet_01v8[id] @m.xa.xb.xmn7s.msky130_fd_pr__nfet_01v8[id]
save @m.xb.xb.xmn12s.msky130_fd_pr__nfet_01v8[id] @m.xb.xb.xmn7s.msky130_fd_pr__nfet_01v8[id]
save @m.xc.xb.xmn12s.msky130_fd_pr__nfet_01v8[id] @m.xc.xb.xmn7s.msky130_fd_pr__nfet_01v8[id]
tran 5n 131u 0 5n
let ia = i(v.xa.vr1)
let ib = i(v.xb.vr1)
let ic = i(v.xc.vr1)
let sa = abs(@m.xa.xb.xmn12s.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xa.xb.xmn7s.msky130_fd_pr__nfet_01v8[id])
let sb = abs(@m.xb.xb.xmn12s.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xb.xb.xmn7s.msky130_fd_pr__nfet_01v8[id])
let sc = abs(@m.xc.xb.xmn12s.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xc.xb.xmn7s.msky130_fd_pr__nfet_01v8[id])
write bias.raw ia ib ic sa sb sc v(vddb) v(vddc)
.endc
.end
