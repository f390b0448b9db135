options: one deck, three runs, with the option command before and after reset
V1 in 0 sin(0 1 1meg)
R1 in a 1k
C1 a 0 1n
R2 a 0 10k
.options reltol=1e-3
.control
tran 100n 50u
rusage tranpoints
reset
option reltol=1e-6
tran 100n 50u
rusage tranpoints
option reltol=1e-6
reset
tran 100n 50u
rusage tranpoints
.endc
.end
