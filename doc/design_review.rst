Design review: cases from the second review
=============================================

The second review of the plan ("Ulucap: architecture") and of the specification found three cases by reading;
nothing was simulated in that review. Each case below is stated in the project's own words, with what was run
here and where it stands. This file is the one the review asked for; the project's review table of the first
review's findings is doc/review.md.

Case 1. The requested leak was neither a sizing target nor checked
------------------------------------------------------------------

- The leak time constant is tau = (A0 + 1)(C_f/C_s) T_ck (Razavi, "A Circuit for All Seasons", section "Imperfections"). The plan sized A0 only
  against the 60 dB floor at the worst corner, so nothing tied tau to the spec's request.
- Run here: the tables' prediction of A0 at tt over the 225 candidate OTAs of the default spec (ulucap/sizing/ota.py
  on the tables of `ulucap tables`, 2026-12-24). Their leak ranges from 38 ms to 959 ms at w = 0.1 and 1 MHz, and
  each of them holds the 60 dB floor at tt. Without a target the leak lands anywhere in that range. The case held.
- Fix: the spec carries the request (integrator.tau_leak). `ulucap size` takes A0 at tt as the harmonic mean of
  the gain over the membrane swing, ranks the candidates by the tables, simulates the nearest on the schematic
  (ota_dc at tt), and picks the one whose tau is nearest the request. It refuses a request that needs A0 below
  the 60 dB floor, and one that every candidate misses by more than 10 %, naming the binding constraint.
  tests/test_sizing.py holds both refusals and the default point. The default point (100 ms) sizes to
  A0 = 10227 at tt on the schematic, a leak of 102.3 ms, +2.3 % (`ulucap build specs/neuron.toml`, CI run of
  2026-12-24).
- Kept as a row of the project's own configuration: leak_from_gain in signoff/lif_neuron.toml judges the leak
  that the extracted OTA's gain gives, (A0 + 1)(C_f/C_s)T_ck with A0 the harmonic mean over the swing (ota_dc
  prints tau_req_err_pct), within 10 % of the request at tt. It reads +2.28 % (`signoff run`, 2026-12-24).
- Still open: the integrator's measured tau against the request. The leak bench is not built yet (integrator, plan step 2);
  the rule stands in the reason of the row lif_neuron:spec:leak_agreement on signoff/pending.

Case 2. Inhibitory input drives the membrane below its range, where it sticks
-----------------------------------------------------------------------------

- The plan allows VIN - VCM = -0.5 V, but MEM's range starts at VCM. Full inhibitory steps push MEM to the OTA's
  lower limit; further steps charge X instead, and weak excitation then waits for X to recover. No bench goes
  there, and a model that integrates or clamps simply would disagree with the cell.
- Not simulated here: the integrator is not built yet.
- Rule for the part that is not built: the integrator gets a lower MEM limit and a clamp that keeps X at VCM
  there; the Verilog-A model keeps the same limit; the model bench's input sequence holds 50 full inhibitory
  steps, then weak excitation. The rule stands in the reason of the row lif_neuron:spec:model_agreement on
  signoff/pending.
- The OTA's gain is measured from VCM up (ota_dc), as the plan has it; the lower limit will extend that range.

Case 3. The aggressor bench is locked to the clock and has no length
--------------------------------------------------------------------

- The aggressor runs at exactly ten times the clock, so every sampling instant meets the same phase of it, and
  the bench states no count of clocks. A per-step disturbance adds up over the run, so a short run at a lucky
  phase passes a neuron that a real one would fail.
- Not simulated here: the neuron and its aggressor bench are not built yet.
- Rule for the part that is not built: the aggressor bench runs at several fixed phases across the aggressor's
  100 ns period, with edges at the openings of S3 and S2 among them, for at least 100 clocks each, and prints
  the worst peak. The rule stands in the reason of the row ulucap:stretch:aggressor on signoff/pending.
