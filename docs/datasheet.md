# ROUBIQ: 1 MHz anti-alias biquad for SKY130

ROUBIQ is a continuous-time, power-gated second-order low-pass filter (f0 about
0.94 MHz, Q 0.70 at typical) for the ADC front end of a SKY130 microcontroller. It is
the mixed-mode Kerwin-Huelsman-Newcomb biquad of three Z-copy current follower
transconductance amplifiers (ZC-CFTAs), one res_high_po resistor and two grounded MIM
capacitors, with its own constant-gm bias, a gain-of-10 output stage that gives a 0 dB
voltage output, and one power-down pin. It takes a voltage input and gives, at once,
the low-pass output as a voltage (LPOUT) and the high-pass, two band-pass, band-stop and
all-pass outputs as currents. It is untrimmed: every figure below is without trim. A
SystemVerilog sequencer (wake_seq) for the microcontroller's logic raises READY 100
cycles of a 10 MHz clock after power-down is released, after LPOUT has settled.

Views: transistor netlists (xschem leaf cells, SPICE levels above them), the drawn and
extracted filter core (Magic), a Verilog-A model of the LP path (model/roubiq.va), and
wake_seq's RTL with its OpenROAD flow on sky130hd.

## Block diagram

```
 PD ──► pd_logic ──PDI, PDB──► cgm_bias ──IB1..IB3──► roubiq_core ──ILP──► out_stage ──► LPOUT
          ▲  │                    │  └──────IB4──────────────────────────────────► out_stage
          │  └──CLAMP, CLAMPB──► roubiq_core (Z2, Z3 to REF) and out_stage (off)
          └─────BIAS_OK───────────┘
 VIN ──R──► roubiq_core: X1, X2, X3 (ZC-CFTA), C1, C2 ──► IHP, IBP1, IBP2, IBS, IAP
 clk, por, PD ──► wake_seq (in the microcontroller's logic) ──► READY
```

Filter core: VIN drives Z1 through R; X1's OTA (Gm1) and X2's inverted LP output sum
at X3's follower input F3 (the HP current), X3 integrates it on C2 (Z3) into BP, X2
integrates BP on C1 (Z2) into LP. Q is set by Gm1*R, f0 by Gm2, Gm3, C1 and C2, and
every Gm is set by the constant-gm bias as a multiple of 1/R_B, so f0 tracks one
R_B*C product and Q a resistor ratio.

## Pins

| pin | direction | what it is |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VIN | input | signal input, referred to REF; drives the core's R (about 21.2 kOhm) directly, so the source's resistance adds to R (100 Ohm assumed: Q 0.47 % lower than from an ideal source) |
| REF | input | mid-rail reference, VDD/2, from a buffer (the benches use 10 Ohm with 100 pF to VSS); every output is referred to it |
| PD | input | power-down, high = off; CMOS level of VDD |
| LPOUT | output | low-pass voltage output, about 0 dB from VIN, across an internal res_high_po load R_L to REF; drives the ADC's 2 pF sample capacitor |
| IHP | output | high-pass current, out of the pin into a node held at REF |
| IBP1 | output | band-pass current (+BP), as IHP |
| IBP2 | output | band-pass current (-BP), as IHP |
| IBS | output | band-stop current, as IHP |
| IAP | output | all-pass current, as IHP |

Current outputs need a receiver that holds the pin at REF (the benches use 0 V sources
at REF); each output's full-scale signal current is a few uA (Gm about 46.5 uA/V at tt
times the input). An unused current output may be tied to REF.

