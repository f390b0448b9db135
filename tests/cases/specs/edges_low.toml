# Good: every key at the low end of its range; vth at vcm + 0.3 V.
kit = "sky130"

[supply]
vdd = "3.0 V"
vdd_min = "2.7 V"
vddd = "1.62 V"

[clock]
fclk = "100 kHz"

[membrane]
vcm = "0.9 V"
vth = "1.2 V"
input_max = "0.05 V"

[integrator]
weight = 0.01
tau_leak = "1 ms"
noise = "1 uV"
cs_max = "10 fF"

[budget]
supply_current = "1 uA"
ota_current = "1 uA"
ibias = "100 nA"

[load]
c_load = "0 pF"
