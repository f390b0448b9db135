options: timepoints of an RC low-pass driven by a sine, under the options lines below
V1 in 0 sin(0 1 1meg)
R1 in a 1k
C1 a 0 1n
R2 a 0 10k
{options}
.control
tran 100n 50u
rusage tranpoints
.endc
.end
