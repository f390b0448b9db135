# Good: every key at the high end of its range; vth at vdd_min - 0.6 V.
kit = "sky130"

[supply]
vdd = "3.6 V"
vdd_min = "3.3 V"
vddd = "1.98 V"

[clock]
fclk = "10 MHz"

[membrane]
vcm = "1.5 V"
vth = "2.7 V"
input_max = "0.6 V"

[integrator]
weight = 0.5
tau_leak = "10 s"
noise = "1 mV"
cs_max = "20 pF"

[budget]
supply_current = "100 uA"
ota_current = "100 uA"
ibias = "10 uA"

[load]
c_load = "5 pF"
