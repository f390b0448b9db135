* settle bench at ff_lv
* ------------------------------------------------------------------
* run.sp: settle at ff_lv, as the sign-off run writes it
* ------------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
rusage totalcputime
.endc
.end
