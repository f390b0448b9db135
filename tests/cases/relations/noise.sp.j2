{# ------------------------------------------------------------------ #}
{# noise.sp.j2: charge noise on B in one phase of the integrator      #}
{# ------------------------------------------------------------------ #}
noise: charge frozen on B when {{ "S3 opens (p1)" if phase == "p1" else "S2 opens (p2)" }}, over C_f
.options temp={{ temp_c }}

* references
Vcm  vcm 0 dc {{ vcm }}
Vin  vin 0 dc {{ vin }} ac 1

* capacitors; the switches closed in this phase are resistors of R_on
Cs a b {{ c_s }}
Ca a 0 {{ c_a }}
{% if c_r > 0 %}
Cr b 0 {{ c_r }}
{% endif %}
{% if phase == "p1" %}
R1 vin a {{ ron }}
R3 b vcm {{ ron }}
{% else %}
R4 a vcm {{ ron }}
R2 b x {{ ron }}
Cf x mem {{ c_f }}
{% if c_p > 0 %}
Cp x 0 {{ c_p }}
{% endif %}
Cl mem 0 {{ c_l }}
* noiseless OTA: G_m and the conductance G_m/A0 as controlled sources
Gota 0 mem vcm x {{ g_m }}
Gout mem vcm mem vcm {{ g_m / a0 }}
* X and B hold their charge in p2; a noiseless 1 fS gives the operating point
Gdc x vcm x vcm 1e-15
{% endif %}

* charge on B ((C_s + C_r) v(b) - C_s v(a)) over C_f, a noiseless reading
Bq q 0 v = {{ (c_s + c_r) / c_f }} * v(b) - {{ c_s / c_f }} * v(a)

.control
set numdgt=12
noise v(q) vin dec {{ points }} {{ f_start }} {{ f_stop }}
setplot noise2
let noise_v = onoise_total
print noise_v
.endc
.end
