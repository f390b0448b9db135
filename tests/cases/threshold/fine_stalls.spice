* ------------------------------------------------------------------
* fine_stalls.spice: comparator that needs a rise of 1 mV to fire
* ------------------------------------------------------------------
* Known answer: pass 1's medium steps of 5 mV fire it at VTH + 10 mV, and pass 2's fine steps of 0.35 mV never do,
* so the bench finds no firing level.
.param planted_offset=10m planted_vos=5m planted_rise=1m planted_swap=0 planted_bend=0
