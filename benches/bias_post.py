"""Post script of the bias bench: start_us and startup_final_pa for each case from
$SIGNOFF_DIR/bias.raw, against the reference current that the deck printed in run.log
from its operating point.

start_us counts from PD's release (case a) or from the case's VDD reaching 1.62 V
(cases b and c, read from the saved supply). A bias that never settles (no usable
reference, or a late mean more than 2 % off it) prints as start_us the time from that
event to the end of the run, which fails its row; the log says that it is a bound."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import read_raw, settle_time  # noqa: E402

T_REL = 2.0e-6            # PD's release in case a, as bias.sp sets it
V_START = 1.62            # supply ramps count from VDD reaching the lowest supply
# (case, injector sum, what, supply vector or None for case a)
CASES = [("ia", "sa", "PD release", None), ("ib", "sb", "1 us ramp", "v(vddb)"),
         ("ic", "sc", "100 us ramp", "v(vddc)")]
out = Path(os.environ["SIGNOFF_DIR"])
ref = None
for line in (out / "run.log").read_text().splitlines():
    if line.startswith("ref_bias_ua = "):
        ref = float(line.split("=", 1)[1]) * 1e-6
if ref is None:
    sys.exit("bias: run.log holds no ref_bias_ua line")
tran = read_raw(out / "bias.raw")[-1]
t = tran.scale.real
late = t >= t[-1] - 10e-6


def first_rise(y, level):
    m = np.nonzero(y >= level)[0]
    if m.size == 0:
        return None
    i = int(m[0])
    if i == 0:
        return float(t[0])
    return float(t[i - 1] + (level - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1]))


for var, su, what, vdd in CASES:
    t0 = T_REL
    if vdd is not None:
        t0 = first_rise(tran[vdd].real, V_START)
        if t0 is None:
            sys.exit(f"bias: {what}: VDD never reaches {V_START} V in the run")
    i = tran[var].real
    final = float(np.mean(i[late]))
    print(f"# {what}")
    if ref < 2e-6 or abs(final / ref - 1.0) > 0.02:
        bound = t[-1] - t0
        print(f"bias: {what}: the bias never settles (reference {ref * 1e6:.3f} uA, "
              f"late current {final * 1e6:.3f} uA); start_us is a bound, the time "
              f"from the event to the end of the run", file=sys.stderr)
        print(f"start_us = {bound * 1e6:.4f}")
        continue
    ts = settle_time(t, i, ref, 0.01 * ref, t0=t0)
    inject = float(np.mean(tran[su].real[late]))
    print(f"start_us = {ts * 1e6:.4f}")
    print(f"startup_final_pa = {inject * 1e12:.3f}")
