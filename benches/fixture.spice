* ROUBIQ bench fixture: the bench-side parts around the macro, never in it: the
* mid-rail REF (VDD/2, following VDD through ramps), the 2 pF sample capacitor on LPOUT
* and 0 V sources at REF that read the five current outputs (current out of a pin is
* positive: it flows through its source from pin to REF). The deck gives VDD, VIN, PD.
.include ../spice/roubiq_core.spice
.include ../spice/roubiq.spice
Eref REF 0 VDD 0 0.5
XDUT VDD 0 VIN REF PD LPOUT IHP IBP1 IBP2 IBS IAP roubiq
Csample LPOUT 0 2p
Vihp IHP REF 0
Vibp1 IBP1 REF 0
Vibp2 IBP2 REF 0
Vibs IBS REF 0
Viap IAP REF 0
