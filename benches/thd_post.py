"""Post script of the thd bench: lp_thd_dbc from the coherent record in
$SIGNOFF_DIR/thd.raw (4 periods of 100 kHz, 2048 uniform samples)."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import read_raw, thd_dbc  # noqa: E402

F1, PERIODS, N = 100e3, 4, 2048
plot = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "thd.raw")[-1]
t = plot.scale.real
y = plot["vout"].real
dt = PERIODS / F1 / N
if t.size < N or abs((t[1] - t[0]) - dt) > 1e-6 * dt:
    sys.exit(f"thd: expected {N} uniform samples of {dt:.4e} s, got {t.size}")
y = y[:N]
amp = 2.0 * abs(np.fft.rfft(y)[PERIODS]) / N
if abs(amp / 40e-3 - 1.0) > 0.2:
    sys.exit(f"thd: the fundamental at LPOUT is {amp * 1e3:.2f} mV, not near 40 mV")
print(f"lp_fund_mv = {amp * 1e3:.3f}")
print(f"lp_thd_dbc = {thd_dbc(y, 1.0 / dt, F1):.2f}")
