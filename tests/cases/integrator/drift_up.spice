* ------------------------------------------------------------------
* drift_up.spice: ideal integrator, w = 0.1, OTA gain 1000, offset +2 mV
* ------------------------------------------------------------------
* Known answer: d = w A0 V_os/(A0 + 1 + w) = +199.78 uV a step at VCM, r = 1001/1001.1, M_rest = VCM + 2.0 V.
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

* OTA: gm 1 mS, A0 = gm Rout = 1000, input offset +2 mV
Vos   pos   vcm 2m
Gota  vcm   mem pos x 1m
Rout  mem   vcm 1meg
Rbias ibias vss 1meg
.ends integrator
