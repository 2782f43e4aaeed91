"""ROUBIQ model (command bench): the Verilog-A model of the LP path (model/roubiq.va)
against the transistors, at the corner that signoff sets.

The model's parameters come from block benches at that corner, never from a fit to
the whole macro's response. Each deck is $SIGNOFF_HEADER, $SIGNOFF_NETLIST and a body:
  - f0 and q: the lone ZC-CFTA (benches/cell.sp, read by benches/cell_post.py: Gm,
    alpha, C_z) and lone copies of the core's resistor and MIM units, by the paper's
    (6a) and (6b) with R + R_src, and C1 and C2 the MIMs plus C_z (roubiq_meas.blocks,
    as the analytic bench);
  - gain = Gm1 * rt: rt the output stage's transresistance, out_stage alone on its
    bias (benches/model_out.sp); Gm1 the lone cell's Gm (at DC the LP current is
    Gm1*VIN);
  - a3: the lone cell's XP1 current against a DC sweep of its Z input, -60 to +60 mV
    about REF (the circuit of benches/cell.sp), fitted with the model's form
    i0 + Gm*vs*tanh(u/vs), a3 = -1/(3*vs^2) (the cubic i0 + Gm*(u + a3*u^3) where the
    transfer expands, a3 >= 0);
  - t_on: PD's release to CLAMP's fall, cgm_bias with pd_logic (benches/model_ton.sp).
The parameters go to $SIGNOFF_DIR/model_params.spice. The model alone then runs in
ngspice (benches/model_ac.sp with benches/model_fixture.spice: AC, and a 100 kHz,
40 mV transient), and the whole macro in its own AC run (the deck of benches/ac.sp,
fixture and all). Both responses are fitted as benches/ac_post.py fits the macro's
(roubiq_meas.fit_biquad: free numerator, to 5 MHz; a fit that misses by more than 2 %
rms gives no figure), the macro's with the one real pole of its output, the model's
without (its output is an ideal source). The macro's run goes in parallel with the block
benches (two ngspice runs at a time).

Prints f0_err_pct = |f0_model/f0_tr - 1| * 100 (row model_f0), model_f0_mhz,
tr_f0_mhz, model_q, tr_q, q_err_pct, the parameters (f0_mhz, q, gain, a3, t_on_us),
the block figures they come from, tr_gain (the macro's LPOUT/VIN at 1 kHz) and
model_thd_dbc (harmonics 2 to 9, coherent FFT). Exits non-zero when a simulation fails
or a figure cannot be made; a macro, cell, bias or output stage that is off at its
operating point ends its run with an error."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import (SpiceError, command_env, fit_biquad,  # noqa: E402
                         fixture_text, read_raw, run_deck, thd_dbc)
from roubiq_meas.blocks import (Passives, core_devices, deck_body,  # noqa: E402
                                equations, fixture_rsrc, netlist_part, run_cell,
                                run_passives)

OTA_SPAN = 60e-3              # the DC sweep of Z about REF, each side (V)
THD_F1, THD_PERIODS, THD_N = 100e3, 4, 2048   # as benches/model_ac.sp records it


def die(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def fit_lp(f, h, what, pole=True):
    """The LP fit of benches/ac_post.py: a biquad with a free numerator and one real
    pole (pole=True), to 5 MHz."""
    r = fit_biquad(f, h, "any", pole=pole, fmax=5e6)
    if r.rms_error > 0.02:
        raise SpiceError(f"the {what} fit misses its response by {r.rms_error:.3f} rms")
    return r


def macro_ac(head, netlist, folder):
    """The macro's LPOUT response: benches/ac.sp with its fixture (less the SPICE levels
    that the simulated netlist defines), in its own run."""
    fixture = ROOT / "benches/fixture.spice"
    body = deck_body(ROOT / "benches/ac.sp").replace(
        f".include {fixture.resolve()}\n", fixture_text(fixture, netlist))
    if "XDUT " not in body:
        raise SpiceError("benches/ac.sp does not include benches/fixture.spice")
    # Under signoff's own .spiceinit, as signoff runs the ac bench's deck.
    run_deck(head + body, folder, init=None)
    plot = read_raw(Path(folder) / "ac.raw")[-1]
    return plot.scale.real, plot["hlp"]


def ota_transfer(head, folder):
    """(u, i): the lone cell's XP1 current against a DC sweep of v(Z) - v(REF)."""
    deck = head + netlist_part(ROOT / "benches/cell.sp") + f"""
.control
dc vz {-OTA_SPAN} {OTA_SPAN} 2m
let ixp1 = i(vxp1)
let ivdd = -i(vdd)
write model_ota.raw ixp1 ivdd
.endc
.end
"""
    run_deck(deck, folder)
    plot = read_raw(Path(folder) / "model_ota.raw")[-1]
    u, i = plot.scale.real, plot["ixp1"].real
    ivdd = plot["ivdd"].real
    if np.min(ivdd) < 20e-6:
        raise SpiceError(f"the lone cell and its bias draw {np.min(ivdd) * 1e6:.2f} uA "
                         "in the sweep: they are off")
    return u, i


