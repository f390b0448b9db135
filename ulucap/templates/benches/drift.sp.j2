{# ------------------------------------------------------------------ #}
{# drift.sp.j2: drift per step and rest level at VIN = VCM             #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% from "_neuron.sp.j2" import neuron, start_saves, start_reads %}
drift: MEM change per step at VIN = VCM over N steps from mid-swing, and the rest level it gives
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
{% set runs   = [("xdut", "", preset_input, 0)] %}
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

* device under test and its clocks
{% if dut == "integrator" %}
{% for run in runs %}
{{ run[0] }} vdd vss vin{{ run[1] }} vcm mem{{ run[1] }} ibias{{ run[1] }} p1 p1b p1e p1eb p2 p2b r rb integrator
Cload{{ run[1] }} mem{{ run[1] }} 0 {{ n(c_load) }}
Ibias{{ run[1] }} vdd ibias{{ run[1] }} dc {{ n(ibias) }}
{% endfor %}
{% set probes = ["mem" ~ runs[0][1]] %}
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
{{ neuron(runs, vddd, vth, ibias, period, edge, [target], vcm, start_nets) }}
{% set probes = [runs[0][0] ~ ".mem"] %}
{% else %}
{{ fail("bench drift: no device under test %r; the bench knows integrator and lif_neuron" % (dut,)) }}
{% endif %}

{% if dut == "integrator" %}
* input: preset, then VCM
{% for run in runs %}
Vin{{ run[1] }} vin{{ run[1] }} 0 pwl(0 {{ n(vcm + run[2]) }} {{ n(change) }} {{ n(vcm + run[2]) }} {{ n(change + edge) }} {{ n(vcm + run[3]) }})
{% endfor %}
{% else %}
* input: VCM from the start
Vin vin 0 dc {{ n(vcm) }}
{% endif %}

.control
{% if dut == "lif_neuron" %}
* MEM at each end of p2, read as CLK starts to rise
* ngspice keeps no point at a later tran start, so linearize would extrapolate the first read; the neuron's run
* is kept from its .ic start.
{% else %}
* MEM at each end of p2
{% endif %}
save v({{ probes[0] }}){{ start_saves(runs, start_nets) if dut == "lif_neuron" else "" }}
tran {{ n(period) }} {{ n((before + steps) * period) }} {{ n(origin) }} {{ n(max_step) }}
{% if dut == "lif_neuron" %}
{{ start_reads(runs, start_nets) }}
{% endif %}
linearize v({{ probes[0] }})
let trace = v({{ probes[0] }})[{{ first }},{{ first + steps }}]

* In the recurrence M' = r M + (1 - r) VCM + d, the rest level is the mean level plus the mean change / (1 - r).
let start = trace[0]
let change = (trace[{{ steps }}] - trace[0]) / {{ steps }}
let level = mean(trace[0,{{ steps - 1 }}])
let rest = level + change / {{ n(1 - r_predicted) }}
let d_uv = 1e6 * (change + {{ n(1 - r_predicted) }} * (level - {{ n(vcm) }}))
let drift_uv = 1e6 * change

* levels reached
let reached = 1
if abs(start - {{ n(target) }}) > {{ n(level_tolerance * (vth - vcm)) }}
  let reached = 0
end
if vecmin(trace) < {{ n(vcm) }}
  let reached = 0
end
if vecmax(trace) > {{ n(vth) }}
  let reached = 0
end

* rest level, or 1000
let rest_pct = 1000
let rest_err = 1000
if reached = 1
  let rest_pct = 100 * (rest - {{ n(vcm) }}) / {{ n(vth - vcm) }}
  let rest_err = 100 * ((rest - {{ n(vcm) }}) / {{ n(rest_predicted - vcm) }} - 1)
end
echo "start_v = $&start"
echo "drift_uv = $&drift_uv"
echo "d_uv = $&d_uv"
echo "rest_v = $&rest"
echo "rest_pct = $&rest_pct"
echo "rest_err_pct = $&rest_err"
rusage totalcputime
.endc
.end
