* ------------------------------------------------------------------
* replay_differs.spice: comparator offset that follows the input
* ------------------------------------------------------------------
* Known answer: the offset is 0.4 times the pass's input over VCM, about +18 mV in pass 1 and -0.6 mV in pass 2,
* so pass 2 fires at its first read, below pass 1's last read below firing, and the bench finds no firing level.
.param planted_offset={0.4 * thr_u2} planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0
