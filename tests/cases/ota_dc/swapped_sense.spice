* ------------------------------------------------------------------
* swapped_sense.spice: ota_fc macromodel, 80 dB with inputs swapped
* ------------------------------------------------------------------
* INP is inverting and INN non-inverting, so the gain is -10000.
.subckt ota_fc vdd vss inp inn out ibias
Gm vss out inn inp 100e-6
Rout out vss 100e6
Rbias ibias vss 100e3
.ends ota_fc
