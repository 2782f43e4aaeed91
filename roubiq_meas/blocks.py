"""Block benches that the command benches share (analytic, model): a bench deck's body,
the core's passives as spice/roubiq_core.spice draws them, the lone ZC-CFTA (the deck
benches/cell.sp read by benches/cell_post.py), lone copies of the core's resistor and
MIM units for their values at the corner, and the paper's equations (6a) and (6b).

Each function raises SpiceError when a simulation fails or a figure cannot be made."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .raw import read_raw
from .spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parent.parent


def deck_body(path) -> str:
    """A bench deck without its title line, its includes made absolute."""
    path = Path(path)
    out = []
    for ln in path.read_text().splitlines()[1:]:
        m = re.match(r"\.include\s+(\S+)", ln, re.I)
        if m and not os.path.isabs(m.group(1)):
            ln = f".include {(path.parent / m.group(1)).resolve()}"
        out.append(ln)
    return "\n".join(out) + "\n"


def netlist_part(path) -> str:
    """deck_body(path) up to its .control section: the circuit without its analyses."""
    body = deck_body(path)
    m = re.search(r"^\.control\b", body, re.I | re.M)
    if not m:
        raise SpiceError(f"{path} has no .control section")
    return body[:m.start()]


def core_devices(core=ROOT / "spice/roubiq_core.spice"):
    """The MIMs [(node, W, L)] and the one resistor (node a, node b, W, L) of the core's
    netlist."""
    caps, res = [], []
    for ln in Path(core).read_text().splitlines():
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
        raise SpiceError(f"could not read the MIMs and R of {core}")
    return caps, res[0]


def fixture_rsrc(fixture=ROOT / "benches/fixture.spice") -> float:
    """The input source's resistance R_src (.param rsrc) of the bench fixture."""
    m = re.search(r"^\.param\s+rsrc\s*=\s*([\d.]+)", Path(fixture).read_text(), re.M)
    if not m:
        raise SpiceError(f"{fixture} has no .param rsrc")
    return float(m.group(1))


def run_cell(head: str, folder) -> dict:
    """The lone ZC-CFTA on the constant-gm bias: benches/cell.sp after `head` (the
    header and netlist includes), run in folder, read by benches/cell_post.py. Returns
    the figures that cell_post prints (cell_gm_uas, cell_alpha, cell_cz_pf, ...)."""
    folder = Path(folder)
    run_deck(head + deck_body(ROOT / "benches/cell.sp"), folder)
    r = subprocess.run([sys.executable, str(ROOT / "benches/cell_post.py")],
                       env={**os.environ, "SIGNOFF_DIR": str(folder)},
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise SpiceError(f"cell_post failed: {r.stderr.strip()}")
    cell = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    for k in ("cell_gm_uas", "cell_alpha", "cell_cz_pf"):
        if k not in cell:
            raise SpiceError(f"cell_post printed no {k}")
    return cell


class Passives:
    """Lone copies of the core's resistor and of each MIM unit size, each driven by its
    own source (DC 0, AC 1), so that an AC point gives their values at the corner.
    lines: the netlist lines; vectors: the 'let' lines of the currents (rval for R, cN
    for the N-th unit size) and their names, for a write."""

    def __init__(self, caps, res):
        self.caps = caps
        _, _, rw, rl = res
        self.sizes = sorted({(w, l_) for _, w, l_ in caps})
        lone = [f"Vcap{i} cn{i} 0 DC 0 AC 1\nXcap{i} cn{i} 0 sky130_fd_pr__cap_mim_m3_1 "
                f"W={w} L={l_} MF=1 m=1" for i, (w, l_) in enumerate(self.sizes)]
        lone.append(f"Vres rn 0 DC 0 AC 1\nXres rn 0 0 sky130_fd_pr__res_high_po W={rw} "
                    f"L={rl} mult=1 m=1")
        self.lines = "\n".join(lone)
        caps_ = [f"let c{i} = -i(vcap{i})" for i in range(len(self.sizes))]
        self.lets = "\n".join(["let rval = -i(vres)"] + caps_)
        self.names = " ".join(["rval"] + [f"c{i}" for i in range(len(self.sizes))])

    def values(self, plot, index: int = 0):
        """(R in Ohm, {node: the MIMs' capacitance on it in F}) from an AC plot that
        holds the vectors, at its point `index`."""
        f = plot.scale.real
        r_val = 1.0 / plot["rval"][index].real
        w = 2 * np.pi * f[index]
        cval = {s: plot[f"c{i}"][index].imag / w for i, s in enumerate(self.sizes)}
        c_node = {}
        for node, w_, l_ in self.caps:
            c_node[node] = c_node.get(node, 0.0) + cval[(w_, l_)]
        return r_val, c_node


def run_passives(head: str, folder, passives: Passives):
    """The passives alone at 1 kHz: (R, {node: C})."""
    deck = f"""{head}{passives.lines}
.control
ac lin 1 1k 1k
{passives.lets}
write passives.raw {passives.names}
.endc
.end
"""
    run_deck(deck, folder)
    return passives.values(read_raw(Path(folder) / "passives.raw")[-1])


def equations(gm: float, alpha: float, cz: float, r_val: float, c_node: dict,
              rsrc: float) -> dict:
    """The paper's (6a) and (6b) with equal cells: w0 = sqrt(a2*a3*gm2*gm3/(C1*C2)) and
    Q = G/(a1*gm1)*sqrt(a2*gm2*C2/(a3*gm3*C1)), C1 and C2 the MIMs on Z2 and Z3 plus
    the Z node's own C_z, G = 1/(R + R_src) (finding V3). Returns f0 (Hz), q, c1, c2."""
    try:
        c1 = c_node["Z2"] + cz
        c2 = c_node["Z3"] + cz
    except KeyError:
        raise SpiceError("spice/roubiq_core.spice has no MIM on Z2 or Z3") from None
    w0 = np.sqrt(alpha * alpha * gm * gm / (c1 * c2))
    q = (1.0 / (r_val + rsrc)) / (alpha * gm) * np.sqrt(c2 / c1)
    return {"f0": w0 / (2 * np.pi), "q": q, "c1": c1, "c2": c2}
