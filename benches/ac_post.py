"""Post script of the ac bench: fits lp_f0_mhz, lp_q, lp_gain_db (and the output
pole) to the response that ac.sp wrote in $SIGNOFF_DIR/ac.raw, 1 kHz to 5 MHz."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from roubiq_meas import fit_biquad, read_raw  # noqa: E402

plot = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "ac.raw")[-1]
# Up to 5 MHz: above it the cells' own poles bend the response further. The numerator
# is free (kind "any"): the cells' stage delays act as right-half-plane zeros, which a
# fixed low-pass numerator with one pole absorbed by moving f0 up 1.6 % at tt (a
# 10 MHz 'pole' and 0.8 % rms; the free form fits to 0.02 % rms and gives the same
# poles as the core's four other outputs).
r = fit_biquad(plot.scale.real, plot["hlp"], "any", pole=True, fmax=5e6)
if r.rms_error > 0.02:
    sys.exit(f"ac: the biquad-and-pole fit misses the response by {r.rms_error:.3f} rms")
print(f"lp_f0_mhz = {r.f0 / 1e6:.5f}")
print(f"lp_q = {r.q:.5f}")
print(f"lp_gain_db = {r.gain_db:.4f}")
print(f"lp_pole_mhz = {r.pole_hz / 1e6:.3f}")