wake_seq (SystemVerilog, rtl/wake_seq.sv): inputs clk (10 MHz), por (power-on reset,
high until VDD and clk are good), pd (the same PD as the macro's pin); output ready.
READY rises 100 clock cycles after the two-flop synchroniser has seen both por and pd
low (10.1 to 10.3 us after the later release) and falls at once when either is high.

## Operating conditions

| quantity | range | notes |
|---|---|---|
| VDD | 1.62 to 1.98 V | |
| temperature | -40 to 125 C | |
| process | SKY130 tt, ss, ff with res and cap at their corners | five corners, table below |
| input | REF plus up to 40 mV peak for the THD limit | larger inputs compress (THD against amplitude below) |
| LPOUT load | 2 pF to VSS | the output pole of R_L with it lies above 10 MHz |
| REF source | VDD/2, 10 Ohm or less, 100 pF decoupling | |
| VIN source | 100 Ohm | adds to R |

The five corners, each a process, supply and temperature at once (the slow corners take
res and cap high, the fast corners low):

| corner | process | VDD | T | res, cap | why |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal | typical; current and mismatch rows |
| slow_cold | ss | 1.62 V | -40 C | high | least headroom |
| fast_hot | ff | 1.98 V | 125 C | low | most leakage, lowest thresholds |
| slow_hot | ss | 1.62 V | 125 C | high | largest R*C: lowest f0 |
| fast_cold | ff | 1.98 V | -40 C | low | smallest R*C: highest f0 |

## Power-down and wake-up

PD high: every bias branch is cut, Z2 and Z3 are clamped to REF, the output stage is
off and LPOUT rests at REF through R_L. PD low: the bias's start-up kicks it from its
zero state (also after a supply ramp with PD held low), BIAS_OK rises, CLAMP falls
about 0.5 us later and releases the filter and the output stage, and the filter settles
from its known zero state. The specification's limit is LPOUT within 1 % of its step
10 us after the release at every corner, bias start-up included; READY rises after
that. Use READY (or wait 10.3 us) before converting.

<!-- results table: begin -->
<!-- made by python3 docs/datasheet.py from the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC; do not edit by hand -->

## Results

From the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC. min and max are over the five corners, or over the mismatch samples for a mismatch row; typ is tt. Status is as signoff printed it; "on the schematic" means that the bias, the output stage and pd_logic were simulated from their schematics with estimated wire loads, the core from its extraction. Rows marked (project) are the project's own, beyond the specification's locked rows; stretch rows gate nothing.

| row | what | limit | min | typ (tt; each case) | max | over | from | status |
|---|---|---|---|---|---|---|---|---|
| lp_f0 | LP natural frequency fitted to the AC response at LPOUT, on the extracted core | 0.7 to 1.3 MHz | 0.71073 | 0.93916 | 1.27955 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_f0_stretch | LP natural frequency, stretch window | 0.85 to 1.15 MHz | 0.71073 | 0.93916 | 1.27955 | five corners | extracted core; bias, output stage, pd_logic from schematics | missed on the schematic (stretch) |
| lp_q | LP quality factor fitted to the AC response at LPOUT | 0.6 to 0.81 | 0.68692 | 0.70341 | 0.71277 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_q_mismatch | LP quality factor over the mismatch run at typical; every sample holds | 0.6 to 0.81 | 0.66564 |  | 0.75182 | 50 mismatch samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_thd | LPOUT THD for a 100 kHz, 40 mV peak input, from a coherent FFT | at most -40 dBc | -59.17 | -59.17 | -52.69 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| lp_thd_stretch | LPOUT THD, stretch limit | at most -46 dBc | -59.17 | -59.17 | -52.69 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic (stretch) |
| i_active | VDD current while filtering, averaged over a transient | at most 500 uA | 428.855 | 428.855 | 428.855 | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| i_pd | VDD current with PD high, averaged over a transient | at most 1 uA | 0.00693534 | 0.00693534 | 0.00693534 | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| wake_settle | PD release to LPOUT within 1 % of its step with a 40 mV DC input, bias start-up included | at most 10 us | 1.8412 | 2.5473 | 3.7807 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| ready_after_settle | time of READY's rise minus the settling time of wake_settle | at least 0 us | 6.3477 | 7.5812 | 8.2873 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| bias_startup | PD release (from the release) and supply ramp (from VDD reaching 1.62 V) to the bias current within 1 % of its final value; a bias that never settles prints the time to the end of the run, which fails | at most 10 us | 0 | 1.2252 / 1.1139 / 0 | 1.7814 | five corners (15 cases) | schematic (cgm_bias and pd_logic) | met on the schematic |
| cf_stability | least phase margin of the three current-follower loops, in the full circuit | at least 45 deg | 62.849 | 63.309 | 68.339 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| analytic_f0 | largest \|f0 error\| of the LP, BP, HP, BS and AP responses against equations (6a-c), gm and current gains from a lone ZC-CFTA bench | at most 5 % | 2.9075 | 4.4454 | 4.5028 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| analytic_q | largest \|Q error\| of the LP, BP, HP, BS and AP responses against equations (6a-c), gm and current gains from a lone ZC-CFTA bench | at most 5 % | 2.8495 | 3.0212 | 3.6197 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| model_f0 | \|f0 error\| of the Verilog-A model, with this corner's parameters, against the transistors | at most 5 % | 2.8441 | 4.6521 | 4.7123 | five corners | model against the extracted core | met on the schematic |
| lp_f0_tt (project) | LP f0 at typical, first cut | 0.7 to 1.3 MHz | 0.93916 | 0.93916 | 0.93916 | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| seq_bench (project) | failed checks of wake_seq's own bench over 8 random power-up states | at most 0 | 0 | 0 | 0 | one run, at no corner | RTL (Verilator) | met |
| seq_model (project) | failed checks of wake_seq around the Verilog-A model: READY only after the model's LPOUT has settled, PD released at random clock phases | at most 0 | 0 | 0 | 0 | one run, at no corner | RTL (Verilator) with the model | met |
| seq_reset (project) | failed checks of wake_seq's reset test under Icarus (flops at x) over 10 power-up orders of por, pd and clk (its eleventh, a listed miss, apart) | at most 0 | 0 | 0 | 0 | one run, at no corner | RTL (Icarus Verilog) | met |
| flow_drc (project) | wake_seq's routed design: the detailed router's DRC violations plus the platform's KLayout DRC items on its GDS | at most 0 | 0 | 0 | 0 | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_setup_slow (project) | wake_seq's worst setup slack, routed, OpenSTA at the slow Liberty (ss 100 C 1.60 V), 10 MHz clock, 5 % derate | at least 0 ns | 8.3054 | 8.3054 | 8.3054 | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_hold_slow (project) | wake_seq's worst hold slack, routed, OpenSTA at the slow Liberty (ss 100 C 1.60 V), 5 % derate | at least 0 ns | 0.6716 | 0.6716 | 0.6716 | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_setup_fast (project) | wake_seq's worst setup slack, routed, OpenSTA at the fast Liberty (ff -40 C 1.95 V), 10 MHz clock, 5 % derate | at least 0 ns | 9.3802 | 9.3802 | 9.3802 | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_hold_fast (project) | wake_seq's worst hold slack, routed, OpenSTA at the fast Liberty (ff -40 C 1.95 V), 5 % derate | at least 0 ns | 0.2166 | 0.2166 | 0.2166 | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| flow_cells (project) | cells of wake_seq's routed netlist, fill and tap cells left out (reported; at least one: the flow built the design) | at least 1 | 46 | 46 | 46 | one run, at no corner | routed layout (OpenROAD, OpenSTA) | met |
| res_noise_min (project) | least ratio, over the res_high_po sizes of the simulated netlist, of a lone copy's noise density to 4kTR: the models simulated make the resistors' thermal noise (kit notes), under the noise bench's figures | at least 0.9 | 1 | 1 | 1 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| res_noise_max (project) | greatest ratio, over the res_high_po sizes of the simulated netlist, of a lone copy's noise density to 4kTR | at most 1.1 | 1 | 1 | 1 | five corners | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| loop_excess (project) | excess phase at 0.96 MHz of one filter loop (two OTAs and two followers) from the lone ZC-CFTA bench; second review, case 2 | at most 0.02 rad | -0.00685 | 0.00792 | 0.01758 | five corners | schematic (lone zc_cfta on cgm_bias) | met on the schematic |
| gm_vdd (project) | change of the lone ZC-CFTA's Gm from VDD 1.62 V to 1.98 V (finding R11) | -0.2 to 0.2 % | 0.1118 | 0.1118 | 0.1118 | tt | schematic (lone zc_cfta on cgm_bias) | met on the schematic |
| z1_offset (project) | sigma of Z1's DC offset from REF (X1's OTA input) over the mismatch run | at most 20 mV |  | 10.0885 |  | sigma of 50 samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| z2_offset (project) | sigma of Z2's DC offset from REF (X2's OTA input) over the mismatch run | at most 20 mV |  | 12.8014 |  | sigma of 50 samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| z3_offset (project) | sigma of Z3's DC offset from REF (X3's OTA input) over the mismatch run | at most 20 mV |  | 10.3642 |  | sigma of 50 samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| out_class_a (project) | output stage: the lesser input-side current less the 40 mV input's signal current, every mismatch sample | at least 0 uA | 1.33214 |  | 3.16915 | 50 mismatch samples at tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| op_headroom (project) | least Vds - Vdsat of the macro's current sources, cascodes and amplifying devices at its operating point (findings R5) | at least 90 mV | 91.61 |  | 99.8 | slow_cold, slow_hot | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |
| floating_gates (project) | MOSFET gates of the macro that reach no drain, source, resistor or driven pin (finding R6) | at most 0 | 0 | 0 | 0 | tt | extracted core; bias, output stage, pd_logic from schematics | met on the schematic |

