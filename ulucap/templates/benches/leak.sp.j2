{# ------------------------------------------------------------------ #}
{# leak.sp.j2: finite-gain leak and rest level of the integrator       #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% from "_neuron.sp.j2" import neuron, start_saves, start_reads %}
leak: leak time constant and rest level from two traces at VIN = VCM from two start levels
{% if cycles < 200 %}
{{ fail("bench leak: the fit needs at least 200 cycles; got %r" % (cycles,)) }}
{% endif %}
{% if dut in ("integrator", "lif_neuron") and solver not in ("klu", "sparse") %}
{{ fail("bench leak: no solver %r; the bench knows klu and sparse" % (solver,)) }}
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
{% set starts = [vcm + preset_steps * weight_design * input_high, vcm + preset_steps * weight_design * input_low] %}
{% set runs   = [("xhigh", "_high", input_high, 0), ("xlow", "_low", input_low, 0)] %}
* models and cells
{% if model_lib is not none %}
.lib {{ model_lib }} tt
{% endif %}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
.options reltol={{ n(reltol) }} trtol={{ n(trtol) }}{{ " klu" if solver == "klu" else "" }}

* supplies and references
.param vdd={{ n(vdd) }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {{ n(vcm) }}

* devices under test and their clocks
* The two start levels run as two instances in one transient. They share every time step, so the integration
* error of each clock edge, which follows the step sequence, cancels in their difference. Run one after the
* other at reltol 1e-5, the macromodel with the kit's gates (tests/cases/integrator/leak_kit_switches.spice)
* read tau 17 to 37 % below its reltol 1e-7 figure over 200 cycles.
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
{{ neuron(runs, vddd, vth, ibias, period, edge, starts, vcm, start_nets) }}
{% set probes = [runs[0][0] ~ ".mem", runs[1][0] ~ ".mem"] %}
{% else %}
{{ fail("bench leak: no device under test %r; the bench knows integrator and lif_neuron" % (dut,)) }}
{% endif %}

{% if dut == "integrator" %}
* inputs: preset, then VCM
{% for run in runs %}
Vin{{ run[1] }} vin{{ run[1] }} 0 pwl(0 {{ n(vcm + run[2]) }} {{ n(change) }} {{ n(vcm + run[2]) }} {{ n(change + edge) }} {{ n(vcm + run[3]) }})
{% endfor %}
{% else %}
* inputs: VCM from the start
{% for run in runs %}
Vin{{ run[1] }} vin{{ run[1] }} 0 dc {{ n(vcm) }}
{% endfor %}
{% endif %}

.control
{% if dut == "lif_neuron" %}
* MEM at each end of p2, read as CLK starts to rise
* ngspice keeps no point at a later tran start, so linearize would extrapolate the first read; the neuron's run
* is kept from its .ic start.
{% else %}
* MEM at each end of p2
{% endif %}
save v({{ probes[0] }}) v({{ probes[1] }}){{ start_saves(runs, start_nets) if dut == "lif_neuron" else "" }}
tran {{ n(period) }} {{ n((before + cycles) * period) }} {{ n(origin) }} {{ n(max_step) }}
{% if dut == "lif_neuron" %}
{{ start_reads(runs, start_nets) }}
{% endif %}
linearize v({{ probes[0] }}) v({{ probes[1] }})
let high = v({{ probes[0] }})[{{ first }},{{ first + cycles }}]
let low = v({{ probes[1] }})[{{ first }},{{ first + cycles }}]
let count = vector({{ cycles + 1 }})
let centred = count - mean(count)
let difference = high - low

* levels reached
let reached = 1
if abs(high[0] - {{ n(starts[0]) }}) > {{ n(level_tolerance * (vth - vcm)) }}
  let reached = 0
end
if abs(low[0] - {{ n(starts[1]) }}) > {{ n(level_tolerance * (vth - vcm)) }}
  let reached = 0
end
if low[0] < {{ n(vcm) }}
  let reached = 0
end
if high[0] > {{ n(vth) }}
  let reached = 0
end
if vecmin(difference) <= 0
  let reached = 0
end

* r from ln(difference), tau
let log_r = 0
if reached = 1
  let log_r = mean(centred * ln(difference)) / mean(centred * centred)
end
let leak_ppm = -1e6 * log_r
let tau_us = 0
let tau_err = 1000
let tau_req_err = 1000
if log_r < 0
  let tau_us = -{{ n(1e6 * period) }} / log_r
  let tau_err = 100 * (tau_us / {{ n(1e6 * tau_predicted) }} - 1)
  let tau_req_err = 100 * (tau_us / {{ n(1e6 * tau_request) }} - 1)
end

* The sum of the traces is 2 M_rest + (its start - 2 M_rest) r^n, so its fit against r^n gives M_rest.
let rest = 0
let rest_pct = 1000
if log_r < 0
  let decay = exp(log_r * count)
  let spread = decay - mean(decay)
  let total = high + low
  let rest = (mean(total) - mean(spread * total) / mean(spread * spread) * mean(decay)) / 2
  let rest_pct = 100 * (rest - {{ n(vcm) }}) / {{ n(vth - vcm) }}
end
let high_start = high[0]
let low_start = low[0]
echo "high_v = $&high_start"
echo "low_v = $&low_start"
echo "leak_ppm = $&leak_ppm"
echo "tau_us = $&tau_us"
echo "tau_err_pct = $&tau_err"
echo "tau_req_err_pct = $&tau_req_err"
echo "rest_v = $&rest"
echo "rest_pct = $&rest_pct"
rusage totalcputime
.endc
.end
