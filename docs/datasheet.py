"""Makes the datasheet's plots (docs/img/*.png) and its results table (the part of
docs/datasheet.md between the 'results table' markers) from the outputs of one sign-off
run of signoff/roubiq.toml, and the model's records (make records). It simulates
nothing and judges nothing: every figure comes from the run's own files, and a file or
figure that is missing ends the script with an error.

    usage: python3 docs/datasheet.py RUN_FOLDER RECORDS_FOLDER "RUN NAME"
    e.g.   python3 docs/datasheet.py build/signoff/roubiq build/records \\
               "the sign-off run of .ci/run on a clean clone, 2026-12-25 16:00 UTC"

RUN_FOLDER is the folder that `signoff run signoff/roubiq.toml` leaves (its spec/
holds values.csv, table.md and one folder a bench, corner and sample); RUN NAME is
written into the captions and above the table, so that each figure names its run.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import read_raw  # noqa: E402
sys.path.insert(0, str(ROOT / "docs"))
from results_table import CORNERS, limit, run_status, run_values, spec_rows  # noqa: E402

COLOURS = {"tt": "k", "slow_cold": "tab:blue", "fast_hot": "tab:red",
           "slow_hot": "tab:orange", "fast_cold": "tab:cyan"}
IMG = ROOT / "docs/img"
SHEET = ROOT / "docs/datasheet.md"
BEGIN, END = "<!-- results table: begin -->", "<!-- results table: end -->"
DPI = 110


def die(msg):
    sys.exit(f"datasheet: {msg}")


def need(path):
    path = Path(path)
    if not path.exists():
        die(f"{path} is missing")
    return path


def figures(log):
    """name = number lines of a bench's log or post log."""
    return {k: float(v) for k, v in re.findall(
        r"^(\w+) = ([-+0-9.eE]+|inf|nan)\s*$", need(log).read_text(), re.M)}


def per_corner(spec, bench, log, keys, corner):
    """The figures `keys` of one bench's log at one corner of the run; all must be there."""
    g = figures(spec / bench / corner / log)
    missing = [k for k in keys if k not in g]
    if missing:
        die(f"the {bench} run at {corner} printed no {', '.join(missing)}")
    return g


def save(fig, name, made_by):
    IMG.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(IMG / name, dpi=DPI, metadata={"Software": made_by})
    plt.close(fig)


# --- plots -----------------------------------------------------------------------

def lp_response(spec, made_by):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    stop = {}
    for c in CORNERS:
        p = read_raw(need(spec / "ac" / c / "ac.raw"))[-1]
        f, h = p.scale.real, p["hlp"]
        db = 20 * np.log10(np.abs(h))
        stop[c] = {fx: float(np.interp(np.log(fx), np.log(f), db) - db[0])
                   for fx in (2e6, 5e6, 10e6, 20e6, 50e6)}
        a1.semilogx(f, 20 * np.log10(np.abs(h)), color=COLOURS[c], label=c, lw=1)
        a2.semilogx(f, np.degrees(np.unwrap(np.angle(h))), color=COLOURS[c], lw=1)
    a1.set_ylim(-80, 5)
    a1.set_ylabel("|LPOUT / VIN| (dB)")
    a1.axhline(-3, color="0.7", lw=0.5, label="-3 dB")
    a1.legend(fontsize=8)
    a1.grid(True, which="both", lw=0.3)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a2.grid(True, which="both", lw=0.3)
    save(fig, "lp_response.png", made_by)
    return stop


def five_outputs(spec, made_by):
    p = read_raw(need(spec / "analytic/tt/core/analytic.raw"))[-1]
    f = p.scale.real
    gm1 = abs(p["bs"][0])          # BS = HP + LP: at 1 kHz its magnitude is Gm1
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6))
    a1.semilogx(f, 20 * np.log10(np.abs(p["lp"])), "k", lw=1)
    a1.set_ylim(-80, 5)
    a1.set_title("LP at LPOUT (V/V)", fontsize=9)
    a1.set_ylabel("dB")
    a1.set_xlabel("frequency (Hz)")
    a1.grid(True, which="both", lw=0.3)
    for name, col in (("hp", "tab:red"), ("bp", "tab:green"), ("bs", "tab:purple"),
                      ("ap", "tab:orange")):
        a2.semilogx(f, 20 * np.log10(np.abs(p[name]) / gm1), color=col,
                    label=name.upper(), lw=1)
    a2.set_ylim(-60, 10)
    a2.set_title("current outputs / (Gm1 * VIN)", fontsize=9)
    a2.set_ylabel("dB")
    a2.set_xlabel("frequency (Hz)")
    a2.legend(fontsize=8)
    a2.grid(True, which="both", lw=0.3)
    save(fig, "outputs_tt.png", made_by)


