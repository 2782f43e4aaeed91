ROUBIQ ac: VIN to LPOUT, 1 kHz to 100 MHz, 40 points a decade
* lp_f0_mhz, lp_q and lp_gain_db are fitted by roubiq_meas (post script
* benches/ac_post.py) to the complex response v(LPOUT) - v(REF) over the input
* source (AC 1 from VINS to REF, 100 Ohm to VIN in benches/fixture.spice): a biquad
* with a free numerator (the cells' delays) times one real pole (R_L with the 2 pF
* sample capacitor, finding R2), all fitted, from 1 kHz to 5 MHz.
* A dead macro has no response to fit, and no f0 or Q printed for it could stand as a
* bound, so it ends the run with an error (a failure, never a pass).
* The operating point must show the macro on (VDD current above 100 uA, a tenth of
* the budget's floor would be a dead bias): else the deck prints no figure and fails.
* keepopinfo: the AC analysis keeps its operating point as a plot (op1), so the offsets
* and currents come from the one operating point that the response is linearised at;
* a separate op before it solved the same point twice (gmin stepping each time; 14 s
* against 9 s a run at slow_cold, design notes, Sign-off time).
.options keepopinfo
.include fixture.spice
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin VINS REF DC 0 AC 1
.control
ac dec 40 1k 100Meg
setplot op1
let ivdd_ua = -i(vdd) * 1e6
echo "op_ivdd_ua = $&ivdd_ua"
if ivdd_ua < 100
  echo "ERROR: the macro draws $&ivdd_ua uA at its operating point: it is off"
  quit 1
end
* DC offsets from REF with the input at REF (architecture, Mismatch), and the output
* stage's margin: the lesser of its two input-side shunt currents (class AB: MN1A sinks
* and M1 sources, I(MN1A) - I(M1) = the LP current's DC) less the 40 mV input's signal
* current, Gm * 40 mV = 1.9 uA with the lone cell's Gm of 46.5 uA/V (signoff sim cell,
* tt): above zero, both sides conduct through the whole signal swing.
let z1_off_mv = (v(xdut.xcore.z1) - v(ref)) * 1e3
let z2_off_mv = (v(xdut.xcore.z2) - v(ref)) * 1e3
let z3_off_mv = (v(xdut.xcore.z3) - v(ref)) * 1e3
let lpout_off_mv = (v(lpout) - v(ref)) * 1e3
let out_ia_ua = @m.xdut.xout.xmn1a.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let out_ib_ua = abs(@m.xdut.xout.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let out_margin_ua = out_ia_ua - 1.9
if out_ib_ua < out_ia_ua
  let out_margin_ua = out_ib_ua - 1.9
end
echo "z1_off_mv = $&z1_off_mv"
echo "z2_off_mv = $&z2_off_mv"
echo "z3_off_mv = $&z3_off_mv"
echo "lpout_off_mv = $&lpout_off_mv"
echo "out_ia_ua = $&out_ia_ua"
echo "out_ib_ua = $&out_ib_ua"
echo "out_margin_ua = $&out_margin_ua"
setplot ac1
let hlp = v(lpout) - v(ref)
write ac.raw hlp
.endc
.end
