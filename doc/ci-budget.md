# CI budget

Each stage's time in one run of `.ci/run` on a clean clone with an empty HOME, on this machine (8 cores), on
2026-12-24, at the commit "ota_dc prints the leak that the gain gives". The stage times come from the time
stamps that `.ci/run` and `make test` print. The architecture's budget ("Ulucap: architecture", section 8) is
for 2 cores and 60 minutes in all; a 2-core run was not made.

| stage | minutes | what runs |
|---|---|---|
| Debian packages, tools, venv and install | 0.4 | apt only where make, patch or coreutils are missing; pip install -e ".[test]" |
| gm/ID tables, 3 processes | 1.3 | `ulucap tables`: 24 ngspice runs (2 devices, 3 processes, 4 widths), 8 at once |
| size and build the default point | 1.7 | `ulucap build`: the tables' ranking, 9 ota_dc runs on candidate schematics (3 at once), netlists, benches, Magic |
| pytest | 6.5 | 174 tests; their own sweep of the full tables (6 at once) and the sizing tests' ngspice runs take most of it |
| signoff lif_neuron | 0.2 | drc, lvs and pex of ota_fc, ota_dc at 5 corners on the extracted OTA, the fault no_guard_ring |
| signoff sc_synapse | 0.0 | the lock and the open rows; nothing of the filter is built |
| total | 10.2 | 611 s from the start of `.ci/run` to its end |

The table sweep took 136 s with 2 runs at once on this machine (`ulucap tables --jobs 2`, 2026-12-24). On a
2-core machine the pytest stage would take about twice as long, since its sweep and its sizing runs are
parallel. Nothing in CI stops at a time limit: every ngspice run is bounded by its own step and level counts.
