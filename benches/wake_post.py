"""Post script of the wake bench: settling and READY timing from $SIGNOFF_DIR/wake.raw,
against the reference step that the deck printed in run.log from its operating point.

A macro that never settles (a reference step under 20 mV, or a late mean more than 2 %
off it) prints as settle_us the time from PD's release to the end of the run, which
fails wake_settle; the log says that it is a bound. A READY that never rises ends the
script with an error (no ready_margin_us)."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import read_raw, settle_time  # noqa: E402

T_REL = 1.0e-6            # PD's release (start of its 1 ns fall), as wake.sp sets it
MIN_STEP = 20e-3          # a smaller reference step means the macro is off
out = Path(os.environ["SIGNOFF_DIR"])
tran = read_raw(out / "wake.raw")[-1]
t = tran.scale.real
vout = tran["vout"].real
ref = None
for line in (out / "run.log").read_text().splitlines():
    if line.startswith("ref_step_mv = "):
        ref = float(line.split("=", 1)[1]) * 1e-3
if ref is None:
    sys.exit("wake: run.log holds no ref_step_mv line")
vdd = float(np.max(tran["v(pd)"].real))
bound = float(t[-1]) - T_REL


def first_cross(y, level, rising, after):
    m = np.nonzero((t > after) & ((y > level) if rising else (y < level)))[0]
    if m.size == 0:
        return None
    i = m[0]
    return float(t[i - 1] + (level - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1]))


def say(msg):
    print(f"wake: {msg}", file=sys.stderr)


late = (t >= 21e-6) & (t <= 31e-6)
final = float(np.mean(vout[late]))
if abs(ref) < MIN_STEP or abs(final / ref - 1.0) > 0.02:
    say(f"LPOUT never settles (reference step {ref * 1e3:.3f} mV, late mean "
        f"{final * 1e3:.3f} mV): settle_us is a bound, the time from the release to "
        f"the end of the run")
    ts = bound
else:
    ts = settle_time(t, vout, ref, 0.01 * abs(ref), t0=T_REL)
print(f"settle_us = {ts * 1e6:.4f}")
t_ok = first_cross(tran["v(xdut.bias_ok)"].real, vdd / 2, True, T_REL)
t_cl = first_cross(tran["v(xdut.clamp)"].real, vdd / 2, False, T_REL)
t_rdy = first_cross(tran["v(ready)"].real, vdd / 2, True, T_REL)
if t_ok is None:
    say("BIAS_OK never rose after PD's release: no bias_ok_us")
else:
    print(f"bias_ok_us = {(t_ok - T_REL) * 1e6:.4f}")
if t_cl is None:
    say("CLAMP never fell after PD's release: no clamp_us")
else:
    print(f"clamp_us = {(t_cl - T_REL) * 1e6:.4f}")
if t_rdy is None:
    # No figure can stand for a READY that never rises (any bound would pass
    # ready_after_settle), so the run fails and the row has no value: an error.
    sys.exit("wake: READY never rose after PD's release: no ready_margin_us")
print(f"ready_us = {(t_rdy - T_REL) * 1e6:.4f}")
print(f"ready_margin_us = {(t_rdy - T_REL - ts) * 1e6:.4f}")
