# ROUBIQ

ROUBIQ is a 1 MHz, Q 0.707 continuous-time anti-alias biquad for the ADC front end of a
SKY130 microcontroller: the mixed-mode KHN filter of three ZC-CFTAs, one res_high_po
resistor and two MIM capacitors, with a constant-gm bias, a gain-of-10 output stage and
one power-down pin. A SystemVerilog sequencer raises READY once the filter has settled
after power-down is released.

Every block is in transistors; the filter core (the three ZC-CFTAs, R, C1 and C2) is
drawn in Magic and its extraction is what the macro's benches simulate. The macro is
checked at five corners and over 50 mismatch samples. A Verilog-A model of the LP path
takes its parameters from block benches at each corner; the sequencer has its own
bench, a reset test under Icarus, a bench around the model and an OpenROAD flow.
signoff/pending lists what is not met.

The datasheet, for a designer who uses the macro: [docs/datasheet.md](docs/datasheet.md)
(pins, operating conditions, results over corners and mismatch, curves, layout,
schematics).

## Block diagram

```
 PD ──► pd_logic ──PDI, PDB──► cgm_bias ──IB1..IB3──► roubiq_core ──ILP──► out_stage ──► LPOUT (R_L to REF)
          ▲  │                    │  └──────IB4─────────────────────────────────────► out_stage
          │  ├──PDI, PDB, CLAMP, CLAMPB──► roubiq_core: X1..X3 (zc_cfta_x1.._x3), R, C1, C2
          │  └──CLAMP, CLAMPB (its PD, PDB)──────────────────────────────► out_stage
          └─────BIAS_OK───────────┘
 VIN ──► roubiq_core ──► IHP, IBP1, IBP2, IBS, IAP (currents out of the pins, read at REF)
 clk, por, PD ──► wake_seq (SystemVerilog, in the microcontroller's logic) ──► READY
```

- `cells/` leaf cells as xschem schematics with symbols: zc_cfta (all five outputs, for
  the lone-cell bench) and its three variants zc_cfta_x1, _x2, _x3 (each builds only the
  outputs that the core reads), cgm_bias, out_stage, pd_logic (each device carries the
  reason for its size beside it). All seven are drawn as circuits (signal left to
  right, mirrors as diode and copies joined by wires, units as instance arrays).
- `docs/img/` the datasheet's plots, the core's picture and a PNG of each leaf sheet
  (sch_<cell>.png, written by `make sheets`).
- `spice/` the levels above them: roubiq_core (X1..X3, R, C1, C2) and roubiq (the macro).
- `layout/` roubiq_core.tcl, the Magic script that draws the core, and the netlist that
  its LVS compares against.
- `wireload.py` adds the estimated wire loads (0.8 fF a device terminal) to the leaf
  netlists at `make netlist`; the drawn core is simulated from its extraction instead.
- `rtl/` wake_seq.sv, its d_cosim wrapper, its own bench (Verilator) and its reset test
  (Icarus Verilog, every flop at x).
- `flow/` wake_seq through OpenROAD-flow-scripts (sky130hd): config.mk, the SDC and
  run.sh, which runs the flow into build/flow/ and prints DRC, slack and cells.
- `benches/` ngspice decks and their post scripts, one per row of the check, and the
  command benches (analytic, cfstab, op, model, noise, seq_model).
- `model/` roubiq.va, the Verilog-A model of the LP path (`make model`), its parameters at
  the five corners (roubiq_params.csv), their generator params.py and records.py.
- `roubiq_meas/` the measurement package: ngspice raw reader, biquad fit, THD.
- `signoff/` the sign-off configurations (roubiq.toml for the macro, roubiq_core.toml for
  the drawn core, crossings.toml run once outside CI), the locked limits and the pending
  list.
- `docs/` the datasheet with its plots (docs/img/, made by `make datasheet` from a
  sign-off run: docs/datasheet.py and docs/layout_png.py), the design notes (each design
  failure, its cause and fix) and the review table.

## Results

