# Bad: clock.fclk with no unit.
kit = "sky130"

[supply]
vdd = "3.3 V"
vdd_min = "2.97 V"
vddd = "1.8 V"

[clock]
fclk = "1000000"

[membrane]
vcm = "1.2 V"
vth = "2.2 V"
input_max = "0.5 V"

[integrator]
weight = 0.1
tau_leak = "40 ms"
noise = "30 uV"
cs_max = "1 pF"

[budget]
supply_current = "15 uA"
ota_current = "9 uA"
ibias = "1 uA"

[load]
c_load = "0.2 pF"
