ROUBIQ model ac: the Verilog-A model alone, VIN to LPOUT, and its THD at 100 kHz, 40 mV
* A run of the model bench (benches/model.py), which gives the parameters as .param
* lines before this body. Two analyses:
*   1. AC, 1 kHz to 100 MHz, 40 points a decade, as the ac bench runs the macro:
*      v(LPOUT) - v(REF) over the input source, written to model_ac.raw;
*   2. 100 kHz, 40 mV peak from t = 0, as the thd bench: the filter settles for 10 us,
*      then 4 whole periods as 2048 uniform samples of v(LPOUT) - v(REF), written to
*      model_thd.raw for a coherent FFT.
* PD is low: the model's operating point is the filter on.
.include model_fixture.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-12
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vin VINS REF DC 0 AC 1 SIN(0 40m 100k)
.control
ac dec 40 1k 100Meg
let hlp = v(lpout) - v(ref)
write model_ac.raw hlp
save v(lpout) v(ref)
tran 19.53125n 50u 10u 19.53125n
let vout = v(lpout) - v(ref)
linearize vout
write model_thd.raw vout
.endc
.end
