* ------------------------------------------------------------------
* leak_kit_switches.spice: kit transmission gates, ideal capacitors and OTA
* ------------------------------------------------------------------
* Known answer: tau near (A0 + 1) T_ck / w = 100 ms (A0 = 1e4, w = 0.1), less for the gates' junctions on B and X (DR-4).
.subckt integrator vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb
* transmission gates (drain, gate, source, body), nfet 2/0.5 and pfet 4/0.5
XS1n vin p1   a   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XS1p vin p1b  a   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XS4n a   p2   vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XS4p a   p2b  vcm vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XS3n b   p1e  vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XS3p b   p1eb vcm vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XS2n b   p2   x   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XS2p b   p2b  x   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XSRn x   r    mem vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XSRp x   rb   mem vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5

* capacitors
Cs a b   100f
Cf x mem 1p

* OTA: gm 100 uS, A0 = gm Rout = 1e4
Gota  vcm   mem vcm x 100u
Rout  mem   vcm 100meg
Rbias ibias vss 1meg
.ends integrator
