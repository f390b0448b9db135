* ------------------------------------------------------------------
* bend_down_past.spice: input expanded by 0.037 a volt
* ------------------------------------------------------------------
* Known answer: run A reads a weight 3.7 % above the small-signal one, so pass 2's net step rises to 503 uV,
* above its most of 500 uV, and the bench finds no firing level.
.param planted_offset=10m planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=-0.037
