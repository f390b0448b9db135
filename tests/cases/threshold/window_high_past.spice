* ------------------------------------------------------------------
* window_high_past.spice: comparator offset +30 mV, just above the window
* ------------------------------------------------------------------
* Known answer: d = +499.95 uV a step; the threshold VTH + 30 mV lies outside pass 1's window of
* VTH - 21 mV to VTH + 29 mV (expected offset 0), so the bench finds no firing level.
.param planted_offset=30m planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0
