* ------------------------------------------------------------------
* supply_known.spice: lif_neuron of known supply currents
* ------------------------------------------------------------------
* Known answer: 10 uA from VDD (3.3 V over 330 kohm), 5 uA from VDDD (1.8 V over 360 kohm), IBIAS's 1 uA,
* and SPIKE high from 19.5 us for 1 us every 20 us; the 50 periods after the first read it twice (19.75 and 39.75 us).
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Rvdd   vdd   vss 330k
Rvddd  vddd  vss 360k
Rbias  ibias vss 1meg
Vspike spike vss pulse(0 1.8 19.5u 1n 1n 1u 20u)
* MEM and X, the nets of the bench's .ic start
Rmem   mem   vss 1meg
Rx     x     vss 1meg
.ends lif_neuron
