* ------------------------------------------------------------------
* bend_down_in.spice: input expanded by 0.034 a volt
* ------------------------------------------------------------------
* Known answer: run A reads a weight 3.4 % above the small-signal one, so pass 2's net step rises to 492 uV,
* just below its most of 500 uV, and the bench reads the threshold VTH + 10 mV.
.param planted_offset=10m planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=-0.034
