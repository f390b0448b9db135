* ------------------------------------------------------------------
* no_latch.spice: lif_neuron whose decision latch does not take the bench's start
* ------------------------------------------------------------------
* Known answer: dec and decb are driven by sources at VSS and VDD, so the .ic that starts dec high does not take
* and the bench must print 1000 spikes. SPIKE stays at VSS.
.subckt comparator_model vdd vss
Edec  dec  vss vss vss 1
Edecb decb vss vdd vss 1
.ends comparator_model

.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
Rmem mem vcm 1k
Cmem mem vss 1p
Rx   x   vcm 1k
Cx   x   vss 1p
xcmp vdd vss comparator_model
Rspike spike vss 1meg
Rbias  ibias vss 1meg
.ends lif_neuron
