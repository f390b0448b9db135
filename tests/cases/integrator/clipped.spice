* ------------------------------------------------------------------
* clipped.spice: ideal integrator whose output stops at VCM + 0.15 V
* ------------------------------------------------------------------
* Known answer: MEM never passes VCM + 0.15 V, so no start level of the benches is reached.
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
Cf x core 1p

* OTA: gm 1 mS, A0 1e6, and an output that stops at VCM + 0.15 V
Gota  vcm   core vcm x 1m
Rout  core  vcm  1g
Bmem  mem   vss  v = min(v(core), v(vcm) + 0.15)
Rbias ibias vss  1meg
.ends integrator
