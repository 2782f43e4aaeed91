# ROUBIQ

ROUBIQ is a 1 MHz, Q 0.707 continuous-time anti-alias biquad for the ADC front end of a
SKY130 microcontroller: the mixed-mode KHN filter of three ZC-CFTAs, one res_high_po
resistor and two MIM capacitors, with a constant-gm bias, a gain-of-10 output stage and
one power-down pin. A SystemVerilog sequencer raises READY once the filter has settled
after power-down is released.

This is the first cut: every block is in transistors and works at typical; corners,
mismatch, the layout of the core, the Verilog-A model, the sequencer's OpenROAD flow and
the datasheet come later (signoff/pending lists what is not met or not built).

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

- `cells/` leaf cells as xschem schematics with symbols: zc_cfta, cgm_bias, out_stage,
  pd_logic (each device carries the reason for its size beside it).
- `spice/` the levels above them: roubiq_core (X1..X3, R, C1, C2) and roubiq (the macro).
- `rtl/` wake_seq.sv, its d_cosim wrapper and its own bench.
- `benches/` ngspice decks and their post scripts, one per row of the check.
- `roubiq_meas/` the measurement package: ngspice raw reader, biquad fit, THD.
- `signoff/` the sign-off configuration, the locked limits and the pending list.
- `docs/` design notes (each design failure, its cause and fix) and the review table.

## Results

RESULTS_TABLE

## Commands

    make signoff     # the main job: signoff run signoff/roubiq.toml
    make test        # the tests: pytest, the two fault stand-ins, then the sign-off run
    make sim BENCH=ac CORNER=tt   # one bench at one corner, while designing
    make netlist     # leaf netlists from the schematics into build/ (never committed)

`.ci/run` installs the Python packages, runs `make test`, prints signoff/pending and
fails if a test fails or the sign-off verdict is FAIL or ERROR.

## What the project needs

- `signoff`, the project's sign-off tool: only a last line of `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means every failure is on the pending list; it is not a sign-off.
- ngspice 45 with XSPICE's d_cosim and `vlnggen`, Verilator, xschem, GNU make, patch.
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
