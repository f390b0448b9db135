* ------------------------------------------------------------------
* supply_silent.spice: lif_neuron of known supply currents
* ------------------------------------------------------------------
* Known answer: the currents of supply_known.spice, and SPIKE never high, so the bench prints 1000.
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Rvdd   vdd   vss 330k
Rvddd  vddd  vss 360k
Rbias  ibias vss 1meg
Vspike spike vss 0
* MEM and X, the nets of the bench's .ic start
Rmem   mem   vss 1meg
Rx     x     vss 1meg
.ends lif_neuron
