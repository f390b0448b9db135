* ------------------------------------------------------------------
* swapped_sense.spice: inverting integrator, w = -0.1
* ------------------------------------------------------------------
* Known answer: MEM falls below VCM in the preset steps, so no start level of the benches is reached.
.subckt integrator vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb
* switches: S2 closes with S1, so C_s charges through C_f in p1 (Razavi, "Basic Structure", Figure 5)
S1 vin a   p1  vss ideal
S4 a   vcm p2  vss ideal
S3 b   vcm p2  vss ideal
S2 b   x   p1e vss ideal
SR x   mem r   vss ideal
.model ideal sw vt=1.65 vh=0 ron=10 roff=1e14

* capacitors
Cs a b   100f
Cf x mem 1p

* OTA: gm 1 mS, A0 1e6
Gota  vcm   mem vcm x 1m
Rout  mem   vcm 1g
Rbias ibias vss 1meg
.ends integrator