def mismatch(spec, made_by):
    runs = sorted((spec / "ac").glob("tt_sample_*"),
                  key=lambda d: int(d.name.rsplit("_", 1)[1]))
    if not runs:
        die(f"no mismatch samples under {spec / 'ac'}")
    f0, q, off, gain = [], [], [], []
    for d in runs:
        post, run = figures(d / "post.log"), figures(d / "run.log")
        try:
            f0.append(post["lp_f0_mhz"])
            q.append(post["lp_q"])
            gain.append(post["lp_gain_db"])
            off.append(run["lpout_off_mv"])
        except KeyError as e:
            die(f"{d} has no {e.args[0]}")
    fig, ax = plt.subplots(1, 3, figsize=(9.6, 3.0))
    for a, data, lab, lim in ((ax[0], f0, "LP f0 (MHz)", (0.70, 1.30)),
                              (ax[1], q, "LP Q", (0.60, 0.81)),
                              (ax[2], off, "LPOUT offset (mV)", None)):
        a.hist(data, bins=12, color="0.5", edgecolor="k", lw=0.5)
        a.set_xlabel(lab)
        if lim:
            for x in lim:
                a.axvline(x, color="tab:red", lw=1)
        unit = lab[lab.index("(") + 1:-1] if "(" in lab else ""
        a.set_title(f"mean {np.mean(data):.4g}, sigma {np.std(data, ddof=1):.3g} {unit}",
                    fontsize=8)
    ax[0].set_ylabel(f"samples (of {len(runs)})")
    save(fig, "mismatch_tt.png", made_by)
    return len(runs), (min(f0), max(f0)), (min(q), max(q)), (min(off), max(off)), \
        float(np.std(off, ddof=1)), (min(gain), max(gain))


def spectrum_tt(spec, made_by):
    """The thd bench's record as thd_post.py reads it: its first 2048 samples, four
    whole periods of 100 kHz, so that each bin is 25 kHz and the harmonics fall on
    bins 8, 12, 16 ... (no window)."""
    p = read_raw(need(spec / "thd/tt/thd.raw"))[-1]
    t, v = p.scale.real, p["vout"].real
    n, periods = 2048, 4
    if v.size < n:
        die(f"the thd record holds {v.size} samples, not {n}")
    v = v[:n]
    dt = t[1] - t[0]
    mag = np.abs(np.fft.rfft(v - v.mean())) * 2 / n
    f = np.arange(mag.size) / (n * dt)
    db = 20 * np.log10(np.maximum(mag / mag[periods], 1e-12))
    sel = slice(1, 10 * periods + 1)
    fig, a = plt.subplots(figsize=(6.4, 3.2))
    a.vlines(f[sel] / 1e3, -140, db[sel], color="0.6", lw=1)
    h = np.arange(periods, 10 * periods + 1, periods)
    a.plot(f[h] / 1e3, db[h], "ko", ms=4, label="fundamental and harmonics")
    a.set_xlim(0, 1.05e3)
    a.set_ylim(-140, 5)
    a.set_xlabel("frequency (kHz); bins of 25 kHz")
    a.set_ylabel("dBc")
    a.legend(fontsize=8)
    a.grid(True, lw=0.3)
    save(fig, "spectrum_tt.png", made_by)


