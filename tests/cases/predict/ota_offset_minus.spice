* ------------------------------------------------------------------
* ota_offset_minus.spice: OTA macromodel with -2 mV offset
* ------------------------------------------------------------------
* Gain gm Rout = 100 uS x 100 Mohm = 1e4, Rout returned to INP, -2 mV in series with INP: in unity feedback OUT sits
* 2 mV x 1e4/(1 + 1e4) = 1.9998 mV below INP.
.subckt ota_fc vdd vss inp inn out ibias
Voff inp2 inp -2e-3
Gm vss out inp2 inn 100e-6
Rout out inp 100e6
Rib ibias vss 1e6
.ends ota_fc
