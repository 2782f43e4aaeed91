"""Post script of the ac bench: fits lp_f0_mhz, lp_q, lp_gain_db (and the output
pole) to the response that ac.sp wrote in $SIGNOFF_DIR/ac.raw, 1 kHz to 5 MHz."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import fit_biquad, read_raw  # noqa: E402

plot = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "ac.raw")[-1]
# Up to 5 MHz: above it the cells' own poles, which one real pole cannot follow, bend
# the response (a 1 kHz to 10 MHz fit missed by 2.9 % rms at tt); the output pole
# (about 37 MHz) already shows there.
r = fit_biquad(plot.scale.real, plot["hlp"], "lp", pole=True, fmax=5e6)
if r.rms_error > 0.02:
    sys.exit(f"ac: the biquad-and-pole fit misses the response by {r.rms_error:.3f} rms")
print(f"lp_f0_mhz = {r.f0 / 1e6:.5f}")
print(f"lp_q = {r.q:.5f}")
print(f"lp_gain_db = {r.gain_db:.4f}")
print(f"lp_pole_mhz = {r.pole_hz / 1e6:.3f}")
