{# ------------------------------------------------------------------ #}
{# weight.sp.j2: step weight of the integrator from mid-swing          #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% from "_neuron.sp.j2" import neuron, start_saves, start_reads %}
weight: step weight from N steps at VCM + a and at VCM - a, both from mid-swing
{% if steps * weight_design * amplitude > 0.5 * (vth - vcm) %}
{{ fail("bench weight: N w a = %g V leaves the swing of %g V from mid-swing" % (steps * weight_design * amplitude, vth - vcm)) }}
{% endif %}
{% set period = 1 / fclk %}
{% set half   = period / 2 %}
{% set before = warm_up if dut == "lif_neuron" else preset_steps %}
{% if dut == "lif_neuron" %}
{% set origin, first = 0, warm_up %}
{% else %}
{% set origin, first = period - edge, preset_steps - 1 %}
{% endif %}
{% set change = (before - 0.25) * period %}
{% set target = vcm + preset_steps * weight_design * preset_input %}
{% set preset = preset_input if dut == "integrator" else 0 %}
{% set runs   = [("xplus", "_plus", preset, amplitude), ("xminus", "_minus", preset, -amplitude)] %}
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

* devices under test and their clocks
* The two traces run as two instances in one transient, so they share every time step and the integration
* error of each clock edge cancels in their difference.
{% if dut == "integrator" %}
{% for run in runs %}
{{ run[0] }} vdd vss vin{{ run[1] }} vcm mem{{ run[1] }} ibias{{ run[1] }} p1 p1b p1e p1eb p2 p2b r rb integrator
Cload{{ run[1] }} mem{{ run[1] }} 0 {{ n(c_load) }}
Ibias{{ run[1] }} vdd ibias{{ run[1] }} dc {{ n(ibias) }}
{% endfor %}
{% set probes = ["mem" ~ runs[0][1], "mem" ~ runs[1][1]] %}
* clocks, and reset in the first p1
Vp1   p1   0 pulse(0 {vdd} {{ n(gap) }} {{ n(edge) }} {{ n(edge) }} {{ n(half - gap - 2 * edge) }} {{ n(period) }})
Vp1b  p1b  0 pulse({vdd} 0 {{ n(gap) }} {{ n(edge) }} {{ n(edge) }} {{ n(half - gap - 2 * edge) }} {{ n(period) }})
Vp1e  p1e  0 pulse(0 {vdd} {{ n(gap) }} {{ n(edge) }} {{ n(edge) }} {{ n(half - gap - 2 * edge - early) }} {{ n(period) }})
Vp1eb p1eb 0 pulse({vdd} 0 {{ n(gap) }} {{ n(edge) }} {{ n(edge) }} {{ n(half - gap - 2 * edge - early) }} {{ n(period) }})
Vp2   p2   0 pulse(0 {vdd} {{ n(half + gap) }} {{ n(edge) }} {{ n(edge) }} {{ n(half - gap - 2 * edge) }} {{ n(period) }})
Vp2b  p2b  0 pulse({vdd} 0 {{ n(half + gap) }} {{ n(edge) }} {{ n(edge) }} {{ n(half - gap - 2 * edge) }} {{ n(period) }})
Vr    r    0 pulse({vdd} 0 {{ n(half - edge) }} {{ n(edge) }} {{ n(edge) }} 1 2)
Vrb   rb   0 pulse(0 {vdd} {{ n(half - edge) }} {{ n(edge) }} {{ n(edge) }} 1 2)
{% elif dut == "lif_neuron" %}
{{ neuron(runs, vddd, vth, ibias, period, edge, [target, target], vcm, start_nets) }}
{% set probes = [runs[0][0] ~ ".mem", runs[1][0] ~ ".mem"] %}
{% else %}
{{ fail("bench weight: no device under test %r; the bench knows integrator and lif_neuron" % (dut,)) }}
{% endif %}

* inputs: {{ "preset" if dut == "integrator" else "warm-up at VCM" }}, then VCM + a and VCM - a
{% for run in runs %}
Vin{{ run[1] }} vin{{ run[1] }} 0 pwl(0 {{ n(vcm + run[2]) }} {{ n(change) }} {{ n(vcm + run[2]) }} {{ n(change + edge) }} {{ n(vcm + run[3]) }})
{% endfor %}

.control
{% if dut == "lif_neuron" %}
* MEM at each end of p2, read as CLK starts to rise
* ngspice keeps no point at a later tran start, so linearize would extrapolate the first read; the neuron's run
* is kept from its .ic start.
{% else %}
* MEM at each end of p2
{% endif %}
save v({{ probes[0] }}) v({{ probes[1] }}){{ start_saves(runs, start_nets) if dut == "lif_neuron" else "" }}
tran {{ n(period) }} {{ n((before + steps) * period) }} {{ n(origin) }} {{ n(max_step) }}
{% if dut == "lif_neuron" %}
{{ start_reads(runs, start_nets) }}
{% endif %}
linearize v({{ probes[0] }}) v({{ probes[1] }})
let plus = v({{ probes[0] }})[{{ first }},{{ first + steps }}]
let minus = v({{ probes[1] }})[{{ first }},{{ first + steps }}]

* least-squares slopes
let count = vector({{ steps + 1 }})
let centred = count - mean(count)
let slope_plus = mean(centred * plus) / mean(centred * centred)
let slope_minus = mean(centred * minus) / mean(centred * centred)
let weight = (slope_plus - slope_minus) / {{ n(2 * amplitude) }}

* levels reached
let start = (plus[0] + minus[0]) / 2
let reached = 1
if abs(start - {{ n(target) }}) > {{ n(level_tolerance * (vth - vcm)) }}
  let reached = 0
end
if vecmin(plus) < {{ n(vcm) }}
  let reached = 0
end
if vecmin(minus) < {{ n(vcm) }}
  let reached = 0
end
if vecmax(plus) > {{ n(vth) }}
  let reached = 0
end
if vecmax(minus) > {{ n(vth) }}
  let reached = 0
end

* errors, or 1000
let weight_err = 1000
let pred_err = 1000
if reached = 1
  let weight_err = 100 * (weight / {{ n(weight_design) }} - 1)
  let pred_err = 100 * (weight / {{ n(weight_predicted) }} - 1)
end
let plus_end = plus[{{ steps }}]
let minus_end = minus[{{ steps }}]
echo "weight = $&weight"
echo "start_v = $&start"
echo "plus_end_v = $&plus_end"
echo "minus_end_v = $&minus_end"
echo "weight_err_pct = $&weight_err"
echo "pred_err_pct = $&pred_err"
rusage totalcputime
.endc
.end
