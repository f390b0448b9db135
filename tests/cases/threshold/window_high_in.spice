* ------------------------------------------------------------------
* window_high_in.spice: comparator offset +28 mV, just inside the window
* ------------------------------------------------------------------
* Known answer: d = +499.95 uV a step; the threshold VTH + 28 mV lies just inside pass 1's window of
* VTH - 21 mV to VTH + 29 mV (expected offset 0), and the bench reads it.
.param planted_offset=28m planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0
