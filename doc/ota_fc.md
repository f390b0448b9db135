# Ulucap: folded-cascode OTA (ota_fc)

## 1. Description

The cell ota_fc is the operational transconductance amplifier of the neuron's integrator. It is a folded
cascode with a p-channel input pair, a self-biased cascode mirror as its load and a single-ended output. All
devices are the kit's 3.3 V devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5).

The input pair M1 and M2 is fed by the tail source MT. The n-channel sources M3 and M4 fold the pair's drain
currents into the n-channel cascodes M5 and M6. The p-channel cascodes M7 and M8 stand over the mirror M9 and
M10, whose gates are tied to node m, the drain of M5 and M7. The output is the common drain of M6 and M8.

The bias current IBIAS is sunk into the cell through the diode MB1, whose units set every n-channel current.
MB2 and the diode MB3 make the p-channel bias pb. MB4 and the weak diode MB5 make the p-channel cascode bias
cp. MB6 and the weak diode MB7 make the n-channel cascode bias cn. Each weak diode is a stack of units of
0.6 um by 4 um in series, with every gate on the top node of the stack.

The DC gain A0 of the OTA sets the leak of the integrator (Razavi, "A Circuit for All Seasons", section
"Imperfections"). The OTA is therefore sized for a gain over the membrane's swing, and not only for a floor.

## 2. Ports

The ports of the subcircuit are listed below in their order.

| Port | Direction | Description |
|------|-----------|-------------|
| VDD | supply | 3.3 V supply of the island, which also ties the n-well and the guard ring of the input pair |
| VSS | supply | ground, which also ties the p-substrate |
| INP | input | non-inverting input, gate of M1 |
| INN | input | inverting input, gate of M2 |
| OUT | output | single-ended output, drains of M6 and M8 |
| IBIAS | input | bias current sunk into the cell (1 uA at the default point) |

## 3. Devices and currents

The devices of the default point (specs/neuron.toml) are listed below, as sized in build/neuron/design.json by
`make build` on 2026-12-24 with the slewing rule of section 4.1. The sizing chose cascodes of L = 1 um
(n-channel) and 0.8 um (p-channel), sources of L = 2 um, a tail of 6 units and folded branches of 3 units of
IBIAS/2. Nets are given as drain, gate, source and bulk. The current by the mirror ratios is the count that the
sizing uses. The current at tt is the drain current of an ngspice operating point of the schematic at tt (27 C,
3.3 V) with OUT held at 1.2 V by the servo of the ota_dc bench (one deck, run on 2026-12-24, not kept).

| Device | Type | W (um) | L (um) | m | Nets (d g s b) | Current by ratio (uA) | Current at tt (uA) |
|--------|------|--------|--------|---|----------------|-----------------------|--------------------|
| MB1 | nfet | 0.6 | 2.0 | 2 | IBIAS IBIAS VSS VSS | 1.00 | 1.000 |
| MB2 | nfet | 0.6 | 2.0 | 1 | pb IBIAS VSS VSS | 0.50 | 0.507 |
| MB3 | pfet | 1.5 | 2.0 | 1 | pb pb VDD VDD | 0.50 | 0.507 |
| MB4 | nfet | 0.6 | 2.0 | 1 | cp IBIAS VSS VSS | 0.50 | 0.505 |
| MB5_1 | pfet | 0.6 | 4.0 | 1 | cp_s1 cp VDD VDD | 0.50 | 0.505 |
| MB5_2 | pfet | 0.6 | 4.0 | 1 | cp cp cp_s1 VDD | 0.50 | 0.505 |
| MB6 | pfet | 1.5 | 2.0 | 1 | cn pb VDD VDD | 0.50 | 0.525 |
| MB7_1 | nfet | 0.6 | 4.0 | 1 | cn_s1 cn VSS VSS | 0.50 | 0.525 |
| MB7_2 | nfet | 0.6 | 4.0 | 1 | cn_s2 cn cn_s1 VSS | 0.50 | 0.525 |
| MB7_3 | nfet | 0.6 | 4.0 | 1 | cn_s3 cn cn_s2 VSS | 0.50 | 0.525 |
| MB7_4 | nfet | 0.6 | 4.0 | 1 | cn_s4 cn cn_s3 VSS | 0.50 | 0.525 |
| MB7_5 | nfet | 0.6 | 4.0 | 1 | cn cn cn_s4 VSS | 0.50 | 0.525 |
| MT | pfet | 1.5 | 2.0 | 6 | tail pb VDD VDD | 3.00 | 2.987 |
| M1 | pfet | 10.0 | 1.0 | 2 | f1 INP tail VDD | 1.50 | 1.495 |
| M2 | pfet | 10.0 | 1.0 | 2 | f2 INN tail VDD | 1.50 | 1.492 |
| M3 | nfet | 0.6 | 2.0 | 6 | f1 IBIAS VSS VSS | 3.00 | 2.938 |
| M4 | nfet | 0.6 | 2.0 | 6 | f2 IBIAS VSS VSS | 3.00 | 2.937 |
| M5 | nfet | 1.5 | 1.0 | 1 | m cn f1 VSS | 1.50 | 1.443 |
| M6 | nfet | 1.5 | 1.0 | 1 | OUT cn f2 VSS | 1.50 | 1.445 |
| M7 | pfet | 1.5 | 0.8 | 2 | m cp p1 VDD | 1.50 | 1.443 |
| M8 | pfet | 1.5 | 0.8 | 2 | OUT cp p2 VDD | 1.50 | 1.445 |
| M9 | pfet | 1.5 | 2.0 | 2 | p1 m VDD VDD | 1.50 | 1.443 |
| M10 | pfet | 1.5 | 2.0 | 2 | p2 m VDD VDD | 1.50 | 1.445 |

