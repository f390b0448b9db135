* ------------------------------------------------------------------
* weight_top_in.spice: ideal integrator, w = 0.1, offset +26.39 mV
* ------------------------------------------------------------------
* Known answer: w = 0.1; the VCM + a trace ends near VCM + 0.995 V, 5 mV inside VTH.
.subckt integrator vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb
* switches, closed above half the clock
S1 vin a   p1  vss ideal
S4 a   vcm p2  vss ideal
S3 b   vcm p1e vss ideal
S2 b   x   p2  vss ideal
SR x   mem r   vss ideal
.model ideal sw vt=1.65 vh=0 ron=10 roff=1e14

* capacitors
Cs a b   100f
Cf x mem 1p

* OTA: gm 1 mS, A0 1e6, input offset +26.39 mV
Vos   pos   vcm 26.39m
Gota  vcm   mem pos x 1m
Rout  mem   vcm 1g
Rbias ibias vss 1meg
.ends integrator
