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
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import SpiceError, command_env, macro_deck, read_raw, run_deck  # noqa: E402

CELLS = ("x1", "x2", "x3")


def die(msg):
    print(f"cfstab: {msg}", file=sys.stderr)
    sys.exit(1)


def subckt_blocks(text):
    """(start, end, name) of every .subckt ... .ends block in text."""
    return [(m.start(), m.end(), m.group(1).lower()) for m in re.finditer(
        r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)]


def break_loop(block, f_net, gc_net, cfp, suffix):
    """block with every MOSFET whose gate is on f_net and whose drain or source is on
    gc_net (the loop amplifier's input device, however many fingers or pieces it was
    drawn in) moved to gate cfp, and the two probe sources added before .ends."""
    lines = block.split("\n")
    hits = 0
    for k, ln in enumerate(lines):
        tok = ln.split()
        if (len(tok) >= 6 and tok[0][0] in "xX" and "fet" in ln
                and tok[2].lower() == f_net.lower()
                and gc_net.lower() in (tok[1].lower(), tok[3].lower())):
            tok[2] = cfp
            lines[k] = " ".join(tok)
            hits += 1
    if hits == 0:
        die(f"no device with its gate on {f_net} and a drain or source on {gc_net}")
    probes = [f"Vcfprobe{suffix} {cfp} {f_net} DC 0 AC 0",
              f"Icfprobe{suffix} 0 {cfp} DC 0 AC 0"]
    return "\n".join(lines[:-1] + probes + lines[-1:])


def probed_netlist(text):
    """The netlist with each cell's follower loop broken at the loop amplifier's input,
    and the probe names of each cell: (netlist, {cell: (probe node, voltage source for
    i(), current source and voltage source for alter)}).

    The loop runs F -> loop amplifier (input device: gate on F, drain or source on GC)
    -> GC -> common-gate MC -> F. The break is found by those two nets, never by a
    device name (finding S8): on the schematic they are zc_cfta's nets F and GC; on the
    extracted core (one flat roubiq_core) they are the labelled nets F1..F3 and
    X1_GC..X3_GC, which the layout carries."""
    blocks = subckt_blocks(text)
    core = [b for b in blocks if b[2] == "roubiq_core"]
    if core and re.search(r"\bx1_gc\b", text[core[0][0]:core[0][1]], re.I):
        a, b, _ = core[0]
        block = text[a:b]
        names = {}
        for n, c in enumerate(CELLS, 1):
            block = break_loop(block, f"F{n}", f"x{n}_gc", f"cfp{n}", str(n))
            names[c] = (f"xdut.xcore.cfp{n}", f"v.xdut.xcore.vcfprobe{n}",
                        f"i.xdut.xcore.icfprobe{n}", f"v.xdut.xcore.vcfprobe{n}")
        return text[:a] + block + text[b:], names
    cells = [b for b in blocks if re.search(r"^\S+.*\bGC\b", text[b[0]:b[1]], re.M)
             and re.search(r"^\.subckt\s+\S+.*\bF\b", text[b[0]:b[1]], re.I | re.M)]
    if not cells:
        die("no cell subcircuit with the nets F and GC, and no extracted roubiq_core")
    for a, b, name in reversed(cells):
        text = text[:a] + break_loop(text[a:b], "F", "GC", "cfp", "") + text[b:]
    names = {c: (f"xdut.xcore.{c}.cfp", f"v.xdut.xcore.{c}.vcfprobe",
                 f"i.xdut.xcore.{c}.icfprobe", f"v.xdut.xcore.{c}.vcfprobe") for c in CELLS}
    return text, names


def main():
    try:
        out, header, netlist = command_env()
    except SpiceError as e:
        die(str(e))
    out.mkdir(parents=True, exist_ok=True)
    probed, names = probed_netlist(netlist.read_text())
    (out / "cells_probed.spice").write_text(probed)
    runs = []
    for c in CELLS:
        node, src, isrc, vsrc = names[c]
        v = f"@{vsrc}[acmag]"
        i = f"@{isrc}[acmag]"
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
    deck = macro_deck("cfstab", header, out / "cells_probed.spice",
                      ROOT / "benches/fixture.spice", "\n".join(runs))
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
