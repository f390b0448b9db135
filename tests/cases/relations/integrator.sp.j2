{# ------------------------------------------------------------------ #}
{# integrator.sp.j2: four-switch integrator on an ideal OTA           #}
{# ------------------------------------------------------------------ #}
integrator: four-switch SC integrator on an ideal OTA, {{ runs | length }} runs side by side
{% set t1  = 0.01 * period %}
{% set t2  = 0.50 * period %}
{% set dt1 = 0.44 * period %}
{% set dt2 = 0.47 * period %}
{% set read = 0.96 * period %}
.options reltol={{ reltol }} abstol=1e-15 vntol=1e-9 chgtol=1e-20 method=trap

* clocks: p1e falls 10 ns before p1, p2 after a gap
.model swi sw vt=0.5 vh=0.1 ron={{ ron }} roff={{ roff }}
Vp1  p1  0 pulse(0 1 {{ t1 }} 1n 1n {{ dt1 }} {{ period }})
Vp1e p1e 0 pulse(0 1 {{ t1 }} 1n 1n {{ dt1 - 10e-9 }} {{ period }})
Vp2  p2  0 pulse(0 1 {{ t2 }} 1n 1n {{ dt2 }} {{ period }})

* references: the OTA's + input carries the offset
Vcm  vcm 0   dc {{ vcm }}
Vos  vp  vcm dc {{ v_os }}

.subckt integrator vin vcm vp p1 p1e p2 mem
* switches and capacitors
* Ca is the bottom plate's parasitic, which the relations leave out; without it A has no capacitance to
* ground and the time step collapses when S4 closes.
S1 vin a   p1  0 swi
S4 a   vcm p2  0 swi
S3 b   vcm p1e 0 swi
S2 b   x   p2  0 swi
Cs a   b   {{ c_s }}
Ca a   0   {{ c_a }}
Cf x   mem {{ c_f }}
{% if c_r > 0 %}
Cr b   0   {{ c_r }}
{% endif %}
{% if c_p > 0 %}
Cp x   0   {{ c_p }}
{% endif %}
{% if c_l > 0 %}
Cl mem 0   {{ c_l }}
{% endif %}
* OTA: G_m into A0/G_m returned to VCM
{% if i_max is none %}
Gota 0 mem vp x {{ g_m }}
{% elif knee == "tanh" %}
Bota 0 mem i = {{ i_max }} * tanh({{ g_m / i_max }} * v(vp, x))
{% else %}
Bota 0 mem i = max(-{{ i_max }}, min({{ i_max }}, {{ g_m }} * v(vp, x)))
{% endif %}
Rota mem vcm {{ a0 / g_m }}
{% if q_x != 0 %}
* known charge into X in each p2, {{ q_x }} C
Iq 0 x pulse(0 {{ q_x / 20e-9 }} {{ t2 + 100e-9 }} 1n 1n 19n {{ period }})
{% endif %}
.ends integrator

* runs
{% for run in runs %}
Vin_{{ run.name }} vin_{{ run.name }} 0 dc {{ run.vin }}
X{{ run.name }} vin_{{ run.name }} vcm vp p1 p1e p2 mem_{{ run.name }} integrator
.ic v(mem_{{ run.name }})={{ run.start }}
{% endfor %}

.tran {{ maxstep }} {{ cycles * period }} 0 {{ maxstep }}

.control
set numdgt=12
run
* MEM after n steps: before S2 first closes, then at the end of each p2
{% for steps in reads %}
{% set at = t2 - 5e-9 if steps == 0 else (steps - 1) * period + read %}
{% for run in runs %}
meas tran m_{{ run.name }}_{{ steps }} find v(mem_{{ run.name }}) at={{ at }}
print m_{{ run.name }}_{{ steps }}
{% endfor %}
{% endfor %}
{% if trace is not none %}
{% for run in runs %}
meas tran s_{{ run.name }} find v(mem_{{ run.name }}) at={{ trace * period + t2 - 5e-9 }}
print s_{{ run.name }}
{% endfor %}
wrdata trace.txt {% for run in runs %}v(mem_{{ run.name }}) {% endfor %}

{% endif %}
.endc
.end
