ROUBIQ supply: VDD current while filtering and in power-down, from one transient
* The input source is REF + 40 mV DC (through 100 Ohm to VIN, benches/fixture.spice). PD low from 0 to 30 us, high from 30 to 60 us.
* i_active_ua: mean VDD current over 20 to 30 us; i_pd_ua: mean over 50 to 60 us.
* Reference apart from the transient: the operating point with PD low gives the
* steady LPOUT step. It is the transient's own initial operating point (PD low and VIN
* at its DC value at t = 0), read at the first time point: a separate op before the
* transient solved the same point a second time, by gmin stepping each time. No figure
* is printed unless that step is at least 20 mV (the macro is on) and the transient's
* mean LPOUT over 20 to 30 us is within 2 % of it.
* A macro that is off draws less than any working one, so no current it could print
* would fail i_active or i_pd: it ends the run with an error instead, which signoff
* counts as a failure, never a pass.
.include fixture.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-12
Vdd VDD 0 {vdd}
Vpd PD 0 DC 0 PWL(0 0 30u 0 30.01u {vdd})
Vin VINS REF 40m
.control
* only what the figures need is kept (kit notes: save only the nodes needed)
save v(lpout) v(ref) vdd#branch
tran 5n 60u 0 20n
let vout = v(lpout) - v(ref)
let ref_mv = vout[0] * 1e3
echo "ref_step_mv = $&ref_mv"
set refmv = "$&ref_mv"
if abs(ref_mv) < 20
  echo "ERROR: LPOUT step at the operating point is $&ref_mv mV: the macro is off"
  quit 1
end
let ivdd = -i(vdd)
meas tran on_mv avg vout from=20u to=30u
meas tran ion avg ivdd from=20u to=30u
meas tran ipd avg ivdd from=50u to=60u
let err = abs(on_mv * 1e3 / $refmv - 1)
if err > 0.02
  echo "ERROR: LPOUT in the transient is off its reference by more than 2 %"
  quit 1
end
let i_active_ua = ion * 1e6
let i_pd_ua = ipd * 1e6
echo "i_active_ua = $&i_active_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
