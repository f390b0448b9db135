# CI budget

## 1. Runs

Two runs of `.ci/run` on a clean clone of commit c3dea82 with an empty HOME and `CI=true` were timed on
2026-12-24 on this machine (8 cores), with nothing else running. The first ran on every core. The second ran
under `taskset -c 0,1`, so that `nproc`, and with it JOBS, read 2. The stage times come from the time stamps
that `.ci/run` and `make test` print. Both runs exited 0, with 452 tests passed and 3 listed misses
(xfailed), and both `signoff run` commands ended SIGNOFF OPEN with every failure on signoff/pending.

## 2. Stages

The minutes of each stage are given below.

| Stage | 8 cores (min) | 2 cores (min) | What runs |
|-------|---------------|---------------|-----------|
| Debian packages, tools, venv and install | 0.4 | 0.4 | apt only where make, patch or coreutils are missing; `pip install -e ".[test]"` |
| gm/ID tables, 3 processes | 1.1 | 2.1 | `ulucap tables`: 24 ngspice runs (2 devices, 3 processes, 4 widths), JOBS at once |
| Size, build and predict the default point | 0.75 | 0.9 | `ulucap build` (9 ota_dc runs, the three cells in Magic), `ulucap predict` (`signoff extract`, node_caps, ota_offset, two drift runs), the centroid check |
| pytest | 2.45 | 4.95 | 452 tests on JOBS xdist workers; the full table sweep that the sizing tests share, and the cells drawn in Magic, take most of it |
| signoff lif_neuron and sc_synapse | 0.9 | 1.4 | drc, lvs and pex of three cells, ota_dc and the integrator's benches at their corners, the fault no_guard_ring; the lock and the open rows of the filter |
| Total | 5.6 | 9.8 | 337 s and 586 s from the start of `.ci/run` to its end |

The architecture's budget ("Ulucap: architecture", section 8) is 60 minutes on 2 cores, and the aim of the
first review was a pytest stage under 3 minutes on 8 cores and a CI run under 20 minutes on 2 cores. Both
hold. Nothing in CI stops at a time limit: every ngspice run is bounded by its own step and level counts.

## 3. What made the pytest stage shorter

The pytest stage took 6.5 minutes on 8 cores for 174 tests before these changes, with the tests run one after
another. The changes listed below brought it to 2.5 minutes for those tests (CI run at commit 1d750f4), before
the integrator's tests were added. No test was dropped and no bound was loosened.

| Change | Effect |
|--------|--------|
| pytest-xdist with JOBS workers | independent tests run at once |
| One full table sweep a session, shared by the workers through a file lock | one sweep of about a minute instead of one per worker |
| One sized default point a session (fixture sized_default) | the default point is sized once |
| Refusals decided on the floor, the budget or the tables before any ngspice run | the floor and budget refusals read no tables; the reach refusals run no ngspice |
| Scalar look-ups of the tables interpolated without scipy's interpolator | about 30 us a look-up instead of about 0.3 ms; the sizing of the default point from 2 minutes to 25 seconds, with the same design.json within 1e-9 |
