* ------------------------------------------------------------------
* least_at_bottom.spice: ota_fc macromodel, least gain at the bottom
* ------------------------------------------------------------------
* gm = 100 uS and gout(V) = 1 nS + 8.1818 nS/V (2.3 V - V), which is 10 nS at 1.2 V and 1 nS at 2.3 V.
* A = gm/gout is 80.0 dB at 1.2 V (the least) and 100.0 dB at 2.3 V.
.subckt ota_fc vdd vss inp inn out ibias
.param gm=100e-6 g0=1e-9 g1={9e-9/1.1} vt=2.3
Gm vss out inp inn {gm}
Bout out vss i = {g0}*(v(out,vss)-{vt}) - 0.5*{g1}*(v(out,vss)-{vt})*(v(out,vss)-{vt})
Rbias ibias vss 100e3
.ends ota_fc
