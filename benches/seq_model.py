"""ROUBIQ seq_model (command bench, no corners): wake_seq around the Verilog-A model, in
one ngspice run for each corner's row of the model's parameter table
(model/roubiq_params.csv), checking that READY rises only after the model's LPOUT has
settled, for PD releases at random phases of the 10 MHz clock.

Each run: the model (build/model/roubiq.osdi, `make model`) with a 40 mV DC input over
REF = 0.9 V; the sequencer (build/cosim/wake_seq_cosim.so through d_cosim, as in the
wake bench) on PD, its power-on reset (high for the first 0.5 us) and a d_osc clock.
PD is high at first and released RELEASES times, each at a clock phase drawn by a fixed
seed, held low for 14 us and raised again for 3 us. For each release:
  - the model's LPOUT must settle: its mean over the last 2 us before PD rises again is
    its final value, which must be within 5 % of gain * OTA1(40 mV) from the table row
    (a model that never wakes fails here); settling is the last exit from 1 % of that
    step about the final value;
  - READY must rise once, after that settling time;
  - READY must be low from 20 ns after PD rises until the next release, and before
    the first release.
Each failed check prints a line on standard error; the bench prints per run
seqm_<corner>_margin_us (READY's rise minus the settling, least over the releases),
then seqm_failures (failed checks over all runs) and seqm_checks. Exits non-zero
when a simulation fails or a file is missing."""
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import SpiceError, read_raw, run_deck  # noqa: E402

OSDI = ROOT / "build/model/roubiq.osdi"
COSIM = ROOT / "build/cosim/wake_seq_cosim.so"
TABLE = ROOT / "model/roubiq_params.csv"
# the model's parameters and the table's columns that hold them
PARAMS = {"f0": "f0_hz", "q": "q", "gain": "gain", "a3": "a3_per_v2", "t_on": "t_on_s"}
VDD, VIN = 1.8, 40e-3
RELEASES, T_LOW, T_HIGH, T_FIRST = 6, 14e-6, 3e-6, 1e-6
SEED = 20261225
TCLK = 100e-9


def die(msg):
    print(f"seq_model: {msg}", file=sys.stderr)
    sys.exit(1)


def rows():
    if not TABLE.exists():
        die(f"{TABLE} is missing")
    lines = [ln for ln in TABLE.read_text().splitlines() if not ln.startswith("#")]
    out = list(csv.DictReader(lines))
    if not out:
        die(f"{TABLE} holds no row")
    for r in out:
        missing = [k for k in ("corner", *PARAMS.values()) if k not in r]
        if missing:
            die(f"{TABLE} has no column {', '.join(missing)}")
    return out


def releases(rng):
    """PD's release times: each at a random phase of the clock period."""
    t, out = T_FIRST, []
    for _ in range(RELEASES):
        t = (math.floor(t / TCLK) + rng.uniform(0.0, 1.0)) * TCLK
        out.append(t)
        t += T_LOW + T_HIGH
    return out


def deck(row, rel):
    pwl = [f"0 {VDD}"]
    for t in rel:
        pwl += [f"{t:.7e} {VDD}", f"{t + 1e-9:.7e} 0",
                f"{t + T_LOW:.7e} 0", f"{t + T_LOW + 1e-9:.7e} {VDD}"]
    t_end = rel[-1] + T_LOW + T_HIGH
    par = " ".join(f"{k}={float(row[c]):.6g}" for k, c in PARAMS.items())
    return f"""* ROUBIQ seq_model: wake_seq and the Verilog-A model, {row['corner']} parameters
Vref REF 0 {VDD / 2}
Vin VIN REF {VIN}
Vpd PD 0 PWL({' '.join(pwl)})
Nf VIN REF PD LPOUT roubiq_lp
.model roubiq_lp roubiq {par}
Rl LPOUT REF 1Meg
Vpor POR 0 PWL(0 {VDD} 0.5u {VDD} 0.501u 0)
Aclk 0 dclk seq_clk
.model seq_clk d_osc cntl_array=[-1 1] freq_array=[10Meg 10Meg] init_phase=0
.model seq_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p
.model seq_out dac_bridge out_low=0 out_high={VDD} t_rise=1n t_fall=1n
.model seq d_cosim simulation="{COSIM}"
Aseq_in [POR PD] [dpor dpd] seq_in
Aseq [dpor dpd dclk] [dready] seq
Aseq_out [dready] [READY] seq_out
.options reltol=1e-5 vntol=1e-8
.control
save v(lpout) v(ref) v(ready) v(pd)
tran 10n {t_end:.7e} 0 10n
let vout = v(lpout) - v(ref)
write seqm.raw vout v(ready) v(pd)
.endc
.end
"""


