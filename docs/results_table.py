"""Writes the results table of README.md from a sign-off run: the value of each row at
each corner (spec/values.csv) and the row's status as signoff printed it
(spec/table.md), both left by `signoff run signoff/roubiq.toml` in
build/signoff/roubiq/. A bench that prints one figure per case (bias: PD release,
1 us ramp, 100 us ramp) shows each, in its order. It judges nothing itself. Prints Markdown; the README's table
is pasted from this output, with the run that made it named above it. Its readers of
the run (rows, values, status, limit) serve docs/datasheet.py too.
    usage: python3 docs/results_table.py [RUN_FOLDER]
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]


def spec_rows():
    """Every row: the locked limits' (locked = True), then the project's."""
    rows = []
    for f in (ROOT / "signoff/roubiq.limits.toml", ROOT / "signoff/roubiq.toml"):
        rows += [dict(r, locked=f.name.endswith("limits.toml"))
                 for r in tomllib.loads(f.read_text()).get("spec", [])]
    return rows


def run_values(run):
    """{(row, where): [value, ...]} from the run's spec/values.csv."""
    values = {}
    with open(Path(run) / "spec/values.csv", newline="") as fh:
        for r in csv.DictReader(fh):
            values.setdefault((r["row"], r["where"]), []).append(r["value"])
    return values


def run_status(run):
    """{row's about text: status} from the run's spec/table.md."""
    status = {}
    lines = (Path(run) / "spec/table.md").read_text().splitlines()
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split(" | ")]
        if len(cells) != 8:
            sys.exit(f"results_table: cannot read a line of table.md: {line}")
        status[cells[0].replace("\\|", "|")] = cells[7]
    return status


def limit(r):
    lo, hi = r.get("min"), r.get("max")
    unit = f" {r['unit']}" if r.get("unit") else ""
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{unit}"
    return f"at least {lo:g}{unit}" if lo is not None else f"at most {hi:g}{unit}"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/roubiq"
    values, status = run_values(run), run_status(run)
    print("| row | limit | " + " | ".join(CORNERS) + " | status |")
    print("|---" * (len(CORNERS) + 3) + "|")
    for r in spec_rows():
        name = r["name"]
        if r.get("samples"):
            got = [(w, v) for (n, w), vs in values.items() if n == name for v in vs]
            nums = [float(v) for _, v in got]
            if r.get("statistic") and nums:
                cell = f"{r['statistic']} {nums[0]:g} over {r['samples']} samples at tt"
            elif nums:
                cell = f"{min(nums):g} to {max(nums):g} over {len(nums)} samples at tt"
            else:
                cell = f"mismatch, {r['samples']} samples at tt: no figure"
            cols = [cell] + [""] * (len(CORNERS) - 1)
        else:
            cols = [" / ".join(values.get((name, c), [])) for c in CORNERS]
            if not any(cols):
                only = [" / ".join(v) for (n, w), v in values.items() if n == name]
                cols = [only[0] if only else ""] + [""] * (len(CORNERS) - 1)
        st = status.get(r.get("about", ""), "not in the run's table")
        print(f"| {name} | {limit(r)} | " + " | ".join(cols) + f" | {st} |")


if __name__ == "__main__":
    main()
