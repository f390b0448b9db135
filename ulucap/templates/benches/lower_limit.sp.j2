{# ------------------------------------------------------------------ #}
{# lower_limit.sp.j2: MEM's lower limit and its release                #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% from "_neuron.sp.j2" import neuron %}
lower_limit: N full inhibitory steps, then weak excitation; MEM's floor, its first rise and X at each end of p2
{% if inhibit_steps < 50 %}
{{ fail("bench lower_limit: the inhibitory run needs at least 50 steps; got %r" % (inhibit_steps,)) }}
{% endif %}
{% if excite_steps * weight_design * weak_input < 2 * rise %}
{{ fail("bench lower_limit: %r weak steps of %r V reach less than twice the rise of %r V" % (excite_steps, weight_design * weak_input, rise)) }}
{% endif %}
{% set period = 1 / fclk %}
{% set half   = period / 2 %}
{% set change = (inhibit_steps - 0.25) * period %}
{% set steps  = inhibit_steps + excite_steps %}
{% set runs   = [("xdut", "", -inhibit_input, weak_input)] %}
* models and cells
{% if model_lib is not none %}
.lib {{ model_lib }} {{ process }}
{% endif %}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
{% if spice_options %}
.options {{ spice_options }}
{% endif %}
* The bench's own tolerance comes last and names both parameters, because an .options line leaves every
* parameter it does not name at the value of the lines before it.
.options {{ tolerance }}
{% if temp is not none %}
.temp {{ temp }}
{% endif %}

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
{% set probes = ["mem", runs[0][0] ~ ".x"] %}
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
{{ neuron(runs, vddd, vth, ibias, period, edge) }}
{% set probes = [runs[0][0] ~ ".mem", runs[0][0] ~ ".x"] %}
{% else %}
{{ fail("bench lower_limit: no device under test %r; the bench knows integrator and lif_neuron" % (dut,)) }}
{% endif %}

* input: full inhibition, then weak excitation
{% for run in runs %}
Vin{{ run[1] }} vin{{ run[1] }} 0 pwl(0 {{ n(vcm + run[2]) }} {{ n(change) }} {{ n(vcm + run[2]) }} {{ n(change + edge) }} {{ n(vcm + run[3]) }})
{% endfor %}

.control
* MEM and X at each end of p2
save v({{ probes[0] }}) v({{ probes[1] }})
tran {{ n(period) }} {{ n(steps * period) }} {{ n(period - edge) }} {{ n(max_step) }}
* least MEM over the run, before the trace is resampled
let least_v = vecmin(v({{ probes[0] }}))
echo "least_v = $&least_v"
linearize v({{ probes[0] }}) v({{ probes[1] }})
let trace = v({{ probes[0] }})
let xtrace = v({{ probes[1] }})
let count = length(trace)
if count < {{ steps }}
  echo "Error: lower_limit read $&count ends of p2, not {{ steps }}"
end
let floor_v = trace[{{ inhibit_steps - 1 }}]
let x_dev_mv = 1000 * vecmax(abs(xtrace[0,{{ steps - 1 }}] - {{ n(vcm) }}))

* first weak step that lifts MEM by the rise, or 1000
let rise_steps = 1000
let k = {{ excite_steps }}
while k >= 1
  if trace[{{ inhibit_steps - 1 }} + k] - floor_v >= {{ n(rise) }}
    let rise_steps = k
  end
  let k = k - 1
end
let model_steps = {{ model_steps }}
echo "floor_v = $&floor_v"
echo "rise_steps = $&rise_steps"
echo "model_steps = $&model_steps"
echo "x_dev_mv = $&x_dev_mv"
rusage totalcputime
.endc
.end