Every figure below is from the sign-off run inside `.ci/run` on a clean clone of commit
43bda01, on 2026-12-25 (14:14 to 14:21 UTC, 8 cores, 6 min 56 s). The filter core is the
drawn one: its capacitance-only extraction is simulated in every bench of the macro
(DRC, LVS, extraction and the planted layout fault pass in signoff/roubiq_core.toml,
which ends `SIGNOFF PASS`; core area 210,480 um^2, reported only). The bias, the output
stage and pd_logic are simulated from their schematics with estimated wire loads, which
is why signoff's status reads "on the schematic". Verdict of the macro's configuration:
`SIGNOFF PASS`, with its five planted faults caught (no_startup, pd_held_inside,
r_s_short, count_99, ready_ungated). Every locked row is met at every corner; the
stretch f0 window is missed (stretch rows gate nothing), and signoff/pending lists the
budgets and cases of the project's own that are not met. The table was written by
`python3 docs/results_table.py` from that run's spec/values.csv and spec/table.md; a
cell with several figures holds one per case of the bench (bias: PD release, 1 us
ramp, 100 us ramp; the 100 us ramp reads 0.0 because the bias has settled before VDD
reaches 1.62 V); the mismatch rows give the range, or the statistic, over the 50
samples; the benches of wake_seq and the model bench around it run once, at no corner,
and show their figure under tt. The datasheet has the same run's curves. The same
`.ci/run` on a clean clone of 700df10, after the datasheet's edits (14:28 to 14:35 UTC,
7 min 3 s), gave every figure of spec/values.csv the same and the same two verdicts.

| row | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| lp_f0 | 0.7 to 1.3 MHz | 0.93916 | 0.75944 | 1.17578 | 0.71073 | 1.27955 | met on the schematic |
| lp_f0_stretch | 0.85 to 1.15 MHz | 0.93916 | 0.75944 | 1.17578 | 0.71073 | 1.27955 | missed on the schematic (stretch) |
| lp_q | 0.6 to 0.81 | 0.70341 | 0.71277 | 0.68692 | 0.69584 | 0.70293 | met on the schematic |
| lp_q_mismatch | 0.6 to 0.81 | 0.66564 to 0.75182 over 50 samples at tt |  |  |  |  | met on the schematic |
| lp_thd | at most -40 dBc | -59.17 | -52.69 | -59.07 | -54.19 | -58.13 | met on the schematic |
| lp_thd_stretch | at most -46 dBc | -59.17 | -52.69 | -59.07 | -54.19 | -58.13 | met on the schematic (stretch) |
| i_active | at most 500 uA | 428.855 |  |  |  |  | met on the schematic |
| i_pd | at most 1 uA | 0.00693534 |  |  |  |  | met on the schematic |
| wake_settle | at most 10 us | 2.5473 | 3.2671 | 2.4157 | 3.7807 | 1.8412 | met on the schematic |
| ready_after_settle | at least 0 us | 7.5812 | 6.8613 | 7.7128 | 6.3477 | 8.2873 | met on the schematic |
| bias_startup | at most 10 us | 1.2252 / 1.1139 / 0.0 | 1.202 / 1.0188 / 0.0 | 1.376 / 1.3231 / 0.0 | 1.7814 / 1.5227 / 0.0 | 0.6685 / 0.7795 / 0.0 | met on the schematic |
| cf_stability | at least 45 deg | 63.309 | 68.339 | 62.849 | 64.27 | 63.533 | met on the schematic |
| analytic_f0 | at most 5 % | 4.4454 | 4.0242 | 4.2342 | 4.5028 | 2.9075 | met on the schematic |
| analytic_q | at most 5 % | 3.0212 | 3.2987 | 3.0905 | 3.6197 | 2.8495 | met on the schematic |
| model_f0 | at most 5 % | 4.6521 | 4.1946 | 4.3248 | 4.7123 | 2.8441 | met on the schematic |
| lp_f0_tt | 0.7 to 1.3 MHz | 0.93916 |  |  |  |  | met on the schematic |
| seq_bench | at most 0 | 0.0 |  |  |  |  | met |
| seq_model | at most 0 | 0.0 |  |  |  |  | met |
| seq_reset | at most 0 | 0.0 |  |  |  |  | met |
| flow_drc | at most 0 | 0.0 |  |  |  |  | met |
| flow_setup_slow | at least 0 ns | 8.3054 |  |  |  |  | met |
| flow_hold_slow | at least 0 ns | 0.6716 |  |  |  |  | met |
| flow_setup_fast | at least 0 ns | 9.3802 |  |  |  |  | met |
| flow_hold_fast | at least 0 ns | 0.2166 |  |  |  |  | met |
| flow_cells | at least 1 | 46.0 |  |  |  |  | met |
| res_noise_min | at least 0.9 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | met on the schematic |
| res_noise_max | at most 1.1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | met on the schematic |
| loop_excess | at most 0.02 rad | 0.00792 | 0.00511 | 0.01055 | -0.00685 | 0.01758 | met on the schematic |
| gm_vdd | -0.2 to 0.2 % | 0.1118 |  |  |  |  | met on the schematic |
| z1_offset | at most 20 mV | sigma 10.0885 over 50 samples at tt |  |  |  |  | met on the schematic |
| z2_offset | at most 20 mV | sigma 12.8014 over 50 samples at tt |  |  |  |  | met on the schematic |
| z3_offset | at most 20 mV | sigma 10.3642 over 50 samples at tt |  |  |  |  | met on the schematic |
| out_class_a | at least 0 uA | 1.33214 to 3.16915 over 50 samples at tt |  |  |  |  | met on the schematic |
| op_headroom | at least 90 mV |  | 99.8 |  | 91.61 |  | met on the schematic |
| floating_gates | at most 0 | 0.0 |  |  |  |  | met on the schematic |

