* ------------------------------------------------------------------
* bend_up_in.spice: input compressed by 0.030 a volt
* ------------------------------------------------------------------
* Known answer: run A reads a weight 3.0 % below the small-signal one, so pass 2's net step falls to 209 uV,
* just above its least of 200 uV, and the bench reads the threshold VTH + 10 mV.
.param planted_offset=10m planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0.030
