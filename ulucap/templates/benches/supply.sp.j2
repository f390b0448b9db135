{# ------------------------------------------------------------------ #}
{# supply.sp.j2: mean supply current while firing                     #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% from "_neuron.sp.j2" import neuron, start_saves, start_reads %}
supply: mean current of VDD, VDDD and IBIAS with VIN at VCM + input_max, the highest firing rate
{% if cycles < 50 %}
{{ fail("bench supply: the mean needs at least 50 cycles; got %r" % (cycles,)) }}
{% endif %}
{% set period = 1 / fclk %}
{% set runs   = [("xdut", "", input_max, 0)] %}
* models and cells
{% if model_lib is not none %}
.lib {{ model_lib }} tt
{% endif %}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
.options reltol={{ n(reltol) }} trtol={{ n(trtol) }}

* supplies and references
.param vdd={{ n(vdd) }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {{ n(vcm) }}

* device under test; IBIAS is drawn from VDD, so I(VDD) holds it
{% if dut == "lif_neuron" %}
{{ neuron(runs, vddd, vth, ibias, period, edge, [vcm], vcm, start_nets) }}
{% else %}
{{ fail("bench supply: no device under test %r; the bench knows lif_neuron" % (dut,)) }}
{% endif %}

* input: the largest step every period
Vin vin 0 dc {{ n(vcm + input_max) }}

.control
save i(vdd) i(vddd) v(spike){{ start_saves(runs, start_nets) }}
tran {{ n(max_step) }} {{ n((warm_up + cycles) * period) }} 0 {{ n(max_step) }}
{{ start_reads(runs, start_nets) }}
* mean currents after the warm-up period
meas tran i_vdd avg i(vdd) from={{ n(warm_up * period) }} to={{ n((warm_up + cycles) * period) }}
meas tran i_vddd avg i(vddd) from={{ n(warm_up * period) }} to={{ n((warm_up + cycles) * period) }}
let vdd_ua = -1e6 * i_vdd
let vddd_ua = -1e6 * i_vddd

* spikes: SPIKE read at the middle of each p2
let spikes = 0
let k = {{ warm_up }}
while k < {{ warm_up + cycles }}
  let at = (k + 0.75) * {{ n(period) }}
  meas tran level find v(spike) at=$&at
  if level > {{ n(vddd / 2) }}
    let spikes = spikes + 1
  end
  let k = k + 1
end

* the mean, or 1000 where the neuron did not fire
let supply = 1000
if spikes > 0
  let supply = vdd_ua + vddd_ua
end
echo "vdd_ua = $&vdd_ua"
echo "vddd_ua = $&vddd_ua"
echo "spikes = $&spikes"
echo "supply_ua = $&supply"
rusage totalcputime
.endc
.end