def model_csv(path):
    """Rows of one of the model's records (its first line says what made it)."""
    lines = need(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        die(f"{path} does not say in its first line what made it")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        die(f"{path} holds no row")
    return rows


def column(rows, name, path):
    try:
        return np.array([float(r[name]) for r in rows])
    except KeyError:
        die(f"{path} has no column {name}")


def thd_amplitude(records, values, made_by):
    path = records / "model_thd_vs_amplitude.csv"
    rows = model_csv(path)
    amp, thd = column(rows, "amp_mv_peak", path), column(rows, "thd_dbc", path)
    path = records / "model_lpout_spectrum.csv"
    rows = model_csv(path)
    fs, lev = column(rows, "freq_hz", path), column(rows, "level_dbc", path)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9.6, 3.4))
    a1.semilogx(amp, thd, "ko-", ms=3, lw=1, label="model, tt")
    for c in CORNERS:
        v = values.get(("lp_thd", c))
        if v:
            a1.plot([40], [float(v[0])], "s", color=COLOURS[c], ms=4,
                    label=f"transistors, {c}")
    a1.axhline(-40, color="tab:red", lw=1)
    a1.axhline(-46, color="tab:orange", lw=1, ls="--")
    a1.set_xlabel("input amplitude (mV peak, 100 kHz)")
    a1.set_ylabel("THD (dBc)")
    a1.legend(fontsize=7)
    a1.grid(True, which="both", lw=0.3)
    m = (fs > 0) & (fs <= 1.05e6)
    a2.plot(fs[m] / 1e3, np.maximum(lev[m], -160), "k", lw=0.6)
    a2.set_xlim(0, 1.05e3)
    a2.set_ylim(-160, 5)
    a2.set_xlabel("frequency (kHz)")
    a2.set_ylabel("dBc")
    a2.set_title("model, 40 mV at 100 kHz, 64 periods", fontsize=9)
    a2.grid(True, lw=0.3)
    save(fig, "thd_amplitude.png", made_by)


def wake(spec, values, made_by):
    settle = {c: float(v[0]) for (n, c), v in values.items()
              if n == "wake_settle" and c in CORNERS}
    if not settle:
        die("values.csv has no wake_settle figure")
    c = max(settle, key=settle.get)
    p = read_raw(need(spec / "wake" / c / "wake.raw"))[-1]
    t = p.scale.real * 1e6
    post = figures(spec / "wake" / c / "post.log")
    try:
        t_rdy, t_cl = 1.0 + post["ready_us"], 1.0 + post["clamp_us"]
        t_ok = post["bias_ok_us"]
    except KeyError as e:
        die(f"the wake run at {c} printed no {e.args[0]}")
    fig = plt.figure(figsize=(9.6, 4.6))
    a1 = fig.add_subplot(2, 2, 1)
    a2 = fig.add_subplot(2, 2, 3, sharex=a1)
    a3 = fig.add_subplot(1, 2, 2)
    for name, lab, off in (("v(pd)", "PD", 6), ("v(xdut.bias_ok)", "BIAS_OK", 4),
                           ("v(xdut.clamp)", "CLAMP", 2), ("v(ready)", "READY", 0)):
        y = p[name].real
        a1.plot(t, y / max(np.max(y), 1e-9) + off, lw=1)
        a1.text(31.3, off + 0.3, lab, fontsize=8)
    a1.set_yticks([])
    a1.set_xlim(0, 34)
    vout = p["vout"].real * 1e3
    a2.plot(t, vout, "k", lw=0.8)
    a2.set_ylabel("LPOUT - REF (mV)")
    a2.set_xlabel("time (us); PD falls at 1 us")
    a2.grid(True, lw=0.3)
    z = (t >= t_cl - 0.3) & (t <= t_cl + 2.5)
    a3.plot(t[z], vout[z], "k", lw=0.8)
    a3.axvline(t_cl, color="tab:green", lw=0.5)
    a3.set_title("at CLAMP's fall (green)", fontsize=9)
    a3.set_xlabel("time (us)")
    a3.set_ylabel("LPOUT - REF (mV)")
    a3.grid(True, lw=0.3)
    save(fig, "wake.png", made_by)
    before = (t >= 1.0) & (t <= t_rdy)
    final = float(np.mean(vout[(t >= 21) & (t <= 31)]))
    return (c, settle[c], post["clamp_us"], t_ok, post["ready_us"], final,
            (float(vout[before].min()), float(vout[before].max())))


