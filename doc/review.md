# Review table

One row for each finding of the project's design review ("Design review of the architecture", findings DR-1 to
DR-13), and for each finding of its second review (DR-14 to DR-30) as it is taken up. Each row names the test or
run that answers the finding, or the step of the plan that will ("Ulucap: architecture", section 10, Order of
work). "Open" means nothing answers it yet.

| finding | what answers it | state |
|---|---|---|
| DR-1 rest level VCM + d/(1 - r) | relations.py derives d and M_rest (tests/test_relations.py, within 0.1 % of ngspice on the ideal-OTA integrator). `ulucap predict` predicts them from the OTA's offset and the switches' charge, and the drift bench (int_drift) measures them on the extracted integrator at every corner ("Ulucap: switched-capacitor integrator", sections 6 and 8): predicted +348 %, measured +354 % of the swing at tt (int_rest_agreement, +1.6 %), 120 % to 817 % over the corners. The rest level lies above VTH, so the neuron fires with no input; the stretch row int_rest_level prints it. On the neuron's schematic the drift bench reads +574 % to +2784 % over the corners and the threshold bench +1452 % +- 27700 % (3 sigma) over 40 samples ("Ulucap: leaky integrate-and-fire neuron", section 11). Offset storage and an early p2 are not built. | measured; rest level outside the swing |
| DR-2 threshold bench stalls under mismatch | The threshold bench (ulucap/templates/benches/threshold.sp.j2) measures each sample's net step and weight at VIN = VCM in run A, then starts pass 1 by an initial condition just below a window of 5 sigma around VTH, crosses it in 5 mV steps, and starts pass 2 just below pass 1's last read before the firing decision, with net steps of 0.35 mV set by alterparam. Its method is tested on macromodels with a planted offset of each sign and a negative net step (tests/test_threshold_bench.py). In the 2-core CI run B of the CI budget (section 1) all 40 samples fired and vfire read a sigma of 3.04 mV. | answered on the schematic |
| DR-3 leak at the default reltol | Each bench names its own tolerance (CI budget, section 4). The leak bench keeps reltol 1e-5, runs its two start levels as two instances in one transient, and its method test with the kit's switches agrees within 0.1 % at ten times tighter tolerance, on the integrator and in the neuron's form (tests/test_integrator_benches.py); run one after the other they read 17 % to 37 % low at 1e-5. | answered |
| DR-4 C_r and C_p in the leak and weight | relations.py derives the weight and the leak in their general form with sympy; tests/test_relations.py holds them within 0.002 % of ngspice with C_r = 10 fF and with a C_p, and Razavi's form fails there by 9.1 %. `ulucap predict` reads C_r (14.8 fF) and C_p (87.7 fF) from the extracted cells (node_caps). | answered |
| DR-5 couplings between the C_s plates and from X to MEM | cap_array puts a grounded track between A and B and between X and MEM; the coupling reader gives A to B 5.88 fF and X to MEM 62.1 fF on the extracted array, one of them checked against the technology file's capacitances (tests/test_couplings.py); node_caps carries them into C_s and C_f of the predictions. | answered |
| DR-6 the open-unit fault opens a unit of C_s | Step 4 (faults open_unit_cap_weight and open_unit_cap_lvs). | open |
| DR-7 no-overlap fault without real overlap | clkgen makes its phases non-overlapping by delaying each rising edge alone, and its drivers fall slowly, so without the delay the phases overlap. The clock bench reads a gap of 7.29 ns (ff_hv) to 19.22 ns (ss_lv) on the neuron's schematic; the sizing predicts an overlap of 4.4 to 9.1 ns without the delay, and tests/test_clkgen.py simulates 4.4 to 9.7 ns on the patched cell at the five corners. On the patched copy the clock bench reads an overlap of 4.68 ns (ff_hv) to 10.21 ns (ss_lv), and the fault no_overlap (tests/faults/no_overlap.patch) fails weight/schematic at every corner in `signoff run` at commit b74adca ("Ulucap: leaky integrate-and-fire neuron", section 7). | answered on the schematic |
| DR-8 settling band and time step | The settle bench takes its band as 0.1 % of the step around MEM at the end of p2, with a time step of 1 ns at most; its method test has a tail just inside and just outside the band (tests/test_integrator_benches.py). | answered; the settling prediction misses at tt (the bench 22.7 % short of it) |
| DR-9 spec points at 1 MHz | specs/neuron.toml runs at 1 MHz; the three spec points are step 5. | default point at 1 MHz; points open |
| DR-10 noise per step | Step 7 (noise bench and its method test). | open |
| DR-11 supply bench at VIN = VCM + 0.5 V | The supply bench (ulucap/templates/benches/supply.sp.j2) holds VIN at VCM + 0.5 V and averages I(VDD) + I(VDDD), IBIAS drawn from VDD, over 50 periods after the first, at reltol 1e-3 (CI budget, section 4), and prints 1000 where the neuron did not fire; its method is tested on macromodels of known currents (tests/test_integrator_benches.py). On the neuron's schematic it reads 11.01 uA (ff_lv) to 11.82 uA (ss_hv) with two spikes at every corner; the sizing's budget gives 11.79 uA by part. | answered on the schematic |
| DR-12 weight bench from mid-swing | The weight bench presets MEM to mid-swing and runs VCM + a and VCM - a from there, each inside the swing; int_weight reads -0.27 % to -0.35 % over the corners on the extracted integrator. | answered |
| DR-13 CI time | doc/ci-budget.md gives each stage's minutes in two CI runs of 2026-12-24 at commit c3dea82: 5.6 minutes on 8 cores and 9.8 minutes on 2 cores, against the 60 minutes of the budget. Resistance extraction ("rc") is not used yet: every cell is extracted with "c", the default. | measured for this stage of the work |
| DR-14 one tolerance for every bench | Each bench names its reltol and trtol on its own `.options` line, which ngspice obeys over the configuration's (tests/test_spice_options.py); the configuration sets the loosest, reltol 1e-3 trtol 7. Weight, supply, clock and the threshold bench's passes are looser than before, each checked at its worst corner against a run ten times tighter; the benches on the neuron start from an initial condition in place of preset steps. The sign-off's runs fell from about 186 core-minutes in the benches and 50 in the faults (commit cd38ef8) to 67.2 core-minutes in all (run B), and `.ci/run` takes 43.6 minutes on 2 cores (CI budget, sections 1 to 6). Benches over 16 core-seconds a corner are named there with their cost and reason. | answered; the benches that keep the tight tolerance stay over the cap |
| DR-20 leak bench within 15 core-minutes | The leak bench on the neuron keeps 200 cycles and its two instances in one transient, starts from an initial condition at its two levels, and runs at reltol 1e-5 with the default trtol (its kit-switch test within 0.1 % at ten times tighter; tau within 1.0 % of trtol 1 on the neuron). It took 12.6 core-minutes at tt in run B and 14.3 on KLU in run H (22.2 in run I, over its line), and signoff judges leak_agreement on the schematic: tau 205.5 ms against the predicted 87.3 ms (+135 %), pending with that figure. signoff starts it after the threshold samples, in the order of the specification's rows. | measured; the row misses |
| DR-23 tables swept twice in CI | pytest takes the tables of `make tables` by path (ULUCAP_TABLES, set by the Makefile) and refuses them unless their index is that of a full sweep by the same code, with every file present (tests/test_swept_tables.py: the reduced table, no index, another grid, a missing file). pytest took 4.3 minutes on 2 cores in run A. | answered |
| DR-24 tolerance test where a margin is small | The tolerance checks ran at each row's worst corner, with the bound of a tenth of the margin or 1 % of the limit, and for threshold_sigma five samples at tt each within 0.2 mV (CI budget, section 4). psrr, settle, drift, lower_limit and run A of the threshold bench keep reltol 1e-5 trtol 1, because their rows miss or, for lower_limit_mem, the margin of 25.5 mV is under a tenth of 0.7 V. | answered |
| DR-25 and DR-26 settling near VTH and on inhibitory steps | The settle benches step once, excitatory, from mid-swing. The neuron's datasheet, the README and signoff/pending say so, and that steps ending near VTH and inhibitory steps settle past 200 ns. | open |
| DR-27 RST leaves the decision latch set | RST clears the decision latch in every phase (tests/test_comparator.py). The powerup bench releases RST while CLK is high from both latch states at five corners; the fault stale_decision restores the uncleared latch and must fail it. | answered on the schematic |