bias_startup has three cases at each corner: PD's release, and supply ramps of 1 us and 100 us with PD held low, counted from VDD reaching 1.62 V; the 100 us ramp reads 0 because the bias has settled before VDD reaches 1.62 V.

Mismatch at tt (50 samples): LP f0 0.9153 to 0.9798 MHz, Q 0.6656 to 0.7518, LPOUT offset -38.1 to 35.4 mV (sigma 15.5 mV). Wake at its slowest corner, slow_hot: CLAMP falls 2.38 us after PD's release, LPOUT settles at 3.78 us to 34.94 mV above REF (the 40 mV input's response with the output's offset), and READY rises at 10.13 us; between the release and READY, LPOUT stays between -63.7 and 35.8 mV from REF.

Passband gain, LPOUT over VIN (bench ac, the fit's gain at DC): tt -0.34 dB, slow_cold -0.42 dB, fast_hot -0.28 dB, slow_hot -0.27 dB, fast_cold -0.31 dB.

Noise (bench noise, .noise with PD low and the input at REF behind 100 Ohm): at tt LPOUT 411 nV/sqrt(Hz) at 100 kHz and 370 uV rms from 1 kHz to 1 MHz, input-referred 427 nV/sqrt(Hz) and 413 uV rms; over the five corners LPOUT 323 to 428 uV rms and input-referred 343 to 521 uV rms (1 kHz to 1 MHz). Every res_high_po size of the simulated netlist makes its thermal noise in the models simulated (rows res_noise_min and res_noise_max). The 40 mV test tone (28.3 mV rms) stands 36.7 dB over the input-referred noise at tt.

LP stopband against its 1 kHz gain (bench ac): at tt -13.0 dB at 2 MHz, -27.4 dB at 5 MHz, -36.1 dB at 10 MHz, -42.8 dB at 20 MHz, -48.1 dB at 50 MHz; the least attenuation of the five corners -8.4 dB at 2 MHz, -22.9 dB at 5 MHz, -32.8 dB at 10 MHz, -40.1 dB at 20 MHz, -48.1 dB at 50 MHz. Above about 10 MHz the response leaves the second-order slope (the cells' own poles and zeros).

## Curves

![LP response](img/lp_response.png)

*LP response, LPOUT - REF over the input source (AC 1 behind 100 Ohm), at the five corners (bench ac). Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![The five outputs at tt (bench analytic)](img/outputs_tt.png)

*The five outputs at tt (bench analytic): LP at LPOUT in V/V; HP, BP (IBP1), BS and AP as currents out of their pins into REF, over Gm1. Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![LP f0](img/mismatch_tt.png)

*LP f0, Q and LPOUT's DC offset over the 50 mismatch samples at tt (bench ac; red lines: the limits of lp_f0 and lp_q). Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![Left](img/thd_amplitude.png)

*Left: THD of LPOUT against the input amplitude at 100 kHz, from the Verilog-A model at tt with the tt row of model/roubiq_params.csv (make records), not from the transistors, whose sweep is too long for CI; squares: the transistors' THD at 40 mV at each corner (bench thd; red line the -40 dBc limit, orange the -46 dBc stretch). The model holds only OTA1's third-order term, from the OTA's DC transfer, so it reads lower than the transistors, whose output stage adds a second harmonic. Right: the model's LPOUT spectrum for 40 mV peak, 64 periods (make records). Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![LPOUT spectrum for 40 mV peak at 100 kHz](img/spectrum_tt.png)

*LPOUT spectrum for 40 mV peak at 100 kHz, transistors at tt (bench thd: 4 periods, 2048 samples, no window). Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![Wake-up at the slowest corner](img/wake.png)

*Wake-up at the slowest corner, slow_hot (bench wake): PD, BIAS_OK, CLAMP, READY (each scaled to its own swing) and LPOUT - REF, 40 mV DC input. Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*

![Output and input-referred noise density at tt](img/noise_tt.png)

*Output and input-referred noise density at tt, PD low, input at REF behind 100 Ohm (bench noise, ngspice .noise), and the output's rms from 1 kHz up to each frequency. Run: the sign-off run of .ci/run on a clean clone of commit 43bda01, 2026-12-25, 14:14 to 14:21 UTC.*
<!-- results table: end -->

## Layout

![the drawn core](img/layout_core.png)

*The drawn filter core (the three ZC-CFTAs, R, C1 and C2; 192 x 1097 um) from
layout/roubiq_core.tcl, `make layout`, picture by `$PYTHON_EXE docs/layout_png.py`
(make datasheet). The MIM array of C1 and C2 with its ring of dummies is at the
bottom; each cell's rows above it.*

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
macro: f0 and q from the lone ZC-CFTA's Gm and alpha with the core's R, C1 and C2 (the
paper's equations (6a, 6b), with R plus the 100 Ohm source), the gain from the output
stage's own bench, a3 from the OTA's DC transfer, t_on from a bench of the bias and
pd_logic. The five corners' parameters are in model/roubiq_params.csv (first line: the
command that wrote it). In ngspice:

    * .spiceinit: osdi build/model/roubiq.osdi
    N1 VIN REF PD LPOUT roubiq_tt
    .model roubiq_tt roubiq f0=982850 q=0.7151 gain=0.96817 a3=-1.2178 t_on=1.4746e-06

The model's f0 lies 2.8 to 4.7 % above the transistors' LPOUT f0 over the five corners
(row model_f0, at most 5 %, results table): the cells' excess phase, which equation
(6a) does not hold, lowers the transistors' f0.

## Known limitations

Untrimmed figures that a user should plan around; each is on signoff/pending of the
sources with its figure and reason.

- f0 spreads 0.71 to 1.28 MHz over the five corners (results table): it meets the
  0.70 to 1.30 MHz limit with margins of about 1.5 % at slow_hot and fast_cold, not the
  0.85 to 1.15 MHz stretch window, which needs the planned start-up trim against the
  bench clock. Over mismatch at those two corners the design review of the corners
  round (finding Y5: 100 samples each, another seed) found 25 of 200 samples outside
  0.70 to 1.30 MHz; the trim is what closes it.
- THD over mismatch at slow_cold: the same review found 4 of 40 samples above
  -40 dBc (worst -34.7 dBc, second harmonic), where the output stage's class-A margin
  is negative; the nominal corners and the mismatch run at tt meet the limit.
- The bias currents spread by sigma 5.7 % over mismatch at tt (the plan's budget is
  2 %); it moves the supply current and, through Gm, f0.
- The follower inputs lose 1.1 to 3.7 % of their current at 10 MHz to the capacitance
  that drives them (the plan's budget 0.5 %); at 1 MHz the loss is under 0.1 %.
- The output stage's input impedance (0.64 to 1.46 kOhm at 1 MHz) and its input pole
  (57 to 80 MHz) are above and below the plan's budgets; no limit of the specification
  binds them.
- At ff, 125 C and 1.62 V (outside the five corners) the bias's cascode leaves
  saturation; every row still holds there.
- The model holds OTA1's third-order term only; its THD reads 5 to 18 dB below the
  transistors' (model bench), so use it for timing and the linear response, and the
  transistor THD figures for linearity.
