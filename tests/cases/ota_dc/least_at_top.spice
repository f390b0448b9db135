* ota_fc macromodel for the ota_dc method test: gm = 100 uS into OUT and an output conductance
* that rises with V(out): gout(V) = 1 nS + 8.1818 nS/V (V - 1.2 V), i.e. 1 nS at 1.2 V and 10 nS at 2.3 V.
* A(V) = gm / gout(V): 100.0 dB at 1.2 V, 80.0 dB at 2.3 V (the least, at the top of the swing).
.subckt ota_fc vdd vss inp inn out ibias
.param gm=100e-6 g0=1e-9 g1={9e-9/1.1} vb=1.2
Gm vss out inp inn {gm}
Bout out vss i = {g0}*(v(out,vss)-{vb}) + 0.5*{g1}*(v(out,vss)-{vb})*(v(out,vss)-{vb})
Rbias ibias vss 100e3
.ends ota_fc
