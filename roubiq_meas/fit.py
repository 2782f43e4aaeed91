"""Second-order (biquad) fit of a complex frequency response.

    H(s) = (b2*s^2 + b1*s + b0) / (s^2 + s*w0/Q + w0^2) * [1 / (1 + s/wp)]

The numerator's free terms follow the kind of response (lp: b0; bp: b1; hp: b2;
bs: b2 and b0; ap or any: all three). "any" is the form for a response read through
stage delays: a delay bends the phase like a pair of right-half-plane zeros, which a
fixed numerator can only absorb by moving the poles (a low-pass behind a 4 ns delay,
fitted as lp to 5 MHz, reads f0 0.45 % high; as any, within 1e-5); its gain is the DC
gain b0/w0^2. The optional real pole wp stands for the output
pole (R_L with the sample capacitor) so that it does not bias f0 and Q. A linear
(Levy) fit gives the start; scipy's least_squares refines all parameters on the
complex relative error.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

_TERMS = {"lp": (0,), "bp": (1,), "hp": (2,), "bs": (0, 2), "ap": (0, 1, 2),
          "any": (0, 1, 2)}


@dataclass
class FitResult:
    f0: float            # Hz
    q: float
    gain: float          # |H| of the response's own gain: lp at DC, hp at HF, bp at f0
    pole_hz: float | None
    b: tuple[float, float, float]   # numerator b0, b1, b2 in the normalised frequency
    rms_error: float     # rms of the relative complex error over the fitted points

    @property
    def gain_db(self) -> float:
        return 20.0 * np.log10(abs(self.gain))


def _model(x, s, terms, pole):
    lw0, lq = np.clip(x[0], -60.0, 60.0), np.clip(x[1], -60.0, 60.0)
    w0 = np.exp(lw0)
    q = np.exp(lq)
    b = np.zeros(3)
    for j, t in enumerate(terms):
        b[t] = x[2 + j]
    h = (b[2] * s**2 + b[1] * s + b[0]) / (s**2 + s * w0 / q + w0**2)
    if pole:
        h = h / (1.0 + s / np.exp(np.clip(x[2 + len(terms)], -60.0, 60.0)))
    return h


def fit_biquad(freq, h, kind: str = "lp", pole: bool = False,
               fmin: float | None = None, fmax: float | None = None) -> FitResult:
    """Fit f0, Q and gain (and a real pole with pole=True) to a response h(freq)."""
    if kind not in _TERMS:
        raise ValueError(f"kind {kind!r} is not one of {', '.join(_TERMS)}")
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 8:
        raise ValueError("freq and h must be equal 1-D arrays of at least 8 points")
    if np.any(~np.isfinite(f)) or np.any(~np.isfinite(h)) or np.any(f <= 0):
        raise ValueError("freq must be positive and h finite")
    sel = np.ones(f.size, dtype=bool)
    if fmin is not None:
        sel &= f >= fmin
    if fmax is not None:
        sel &= f <= fmax
    f, h = f[sel], h[sel]
    if f.size < 8:
        raise ValueError("fewer than 8 points lie in the fitted band")
    # Normalise frequency to the geometric middle of the band for conditioning.
    fn = float(np.sqrt(f[0] * f[-1]))
    s = 1j * f / fn
    terms = _TERMS[kind]

    # Levy: h*D(s) = sum b_t s^t, linear in D's and the b_t (weighted 1/|h|), with
    # D = s^2 + a1 s + a0, or with a pole D = d3 s^3 + s^2 + a1 s + a0.
    scale = np.maximum(np.abs(h), 1e-3 * np.max(np.abs(h)))
    cols = [h * s, h] + [-(s**t) for t in terms]
    if pole:
        cols.append(h * s**3)
    A = np.stack(cols, axis=1) / scale[:, None]
    y = -(h * s**2) / scale
    Ar = np.concatenate([A.real, A.imag])
    yr = np.concatenate([y.real, y.imag])
    sol, *_ = np.linalg.lstsq(Ar, yr, rcond=None)
    a1, a0 = sol[0], sol[1]
    bstart = list(sol[2:2 + len(terms)])
    wp = 10.0 * f[-1] / fn
    if pole:
        d3 = sol[-1]
        roots = np.roots([d3, 1.0, a1, a0]) if d3 != 0 else np.array([])
        real = [r for r in roots if abs(r.imag) < 1e-9 * abs(r) and r.real < 0]
        pair = [r for r in roots if abs(r.imag) >= 1e-9 * abs(r)]
        if len(real) == 1 and len(pair) == 2:
            wp = -real[0].real
            a0 = abs(pair[0]) ** 2
            a1 = -2.0 * pair[0].real
            bstart = [b / (d3 * wp) for b in bstart]   # D = d3*(s+wp)*(s^2+a1 s+a0)
    if a0 <= 0 or a1 <= 0:
        # Fall back to the band's middle and Q = 0.7 when the linear start is unphysical.
        a0, a1 = 1.0, 1.0 / 0.7
    w0 = np.sqrt(a0)
    q = w0 / a1
    x0 = [np.log(w0), np.log(q)] + bstart
    if pole:
        x0.append(np.log(wp))

    def resid(x):
        e = (_model(x, s, terms, pole) - h) / scale
        return np.concatenate([e.real, e.imag])

    res = least_squares(resid, x0, method="lm", xtol=1e-14, ftol=1e-14, gtol=1e-14,
                        max_nfev=20000)
    if not res.success:
        raise RuntimeError(f"biquad fit did not converge: {res.message}")
    x = res.x
    w0 = np.exp(x[0])
    q = np.exp(x[1])
    b = np.zeros(3)
    for j, t in enumerate(terms):
        b[t] = x[2 + j]
    pole_hz = float(np.exp(x[2 + len(terms)]) * fn) if pole else None
    if kind == "lp":
        gain = b[0] / w0**2
    elif kind == "hp":
        gain = b[2]
    elif kind == "bp":
        gain = b[1] * q / w0
    elif kind == "bs":
        gain = b[2]
    else:
        gain = b[0] / w0**2
    rms = float(np.sqrt(np.mean(np.abs(resid(x)) ** 2)))
    return FitResult(f0=float(w0 * fn), q=float(q), gain=float(gain), pole_hz=pole_hz,
                     b=(float(b[0]), float(b[1]), float(b[2])), rms_error=rms)
