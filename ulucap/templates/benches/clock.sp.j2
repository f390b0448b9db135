{# ------------------------------------------------------------------ #}
{# clock.sp.j2: non-overlap gap, lead and widths of the phases        #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
clock: gap between the phases at the switches' turn-on, lead of p1e, high times and complement skew
{% if max_step > 5e-9 %}
{{ fail("bench clock: the largest time step must be 5 ns or less; got %g s" % (max_step,)) }}
{% endif %}
{% if periods < 4 %}
{{ fail("bench clock: at least 4 periods must be read; got %d" % (periods,)) }}
{% endif %}
.param vdd={{ n(vdd) }} vddd={{ n(vddd) }} fclk={{ n(fclk) }}
.csparam clock_vdd={vdd}
.csparam clock_period={1/fclk}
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

* supplies, references and bias
Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vddd}
Vss   vss   0 0
Vcm   vcm   0 {{ n(vcm) }}
Vin   vin   0 {{ n(vcm) }}
Vth   vth   0 {{ n(vth) }}
Vrst  rst   0 0
Ibias vdd ibias dc {{ n(ibias) }}

* clock, rising a quarter period in
Vclk clk 0 pulse(0 {vddd} {0.25/fclk} {{ n(edge) }} {{ n(edge) }} {0.5/fclk-{{ n(edge) }}} {1/fclk})

* device under test
{{ dut_line }}

.control
save {% for probe in probes.values() %}v({{ probe }}) {% endfor %}

let period = clock_period
let stop = {{ startup + periods + 1 }} * period
tran {{ n(max_step) }} $&stop 0 {{ n(max_step) }}
let vg = {{ n(vgap) }}
let half = clock_vdd / 2
let lo = vg
let hi = half
if half < vg
  let lo = half
  let hi = vg
end

* figures on their failing side until every window is read
let gap = 1000
let lead = 1000
let p1_high = 1000
let p2_high = 1000
let skew = 0
let broken = 0

let k = {{ startup }}
while k < {{ startup + periods }}
  let a = k * period + period / 8
  let m = a + period / 2
  let b = a + period
  let c = b + period / 2

  * levels at the window edges
{% for name, at in lows + highs %}
  meas tran {{ name }}_{{ at }} find v({{ probes[name] }}) at=$&{{ at }}
{% endfor %}

  * each probe crosses both levels in each window, in its own sense
{% for name, at in lows %}
  if {{ name }}_{{ at }} > lo
    let broken = 1
  end
{% endfor %}
{% for name, at in highs %}
  if {{ name }}_{{ at }} < hi
    let broken = 1
  end
{% endfor %}

  if broken = 0
    * rising transition: p2 falls, p1e and p1 rise
    meas tran t_p2f  when v({{ probes.p2 }})=$&vg   fall=last from=$&a to=$&m
    meas tran t_p1r  when v({{ probes.p1 }})=$&vg   rise=1    from=$&a to=$&m
    meas tran t_p1er when v({{ probes.p1e }})=$&vg  rise=1    from=$&a to=$&m
    let first = t_p1r
    if t_p1er < t_p1r
      let first = t_p1er
    end
    if first - t_p2f < gap
      let gap = first - t_p2f
    end

    * falling transition: p1e falls, then p1; p2 rises
    meas tran t_p1f  when v({{ probes.p1 }})=$&vg   fall=last from=$&m to=$&b
    meas tran t_p1ef when v({{ probes.p1e }})=$&vg  fall=last from=$&m to=$&b
    meas tran t_p2r  when v({{ probes.p2 }})=$&vg   rise=1    from=$&m to=$&b
    let last = t_p1f
    if t_p1ef > t_p1f
      let last = t_p1ef
    end
    if t_p2r - last < gap
      let gap = t_p2r - last
    end

    * lead of p1e at VDD/2
    meas tran h_p1f  when v({{ probes.p1 }})=$&half  fall=last from=$&m to=$&b
    meas tran h_p1ef when v({{ probes.p1e }})=$&half fall=last from=$&m to=$&b
    if h_p1f - h_p1ef < lead
      let lead = h_p1f - h_p1ef
    end

    * high times at the switches' turn-on
    meas tran t_p2f2 when v({{ probes.p2 }})=$&vg   fall=last from=$&b to=$&c
    if t_p1f - t_p1r < p1_high
      let p1_high = t_p1f - t_p1r
    end
    if t_p2f2 - t_p2r < p2_high
      let p2_high = t_p2f2 - t_p2r
    end

    * complements at VDD/2
    meas tran h_p1r  when v({{ probes.p1 }})=$&half  rise=1    from=$&a to=$&m
    meas tran h_p1bf when v({{ probes.p1b }})=$&half fall=1    from=$&a to=$&m
    meas tran h_p1br when v({{ probes.p1b }})=$&half rise=last from=$&m to=$&b
    meas tran h_p2f  when v({{ probes.p2 }})=$&half  fall=last from=$&a to=$&m
    meas tran h_p2br when v({{ probes.p2b }})=$&half rise=last from=$&a to=$&m
    meas tran h_p2r  when v({{ probes.p2 }})=$&half  rise=1    from=$&m to=$&b
    meas tran h_p2bf when v({{ probes.p2b }})=$&half fall=1    from=$&m to=$&b
{% for first, second in [("h_p1r", "h_p1bf"), ("h_p1f", "h_p1br"), ("h_p2f", "h_p2br"), ("h_p2r", "h_p2bf")] %}
    if abs({{ first }} - {{ second }}) > skew
      let skew = abs({{ first }} - {{ second }})
    end
{% endfor %}
  end
  let k = k + 1
end

let gap_ns = 1e9 * gap
let lead_ns = 1e9 * lead
let p1_high_ns = 1e9 * p1_high
let p2_high_ns = 1e9 * p2_high
let skew_ns = 1e9 * skew
if broken = 1
  let gap_ns = -1000
  let lead_ns = -1000
  let p1_high_ns = -1000
  let p2_high_ns = -1000
  let skew_ns = 1000
end
let overlap_ns = 0
if gap_ns < 0
  let overlap_ns = -gap_ns
end
echo "gap_ns = $&gap_ns"
echo "overlap_ns = $&overlap_ns"
echo "lead_ns = $&lead_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "skew_ns = $&skew_ns"
rusage totalcputime
.endc
.end
