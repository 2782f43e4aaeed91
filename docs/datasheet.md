# ROUBIQ: 1 MHz anti-alias biquad for SKY130

ROUBIQ is a continuous-time, power-gated second-order low-pass filter (f0 0.94 MHz, Q
0.70 at typical) for the ADC front end of a SKY130 microcontroller. It is the
mixed-mode Kerwin-Huelsman-Newcomb biquad of three Z-copy current follower
transconductance amplifiers (ZC-CFTAs), one res_high_po resistor and two grounded MIM
capacitors, with its own constant-gm bias, a gain-of-10 output stage that gives a
0 dB voltage output, and one power-down pin. It takes a voltage input and gives, at
once, the low-pass output as a voltage (LPOUT) and the high-pass, two band-pass,
band-stop and all-pass outputs as currents. It is untrimmed: every figure below is
without trim. A SystemVerilog sequencer (wake_seq) for the microcontroller's logic
raises READY 100 cycles of a 10 MHz clock after power-down is released, which is
after LPOUT has settled at every corner simulated.

Views: transistor netlists (xschem leaf cells, SPICE levels above them); the filter
core (the three ZC-CFTAs, R, C1, C2) drawn in Magic and extracted, which is what every
figure of the macro simulates; the bias, the output stage and pd_logic as schematics
with estimated wire loads, not yet drawn; a Verilog-A model of the LP path
(model/roubiq.va); wake_seq's RTL with its OpenROAD flow on sky130hd. Every figure in
this datasheet is simulated; none is measured on silicon.

## Block diagram

```
 PD ──► pd_logic ──PDI, PDB──► cgm_bias ──IB1..IB3──► roubiq_core ──ILP──► out_stage ──► LPOUT
          ▲  │                    │  └──────IB4──────────────────────────────────► out_stage
          │  └──CLAMP, CLAMPB──► roubiq_core (Z2, Z3 to REF) and out_stage (off)
          └─────BIAS_OK───────────┘
 VIN ──R──► roubiq_core: X1, X2, X3 (ZC-CFTA), C1, C2 ──► IHP, IBP1, IBP2, IBS, IAP
 clk, por, PD ──► wake_seq (in the microcontroller's logic) ──► READY
```

Filter core, after "Novel mixed-mode KHN-equivalent filter using Z-copy CFTAs and
grounded capacitors" (Herencsar, Koton, Vrba, Lahiri), its Fig. 2 and equations (2a-f)
and (6a-c): VIN drives Z1 through R; X1's OTA (Gm1) and X2's inverted LP output sum at
X3's follower input F3 (the HP current); X3 integrates it on C2 (Z3) into BP, and X2
integrates BP on C1 (Z2) into LP. With D(s) = s^2 + s*Gm1*Gm3/(G*C2) + Gm2*Gm3/(C1*C2)
and G = 1/(R + R_src): HP = s^2*Gm1*VIN/D, BP = s*Gm1*Gm3*VIN/(C2*D), LP current
= Gm1*Gm2*Gm3*VIN/(C1*C2*D), BS = HP + LP and AP = HP + LP - BP. Q is set by Gm1*R,
f0 by Gm2, Gm3, C1 and C2, and every Gm by the constant-gm bias as a multiple of 1/R_B,
so f0 tracks one R_B*C product and Q a resistor ratio.

## Pins

| pin | direction | what it is |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VIN | input | signal input, referred to REF. It drives the core's R (res_high_po, about 21.2 kOhm at tt) into the node Z1, which the filter holds near REF: the input resistance is about R, with the corner's res spread; the source's resistance adds to R (100 Ohm assumed: Q 0.47 % lower than from an ideal source). DC level: REF; only REF plus 40 mV is characterised for linearity |
| REF | input | mid-rail reference, VDD/2, from a buffer (simulated as VDD/2 behind 10 Ohm with 100 pF to VSS). Every output is referred to it: R_L and the five current outputs return their currents into it (a few uA each); it must stay at VDD/2 in power-down too, where LPOUT rests on it through R_L |
| PD | input | power-down, high = off; a CMOS input of pd_logic on VDD (inverter input, gate load only). Drive it to a rail; it has no pull-up or pull-down, so do not leave it open |
| LPOUT | output | low-pass voltage output, about 0 dB from VIN, across the internal load R_L to REF (res_high_po W=2 L=12, 2.15 kOhm at tt with the corner's res spread: LPOUT's output resistance). Its pole with the 2 pF sample capacitor lies near 37 MHz; settling after a switched sampler's kick-back is not simulated |
| IHP | output | high-pass current, X3's ZC copy, out of the pin into a node held at REF |
| IBP1 | output | band-pass current (+BP), X2's ZC copy, as IHP |
| IBP2 | output | band-pass current (-BP), X1's ZC copy, as IHP |
| IBS | output | band-stop current, X1's second OTA output, as IHP |
| IAP | output | all-pass current, X1's third OTA output with X3's second inverting output, as IHP |

