"""ROUBIQ analytic (command bench): the AC response of the five outputs against the
paper's non-ideal equations (6a-c), with gm and current gains from a lone ZC-CFTA.

For the corner that signoff sets, it runs two simulations of its own, each deck made
of $SIGNOFF_HEADER, $SIGNOFF_NETLIST and a bench body:
  1. benches/cell.sp (the lone cell on the constant-gm bias), read by
     benches/cell_post.py: Gm (XP1), alpha and the Z-node capacitance C_z;
  2. the macro in benches/fixture.spice with VIN AC 1, and lone copies of the core's R
     and unit MIMs (sizes read from spice/roubiq_core.spice) for their corner values.
Then (6a) w0 = sqrt(a2*a3*gm2*gm3/(C1*C2)) and (6b) Q = G/(a1*gm1)*sqrt(a2*gm2*C2/
(a3*gm3*C1)) with a = alpha, gm = Gm of the lone cell, C1 and C2 the MIMs on Z2 and Z3
plus C_z, G = 1/(R + R_src) with R_src the fixture's 100 Ohm input source. Each output (LP at LPOUT; HP = IHP, BP = IBP1, BS = IBS,
AP = IAP) is fitted by roubiq_meas as in the ac bench: a biquad with a free numerator
(the cells' delays act as right-half-plane zeros) and one real pole, 10 kHz to 5 MHz;
a fit that misses its response by more than 2 % rms gives no figure. (Fixed
numerators, fitted to 20 MHz, missed HP, BP and BS by 6 to 15 % rms and read AP's Q
as 0.)
The lone cell, the passives and the equations are roubiq_meas.blocks', which the model
bench shares. Prints each output's errors and f0_err_pct, q_err_pct (the largest
magnitudes).
Exits non-zero when a simulation fails or a figure cannot be made."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import (SpiceError, command_env, fit_biquad,  # noqa: E402
                         fixture_text, read_raw, run_deck)
from roubiq_meas.blocks import (Passives, core_devices, equations,  # noqa: E402
                                fixture_rsrc, run_cell)


def die(msg):
    print(f"analytic: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        out, header, netlist = command_env()
        head = f"* ROUBIQ analytic\n.include {header}\n.include {netlist}\n"
        # 1. The lone cell.
        cell = run_cell(head, out / "cell")
        gm, alpha, cz = (cell["cell_gm_uas"] * 1e-6, cell["cell_alpha"],
                         cell["cell_cz_pf"] * 1e-12)
        # 2. The macro's five outputs, and the passives' corner values.
        passives = Passives(*core_devices())
        rsrc = fixture_rsrc()
        ac_body = f"""
{fixture_text(ROOT / 'benches/fixture.spice', netlist)}
.options reltol=1e-6
Vdd VDD 0 {{vdd}}
Vpd PD 0 0
Vin VINS REF DC 0 AC 1
{passives.lines}
.control
op
if -i(vdd) < 100e-6
  echo "ERROR: the macro is off at its operating point"
  quit 1
end
ac dec 40 1k 100Meg
let lp = v(lpout) - v(ref)
let hp = i(vihp)
let bp = i(vibp1)
let bs = i(vibs)
let ap = i(viap)
{passives.lets}
write analytic.raw lp hp bp bs ap {passives.names}
.endc
.end
"""
        adir = out / "core"
        run_deck(head + ac_body, adir)
        plot = read_raw(adir / "analytic.raw")[-1]
        r_val, c_node = passives.values(plot)
        eqs = equations(gm, alpha, cz, r_val, c_node, rsrc)
    except SpiceError as e:
        die(str(e))
    f = plot.scale.real
    f0, q = eqs["f0"], eqs["q"]
    print(f"eq_f0_mhz = {f0 / 1e6:.5f}")
    print(f"eq_q = {q:.5f}")
    print(f"r_kohm = {r_val / 1e3:.4f}")
    print(f"c1_pf = {eqs['c1'] * 1e12:.4f}")
    print(f"c2_pf = {eqs['c2'] * 1e12:.4f}")
    ef, eq = [], []
    for name in ("lp", "hp", "bp", "bs", "ap"):
        fit = fit_biquad(f, plot[name], "any", pole=True, fmin=10e3, fmax=5e6)
        if fit.rms_error > 0.02:
            die(f"the {name} fit misses its response by {fit.rms_error:.3f} rms")
        e_f = (fit.f0 / f0 - 1) * 100
        e_q = (fit.q / q - 1) * 100
        ef.append(abs(e_f))
        eq.append(abs(e_q))
        print(f"{name}_f0_mhz = {fit.f0 / 1e6:.5f}")
        print(f"{name}_q = {fit.q:.5f}")
        print(f"{name}_f0_err_pct = {e_f:.4f}")
        print(f"{name}_q_err_pct = {e_q:.4f}")
    print(f"f0_err_pct = {max(ef):.4f}")
    print(f"q_err_pct = {max(eq):.4f}")


if __name__ == "__main__":
    main()
