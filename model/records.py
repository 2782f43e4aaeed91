"""Records too long for CI, made with the Verilog-A model (model/roubiq.va), never with
the transistors: the model at tt with the parameters of model/roubiq_params.csv's tt
row, in the bench-side parts of benches/model_fixture.spice, written to build/records/:

  model_thd_vs_amplitude.csv  THD (dBc, harmonics 2 to 9, coherent FFT with
                              roubiq_meas.thd_dbc) against the input amplitude, 10 to
                              400 mV peak at 100 kHz: 8 whole periods, 4096 uniform
                              samples, after 10 us of settling;
  model_lpout_spectrum.csv    the spectrum of v(LPOUT) - v(REF) for 40 mV peak at
                              100 kHz: 64 whole periods (640 us), 16384 uniform samples,
                              after 10 us, each bin as peak volts and dBc.

The transients run at reltol 1e-9 and trtol 1: at reltol 1e-7 and the default trtol
the spectrum's numerical floor stood at -97 dBc (a spur at 14 kHz), at reltol 1e-7
and trtol 1 at -104 dBc; at these tolerances the largest bin besides the fundamental
and HD3 is HD5, -125 dBc.

Run by `make records` (which compiles the model first). Each CSV's first line says
what made it. No plot: the datasheet script plots them."""
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import read_raw, run_deck, thd_dbc  # noqa: E402
from roubiq_meas.blocks import deck_body  # noqa: E402

OSDI = ROOT / "build/model/roubiq.osdi"
OUT = ROOT / "build/records"
F1 = 100e3
AMPS_MV = [10, 20, 40, 60, 80, 100, 150, 200, 250, 300, 350, 400]
SETTLE = 10e-6
VDD_TT = 1.8


def tt_params():
    """The tt row of model/roubiq_params.csv as the model's parameters."""
    lines = (ROOT / "model/roubiq_params.csv").read_text().splitlines()
    rows = list(csv.DictReader(ln for ln in lines if not ln.startswith("#")))
    tt = [r for r in rows if r["corner"] == "tt"]
    if len(tt) != 1:
        sys.exit("records: model/roubiq_params.csv has no single tt row")
    r = tt[0]
    return {"f0": r["f0_hz"], "q": r["q"], "gain": r["gain"], "a3": r["a3_per_v2"],
            "t_on": r["t_on_s"]}


def record(par, amp, periods, n, folder):
    """(samples, sample rate) of v(LPOUT) - v(REF): `periods` whole periods of F1 at
    `amp` volts peak, n uniform samples, after SETTLE."""
    dt = periods / F1 / n
    deck = f"""* ROUBIQ model record: {amp * 1e3:g} mV peak at 100 kHz
.param vdd={VDD_TT} {' '.join(f'{k}={v}' for k, v in par.items())}
{deck_body(ROOT / 'benches/model_fixture.spice')}
.options reltol=1e-9 vntol=1e-12 abstol=1e-14 trtol=1
Vdd VDD 0 {{vdd}}
Vpd PD 0 0
Vin VINS REF DC 0 SIN(0 {amp} {F1:g})
.control
pre_osdi {OSDI}
save v(lpout) v(ref)
tran {dt} {SETTLE + periods / F1} {SETTLE} {dt}
let vout = v(lpout) - v(ref)
linearize vout
write record.raw vout
.endc
.end
"""
    run_deck(deck, folder)
    plot = read_raw(Path(folder) / "record.raw")[-1]
    t, y = plot.scale.real, plot["vout"].real
    if t.size < n or abs((t[1] - t[0]) - dt) > 1e-6 * dt:
        sys.exit(f"records: expected {n} uniform samples of {dt:.4e} s in {folder}")
    return y[:n], 1.0 / dt


def main():
    if not OSDI.exists():
        sys.exit(f"records: {OSDI} is missing: run make model")
    par = tt_params()
    OUT.mkdir(parents=True, exist_ok=True)
    head = ("# made with the Verilog-A model (model/roubiq.va) at tt, parameters of the "
            "tt row of model/roubiq_params.csv, by python3 model/records.py; not a "
            "transistor simulation")
    rows = []
    for a in AMPS_MV:
        y, fs = record(par, a * 1e-3, 8, 4096, OUT / "run" / f"thd_{a}mv")
        fund = 2.0 * abs(np.fft.rfft(y)[8]) / y.size
        rows.append(f"{a},{fund * 1e3:.5f},{thd_dbc(y, fs, F1):.3f}")
    (OUT / "model_thd_vs_amplitude.csv").write_text(
        "\n".join([head, "amp_mv_peak,lpout_fund_mv_peak,thd_dbc"] + rows) + "\n")

    y, fs = record(par, 40e-3, 64, 16384, OUT / "run" / "spectrum")
    spec = np.fft.rfft(y - np.mean(y))
    amp = 2.0 * np.abs(spec) / y.size
    fund = amp[64]
    lines = [head, "freq_hz,lpout_v_peak,level_dbc"]
    for k, a in enumerate(amp):
        lev = 20 * np.log10(a / fund) if a > 0 else float("-inf")
        lines.append(f"{k * fs / y.size:.1f},{a:.6e},{lev:.2f}")
    (OUT / "model_lpout_spectrum.csv").write_text("\n".join(lines) + "\n")
    print(f"records: {OUT / 'model_thd_vs_amplitude.csv'}, "
          f"{OUT / 'model_lpout_spectrum.csv'}; "
          f"THD at 40 mV {thd_dbc(y, fs, F1):.2f} dBc")


if __name__ == "__main__":
    main()
