* ota_fc macromodel for the ota_dc method test: a garbled file, its subcircuit cut off before .ends.
.subckt ota_fc vdd vss inp inn out ibias
Gm vss out inp inn 100e-6
Rout out vss
