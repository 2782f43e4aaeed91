"""Tests of the Verilog-A model (model/roubiq.va) on its own: OpenVAF compiles it into a
temporary folder and ngspice runs it in the bench-side parts of
benches/model_fixture.spice, with parameters unlike any corner's. A missing openvaf or
ngspice fails the tests."""
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import fit_biquad, read_raw  # noqa: E402
from roubiq_meas.blocks import deck_body  # noqa: E402

PAR = {"f0": 1.1e6, "q": 0.65, "gain": 0.9, "a3": -2.0, "t_on": 1.2e-6}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "roubiq.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/roubiq.va"), "-o", str(out)],
                   check=True, capture_output=True)
    return out


def run(osdi, folder, sources, control):
    deck = f"""* roubiq model test
.param vdd=1.8 {' '.join(f'{k}={v}' for k, v in PAR.items())}
{deck_body(ROOT / 'benches/model_fixture.spice')}
Vdd VDD 0 {{vdd}}
{sources}
.control
pre_osdi {osdi}
{control}
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "t.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True,
                       text=True)
    assert r.returncode == 0 and not re.search(r"^Error", r.stdout + r.stderr, re.M), \
        r.stdout + r.stderr
    return read_raw(folder / "out.raw")[-1]


def test_ac_is_its_biquad(osdi, tmp_path):
    """The AC response is gain*w0^2/(s^2 + s*w0/q + w0^2): the ac bench's fit recovers
    f0, q and the DC gain."""
    p = run(osdi, tmp_path, "Vpd PD 0 0\nVin VINS REF DC 0 AC 1",
            "ac dec 40 1k 100Meg\nlet h = v(lpout) - v(ref)\nwrite out.raw h")
    r = fit_biquad(p.scale.real, p["h"], "any", pole=False, fmax=5e6)
    assert r.f0 == pytest.approx(PAR["f0"], rel=1e-6)
    assert r.q == pytest.approx(PAR["q"], rel=1e-6)
    assert r.gain == pytest.approx(PAR["gain"], rel=1e-6)


def test_large_input_compresses(osdi, tmp_path):
    """The input form vs*tanh(u/vs), a3 = -1/(3*vs^2): monotonic, compressing, with the
    small-signal slope gain and the third-order term a3."""
    p = run(osdi, tmp_path,
            ".options reltol=1e-8 vntol=1e-12\nVpd PD 0 0\nVin VINS REF DC 0",
            "dc vin -1 1 0.01\nlet y = v(lpout) - v(ref)\nwrite out.raw y")
    u, y = p.scale.real, p["y"].real
    assert np.all(np.diff(y) > 0)
    vs = np.sqrt(-1 / (3 * PAR["a3"]))
    assert np.allclose(y, PAR["gain"] * vs * np.tanh(u / vs), rtol=1e-6, atol=1e-9)
    assert abs(y[-1]) < PAR["gain"] * vs


def test_power_down_and_wake(osdi, tmp_path):
    """PD high: LPOUT at REF. PD released at 1 us: the filter wakes t_on later and then
    settles from zero to its step; PD high again: back to REF."""
    p = run(osdi, tmp_path,
            "Vpd PD 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 8u 0 8.001u {vdd})\nVin VINS REF 40m",
            "tran 5n 10u\nlet y = v(lpout) - v(ref)\nwrite out.raw y")
    t, y = p.scale.real, p["y"].real
    vs = np.sqrt(-1 / (3 * PAR["a3"]))
    step = PAR["gain"] * vs * np.tanh(40e-3 / vs)
    assert np.max(np.abs(y[t < 1e-6])) < 1e-9
    assert np.max(np.abs(y[t < 1e-6 + 0.97 * PAR["t_on"]])) < 1e-3 * step
    late = y[(t > 6e-6) & (t < 8e-6)]
    assert np.allclose(late, step, rtol=1e-4)
    wake = t[np.nonzero(y > 0.01 * step)[0][0]] - 1e-6
    assert PAR["t_on"] < wake < PAR["t_on"] + 0.1e-6
    assert np.max(np.abs(y[t > 9e-6])) < 1e-6 * step


def test_defaults_are_the_tt_row():
    """roubiq.va's default parameters are the tt row of model/roubiq_params.csv."""
    va = (ROOT / "model/roubiq.va").read_text()
    lines = (ROOT / "model/roubiq_params.csv").read_text().splitlines()
    assert lines[0].startswith("# written by python3 model/params.py")
    tt = next(r for r in csv.DictReader(lines[1:]) if r["corner"] == "tt")
    for name, col in (("f0", "f0_hz"), ("q", "q"), ("gain", "gain"), ("a3", "a3_per_v2"),
                      ("t_on", "t_on_s")):
        m = re.search(rf"parameter real {name} = ([-+.\deE]+)", va)
        assert m, name
        assert float(m.group(1)) == pytest.approx(float(tt[col]), rel=1e-9), name
