* ------------------------------------------------------------------
* leak_cr_10f.spice: leak_a0_30 with 10 fF on the switched top-plate node
* ------------------------------------------------------------------
* Known answer: r = 31/(31 + 0.11), tau = -T/ln r = 282.3 us at 1 MHz (C_r = 10 fF, C_p = 0, DR-4 form).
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
Cr b vss  10f

* OTA: gm 100 uS, A0 = gm Rout = 30, input offset +5 mV
Vos   pos   vcm 5m
Gota  vcm   mem pos x 100u
Rout  mem   vcm 300k
Rbias ibias vss 1meg
.ends integrator