Current outputs need a receiver that holds the pin at REF (simulated with 0 V sources
at REF); each output's signal current is Gm times the input at most in its passband
(Gm 46.6 uA/V at tt: 1.9 uA for 40 mV). Only a receiver at REF is characterised: no
compliance range or output resistance is given. An unused current output may be tied
to REF.

wake_seq (SystemVerilog, rtl/wake_seq.sv): inputs clk (10 MHz), por (the
microcontroller's power-on reset), pd (the same PD as the macro's pin); output ready.
READY rises 100 clock cycles after the two-flop synchroniser has seen both por and pd
low (10.1 to 10.3 us after the later release with a 10 MHz clock) and falls at once
when either is high. It is a timer, not a monitor of LPOUT: its 100 cycles cover the
macro's settling at every corner simulated (wake_settle 1.8 to 3.8 us), so a slower
clock only lengthens the wait. Requirement: clk must run while por is high, so that
the first clock edge clears the flops (in simulation with every flop unknown, a clock
that starts only after por has fallen leaves READY unknown; the silicon's clear acts on
the level). Its timing was closed with the kit's slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd, the corners the kit provides, with a
5 % derate and the flow's nominal RC; 125 C and 1.98 V are outside those libraries.

## Operating conditions

| quantity | range | notes |
|---|---|---|
| VDD | 1.62 to 1.98 V | |
| temperature | -40 to 125 C | |
| process | SKY130 tt, ss, ff with res and cap at their corners | five corners, table below |
| input | REF plus up to 40 mV peak | the THD limit's input; larger inputs compress (THD against amplitude below, from the model only) |
| LPOUT load | 2 pF to VSS | the output pole of R_L with it lies near 37 MHz |
| REF source | VDD/2, 10 Ohm or less, 100 pF decoupling | |
| VIN source | 100 Ohm | adds to R |
| clk (wake_seq) | 10 MHz, running while por is high | |

The five corners, each a process, supply and temperature at once (the slow corners take
res and cap high, the fast corners low):

| corner | process | VDD | T | res, cap | why |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal | typical; current and mismatch rows |
| slow_cold | ss | 1.62 V | -40 C | high | least headroom |
| fast_hot | ff | 1.98 V | 125 C | low | most leakage, lowest thresholds |
| slow_hot | ss | 1.62 V | 125 C | high | largest R*C: lowest f0 |
| fast_cold | ff | 1.98 V | -40 C | low | smallest R*C: highest f0 |

Not characterised: absolute maximum ratings, ESD, supply rejection (PSRR) at signal
frequencies (only the Gm's DC change from 1.62 to 1.98 V is checked, row gm_vdd), and
LPOUT's settling after a supply ramp with PD held low (only the bias's start is
simulated for a ramp, row bias_startup).

## Supply current

The specification binds the active and the power-down current at tt only (results
below: 428.9 uA and 0.0069 uA). At the other corners, from `signoff sim
signoff/roubiq.toml supply --corner C` on the same design (2026-12-25, 14:22 to 14:26
UTC, not part of the sign-off run):

| corner | active (uA) | power-down (uA) |
|---|---|---|
| slow_cold | 282.4 | 0.0017 |
| fast_hot | 681.4 | 2.57 |
| slow_hot | 445.1 | 0.079 |
| fast_cold | 437.7 | 0.0034 |

The currents follow the constant-gm bias (1/R_B with the resistor corner) and the
temperature; at fast_hot the active current is over the 500 uA that binds at tt, and
the power-down current is the leakage of the switched-off devices.

## Power-down and wake-up

