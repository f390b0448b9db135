* ------------------------------------------------------------------
* drop_past.spice: comparator offset 1.30 mV lower in pass 2
* ------------------------------------------------------------------
* Known answer: the offset falls 28.0 mV a volt of the pass's input, from VTH + 10 mV in pass 1 to VTH + 8.70 mV
* in pass 2. Pass 1 does not fire at 2.20889 V, and pass 2 fires at its first read, 2.20875 V, which lies below
* that, so the bench finds no firing level.
.param planted_offset={10m + 0.027960 * (thr_u2 - 0.0451023)} planted_vos=5m planted_rise=-1 planted_swap=0 planted_bend=0