def fit_a3(u, i):
    """The model's input form fitted to the OTA's DC transfer: (a3, Gm, rms error as a
    fraction of the full-scale current)."""
    c = np.polyfit(u, i, 5)
    gm0, c3 = c[4], c[2]
    if gm0 <= 0:
        raise SpiceError(f"the OTA's DC slope is {gm0 * 1e6:.3f} uA/V")
    full = gm0 * OTA_SPAN
    if c3 < 0:
        def res(x):
            vs = np.exp(x[2])
            return (x[0] + x[1] * vs * np.tanh(u / vs) - i) / full
        vs0 = np.sqrt(-gm0 / (3 * c3))
        r = least_squares(res, [c[5], gm0, np.log(vs0)], x_scale=[full, gm0, 1.0])
        if not r.success:
            raise SpiceError(f"the tanh fit of the OTA's transfer failed: {r.message}")
        vs = np.exp(r.x[2])
        return -1.0 / (3.0 * vs * vs), float(r.x[1]), float(np.sqrt(np.mean(r.fun ** 2)))
    # An expanding transfer: the cubic, by linear least squares.
    a = np.column_stack([np.ones_like(u), u, u ** 3])
    (i0, g, g3), *_ = np.linalg.lstsq(a, i, rcond=None)
    rms = float(np.sqrt(np.mean(((a @ [i0, g, g3]) - i) ** 2)) / full)
    return float(g3 / g), float(g), rms


def out_rt(head, folder):
    """The output stage's transresistance (Ohm) at 1 kHz."""
    run_deck(head + deck_body(ROOT / "benches/model_out.sp"), folder)
    rt = read_raw(Path(folder) / "model_out.raw")[-1]["rt"][0]
    if abs(rt.imag) > 1e-3 * abs(rt.real):
        raise SpiceError(f"the output stage's transresistance at 1 kHz is {rt} Ohm, "
                         "not real")
    return float(rt.real)


def wake_delay(head, folder):
    """t_on (s): from the start of PD's fall (1 us) to CLAMP's fall through VDD/2."""
    t_rel = 1.0e-6
    run_deck(head + deck_body(ROOT / "benches/model_ton.sp"), folder)
    tran = read_raw(Path(folder) / "model_ton.raw")[-1]
    t = tran.scale.real
    clamp = tran["v(clamp)"].real
    half = 0.5 * float(np.max(tran["v(pd)"].real))
    if clamp[0] < half:
        raise SpiceError("CLAMP is low before PD's release")
    m = np.nonzero((t > t_rel) & (clamp < half))[0]
    if m.size == 0:
        raise SpiceError(f"CLAMP never falls in the {t[-1] * 1e6:.1f} us run: the bias "
                         "does not start")
    k = m[0]
    tc = t[k - 1] + (half - clamp[k - 1]) / (clamp[k] - clamp[k - 1]) * (t[k] - t[k - 1])
    return float(tc - t_rel)


