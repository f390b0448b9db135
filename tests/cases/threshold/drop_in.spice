* ------------------------------------------------------------------
* drop_in.spice: comparator offset 1.20 mV lower in pass 2
* ------------------------------------------------------------------
* Known answer: the offset falls 25.8 mV a volt of the pass's input, from VTH + 10 mV in pass 1 to VTH + 8.80 mV
* in pass 2. Pass 1 does not fire at 2.20889 V, pass 2 does not fire at its first read, 2.20875 V, and fires at
* its second, 2.20910 V, so the bench reads the threshold VTH + 8.80 mV.
.param planted_offset={10m + 0.025809 * (thr_u2 - 0.0451023)} planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0
