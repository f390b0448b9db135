* ------------------------------------------------------------------
* garbled.spice: lif_neuron of a known spike after RST falls, garbled
* ------------------------------------------------------------------
* Known answer: none; the subcircuit is cut off before .ends, so the bench must fail.
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Rmem mem vcm 1k
Bspk spike vss v = v(vddd, vss) * (v(rst, vss) <
