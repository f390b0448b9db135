{# ------------------------------------------------------------------ #}
{# ota_offset.sp.j2: offset of the OTA at VCM                         #}
{# ------------------------------------------------------------------ #}
ota_offset: input offset of ota_fc in unity feedback
.lib {{ model_lib }} tt
.include {{ netlist }}

.param vdd={{ vdd }}
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vinp  inp   0 dc {{ vcm }}
Ibias vdd   ibias dc {{ ibias }}
xdut  vdd vss inp out out ibias ota_fc
Cload out   0 {{ c_load }}

.control
op
let offset = 1000 * (v(out) - v(inp))
echo "offset_mv = $&offset"
.endc
.end
