"""Settling time as the last exit from a band around a reference value."""
from __future__ import annotations

import numpy as np


def settle_time(t, y, final: float, band: float, t0: float = 0.0) -> float:
    """Time from t0 to the last instant at which y lies outside final +- band.

    The crossing is interpolated linearly between samples. Returns 0 if y never
    leaves the band after t0. Raises if the record ends outside the band."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and y must be equal 1-D arrays")
    if band <= 0:
        raise ValueError("band must be positive")
    m = t >= t0
    t, y = t[m], y[m]
    out = np.abs(y - final) > band
    if out[-1]:
        raise ValueError("the record ends outside the band")
    if not np.any(out):
        return 0.0
    i = int(np.nonzero(out)[0][-1])          # last sample outside; i+1 is inside
    e0 = abs(y[i] - final) - band
    e1 = abs(y[i + 1] - final) - band
    frac = e0 / (e0 - e1) if e0 != e1 else 0.0
    return float(t[i] + frac * (t[i + 1] - t[i]) - t0)
