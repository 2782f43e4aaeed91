"""Writes the roubiq_meas test inputs into a folder (tests/conftest.py calls it once
per pytest session, into a temporary folder; by hand:
python3 tests/cases/make_cases.py OUTDIR). The good raw files come from ngspice runs of
biquads.cir and tones.cir in tests/cases/; the damaged ones are cut or overwritten
copies of them:
- trunc_ascii.raw:  biquads_ascii.raw cut in the middle of its data
- trunc_binary.raw: biquads_binary.raw missing its last 100 bytes
- garbled_ascii.raw: one number of biquads_ascii.raw replaced by text
- garbled_header.raw: biquads_ascii.raw with 'No. Points' made larger than the data
- garbled_binary.raw: biquads_binary.raw with its variable count changed
No raw file is committed: they are waveforms, made anew by each run.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def make_cases(out: Path) -> Path:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for deck in ("biquads.cir", "tones.cir"):
        shutil.copy(HERE / deck, out / deck)
        subprocess.run(["ngspice", "-b", deck], cwd=out, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    a = (out / "biquads_ascii.raw").read_bytes()
    b = (out / "biquads_binary.raw").read_bytes()
    (out / "trunc_ascii.raw").write_bytes(a[: len(a) // 2])
    (out / "trunc_binary.raw").write_bytes(b[:-100])
    text = a.decode("ascii")
    head, values = text.split("Values:\n", 1)
    lines = values.split("\n")
    lines[40] = lines[40].split(",")[0] + ",oops"
    (out / "garbled_ascii.raw").write_text(head + "Values:\n" + "\n".join(lines))
    n = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    (out / "garbled_header.raw").write_text(
        text.replace(f"No. Points: {n}", f"No. Points: {n + 5}", 1))
    bt = b.replace(b"No. Variables: 5", b"No. Variables: 3", 1)
    if bt == b:
        raise RuntimeError("biquads_binary.raw has no 'No. Variables: 5' line to garble")
    (out / "garbled_binary.raw").write_bytes(bt)
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTDIR")
    print("cases written in", make_cases(Path(sys.argv[1])))
