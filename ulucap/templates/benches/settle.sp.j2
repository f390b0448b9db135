{# ------------------------------------------------------------------ #}
{# settle.sp.j2: settling of the largest step inside the swing        #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% from "_neuron.sp.j2" import neuron, start_saves, start_reads %}
settle: settling of the largest step from a level inside the swing, to 0.1 % of the step
{% if max_step > 2e-9 %}
{{ fail("bench settle: the largest time step must be 2 ns or less; got %g s" % (max_step,)) }}
{% endif %}
{% set period = 1 / fclk %}
{% set half   = period / 2 %}
{% set before = warm_up if dut == "lif_neuron" else preset_steps %}
{% set begin  = before * period + half + gap %}
{% set end    = (before + 1) * period - edge %}
{% set target = vcm + preset_steps * weight_design * input_max %}
{% set runs   = [("xdut", "", input_max, input_max)] %}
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
{{ fail("bench settle: no device under test %r; the bench knows integrator and lif_neuron" % (dut,)) }}
{% endif %}

{% if dut == "integrator" %}
* input: the largest step
Vin vin 0 dc {{ n(vcm + input_max) }}
{% else %}
* input: warm-up at VCM, then the largest step
Vin vin 0 pwl(0 {{ n(vcm) }} {{ n((before - 0.25) * period) }} {{ n(vcm) }} {{ n((before - 0.25) * period + edge) }} {{ n(vcm + input_max) }})
{% endif %}

.control
* MEM over the measured p2
save v({{ probes[0] }}){% if dut == "lif_neuron" %} v(xdut.p2){{ start_saves(runs, start_nets) }}{% endif %}

tran {{ n(max_step) }} {{ n((before + 1) * period) }} {{ n(begin - half / 2) }} {{ n(max_step) }}
{% if dut == "lif_neuron" %}
{{ start_reads(runs, start_nets) }}
* p2 from the neuron's own clock generator, at half the nominal supply
meas tran begin_t when v(xdut.p2)={{ n(vdd / 2) }} rise=1 from={{ n(begin - gap) }}
{% else %}
let begin_t = {{ n(begin) }}
{% endif %}
* MEM before the step, clear of an edge read between time steps
let start_t = begin_t - {{ n(lead) }}
meas tran start_v find v({{ probes[0] }}) at=$&start_t
meas tran end_v find v({{ probes[0] }}) at={{ n(end) }}
let step = end_v - start_v

* levels and step reached
let reached = 1
if abs(start_v - {{ n(target) }}) > {{ n(level_tolerance * (vth - vcm)) }}
  let reached = 0
end
if end_v > {{ n(vth) }}
  let reached = 0
end
if step < {{ n(0.5 * weight_design * input_max) }}
  let reached = 0
end

* last exit from the band, or 1000
let settle = 1000
let pred_err = 1000
if reached = 1
  let band = 1e-3 * abs(step)
  let distance = abs(v({{ probes[0] }}) - end_v)
  meas tran band_exit when distance=$&band cross=last from=$&begin_t to={{ n(end) }}
  let settle = 1e9 * (band_exit - begin_t)
  let pred_err = 100 * (settle / {{ n(1e9 * settle_predicted) }} - 1)
end
let step_mv = 1000 * step
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle"
echo "pred_err_pct = $&pred_err"
rusage totalcputime
.endc
.end
