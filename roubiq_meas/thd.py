"""THD from a coherent FFT.

The record must hold a whole number of periods of the fundamental, sampled uniformly,
so that the fundamental and its harmonics fall exactly on FFT bins (no window). The
fundamental is the bin of the given frequency, never the largest bin, so a harmonic
larger than the fundamental gives a positive figure.
"""
from __future__ import annotations

import numpy as np


def thd_dbc(samples, fs: float, f1: float, harmonics: int = 9,
            tol: float = 1e-6) -> float:
    """THD in dBc of uniformly sampled data: harmonics 2..harmonics against f1."""
    x = np.asarray(samples, dtype=float)
    n = x.size
    if x.ndim != 1 or n < 16:
        raise ValueError("need a 1-D record of at least 16 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record holds a value that is not finite")
    cycles = f1 * n / fs
    k = int(round(cycles))
    if k < 1 or abs(cycles - k) > tol * max(1.0, cycles):
        raise ValueError(f"record is not coherent: {cycles:.6f} periods of f1")
    if harmonics * k >= n // 2:
        raise ValueError("the highest harmonic lies above the Nyquist frequency")
    spec = np.fft.rfft(x - np.mean(x))
    p1 = abs(spec[k]) ** 2
    if p1 == 0.0:
        raise ValueError("the fundamental is zero")
    ph = sum(abs(spec[m * k]) ** 2 for m in range(2, harmonics + 1))
    if ph == 0.0:
        return float("-inf")
    return float(10.0 * np.log10(ph / p1))
