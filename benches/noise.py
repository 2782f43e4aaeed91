"""ROUBIQ noise (command bench): LPOUT's noise density and its integral, output and
input-referred, from ngspice's .noise of the macro at the corner that signoff sets.

First a check that the models simulated make the thermal noise of res_high_po (kit
notes, SKY130: the combined models do; the copy under libs.ref is silent): for every
size of res_high_po in $SIGNOFF_NETLIST, a lone copy of that size from a node to
ground, fed 1 nA from a current source, gives its resistance (operating point) and its
noise density at 100 kHz, against 4kTR at the corner's temperature (flicker noise at
1 nA is nothing); the rows res_noise_min and res_noise_max hold every size to 0.9 to
1.1 times 4kTR, so that a deck whose resistors are silent fails.
Then the macro in benches/fixture.spice (PD low, VIN at REF from its 100 Ohm source,
the operating point must show the macro on), .noise of v(LPOUT) - v(REF) against the
input source, 20 points a decade from 100 Hz to 100 MHz, on the Sparse solver (kit
notes, ngspice: KLU breaks .noise). The spectra go to noise.raw in $SIGNOFF_DIR for
the datasheet. Prints:
  res_noise_ratio_min, res_noise_ratio_max  (the check above; each size also alone)
  noise_out_1k_nv, noise_out_100k_nv        output density, nV/sqrt(Hz)
  noise_out_uv                              output, rms, 1 kHz to 1 MHz, uV
  noise_in_100k_nv, noise_in_uv             input-referred, the same
Both runs use signoff's own .spiceinit (run_deck with init=None), as the deck benches
do. Exits non-zero when a simulation fails or a figure cannot be made."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import (SpiceError, command_env, logical_lines, macro_deck,  # noqa: E402
                         read_raw, run_deck)

K_B = 1.380649e-23


def die(msg):
    print(f"noise: {msg}", file=sys.stderr)
    sys.exit(1)


def res_sizes(netlist):
    """The distinct (w, l) of res_high_po instances in the netlist, in um."""
    sizes = set()
    for ln in logical_lines(Path(netlist).read_text()):
        if re.search(r"\bsky130_fd_pr__res_high_po\b", ln, re.I) and ln[:1] in "xX":
            w = re.search(r"\bw\s*=\s*([\d.eE+-]+)", ln, re.I)
            l_ = re.search(r"\bl\s*=\s*([\d.eE+-]+)", ln, re.I)
            if not (w and l_):
                die(f"a res_high_po line without w and l: {ln.strip()}")
            sizes.add((float(w.group(1)), float(l_.group(1))))
    if not sizes:
        die("no res_high_po in the simulated netlist")
    return sorted(sizes)


def band_rms(f, psd_v2, lo, hi):
    """rms over lo..hi of a density given in V^2/Hz, by the trapezoid on the sweep's
    own points (the sweep has points at both ends, 20 a decade)."""
    m = (f >= lo * 0.999) & (f <= hi * 1.001)
    if m.sum() < 10 or f[m][0] > lo * 1.001 or f[m][-1] < hi * 0.999:
        die(f"the noise sweep does not cover {lo:g} to {hi:g} Hz")
    return math.sqrt(np.trapezoid(psd_v2[m], f[m]))


def at(f, y, fx):
    return float(np.exp(np.interp(np.log(fx), np.log(f), np.log(y))))


def main():
    try:
        out, header, netlist = command_env()
    except SpiceError as e:
        die(str(e))
    temp_k = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not math.isfinite(temp_k):
        die("SIGNOFF_TEMP is not set")

    # 1. Each res_high_po size alone: its thermal noise against 4kTR.
    sizes = res_sizes(netlist)
    lines, cmds = [], []
    for i, (w, l_) in enumerate(sizes):
        lines.append(f"Ir{i} 0 rn{i} DC 1n AC 1\nXr{i} rn{i} 0 0 sky130_fd_pr__res_high_po "
                     f"W={w} L={l_} mult=1 m=1")
        cmds.append(f"op\nlet r = v(rn{i}) / 1e-9\necho \"res{i}_ohm = $&r\"\n"
                    f"noise v(rn{i}) ir{i} lin 1 100k 100k\n"
                    f"let d = onoise_spectrum\necho \"res{i}_nv = $&d\"")
    deck = (f"* ROUBIQ noise: res_high_po alone\n.include {header}\n.include {netlist}\n"
            ".options sparse\n" + "\n".join(lines) + "\n.control\n" + "\n".join(cmds)
            + "\n.endc\n.end\n")
    try:
        log = run_deck(deck, out / "res", init=None)
    except SpiceError as e:
        die(str(e))
    got = dict(re.findall(r"^(res\d+_(?:ohm|nv)) = (\S+)", log, re.M))
    ratios = []
    for i, (w, l_) in enumerate(sizes):
        try:
            r_ohm, dens = float(got[f"res{i}_ohm"]), float(got[f"res{i}_nv"])
        except (KeyError, ValueError):
            die(f"the lone res_high_po W={w} L={l_} printed no resistance or noise")
        ratio = dens ** 2 / (4 * K_B * temp_k * r_ohm)
        ratios.append(ratio)
        name = f"res_w{w:g}_l{l_:g}".replace(".", "p")
        print(f"{name}_noise_ratio = {ratio:.4f}")
    print(f"res_noise_ratio_min = {min(ratios):.4f}")
    print(f"res_noise_ratio_max = {max(ratios):.4f}")

    # 2. The macro's noise at LPOUT. The spectra are the deck's first noise plot
    # (noise1); its totals (noise2) become the current plot.
    cmd = """noise v(lpout, ref) vin dec 20 100 100Meg
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum"""
    text = macro_deck("noise: .noise of LPOUT", header, netlist,
                      ROOT / "benches/fixture.spice", cmd)
    # the input source carries AC 1, so that .noise can refer the output to it
    if "\nVin VINS REF 0\n" not in text:
        die("the macro deck has no input source Vin VINS REF 0")
    text = text.replace("\nVin VINS REF 0\n", "\nVin VINS REF DC 0 AC 1\n.options sparse\n", 1)
    try:
        run_deck(text, out / "macro", init=None)
    except SpiceError as e:
        die(str(e))
    plot = read_raw(out / "macro/noise.raw")[-1]
    f = plot.scale.real
    vo = plot["onoise_spectrum"].real
    vi = plot["inoise_spectrum"].real
    if not (np.all(np.isfinite(vo)) and np.all(vo > 0) and np.all(vi > 0)):
        die("the noise spectra are not positive and finite")
    print(f"noise_out_1k_nv = {at(f, vo, 1e3) * 1e9:.2f}")
    print(f"noise_out_100k_nv = {at(f, vo, 1e5) * 1e9:.2f}")
    print(f"noise_out_uv = {band_rms(f, vo ** 2, 1e3, 1e6) * 1e6:.2f}")
    print(f"noise_in_100k_nv = {at(f, vi, 1e5) * 1e9:.2f}")
    print(f"noise_in_uv = {band_rms(f, vi ** 2, 1e3, 1e6) * 1e6:.2f}")


if __name__ == "__main__":
    main()
