* roubiq: the ROUBIQ macro. Constant-gm bias, power-down logic, the filter core and the
* gain-of-10 output stage. PD high: everything off, Z2 and Z3 clamped to REF, LPOUT at
* REF through R_L. PD low: the bias starts, BIAS_OK rises, CLAMP falls about 0.5 us
* later and releases both the filter nodes and the output stage (finding R10).
* Outputs IHP, IBP1, IBP2, IBS, IAP are currents out of the pins, read at REF.
.subckt roubiq VDD VSS VIN REF PD LPOUT IHP IBP1 IBP2 IBS IAP
Xpd VDD VSS PD BIAS_OK PDI PDB CLAMP CLAMPB pd_logic
Xbias VDD VSS PDI PDB IB1 IB2 IB3 IB4 BIAS_OK cgm_bias
Xcore VDD VSS REF VIN PDI PDB CLAMP CLAMPB IB1 IB2 IB3 ILP IHP IBP1 IBP2 IBS IAP
+ roubiq_core
* The output stage is switched by CLAMP, so it wakes with the filter, not before it.
Xout VDD VSS REF IB4 CLAMP CLAMPB ILP LPOUT out_stage
.ends roubiq