PD high: every bias branch is cut, Z2 and Z3 are clamped to REF, the output stage is
off and LPOUT rests at REF through R_L. PD low: the bias's start-up kicks it from its
zero state (also after a supply ramp with PD held low), BIAS_OK rises, CLAMP falls
0.25 to 0.9 us later (pd_logic's delay with the corner: bench wake of the sign-off run
below, 0.25 us at fast_cold, 0.90 us at slow_hot) and releases the filter and the
output stage, LPOUT glitches for a moment while the output stage starts, and the
filter settles from its clamped zero state. The specification's limit is LPOUT within
1 % of its step 10 us after the release at every corner, bias start-up included; READY
rises after that. Use READY (or wait 10.3 us) before converting.

<!-- results table: begin -->
<!-- made by python3 docs/datasheet.py from the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC; do not edit by hand -->

## Results

From the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC. Every figure is simulated: the filter core from its extraction
(capacitance only), the bias, the output stage and pd_logic from their schematics with
estimated wire loads, which is why signoff's status reads "on the schematic"; model_f0
compares the Verilog-A model with that same macro. min and max are over the five
corners (the corner in brackets) or over the mismatch samples; typ is tt. "met" means
met at each of the five corners and, for a mismatch row, in every one of its 50 samples
at tt; mismatch at the other corners is not in the table (see Known limitations).

### The specification

| row | what | limit | min | typ (tt) | max | over | from | status |
|---|---|---|---|---|---|---|---|---|
| lp_f0 | LP natural frequency fitted to the AC response at LPOUT, on the extracted core | 0.7 to 1.3 MHz | 0.71073 (slow_hot) | 0.93916 | 1.2795 (fast_cold) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_f0_stretch | LP natural frequency, stretch window | 0.85 to 1.15 MHz | 0.71073 (slow_hot) | 0.93916 | 1.2795 (fast_cold) | five corners | extracted core; bias, output stage, pd_logic from schematics | missed on the schematic (stretch) |
| lp_q | LP quality factor fitted to the AC response at LPOUT | 0.6 to 0.81 | 0.68692 (fast_hot) | 0.70341 | 0.71277 (slow_cold) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_q_mismatch | LP quality factor over the mismatch run at typical; every sample holds | 0.6 to 0.81 | 0.66564 |  | 0.75182 | 50 mismatch samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_thd | LPOUT THD for a 100 kHz, 40 mV peak input, from a coherent FFT | at most -40 dBc | -59.17 (tt) | -59.17 | -52.69 (slow_cold) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_thd_stretch | LPOUT THD, stretch limit | at most -46 dBc | -59.17 (tt) | -59.17 | -52.69 (slow_cold) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic (stretch) |
| i_active | VDD current while filtering, averaged over a transient | at most 500 uA |  | 428.86 |  | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| i_pd | VDD current with PD high, averaged over a transient | at most 1 uA |  | 0.0069353 |  | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| wake_settle | PD release to LPOUT within 1 % of its step with a 40 mV DC input, bias start-up included | at most 10 us | 1.8412 (fast_cold) | 2.5473 | 3.7807 (slow_hot) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| ready_after_settle | time of READY's rise minus the settling time of wake_settle | at least 0 us | 6.3477 (slow_hot) | 7.5812 | 8.2873 (fast_cold) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| bias_startup | PD release (from the release) and supply ramp (from VDD reaching 1.62 V) to the bias current within 1 % of its final value; a bias that never settles prints the time to the end of the run, which fails | at most 10 us | 0 (tt) | 1.2252 / 1.1139 / 0 | 1.7814 (slow_hot) | five corners, 3 cases each | schematic (cgm_bias and pd_logic) | met on the schematic |
| cf_stability | least phase margin of the three current-follower loops, in the full circuit | at least 45 deg | 62.849 (fast_hot) | 63.309 | 68.339 (slow_cold) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| analytic_f0 | largest \|f0 error\| of the LP, BP, HP, BS and AP responses against equations (6a-c), gm and current gains from a lone ZC-CFTA bench | at most 5 % | 2.9075 (fast_cold) | 4.4454 | 4.5028 (slow_hot) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| analytic_q | largest \|Q error\| of the LP, BP, HP, BS and AP responses against equations (6a-c), gm and current gains from a lone ZC-CFTA bench | at most 5 % | 2.8495 (fast_cold) | 3.0212 | 3.6197 (slow_hot) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| model_f0 | \|f0 error\| of the Verilog-A model, with this corner's parameters, against the transistors | at most 5 % | 2.8441 (fast_cold) | 4.6521 | 4.7123 (slow_hot) | five corners | model against the extracted core | met on the schematic |

