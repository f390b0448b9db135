* ------------------------------------------------------------------
* known_charge.spice: switches that leave a known charge on X
* ------------------------------------------------------------------
* Ideal switches of the integrator, and a current of 2e-11 S x V(P2) into X: 2e-11 times the integral of
* V(P2) over a period (3.3 V for the 489 ns of the drift bench's p2, 32.27 aC), which the amplifier puts on C_f.
.subckt cap_array a b x mem vss
Cs b a 100e-15
Cf x mem 1e-12
Ca a vss 5e-15
.ends cap_array
.subckt switches vdd vss vin vcm a b x mem p1 p1b p1e p1eb p2 p2b r rb
S1 vin a p1 vss sw_on
S4 a vcm p2 vss sw_on
S3 b vcm p1e vss sw_on
S2 b x p2 vss sw_on
SR x mem r vss sw_on
Gq vss x p2 vss 2e-11
.model sw_on sw vt=1.65 vh=0 ron=100 roff=1e12
.ends switches
