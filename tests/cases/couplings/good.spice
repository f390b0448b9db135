* cap_array: a small array written for the couplings reader, in the form Magic extracts
.subckt cap_array A B X MEM VSS
X0 B A sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
X1 B A sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
X2 X MEM sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25 m=4
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5.25 w=5.25
Cw0 A B 1.5f
Cw1 B A 0.5e-15
Cw2 X MEM 2f
Cw3 B VSS 3f
Cw4 B untied_substrate 1f
Cw5 X VSS 4f
Cw6 X untied_substrate 0.5f
Cw7 B X 0.25f
Cw8 A X 0.125f
Cw9 B MEM
+ 0.0625f
Cw10 A VSS 7f
Cw11 MEM VSS 8f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
