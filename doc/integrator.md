# Ulucap: switched-capacitor integrator (cap_array, switches)

## 1. Description

The integrator is the four-switch parasitic-insensitive, non-inverting integrator of Razavi ("A Circuit for
All Seasons", section "Basic Structure"), built on the folded-cascode OTA ota_fc. C_s samples VIN - VCM in p1
and delivers its charge into C_f in p2, so every clock period adds w (VIN - VCM) to the membrane MEM, with
w = C_s/C_f. The finite gain of the OTA makes the membrane leak toward its rest level (section "Imperfections"
of the same article).

The nodes and switches are listed below. Node A is the bottom plate of C_s (the driven side), node B its top
plate, X the OTA's inverting input and MEM its output.

| Switch | Joins | Closed in | Note |
|--------|-------|-----------|------|
| S1 | VIN and A | p1 | |
| S3 | B and VCM | p1e | p1e falls before p1, so the charge that S1 injects does not reach C_s |
| S2 | B and X | p2 | |
| S4 | A and VCM | p2 | |
| SR | X and MEM | R | the reset across C_f |

Every switch is a complementary transmission gate of nfet_g5v0d10v5 and pfet_g5v0d10v5, with the nfet's gate
on the phase and the pfet's on its complement. The top plates of the MIM units face the virtual ground (B for
C_s, X for C_f) and the bottom plates face the driven nodes (A, MEM), after Maloberti ("Layout
Considerations in SC Circuits").

The integrator is not a cell of its own. The subcircuit integrator (build/POINT/netlist/integrator.spice)
joins ota_fc, cap_array and switches for the benches, and signoff supplies the extracted netlists of the three
cells.

## 2. Ports

The ports of the two cells are listed below in their order.

| Cell | Ports |
|------|-------|
| cap_array | A B X MEM VSS |
| switches | VDD VSS VIN VCM A B X MEM P1 P1B P1E P1EB P2 P2B R RB |
| integrator (benches only) | VDD VSS VIN VCM MEM IBIAS P1 P1B P1E P1EB P2 P2B R RB |

## 3. Sizing

### 3.1 Capacitors

C_s is the least capacitance whose sampled noise per step, sqrt(2kT/C_s) (C_s/C_f), meets integrator.noise at
85 C, the hottest corner. C_f = C_s/w. Both are whole numbers of one square cap_mim_m3_1 unit at 2.0 fF/um2
(ulucap/sizing/caps.py). n_s and n_f are even, so that each kind can be placed in pairs mirrored through the
array's centre, and n_f/n_s must lie within 1 % of 1/w. The unit side lies between 2 um and 20 um (the
kit's generator draws 2 um to 30 um). A noise that would need more C_s than integrator.cs_max is refused,
naming both.

The capacitors of the default point (specs/neuron.toml, 30 uV, w = 0.1) are listed below.

| Quantity | Value |
|----------|-------|
| Unit | 5.25 um square, 55.1 fF at 2.0 fF/um2 |
| C_s | 2 units, 110.3 fF drawn |
| C_f | 20 units, 1.103 pF drawn |
| Weight of the drawn units n_s/n_f | 0.1 |
| Noise per step at 85 C | 30.0 uV rms |

### 3.2 Switches

The switches are sized by ulucap/sizing/switches.py from the gm/ID tables. R_on is 1/(gds_n + gds_p) at VDS = 0,
the worst over the levels that each switch passes and over the five corners. The time constants of each
phase's switches in series with C_s must stay within a tenth of the 29 ns time constant that 200 ns to 0.1 %
allows, and R_on C_f of the reset within all of it. Among the sizes that meet these, the switches are chosen
for the least net injection in the model of section 6.3, then the best balance of each pair, then the least
area. The sizes of the default point are listed below (L = 0.5 um for all).

| Switch | wn (um) | wp (um) | Worst R_on (kOhm, ss_lv) |
|--------|---------|---------|--------------------------|
| S1 | 1.5 | 1.5 | 11.95 |
| S2 | 0.6 | 1.5 | 12.45 |
| S3 | 0.6 | 1.5 | 12.45 |
| S4 | 0.6 | 0.6 | 12.52 |
| SR | 0.6 | 1.5 | 19.34 (ss_hv) |

The sampling phase reaches 2.69 ns and the integration phase 2.75 ns at ss_lv, against 2.90 ns.

## 4. Layout

### 4.1 cap_array

The array is drawn by ulucap/layout/cap_array.py from one generated unit (magic::gencell
sky130::sky130_fd_pr__cap_mim_m3_1), placed 48 times in one orientation. The map of the default point is given
below, top row first (S for C_s, F for C_f, D for a dummy).

    DDDDDDDD
    DFFFFFDD
    DFFSFFFD
    DFFFSFFD
    DDFFFFFD
    DDDDDDDD

A full ring of dummies surrounds the active units, and both plates of every dummy are tied to VSS. Every unit
has the same wiring: one metal4 stub from its top plate and one from its bottom contact down to the channel
below its row. Each channel holds seven metal3 tracks (VSS, A, MEM, VSS, X, B, VSS), so that a grounded track
stands between A and B and between X and MEM (design review DR-5). Vertical metal4 trunks carry MEM, VSS and A
on the left and X, VSS and B on the right. The cell measures 73.3 um by 88.1 um (6456 um2).

The common-centroid check (`ulucap check-centroid`, ulucap/checks/centroid.py) traces each MIM unit's plates
to the port labels on the GDS, and requires a full, evenly spaced grid with a ring of dummies and the
centroids of C_s and C_f within one unit pitch. It passes on the default point with the centroids 0.000
pitches apart, and runs in CI after the build.

### 4.2 switches

The ten devices stand in one row, the pfets in one n-well with an n-tap VDD rail and the nfets beside them with
a p-tap VSS rail. The eight clock tracks run above the rails with a VSS shield track below them. The signal
tracks run below the row in the order MEM, VSS, X, B, VCM, VSS, A, VIN, so that a VSS track stands between X
and MEM and between the two plates of C_s. The cell measures 23.3 um by 16.5 um (383 um2).

## 5. Sign-off

The two cells are listed in signoff/lif_neuron.toml. The results of the sign-off run are listed below.

| Cell | drc | lvs | pex, wiring | Area |
|------|-----|-----|-------------|------|
| cap_array | pass | pass, 3 devices (48 units) and 5 ports | 321.0 fF | 6456 um2 |
| switches | pass | pass, 10 devices and 16 ports | 35.8 fF | 383 um2 |

## 6. Predictions

`ulucap predict` (after `ulucap build`) extracts the three cells with `signoff extract`, runs three short
simulations at tt, and computes the predictions with the relations of ulucap/relations.py. Those relations are
derived from the charge equations of the two phases with sympy, in their general form with C_r (the
capacitance at B) and C_p (at X), and reduce to Razavi's at C_r = C_p = 0 (design review DR-4).

### 6.1 Node capacitances

The bench node_caps drives each of A, B, X and MEM in turn with 1 V of ac at 1 MHz, every switch open and every
other node held, and reads the current into every node. The driven node reads its total capacitance and the
others their coupling to it. C_f is read with MEM driven and X held, because a drive on X moves the OTA's
output current too. The values of the default point are listed below.

| Quantity | Value | Read as |
|----------|-------|---------|
| C_s | 122.6 fF | A to B, with the wiring between the plates (DR-5) |
| C_f | 1229.3 fF | MEM to X, with the wiring between them (DR-5) |
| C_r | 14.8 fF | B to ground, less its couplings |
| C_p | 87.7 fF | X to ground, the OTA's input included, less C_f and the coupling to B |
| C_L | 301.9 fF | MEM to ground with c_load (200 fF), less C_f and the couplings |

C_s and C_f both read 61.3 fF a unit, 11 % over their drawn value. The coupling reader finds 2.94 fF of it in
the wiring of each unit, so the kit's MIM model gives about 58.4 fF for the 5.25 um unit, 6 % over 2.0 fF/um2.
The ratio holds, and the finite gain, C_r and C_p move the predicted weight by -0.25 %.
The coupling reader (ulucap/checks/couplings.py) reads the extracted cap_array alone: A to B 5.88 fF, X to MEM
62.1 fF, B to X 4.82 fF. The A-to-B coupling of one unit (2.94 fF) lies between 2.24 fF and 3.63 fF, the
estimate from the Magic technology file's metal4-over-metal3 area (84.03 aF/um2) and fringe (70.52 aF/um)
capacitances (tests/test_couplings.py).

### 6.2 OTA

A0 is the harmonic mean of the gain over the swing from the ota_dc runs of the sizing (9762 at tt), G_m is
the input pair's gm from the tables (28.0 uS) and I_max is the current that drives the output when the pair is
fully steered: the whole tail while the folding sources carry it (the OTA's slewing rule, the OTA's datasheet,
section 4.1), and one folding source's current once the tail takes all of it. At the default point it is the
tail, 2.94 uA by the tables. The bench ota_offset reads the OTA's input offset in unity feedback at VCM
(+0.093 mV at tt, the schematic's systematic offset).

### 6.3 Switches' net charge

The charge-split model of the sizing (half of each channel to each side, and feedthrough through the overlap
capacitances) gives no net charge for the default switches, because S2 and S3 are alike. A transient of the
kit's switches with a linear OTA gives 0.155 mV a step, so the model is a listed miss
(tests/test_switches.py). The prediction therefore reads the switches' net charge a step (q_x) from the drift
bench run on the extracted cap_array and switches around a linear amplifier with the OTA's G_m and A0 (28.0 uS
into 349 Mohm at the default point). It reads -0.036 fC a step at tt.

### 6.4 Results

The predictions of the default point are listed below.

| Quantity | Prediction |
|----------|------------|
| Weight | 0.09975 (-0.25 % on the drawn ratio) |
| Leak time constant | 87.3 ms |
| Settling to 0.1 % of a 50 mV step | 167.7 ns |
| Change a step at VIN = VCM (d) | +39.9 uV (OTA offset +10.4 uV, switches +29.5 uV) |
| Rest level VCM + d/(1 - r) | 4.68 V, +348 % of the reset-to-threshold swing |
| Noise per step | 30.0 uV rms |

The rest level lies far above VTH, so the neuron will fire with no input, once every 29.6 ms by the prediction.
That is the finding DR-1 of the design review, and it is stated plainly here: the integrator as built has no
rest level inside its swing.

## 7. Benches

The benches weight, settle, leak and drift (ulucap/templates/benches) are plain ngspice decks rendered from
design.json by the bench modules of the same names in ulucap/benches, with the clocks and common context of
ulucap/benches/integrator.py. They instantiate the integrator, drive it from {vdd} with ideal clocks (edges of
1 ns, gaps of 10 ns, p1e falling 5 ns before p1, reset in the first p1), put c_load on MEM, and read MEM at the
end of p2. They will run on lif_neuron unchanged in method, with its own device line.

| Bench | Method | Prints |
|-------|--------|--------|
| weight | preset to mid-swing, then 16 steps at VCM + a and VCM - a on two instances in one transient; w = (slope+ - slope-)/(2a), so offset and injection cancel (DR-12) | weight, weight_err_pct against n_s/n_f, pred_err_pct |
| settle | the largest step from mid-swing; the time from p2's rising edge until MEM stays within 0.1 % of the step around MEM at the end of p2 (DR-8); time step 1 ns at most | settle_ns, pred_err_pct |
| leak | two instances from two start levels (0.25 and 0.75 of the swing), VIN = VCM for 200 cycles; the difference of the two traces decays as r^n with no offset in it; tau = -T_ck/ln r (DR-3) | tau_us, tau_err_pct, tau_req_err_pct against the spec's request, rest_pct |
| drift | VIN = VCM for 50 steps from mid-swing; d is the mean change a step with the leak of the predicted r added back | drift_uv, d_uv, rest_pct, rest_err_pct |

The two instances of the weight and leak benches share every time step, so the numerical error of each edge
cancels in their difference. With the runs one after the other, the leak read 17 % to 37 % low at reltol 1e-5
on a macromodel with the kit's switches, and it agrees within 0.1 % between reltol 1e-5 and 1e-6 as built
(tests/test_integrator_benches.py). The integrator's decks name reltol 1e-5 trtol 1 on their own .options line,
which ngspice obeys over the configuration's ("Ulucap: CI budget", section 4; DR-3).

Each bench's method is tested on macromodels of known answer (tests/cases/integrator): a known weight of each
sign, a known tau (also with the kit's switches at reltol 1e-5 and 1e-6, within 2 %), a settling tail just
inside and just outside the band, and a known drift of each sign.

## 8. Measured against predicted

The benches run in `signoff run signoff/lif_neuron.toml` as int_weight, int_settle, int_leak and int_drift, on
the extracted ota_fc, cap_array and switches. The figures of the default point at tt are listed below; the rest level's are those of the 2-core CI run B of
"Ulucap: CI budget" (commit e7b8bc7), whose prediction reads the switches' charge at reltol 1e-5 trtol 1 (section
7 there); there the other three read within 0.3 % of the figures below.

| Quantity | Predicted | Measured | Difference | Row |
|----------|-----------|----------|------------|-----|
| Weight | 0.09975 | 0.09969 | -0.06 % | int_weight_agreement, within 10 % |
| Leak time constant | 87.3 ms | 87.1 ms | -0.2 % | int_leak_agreement, within 10 % |
| Settling time | 167.7 ns | 129.6 ns | -22.7 % | int_settling_agreement (stretch), missed |
| Rest level | +336 % of the swing | +347 % of the swing | +3.3 % of the distance from VCM | int_rest_agreement, within 10 % |

The measured leak is 12.9 % below the spec's request of 100 ms (tau_req_err_pct). The OTA is sized for the
request in Razavi's form (C_r = C_p = 0, 97.6 ms by the ota_dc bench at tt, row leak_from_gain); C_p and C_r
shorten it on the integrator by 11 %. The design before the slewing rule, with a larger A0, gave 93.9 ms
(-6.1 %). No row of the specification binds the leak against the request; it is a listed miss (section 9).
The leak bench's own two traces give a rest level of +351 % of the swing.

The figures at every corner are listed below.

| Corner | weight_err_pct | settle_ns | d_uv | rest_pct |
|--------|----------------|-----------|------|----------|
| tt | -0.31 | 129.6 | 40.5 | 354 |
| ss_lv | -0.28 | 137.5 | 13.7 | 120 |
| ss_hv | -0.27 | 147.0 | 50.2 | 439 |
| ff_lv | -0.35 | 108.3 | 26.1 | 228 |
| ff_hv | -0.35 | 109.6 | 93.5 | 817 |

The weight holds the specification's 2 % at every corner (row int_weight). The settling time holds 200 ns at
every corner, 147.0 ns at ss_hv the longest (stretch row int_settling, met); the design before the slewing rule
read 147 ns to 211 ns.

## 9. Findings and misses

- Settling, the design before the OTA's slewing rule (tail 8 units, folds 2). MEM first fell by about
  100 mV when S2 closed (C_s pulls X down by 125 mV), then the OTA slewed, and the response overshot by 42 %
  of the step at 75 ns; settling took 181.1 ns at tt and 211.4 ns at ss_hv. The folding sources carried
  2.79 uA against a tail of 4.27 uA, so the output cascode cut off when the pair was fully steered. The
  predictions tried against the measured 181.1 ns at tt are listed below.

  | Model | Predicted | Bench against the prediction |
  |-------|-----------|-------------------|
  | One pole, slewing clipped at twice the folded current (1.29 uA) | 147.9 ns | +22 % |
  | One pole, slewing clipped at M4's current (2.78 uA), the tool's then | 128.2 ns | +41 % |
  | One pole, tanh-limited current of 2.78 uA | 132.6 ns | +37 % |
  | Two poles from the loop's 9.6 MHz and 66 degrees, linear part alone | 123.0 ns | +47 % |

- Settling, the present design. The OTA's slewing rule (the OTA's datasheet, section 4.1) gives a tail of
  6 units on folds of 3 at the same 8.5 uA; the cascodes keep their current on the largest step (f2 rises
  by 0.09 V at most) and the response overshoots by 0.08 mV. Settling takes 108.3 ns to 147.0 ns over the
  corners (section 8). The tool's single-pole prediction with slewing now reads long: 167.7 ns against the
  measured 129.6 ns at tt (the bench 22.7 % short of it). The time constant holds: an ac run of the loop gain
  in p2 on the extracted cells at tt (a voltage injected at the OTA's gate, MEM held at 1.2 V and at 1.75 V
  through 1 Gohm, 2026-12-24, not kept in the tool) read a unity-gain frequency of 7.8 MHz (20.4 ns) and a
  phase margin of 77 degrees, against the predicted 20.8 ns. The closed-loop response of that loop falls
  faster than one pole once the error is a tenth of its start, crosses zero at about 75 ns and overshoots by
  0.08 % of its start, which is also the shape of the 5.8 mV transient. The predictions tried against the
  measured 129.6 ns at tt are listed below.

  | Model | Predicted | Bench against the prediction |
  |-------|-----------|-------------------|
  | One pole, slewing clipped at the tail (2.94 uA), the tool's | 167.7 ns | -22.7 % |
  | Slewing to the linear edge, then the loop's own closed-loop response, 1/(1 + T) from the ac run, inverted numerically | 109.2 ns (MEM at 1.2 V), 110.2 ns (1.75 V) | +18.6 %, +17.6 % |
  | Tanh-limited current to a hand-over at 0.3 to 0.1 of the linear edge, then the loop's response | 105.5 to 124.1 ns | +23 % to +4 % |

  The loop's response starts about 8 ns later in the transient than in the model (the kick takes that long to
  form through the clock edge and S2) and its overshoot decays with about 20 ns against 10 to 16 ns in the
  model. The last model depends on a hand-over point with no derivation behind it, so it was not taken. The
  tool keeps the single-pole prediction, which errs long, and the row int_settling_agreement prints the miss
  as a stretch row (-22.7 %).