The current drawn from VDD, IBIAS included, is 8.50 uA by the ratios against a budget of 9 uA
(budget.ota_current). The ota_dc bench measures 8.41 uA at tt on the extracted cell (signoff run of
2026-12-24, the run of section 6). With sources of L = 2 um the folded branches carry 96 % of their ratio
current (1.44 uA of 1.5 uA); the design before the slewing rule, with sources of L = 1 um, carried two thirds
(section 7).

## 4. Sizing method

The OTA is sized by `ulucap size` (ulucap/sizing/ota.py) from the gm/ID tables of `ulucap tables`.

### 4.1 Currents

Every current is a whole number of units of IBIAS/2. The tail carries 4, 6 or 8 units and each folded branch
1 to 4 units, so M3 and M4 carry half the tail plus the folded branch. The three bias branches carry one unit
each. The total, IBIAS included, must lie within budget.ota_current of the specification.

Slewing rule: each folded branch carries at least half the tail, so that M3 and M4 each carry at least the
whole tail. When the input pair is fully steered, the cascodes then keep their current and the output
carries the whole tail. The largest tail that fits the budget under this rule is taken (6 units, with folds
of 3, at the default point's 9 uA), and the folds that fit with it are the candidates. A budget too small for
a tail of 4 units with folds of 2 (6.5 uA at IBIAS = 1 uA) is refused with the current that it needs.

The rule came from the integrator's settling bench. The design before it, a tail of 8 units on folds of 2,
let the largest step (125 mV on X) take all of M4's current: the output cascode M6 cut off, f2 rose from
0.41 V to 0.81 V, and MEM overshot by 22 mV (44 % of the step) and settled in 181.9 ns at tt. The same
extracted OTA with two of the tail's units removed (tail 6, sources 6, the same 8.5 uA) settled in 120.9 ns
with no overshoot beyond 0.12 mV (transients of the settle deck on the extracted cells of the previous design,
2026-12-24, not kept). The schematic alone, without the extracted diffusion and wiring capacitance, settled in
124.9 ns even with the cut-off, so the overshoot needs both the cut-off and the extracted capacitance at f1, f2
and m.

### 4.2 Widths

Each device's W follows from its gm/ID target and its L through the tables (id per um of W). The targets are
given below.

| Devices | gm/ID (1/V) | L |
|---------|-------------|---|
| Input pair M1, M2 | 18 | 1 um |
| Cascodes M5 to M8 | 12 | from the candidates |
| Sources M3, M4, MT and the bias devices | 8 | from the candidates |
| Mirror M9, M10 | 8 | as the sources |
| Weak diodes MB5, MB7 | not used | 4 um per unit |

Every unit is drawn at one of the tables' widths (0.6, 1.5, 4 and 10 um), so that no prediction reads between
widths. The unit count is whole, and even for the pair. Among the table widths whose whole count comes within
15 % (in log) of the total width that gm/ID asks, the one with the fewest units is taken. If none comes that
near, the nearest is taken. The units of the current sources and of the bias devices, which the mirrors
share, take the table width nearest the width that gm/ID asks for one unit.

### 4.3 Cascode biases

The weak diodes set the cascode biases. The count of units in each stack is chosen so that cn leaves the
n-channel sources 0.2 V above their vdsat, and so that cp leaves the mirror 0.2 V above its vdsat below VDD.
In the prediction each unit of a stack is read at its own VGS, VDS and VSB, because the upper units carry body
effect.

### 4.4 Predicted gain

At each corner the operating point is estimated from the tables of the corner's process. The diodes are
solved first, then the folded node f, the mirror nodes m and p1, and the tail. The folded-branch current is
M4's current read at VDS = f less half the tail's, with MT read at its own VSD and MB2 (which sets the tail's
bias) at VDS = pb, because the difference of two mirrored currents moves by a third when either mirror is a
few per cent off (section 7). A candidate whose tail takes all of M4's current is refused. At each of 12 output levels over the membrane's swing (1.2 V to 2.25 V at the default point)
the gain is

    A = gm1 / (1/Rup + 1/Rdown + g_sub)
    Rdown = ro6 + (1 + (gm6 + gmb6) ro6) (ro4 || ro2)
    Rup   = ro8 + (1 + (gm8 + gmb8) ro8) ro10

where g_sub is the slope in VDS of the cascodes' impact-ionisation current from drain to bulk. It is taken
from the tables' isub by a central difference over +-0.05 V, and it sets the gain at the low end of the swing.
A0 is the harmonic mean of the gain over the levels, because the leak adds 1/(A0 + 1) of the membrane each
cycle.

### 4.5 Candidates and choice

The candidates combine the L of the n-channel and p-channel cascodes (0.8, 1, 1.5, 2 and 3 um), the L of the
sources (1, 2 and 3 um) and the folded-branch units that the slewing rule and the budget allow (section 4.1).
The default point has 75 of them.
The leak time constant is

    tau = (A0 + 1) (C_f/C_s) T_ck

with C_r = C_p = 0 until the integrator is laid out (Razavi, "A Circuit for All Seasons", section
"Imperfections"). The tables rank every candidate by its tau at tt. The 40 nearest the requested leak
(integrator.tau_leak) are judged at the five corners. A candidate is kept if its predicted least gain over the
swing clears 63 dB at every corner, which is the 60 dB floor of ota_gain plus a model margin of 3 dB.

The kept candidates are then simulated in three rounds of three, with the ota_dc bench on the schematic at tt.
Each round takes the candidates not yet simulated whose tau is nearest the request, with the tables' A0 scaled
by the mean ratio (in log) of simulated to predicted A0 found in the rounds before. The candidate whose
simulated tau is nearest the request is chosen, and the least current decides a tie.

A request is refused, with the binding constraint named, in each of the following cases:

- The request needs A0 below the 60 dB floor.
- No candidate has an operating point inside the tables at tt.
- No candidate keeps 63 dB at every corner within the current budget.
- The kept candidates' tau by the tables lies more than a factor of 2 (and the 10 % tolerance) away from the
  request. No simulation is run then.
- The nearest simulated candidate misses the request by more than 10 %.

## 5. The ota_dc bench

The bench ota_dc (ulucap/templates/benches/ota_dc.sp.j2) measures the open-loop DC gain of ota_fc at each
output level over the swing. The specification's row ota_gain reads its least gain (gain_db) at every corner,
and the sizing runs the same bench on its candidates.

### 5.1 Method

The cell is biased with IBIAS from VDD and its load capacitance (c_load) on OUT. INP is held at VCM. A DC servo
drives INN so that OUT sits at the level under test:

    V(INN) = VCM + 0.4 tanh(K (V(OUT) - V(tgt)) / 0.4),  K = 100

through a low-pass of 1e12 s (a corner of 0.16 pHz). The drive is limited smoothly to +-0.4 V, so that no
state with the input pair cut off and INN far beyond the supply can hold the loop. Near its balance the
servo's gain is K.

For each level the operating point is found (op), and an ac analysis at 10 mHz follows. At 10 mHz the low-pass
passes 1.6e-11, so the loop gain there is 1.6e-4 for an OTA gain of 100 dB, and the servo is open. The ac drive
is 0.5 V on INP and 0.5 V in opposite phase on INN, and the gain is read as v(out)/(v(inp) - v(inn)) at that
operating point. The servo leaves OUT off its level by (input offset + V(OUT)/A)/K.

A level counts as not held, and its gain reads -1000, in either of the following cases:

- OUT ends more than 1 mV from the level, so the OTA cannot reach it.
- The real part of the gain is not positive, so the input sense is wrong.

A0 is the harmonic mean of the gain over the levels. The leak is tau = (A0 + 1) T_ck / w, with w = C_s/C_f. A
level that is not held sets a0_harmonic and tau_leak_ms to 0 and tau_req_err_pct to 1000.

### 5.2 Context

The deck is rendered from the context listed below. A context with fewer than two levels is refused.

| Name | Unit | Description |
|------|------|-------------|
| model_lib | | the kit's model library, read at section tt (None for a macromodel, which needs no library) |
| netlist | | the netlist that holds the subcircuit ota_fc |
| vcm | V | the input common mode |
| ibias | A | the bias current |
| c_load | F | the load on OUT |
| levels | V | the output levels, swing_low to swing_high |
| weight | | w = C_s/C_f |
| fclk | Hz | the clock frequency |
| tau_request | s | the requested leak time constant |

The supply is the deck parameter vdd (3.3 V), which a corner may set anew.

### 5.3 Results

The deck prints the values listed below, one a line, as "name = value".

| Name | Unit | Description |
|------|------|-------------|
| gain_db_K | dB | the gain at level K, or -1000 |
| out_err_mv_K | mV | V(OUT) minus level K |
| gain_db | dB | the least gain_db_K |
| gain_db_min_level | V | the first level where the least gain was found |
| ota_current_ua | uA | the current from VDD, IBIAS included, at the first level |
| a0_harmonic | | the harmonic mean of the gain over the levels |
| tau_leak_ms | ms | the leak that a0_harmonic gives |
| tau_req_err_pct | % | tau_leak_ms against tau_request |

## 6. Gain at each corner

The corners of the specification are listed below. Each process is swept for the tables at the temperature
of its corners.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|--------|---------|---------|-----------------|--------------------------|
| tt | tt | 3.3 | 27 | typical |
| ss_lv | ss | 2.97 | 85 | high |
| ss_hv | ss | 3.63 | 85 | high |
| ff_lv | ff | 2.97 | -40 | low |
| ff_hv | ff | 3.63 | -40 | low |

The gain of the default point at each corner is given below. The tables' figures are the predictions in
build/neuron/design.json (predicted_gain_db and predicted_gain_db_levels), written by `make build` on
2026-12-24 with the slewing rule of section 4.1. The extracted figures are the ota_dc bench on the extracted
ota_fc in the signoff run of the same build (`signoff run -v signoff/lif_neuron.toml`, 2026-12-24). The least
gain lies at the first level, 1.2 V, at tt, ss_hv and ff_hv, and at the last, 2.25 V, at ss_lv and ff_lv, both
by the tables and by the bench. The difference is the extracted figure less the tables' figure.

| Corner | Least gain, tables (dB) | Least gain, extracted (dB) | Difference (dB) | A0, tables | A0, extracted | Difference (dB) |
|--------|-------------------------|----------------------------|-----------------|------------|---------------|-----------------|
| tt | 77.39 | 78.63 | +1.24 | 8479 | 9762 | +1.22 |
| ss_lv | 68.56 | 71.00 | +2.44 | 5724 | 6336 | +0.88 |
| ss_hv | 77.46 | 78.05 | +0.59 | 9167 | 9921 | +0.69 |
| ff_lv | 75.42 | 76.55 | +1.13 | 7543 | 8737 | +1.28 |
| ff_hv | 79.19 | 80.40 | +1.21 | 10718 | 12313 | +1.20 |

Every corner clears the 60 dB floor of ota_gain, by 11.0 dB at the least (ss_lv). The schematic at tt gives
A0 = 9762 (simulated_a0_tt in design.json), the same as the extracted cell.

The leak that the gain gives at each corner, tau = (A0 + 1)(C_f/C_s) T_ck with A0 the harmonic mean over the
swing, C_s/C_f = 0.1 and T_ck = 1 us, is given below from the same two sources. The request of the default
point is 100 ms.

| Corner | Leak from the tables' A0 (ms) | Leak from the extracted A0 (ms) |
|--------|-------------------------------|---------------------------------|
| tt | 84.8 | 97.6 |
| ss_lv | 57.3 | 63.4 |
| ss_hv | 91.7 | 99.2 |
| ff_lv | 75.4 | 87.4 |
| ff_hv | 107.2 | 123.1 |

The extracted leak thus lies between 63 ms and 123 ms over the corners; the design before the slewing rule
gave 79 ms to 106 ms. At tt it is 2.37 % below the request (tau_req_err_pct, row leak_from_gain of the same
signoff run). On the integrator, with C_p and C_r, the leak is shorter still (the integrator's datasheet,
section 8).

## 7. The gap between the tables and simulation

This section traces the gap on the design before the slewing rule (tail 8 units, folds 2, sources of
L = 1 um, `make neuron` at commit 22bc77e); its figures are of that design. The mended prediction of section
4.4 reads the default point's present design 0.6 to 2.4 dB below the extracted cell in least gain (section 6).

With the folded-branch current taken from the mirror ratios, as the tool did until this change, the tables'
prediction read 1.6 to 6.8 dB below the simulation in least gain, and 2.1 to 5.8 dB below in A0 (least gains
72.64, 73.93, 65.94, 75.27 and 64.94 dB, A0 at tt 7245, `make neuron` at commit 22bc77e). The gap was traced device by device with ngspice operating points of the sized schematic
(build/neuron/netlist/ota_fc.spice of commit 22bc77e), run on 2026-12-24. Each deck had the bias and servo of
ota_dc and the kit's models of the corner's process at the corner's temperature and supply, with OUT held at
1.2 V and at 2.25 V. These decks gave the same gains as the signoff run's extracted cell within 0.001 dB at
both levels of every corner. They are not kept in the project.

### 7.1 Folded-branch current

The prediction takes the folded-branch current from the mirror ratios (1 uA at the default point, M4's 3 uA
less half the tail's 4 uA). The folded current is the difference of two mirrored currents, each about three
times as large, and each mirror is read at a VDS other than that of its diode:

- M3 and M4 stand at VDS = f, about 0.41 V, against 0.89 V on the diode MB1. They carry 2.79 uA at tt instead
  of 3 uA. The tables show the same shortfall at their own f (2.76 uA), but the prediction does not use it.
- MB2 stands at VDS = pb, 2.20 V at tt, against 0.89 V on MB1. It carries 0.546 uA instead of 0.5 uA, and MT
  mirrors that current into a tail of 4.27 uA, so each half of the pair carries 2.13 uA.

The currents of the operating points with OUT at 1.2 V are given below (uA). The ratios give 3.00, 2.00 and
1.00.

| Corner | M4 | Half of the tail (M2) | Folded branch (M6) |
|--------|----|-----------------------|--------------------|
| tt | 2.793 | 2.133 | 0.660 |
| ss_lv | 2.833 | 2.050 | 0.783 |
| ss_hv | 2.850 | 2.218 | 0.632 |
| ff_lv | 2.710 | 2.002 | 0.708 |
| ff_hv | 2.735 | 2.207 | 0.528 |

A folded current a third lower raises ro6, ro8 and ro10 and lowers the impact-ionisation current of the
cascodes in proportion. Rup is 1.5 to 2.8 times the prediction's (2239 MOhm against 1176 MOhm at tt with OUT
at 1.2 V). The effect was isolated by giving the prediction the currents of M6 and M2 from the operating
points, with every other step unchanged. The gap then closes as given below (least gain at OUT = 1.2 V, dB).

| Corner | Simulated | Tables | Tables with the simulated currents |
|--------|-----------|--------|------------------------------------|
| tt | 75.87 | 72.64 (-3.23) | 75.18 (-0.69) |
| ss_lv | 75.57 | 73.93 (-1.64) | 75.31 (-0.27) |
| ss_hv | 70.45 | 65.94 (-4.51) | 69.68 (-0.76) |
| ff_lv | 78.02 | 75.27 (-2.75) | 76.97 (-1.05) |
| ff_hv | 71.74 | 64.94 (-6.80) | 70.38 (-1.36) |

At OUT = 2.25 V the gap closes from 3.3 to 4.8 dB to 0.4 to 1.2 dB in the same way. The folded-branch current
thus accounts for 62 % (ff_lv) to 89 % (ss_hv) of the gap.

The gap is widest at the high-supply corners because g_sub is largest there. At OUT = 1.2 V and 3.63 V, M8
stands at VSD = 1.9 V to 2.1 V, and its drain-to-bulk current is 0.97 nA (ss_hv) and 1.50 nA (ff_hv) against
0.16 nA at tt. With the small-signal values of the operating point, the formula of section 4.4 gives 77.8 dB
at ss_hv and 80.8 dB at ff_hv without g_sub, so g_sub costs about 7.4 and 9.1 dB there against 2.5 dB at tt.
The impact-ionisation current grows with the drain current. Read at 1 uA, the tables' g_sub was 10.7 nS at
ss_hv and 18.0 nS at ff_hv, against 6.4 and 8.5 nS that the simulated gain leaves beside Rup and Rdown.

The prediction now reads M4 at VDS = f, MT at its own VSD and MB2 at VDS = pb (section 4.4). It gives folded
currents of 0.51 to 0.77 uA, least gains 0.2 to 1.1 dB below the extracted figures, and A0 = 9618 at tt
against 10227 (section 6). The default point's sizing with it chose the same candidate and the same devices as
before, so the extracted figures did not move.

### 7.2 Effects that were checked

The other effects named for the gap were checked against the same operating points, with the results listed
below.

| Effect | Finding |
|--------|---------|
| Impact-ionisation current (isub) | The tables' isub is the drain-to-bulk current that loads OUT. Read at the operating point's own bias with OUT at 1.2 V, it is within 12 % of ngspice's for M8 at every corner (0.172 nA against 0.157 nA at tt). Its error in the prediction comes from the folded current. |
| Temperature | The tables are swept at the corners' own temperatures (tt 27 C, ss 85 C, ff -40 C). Devices without body bias (M4, M10) read at their own bias agree with ngspice within 3 % in id and 10 % in gds at every corner. |
| Narrow-width terms | Every unit is drawn at a table width (0.6 um and 4 um), so no look-up reads between widths. |
| Body bias (VSB) | The tables are interpolated linearly in VSB between points 0.3 V apart, over which id falls by 3.4 to 4.3 times in weak inversion. At their own bias M1, M6 and M8 read 4 % to 43 % more id than ngspice (M6 at tt and VSB = 0.41 V reads 0.795 uA against 0.660 uA). Interpolated in log instead, the least gain moves by -0.2 to +0.6 dB, so this is a small part of the gap. |
| Gain formula | At OUT = 2.25 V, where g_sub is negligible, the formula with the operating point's own small-signal values gives 0.46 to 0.56 dB more than the simulated gain. |

## 8. Crossings

The table below is generated by `make crossings` and is not edited.

<!-- crossings: begin (generated by make crossings) -->

The specification's corners take slow silicon hot (85 C) with high R and C, and fast silicon cold (-40 C) with low R and C. The crossings are read from these corners as follows. Slow silicon is run cold (ss, -40 C) with high R and C, and fast silicon hot (ff, 85 C) with low R and C, each at 2.97 V. The passives are set against the transistors at 2.97 V and at 3.63 V: ss at 85 C with low R and C, and ff at -40 C with high R and C. Each row is one ngspice run of the ota_dc bench on the extracted ota_fc (the netlist that `signoff extract` writes), with the kit's models composed as signoff composes a corner. The floor is 60 dB, the minimum of the specification's row ota_gain.

The least gain over the output levels of each crossing is given in the table below. The margin is taken over the floor. A0 is the harmonic mean of the gain over the levels, the leak is the time constant (A0 + 1)(C_f/C_s)T_ck that A0 gives, and I(VDD) is the current drawn from VDD, IBIAS included, at the first level. A crossing stops working where a level is not held.

| crossing | process | temp (C) | VDD (V) | R | C | least gain (dB) | at level (V) | margin (dB) | A0 | leak (ms) | I(VDD) (uA) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | -40 | 2.97 | high | high | 76.29 | 2.250 | +16.29 | 8717 | 87.2 | 8.33 | meets 60 dB |
| ff_hot | ff | 85 | 2.97 | low | low | 72.40 | 2.250 | +12.40 | 6562 | 65.6 | 8.44 | meets 60 dB |
| ss_rc_low_lv | ss | 85 | 2.97 | low | low | 71.00 | 2.250 | +11.00 | 6336 | 63.4 | 8.42 | meets 60 dB |
| ss_rc_low_hv | ss | 85 | 3.63 | low | low | 78.05 | 1.200 | +18.05 | 9921 | 99.2 | 8.45 | meets 60 dB |
| ff_rc_high_lv | ff | -40 | 2.97 | high | high | 76.55 | 2.250 | +16.55 | 8737 | 87.4 | 8.36 | meets 60 dB |
| ff_rc_high_hv | ff | -40 | 3.63 | high | high | 80.40 | 1.200 | +20.40 | 12313 | 123.1 | 8.39 | meets 60 dB |

The least gain over the crossings that hold every level is 71.00 dB, at ss_rc_low_lv (2.250 V). Every crossing meets 60 dB.

The gain at each output level of each crossing (dB) is given in the table below.

| level (V) | ss_cold | ff_hot | ss_rc_low_lv | ss_rc_low_hv | ff_rc_high_lv | ff_rc_high_hv |
|---|---|---|---|---|---|---|
| 1.200 | 78.74 | 76.50 | 76.42 | 78.05 | 78.72 | 80.40 |
| 1.295 | 79.16 | 77.01 | 76.96 | 78.77 | 79.11 | 80.91 |
| 1.391 | 79.45 | 77.35 | 77.33 | 79.33 | 79.39 | 81.32 |
| 1.486 | 79.64 | 77.56 | 77.56 | 79.77 | 79.57 | 81.65 |
| 1.582 | 79.72 | 77.65 | 77.64 | 80.11 | 79.65 | 81.90 |
| 1.677 | 79.70 | 77.61 | 77.59 | 80.36 | 79.64 | 82.10 |
| 1.773 | 79.58 | 77.44 | 77.40 | 80.53 | 79.53 | 82.24 |
| 1.868 | 79.33 | 77.12 | 77.03 | 80.63 | 79.31 | 82.33 |
| 1.964 | 78.94 | 76.61 | 76.46 | 80.66 | 78.95 | 82.36 |
| 2.059 | 78.36 | 75.85 | 75.59 | 80.62 | 78.43 | 82.34 |
| 2.155 | 77.52 | 74.66 | 74.17 | 80.50 | 77.67 | 82.27 |
| 2.250 | 76.29 | 72.40 | 71.00 | 80.30 | 76.55 | 82.13 |

Generated by `make crossings` (ulucap/crossings.py) on 2026-12-24, at commit 0031702, with `python -m ulucap.crossings signoff/lif_neuron.toml --point build/neuron --doc doc/ota_fc.md --jobs 6`.

<!-- crossings: end -->

## 9. Layout

The layout is written as Magic Tcl by ulucap/layout/ota_fc.py and drawn by Magic with the kit's technology.
The devices stand in one row over a channel of horizontal metal1 tracks, one track per net.

Every device is split into its m units (nf = 1), each drawn by the kit's generator. The p-channel units stand
in one n-well on the left, and the n-channel units to its right. The order of the units is given below.

| Part | Order, left to right |
|------|----------------------|
| p-channel, in the n-well | MB3, MB5, MB6, MT, input pair, M9, M7, M8, M10 |
| n-channel | MB1, MB2, MB4, MB7, M3, M4, M5, M6 |

The input pair M1 and M2 is interdigitated in the order ABBA (M1 M2 M2 M1, over their 2 units each at the default point)
inside a closed ring of n-tap ("Ulucap: architecture", section 4). The ring is contacted through licon, li1,
mcon and metal1, and its top side is the VDD rail. The well taps along the top of the row are the VDD rail (n-tap)
and the VSS rail (p-tap). Each terminal goes up to metal2 through a via on its own metal1 and straight down to
the track of its net. Every port is labelled on its metal1 track in the top cell.

The ring is judged on the GDS by `make check-guard` ("Ulucap: guard-ring check"). The fault no_guard_ring of
signoff/lif_neuron.toml removes the ring from the layout writer, and the check must then fail.

The cell measures 4707.2 um2 (ota_fc.area_um2) and its extracted wiring 438.28 fF (ota_fc.wiring_fF), both in
the signoff run of section 6. The design before the slewing rule measured 3448.9 um2; the sources of L = 2 um
take the difference.
