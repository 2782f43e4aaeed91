* ROUBIQ bench fixture: the bench-side parts around the macro, never in it
* (architecture, 'bench-side parts'):
* - REF: VDD/2 behind 10 Ohm with 100 pF to VSS, as a reference buffer and its
*   decoupling present it (it follows VDD through ramps);
* - VIN from a 100 Ohm source (rsrc): the deck's source drives VINS, and R_src adds to
*   the core's R, so Q reads about 0.47 % low against an ideal source;
* - the 2 pF sample capacitor on LPOUT;
* - 0 V sources at REF that read the five current outputs (current out of a pin is
*   positive: it flows through its source from pin to REF).
* The deck gives VDD, PD and the input source from VINS to REF.
.include ../spice/roubiq_core.spice
.include ../spice/roubiq.spice
.param rsrc=100
Eref REFS 0 VDD 0 0.5
Rref REFS REF 10
Cref REF 0 100p
Rsrc VINS VIN {rsrc}
XDUT VDD 0 VIN REF PD LPOUT IHP IBP1 IBP2 IBS IAP roubiq
Csample LPOUT 0 2p
Vihp IHP REF 0
Vibp1 IBP1 REF 0
Vibp2 IBP2 REF 0
Vibs IBS REF 0
Viap IAP REF 0
