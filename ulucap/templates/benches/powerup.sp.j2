{# ------------------------------------------------------------------ #}
{# powerup.sp.j2: no spike after a reset released while CLK is high   #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
powerup: RST released while CLK is high, the decision latch starting high and low, VIN at VCM
{% if not (0 < release < toggle) %}
{{ fail("bench powerup: RST must fall after power-up and before CLK first falls; got %g and %g periods" % (release, toggle)) }}
{% endif %}
{% if read < 1 %}
{{ fail("bench powerup: at least one period must be read after CLK first falls; got %g" % (read,)) }}
{% endif %}
{% if starts | length < 2 %}
{{ fail("bench powerup: the decision latch must start in both states; got %d starts" % (starts | length,)) }}
{% endif %}
.param vdd={{ n(vdd) }} vddd={{ n(vddd) }} fclk={{ n(fclk) }}
.param dec_start={{ starts[0][1] }}
.csparam powerup_vdd={vdd}
.csparam powerup_vddd={vddd}
.csparam powerup_period={1/fclk}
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
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vddd}
Vss   vss  0 0
Vcm   vcm  0 {{ n(vcm) }}
Vin   vin  0 {{ n(vcm) }}
Vth   vth  0 {{ n(vth) }}
Ibias vdd ibias dc {{ n(ibias) }}

* CLK high (p1) from power-up until {{ "%g" % toggle }} periods, then toggling; RST high from power-up until {{ "%g" % release }} periods
Vclk clk 0 pulse({vddd} 0 {{ '{' ~ n(toggle) ~ '/fclk}' }} {{ n(edge) }} {{ n(edge) }} {{ '{0.5/fclk-' ~ n(edge) ~ '}' }} {1/fclk})
Vrst rst 0 pwl(0 {vddd} {{ '{' ~ n(release) ~ '/fclk}' }} {vddd} {{ '{' ~ n(release) ~ '/fclk+' ~ n(edge) ~ '}' }} 0)

* device under test, SPIKE loaded
{{ dut_line }}
Cspike spike 0 {{ n(spike_load) }}

* start: MEM and X at VCM, where the reset holds them, and the decision latch at dec_start
.ic v(xdut.{{ start_nets[0] }})={{ n(vcm) }} v(xdut.{{ start_nets[1] }})={{ n(vcm) }} v({{ probes.dec }})={dec_start*vdd} v({{ probes.decb }})={(1-dec_start)*vdd}

.control
* one transient for each start of the decision latch, on the same circuit
save v({{ probes.spike }}) v({{ probes.dec }}) v({{ probes.decb }}) v(xdut.{{ start_nets[0] }}) v(xdut.{{ start_nets[1] }})
let t_stop = {{ n(toggle + read) }} * powerup_period
{% for name, share in starts %}
{% if not loop.first %}
alterparam dec_start={{ share }}
reset
{% endif %}
tran {{ n(max_step) }} $&t_stop 0 {{ n(max_step) }}
set run_{{ name }} = $curplot
{% endfor %}

* reads of each run: the start, read because ngspice skips an .ic on a net that is not there, and SPIKE's peak
* from RST's fall to the end
let level = powerup_vddd / 2
let half_vdd = powerup_vdd / 2
let t_from = {{ n(release) }} * powerup_period
let spikes = 0
let broken = 0
{% for name, share in starts %}

* decision latch starting {{ name }}
let dec_all = {$run_{{ name }}}.v({{ probes.dec }})
let decb_all = {$run_{{ name }}}.v({{ probes.decb }})
let mem_all = {$run_{{ name }}}.v(xdut.{{ start_nets[0] }})
let x_all = {$run_{{ name }}}.v(xdut.{{ start_nets[1] }})
let start_dec = dec_all[0]
let start_decb = decb_all[0]
let start_mem = mem_all[0]
let start_x = x_all[0]
{% if share %}
if start_dec < half_vdd or start_decb > half_vdd
{% else %}
if start_dec > half_vdd or start_decb < half_vdd
{% endif %}
  let broken = 1
end
if abs(start_mem - {{ n(vcm) }}) > 0.01 or abs(start_x - {{ n(vcm) }}) > 0.01
  let broken = 1
end
let spike_{{ name }} = {$run_{{ name }}}.v({{ probes.spike }})
let time_{{ name }} = {$run_{{ name }}}.time
let after = spike_{{ name }} * (time_{{ name }} >= t_from)
let peak_{{ name }} = vecmax(after)
if peak_{{ name }} > level
  let spikes = spikes + 1
end
echo "spike_peak_{{ name }}_v = $&peak_{{ name }}"
{% endfor %}

* the count, or 1000 where a start did not take
if broken = 1
  let spikes = 1000
end
echo "spikes = $&spikes"
rusage totalcputime
.endc
.end
