"""Estimated wire loads for a leaf netlist that is simulated as a schematic.

    python3 wireload.py PLAIN.spice LOADED.spice

Reads the xschem netlist PLAIN.spice (one .subckt) and writes LOADED.spice: the same
netlist with one capacitor from each signal net to the cell's VSS port, 0.8 fF for
each device terminal on that net (architecture, Budgets, 'estimated wire loads': 10 um
of metal 1 at about 0.08 fF/um a terminal). The supplies VDD and VSS get none. A block
that is drawn loses these loads: its extraction replaces them. Every device line's
terminals are the tokens between its name and its model (the last token before the
first NAME=VALUE); a line that cannot be read so stops the script.
"""
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from roubiq_meas.spice import logical_lines  # noqa: E402

FF_PER_TERMINAL = 0.8
SUPPLIES = {"VDD", "VSS"}


def main(src, dst):
    lines = logical_lines(Path(src).read_text())
    sub = [k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    end = [k for k, ln in enumerate(lines) if ln.lower().startswith(".ends")]
    if len(sub) != 1 or len(end) != 1 or end[0] < sub[0]:
        sys.exit(f"wireload: {src} must hold exactly one .subckt ... .ends")
    ports = lines[sub[0]].split()[2:]
    if "VSS" not in ports:
        sys.exit(f"wireload: {src}: the subcircuit has no VSS port")
    count = Counter()
    for ln in lines[sub[0] + 1:end[0]]:
        tok = ln.split()
        if not tok or tok[0][0] in "*.":
            continue
        if tok[0][0].upper() not in "XMRC":
            sys.exit(f"wireload: {src}: unexpected device line: {ln[:60]}")
        first_param = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        nets = tok[1:first_param - 1]
        if len(nets) < 2:
            sys.exit(f"wireload: {src}: cannot read the terminals of: {ln[:60]}")
        count.update(n for n in nets if n.upper() not in SUPPLIES)
    caps = [f"Cwl_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} VSS "
            f"{FF_PER_TERMINAL * n:.1f}f" for net, n in sorted(count.items())]
    head = [f"* estimated wire loads added by wireload.py ({FF_PER_TERMINAL} fF a device "
            f"terminal, {len(caps)} nets); the plain netlist is {src}"]
    text = Path(src).read_text().splitlines()
    k_end = max(i for i, ln in enumerate(text) if ln.lower().startswith(".ends"))
    Path(dst).write_text("\n".join(text[:k_end] + head + caps + text[k_end:]) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 wireload.py PLAIN.spice LOADED.spice")
    main(sys.argv[1], sys.argv[2])
