* weight bench at ff_hv
* ------------------------------------------------------------------
* run.sp: weight at ff_hv, as the sign-off run writes it
* ------------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
rusage totalcputime
.endc
.end
