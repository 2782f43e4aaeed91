"""ROUBIQ analytic (command bench): the AC response of the five outputs against the
paper's non-ideal equations (6a-c), with gm and current gains from a lone ZC-CFTA.

For the corner that signoff sets, it runs two simulations of its own, each deck made
of $SIGNOFF_HEADER, $SIGNOFF_NETLIST and a bench body:
  1. benches/cell.sp (the lone cell on the constant-gm bias), read by
     benches/cell_post.py: Gm (XP1), alpha and the Z-node capacitance C_z;
  2. the macro in benches/fixture.spice with VIN AC 1, and lone copies of the core's R
     and unit MIMs (sizes read from spice/roubiq_core.spice) for their corner values.
Then (6a) w0 = sqrt(a2*a3*gm2*gm3/(C1*C2)) and (6b) Q = G/(a1*gm1)*sqrt(a2*gm2*C2/
(a3*gm3*C1)) with a = alpha, gm = Gm of the lone cell, C1 and C2 the MIMs on Z2 and Z3
plus C_z, G = 1/(R + R_src) with R_src the fixture's 100 Ohm input source. Each output (LP at LPOUT; HP = IHP, BP = IBP1, BS = IBS,
AP = IAP) is fitted by roubiq_meas as in the ac bench: a biquad with a free numerator
(the cells' delays act as right-half-plane zeros) and one real pole, 10 kHz to 5 MHz;
a fit that misses its response by more than 2 % rms gives no figure. (Fixed
numerators, fitted to 20 MHz, missed HP, BP and BS by 6 to 15 % rms and read AP's Q
as 0.)
Prints each output's errors and f0_err_pct, q_err_pct (the largest magnitudes).
Exits non-zero when a simulation fails or a figure cannot be made."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import (SpiceError, command_env, fit_biquad, fixture_text, read_raw,  # noqa: E402
                         run_deck)  # noqa: E402


def die(msg):
    print(f"analytic: {msg}", file=sys.stderr)
    sys.exit(1)


def run(deck_text, folder):
    try:
        return run_deck(deck_text, folder)
    except SpiceError as e:
        die(str(e))


def body(path):
    """A bench deck without its title line, its includes made absolute."""
    lines = Path(path).read_text().splitlines()[1:]
    out = []
    for ln in lines:
        m = re.match(r"\.include\s+(\S+)", ln, re.I)
        if m and not os.path.isabs(m.group(1)):
            ln = f".include {(Path(path).parent / m.group(1)).resolve()}"
        out.append(ln)
    return "\n".join(out) + "\n"


def core_devices():
    """(node, W, L) of the MIMs and the resistor in spice/roubiq_core.spice."""
    caps, res = [], []
    for ln in (ROOT / "spice/roubiq_core.spice").read_text().splitlines():
        p = ln.split()
        if len(p) >= 4 and p[0].upper().startswith("X") and "cap_mim_m3_1" in ln:
            w = float(re.search(r"\bW=([\d.]+)", ln).group(1))
            l_ = float(re.search(r"\bL=([\d.]+)", ln).group(1))
            caps.append((p[1].upper(), w, l_))
        if len(p) >= 4 and p[0].upper().startswith("X") and "res_high_po" in ln:
            w = float(re.search(r"\bW=([\d.]+)", ln).group(1))
            l_ = float(re.search(r"\bL=([\d.]+)", ln).group(1))
            res.append((p[1].upper(), p[2].upper(), w, l_))
    if not caps or len(res) != 1:
        die("could not read the MIMs and R of spice/roubiq_core.spice")
    return caps, res[0]


def main():
    try:
        out, header, netlist = command_env()
    except SpiceError as e:
        die(str(e))
    head = f"* ROUBIQ analytic\n.include {header}\n.include {netlist}\n"

    # 1. The lone cell.
    cdir = out / "cell"
    run(head + body(ROOT / "benches/cell.sp"), cdir)
    r = subprocess.run([sys.executable, str(ROOT / "benches/cell_post.py")],
                       env={**os.environ, "SIGNOFF_DIR": str(cdir)},
                       capture_output=True, text=True)
    if r.returncode != 0:
        die(f"cell_post failed: {r.stderr.strip()}")
    cell = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    gm, alpha, cz = cell["cell_gm_uas"] * 1e-6, cell["cell_alpha"], cell["cell_cz_pf"] * 1e-12

    # 2. The macro's five outputs, and the passives' corner values.
    caps, (ra, rb, rw, rl) = core_devices()
    m = re.search(r"^\.param\s+rsrc\s*=\s*([\d.]+)", (ROOT / "benches/fixture.spice").read_text(), re.M)
    if not m:
        die("benches/fixture.spice has no .param rsrc")
    rsrc = float(m.group(1))
    sizes = sorted({(w, l_) for _, w, l_ in caps})
    lone = [f"Vcap{i} cn{i} 0 DC 0 AC 1\nXcap{i} cn{i} 0 sky130_fd_pr__cap_mim_m3_1 "
            f"W={w} L={l_} MF=1 m=1" for i, (w, l_) in enumerate(sizes)]
    lone.append(f"Vres rn 0 DC 0 AC 1\nXres rn 0 0 sky130_fd_pr__res_high_po W={rw} "
                f"L={rl} mult=1 m=1")
    ac_body = f"""
{fixture_text(ROOT / 'benches/fixture.spice', netlist)}
.options reltol=1e-6
Vdd VDD 0 {{vdd}}
Vpd PD 0 0
Vin VINS REF DC 0 AC 1
{chr(10).join(lone)}
.control
op
if -i(vdd) < 100e-6
  echo "ERROR: the macro is off at its operating point"
  quit 1
