{# ------------------------------------------------------------------ #}
{# _neuron.sp.j2: lif_neuron instances, clock and reset of a bench    #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% macro neuron(runs, vddd, vth, ibias, period, edge) %}
{% set half = period / 2 %}
.param vddd={{ n(vddd) }}
Vddd vddd 0 {vddd}
Vth  vth  0 {{ n(vth) }}
{% for run in runs %}
{{ run[0] }} vdd vss vddd clk rst vin{{ run[1] }} vcm vth ibias{{ run[1] }} spike{{ run[1] }} lif_neuron
Ibias{{ run[1] }} vdd ibias{{ run[1] }} dc {{ n(ibias) }}
{% endfor %}
* clock from 1.8 V logic, p1 while CLK is high; reset in the first p1
Vclk clk 0 pulse(0 {vddd} 0 {{ n(edge) }} {{ n(edge) }} {{ n(half - edge) }} {{ n(period) }})
Vrst rst 0 pulse({vddd} 0 {{ n(half - edge) }} {{ n(edge) }} {{ n(edge) }} 1 2)
{% endmacro %}