def noise(spec, made_by):
    p = read_raw(need(spec / "noise/tt/macro/noise.raw"))[-1]
    f = p.scale.real
    vo, vi = p["onoise_spectrum"].real, p["inoise_spectrum"].real
    m = (f >= 1e3 * 0.999) & (f <= 100e6 * 1.001)
    if f[m][0] > 1e3 * 1.001 or f[m][-1] < 100e6 * 0.999:
        die("the noise sweep does not cover 1 kHz to 100 MHz")
    cum = np.sqrt(np.concatenate([[0], np.cumsum(np.diff(f[m]) *
                                                 (vo[m][1:] ** 2 + vo[m][:-1] ** 2) / 2)]))
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4))
    a1.loglog(f, vo * 1e9, "k", lw=1, label="output (LPOUT - REF)")
    a1.loglog(f, vi * 1e9, "tab:blue", lw=1, label="input-referred")
    a1.set_ylim(1, 1e5)
    a1.set_xlabel("frequency (Hz)")
    a1.set_ylabel("nV/sqrt(Hz)")
    a1.legend(fontsize=8)
    a1.grid(True, which="both", lw=0.3)
    a2.semilogx(f[m], cum * 1e6, "k", lw=1)
    a2.axvline(1e6, color="0.6", lw=0.5)
    a2.set_xlabel("upper frequency (Hz), from 1 kHz")
    a2.set_ylabel("output noise, rms (uV)")
    a2.grid(True, which="both", lw=0.3)
    save(fig, "noise_tt.png", made_by)
    return float(cum[-1] * 1e6)


# --- the results table -------------------------------------------------------------

MACRO = "extracted core; bias, output stage, pd_logic from schematics"
SOURCES = {"ac": MACRO, "thd": MACRO, "supply": MACRO, "wake": MACRO, "analytic": MACRO,
           "cfstab": MACRO, "op": MACRO, "noise": MACRO,
           "bias": "schematic (cgm_bias and pd_logic)",
           "cell": "schematic (lone zc_cfta on cgm_bias)",
           "model": "model against the extracted core",
           "seq": "RTL (Verilator)", "reset": "RTL (Icarus Verilog)",
           "seq_model": "RTL (Verilator) with the model",
           "flow": "routed layout (OpenROAD, OpenSTA)"}


def source(bench):
    """What a bench simulates: the netlist its figures come from."""
    if bench not in SOURCES:
        die(f"no source is written for bench {bench}")
    return SOURCES[bench]


def no_corner_benches():
    """Benches that signoff/roubiq.toml runs once, at no corner (no_corners)."""
    conf = tomllib.loads((ROOT / "signoff/roubiq.toml").read_text())
    return {b["name"] for b in conf.get("bench", []) if b.get("no_corners")}


def num(v):
    """A figure to five significant digits at most."""
    return f"{v:.5g}"


def table(run, values, locked):
    """The rows of the locked limits (locked=True) or the project's own checks: min and
    max with the corner or case where each falls, typ at tt (each case of a bench with
    several), the statistic of a statistic row, or the one figure of a run at no
    corner."""
    rows = [r for r in spec_rows() if r["locked"] == locked]
    status = run_status(run)
    out = ["| row | what | limit | min | typ (tt) | max | over | from | status |",
           "|---|---|---|---|---|---|---|---|---|"]
    once = no_corner_benches()
    for r in rows:
        name = r["name"]
        got = [(w, float(v)) for (n, w), vs in values.items() if n == name for v in vs]
        bench = r["figure"].split(".")[0]
        lo = typ = hi = ""
        if r.get("statistic"):
            typ = f"{r['statistic']} {num(got[0][1])}" if got else ""
            over = f"{r['samples']} mismatch samples at tt"
        elif r.get("samples"):
            if got:
                lo, hi = num(min(v for _, v in got)), num(max(v for _, v in got))
            over = f"{len(got)} mismatch samples at tt"
        elif bench in once:
            typ = " / ".join(num(v) for _, v in got)
            over = "one run, at no corner"
        else:
            by = {}
            for w, v in got:
                by.setdefault(w, []).append(v)
            cs = [c for c in CORNERS if c in by]
            typ = " / ".join(num(v) for v in by.get("tt", []))
            cases = max((len(v) for v in by.values()), default=0)
            if len(cs) > 1:
                (wl, vl), (wh, vh) = min(got, key=lambda x: x[1]), max(got, key=lambda x: x[1])
                lo, hi = f"{num(vl)} ({wl})", f"{num(vh)} ({wh})"
            over = ("five corners" if len(cs) == 5 else ", ".join(cs)) + (
                f", {cases} cases each" if cases > 1 else "")
        st = status.get(r.get("about", ""), "not in the run's table")
        what = r.get("about", "").replace("|", "\\|")
        out.append(f"| {name} | {what} | {limit(r)} | {lo} | {typ} | {hi} | {over} "
                   f"| {source(bench)} | {st} |")
    return "\n".join(out)


