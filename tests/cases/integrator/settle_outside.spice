* ------------------------------------------------------------------
* settle_outside.spice: step of 10 ns time constant, tail 1.1 times the band
* ------------------------------------------------------------------
* Known answer: within 0.1 % of the step 300.5 ns after p2 rises, when the tail of 1.1e-3 of the step ends.
.subckt integrator vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb
* switches, closed above half the clock
S1 vin a   p1  vss ideal
S4 a   vcm p2  vss ideal
S3 b   vcm p1e vss ideal
S2 b   x   p2  vss ideal
SR x   core r  vss ideal
.model ideal sw vt=1.65 vh=0 ron=10 roff=1e14

* ideal integrator, w = 0.1; the OTA drives the core through 10 kohm, so that an .ic can hold the core
Cs   a    b   100f
Cf   x    core 1p
Eota out  vcm  vcm x 1e6
Rota out  core 10k

* MEM: the core through 10 ns, less 1.1e-3 of each step for the 300 ns after it
Elag  lag_in vss core vss 1
Rlag  lag_in lag  10k
Clag  lag    vss  1p
Eline line   vss  core vss 1
Tline line   vss  late vss z0=50 td=300n
Rline late   vss  50
Bmem  mem    vss  v = v(lag) - 1.1e-3 * (v(core) - v(late))
Rbias ibias  vss  1meg
.ends integrator
