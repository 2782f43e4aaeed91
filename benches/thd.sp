ROUBIQ thd: 100 kHz, 40 mV peak at VIN, THD of LPOUT from a coherent FFT
* The input starts at t = 0 from the operating point; the filter settles for 10 us,
* then 4 whole periods (40 us) are linearised to 2048 uniform samples of
* v(LPOUT) - v(REF) and written to thd.raw. The post script (benches/thd_post.py)
* takes lp_thd_dbc over harmonics 2 to 9 with roubiq_meas, and refuses a record whose
* fundamental is more than 20 % off 40 mV (a dead macro prints no figure: with no
* fundamental there is no THD to print, and the run's error is counted as a failure).
.include fixture.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-12 chgtol=1e-17
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin VINS REF DC 0 SIN(0 40m 100k)
.control
* only what the figures need is kept (kit notes: save only the nodes needed)
save v(lpout) v(ref) vdd#branch
tran 19.53125n 50u 10u 19.53125n
* The macro must draw over 100 uA at the record's first point (10 us), else the deck
* prints no figure and fails; a separate op before the transient solved its initial
* operating point a second time, by gmin stepping each time.
let ivdd_ua = -i(vdd)[0] * 1e6
if ivdd_ua < 100
  echo "ERROR: the macro draws $&ivdd_ua uA at the start of the record: it is off"
  quit 1
end
let vout = v(lpout) - v(ref)
linearize vout
write thd.raw vout
.endc
.end
