"""ROUBIQ cfstab (command bench): phase margin of each ZC-CFTA's current-follower loop,
in the full circuit (the macro on, in benches/fixture.spice, at the corner signoff sets).

Each cell's follower loop runs F -> loop amplifier (input device XMA2, gate on F) ->
GC -> common-gate MC -> F. The loop is broken at XMA2's gate in a copy of
$SIGNOFF_NETLIST written to $SIGNOFF_DIR (the product netlist is not touched): the gate
goes to node cfp, with a 0 V source Vcfprobe from cfp to F and a 0 A source Icfprobe
into cfp. Tian's method: two AC runs per cell, voltage injection (Vcfprobe AC 1) and
current injection (Icfprobe AC 1), give the loop gain
  T = -1 / (1 - 1 / (2*(Iv*Vi - Vv*Ii) + Vv + Ii))
with V = v(cfp), I = i(Vcfprobe) of each run. The phase margin is 180 deg plus T's
phase where |T| falls through 1. Prints, for X1..X3, cf_xN_pm_deg, cf_xN_fu_mhz and
cf_xN_t0_db, then pm_min_deg (the least). Exits non-zero when a simulation fails, the
break is not found, or a loop has no unity-gain crossing."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import SpiceError, read_raw, run_deck  # noqa: E402

LOOP_INPUT = "XMA2"      # the loop amplifier's input device; its gate is F
CELLS = ("x1", "x2", "x3")


def die(msg):
    print(f"cfstab: {msg}", file=sys.stderr)
    sys.exit(1)


def probed_netlist(text):
    """The netlist with zc_cfta's loop broken at LOOP_INPUT's gate."""
    m = re.search(r"^\.subckt\s+zc_cfta\b.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not m:
        die("no .subckt zc_cfta in the netlist")
    block = m.group(0)
    lines = block.split("\n")
    hits = 0
    for k, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0].upper() == LOOP_INPUT.upper():
            if len(tok) < 5 or tok[2].upper() != "F":
                die(f"{LOOP_INPUT}'s gate is not on F: {ln[:60]}")
            tok[2] = "cfp"
            lines[k] = " ".join(tok)
            hits += 1
    if hits != 1:
        die(f"found {hits} devices named {LOOP_INPUT} in zc_cfta")
    probes = ["Vcfprobe cfp F DC 0 AC 0", "Icfprobe 0 cfp DC 0 AC 0"]
    lines = lines[:-1] + probes + lines[-1:]
    return text[:m.start()] + "\n".join(lines) + text[m.end():]


def main():
    try:
        out = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as e:
        die(f"{e.args[0]} is not set: run under signoff")
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells_probed.spice").write_text(probed_netlist(netlist.read_text()))
    runs = []
    for c in CELLS:
        v = f"@v.xdut.xcore.{c}.vcfprobe[acmag]"
        i = f"@i.xdut.xcore.{c}.icfprobe[acmag]"
        node = f"xdut.xcore.{c}.cfp"
        src = f"v.xdut.xcore.{c}.vcfprobe"
        runs.append(f"""alter {v}=1
ac dec 40 10k 3G
let vv = v({node})
let iv = i({src})
write cf_{c}_v.raw vv iv
alter {v}=0
alter {i}=1
ac dec 40 10k 3G
let vi = v({node})
let ii = i({src})
write cf_{c}_i.raw vi ii
alter {i}=0""")
    deck = f"""* ROUBIQ cfstab
.include {header}
.include {out / 'cells_probed.spice'}
.include {ROOT / 'benches/fixture.spice'}
Vdd VDD 0 {{vdd}}
Vpd PD 0 0
Vin VINS REF 0
.control
op
if -i(vdd) < 100e-6
  echo "ERROR: the macro is off at its operating point"
  quit 1
end
{chr(10).join(runs)}
.endc
.end
"""
    try:
        run_deck(deck, out, "cfstab.sp")
    except SpiceError as e:
        die(str(e))
    pms = []
    for c in CELLS:
        pv = read_raw(out / f"cf_{c}_v.raw")[-1]
        pi = read_raw(out / f"cf_{c}_i.raw")[-1]
        f = pv.scale.real
        vv, iv, vi, ii = pv["vv"], pv["iv"], pi["vi"], pi["ii"]
        t = -1.0 / (1.0 - 1.0 / (2.0 * (iv * vi - vv * ii) + vv + ii))
        mag = np.abs(t)
        ph = np.degrees(np.unwrap(np.angle(t)))
        ph = ph - 360.0 * np.round(ph[0] / 360.0)
        below = np.nonzero(mag < 1.0)[0]
        if mag[0] <= 1.0 or below.size == 0:
            die(f"{c}: the loop gain has no unity crossing (|T| at 10 kHz = {mag[0]:.3g})")
        k = below[0]
        x = (0.0 - np.log(mag[k - 1])) / (np.log(mag[k]) - np.log(mag[k - 1]))
        fu = float(np.exp(np.log(f[k - 1]) + x * (np.log(f[k]) - np.log(f[k - 1]))))
        pm = 180.0 + float(ph[k - 1] + x * (ph[k] - ph[k - 1]))
        pms.append(pm)
        print(f"cf_{c}_pm_deg = {pm:.3f}")
        print(f"cf_{c}_fu_mhz = {fu / 1e6:.3f}")
        print(f"cf_{c}_t0_db = {20 * np.log10(mag[0]):.3f}")
    print(f"pm_min_deg = {min(pms):.3f}")


if __name__ == "__main__":
    main()
