* threshold bench at tt_sample_1
* ------------------------------------------------------------------
* run.sp: threshold at tt_sample_1, as the sign-off run writes it
* ------------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
rusage totalcputime
.endc
.end
