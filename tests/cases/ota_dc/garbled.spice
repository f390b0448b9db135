* ------------------------------------------------------------------
* garbled.spice: ota_fc macromodel, garbled
* ------------------------------------------------------------------
* The subcircuit is cut off before .ends.
.subckt ota_fc vdd vss inp inn out ibias
Gm vss out inp inn 100e-6
Rout out vss
