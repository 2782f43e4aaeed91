ROUBIQ model t_on: PD's release to CLAMP's fall, cgm_bias with pd_logic alone
* A block bench of the model bench (benches/model.py): the wake-up delay t_on of the
* Verilog-A model, from the power-down logic and the bias that it gates, as the macro
* joins them (spice/roubiq.spice): pd_logic buffers PD into PDI and PDB for cgm_bias
* and makes CLAMP from PD and the bias's BIAS_OK, delayed. IB1..IB4 go into receiving
* diodes (the cells' and the output stage's nfet_01v8_lvt W=4 L=1 inputs, as in the
* bias bench). PD is high from the start (the operating point is the macro off) and
* falls at 1 us in 1 ns, as in the wake bench; the run ends 7 us later. The model
* bench takes t_on as the time from the start of PD's fall to CLAMP's fall through
* VDD/2, as the wake bench takes clamp_us.
Vdd VDD 0 {vdd}
Vpd PD 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Xpd VDD 0 PD BIAS_OK PDI PDB CLAMP CLAMPB pd_logic
Xbias VDD 0 PDI PDB IB1 IB2 IB3 IB4 BIAS_OK cgm_bias
XD1 IB1 IB1 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 IB2 IB2 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 IB3 IB3 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 IB4 IB4 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
save v(pd) v(clamp) v(bias_ok)
tran 5n 8u 0 5n
write model_ton.raw v(pd) v(clamp) v(bias_ok)
.endc
.end
