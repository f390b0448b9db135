* ------------------------------------------------------------------
* garbled.spice: lif_neuron cut off before .ends
* ------------------------------------------------------------------
* Known answer: none; ngspice fails on the netlist, so the bench fails.
.param planted_offset=10m planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Bck   ck    vss v = v(vdd) * u(v(clk) - 0.5 * v(vddd))
Cs    a     b
