ROUBIQ ac: VIN to LPOUT, 1 kHz to 100 MHz, 40 points a decade
* lp_f0_mhz, lp_q and lp_gain_db are fitted by roubiq_meas (post script
* benches/ac_post.py) to the complex response v(LPOUT) - v(REF) over VIN: a biquad
* with a free numerator (the cells' delays) times one real pole (R_L with the 2 pF
* sample capacitor, finding R2), all fitted, from 1 kHz to 5 MHz.
* The operating point must show the macro on (VDD current above 100 uA, a tenth of
* the budget's floor would be a dead bias): else the deck prints no figure and fails.
.include fixture.spice
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin VIN REF DC 0 AC 1
.control
op
let ivdd_ua = -i(vdd) * 1e6
echo "op_ivdd_ua = $&ivdd_ua"
if ivdd_ua < 100
  echo "ERROR: the macro draws $&ivdd_ua uA at its operating point: it is off"
  quit 1
end
ac dec 40 1k 100Meg
let hlp = v(lpout) - v(ref)
write ac.raw hlp
.endc
.end
