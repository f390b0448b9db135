# Review table

One row for each finding of the project's design review ("Design review of the architecture", findings DR-1 to
DR-13). Each row names the test or run that answers the finding, or the step of the plan that will
("Ulucap: architecture", section 10, Order of work). "Open" means nothing answers it yet.

| finding | what answers it | state |
|---|---|---|
| DR-1 rest level VCM + d/(1 - r) | Step 2 (integrator: the rest level from relations.py, the drift bench) and step 7 (rows rest_level and rest_level_mismatch). The OTA's predicted gain per level (design.json, predicted_gain_db_levels) is the A0 that r will take. | open |
| DR-2 threshold bench stalls under mismatch | Step 3 (comparator and the threshold bench with its per-sample net step and alterparam). | open |
| DR-3 leak at the default reltol | signoff/lif_neuron.toml and signoff/sc_synapse.toml set `[spice] options = "reltol=1e-5"`; every signoff run in CI uses it. The leak method test at reltol 1e-5 and 1e-6 is step 2. | options set; method test open |
| DR-4 C_r and C_p in the leak and weight | Step 2 (relations.py in the general form, tested on the ideal bench with a known C_r). The OTA sizing predicts the leak with Razavi's form (C_r = C_p = 0) and says so in design.json (notes). | open |
| DR-5 couplings between the C_s plates and from X to MEM | Step 2 and step 4 (cap_array shielding; couplings read from extraction). | open |
| DR-6 the open-unit fault opens a unit of C_s | Step 4 (faults open_unit_cap_weight and open_unit_cap_lvs). | open |
| DR-7 no-overlap fault without real overlap | Step 3 (clock generator and the no_overlap fault). | open |
| DR-8 settling band and time step | Step 2 (settle bench and its method test). | open |
| DR-9 spec points at 1 MHz | specs/neuron.toml runs at 1 MHz; the three spec points are step 5. | default point at 1 MHz; points open |
| DR-10 noise per step | Step 7 (noise bench and its method test). | open |
| DR-11 supply bench at VIN = VCM + 0.5 V | Step 3 (supply bench). The OTA with its bias is sized to 8.5 uA of the neuron's 15 uA (design.json, currents) within the spec's budget.ota_current of 9 uA; ota_dc reads 8.04 to 8.38 uA from VDD with IBIAS over the five corners on the extracted OTA (signoff run in CI, 2026-12-24). | open |
| DR-12 weight bench from mid-swing | Step 2 (weight bench). The OTA's gain is measured over the whole swing, VCM to VTH plus one step (ota_dc, 12 levels). | open |
| DR-13 CI time | doc/ci-budget.md gives each stage's minutes in two CI runs of 2026-12-24 at commit 1d750f4: 4.6 minutes on 8 cores and 7.2 minutes on 2 cores, against the 60 minutes of the budget. Resistance extraction ("rc") is not used yet: ota_fc is extracted with "c", the default. | measured for this stage of the work |
