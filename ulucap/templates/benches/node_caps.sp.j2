{# ------------------------------------------------------------------ #}
{# node_caps.sp.j2: node and coupling capacitances by ac              #}
{# ------------------------------------------------------------------ #}
node_caps: capacitance of the integrator's nodes A, B, X and MEM, switches open
.lib {{ model_lib }} tt
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}

.param vdd={{ vdd }}
Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ibias vdd  ibias dc {{ ibias }}
Vcm   vcm  0 dc {{ vcm }}
Vin   vin  0 dc {{ vcm }}

* every switch open
Vp1   p1   0 0
Vp1b  p1b  0 {vdd}
Vp1e  p1e  0 0
Vp1eb p1eb 0 {vdd}
Vp2   p2   0 0
Vp2b  p2b  0 {vdd}
Vr    r    0 0
Vrb   rb   0 {vdd}

* One node at a time carries the ac drive; each node's source reads the current that the drive pushes into it.
Va    a    0 dc {{ vcm }} ac {a_ac}
Vb    b    0 dc {{ vcm }} ac {b_ac}
Vx    x    0 dc {{ vcm }} ac {x_ac}
Vm    mem  0 dc {{ mem }} ac {m_ac}
.param a_ac=0 b_ac=0 x_ac=0 m_ac=0

xota  vdd vss vcm x mem ibias ota_fc
xcap  a b x mem vss cap_array
xsw   vdd vss vin vcm a b x mem p1 p1b p1e p1eb p2 p2b r rb switches

.control
let w = 2 * pi * {{ frequency }}
foreach node a b x m
  alterparam {$node}_ac = 1
  reset
  ac lin 1 {{ frequency }} {{ frequency }}
  let c_a = -imag(i(va)) / w
  let c_b = -imag(i(vb)) / w
  let c_x = -imag(i(vx)) / w
  let c_m = -imag(i(vm)) / w
  echo "drive_{$node}_a = $&c_a"
  echo "drive_{$node}_b = $&c_b"
  echo "drive_{$node}_x = $&c_x"
  echo "drive_{$node}_m = $&c_m"
  alterparam {$node}_ac = 0
  destroy all
end
.endc
.end
