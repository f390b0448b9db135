* ------------------------------------------------------------------
* missing_p1e.spice: macromodel lif_neuron that has no net p1e
* ------------------------------------------------------------------
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Rbias  ibias vss 1k
Rspike spike vss 1k
Vp1  p1  vss pulse(0 {vdd} 267.5n 1n 1n 490n 1u)
Vp1b p1b vss pulse({vdd} 0 267.5n 1n 1n 490n 1u)
Vp2  p2  vss pulse({vdd} 0 259.6n 1n 1n 490n 1u)
Vp2b p2b vss pulse(0 {vdd} 259.6n 1n 1n 490n 1u)
.ends lif_neuron
