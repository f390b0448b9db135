* ------------------------------------------------------------------
* falling_down.spice: comparator offset -10 mV, OTA offset -8 mV
* ------------------------------------------------------------------
* Known answer: d = -799.91 uV a step; the neuron fires at the first end of p2 with MEM above VTH - 10 mV.
.param planted_offset=-10m planted_vos=-8m planted_rise=-1 planted_swap=0 planted_bend=0
