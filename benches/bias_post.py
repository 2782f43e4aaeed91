"""Post script of the bias bench: start_us and startup_final_pa for each case from
$SIGNOFF_DIR/bias.raw, against the reference current that the deck printed in run.log
from its operating point."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import read_raw, settle_time  # noqa: E402

CASES = [("ia", "sa", "PD release", 2.0e-6), ("ib", "sb", "1 us ramp", 2e-6),
         ("ic", "sc", "100 us ramp", 101e-6)]
out = Path(os.environ["SIGNOFF_DIR"])
ref = None
for line in (out / "run.log").read_text().splitlines():
    if line.startswith("ref_bias_ua = "):
        ref = float(line.split("=", 1)[1]) * 1e-6
if ref is None:
    sys.exit("bias: run.log holds no ref_bias_ua line")
if ref < 2e-6:
    sys.exit(f"bias: the reference current is {ref * 1e6:.3f} uA: the bias is off")
tran = read_raw(out / "bias.raw")[-1]
t = tran.scale.real
bad = 0
for var, su, what, t0 in CASES:
    i = tran[var].real
    late = t >= t[-1] - 10e-6
    final = float(np.mean(i[late]))
    if abs(final / ref - 1.0) > 0.02:
        print(f"bias: {what}: late current {final * 1e6:.3f} uA is more than 2 % off "
              f"the reference {ref * 1e6:.3f} uA: no figure", file=sys.stderr)
        bad += 1
        continue
    ts = settle_time(t, i, ref, 0.01 * ref, t0=t0)
    inject = float(np.mean(tran[su].real[late]))
    print(f"# {what}")
    print(f"start_us = {ts * 1e6:.4f}")
    print(f"startup_final_pa = {inject * 1e12:.3f}")
sys.exit(1 if bad else 0)
