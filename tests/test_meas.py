"""Tests of roubiq_meas on the inputs made from tests/cases/ (the fixture `cases`
runs tests/cases/make_cases.py: ngspice runs of biquads.cir and tones.cir and damaged
copies of their raw files)."""
import math

import numpy as np
import pytest

from roubiq_meas import RawError, fit_biquad, read_raw, settle_time, thd_dbc

# The values that biquads.cir sets: (variable, f0 in Hz, Q, has the 30 MHz pole).
BIQUADS = [("v(lp1)", 0.96e6, 0.707, False),
           ("v(lpp)", 0.96e6, 0.707, True),
           ("v(lp2)", 1.5e6, 2.0, False)]


@pytest.mark.parametrize("form", ["ascii", "binary"])
@pytest.mark.parametrize("var,f0,q,pole", BIQUADS)
def test_biquad_recovered(cases, form, var, f0, q, pole):
    plot = read_raw(cases / f"biquads_{form}.raw")[0]
    r = fit_biquad(plot.scale.real, plot[var], "lp", pole=pole)
    assert r.f0 == pytest.approx(f0, rel=5e-3)
    assert r.q == pytest.approx(q, rel=5e-3)
    assert r.gain == pytest.approx(1.0, rel=5e-3)
    if pole:
        assert r.pole_hz == pytest.approx(30e6, rel=2e-2)


def test_pole_ignored_biases_fit(cases):
    """Finding R2: a plain second-order fit through the 30 MHz pole is off by more
    than the fit with the pole; the pole fit is what the ac bench uses."""
    plot = read_raw(cases / "biquads_ascii.raw")[0]
    plain = fit_biquad(plot.scale.real, plot["v(lpp)"], "lp", pole=False)
    full = fit_biquad(plot.scale.real, plot["v(lpp)"], "lp", pole=True)
    assert abs(full.f0 / 0.96e6 - 1) < abs(plain.f0 / 0.96e6 - 1)


@pytest.mark.parametrize("form", ["ascii", "binary"])
def test_delay_needs_free_numerator(cases, form):
    """A low-pass behind the 30 MHz pole and a 4 ns delay: the free-numerator fit
    (kind any, as the ac and analytic benches use) recovers f0, Q and the DC gain; a
    fixed low-pass numerator moves f0 and Q further off."""
    plot = read_raw(cases / f"biquads_{form}.raw")[0]
    f = plot.scale.real
    free = fit_biquad(f, plot["v(lpd)"], "any", pole=True, fmax=5e6)
    fixed = fit_biquad(f, plot["v(lpd)"], "lp", pole=True, fmax=5e6)
    assert free.f0 == pytest.approx(0.96e6, rel=1e-3)
    assert free.q == pytest.approx(0.707, rel=1e-3)
    assert free.gain == pytest.approx(1.0, rel=1e-3)
    assert abs(fixed.f0 / 0.96e6 - 1) > 10 * abs(free.f0 / 0.96e6 - 1)


@pytest.mark.parametrize("kind", ["hp", "bp", "bs", "ap"])
def test_other_responses(kind):
    f = np.logspace(3, 8, 201)
    s = 2j * np.pi * f
    w0, q = 2 * np.pi * 1.1e6, 0.65
    num = {"hp": s**2, "bp": s * w0 / q, "bs": s**2 + w0**2,
           "ap": s**2 - s * w0 / q + w0**2}[kind]
    r = fit_biquad(f, -2.0 * num / (s**2 + s * w0 / q + w0**2), kind)
    assert r.f0 == pytest.approx(1.1e6, rel=1e-6)
    assert r.q == pytest.approx(q, rel=1e-6)


@pytest.mark.parametrize("var,expect", [("v(big2)", -40.0), ("v(rev2)", 40.0)])
def test_unequal_tones(cases, var, expect):
    """40 mV and 0.4 mV tones at 100 and 300 kHz, in both orders of size."""
    plot = read_raw(cases / "tones_binary.raw")[0]
    t = plot.scale
    n = 4096
    fs = 1.0 / (t[1] - t[0])
    assert thd_dbc(plot[var][:n], fs, 100e3) == pytest.approx(expect, abs=0.05)


def test_thd_refuses_incoherent_record(cases):
    plot = read_raw(cases / "tones_binary.raw")[0]
    t = plot.scale
    with pytest.raises(ValueError, match="coherent"):
        thd_dbc(plot["v(big2)"][:4000], 1.0 / (t[1] - t[0]), 100e3)


@pytest.mark.parametrize("name,what", [
    ("trunc_ascii", "truncated"),
    ("trunc_binary", "truncated"),
    ("garbled_ascii", "not a complex pair"),
    ("garbled_header", "truncated"),
    ("garbled_binary", "expected 'Values:' or 'Binary:'"),
])
def test_damaged_raw_fails(cases, name, what):
    path = cases / f"{name}.raw"
    with pytest.raises(RawError) as e:
        read_raw(path)
    assert str(path) in str(e.value)
    assert what in str(e.value)


def test_empty_and_missing(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(empty)
    with pytest.raises(RawError, match="cannot be read"):
        read_raw(tmp_path / "missing.raw")


def test_trailing_text_fails(cases, tmp_path):
    bad = tmp_path / "tail.raw"
    bad.write_bytes((cases / "biquads_ascii.raw").read_bytes() + b"0\t1.0,2.0\n")
    with pytest.raises(RawError, match="follows the declared"):
        read_raw(bad)


def test_settle_last_exit():
    t = np.linspace(0, 10e-6, 10001)
    y = 40e-3 * (1 - np.exp(-t / 1e-6) * np.cos(2 * math.pi * 1e6 * t))
    ts = settle_time(t, y, 40e-3, 0.4e-3)
    # the envelope exp(-t/1us) falls below 1 % at 4.6 us; the last exit is before it
    assert 3.5e-6 < ts <= 4.61e-6
    assert abs(y[t > ts + 1e-8] - 40e-3).max() <= 0.4e-3
    with pytest.raises(ValueError, match="ends outside"):
        settle_time(t, y, 50e-3, 0.4e-3)
