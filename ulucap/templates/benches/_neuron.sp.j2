{# ------------------------------------------------------------------ #}
{# _neuron.sp.j2: lif_neuron instances, clock and reset of a bench    #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% macro neuron(runs, vddd, vth, ibias, period, edge, starts=none, vcm=none, nets=none) %}
{% set half = period / 2 %}
.param vddd={{ n(vddd) }}
Vddd vddd 0 {vddd}
Vth  vth  0 {{ n(vth) }}
{% for run in runs %}
{{ run[0] }} vdd vss vddd clk rst vin{{ run[1] }} vcm vth ibias{{ run[1] }} spike{{ run[1] }} lif_neuron
Ibias{{ run[1] }} vdd ibias{{ run[1] }} dc {{ n(ibias) }}
{% endfor %}
{% if starts is none %}
* clock from 1.8 V logic, p1 while CLK is high; reset in the first p1
Vclk clk 0 pulse(0 {vddd} 0 {{ n(edge) }} {{ n(edge) }} {{ n(half - edge) }} {{ n(period) }})
Vrst rst 0 pulse({vddd} 0 {{ n(half - edge) }} {{ n(edge) }} {{ n(edge) }} 1 2)
{% else %}
* clock from 1.8 V logic, p1 while CLK is high; RST held low
Vclk clk 0 pulse(0 {vddd} 0 {{ n(edge) }} {{ n(edge) }} {{ n(half - edge) }} {{ n(period) }})
Vrst rst 0 0

* start: MEM of each instance at its level, X at VCM
* The operating point leaves X floating behind the open switches, and with it the charge on C_f, so X is set too.
.ic{% for run in runs %} v({{ run[0] }}.{{ nets[0] }})={{ n(starts[loop.index0]) }} v({{ run[0] }}.{{ nets[1] }})={{ n(vcm) }}{% endfor %}

{% endif %}
{% endmacro %}
{# nets of the .ic start, saved and read in .control #}
{% macro start_saves(runs, nets) %}{% for run in runs %} v({{ run[0] }}.{{ nets[0] }}) v({{ run[0] }}.{{ nets[1] }}){% endfor %}{% endmacro %}
{% macro start_reads(runs, nets) %}
* nets of the .ic start, read because ngspice skips an .ic on a net that is not there
{% for run in runs %}
let start_mem{{ run[1] }} = v({{ run[0] }}.{{ nets[0] }})[0]
let start_x{{ run[1] }} = v({{ run[0] }}.{{ nets[1] }})[0]
{% endfor %}
{% endmacro %}
