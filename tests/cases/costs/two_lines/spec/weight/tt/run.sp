* weight bench at tt
* ------------------------------------------------------------------
* run.sp: weight at tt, as the sign-off run writes it
* ------------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
rusage totalcputime
.endc
.end