bias_startup has three cases at each corner: PD's release, and supply ramps of 1 us
and 100 us with PD held low, counted from VDD reaching 1.62 V; the 100 us ramp reads 0
because the bias has settled before VDD reaches 1.62 V.

analytic_f0 and analytic_q: C1 and C2 in (6a, 6b) are the MIMs plus the lone cell's
C_z.

### Further checks of the design

Checks beyond the specification: the budgets that its limits were split into
(mismatch, headroom, the cells' excess phase and supply sensitivity), the sequencer's
logic and layout flow, and that the models simulated make the resistors' noise.

| row | what | limit | min | typ (tt) | max | over | from | status |
|---|---|---|---|---|---|---|---|---|
| lp_f0_tt | LP f0 at typical, first cut | 0.7 to 1.3 MHz |  | 0.93916 |  | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| seq_bench | failed checks of wake_seq's own bench over 8 random power-up states | at most 0 |  | 0 |  | one run, at no corner | RTL (Verilator) | met |
| seq_model | failed checks of wake_seq around the Verilog-A model: READY only after the model's LPOUT has settled, PD released at random clock phases | at most 0 |  | 0 |  | one run, at no corner | RTL (Verilator) with the model | met |
| seq_reset | failed checks of wake_seq's reset test under Icarus (flops at x) over 10 power-up orders of por, pd and clk (its eleventh, a listed miss, apart) | at most 0 |  | 0 |  | one run, at no corner | RTL (Icarus Verilog) | met |
| flow_drc | wake_seq's routed design: the detailed router's DRC violations plus the platform's KLayout DRC items on its GDS | at most 0 |  | 0 |  | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_setup_slow | wake_seq's worst setup slack, routed, OpenSTA at the slow Liberty (ss 100 C 1.60 V), 10 MHz clock, 5 % derate | at least 0 ns |  | 8.3054 |  | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_hold_slow | wake_seq's worst hold slack, routed, OpenSTA at the slow Liberty (ss 100 C 1.60 V), 5 % derate | at least 0 ns |  | 0.6716 |  | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_setup_fast | wake_seq's worst setup slack, routed, OpenSTA at the fast Liberty (ff -40 C 1.95 V), 10 MHz clock, 5 % derate | at least 0 ns |  | 9.3802 |  | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_hold_fast | wake_seq's worst hold slack, routed, OpenSTA at the fast Liberty (ff -40 C 1.95 V), 5 % derate | at least 0 ns |  | 0.2166 |  | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_cells | cells of wake_seq's routed netlist, fill and tap cells left out (reported; at least one: the flow built the design) | at least 1 |  | 46 |  | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| res_noise_min | least ratio, over the res_high_po sizes of the simulated netlist, of a lone copy's noise density to 4kTR: the models simulated make the resistors' thermal noise (kit notes), under the noise bench's figures | at least 0.9 | 1 (tt) | 1 | 1 (tt) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| res_noise_max | greatest ratio, over the res_high_po sizes of the simulated netlist, of a lone copy's noise density to 4kTR | at most 1.1 | 1 (tt) | 1 | 1 (tt) | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| loop_excess | excess phase at 0.96 MHz of one filter loop (two OTAs and two followers) from the lone ZC-CFTA bench; second review, case 2 | at most 0.02 rad | -0.00685 (slow_hot) | 0.00792 | 0.01758 (fast_cold) | five corners | schematic (lone zc_cfta on cgm_bias) | met on the schematic |
| gm_vdd | change of the lone ZC-CFTA's Gm from VDD 1.62 V to 1.98 V (finding R11) | -0.2 to 0.2 % |  | 0.1118 |  | tt | schematic (lone zc_cfta on cgm_bias) | met on the schematic |
| z1_offset | sigma of Z1's DC offset from REF (X1's OTA input) over the mismatch run | at most 20 mV |  | sigma 10.088 |  | 50 mismatch samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| z2_offset | sigma of Z2's DC offset from REF (X2's OTA input) over the mismatch run | at most 20 mV |  | sigma 12.801 |  | 50 mismatch samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| z3_offset | sigma of Z3's DC offset from REF (X3's OTA input) over the mismatch run | at most 20 mV |  | sigma 10.364 |  | 50 mismatch samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| out_class_a | output stage: the lesser input-side current less the 40 mV input's signal current, every mismatch sample | at least 0 uA | 1.3321 |  | 3.1692 | 50 mismatch samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| op_headroom | least Vds - Vdsat of the macro's current sources, cascodes and amplifying devices at its operating point (findings R5) | at least 90 mV | 91.61 (slow_hot) |  | 99.8 (slow_cold) | slow_cold, slow_hot | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| floating_gates | MOSFET gates of the macro that reach no drain, source, resistor or driven pin (finding R6) | at most 0 |  | 0 |  | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |

