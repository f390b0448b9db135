* ------------------------------------------------------------------
* bend_up_past.spice: input compressed by 0.033 a volt
* ------------------------------------------------------------------
* Known answer: run A reads a weight 3.3 % below the small-signal one, so pass 2's net step falls to 193 uV,
* below its least of 200 uV, and the bench finds no firing level.
.param planted_offset=10m planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0.033
