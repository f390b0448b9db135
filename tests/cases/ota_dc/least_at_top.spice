* ------------------------------------------------------------------
* least_at_top.spice: ota_fc macromodel, least gain at the top
* ------------------------------------------------------------------
* gm = 100 uS and gout(V) = 1 nS + 8.1818 nS/V (V - 1.2 V), which is 1 nS at 1.2 V and 10 nS at 2.3 V.
* A = gm/gout is 100.0 dB at 1.2 V and 80.0 dB at 2.3 V (the least).
.subckt ota_fc vdd vss inp inn out ibias
.param gm=100e-6 g0=1e-9 g1={9e-9/1.1} vb=1.2
Gm vss out inp inn {gm}
Bout out vss i = {g0}*(v(out,vss)-{vb}) + 0.5*{g1}*(v(out,vss)-{vb})*(v(out,vss)-{vb})
Rbias ibias vss 100e3
.ends ota_fc
