* ------------------------------------------------------------------
* neuron_wrapper.spice: lif_neuron around an integrator macromodel
* ------------------------------------------------------------------
* The phases come from CLK as a clock generator makes them: each rising edge 10 ns after CLK's edge, p1e
* falling with CLK and p1 5 ns after it, edges of about 2 ns. RST closes the reset switch; SPIKE stays low.
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
* a step over about 50 mV; ngspice's u() stops the kit's switches on 'Timestep too small' at trtol 0.1
.func rise(v) {0.5 + 0.5 * tanh(v / 0.05)}

* CLK at VDD level and its copies 5 ns and 10 ns late
Bck   ck    vss v = v(vdd) * rise(v(clk) - 0.5 * v(vddd))
Tck5  ck    vss ck5  vss z0=50 td=5n
Rck5  ck5   vss 50
Tck10 ck    vss ck10 vss z0=50 td=10n
Rck10 ck10  vss 50

* phases, smoothed through 2 ns
Bp1e  p1e_r vss v = v(vdd) * rise(v(ck) - 0.5 * v(vdd)) * rise(v(ck10) - 0.5 * v(vdd))
Bp1   p1_r  vss v = max(v(p1e_r), v(vdd) * rise(v(ck5) - 0.5 * v(vdd)) * rise(v(ck10) - 0.5 * v(vdd)))
Bp2   p2_r  vss v = v(vdd) * rise(0.5 * v(vdd) - v(ck)) * rise(0.5 * v(vdd) - v(ck10))
Bres  r_r   vss v = v(vdd) * rise(v(rst) - 0.5 * v(vddd))
Rp1e  p1e_r p1e 2k
Cp1e  p1e   vss 1p
Rp1   p1_r  p1  2k
Cp1   p1    vss 1p
Rp2   p2_r  p2  2k
Cp2   p2    vss 1p
Rr    r_r   r   2k
Cr    r     vss 1p
Bp1eb p1eb  vss v = v(vdd) - v(p1e)
Bp1b  p1b   vss v = v(vdd) - v(p1)
Bp2b  p2b   vss v = v(vdd) - v(p2)
Brb   rb    vss v = v(vdd) - v(r)

* the integrator and its load
xint vdd vss vin vcm mem ibias p1 p1b p1e p1eb p2 p2b r rb integrator
Cload mem vss 200f
Rspike spike vss 1meg
.ends lif_neuron
