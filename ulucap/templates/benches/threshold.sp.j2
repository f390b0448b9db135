{# ------------------------------------------------------------------ #}
{# threshold.sp.j2: MEM at the decision that fires                    #}
{# ------------------------------------------------------------------ #}
{% macro n(value) %}{{ "%.10g" | format(value) }}{% endmacro %}
{% macro crossing(pass, ground=false) %}
  * the decision that fired: the last CLK rise before SPIKE rose in p1
  let run_end = time[length(time) - 1]
  let decided = floor(run_end / period)
  let spike_end = v(spike)[length(time) - 1]
  let fired = 0
  if spike_end > half_vddd
    if run_end - decided * period < period / 2
      let fired = 1
    end
  end
  if fired = 1
    if decided >= 2
      let at = decided * period - lead
      meas tran {{ pass }}_high_read find v({{ probes.mem }}) at=$&at
      let at = at - period
      meas tran {{ pass }}_low_read find v({{ probes.mem }}) at=$&at
{% if ground %}
      meas tran {{ pass }}_low_x find v({{ probes.x }}) at=$&at
{% endif %}
    end
  end
{% endmacro %}
threshold: MEM at the decision that fires, with net steps of 0.2 to 0.5 mV found in two passes
{% if not fine_min <= fine_step <= fine_max %}
{{ fail("bench threshold: the fine net step must lie from %g to %g V; got %g V" % (fine_min, fine_max, fine_step)) }}
{% endif %}
{% if medium_step <= fine_step %}
{{ fail("bench threshold: the medium net step of %g V must exceed the fine one of %g V" % (medium_step, fine_step)) }}
{% endif %}
{% if steady_steps < 2 %}
{{ fail("bench threshold: run A needs at least two steady steps; got %r" % (steady_steps,)) }}
{% endif %}
{% set worst = 0.5 + steady_steps + 1 + 1 + medium_cycles + 1 + fine_limit %}
{% if worst > cycle_budget %}
{{ fail("bench threshold: the runs may take %g clock periods, more than %g" % (worst, cycle_budget)) }}
{% endif %}
{% set period = 1 / fclk %}
{% set half   = period / 2 %}
.param vdd={{ n(vdd) }} vddd={{ n(vddd) }}
.csparam threshold_vdd={vdd}
.csparam threshold_vddd={vddd}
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

* The passes' tolerance names both of its parameters, because a later options line overrides an earlier one
* only in what it names. Run A sets its own in .control.
.options {{ pass_options }}

* supplies, references and bias
Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vddd}
Vss   vss   0 0
Vcm   vcm   0 {{ n(vcm) }}
Vth   vth   0 {{ n(vth) }}
Ibias vdd ibias dc {{ n(ibias) }}

* Clock from 1.8 V logic, p1 while CLK is high. Run A resets MEM in the first p1. The passes hold RST low and
* start CLK a period late, because at reltol 3e-4 a first p1 right after the operating point lost 50 uV of
* its step, and none at 3e-5.
.param thr_rst={{ n(vddd) }} thr_delay=0
Vclk clk 0 pulse(0 {vddd} {thr_delay} {{ n(edge) }} {{ n(edge) }} {{ n(half - edge) }} {{ n(period) }})
Vrst rst 0 pulse({thr_rst} 0 {{ n(half - edge) }} {{ n(edge) }} {{ n(edge) }} 1 2)

* input: VCM + u1 until t1, then VCM + u2; each run sets its own by alterparam
.param thr_vcm={{ n(vcm) }} thr_u1=0 thr_u2={{ n(coarse_input) }}
.param thr_t1={{ n((steady_steps - 0.25) * period) }}
Vin vin 0 pwl(0 {thr_vcm+thr_u1} {thr_t1} {thr_vcm+thr_u1} {thr_t1+{{ n(edge) }}} {thr_vcm+thr_u2})

* MEM and X start by .ic, with X at the virtual ground, which moves with the sample's offsets. Run A starts both
* at the one that run 0 reads, pass 1 starts X at the one that run A reads near VCM, and pass 2 at the one that
* pass 1 reads at its last read below firing. Pass 1's first read thus lies 0.1 to 0.2 mV below its start,
* about (MEM - VCM) / A0.
.param thr_mem={{ n(vcm) }} thr_x={{ n(vcm) }}
.ic v({{ probes.mem }})={thr_mem} v({{ probes.x }})={thr_x}

* SPIKE watched from a quarter period after the passes' first CLK rise. The passes hold RST low, so the
* operating point may leave the spike latch set until that p1 clears it.
Bwatch watch 0 v = v(spike) * u(time - {{ n(1.25 * period) }})

* device under test
{{ dut_line }}

.control
save v({{ probes.mem }}) v({{ probes.x }}) v({{ probes.p2 }}) v(spike) v(watch)

* plans and figures, made before the first run so that every run's plot sees them
let period = {{ n(period) }}
let lead = {{ n(edge) }}
let half_vdd = threshold_vdd / 2
let half_vddd = threshold_vddd / 2
let ok = 1
let d = 0
let weight = 0
let x_reset = 0
let x_ground = 0
let x_low = 0
let u_medium = 0
let u_fine = 0
let start = 0
let rungs = 0
let stop_time = 0
let run_end = 0
let decided = 0
let spike_end = 0
let fired = 0
let at = 0
let first = 0
let first_low = 0
let first_high = 0
let second = 0
let second_low = 0
let second_high = 0
let fine_cycles = 0
let cycles = {{ steady_steps + 1.5 }}
let d_uv = 0
let rest_pct = 0
let pass1_mv = 0
let step_uv = 0
let vfire_mv = 0
let offset_mv = 0

* ------------------------------------------------------------------
* run 0: the virtual ground at the end of the reset
* ------------------------------------------------------------------
* Run A's .ic holds MEM and X at the virtual ground, because an .ic 23 mV from it moved run A's net step by
* 7 uV at tt. Run 0 reads it at the passes' tolerance.
tran {{ n(max_step) }} {{ n(half - edge) }} 0 {{ n(max_step) }}
let x_reset = v({{ probes.x }})[length(time) - 1]
alterparam thr_mem = $&x_reset
alterparam thr_x = $&x_reset

* ------------------------------------------------------------------
* run A: VIN at VCM for the steady steps, then at VCM + the coarse input
* ------------------------------------------------------------------
reset
option {{ run_a_options }}
tran {{ n(max_step) }} {{ n((steady_steps + 1) * period) }} 0 {{ n(max_step) }}
{% for k in range(1, steady_steps + 2) %}
meas tran run_a_{{ k }} find v({{ probes.mem }}) at={{ n(k * period - edge) }}
meas tran run_a_p2_{{ k }} find v({{ probes.p2 }}) at={{ n(k * period - edge) }}
if run_a_p2_{{ k }} < half_vdd
  let ok = 0
end
{% endfor %}
meas tran run_a_x find v({{ probes.x }}) at={{ n(steady_steps * period - edge) }}
if ok = 0
  echo "threshold: p2 is low where run A reads MEM, so the reads are not at the end of p2"
end

* In the recurrence M' - VCM = r (M - VCM) + w u + d, each steady step gives d and the last step gives w.
if ok = 1
  let d = (run_a_{{ steady_steps }} - run_a_1{% for k in range(1, steady_steps) %} + {{ n(1 - r) }} * (run_a_{{ k }} - {{ n(vcm) }}){% endfor %}) / {{ steady_steps - 1 }}
  let weight = (run_a_{{ steady_steps + 1 }} - {{ n(vcm) }} - {{ n(r) }} * (run_a_{{ steady_steps }} - {{ n(vcm) }}) - d) / {{ n(coarse_input) }}
  let x_ground = run_a_x
  if abs(weight / {{ n(weight) }} - 1) > {{ n(weight_tolerance) }}
    let ok = 0
    echo "threshold: the weight of run A, $&weight, is more than {{ n(100 * weight_tolerance) }} % from the design value {{ n(weight) }}"
  end
end
if ok = 1
  let d_uv = 1e6 * d
  let rest_pct = 100 * d / {{ n(1 - r) }} / {{ n(vth - vcm) }}
  echo "d_uv = $&d_uv"
  echo "weight = $&weight"
  echo "rest_pct = $&rest_pct"
end

* ------------------------------------------------------------------
* pass 1: from the window's foot, medium steps across it
* ------------------------------------------------------------------
if ok = 1
  let u_medium = ({{ n(medium_step) }} - d + {{ n((1 - r) * (landing - vcm)) }}) / weight
  let start = {{ n(landing) }}
  alterparam thr_rst = 0
  alterparam thr_delay = {{ n(period) }}
  alterparam thr_u1 = $&u_medium
  alterparam thr_u2 = $&u_medium
  alterparam thr_mem = $&start
  alterparam thr_x = $&x_ground
  reset

  * the pass ends where SPIKE rises
  stop when v(watch) > $&half_vddd
  tran {{ n(max_step) }} {{ n((1 + medium_cycles + 0.5) * period) }} 0 {{ n(max_step) }}
{{ crossing("pass1", ground=true) }}
  let cycles = cycles + decided
  if fired = 0
    let ok = 0
    echo "threshold: no spike in pass 1, whose window ends {{ n(1e3 * (landing - vth) + 1e3 * medium_step * medium_cycles) }} mV above VTH"
  end
end
if ok = 1
  let first = decided
  if first <= 1
    let ok = 0
    echo "threshold: pass 1 fired at decision $&first, at {{ n(landing) }} V or below, below its window"
  end
end
if ok = 1
  let first_low = pass1_low_read
  let x_low = pass1_low_x
  let first_high = pass1_high_read
  let pass1_mv = 1e3 * first_high
  echo "pass1_mv = $&pass1_mv"
end

* ------------------------------------------------------------------
* pass 2: from the rung at or below pass 1's last read below firing
* ------------------------------------------------------------------
if ok = 1
  let fine_cycles = ceil((first_high - first_low) / {{ n(fine_step) }}) + {{ fine_spare }}
  if fine_cycles > {{ fine_limit }}
    let ok = 0
    echo "threshold: the last step of pass 1, from $&first_low to $&first_high V, needs more than {{ fine_limit }} fine cycles"
  end
end

* Pass 1's last step, measured at the passes' tolerance, sets the fine input. The pass starts on a lattice
* of fine steps from the window's foot, so that its reads do not shift with pass 1's.
if ok = 1
  let u_fine = u_medium - (first_high - first_low - {{ n(fine_step) }}) / weight
  let rungs = floor((first_low - {{ n(landing) }}) / {{ n(fine_step) }})
  let start = {{ n(landing) }} + rungs * {{ n(fine_step) }}
  let stop_time = (1 + fine_cycles + 0.5) * period
  alterparam thr_u1 = $&u_fine
  alterparam thr_u2 = $&u_fine
  alterparam thr_mem = $&start
  alterparam thr_x = $&x_low
  reset

  * the pass ends where SPIKE rises
  stop when v(watch) > $&half_vddd
  tran {{ n(max_step) }} $&stop_time 0 {{ n(max_step) }}
{{ crossing("pass2") }}
  let cycles = cycles + decided
  if fired = 0
    let ok = 0
    echo "threshold: no spike in pass 2 within $&fine_cycles fine cycles"
  end
end
if ok = 1
  let second = decided
  if second <= 1
    let ok = 0
    echo "threshold: pass 2 fired at decision $&second, at or below pass 1's last read below firing, $&first_low V"
  end
end
if ok = 1
  let second_low = pass2_low_read
  let second_high = pass2_high_read
  if second_high <= first_low
    let ok = 0
    echo "threshold: pass 2 fired at $&second_high V, at or below pass 1's last read below firing, $&first_low V"
  end
end

* fine step at the firing decision
if ok = 1
  let step_uv = 1e6 * (second_high - second_low)
  if step_uv < {{ n(1e6 * fine_min) }}
    let ok = 0
  end
  if step_uv > {{ n(1e6 * fine_max) }}
    let ok = 0
  end
  if ok = 0
    echo "threshold: the net step at the firing decision is $&step_uv uV, outside {{ n(1e6 * fine_min) }} to {{ n(1e6 * fine_max) }} uV"
  end
end

* figures
echo "cycles = $&cycles"
if ok = 1
  let vfire_mv = 1e3 * second_high
  let offset_mv = vfire_mv - {{ n(1e3 * vth) }}
  echo "step_uv = $&step_uv"
  echo "vfire_mv = $&vfire_mv"
  echo "offset_mv = $&offset_mv"
end
rusage totalcputime
.endc
.end