- Rest level. The change a step is set by the switches (+29.5 uV of the predicted 39.9 uV) and the OTA's
  offset (+10.4 uV). The switches' charge was first read around an ideal amplifier (1 mS into 1 Gohm), which gave
  -0.044 fC a step and a predicted rest level whose distance from VCM the drift bench read 14.6 % shorter.
  An amplifier much faster than the OTA takes S2's charge at its turn-off otherwise than the OTA does, so the
  amplifier was given the OTA's G_m and A0. That change was made with the bench's figure in view, so the
  -0.9 % agreement of the design before the slewing rule was not held out. The +1.6 % of the present design
  came from the same method, unchanged, on the mended OTA. In one exploratory transient of the switches, opening S2 10 ns before
  S4 cut the change a step from +0.155 mV to +0.009 mV. That needs an early p2 from the clock generator, which the plan does not have yet.
- Leak against the request. The measured leak, 87.1 ms at tt, lies 12.9 % below the requested 100 ms. The
  OTA's sizing aims A0 at the request in Razavi's form, before the integrator's C_p and C_r are known; with
  them the leak is 11 % shorter. No row of the specification binds it (leak_agreement compares with the
  prediction, which holds within 0.2 %); a sizing that aims A0 at the general form is not built.
- The charge-split model of the switches misses the transient in two of three cases (tests/test_switches.py,
  listed misses).

## 10. Runs

Every figure of sections 3 to 8 comes from `make build` (ulucap build and ulucap predict) and `signoff run -v
signoff/lif_neuron.toml` on 2026-12-24, on this machine, at commit 521aa15 (the OTA's slewing rule). The
figures of the design before it, quoted in section 9, come from the same commands at commits 91a8803 and
00c93f2.
