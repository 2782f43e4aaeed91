"""Writes the roubiq_meas test inputs in tests/cases/ (run from the project root:
python3 tests/cases/make_cases.py). The good raw files come from ngspice runs of
biquads.cir and tones.cir; the damaged ones are cut or overwritten copies of them:
- trunc_ascii.raw:  biquads_ascii.raw cut in the middle of its data
- trunc_binary.raw: biquads_binary.raw missing its last 100 bytes
- garbled_ascii.raw: one number of biquads_ascii.raw replaced by text
- garbled_header.raw: biquads_ascii.raw with 'No. Points' made larger than the data
- garbled_binary.raw: biquads_binary.raw with its variable count changed
"""
import subprocess
from pathlib import Path

here = Path(__file__).resolve().parent
for deck in ("biquads.cir", "tones.cir"):
    subprocess.run(["ngspice", "-b", deck], cwd=here, check=True,
                   stdout=subprocess.DEVNULL)

a = (here / "biquads_ascii.raw").read_bytes()
b = (here / "biquads_binary.raw").read_bytes()
(here / "trunc_ascii.raw").write_bytes(a[: len(a) // 2])
(here / "trunc_binary.raw").write_bytes(b[:-100])
text = a.decode("ascii")
head, values = text.split("Values:\n", 1)
lines = values.split("\n")
lines[40] = lines[40].split(",")[0] + ",oops"
(here / "garbled_ascii.raw").write_text(head + "Values:\n" + "\n".join(lines))
import re
n = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
(here / "garbled_header.raw").write_text(
    text.replace(f"No. Points: {n}", f"No. Points: {n + 5}", 1))
bt = b.replace(b"No. Variables: 4", b"No. Variables: 3", 1)
assert bt != b
(here / "garbled_binary.raw").write_bytes(bt)
print("cases written in", here)
