* ------------------------------------------------------------------
* known_caps.spice: integrator cells of known capacitance
* ------------------------------------------------------------------
* C_s 100 fF (A-B), C_f 1 pF (X-MEM), B-X 3 fF, A-MEM 7 fF; B 10 fF, X 40 fF and MEM 50 fF to ground.
* The OTA has a pole at 1.6 MHz inside (1 Mohm, 0.1 pF), so that driving X moves MEM's current with a phase
* that reads as about 2.9 pF from X to MEM at 1 MHz; C_f must be read with MEM driven. Its DC gain is 1e4.
.subckt ota_fc vdd vss inp inn out ibias
G1 vss n1 inp inn 40e-6
R1 n1 vss 1e6
C1 n1 vss 0.1e-12
G2 vss out n1 vss 1e-6
Rout out vss 250e6
Cin inn vss 40e-15
Cout out vss 50e-15
Rib ibias vss 1e6
.ends ota_fc
.subckt cap_array a b x mem vss
Cs b a 100e-15
Cf x mem 1e-12
Cbx b x 3e-15
Cam a mem 7e-15
.ends cap_array
.subckt switches vdd vss vin vcm a b x mem p1 p1b p1e p1eb p2 p2b r rb
Cb b vss 10e-15
Rvin vin vss 1e9
.ends switches
