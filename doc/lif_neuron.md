# Ulucap: leaky integrate-and-fire neuron (lif_neuron), schematic

## 1. Description

The cell lif_neuron is the switched-capacitor leaky integrate-and-fire neuron of the default point
(specs/neuron.toml). It holds the integrator of "Ulucap: switched-capacitor integrator" (ota_fc, cap_array and
switches), two level shifters up from the 1.8 V interface (CLK and RST), the non-overlapping clock generator
clkgen, the comparator with its spike latch and reset logic, the clamp that sets MEM's lower limit, and a level
shifter down for SPIKE. Every device
is sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, also on VDDD. The neuron has no layout yet,
so signoff judges its rows on the schematic (build/neuron/netlist/lif_neuron.spice with the schematics of
ota_fc, cap_array and switches).

Each clock period adds w (VIN - VCM) to MEM. The comparator decides MEM against VTH at the end of p2. A spike
holds SPIKE high for one clock period, and the reset switch across C_f closes in the p1 that follows, so MEM
returns to X, within the OTA's offset of VCM. RST (active high) closes the reset switch and clears the comparator's decision latch and spike latch
whatever CLK does, so that no spike follows its release (the powerup row, section 6).

## 2. Ports

The ports of the subcircuit are listed below in their order. MEM is a labelled net, not a port, so that a
bench reads it as v(xdut.mem).

| Port | Direction | Description |
|------|-----------|-------------|
| VDD | supply | 3.3 V island |
| VSS | supply | ground |
| VDDD | supply | 1.8 V interface supply |
| CLK | input | clock from 1.8 V logic; p1 while it is high, p2 while it is low |
| RST | input | reset from 1.8 V logic, active high |
| VIN | input | synaptic input, within 0.5 V of VCM |
| VCM | input | analog ground, the OTA's non-inverting input and the reset level |
| VTH | input | firing threshold |
| IBIAS | input | bias current sunk into the cell (1 uA), mirrored to the OTA, the comparator's preamplifier and the clamp |
| SPIKE | output | high (VDDD) for one clock period after MEM has passed VTH |

## 3. Parts

The parts and their sizing modules are listed below. Each part is a Jinja2 subcircuit under
ulucap/templates/cells and is sized by `ulucap build` into build/neuron/design.json (neuron).

| Part | Subcircuit | Sizing | Function |
|------|-----------|--------|----------|
| Level shifters | level_up, level_down | ulucap/sizing/shifters.py | VDDD inverter, nfet pull-downs under a cross-coupled pfet pair on VDD; two inverters on VDDD for SPIKE |
| Clock generator | clkgen | ulucap/sizing/clkgen.py | p1e = CK AND CK delayed, p2 = CKB AND CKB delayed, p1 = p1e OR p1e delayed, drivers and complements |
| Integrator | ota_fc, cap_array, switches | "Ulucap: switched-capacitor integrator" | four-switch integrator with the reset switch |
| Comparator | comparator | ulucap/sizing/comparator.py | preamplifier, isolation switches, StrongARM latch, decision latch cleared by RST, spike latch, reset request |
| Clamp | clamp | ulucap/sizing/clamp.py | nfet from X to MEM on a two-diode bias, MEM's lower limit (section 10) |

The clock generator makes its phases non-overlapping by delaying each rising edge, and by nothing else. Each
rising edge waits for a chain of inverters of L = 4 um (4 stages for p1e and p1, 6 for p2). The drivers of
p1, p1e and p2 fall slowly and rise fast. Without the rising-edge delay the phases therefore overlap at every
corner (section 6).

