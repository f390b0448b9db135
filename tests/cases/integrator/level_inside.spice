* ------------------------------------------------------------------
* level_inside.spice: ideal integrator, w = 0.148, OTA gain 1000, no offset
* ------------------------------------------------------------------
* Known answer: ten steps of 0.5 V from reset end 0.239 of the swing above its target, inside the tolerance of 0.25; M_rest = VCM.
.subckt integrator vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb
* switches, closed above half the clock
S1 vin a   p1  vss ideal
S4 a   vcm p2  vss ideal
S3 b   vcm p1e vss ideal
S2 b   x   p2  vss ideal
SR x   mem r   vss ideal
.model ideal sw vt=1.65 vh=0 ron=10 roff=1e14

* capacitors
Cs a b   148f
Cf x mem 1p

* OTA: gm 1 mS, A0 = gm Rout = 1000, no offset
Gota  vcm   mem vcm x 1m
Rout  mem   vcm 1meg
Rbias ibias vss 1meg
.ends integrator
