{# ------------------------------------------------------------------ #}
{# ota_dc.sp.j2: open-loop DC gain of ota_fc over the swing           #}
{# ------------------------------------------------------------------ #}
ota_dc: open-loop DC gain of ota_fc over the output swing, in a DC servo loop
{% if levels | length < 2 %}
{{ fail("bench ota_dc: levels must hold at least two output levels, swing_low to swing_high; got %r" % (levels,)) }}
{% endif %}
* models and cell
{% if model_lib is not none %}
.lib {{ model_lib }} tt
{% endif %}
.include {{ netlist }}
* The bench's own tolerance names both parameters, because an .options line leaves every parameter it does not
* name at the value of the lines before it.
.options {{ tolerance }}

* supplies, inputs and load
.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vinp inp 0 dc {{ vcm }} ac 0.5
Ibias vdd ibias dc {{ ibias }}
xdut vdd vss inp inn out ibias ota_fc
Cload out 0 {{ c_load }}

* servo on INN, K = 100, low-pass of 1e12 s
* The drive is limited smoothly to +-0.4 V (tanh), so that no state with the input pair cut off and INN
* far beyond the supply can hold the loop.
Vtgt tgt 0 dc {{ levels[0] }}
Berr err 0 v = 0.4 * tanh(100 * (v(out) - v(tgt)) / 0.4)
Rlp err lp 1e6
Clp lp 0 1e6
* other half of the ac drive
Vcmn vcmn 0 dc {{ vcm }} ac 0.5 180
Einn inn vcmn lp 0 1

.control
* The running vectors are kept in the const plot, so that they outlive each analysis's plot.
setplot const
let least = 1e30
let least_at = 0
let k = 0
let out_err = 0
let ratio = 0
let gain = 0
let inverse = 0
let held = 1
foreach level {{ levels | join(' ') }}
  * operating point at the level
  let k = k + 1
  alter vtgt dc = $level
  op
  if k = 1
    * OTA and bias current, uA
    let supply = -1e6 * i(vdd)
    echo "ota_current_ua = $&supply"
  end
  let out_err = v(out) - $level
  * gain at 10 mHz
  ac lin 1 0.01 0.01
  let ratio = v(out) / (v(inp) - v(inn))
  let gain = -1000
  if mag(out_err) <= 1e-3
    if real(ratio) > 0
      let gain = db(ratio)
    end
  end
  let out_err = 1000 * out_err
  echo "gain_db_$&k = $&gain"
  echo "out_err_mv_$&k = $&out_err"
  * least gain and harmonic sum
  if gain < least
    let least = gain
    let least_at = $level
  end
  if gain > 0
    let inverse = inverse + 10 ^ (-gain / 20)
  else
    let held = 0
  end
  destroy all
end
{% for level in limit_levels | default([]) %}
* below the swing, down to the clamp's lower limit: the least gain only
alter vtgt dc = {{ level }}
op
let out_err = v(out) - {{ level }}
ac lin 1 0.01 0.01
let ratio = v(out) / (v(inp) - v(inn))
let gain = -1000
if mag(out_err) <= 1e-3
  if real(ratio) > 0
    let gain = db(ratio)
  end
end
echo "gain_db_limit_{{ loop.index }} = $&gain"
if gain < least
  let least = gain
  let least_at = {{ level }}
end
destroy all
{% endfor %}
echo "gain_db = $&least"
echo "gain_db_min_level = $&least_at"
* leak from the harmonic A0
let a0 = 0
let tau_ms = 0
let tau_err = 1000
if held = 1
  let a0 = k / inverse
  let tau_ms = 1000 * (a0 + 1) / ({{ weight }} * {{ fclk }})
  let tau_err = 100 * (tau_ms / (1000 * {{ tau_request }}) - 1)
end
echo "a0_harmonic = $&a0"
echo "tau_leak_ms = $&tau_ms"
echo "tau_req_err_pct = $&tau_err"
rusage totalcputime
.endc
.end