The comparator's StrongARM latch evaluates from the end of p2 until p1 rises, and precharges during p1 and
p2. Its input pair kicked about 90 fC into its inputs at each edge. Taken straight from MEM, that kickback
dipped the membrane by 1.25 V at each decision (a transient of the supply bench at tt, 2026-12-24, not kept).
Source followers on MEM and VTH came next, but the follower's gate-source capacitance still carried the kick
onto MEM, which the OTA cannot hold within a nanosecond, while VTH sat on an ideal source: the threshold bench
read the neuron firing 165 mV above VTH at tt. The front end is now a preamplifier (nfet pair 10/1 um x 4 on a
1 uA tail mirrored from the OTA's bias diode, diode-connected pfet loads 0.6/4 um, gain 4.75) whose outputs
reach the latch's gates through two nfet switches. The switches open one gate delay before the latch
evaluates, so the kick lands on floating gates of equal capacitance and reaches MEM only through the
preamplifier's gate-drain overlap. The same bench reads +0.13 mV at tt, and MEM moves by 0.1 to 0.2 mV at the
evaluation edge (helper runs on the schematic at the five corners, 2026-12-24, commit 840b84a with the new
comparator). A first version precharged the latch when p2 rose, and its kickback during p2 lengthened the
settling to 209 ns at tt.

The decision latch (dec, decb) holds the StrongARM latch's decision from the end of p2 through the next p1, and
the spike latch is transparent while P1 is high. RST clears both in any phase: through its level shifter it
pulls decb up and opens decb's pull-down, so dec falls, and a decision sets dec through two pfets in series.
tests/test_comparator.py raises RSTH in p1, in p2 and 4 ns after a decision, from dec high with INP 100 mV above
VTH, and reads dec low 20 ns later and after the next decision.

## 4. Phases at tt

The phases measured by the clock bench (ulucap/templates/benches/clock.sp.j2) are listed below. The gap is
read at the switches' turn-on, VCM + 0.9 V (2.1 V), from the falling phase to the rising one at both
transitions. The lead of p1e over p1 is read at VDD/2. The prediction is the sizing's hand estimate.

| Corner | Gap (ns) | Gap predicted (ns) | Lead (ns) | Lead predicted (ns) | p1 high (ns) | p2 high (ns) | Skew of a complement (ns) |
|--------|----------|--------------------|-----------|---------------------|--------------|--------------|---------------------------|
| tt | 12.14 | 10.39 | 6.39 | 5.21 | 493.6 | 478.1 | 2.64 |
| ss_lv | 19.22 | 15.45 | 9.61 | 7.42 | 489.0 | 465.8 | 4.01 |
| ss_hv | 14.09 | 11.75 | 7.49 | 5.79 | 492.6 | 474.5 | 3.30 |
| ff_lv | 10.13 | 9.07 | 5.31 | 4.67 | 494.6 | 481.7 | 2.03 |
| ff_hv | 7.29 | 6.79 | 4.08 | 3.59 | 496.5 | 486.6 | 1.62 |

The least gap is 7.29 ns (ff_hv), 2.29 ns over the 5 ns of the project's row clock_gap. The least lead is
4.08 ns (ff_hv), 2.08 ns over the 2 ns of clock_lead.

## 5. Current

The mean supply current while firing, by part, is listed below. The sizing's figure is the OTA's current by
its mirror ratios, the static currents of the comparator's preamplifier (1 uA) and of the clamp (30 nA), and
C V f over the nodes that switch once a period for the other parts, an upper bound; `ulucap build` refuses a spec whose parts exceed budget.supply_current and names the largest part.
The supply bench reads the whole neuron at VIN = VCM + 0.5 V over 50 periods, where it fires twice, and reads
11.19 to 12.13 uA over the corners (section 6).

| Part | By the sizing (uA) |
|------|--------------------|
| ota_fc with IBIAS | 8.500 |
| Level shifters | 0.223 |
| clkgen | 1.142 |
| comparator, preamplifier included | 2.929 |
| clamp | 0.030 |
| Total | 12.824 |

These are the figures of `make build` on 2026-12-25, with RST clearing the comparator's decision latch.

The supply bench's figures at every corner are in section 6.

## 6. Rows on the schematic

The rows of the specification and the project that signoff judges on the neuron's schematic are listed below,
from the sign-off of the 2-core CI run D of "Ulucap: CI budget" (2026-12-25, commit 9d2c7ab). The prediction of
the agreement rows is the one of "Ulucap: switched-capacitor integrator", section 6, made on the extracted cells.
Each bench's tolerance and short form are given in "Ulucap: CI budget", sections 4 and 5.

| Row | Worst corner | Figure | Limit | Margin |
|-----|--------------|--------|-------|--------|
| weight/schematic | ff_lv | -0.164 % | within 2 % | 1.836 % |
| settling/schematic | ss_lv | 95.3 ns, the bench's one excitatory step from mid-swing | at most 200 ns | 104.7 ns on that step; missed near VTH and on inhibitory steps |
| supply_current/schematic | ss_hv | 12.13 uA | at most 15 uA | 2.87 uA |
| threshold_sigma/schematic | tt, 40 samples | 3.05 mV | at most 4 mV | 0.95 mV |
| powerup/schematic | every corner | 0 spikes from either start of the decision latch | no spike | met |
| psrr/schematic | ff_lv | 38.02 dB | at least 40 dB | missed by 1.98 dB; with ota_fc, cap_array and switches extracted, missed at tt and ss_lv too |
| weight_agreement/schematic | tt | +0.12 % | within 10 % | 9.88 % |
| settling_agreement/schematic | tt | -62.5 % (62.9 ns against 167.7 ns) | within 10 % | missed |
| leak_agreement/schematic | tt | +135 % (205.5 ms against 87.3 ms, run H) | within 10 % | missed |
| clock_gap (goal on the schematic) | ff_hv | 7.29 ns | at least 5 ns | 2.29 ns |
| clock_lead (goal on the schematic) | ff_hv | 4.09 ns | at least 2 ns | 2.09 ns |
| lower_limit_x (goal on the schematic) | ss_hv | 0.26 mV | at most 1 mV | 0.74 mV |
| lower_limit_mem (goal on the schematic) | ss_hv | 0.7255 V | at least 0.7 V | 25.5 mV |
| rest_level (stretch) | ff_hv | +2779 % | within 50 % | missed |
| rest_level_mismatch (stretch) | tt, 40 samples | +1453 % +- 27704 % (3 sigma) | within 50 % | missed |

The figures of each corner are listed below. The settle column is the settle bench's one excitatory step from
mid-swing. Steps that end near VTH, and inhibitory steps near or below VCM, settle in more than 200 ns, so the
settling row is missed on the neuron. The psrr column is read on the schematic cells: with ota_fc, cap_array
and switches extracted, psrr also misses 40 dB at tt and ss_lv.

| Corner | weight (%) | settle (ns) | supply (uA) | psrr (dB) | rest level (%) | least MEM (V) |
|--------|------------|-------------|-------------|-----------|----------------|---------------|
| tt     | -0.130 | 63.0 | 11.68 | 40.14 | +1703 | 0.757 |
| ss_lv  | -0.028 | 95.3 | 11.72 | 41.07 | +617  | 0.727 |
| ss_hv  | -0.037 | 77.8 | 12.13 | 42.03 | +2461 | 0.725 |
| ff_lv  | -0.164 | 51.5 | 11.19 | 38.02 | +569  | 0.802 |
| ff_hv  | -0.013 | 44.2 | 11.91 | 39.06 | +2779 | 0.783 |

The settling agreement misses because the prediction reads the extracted cells' capacitances while the
schematic has no diffusion or wiring capacitance; it stands on signoff/pending as a row of its own. The leak
bench runs its two start levels (a quarter and three quarters of the swing) as two instances of the neuron for
200 periods at tt. Its tau of 205.5 ms (run H) is 2.35 times the prediction, while int_leak on the same cells' schematics
with ideal clocks (`signoff sim signoff/lif_neuron.toml int_leak --corner tt --schematic`) reads 101.5 ms, so a part of the neuron outside the integrator roughly halves the leak. The
cause is not found yet, and leak_agreement/schematic stands on signoff/pending with the figure.

## 7. Faults

The fault no_overlap (tests/faults/no_overlap.patch) removes the rising-edge delay of clkgen and must fail
weight/schematic; the fault quarter_tail (tests/faults/quarter_tail.patch) draws the OTA's tail at a quarter of
its units and must fail settling/schematic. Both were caught in `signoff run -v signoff/lif_neuron.toml` on
2026-12-24 at commit b74adca (SIGNOFF OPEN, 18.3 minutes on 8 cores, faults stage 621 s). The figures of the
patched copies are listed below. The weight bench prints 1000 % when its preset does not reach mid-swing,
which is the case at every corner under no_overlap: the step collapses to about 1.6 % of its design value.
The overlap is from the clock bench (`signoff sim signoff/lif_neuron.toml clock --corner C --schematic`) on
a copy of the same commit with the patch applied and `ulucap netlist` run, against clkgen's prediction
without the delay.

| Corner | no_overlap: weight | no_overlap: overlap of p1 and p2 (predicted) | quarter_tail: settle |
|--------|--------------------|----------------------------------------------|----------------------|
| tt     | 0.00157            | 7.13 ns (6.4 ns)                             | 207.3 ns             |
| ss_lv  | 0.00164            | 10.21 ns (9.1 ns)                            | 282.3 ns             |
| ss_hv  | 0.00160            | 8.72 ns (7.4 ns)                             | 254.4 ns             |
| ff_lv  | 0.00155            | 5.64 ns (5.6 ns)                             | 166.0 ns             |
| ff_hv  | 0.00153            | 4.68 ns (4.4 ns)                             | 150.7 ns             |

The overlap is at least 1 ns at every corner, as DR-7 of the design review requires. quarter_tail exceeds the
200 ns limit at tt, ss_lv and ss_hv and stays inside it at the two ff corners.

The fault stale_decision (tests/faults/stale_decision.patch) makes decb a NOR of sp and dec, without RSTH's
input, so that RST leaves the decision latch as it is. It must fail powerup/schematic. The powerup bench's peak
of SPIKE after RST falls, from each start of the decision latch, is listed below for the neuron and for the
patched copy, from the sign-off of run D of "Ulucap: CI budget" (2026-12-25, commit 9d2c7ab).

| Corner | Neuron: high start, low start | stale_decision: high start, low start |
|--------|-------------------------------|---------------------------------------|
| tt     | 0.02 mV, 0.02 mV              | 1.800 V, 0.03 mV                      |
| ss_lv  | 0.01 mV, 0.01 mV              | 1.622 V, 0.01 mV                      |
| ss_hv  | 0.01 mV, 0.02 mV              | 1.986 V, 0.03 mV                      |
| ff_lv  | 0.01 mV, 0.01 mV              | 1.632 V, 0.01 mV                      |
| ff_hv  | 0.02 mV, 0.02 mV              | 2.005 V, 0.01 mV                      |

The patched copy spikes from the high start at every corner, with SPIKE at VDDD, and the neuron spikes from
neither start.
The bench does not run the start that the operating point itself gives the decision latch. Its deck with the
.ic on dec and decb taken out was run once at each corner (a deck outside the repository, 2026-12-25, commit
9d2c7ab): SPIKE stays under 0.03 mV at every corner on the neuron, and on the comparator without the clear it
reaches 1.98 V at ss_hv and 1.63 V at ff_lv.

## 8. Threshold

The comparator decides the followers' or preamplifier's copy of MEM against VTH at the end of p2, and the
neuron fires when the decision is high. Its input devices are sized for the row threshold_sigma (4 mV) over a
margin of 1.25, so the predicted offset sigma must stay under 3.2 mV. The margin covers the standard error of a
sigma from 40 samples (about 11 %) and the pair's offset at equal current, which runs about 2 % above its
sigma(dV_T) in the tables' Monte Carlo. The Pelgrom coefficients are those of "Ulucap: gm/ID tables",
section 10. The kit draws mismatch once an instance, so the comparator's template writes each unit of a device
as an instance of its own.

The threshold bench (ulucap/templates/benches/threshold.sp.j2) measures, in each mismatch sample, the net
change per step d at VIN = VCM and the weight w (run A, at reltol 1e-5 trtol 1), then sets VIN by alterparam so
that the net step near VTH is 0.35 mV. Pass 1 starts by an initial condition on MEM and X just below a window of
5 sigma of the row's 4 mV around VTH plus the expected offset, with RST held low, and crosses the window in 5 mV
steps; pass 2 starts just below pass 1's last read before the decision that fired and crosses the rest in net
steps of 0.35 mV. Both passes run at reltol 1e-4 trtol 3 ("Ulucap: CI budget", section 4). vfire_mv is MEM at
the first decision that fires. A sample that fires outside its
window, or never, prints no vfire_mv and fails the row. The bench also prints rest_pct from d and the predicted
r (section 11). Its method is tested on macromodels with a planted comparator offset of either sign and a
negative net step (tests/test_threshold_bench.py).

The firing swing, from the reset level to the threshold, also carries the OTA's offset, because the reset
leaves MEM at X = VCM + V_os, and the reset switch's charge mismatch. The sizing prints both. The OTA's offset
is predicted from its input pair, its folding sinks times gm3/gm1 and its mirror times gm9/gm1. On the
schematic a device of m units is one instance, whose mismatch the kit draws once, so the prediction takes each
device's W L without m; 80 Monte Carlo samples of the OTA in unity feedback check it
(tests/test_threshold_spread.py).

The figures are listed below. The sizing's are from `make build` at commit 9552743; the bench's from
the sign-off of run D of "Ulucap: CI budget" (2026-12-25, commit 9d2c7ab, 40 samples at tt, each its own
seed).

| Figure | Sizing | Measured |
|--------|--------|----------|
| Threshold sigma (vfire) | 2.88 mV (preamplifier pair 1.88, loads 2.10, latch 0.58 in all) | 3.05 mV over 40 samples, vfire 2191.2 to 2204.5 mV, mean 2199.7 mV |
| Systematic offset at tt (vfire - VTH) | 0 | +0.13 mV without mismatch (helper run) |
| OTA offset sigma on the schematic | 12.80 mV | 13.70 mV over 80 samples (tests/test_threshold_spread.py) |
| Firing swing sigma (reset level to threshold) | 13.12 mV | not measured |
| Net step at VIN = VCM, 40 samples | | mean +166 uV, sigma 1058 uV |
| Cycles a sample | | 11.5 to 26.5 |

The preamplifier's own Monte Carlo (80 instances, two seeds, a helper run) reads 3.20 and 2.98 mV against
2.82 mV predicted for its pair and loads, 6 to 14 % above the sizing. The row is met with a margin of 0.95 mV;
4 mV over the measured 3.05 mV is 1.31, just above the sizing's margin of 1.25.

## 9. Supply rejection

The psrr bench (ulucap/templates/benches/psrr.sp.j2) holds VIN at VCM and runs three transients of one neuron by
alterparam: with a 10 mV, 100 kHz sine on VDD, without it, and without it with the second period at VCM + 50 mV.
MEM is read once a period, 1 ns before CLK rises (the end of p2), over one ripple period after two start-up
periods, at reltol 1e-5 trtol 1. The three transients cost a third of three instances of the neuron in one
transient ("Ulucap: CI budget", section 5).
Each difference from the quiet run is fitted to an offset, a trend and the 100 kHz cosine and sine, and
psrr_db = 20 log10(10 mV / amplitude). The kicked run's 100 kHz component, times 20, is the bench's floor, at
least 0.1 uV; a component at or below it prints -1000 dB. Its method is tested on macromodels of known ripple
gain and on a component below the floor (tests/test_psrr_bench.py).

The ripple reaches MEM directly, not step by step: MEM follows about -1 % of VDD in phase opposition, with no
lag. An ac run of the neuron's schematic at tt with CLK held low (p2 closed) and a 1 GOhm path across C_f for
the operating point reads -39.9 dB from VDD to MEM at 100 kHz, and -54.0 dB with the OTA's input pair's body
tied to its tail instead of VDD (2026-12-24, build of commit 51e0373, a deck outside the repository). The pair's
body effect moves the tail node with VDD, and the pair's gate-source capacitance carries that into X, so the
OTA drives MEM against it. Tying the body to the tail needs the pair in an n-well of its own, with its guard
ring on the tail, which the OTA's layout and the guard-ring check do not have yet.

The psrr figures of section 6 are those of the neuron's schematic. With ota_fc, cap_array and switches
extracted, psrr misses 40 dB at tt and ss_lv as well as at ff_lv and ff_hv.

## 10. Lower limit of MEM

The clamp (ulucap/templates/cells/clamp.spice.j2, sized by ulucap/sizing/clamp.py) is an nfet M_CL from X to MEM
(10/4 um) whose gate sits on two stacked diode-connected nfets fed with I_R = 15.4 nA from a pfet mirror on a
sink mirrored from IBIAS. M_CL carries the mean current of full inhibition (C_s input_max fclk, 55 nA) at the
limit L, about one nfet VGS: 0.798 V at tt, 0.764 to 0.844 V over the corners by the sizing. Below L, M_CL
conducts, the OTA pulls the inhibitory charge out of X through it, and X stays at VCM. Above L its
subthreshold current from MEM into X is a constant change per step of about -0.5 uV (0.48 pA at tt by the
tables), under the sizing's bound of 1 uV at every corner. The clamp draws 30 nA.

The lower-limit bench (ulucap/templates/benches/lower_limit.sp.j2) runs 50 full inhibitory steps (VIN = VCM -
0.5 V), then weak steps (VIN = VCM + 11 mV), twice as many as a hard limit takes to pass 5 mV (10 at w = 0.1), and prints floor_v (MEM after the inhibition), least_v (the
lowest MEM of the run), x_dev_mv (the largest departure of X from VCM at the ends of p2) and rise_steps (the
steps MEM takes to rise by its first 5 mV). The OTA's gain is read by ota_dc down to the least level that the
sizing predicts at any corner, 0.73 V, besides the swing.

The clamp releases MEM faster than a hard limit: its current falls by a factor of e for each 38 mV of MEM, so
MEM rises by tens of mV in the steps after the inhibition whatever the input, and rise_steps reads 1 against
the hard-limit model's 5 (a listed miss in tests/test_clamp.py). The Verilog-A model must carry the clamp as a
current from X to MEM, I_L exp((L - MEM)/V_e) with V_e of 30 to 46 mV over the corners. Without the clamp, MEM
falls to about 0 V, X departs from VCM by 446 mV, and the integrator takes 8 to 13 steps (helper runs on the
schematic at the five corners, 2026-12-24, commit 51e0373).

## 11. Rest level

A constant change d per step is integrated, so MEM rests at VCM + d/(1 - r) (DR-1). The prediction on the
extracted integrator at tt ("Ulucap: switched-capacitor integrator", section 6) gives d = +39.9 uV: +10.4 uV
from the OTA's offset (+0.093 mV) and +29.5 uV from the switches' net charge on X (-0.036 fC), so the
switches' net injection sets d at tt. With r = 1 - 1.15e-5 that puts the rest level at 4.68 V, 348 % of the
reset-to-threshold swing, above VTH: with the input at VCM the neuron fires every 29.6 ms by the prediction.

On the neuron's schematic the drift bench reads d = +195 uV at tt and +66 to +319 uV over the corners, and a
rest level of +1705 % at tt (574 % to 2784 % over the corners, section 6). The integrator's schematic with ideal
clocks reads about +152 uV at tt (a helper run, 2026-12-24), so most of the gap to the extracted +40 uV is the
schematic's lack of junction and wiring capacitance, not the neuron's other parts. The OTA's nominal offset
gives +10.4 uV of it, so at tt the switches' net injection sets d on the schematic as well. With d = +195 uV and
the input at VCM, MEM climbs the 1 V to VTH in about 5,300 periods, so the neuron fires about every 5.3 ms at
1 MHz. Over 40 mismatch samples the threshold bench reads d from -2.1 to +3.0 mV a step (mean +0.17 mV, sigma
1.06 mV), which is w times the OTA's offset: rest_pct is +1452 % +- 27700 % (3 sigma).
Under mismatch the OTA's offset (12.8 mV sigma on the schematic, 6.4 mV with its units drawn apart) moves d by
about w times that, 0.6 to 1.3 mV a step, and dominates. Offset storage is the planned remedy (Maloberti,
"Finite Gain and Bandwidth Effect").
