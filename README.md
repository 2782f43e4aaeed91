# ROUBIQ

ROUBIQ is a 1 MHz, Q 0.707 continuous-time anti-alias biquad for the ADC front end of a
SKY130 microcontroller: the mixed-mode KHN filter of three ZC-CFTAs, one res_high_po
resistor and two MIM capacitors, with a constant-gm bias, a gain-of-10 output stage and
one power-down pin. A SystemVerilog sequencer raises READY once the filter has settled
after power-down is released.

Every block is in transistors; the filter core (the three ZC-CFTAs, R, C1 and C2) is
drawn in Magic and its extraction is what the macro's benches simulate. The macro is
checked at five corners and over 50 mismatch samples. Not built yet: the Verilog-A
model, the sequencer's OpenROAD flow and the datasheet (signoff/pending lists what is
not met or not built).

## Block diagram

```
 PD ──► pd_logic ──PDI, PDB──► cgm_bias ──IB1..IB3──► roubiq_core ──ILP──► out_stage ──► LPOUT (R_L to REF)
          ▲  │                    │  └──────IB4─────────────────────────────────────► out_stage
          │  ├──PDI, PDB, CLAMP, CLAMPB──► roubiq_core: X1..X3 (zc_cfta), R, C1, C2
          │  └──CLAMP, CLAMPB (its PD, PDB)──────────────────────────────► out_stage
          └─────BIAS_OK───────────┘
 VIN ──► roubiq_core ──► IHP, IBP1, IBP2, IBS, IAP (currents out of the pins, read at REF)
 clk, por, PD ──► wake_seq (SystemVerilog, in the microcontroller's logic) ──► READY
```

- `cells/` leaf cells as xschem schematics with symbols: zc_cfta (all five outputs, for
  the lone-cell bench) and its three variants zc_cfta_x1, _x2, _x3 (each builds only the
  outputs that the core reads), cgm_bias, out_stage, pd_logic (each device carries the
  reason for its size beside it).
- `spice/` the levels above them: roubiq_core (X1..X3, R, C1, C2) and roubiq (the macro).
- `layout/` roubiq_core.tcl, the Magic script that draws the core, and the netlist that
  its LVS compares against.
- `wireload.py` adds the estimated wire loads (0.8 fF a device terminal) to the leaf
  netlists at `make netlist`; the drawn core is simulated from its extraction instead.
- `rtl/` wake_seq.sv, its d_cosim wrapper and its own bench.
- `benches/` ngspice decks and their post scripts, one per row of the check, and the
  command benches (analytic, cfstab, op).
- `roubiq_meas/` the measurement package: ngspice raw reader, biquad fit, THD.
- `signoff/` the sign-off configurations (roubiq.toml for the macro, roubiq_core.toml for
  the drawn core, crossings.toml run once outside CI), the locked limits and the pending
  list.
- `docs/` design notes (each design failure, its cause and fix) and the review table.

## Results

Every figure below is from the sign-off run inside `.ci/run` on a clean clone, on
2026-12-25 (00:37 to 00:44 UTC, 8 cores, 7 min 7 s; the run before it, 00:27 to 00:34, gave the same table), on the schematic: no block is
drawn yet. Verdict: `SIGNOFF OPEN` (not signed off): every failure is on
signoff/pending. The table was written by `python3 docs/results_table.py` from that
run's spec/values.csv and spec/table.md; a cell with several figures holds one per
case of the bench (bias: PD release, 1 us ramp, 100 us ramp). Stretch rows gate
nothing. lp_q_mismatch has no figure: 9 of 50 samples gave none, and of the 41 that
did, 12 lie outside 0.60 to 0.81 (pending). model_f0 is not built yet.