### Other figures of the same run

- Passband gain, LPOUT over VIN (bench ac, the fit's gain at DC): tt -0.34 dB, slow_cold -0.42 dB, fast_hot -0.28 dB, slow_hot -0.27 dB, fast_cold -0.31 dB; over the 50 mismatch samples
  at tt -0.82 to 0.34 dB.
- LPOUT's DC offset from REF with VIN at REF (bench ac): tt -1.5 mV, slow_cold -9.8 mV, fast_hot 7.4 mV, slow_hot -3.6 mV, fast_cold 1.7 mV; over the 50 mismatch samples
  at tt -38.1 to 35.4 mV (sigma 15.5 mV).
- f0 and Q over the 50 mismatch samples at tt: 0.9153 to 0.9798 MHz,
  0.6656 to 0.7518.
- Wake at its slowest corner, slow_hot (bench wake; times from PD's release): BIAS_OK
  rises at 1.48 us, CLAMP falls at 2.38 us, LPOUT settles within 1 % at
  3.78 us to 34.94 mV above REF (the 40 mV input's response with the output's
  offset) and READY rises at 10.13 us. Between the release and READY, LPOUT stays
  between -63.7 and 35.8 mV from REF: the low end is a glitch at
  CLAMP's fall, while the output stage starts (the wake figure's right panel).
- Noise (bench noise, .noise with PD low, VIN at REF behind 100 Ohm): at tt LPOUT
  411 nV/sqrt(Hz) at 100 kHz and 370 uV
  rms from 1 kHz to 1 MHz (804 uV rms from 1 kHz to 100 MHz: a sampling ADC
  folds the noise of its whole input bandwidth into its band); input-referred 427
  nV/sqrt(Hz) and 413 uV rms (1 kHz to 1 MHz). Over the five
  corners LPOUT 323 to 428 uV rms and input-referred
  343 to 521 uV rms (1 kHz to 1 MHz). The 40 mV test tone (28.3 mV
  rms) stands 36.7 dB over the input-referred noise at tt.
- LP stopband against its 1 kHz gain (bench ac): at tt -13.0 dB at 2 MHz, -27.4 dB at 5 MHz, -36.1 dB at 10 MHz, -42.8 dB at 20 MHz, -48.1 dB at 50 MHz; the least attenuation
  of the five corners -8.4 dB at 2 MHz, -22.9 dB at 5 MHz, -32.8 dB at 10 MHz, -40.1 dB at 20 MHz, -48.1 dB at 50 MHz. Above about 10 MHz the response leaves the second-order
  slope (the cells' own poles and zeros): it dips near 35 MHz and rises again near
  50 MHz (LP response below).

## Curves

![lp_response](img/lp_response.png)

*Transistors, the core from its extraction: LP response, LPOUT - REF over the input source (AC 1 behind 100 Ohm), at the five corners (bench ac). Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![outputs_tt](img/outputs_tt.png)

*Transistors, the core from its extraction: the five outputs at tt (bench analytic). Left: LP at LPOUT in V/V. Right: HP (IHP), BP (IBP1), BS (IBS) and AP (IAP) as currents out of their pins into REF, divided by Gm1 (read as the BS current at 1 kHz, where BS = LP = Gm1*VIN), in dB; IBP2 is -IBP1 and is not drawn. Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![mismatch_tt](img/mismatch_tt.png)

*Transistors, the core from its extraction: LP f0, Q and LPOUT's DC offset from REF (mV) over the 50 mismatch samples at tt (bench ac; red lines: the limits of lp_f0 and lp_q); mean and sigma in the unit of each axis. Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![thd_amplitude](img/thd_amplitude.png)

*Left: THD of LPOUT against the input amplitude at 100 kHz from the Verilog-A model at tt (the tt row of model/roubiq_params.csv, made by make records, not by the sign-off run), and as squares the transistors' THD at 40 mV at each corner (bench thd of the sign-off run); red line the -40 dBc limit, orange the -46 dBc stretch. The model holds only OTA1's third-order term, so it reads 7 dB under the transistors at tt, whose output stage adds a second harmonic; no transistor THD above 40 mV was run. Right: the model's LPOUT spectrum for 40 mV peak, 64 periods (make records). Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![spectrum_tt](img/spectrum_tt.png)

*Transistors, the core from its extraction: LPOUT spectrum for 40 mV peak at 100 kHz at tt (bench thd: 4 periods, 2048 samples, no window; the bins between the harmonics lie under -140 dBc). Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![wake](img/wake.png)

*Transistors, the core from its extraction: wake-up at the slowest corner, slow_hot (bench wake). PD falls at 1 us on the time axis. Top left: PD, BIAS_OK, CLAMP, READY, each scaled to its own swing; bottom left: LPOUT - REF in mV, 40 mV DC input; right: LPOUT - REF in mV around CLAMP's fall. Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![noise_tt](img/noise_tt.png)

*Transistors, the core from its extraction: output and input-referred noise density at tt, PD low, input at REF behind 100 Ohm (bench noise, ngspice .noise), and the output's rms from 1 kHz up to each frequency. Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*
<!-- results table: end -->

## Layout

![the drawn core](img/layout_core.png)

*The drawn filter core (the three ZC-CFTAs, R, C1 and C2; 192 x 1097 um, 0.21 mm^2)
from layout/roubiq_core.tcl, `make layout` of this revision, picture by
`$PYTHON_EXE docs/layout_png.py` (make datasheet). The MIM array of C1 and C2 with its
ring of dummies is at the bottom; each cell's rows above it, each OTA pair
common-centroid in its own isolated p-wells. Only the core is drawn: the bias, the
output stage and pd_logic have no layout yet, so the macro has no outline, pin
placement or abstract view, and its area is not known; the core's DRC, LVS and
extraction pass in the sign-off run below (signoff/roubiq_core.toml).*

## Schematics

The leaf cells are xschem schematics in cells/, each device with the reason for its
size beside it; the levels above them (spice/roubiq_core.spice, spice/roubiq.spice) are
SPICE. Each picture below is made by `make sheets` from the sheet of this revision
(xschem's SVG export and rsvg-convert; ImageMagick for the zc_cfta sheets); open the
.sch in xschem to read the texts at full size.

![zc_cfta](img/sch_zc_cfta.png)

*zc_cfta, the ZC-CFTA with all five outputs (the lone-cell bench's cell): current
follower F to Z and ZC, degenerated OTA with its output copies, bias lines and the VBP
wake booster (make sheets, cells/zc_cfta.sch).*

![zc_cfta_x1](img/sch_zc_cfta_x1.png)

*zc_cfta_x1 (X1 of the core: ZC, XP1 to XP3), the same drawing with the unread copies
left out (make sheets, cells/zc_cfta_x1.sch).*

![zc_cfta_x2](img/sch_zc_cfta_x2.png)

*zc_cfta_x2 (X2: ZC, XP1, XN1) (make sheets, cells/zc_cfta_x2.sch).*

![zc_cfta_x3](img/sch_zc_cfta_x3.png)

*zc_cfta_x3 (X3: ZC, XP1, XN1, XN2) (make sheets, cells/zc_cfta_x3.sch).*

![cgm_bias](img/sch_cgm_bias.png)

*cgm_bias: the constant-gm core with its cascoded PMOS mirror, the VCN and VCP
generators and the outputs IB1..IB4 (top); the start-up and the BIAS_OK comparator
(bottom).*

![out_stage](img/sch_out_stage.png)

*out_stage: IN, the class-AB input, the P and N mirror paths into LPOUT and R_L (top);
the bias generator, the replica stacks and the power-down switches (bottom).*

![pd_logic](img/sch_pd_logic.png)

*pd_logic: the PD buffers (top) and CLAMP, BIAS_OK's rise delayed and gated with PDB
(bottom).*

## The model

model/roubiq.va is a Verilog-A model of the LP path (ports vin, ref, pd, lpout) for
system simulation, compiled with OpenVAF (`make model`, build/model/roubiq.osdi). It is
continuous-time only (ddt and internal nodes): OTA1's compression as vs*tanh(u/vs)
with a3 = -1/(3*vs^2) on u = V(vin) - V(ref), the biquad w0^2/(s^2 + s*w0/q + w0^2),
and the gain into LPOUT from an ideal source referred to REF. PD high holds LPOUT at
REF; after PD falls the filter starts from zero t_on later (PD's release to CLAMP's
fall). Its parameters come from block benches at each corner, never from a fit to the
macro: f0 and q from the lone ZC-CFTA's Gm and alpha with the core's R, and C1 and C2
the MIMs plus the lone cell's Z-node capacitance C_z (cell bench), by the paper's
equations (6a, 6b) with R plus the 100 Ohm source; the gain from the output stage's own
bench, a3 from the OTA's DC transfer, t_on from a bench of the bias and
pd_logic. The five corners' parameters are in model/roubiq_params.csv (first line: the
command that wrote it). In ngspice:

    * .spiceinit: osdi build/model/roubiq.osdi
    N1 VIN REF PD LPOUT roubiq_tt
    .model roubiq_tt roubiq f0=982850 q=0.7151 gain=0.96817 a3=-1.2178 t_on=1.4746e-06

The model's f0 lies 2.8 to 4.7 % above the transistors' LPOUT f0 over the five corners
(row model_f0, at most 5 %, results below) and its Q 1.2 to 3.1 % above theirs (the
model bench of the sign-off run below): the cells' excess phase, which equations (6a, 6b) do
not hold, lowers the transistors' f0. Its THD is 4.9 to 18.1 dB under the transistors'
at 40 mV over the five corners (the model bench's model_thd_dbc against bench thd,
both of the sign-off run below): it holds OTA1's third-order term only, not the output
stage's second harmonic. Use it for timing and the linear response at system level,
with this bias in f0; use the transistor figures for linearity. It models the LP path
only, not the current outputs.

## Known limitations

Figures that a user should plan around. Those of the sign-off run are in the results
above; the others name their run. The unmet budgets and cases of the design are listed
with their figures in signoff/pending of the sources.

- f0 spreads 0.71 to 1.28 MHz over the five corners (results): it meets the 0.70 to
  1.30 MHz limit with margins of about 1.5 % at slow_hot and fast_cold, not the 0.85 to
  1.15 MHz stretch window, which needs a start-up trim against the bench clock that is
  not built. Over mismatch at those two corners a design review's run with another
  seed (design review of the corners round, finding Y5: 100 samples each, `signoff sim
  ... ac --seed`) found 25 of 200 samples outside 0.70 to 1.30 MHz (0.6885 and
  1.3306 MHz at the extremes); the project has not repeated that run.
- THD over mismatch at slow_cold: the same review's run found 4 of 40 samples above
  -40 dBc (worst -34.7 dBc, second harmonic), in samples where the output stage's
  class-A margin is negative; the project's own run of 50 samples at slow_cold puts
  that margin under 0 in 21 of 50 (least -0.61 uA; `signoff sim ... ac --corner
  slow_cold`, 2026-12-25 10:44 UTC). The five nominal corners and the 50 samples at tt
  meet the limit.
- The bias currents spread by sigma 5.7 % over 50 mismatch samples at tt (design notes,
  cgm_bias for mismatch; the design's budget is 2 %): they move the supply current and,
  through Gm, f0.
- The current followers' class-A bias is 7.3 uA at slow_cold against a design budget
  of 10 uA (the lone-cell bench at five corners); the 2 uA signal keeps 3.6 times its
  peak there.
- The follower inputs lose 1.1 to 3.7 % of their current at 10 MHz to the capacitance
  that drives them (design budget 0.5 %; design notes, zc_cfta: F at 10 MHz); at 1 MHz
  the loss is under 0.1 %.
- The output stage's input impedance (0.64 to 1.46 kOhm at 1 MHz) and its input pole
  (57 to 80 MHz) miss the design's budgets of 0.45 kOhm and 100 MHz (design notes,
  out_stage: input impedance); no limit of the specification binds them.
- The bias's low-voltage cascode MP4 is 67 mV below its saturation edge at fast_hot
  (the op bench at five corners, design notes, Closing the corners round) and 57.6 mV
  at ff, 125 C, 1.62 V (a crossing outside the five corners, run on an earlier state
  of the design: design notes, Crossings); every row holds at fast_hot in the sign-off
  run.
- The MIM units are 29.56 um, under the 30 um that the plan asks of them for the f0
  spread (design notes, The core drawn).
- The macro's operating point at slow_cold converges only by gmin stepping; a
  simulation of the macro (not the model) may need it (design notes, Sign-off time).
- LPOUT's DC offset (results: sigma 15.5 mV at tt over mismatch) is of the order of
  the 40 mV test signal; a DC-coupled ADC sees it.