The core's own row, core_iq (the three cells' current at tt, the architecture's 275 uA
for them), reads 273.385 uA on the extraction (met), in the same run.

## Commands

    make signoff     # the main job: signoff run of roubiq_core.toml, then roubiq.toml
    make test        # the tests: pytest, then the sign-off run with its planted faults
    make sim BENCH=ac CORNER=tt   # one bench at one corner, while designing
    make netlist     # leaf netlists from the schematics into build/ (never committed)
    make layout      # the core's GDS from layout/roubiq_core.tcl into build/layout/
    make crossings   # the crossing corners, once, outside CI
    make flow        # wake_seq through the OpenROAD flow into build/flow/
    make model       # the Verilog-A model into build/model/ (OpenVAF)
    make records     # the model's long records (THD sweep, spectrum) into build/records/
    make datasheet RUN_NAME="..."   # the datasheet's plots and table from a sign-off run
    make sheets      # pictures of the seven leaf sheets into docs/img/sch_<cell>.png

`.ci/run` installs the Python packages, runs `make test`, prints signoff/pending and
fails if a test fails or a sign-off verdict is FAIL or ERROR.

## What the project needs

- `signoff`, the project's sign-off tool: only a last line of `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means every failure is on the pending list; it is not a sign-off.
- ngspice 45 with XSPICE's d_cosim and `vlnggen`, Verilator, Icarus Verilog, xschem,
  Magic, netgen and KLayout (signoff's DRC, LVS and extraction of the core), GNU make,
  patch; for `make sheets` only, rsvg-convert (Debian's librsvg2-bin) and ImageMagick.
- OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA (`sta`),
  for wake_seq's flow; OpenVAF (`openvaf`) for the model.
- The sky130A kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy, pytest and matplotlib (the datasheet's plots) at the
  versions in requirements.txt; `$PYTHON_EXE`, a Python with the klayout module, for
  the layout's picture.

The raw-file reader in roubiq_meas is strict where a general library is lenient: it
refuses a file that is not whole and well formed and never returns partial data (every
header line known, exactly the declared variables and points, no trailing bytes, every
number finite, complex values as pairs), and each error names the file and what is
wrong. The fits and the FFT use numpy and scipy.

wake_seq has a port the architecture's table does not list: `por`, the
microcontroller's power-on reset, which clears it as PD high does (second review,
case 1).
