* ------------------------------------------------------------------
* gain_60db.spice: ota_fc macromodel of constant 60 dB gain
* ------------------------------------------------------------------
* gm Rout = 100 uS x 10 Mohm = 1000 (60.0 dB)
.subckt ota_fc vdd vss inp inn out ibias
Gm vss out inp inn 100e-6
Rout out vss 10e6
Rbias ibias vss 100e3
.ends ota_fc