end
ac dec 40 1k 100Meg
let lp = v(lpout) - v(ref)
let hp = i(vihp)
let bp = i(vibp1)
let bs = i(vibs)
let ap = i(viap)
let rval = -i(vres)
{chr(10).join(f'let c{i} = -i(vcap{i})' for i in range(len(sizes)))}
write analytic.raw lp hp bp bs ap rval {' '.join(f'c{i}' for i in range(len(sizes)))}
.endc
.end
"""
    adir = out / "core"
    run(head + ac_body, adir)
    plot = read_raw(adir / "analytic.raw")[-1]
    f = plot.scale.real
    i1k = 0
    r_val = 1.0 / plot["rval"][i1k].real
    w1k = 2 * np.pi * f[i1k]
    cval = {s: plot[f"c{i}"][i1k].imag / w1k for i, s in enumerate(sizes)}
    c_node = {}
    for node, w, l_ in caps:
        c_node[node] = c_node.get(node, 0.0) + cval[(w, l_)]
    try:
        c1 = c_node["Z2"] + cz
        c2 = c_node["Z3"] + cz
    except KeyError:
        die("spice/roubiq_core.spice has no MIM on Z2 or Z3")
    w0 = np.sqrt(alpha * alpha * gm * gm / (c1 * c2))
    # R_src (the fixture's 100 Ohm input source) adds to R (finding V3).
    q = (1.0 / (r_val + rsrc)) / (alpha * gm) * np.sqrt(c2 / c1)
    f0 = w0 / (2 * np.pi)
    print(f"eq_f0_mhz = {f0 / 1e6:.5f}")
    print(f"eq_q = {q:.5f}")
    print(f"r_kohm = {r_val / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    ef, eq = [], []
    for name in ("lp", "hp", "bp", "bs", "ap"):
        fit = fit_biquad(f, plot[name], "any", pole=True, fmin=10e3, fmax=5e6)
        if fit.rms_error > 0.02:
            die(f"the {name} fit misses its response by {fit.rms_error:.3f} rms")
        e_f = (fit.f0 / f0 - 1) * 100
        e_q = (fit.q / q - 1) * 100
        ef.append(abs(e_f))
        eq.append(abs(e_q))
        print(f"{name}_f0_mhz = {fit.f0 / 1e6:.5f}")
        print(f"{name}_q = {fit.q:.5f}")
        print(f"{name}_f0_err_pct = {e_f:.4f}")
        print(f"{name}_q_err_pct = {e_q:.4f}")
    print(f"f0_err_pct = {max(ef):.4f}")
    print(f"q_err_pct = {max(eq):.4f}")


if __name__ == "__main__":
    main()
