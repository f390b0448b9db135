* ------------------------------------------------------------------
* floating_p1.spice: macromodel lif_neuron whose p1 nobody drives
* ------------------------------------------------------------------
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Rbias  ibias vss 1k
Rspike spike vss 1k
Cp1  p1  vss 10f
Vp1e p1e vss pulse(0 {vdd} 267.5n 1n 1n 485n 1u)
Vp1b p1b vss pulse({vdd} 0 267.5n 1n 1n 490n 1u)
Vp2  p2  vss pulse({vdd} 0 259.6n 1n 1n 490n 1u)
Vp2b p2b vss pulse(0 {vdd} 259.6n 1n 1n 490n 1u)
.ends lif_neuron