def lp_step(row):
    """gain * OTA1(40 mV) in the model's own form (model/roubiq.va)."""
    a3, gain = float(row["a3_per_v2"]), float(row["gain"])
    y = math.sqrt(-1 / (3 * a3)) * math.tanh(VIN / math.sqrt(-1 / (3 * a3))) \
        if a3 < 0 else VIN + a3 * VIN ** 3
    return gain * y


def check_run(tag, row, rel, plot, fail):
    t = plot.scale.real
    v = plot["vout"].real
    rdy = plot["v(ready)"].real
    high = rdy > VDD / 2
    expect = lp_step(row)
    margins, checks = [], 1
    if np.any(high[t < rel[0]]):
        fail(f"{tag}: READY high before the first release (por or PD high)")
    for k, t0 in enumerate(rel):
        t_up = t0 + T_LOW
        t_next = rel[k + 1] if k + 1 < len(rel) else t[-1]
        late = (t >= t_up - 2e-6) & (t < t_up)
        final = float(np.mean(v[late]))
        checks += 1
        if abs(final / expect - 1) > 0.05:
            fail(f"{tag} release {k}: LPOUT's final {final * 1e3:.3f} mV is not within "
                 f"5 % of {expect * 1e3:.3f} mV")
            continue
        win = (t >= t0) & (t < t_up)
        out = win & (np.abs(v - final) > 0.01 * abs(final))
        t_set = float(t[np.nonzero(out)[0][-1] + 1]) if out.any() else t0
        rise = np.nonzero(win[1:] & high[1:] & ~high[:-1])[0]
        checks += 2
        if rise.size != 1:
            fail(f"{tag} release {k}: READY rose {rise.size} times while PD was low")
            continue
        t_rdy = float(t[rise[0] + 1])
        margins.append(t_rdy - t_set)
        if t_rdy <= t_set:
            fail(f"{tag} release {k}: READY rose at {(t_rdy - t0) * 1e6:.3f} us, before "
                 f"LPOUT settled at {(t_set - t0) * 1e6:.3f} us")
        off = (t >= t_up + 20e-9) & (t < t_next)
        checks += 1
        if np.any(high[off]):
            fail(f"{tag} release {k}: READY high while PD was high")
    return margins, checks


def main():
    for f in (OSDI, COSIM):
        if not f.exists():
            die(f"{f} is missing (make model netlist)")
    if "SIGNOFF_DIR" not in os.environ:
        die("SIGNOFF_DIR is not set: run under signoff")
    out = Path(os.environ["SIGNOFF_DIR"])
    rng = np.random.default_rng(SEED)
    failures, checks = 0, 0

    def fail(msg):
        nonlocal failures
        failures += 1
        print(f"FAIL {msg}", file=sys.stderr)

    for row in rows():
        rel = releases(rng)
        folder = out / row["corner"]
        try:
            run_deck(deck(row, rel), folder, init=("set num_threads=1", f"osdi {OSDI}"))
        except SpiceError as e:
            die(str(e))
        plot = read_raw(folder / "seqm.raw")[-1]
        m, c = check_run(row["corner"], row, rel, plot, fail)
        checks += c
        if m:
            print(f"seqm_{row['corner']}_margin_us = {min(m) * 1e6:.4f}")
    print(f"seqm_failures = {failures}")
    print(f"seqm_checks = {checks}")


if __name__ == "__main__":
    main()
