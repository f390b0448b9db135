{# ------------------------------------------------------------------ #}
{# psrr.sp.j2: VDD ripple against its component on MEM               #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% macro component(name, first, second, residual=false) %}
* {{ "%g" % (ripple_freq / 1e3) }} kHz component of {{ second }} against {{ first }}: least squares with an offset and a trend
let y = {{ second }} - {{ first }}
let s_uy = mean(u * y)
let s_wy = mean(w * y)
let a = (s_ww * s_uy - s_uw * s_wy) / det
let b = (s_uu * s_wy - s_uw * s_uy) / det
let {{ name }} = sqrt(a * a + b * b)
{% if residual %}
let fitted = mean(y) + centred * mean(centred * y) / mean(centred * centred) + a * u + b * w
let {{ name }}_residual = sqrt(mean((y - fitted) * (y - fitted)))
{% endif %}
{% endmacro %}
psrr: {{ "%g" % (ripple_freq / 1e3) }} kHz component on MEM of a {{ "%g" % (ripple * 1e3) }} mV ripple on VDD, with VIN at VCM
{% if kick_period < 1 %}
{{ fail("bench psrr: the kick must follow the reset in the first clock period; got period %d" % (kick_period,)) }}
{% endif %}
{% if startup <= kick_period %}
{{ fail("bench psrr: the start-up must hold the kick in period %d before the read; got %d periods" % (kick_period, startup)) }}
{% endif %}
{% if read < per_ripple or read % per_ripple != 0 %}
{{ fail("bench psrr: the read must span whole ripple periods of %d clock periods; got %d" % (per_ripple, read)) }}
{% endif %}
{% set period = 1 / fclk %}
{% set half   = period / 2 %}
{% set stop   = (startup + read) * period %}
{% set last   = startup + read - 1 %}
.param vdd={{ n(vdd) }} vddd={{ n(vddd) }}
.param ripple={{ n(ripple) }} kick=0
* models and cells
{% if model_lib is not none %}
.lib {{ model_lib }} {{ process }}
{% endif %}
{% if temp is not none %}
.temp {{ n(temp) }}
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

* supplies, references and bias; IBIAS is drawn from VDD
Vdd   vdd  0 sin({vdd} {ripple} {{ n(ripple_freq) }})
Vddd  vddd 0 {vddd}
Vss   vss  0 0
Vcm   vcm  0 {{ n(vcm) }}
Vth   vth  0 {{ n(vth) }}
Ibias vdd ibias dc {{ n(ibias) }}

* input: VCM, with one excitatory sample in the kicked run
Vin vin 0 pwl(0 {{ n(vcm) }} {{ n((kick_period - 0.25) * period) }} {{ n(vcm) }} {{ n((kick_period - 0.25) * period + edge) }} {{ '{' ~ n(vcm) ~ '+kick}' }} {{ n((kick_period + 0.75) * period) }} {{ '{' ~ n(vcm) ~ '+kick}' }} {{ n((kick_period + 0.75) * period + edge) }} {{ n(vcm) }})

* clock from 1.8 V logic, p1 while CLK is high; reset in the first p1
Vclk clk 0 pulse(0 {vddd} 0 {{ n(edge) }} {{ n(edge) }} {{ n(half - edge) }} {{ n(period) }})
Vrst rst 0 pulse({vddd} 0 {{ n(half - edge) }} {{ n(edge) }} {{ n(edge) }} 1 2)

* device under test
{{ dut_line }}

.control
* Three transients of the same circuit, so a mismatch sample keeps its devices in all of them: with the
* ripple, without it, and without it after one excitatory sample, whose difference from the quiet run
* holds no ripple and sets the floor. MEM is read at each end of p2.
save v({{ probe }})
tran {{ n(period) }} {{ n(stop) }} {{ n(period - edge) }} {{ n(max_step) }}
linearize v({{ probe }})
set ripple_run = $curplot
alterparam ripple=0
reset
tran {{ n(period) }} {{ n(stop) }} {{ n(period - edge) }} {{ n(max_step) }}
linearize v({{ probe }})
set quiet_run = $curplot
alterparam kick={{ n(kick) }}
reset
tran {{ n(period) }} {{ n(stop) }} {{ n(period - edge) }} {{ n(max_step) }}
linearize v({{ probe }})
set kicked_run = $curplot

* reads over whole ripple periods after the start-up
let ripple_all = {$ripple_run}.v({{ probe }})
let quiet_all = {$quiet_run}.v({{ probe }})
let kicked_all = {$kicked_run}.v({{ probe }})
let rippled = ripple_all[{{ startup }},{{ last }}]
let quiet = quiet_all[{{ startup }},{{ last }}]
let kicked = kicked_all[{{ startup }},{{ last }}]

* cosine and sine of the ripple, with their parts along the offset and the trend taken out
* A drift of MEM, linear over the read, is not orthogonal to the ripple's sine on sampled points, so it is
* fitted with the ripple.
let count = vector({{ read }})
let centred = count - mean(count)
let phase = 2 * pi * count / {{ per_ripple }}
let u = cos(phase)
let w = sin(phase)
let u = u - mean(u) - centred * mean(centred * u) / mean(centred * centred)
let w = w - mean(w) - centred * mean(centred * w) / mean(centred * centred)
let s_uu = mean(u * u)
let s_ww = mean(w * w)
let s_uw = mean(u * w)
let det = s_uu * s_ww - s_uw * s_uw

{{ component("ripple_part", "quiet", "rippled", residual=true) }}
{{ component("blank_part", "quiet", "kicked") }}
* floor
let floor = {{ n(floor_least) }}
if {{ n(floor_factor) }} * blank_part > floor
  let floor = {{ n(floor_factor) }} * blank_part
end

* largest excursion of MEM from VCM in any run
let excursion = vecmax(abs(rippled - {{ n(vcm) }}))
if vecmax(abs(quiet - {{ n(vcm) }})) > excursion
  let excursion = vecmax(abs(quiet - {{ n(vcm) }}))
end
if vecmax(abs(kicked - {{ n(vcm) }})) > excursion
  let excursion = vecmax(abs(kicked - {{ n(vcm) }}))
end

* PSRR, or -1000 below the floor or outside the window
let psrr_db = -1000
if excursion <= {{ n(window) }}
  if ripple_part > floor
    let psrr_db = 20 * log10({{ n(ripple) }} / ripple_part)
  end
end
let ripple_uv = 1e6 * ripple_part
let blank_uv = 1e6 * blank_part
let floor_uv = 1e6 * floor
let residual_uv = 1e6 * ripple_part_residual
let mem_v = mean(quiet)
echo "psrr_db = $&psrr_db"
echo "ripple_uv = $&ripple_uv"
echo "blank_uv = $&blank_uv"
echo "floor_uv = $&floor_uv"
echo "residual_uv = $&residual_uv"
echo "mem_v = $&mem_v"
echo "excursion_v = $&excursion"
rusage totalcputime
.endc
.end
