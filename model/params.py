"""Writes model/roubiq_params.csv, the Verilog-A model's parameters at the five corners:
runs `signoff sim signoff/roubiq.toml model --corner C` for each corner, one at a time
(each takes its parameters from block benches at that corner: benches/model.py), and
collects the figures that the bench printed. model/roubiq.va's defaults are the tt
row. Run from the project's root after `make netlist layout model`:

    python3 model/params.py
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]
# (column, printed figure, scale from the printed unit to the column's)
COLUMNS = [("f0_hz", "f0_mhz", 1e6), ("q", "q", 1.0), ("gain", "gain", 1.0),
           ("a3_per_v2", "a3", 1.0), ("t_on_s", "t_on_us", 1e-6),
           ("model_f0_mhz", "model_f0_mhz", 1.0), ("tr_f0_mhz", "tr_f0_mhz", 1.0),
           ("f0_err_pct", "f0_err_pct", 1.0), ("tr_q", "tr_q", 1.0),
           ("q_err_pct", "q_err_pct", 1.0), ("tr_gain", "tr_gain", 1.0)]


def corner_figures(corner):
    r = subprocess.run(["signoff", "sim", "signoff/roubiq.toml", "model", "--corner",
                        corner], cwd=ROOT, capture_output=True, text=True)
    m = re.search(rf"^model {corner}: (.*)$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        sys.exit(f"params: the model bench failed at {corner}:\n{r.stdout}{r.stderr}")
    figs = dict(kv.split("=", 1) for kv in m.group(1).split(", "))
    missing = [p for _, p, _ in COLUMNS if p not in figs]
    if missing:
        sys.exit(f"params: the model bench printed no {', '.join(missing)} at {corner}")
    return figs


def main():
    rows = []
    for corner in CORNERS:
        figs = corner_figures(corner)
        rows.append([corner] + [f"{float(figs[p]) * k:.6g}" for _, p, k in COLUMNS])
        print(f"params: {corner}: " + ", ".join(
            f"{c}={v}" for (c, _, _), v in zip(COLUMNS, rows[-1][1:])))
    lines = ["# written by python3 model/params.py (signoff sim signoff/roubiq.toml "
             "model --corner C, for each corner): the Verilog-A model's parameters "
             "from block benches, and the model bench's check against the transistors",
             ",".join(["corner"] + [c for c, _, _ in COLUMNS])]
    lines += [",".join(r) for r in rows]
    (ROOT / "model/roubiq_params.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
