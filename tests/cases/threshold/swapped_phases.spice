* ------------------------------------------------------------------
* swapped_phases.spice: p1 and p2 swapped
* ------------------------------------------------------------------
* Known answer: p2 is low at the end of each period where run A reads MEM, so the bench finds no firing level.
.param planted_offset=10m planted_vos=5m planted_rise=-1 planted_swap=1 planted_bend=0
