* ------------------------------------------------------------------
* gain_80db.spice: ota_fc macromodel of constant 80 dB gain
* ------------------------------------------------------------------
* gm Rout = 100 uS x 100 Mohm = 10000 (80.0 dB)
.subckt ota_fc vdd vss inp inn out ibias
Gm vss out inp inn 100e-6
Rout out vss 100e6
Rbias ibias vss 100e3
.ends ota_fc