| row | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| lp_f0 | 0.7 to 1.3 MHz | 0.94408 | 0.75945 | 1.18236 | 0.71228 | 1.27712 | met on the schematic |
| lp_f0_stretch | 0.85 to 1.15 MHz | 0.94408 | 0.75945 | 1.18236 | 0.71228 | 1.27712 | missed on the schematic (stretch) |
| lp_q | 0.6 to 0.81 | 0.71138 | 0.71731 | 0.70377 | 0.69941 | 0.71283 | met on the schematic |
| lp_q_mismatch | 0.6 to 0.81 | mismatch, 50 samples at tt |  |  |  |  | not measured |
| lp_thd | at most -40 dBc | -63.34 | -56.39 | -53.49 | -55.04 | -60.2 | met on the schematic |
| lp_thd_stretch | at most -46 dBc | -63.34 | -56.39 | -53.49 | -55.04 | -60.2 | met on the schematic (stretch) |
| i_active | at most 500 uA | 473.241 |  |  |  |  | met on the schematic |
| i_pd | at most 1 uA | 0.00353727 |  |  |  |  | met on the schematic |
| wake_settle | at most 10 us | 2.603 | 3.2373 | 2.2771 | 3.8442 | 1.712 | met on the schematic |
| ready_after_settle | at least 0 us | 7.5255 | 6.8912 | 7.8514 | 6.2842 | 8.4165 | met on the schematic |
| bias_startup | at most 10 us | 1.2587 / 1.0269 / 0.0 | 1.2452 / 1.0103 / 0.0 | 1.3865 / 1.1497 / 0.0 | 1.8161 / 1.5122 / 0.0 | 0.7312 / 0.6192 / 0.0 | met on the schematic |
| cf_stability | at least 45 deg | 83.421 | 86.078 | 82.096 | 84.174 | 82.356 | met on the schematic |
| analytic_f0 | at most 5 % | 1.6154 | 1.1828 | 1.9427 | 1.0397 | 2.1061 | met on the schematic |
| analytic_q | at most 5 % | 0.3927 | 0.3851 | 0.4661 | 0.4394 | 0.4203 | met on the schematic |
| model_f0 | at most 5 % |  |  |  |  |  | not measured |
| lp_f0_tt | 0.7 to 1.3 MHz | 0.94408 |  |  |  |  | met on the schematic |
| seq_bench | at most 0 | 0.0 |  |  |  |  | met |
| loop_excess | at most 0.02 rad | 0.01712 | 0.01353 | 0.01579 | 0.01074 | 0.01637 | met on the schematic |
| gm_vdd | -0.2 to 0.2 % | 0.118 |  |  |  |  | met on the schematic |

## Commands

    make signoff     # the main job: signoff run of roubiq_core.toml, then roubiq.toml
    make test        # the tests: pytest, then the sign-off run with its planted faults
    make sim BENCH=ac CORNER=tt   # one bench at one corner, while designing
    make netlist     # leaf netlists from the schematics into build/ (never committed)
    make layout      # the core's GDS from layout/roubiq_core.tcl into build/layout/
    make crossings   # the crossing corners, once, outside CI

`.ci/run` installs the Python packages, runs `make test`, prints signoff/pending and
fails if a test fails or a sign-off verdict is FAIL or ERROR.

## What the project needs

- `signoff`, the project's sign-off tool: only a last line of `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means every failure is on the pending list; it is not a sign-off.
- ngspice 45 with XSPICE's d_cosim and `vlnggen`, Verilator, xschem, Magic, netgen and
  KLayout (signoff's DRC, LVS and extraction of the core), GNU make, patch.
- The sky130A kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy and pytest at the versions in requirements.txt.

The raw-file reader in roubiq_meas is strict where a general library is lenient: it
refuses a file that is not whole and well formed and never returns partial data (every
header line known, exactly the declared variables and points, no trailing bytes, every
number finite, complex values as pairs), and each error names the file and what is
wrong. The fits and the FFT use numpy and scipy.

wake_seq has a port the architecture's table does not list: `por`, the
microcontroller's power-on reset, which clears it as PD high does (second review,
case 1).