def main():
    if len(sys.argv) != 4:
        die(__doc__.split("\n\n")[1])
    run, records, name = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    spec = need(run / "spec")
    need(spec / "values.csv")
    need(spec / "table.md")
    values = run_values(run)
    made_by = f"python3 docs/datasheet.py, from {name}"
    stop = lp_response(spec, made_by)
    keys = ("noise_out_100k_nv", "noise_out_uv", "noise_in_100k_nv", "noise_in_uv")
    nz = {c: per_corner(spec, "noise", "command.log", keys, c) for c in CORNERS}
    snr = 20 * np.log10(40e-3 / np.sqrt(2) / (nz["tt"]["noise_in_uv"] * 1e-6))
    gain = {c: per_corner(spec, "ac", "post.log", ("lp_gain_db",), c)["lp_gain_db"]
            for c in CORNERS}
    offc = {c: per_corner(spec, "ac", "run.log", ("lpout_off_mv",), c)["lpout_off_mv"]
            for c in CORNERS}
    att = ", ".join(f"{v:.1f} dB at {fx / 1e6:g} MHz" for fx, v in stop["tt"].items())
    worst = {fx: max(stop[c][fx] for c in CORNERS) for fx in stop["tt"]}
    attw = ", ".join(f"{v:.1f} dB at {fx / 1e6:g} MHz" for fx, v in worst.items())
    five_outputs(spec, made_by)
    n, f0r, qr, offr, offs, gr = mismatch(spec, made_by)
    spectrum_tt(spec, made_by)
    thd_amplitude(records, values, made_by)
    wc, ws, wcl, wok, wrdy, wfin, exc = wake(spec, values, made_by)
    wide = noise(spec, made_by)
    text = need(SHEET).read_text()
    if BEGIN not in text or END not in text:
        die(f"{SHEET} has no results-table markers")
    tr = "Transistors, the core from its extraction"
    curves = [
        ("lp_response.png", f"{tr}: LP response, LPOUT - REF over the input source "
         "(AC 1 behind 100 Ohm), at the five corners (bench ac)."),
        ("outputs_tt.png", f"{tr}: the five outputs at tt (bench analytic). Left: LP at "
         "LPOUT in V/V. Right: HP (IHP), BP (IBP1), BS (IBS) and AP (IAP) as currents out "
         "of their pins into REF, divided by Gm1 (read as the BS current at 1 kHz, where "
         "BS = LP = Gm1*VIN), in dB; IBP2 is -IBP1 and is not drawn."),
        ("mismatch_tt.png", f"{tr}: LP f0, Q and LPOUT's DC offset from REF (mV) over "
         f"the {n} mismatch samples at tt (bench ac; red lines: the limits of lp_f0 and "
         "lp_q); mean and sigma in the unit of each axis."),
        ("thd_amplitude.png", "Left: THD of LPOUT against the input amplitude at "
         "100 kHz from the Verilog-A model at tt (the tt row of model/roubiq_params.csv, "
         "made by make records, not by the sign-off run), and as squares the "
         "transistors' THD at 40 mV at each corner (bench thd of the sign-off run); red "
         "line the -40 dBc limit, orange the -46 dBc stretch. The model holds only "
         "OTA1's third-order term, so it reads 7 dB under the transistors at tt, whose "
         "output stage adds a second harmonic; no transistor THD above 40 mV was run. "
         "Right: the model's LPOUT spectrum for 40 mV peak, 64 periods (make records)."),
        ("spectrum_tt.png", f"{tr}: LPOUT spectrum for 40 mV peak at 100 kHz at tt "
         "(bench thd: 4 periods, 2048 samples, no window; the bins between the "
         "harmonics lie under -140 dBc)."),
        ("wake.png", f"{tr}: wake-up at the slowest corner, {wc} (bench wake). PD "
         "falls at 1 us on the time axis. Top left: PD, BIAS_OK, CLAMP, READY, each "
         "scaled to its own swing; bottom left: LPOUT - REF in mV, 40 mV DC input; "
         "right: LPOUT - REF in mV around CLAMP's fall."),
        ("noise_tt.png", f"{tr}: output and input-referred noise density at tt, PD low, "
         "input at REF behind 100 Ohm (bench noise, ngspice .noise), and the output's "
         "rms from 1 kHz up to each frequency."),
    ]
    figs = "\n\n".join(f"![{f[:-4]}](img/{f})\n\n*{c} Run: {name}.*" for f, c in curves)
    nzt = nz["tt"]
    nout = [v["noise_out_uv"] for v in nz.values()]
    nin = [v["noise_in_uv"] for v in nz.values()]
    block = f"""{BEGIN}
<!-- made by python3 docs/datasheet.py from {name}; do not edit by hand -->

## Results

From {name}. Every figure is simulated: the filter core from its extraction
(capacitance only), the bias, the output stage and pd_logic from their schematics with
estimated wire loads, which is why signoff's status reads "on the schematic"; model_f0
compares the Verilog-A model with that same macro. min and max are over the five
corners (the corner in brackets) or over the mismatch samples; typ is tt. "met" means
met at each of the five corners and, for a mismatch row, in every one of its 50 samples
at tt; mismatch at the other corners is not in the table (see Known limitations).

### The specification

{table(run, values, True)}

bias_startup has three cases at each corner: PD's release, and supply ramps of 1 us
and 100 us with PD held low, counted from VDD reaching 1.62 V; the 100 us ramp reads 0
because the bias has settled before VDD reaches 1.62 V.

analytic_f0 and analytic_q: C1 and C2 in (6a, 6b) are the MIMs plus the lone cell's
C_z.

### Further checks of the design

Checks beyond the specification: the budgets that its limits were split into
(mismatch, headroom, the cells' excess phase and supply sensitivity), the sequencer's
logic and layout flow, and that the models simulated make the resistors' noise.

{table(run, values, False)}

### Other figures of the same run

- Passband gain, LPOUT over VIN (bench ac, the fit's gain at DC): """ + ", ".join(
        f"{c} {gain[c]:.2f} dB" for c in CORNERS) + f"""; over the {n} mismatch samples
  at tt {gr[0]:.2f} to {gr[1]:.2f} dB.
- LPOUT's DC offset from REF with VIN at REF (bench ac): """ + ", ".join(
        f"{c} {offc[c]:.1f} mV" for c in CORNERS) + f"""; over the {n} mismatch samples
  at tt {offr[0]:.1f} to {offr[1]:.1f} mV (sigma {offs:.1f} mV).
- f0 and Q over the {n} mismatch samples at tt: {f0r[0]:.4f} to {f0r[1]:.4f} MHz,
  {qr[0]:.4f} to {qr[1]:.4f}.
- Wake at its slowest corner, {wc} (bench wake; times from PD's release): BIAS_OK
  rises at {wok:.2f} us, CLAMP falls at {wcl:.2f} us, LPOUT settles within 1 % at
  {ws:.2f} us to {wfin:.2f} mV above REF (the 40 mV input's response with the output's
  offset) and READY rises at {wrdy:.2f} us. Between the release and READY, LPOUT stays
  between {exc[0]:.1f} and {exc[1]:.1f} mV from REF: the low end is a glitch at
  CLAMP's fall, while the output stage starts (the wake figure's right panel).
- Noise (bench noise, .noise with PD low, VIN at REF behind 100 Ohm): at tt LPOUT
  {nzt['noise_out_100k_nv']:.0f} nV/sqrt(Hz) at 100 kHz and {nzt['noise_out_uv']:.0f} uV
  rms from 1 kHz to 1 MHz ({wide:.0f} uV rms from 1 kHz to 100 MHz: a sampling ADC
  folds the noise of its whole input bandwidth into its band); input-referred {nzt['noise_in_100k_nv']:.0f}
  nV/sqrt(Hz) and {nzt['noise_in_uv']:.0f} uV rms (1 kHz to 1 MHz). Over the five
  corners LPOUT {min(nout):.0f} to {max(nout):.0f} uV rms and input-referred
  {min(nin):.0f} to {max(nin):.0f} uV rms (1 kHz to 1 MHz). The 40 mV test tone (28.3 mV
  rms) stands {snr:.1f} dB over the input-referred noise at tt.
- LP stopband against its 1 kHz gain (bench ac): at tt {att}; the least attenuation
  of the five corners {attw}. Above about 10 MHz the response leaves the second-order
  slope (the cells' own poles and zeros): it dips near 35 MHz and rises again near
  50 MHz (LP response below).

## Curves

{figs}
{END}"""
    head, rest = text.split(BEGIN, 1)
    SHEET.write_text(head + block + rest.split(END, 1)[1])


if __name__ == "__main__":
    main()
