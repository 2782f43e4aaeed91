ROUBIQ wake: PD release with a 40 mV DC input, bias start-up included, READY from the sequencer
* PD is high from the start (everything off, Z2 and Z3 clamped, LPOUT at REF) and falls
* at 1 us; the run ends 30 us later. The input source is REF + 40 mV throughout (100 Ohm to VIN). wake_seq
* (rtl/wake_seq.sv through Verilator and d_cosim) sees PD and a 10 MHz digital clock
* (d_osc: no analog edges to slow the solver); its power-on reset is high for the
* first 0.5 us. The post script (benches/wake_post.py) prints, from PD's release:
*   settle_us        last exit of v(LPOUT) - v(REF) from +-1 % of its reference step
*   ready_margin_us  READY's rise minus that settling time
*   bias_ok_us, clamp_us, ready_us: when BIAS_OK rises, CLAMP falls, READY rises
* Reference apart from the transient: the operating point with PD low (the macro on)
* gives the steady step. A macro that never settles (that step under 20 mV, or a late
* mean, 21 to 31 us, more than 2 % off it) prints as settle_us the time from the
* release to the end of the run, which fails the row; the log says that it is a bound
* (finding R8, architecture, Measuring). Tolerances fine enough
* for the 0.4 mV band (finding R9). ngspice's default Sparse solver: KLU, which halved
* the run, stopped at PD's release ('timestep too small', at vdd#branch) at every corner
* once the core was extracted (design notes, Benches). The sequencer's XSPICE devices
* make ngspice cut its time-step tolerance trtol from 7 to 1 for the whole circuit;
* 'set xtrtol=7' keeps the default of every other bench (a third of the run time; the
* figures move by under 1 ns, design notes, Closing the corners round).
.include fixture.spice
* rshunt: 1 pS from every node to ground (about 1 pA a node; the Z nodes' 50 MOhm move
* by 0.005 %), without which the reference operating point at slow_cold fails every
* stepping method and the transient fallback lands on the off state (design notes,
* Closing the corners round). noopiter: the operating point goes straight to gmin
* stepping, since the plain Newton start fails there anyway (same reference, 11 s in
* place of 24 s at slow_cold). chgtol is ngspice's default, 1e-14: the 1e-17 set before
* cost 17155 transient iterations at slow_cold against 10961, for figures 0.3 ns apart
* there and at most 1.4 ns apart over the five corners (design notes, Sign-off time).
.options rshunt=1e12 noopiter reltol=1e-5 vntol=1e-8 abstol=1e-12
Vdd VDD 0 {vdd}
Vpd PD 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vin VINS REF 40m
* The sequencer and its bench-side clock and power-on reset.
Vpor POR 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0)
Aclk 0 dclk seq_clk
.model seq_clk d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg] init_phase=83
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model seq d_cosim simulation="$ROOT/build/cosim/wake_seq_cosim.so"
Aseq_in [POR PD] [dpor dpd] seq_in
Aseq [dpor dpd dclk] [dready] seq
Aseq_out [dready] [READY] seq_out
.control
op
let ref_mv = (v(lpout) - v(ref)) * 1e3
echo "ref_step_mv = $&ref_mv"
* only what the figures need is kept (kit notes: save only the nodes needed)
save v(lpout) v(ref) v(ready) v(xdut.bias_ok) v(xdut.clamp) v(pd)
set xtrtol=7
tran 10n 31u 0 10n
let vout = v(lpout) - v(ref)
write wake.raw vout v(ready) v(xdut.bias_ok) v(xdut.clamp) v(pd)
.endc
.end
