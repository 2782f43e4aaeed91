"""Post script of the cell bench: the lone ZC-CFTA's figures from the AC runs that
cell.sp wrote in $SIGNOFF_DIR (cell_gm.raw, cell_alpha.raw) and the values it printed
in run.log (R_B, Gm at 1.62 and 1.98 V). cell.sp sizes R_B's lone copy by its
parameter rbl; this script refuses to print Gm*R_B unless rbl equals the length of
cgm_bias's R_B (XRB) in the netlist that was simulated ($SIGNOFF_DIR/cells.spice, or
$SIGNOFF_NETLIST under the analytic bench)."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import read_raw  # noqa: E402

F0 = 0.96e6
out = Path(os.environ["SIGNOFF_DIR"])
vals = {}
for line in (out / "run.log").read_text().splitlines():
    for key in ("rb_ohm", "gm_at_1v62", "gm_at_1v98"):
        if line.startswith(key + " = "):
            vals[key] = float(line.split("=", 1)[1].split(",")[0])
missing = {"rb_ohm", "gm_at_1v62", "gm_at_1v98"} - vals.keys()
if missing:
    sys.exit(f"cell: run.log lacks {', '.join(sorted(missing))}")

HERE = Path(__file__).resolve().parent
m = re.search(r"^\.param\s+rbl\s*=\s*([\d.]+)", (HERE / "cell.sp").read_text(), re.M)
net = out / "cells.spice"
if not net.exists() and "SIGNOFF_NETLIST" in os.environ:
    net = Path(os.environ["SIGNOFF_NETLIST"])
if not m or not net.exists():
    sys.exit("cell: cannot read rbl in cell.sp or the simulated netlist")
bias = re.search(r"^\.subckt\s+cgm_bias\b.*?^\.ends", net.read_text(), re.I | re.M | re.S)
rb = bias and re.search(r"^XRB\s.*res_high_po\s.*\bL=([\d.]+)", bias.group(0), re.M | re.I)
if not rb:
    sys.exit(f"cell: no res_high_po XRB in cgm_bias of {net}")
if abs(float(rb.group(1)) - float(m.group(1))) > 1e-9:
    sys.exit(f"cell: cell.sp's rbl {m.group(1)} is not cgm_bias's R_B length {rb.group(1)}")

g = read_raw(out / "cell_gm.raw")[-1]
a = read_raw(out / "cell_alpha.raw")[-1]
f = g.scale.real


def at(y, fx):
    return np.interp(np.log(fx), np.log(f), y.real) + 1j * np.interp(
        np.log(fx), np.log(f), y.imag)


def bw(y):
    """-3 dB frequency of |y| against its 1 kHz value. Printed for the budget table
    only: a response with peaking or zeros can show a wide -3 dB band and still lag
    (0.36 deg at 0.96 MHz with 475 MHz at slow_cold), so the loop's excess phase is
    taken from the phases at f0, not from these bandwidths."""
    mag = np.abs(y) / abs(y[0])
    below = np.nonzero(mag < 1 / np.sqrt(2))[0]
    if below.size == 0:
        return float("nan")
    i = below[0]
    return float(np.exp(np.interp(1 / np.sqrt(2), [mag[i], mag[i - 1]],
                                  [np.log(f[i]), np.log(f[i - 1])])))


def lag_deg(y):
    """Phase lag at F0 of a transfer against its low-frequency sign."""
    return float(-np.degrees(np.angle(at(y, F0) / y[0])))


gms = [g[n][0].real for n in ("gm1", "gm2", "gm3")]
gns = [-g[n][0].real for n in ("gn1", "gn2")]
gm = float(np.mean(gms))
allg = gms + gns
spread = max(abs(x / np.mean(allg) - 1) for x in allg) * 100
yz = g["yz"]
rz = 1.0 / yz[0].real if yz[0].real > 0 else float("inf")
cz = float(at(yz, F0).imag / (2 * np.pi * F0))
alpha = a["alpha"]
gamma = a["gamma"]
zf = a["zf"]
gm_ph = lag_deg(g["gm1"])
al_ph = lag_deg(alpha)
print(f"cell_gm_uas = {gm * 1e6:.4f}")
print(f"cell_gmn_uas = {np.mean(gns) * 1e6:.4f}")
print(f"cell_gm_spread_pct = {spread:.4f}")
print(f"cell_alpha = {alpha[0].real:.5f}")
print(f"cell_gamma = {gamma[0].real:.5f}")
print(f"cell_gm_bw_mhz = {bw(g['gm1']) / 1e6:.2f}")
print(f"cell_alpha_bw_mhz = {bw(alpha) / 1e6:.2f}")
print(f"cell_gm_ph_deg = {gm_ph:.4f}")
print(f"cell_alpha_ph_deg = {al_ph:.4f}")
print(f"cell_loop_excess_rad = {np.radians(2 * gm_ph + 2 * al_ph):.5f}")
print(f"cell_rf_ohm = {abs(zf[0]):.2f}")
print(f"cell_rf10_ohm = {abs(at(zf, 10e6)):.2f}")
print(f"cell_rz_mohm = {rz / 1e6:.4f}")
print(f"cell_cz_pf = {cz * 1e12:.5f}")
print(f"cell_gm_rb = {gm * vals['rb_ohm']:.5f}")
print(f"cell_gm_vdd_pct = {(vals['gm_at_1v98'] / vals['gm_at_1v62'] - 1) * 100:.4f}")
