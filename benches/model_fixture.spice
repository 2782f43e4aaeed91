* ROUBIQ model fixture: the bench-side parts around the Verilog-A model of the LP path
* (model/roubiq.va, compiled by `make model`; signoff loads it through [spice] osdi), as
* benches/fixture.spice puts them around the macro: REF at VDD/2 behind 10 Ohm with
* 100 pF, VIN from the 100 Ohm source (the model draws no input current, so R_src
* acts only through q, which counts it), the 2 pF sample capacitor on LPOUT. The deck
* gives VDD, PD, the input source from VINS to REF and the parameters f0 (Hz), q, gain,
* a3 (1/V^2) and t_on (s) as .param lines.
.param rsrc=100
Eref REFS 0 VDD 0 0.5
Rref REFS REF 10
Cref REF 0 100p
Rsrc VINS VIN {rsrc}
NDUT VIN REF PD LPOUT roubiq_lp
.model roubiq_lp roubiq f0={f0} q={q} gain={gain} a3={a3} t_on={t_on}
Csample LPOUT 0 2p
