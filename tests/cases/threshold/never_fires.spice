* ------------------------------------------------------------------
* never_fires.spice: comparator offset +1 V, so it never fires
* ------------------------------------------------------------------
* Known answer: d = +499.95 uV a step; MEM never reaches VTH + 1 V, so the bench finds no firing level.
.param planted_offset=1 planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0
