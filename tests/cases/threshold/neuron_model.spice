* ------------------------------------------------------------------
* neuron_model.spice: lif_neuron of planted offsets, ideal elements
* ------------------------------------------------------------------
* Each case file sets planted_vos, the OTA's input offset, planted_offset, the comparator's, planted_rise,
* planted_swap and planted_bend. The net step at VIN = VCM is then d = A0 C_s V_os / (C_f (A0 + 1) + C_s), with
* A0 = 1e4, and the neuron fires at the first end of p2 where MEM exceeds VTH + planted_offset, having risen by
* more than planted_rise in that period. SPIKE lasts one period, and MEM is reset to VCM in the p1 that follows a
* firing decision. planted_swap = 1 swaps p1 and p2. C_s samples VIN - VCM compressed by planted_bend times its
* magnitude in volts.
.subckt lif_neuron vdd vss vddd clk rst vin vcm vth ibias spike
* CLK at VDD level and its copy 10 ns late
Bck   ck    vss v = v(vdd) * u(v(clk) - 0.5 * v(vddd))
Tck10 ck    vss ck10 vss z0=50 td=10n
Rck10 ck10  vss 50

* phases, smoothed through 2 ns: p1 rises 10 ns after CLK, p2 10 ns after its fall, both fall with CLK's edge
Bhigh high  vss v = v(vdd) * u(v(ck) - 0.5 * v(vdd)) * u(v(ck10) - 0.5 * v(vdd))
Blow  low   vss v = v(vdd) * u(0.5 * v(vdd) - v(ck)) * u(0.5 * v(vdd) - v(ck10))
Bp1   p1_r  vss v = {planted_swap} * v(low) + (1 - {planted_swap}) * v(high)
Bp2   p2_r  vss v = {planted_swap} * v(high) + (1 - {planted_swap}) * v(low)
Rp1   p1_r  p1  2k
Cp1   p1    vss 1p
Rp2   p2_r  p2  2k
Cp2   p2    vss 1p

* integrator: ideal switches, C_s 100 fF, C_f 1 pF, OTA of gain 1e4 with its offset
Bbend bent  vss   v = v(vcm) + (v(vin) - v(vcm)) * (1 - {planted_bend} * abs(v(vin) - v(vcm)))
S1    bent  a     p1  vss ideal
S4    a     vcm   p2  vss ideal
S3    b     vcm   p1  vss ideal
S2    b     x     p2  vss ideal
SR    x     mem   r   vss ideal
.model ideal sw vt=1.65 vh=0 ron=1k roff=1e14
Cs    a     b     100f
Cf    x     mem   1p
* A and B float while every switch is open, which ends in a singular matrix at trtol=1, so 1 Tohm ties each
* to VCM.
Ra    a     vcm   1e12
Rb    b     vcm   1e12
Vos   pos   vcm   {planted_vos}
Gota  vcm   mem   pos x 1m
Rout  mem   vcm   10meg
Cload mem   vss   200f
Rbias ibias vss   1meg

* comparator: MEM against VTH + offset and against its level in p1, tracked in p2 and held from its end
Bcopy copy  vss v = v(mem)
Rcopy copy  track 1k
Sold  track old   p1  vss ideal
Cold  old   vss   1p
Rold  old   vss   1e12
Bcmp  cmp_r vss v = min(v(mem) - v(vth) - {planted_offset}, v(mem) - v(old) - {planted_rise})
Scmp  cmp_r cmp   p2  vss ideal
Ccmp  cmp   vss   1p
Rcmp  cmp   vss   1e12
Bdec  dec   vss v = v(vdd) * u(v(cmp))

* spike latch, transparent in p1, so SPIKE lasts one period
Sspk  dec   spk   p1  vss ideal
Cspk  spk   vss   1p
Rspk  spk   vss   1e12
Bout  spike vss v = v(vddd) * u(v(spk) - 0.5 * v(vdd))

* reset: RST, or a firing decision in the p1 that follows it
Br    r     vss v = v(vdd) * max(u(v(rst) - 0.5 * v(vddd)), u(v(dec) - 0.5 * v(vdd)) * u(v(p1) - 0.5 * v(vdd)))
.ends lif_neuron