def main():
    try:
        out, header, netlist = command_env()
    except SpiceError as e:
        die(str(e))
    head = f"* ROUBIQ model\n.include {header}\n.include {netlist}\n"
    pool = ThreadPoolExecutor(max_workers=1)
    try:
        tr_job = pool.submit(macro_ac, head, netlist, out / "macro")
        cell = run_cell(head, out / "cell")
        gm, alpha, cz = (cell["cell_gm_uas"] * 1e-6, cell["cell_alpha"],
                         cell["cell_cz_pf"] * 1e-12)
        r_val, c_node = run_passives(head, out / "passives", Passives(*core_devices()))
        eqs = equations(gm, alpha, cz, r_val, c_node, fixture_rsrc())
        u, i = ota_transfer(head, out / "ota")
        a3, ota_gm, ota_rms = fit_a3(u, i)
        rt = out_rt(head, out / "out")
        t_on = wake_delay(head, out / "ton")
        par = {"f0": eqs["f0"], "q": eqs["q"], "gain": gm * rt, "a3": a3, "t_on": t_on}
        params = out / "model_params.spice"
        params.write_text(
            "* Parameters of the Verilog-A model from the block benches of this run\n"
            + ".param " + " ".join(f"{k}={v:.6g}" for k, v in par.items()) + "\n")
        mdir = out / "model"
        # The model deck runs under signoff's own .spiceinit, which loads the compiled
        # model that the configuration names ([spice] osdi) and sets one thread.
        run_deck(f"* ROUBIQ model alone\n.include {header}\n.include {params}\n"
                 + deck_body(ROOT / "benches/model_ac.sp"), mdir, init=None)
        mac = read_raw(mdir / "model_ac.raw")[-1]
        # The model's LPOUT is an ideal source: its response has no output pole for the
        # fit's real pole to stand for, and with a free numerator a pole that is not
        # there cannot be told apart from a numerator zero that cancels it (at slow_hot
        # the fit with a pole read 75.6 kHz and missed by 0.707 rms). So the model's
        # response is fitted without it; the macro's, with it.
        fm = fit_lp(mac.scale.real, mac["hlp"], "model's", pole=False)
        thd = read_raw(mdir / "model_thd.raw")[-1]
        y = thd["vout"].real
        dt = THD_PERIODS / THD_F1 / THD_N
        ts = thd.scale.real
        if ts.size < THD_N or abs((ts[1] - ts[0]) - dt) > 1e-6 * dt:
            raise SpiceError(f"the model's THD record is not {THD_N} samples "
                             f"of {dt:.4e} s")
        y = y[:THD_N]
        model_thd = thd_dbc(y, 1.0 / dt, THD_F1)
        f_tr, h_tr = tr_job.result()
        ft = fit_lp(f_tr, h_tr, "macro's")
    except (SpiceError, ValueError) as e:
        die(str(e))
    finally:
        pool.shutdown(wait=True)
    print(f"f0_err_pct = {abs(fm.f0 / ft.f0 - 1) * 100:.4f}")
    print(f"model_f0_mhz = {fm.f0 / 1e6:.5f}")
    print(f"tr_f0_mhz = {ft.f0 / 1e6:.5f}")
    print(f"model_q = {fm.q:.5f}")
    print(f"tr_q = {ft.q:.5f}")
    print(f"q_err_pct = {abs(fm.q / ft.q - 1) * 100:.4f}")
    print(f"f0_mhz = {par['f0'] / 1e6:.5f}")
    print(f"q = {par['q']:.5f}")
    print(f"gain = {par['gain']:.5f}")
    print(f"a3 = {par['a3']:.5f}")
    print(f"t_on_us = {par['t_on'] * 1e6:.4f}")
    print(f"tr_gain = {h_tr[0].real:.5f}")
    print(f"gm_uas = {gm * 1e6:.4f}")
    print(f"alpha = {alpha:.5f}")
    print(f"r_kohm = {r_val / 1e3:.4f}")
    print(f"c1_pf = {eqs['c1'] * 1e12:.4f}")
    print(f"c2_pf = {eqs['c2'] * 1e12:.4f}")
    print(f"rt_kohm = {rt / 1e3:.4f}")
    print(f"ota_gm_uas = {ota_gm * 1e6:.4f}")
    print(f"ota_fit_rms_pct = {ota_rms * 100:.4f}")
    print(f"model_thd_dbc = {model_thd:.2f}")


if __name__ == "__main__":
    main()
