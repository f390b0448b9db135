ota_dc: open-loop DC gain of ota_fc over the output swing, in a DC servo loop
* Each output level: a DC servo holds OUT at the level (op); then ac at 10 mHz, where the servo is open
* and the OTA's gain is its DC gain, gives the gain v(out)/(v(inp) - v(inn)) at that operating point.
* Prints, for level K: gain_db_K (dB) and out_err_mv_K (V(out) minus the level, mV);
* then gain_db, the least gain_db_K (dB), and gain_db_min_level, the first level where it was found (V);
* ota_current_ua, the current from VDD with IBIAS at the first level (uA); a0_harmonic, the harmonic mean of
* the gain over the levels; tau_leak_ms, the finite-gain leak that it gives (ms); and tau_req_err_pct, that leak
* against the spec's request (%).
* gain_db_K = -1000 when the gain's real part is not positive (wrong input sense), or when OUT ends more
* than 1 mV from the level (the OTA cannot reach it). The servo itself leaves (input offset + V/A)/100.
* Context: model_lib (None for a macromodel: no .lib), netlist, vcm (V), ibias (A), c_load (F), levels (V),
* weight (C_s/C_f), fclk (Hz), tau_request (s).
{% if levels | length < 2 %}
{{ fail("bench ota_dc: levels must hold at least two output levels, swing_low to swing_high; got %r" % (levels,)) }}
{% endif %}
{% if model_lib is not none %}
.lib {{ model_lib }} tt
{% endif %}
.include {{ netlist }}

.param vdd=3.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vinp inp 0 dc {{ vcm }} ac 0.5
Ibias vdd ibias dc {{ ibias }}
xdut vdd vss inp inn out ibias ota_fc
Cload out 0 {{ c_load }}

* Servo: INN = VCM + K (V(out) - V(tgt)) through a low-pass of 1e12 s (corner 0.16 pHz), K = 100.
* The drive is limited smoothly to +-0.4 V (tanh), so that no state with the input pair cut off and INN
* far beyond the supply can hold the loop; near its balance the servo's gain is K.
* At 10 mHz the low-pass passes 1.6e-11, so the loop gain there is 1.6e-4 for an OTA gain of 100 dB.
* Vcmn carries the other half of the differential ac drive.
Vtgt tgt 0 dc {{ levels[0] }}
Berr err 0 v = 0.4 * tanh(100 * (v(out) - v(tgt)) / 0.4)
Rlp err lp 1e6
Clp lp 0 1e6
Vcmn vcmn 0 dc {{ vcm }} ac 0.5 180
Einn inn vcmn lp 0 1

.control
* The running vectors live in the const plot, so that they outlive each analysis's plot.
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
  let k = k + 1
  alter vtgt dc = $level
  op
  if k = 1
    * The current from VDD, which carries IBIAS too, at the first level: the OTA with its bias, in uA.
    let supply = -1e6 * i(vdd)
    echo "ota_current_ua = $&supply"
  end
  let out_err = v(out) - $level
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
echo "gain_db = $&least"
echo "gain_db_min_level = $&least_at"
* The leak that this gain gives: A0 is the harmonic mean of the gain over the swing, and
* tau = (A0 + 1)(C_f/C_s) T_ck with C_f/C_s = 1/w (Razavi, "Imperfections"). A level that was not held
* makes tau_req_err_pct read 1000.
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
.endc
.end
