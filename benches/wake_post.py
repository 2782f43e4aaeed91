"""Post script of the wake bench: settling and READY timing from $SIGNOFF_DIR/wake.raw,
against the reference step that the deck printed in run.log from its operating point."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import read_raw, settle_time  # noqa: E402

T_REL = 1.0e-6            # PD's release (start of its 1 ns fall), as wake.sp sets it
plots = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "wake.raw")
tran = plots[-1]
t = tran.scale.real
vout = tran["vout"].real
ref = None
for line in (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text().splitlines():
    if line.startswith("ref_step_mv = "):
        ref = float(line.split("=", 1)[1]) * 1e-3
if ref is None:
    sys.exit("wake: run.log holds no ref_step_mv line")
vdd = float(np.max(tran["v(pd)"].real))


def first_cross(y, level, rising, after):
    m = np.nonzero((t > after) & ((y > level) if rising else (y < level)))[0]
    if m.size == 0:
        return None
    i = m[0]
    return float(t[i - 1] + (level - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1]))


late = (t >= 21e-6) & (t <= 31e-6)
final = float(np.mean(vout[late]))
if abs(final / ref - 1.0) > 0.02:
    sys.exit(f"wake: late LPOUT {final * 1e3:.3f} mV is more than 2 % off its "
             f"reference {ref * 1e3:.3f} mV: no figure")
ts = settle_time(t, vout, ref, 0.01 * abs(ref), t0=T_REL)
t_ok = first_cross(tran["v(xdut.bias_ok)"].real, vdd / 2, True, T_REL)
t_cl = first_cross(tran["v(xdut.clamp)"].real, vdd / 2, False, T_REL)
t_rdy = first_cross(tran["v(ready)"].real, vdd / 2, True, T_REL)
if t_ok is None or t_cl is None:
    sys.exit("wake: BIAS_OK never rose or CLAMP never fell after PD's release")
print(f"settle_us = {ts * 1e6:.4f}")
print(f"bias_ok_us = {(t_ok - T_REL) * 1e6:.4f}")
print(f"clamp_us = {(t_cl - T_REL) * 1e6:.4f}")
if t_rdy is None:
    sys.exit("wake: READY never rose")
print(f"ready_us = {(t_rdy - T_REL) * 1e6:.4f}")
print(f"ready_margin_us = {(t_rdy - T_REL - ts) * 1e6:.4f}")
