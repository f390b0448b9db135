# CI budget

## 1. Runs

CI must end within 45 minutes on a machine of 2 cores, which leaves room for the extracted neuron ("Ulucap:
architecture", section 8). The runs that this page cites are listed below. Each is `.ci/run` on a clean clone
with an empty HOME and `CI=true`, with the locked files copied read-only beside the clone, on 2026-12-25 on this
machine (AMD EPYC, 8 cores). The 2-core runs were held to cores 0 and 1 by `taskset -c 0,1`, so `nproc` and JOBS
gave 2.

| Run | Commit | Cores | Minutes | Result |
|-----|--------|-------|---------|--------|
| A | e3ae93f | 2 | 46.6 | exit 0; both `signoff run` SIGNOFF OPEN, every failure on signoff/pending |
| B | e7b8bc7 | 2 | 43.6 | exit 0; both `signoff run` SIGNOFF OPEN, every failure on signoff/pending; pytest 912 passed, 7 listed misses |
| C | e7b8bc7 | 8 | 19.5 | exit 0; both `signoff run` SIGNOFF OPEN, every failure on signoff/pending; pytest 912 passed, 7 listed misses |
| D | 9d2c7ab | 2 | 79.8 | exit 0; both `signoff run` SIGNOFF OPEN, every failure on signoff/pending, four faults caught; pytest 937 passed, 7 listed misses; beside run E |
| E | 8843a59 | 2 | 76.4 | exit 0; both `signoff run` SIGNOFF OPEN, every failure on signoff/pending; pytest 912 passed, 7 listed misses; beside run D |
| F | f80c4c3 | 2 | 64.5 | exit 0; both `signoff run` SIGNOFF OPEN, every failure on signoff/pending, four faults caught; pytest 937 passed, 7 listed misses |
| G | 3eec324 | 2 | 76.7 | exit 0; as run F, with the same figures; the sign-off's runs took 7152.1 core-seconds against run F's 6237.5 |
| H | b03592c | 2 | 75.4 | exit 0; both `signoff run` SIGNOFF OPEN, every failure on signoff/pending, four faults caught; pytest 950 passed, 7 listed misses; beside run I |
| I | b03592c | 6 | 43.8 | exit 0; as run H, with the same figures; on cores 2 to 7, beside run H |
| J | 554394a | 2 | 61.9 | exit 0; as run H, with the same figures; pytest 950 passed, 7 listed misses; beside run K for its first 27 minutes |
| K | 554394a | 6 | 27.4 | exit 0; as run H, with the same figures; on cores 2 to 7 |

Run A had the leak bench at trtol 1 (21.6 core-minutes). Run B differs from it only in the leak bench's trtol
(section 4) and in the reasons of signoff/pending. At commit 135fc18, whose design cd38ef8 carries, the same CI took 55.3 minutes on 8 cores, and
the run folders of its sign-off added up to about 186 core-minutes in the benches and 50 in the faults.

Runs D, E and F were made later on 2026-12-25, when the machine ran the same decks about 1.5 times as slowly as
in runs A to C. Each bench's core-seconds in run F are 1.36 to 1.69 times run B's (section 6), and this holds for
the benches on the extracted integrator, which nothing since run B has changed (ota_dc 1.45, int_weight 1.64,
int_leak 1.57). Runs D and E ran at the same time on cores 0 and 1 and on cores 2 and 3. Run D was on the commit
that adds the powerup bench and the fault stale_decision, and run E was on the commit before it, whose code is run
B's. Run F ran alone, on the same code as run D with documents changed. Run G ran alone on commit 3eec324, whose decks are run F's; its runs took 15 % longer than run F's on the same decks. The powerup bench and its fault cost 32.8
core-seconds in run F, 0.5 % of the sign-off's runs. Run D read every figure of the sign-off as run F did.

Runs H and I are on the commit that runs the leak deck on KLU with a time-out of 60 minutes (section 5), after the
project's CI run at commit 436ff3f gave no leak figure inside the 25 minutes it had then. They ran at the same time,
so the machine's 8 cores were busy while run I ran. Each read every figure of run G, but for leak_agreement,
+135.40 % against +135.48 %. The sign-off's runs took 6665.9 core-seconds in run H and 8678.2 in run I. Runs J
and K repeat them on the next commit, which changes documents only; their runs took 5665.3 and 5460.5
core-seconds, and the leak run 742 s and 828 s.

## 2. Stages

The minutes of each stage are given below, from the time stamps that `.ci/run` and `make test` print.

| Stage | Run B, 2 cores | Run C, 8 cores | Run H, 2 cores | What runs |
|-------|----------------|----------------|----------------|-----------|
| Debian packages, tools, venv and install | 0.4 | 0.3 | 0.7 | apt only where make, patch or coreutils are missing; `pip install -e ".[test]"` |
| gm/ID tables and Pelgrom Monte Carlo | 1.8 | 1.0 | 3.6 | `ulucap tables`: 4 mismatch runs, then 24 sweeps, JOBS at once |
| Size, build and predict the default point | 1.2 | 0.9 | 2.6 | `ulucap build`, `ulucap predict`, the centroid check |
| pytest | 5.0 | 1.6 | 10.2 | 912 tests on JOBS xdist workers (950 in run H) |
| signoff lif_neuron and sc_synapse, costs table, open list | 35.4 | 15.7 | 58.3 | lock, drc, lvs and pex 8 s; the benches (spec) 34.7 minutes on 2 cores and 15.2 on 8, 97 runs and 66.4 core-minutes in run B (section 6); the faults 40 s and 29 s, no_overlap and quarter_tail each one row at five corners (0.8 core-minutes), and no_guard_ring |
| Total | 43.6 | 19.5 | 75.4 | from the start of `.ci/run` to its end |

pytest takes the gm/ID tables that `make tables` swept in the same run, passed by path in ULUCAP_TABLES and
checked against their index (DR-23), where it used to sweep its own. In run A it took 4.3 minutes on 2 cores for
912 tests.

## 3. Cost of extraction

The plan's budget is set on the extracted neuron: each bench at one corner, and each threshold sample, within 30
core-seconds. The integrator's weight bench (int_weight) was run at tt on the extracted cells and on their
schematics, five times each in turn after one warm-up run of each, every run a whole ngspice process with the
kit's load. The extracted cells took a median of 6.35 s of one core and the schematics 3.45 s; the ratio of the
pairs is 1.85 (1.62 to 1.93). The benches on the neuron's schematic must therefore fit 30 / 1.85 = 16
core-seconds a corner or a sample.

## 4. Tolerance per bench

signoff writes the configuration's [spice] options on an `.option` line near the top of each run's deck. Every
bench names its own reltol and trtol on an `.options` line that comes later, and ngspice obeys the later line for
each parameter that it names; a parameter that the later line leaves out keeps the earlier value. This was shown
on the int_weight deck at tt: signoff's reltol 1e-3 with the deck's reltol 1e-5 trtol 1 gave 11,787 time points
and the same weight as reltol 1e-5 trtol 1 alone, and signoff's reltol 1e-5 trtol 1 with the deck's reltol 1e-3
gave 4,843 points against 4,058 for reltol 1e-3 alone. tests/test_spice_options.py holds both facts, and that
an `option` command in .control holds for the next run only when it follows `reset`. The configuration sets
`reltol=1e-3 trtol=7`, the loosest tolerance of any bench.

Each bench's tolerance is listed below. A loosened bench was run at its worst corner at its own tolerance and at
ten times tighter (reltol and trtol); its figure had to move by less than a tenth of the row's margin or 1 % of
its limit, whichever is larger. A bench whose row misses, or whose margin is under a tenth of its limit, keeps
the tolerance of commit cd38ef8 (reltol 1e-5, trtol 1).

| Bench | Row that sets it | reltol, trtol | Check |
|-------|------------------|---------------|-------|
| weight | weight, ff_lv | 1e-3, 7 | -0.164 % against -0.040 % at 1e-4, 0.7: moves 0.124 %, bound 0.198 % |
| supply | supply_current, ss_hv | 1e-3, 7 | 12.146 uA against 11.987 uA at 1e-4, 0.7: moves 0.159 uA, bound 0.301 uA |
| clock | clock_gap and clock_lead, ff_hv | 1e-4, 7, step 5 ns | gap 7.285 against 7.284 ns, lead 4.086 against 4.076 ns at 1e-5, 0.7 and a step of 0.1 ns: bounds 0.228 and 0.208 ns |
| powerup | powerup, every corner | 1e-3, 7 | 0 spikes at every corner, as at 1e-4, 1; with the fault stale_decision's netlist 1 spike at every corner at both tolerances (helper runs of 2026-12-25 on the schematic) |
| threshold, passes 1 and 2 | threshold_sigma, tt | 1e-4, 3 | five samples' vfire move 0.05, 0.05, 0.03, 0.00 and 0.01 mV at 1e-5, 0.3: bound 0.2 mV |
| threshold, run A | rest_level_mismatch misses | 1e-5, 1 | kept |
| leak | leak_agreement, tt | 1e-5, 7, KLU | tau 205.6 ms against 203.5 ms at trtol 1 (1.0 %); the kit's gates in the method test 96,576 against 96,507 us at 1e-6, 0.7 (0.07 %, bound 2 %); KLU 205,538 us against Sparse 1.3's 205,612 us (-0.04 %) |
| settle | settling_agreement misses | 1e-5, 1 | kept |
| drift | rest_level misses | 1e-5, 1 | kept |
| psrr | psrr misses | 1e-5, 1 | kept |
| lower_limit | lower_limit_mem: margin 25.5 mV, under a tenth of 0.7 V | 1e-5, 1 | kept |
| ota_dc, int_weight, int_settle, int_leak, int_drift | their rows' first sign-off | 1e-5, 1 | kept; together about 2 core-minutes |

The passes' tolerance of the threshold bench was the loosest of four tried. At reltol 3e-4 trtol 7 one of the five
samples moved 0.27 mV, and at reltol 1e-3 trtol 1 two moved 0.22 and 0.34 mV. vfire is read in fine steps of
0.35 mV, so a sample whose threshold lies within tens of microvolts of a read can move by a whole step; the test
passed at the chosen tolerance, with no margin beyond the five samples. The leak bench takes DR-3's reltol 1e-5
and the default trtol. Its row was not measured at commit cd38ef8, so the rule for a missed row did not set it;
its tolerance is the one shown with the kit's switches, as DR-3 and DR-20 ask. At reltol 1e-3 the drift bench
read d at tt as -87 uV a step against +195 uV, and at reltol 1e-4 as +220 uV, which is why a missed row keeps its
tolerance.

## 5. Short forms

Each bench keeps the definition of "Ulucap: architecture", section 2. The benches on the neuron start from an
initial condition (`.ic` on MEM and X, RST held low) in place of preset steps, with one warm-up period before the
first read. The changes are listed below.

| Bench | Form | Core-seconds a corner, schematic (run B) | Over 16 s because |
|-------|------|------------------------------------------|-------------------|
| weight | two instances from mid-swing, one warm-up period, then N = 2 steps at VCM + 0.5 V and VCM - 0.5 V | 2.9 to 3.8 | |
| settle | one instance from mid-swing, one warm-up period at VIN = VCM, then the largest step; time step 1 ns | 6.1 to 7.2 | |
| supply | one instance from VCM, 50 cycles at VCM + 0.5 V | 17.0 to 20.4 | the 50 cycles of its definition (DR-11) at 0.4 s a period |
| drift | one instance from mid-swing, one warm-up period, 50 steps | 128.9 to 148.1 | 50 steps of its definition at reltol 1e-5 trtol 1 |
| leak (tt only) | two instances from a quarter and three quarters of the swing, one warm-up period, 200 cycles | 758.5 | its own line of at most 15 core-minutes (DR-20): 12.6 minutes |
| psrr | three transients of 12 periods, the kick in period 1, one ripple period read from period 2 | 90.0 to 99.5 | a read of 10 periods, three times, at reltol 1e-5 trtol 1 |
| threshold, a sample | run A of 3 periods at reltol 1e-5 trtol 1; passes started at their windows by an initial condition | 15.5 to 30.7 (mean 22.7) | run A takes about 10 s at the tight tolerance, and pass 2 up to 19 fine steps |
| powerup | two transients of 1.7 periods from .ic, the decision latch high and low | 2.5 to 3.2 (run F) | |
| clock | 2 + 4 + 1 periods at a time step of 5 ns | 6.9 to 8.3 | |
| lower_limit | reset, 50 inhibitory steps, 10 weak steps | 157.2 to 175.6 | 61 periods of its definition at reltol 1e-5 trtol 1 |
| int_leak (extracted, tt only) | unchanged | 40.0 | 200 cycles of two integrators at reltol 1e-5 trtol 1, over 30 s on the extracted cells |
| ota_dc, int_weight, int_settle, int_drift (extracted) | unchanged | 0.8 to 7.3 | |

A bench that keeps the tight tolerance costs about 2.7 s of one core a clock period of the neuron, against 0.9 s
at reltol 1e-4 and 0.45 s at reltol 1e-3. Two instances of the neuron in one transient cost 2.8 times one, and
three cost 6 times one, so the psrr bench runs its three traces one after the other: three instances in one
transient cost 246 to 275 core-seconds a corner against 88 to 102.

signoff starts the runs in the order of the specification's rows, not of the configuration's benches, so the leak
bench starts after the 40 threshold samples. The leak bench has a line of its own, at most 15 core-minutes at
tt: it took 12.6 minutes (run B) at reltol 1e-5 trtol 7 on Sparse 1.3, and 21.6 minutes at trtol 1 (run A). On the
slower machine of runs D to G it took 18.1 to 22.0 minutes on Sparse 1.3, and on KLU 14.3 minutes in run H and 22.2
minutes in run I, which ran beside it.

The leak deck on the neuron (2,661 equations) runs on KLU, which takes three quarters of Sparse 1.3's time on it.
Over 21 periods at tt the deck took 205 s on KLU and 274 s on Sparse 1.3, each alone on a core, and the whole deck
read the same tau within 0.04 % (section 4). On the macromodels of the method tests KLU is over 30 times slower,
so those tests and the integrator's deck keep Sparse 1.3. The leak run's time-out is 60 minutes, twice the longest
run seen, because the project's CI run at commit 436ff3f gave no leak figure inside the 25 minutes it had then.

## 6. Core-seconds of the sign-off's runs

The table below is what `ulucap costs build/signoff/lif_neuron-neuron` printed after the sign-off of run B, from
the elapsed time that each deck prints at its end (ngspice's `rusage totalcputime`, the kit's load included).
Each run has one thread and one core, so its elapsed time is its core-seconds. A fault reruns one row at five
corners on a patched copy.

| Bench or fault     | Runs | Least (s) | Greatest (s) |  Sum (s) | Greatest at  |
| ------------------ | ---: | --------: | -----------: | -------: | ------------ |
| threshold          |   40 |    15.464 |       30.689 |  906.025 | tt_sample_7  |
| lower_limit        |    5 |   157.165 |      175.559 |  846.443 | ff_hv        |
| leak               |    1 |   758.486 |      758.486 |  758.486 | tt           |
| drift              |    5 |   128.876 |      148.064 |  694.261 | ff_hv        |
| psrr               |    5 |    89.984 |       99.528 |  478.318 | ff_lv        |
| supply             |    5 |    16.973 |       20.392 |   93.865 | ss_hv        |
| int_leak           |    1 |    39.988 |       39.988 |   39.988 | tt           |
| clock              |    5 |     6.851 |        8.297 |   38.233 | ff_hv        |
| settle             |    5 |     6.099 |        7.197 |   32.931 | ss_hv        |
| fault quarter_tail |    5 |     6.214 |        6.959 |   32.680 | settle/ff_hv |
| int_weight         |    5 |     5.712 |        7.256 |   32.389 | ff_hv        |
| int_drift          |    5 |     5.242 |        6.285 |   29.209 | ss_hv        |
| weight             |    5 |     2.928 |        3.846 |   16.934 | ff_hv        |
| fault no_overlap   |    5 |     2.698 |        3.387 |   15.269 | weight/tt    |
| int_settle         |    5 |     2.709 |        3.321 |   14.933 | tt           |
| ota_dc             |    5 |     0.816 |        1.000 |    4.660 | ff_hv        |
| Total              |  107 |     0.816 |      758.486 | 4034.624 |              |

The 107 runs took 4034.624 core-seconds (67.24 core-minutes).
Faults with no ngspice run, not counted: no_guard_ring.

The sums of runs F and H (`ulucap costs` after each sign-off) are compared below with run B's. The 117 runs of run F
took 6237.5 core-seconds (103.96 core-minutes), and those of run H 6665.9 (111.10 core-minutes). Of the decks, only
the leak deck differs between them: it runs on KLU in run H.

| Bench or fault | Run B (s) | Run F (s) | F over B | Run H (s) | H over B |
|----------------|-----------|-----------|----------|-----------|----------|
| threshold | 906.0 | 1307.7 | 1.44 | 1778.9 | 1.96 |
| leak | 758.5 | 1281.4 | 1.69 | 858.2 | 1.13 |
| lower_limit | 846.4 | 1275.9 | 1.51 | 1309.1 | 1.55 |
| drift | 694.3 | 1110.3 | 1.60 | 1021.6 | 1.47 |
| psrr | 478.3 | 677.1 | 1.42 | 991.8 | 2.07 |
| supply | 93.9 | 140.0 | 1.49 | 223.8 | 2.38 |
| fault quarter_tail | 32.7 | 65.1 | 1.99 | 60.3 | 1.84 |
| int_leak | 40.0 | 62.8 | 1.57 | 57.9 | 1.45 |
| clock | 38.2 | 57.8 | 1.51 | 53.6 | 1.40 |
| int_weight | 32.4 | 53.0 | 1.64 | 40.5 | 1.25 |
| settle | 32.9 | 49.9 | 1.51 | 87.5 | 2.66 |
| int_drift | 29.2 | 39.8 | 1.36 | 40.1 | 1.37 |
| fault no_overlap | 15.3 | 29.9 | 1.96 | 29.1 | 1.90 |
| weight | 16.9 | 25.7 | 1.52 | 56.8 | 3.36 |
| int_settle | 14.9 | 21.7 | 1.46 | 21.3 | 1.43 |
| fault stale_decision |  | 19.2 | new | 13.3 | new |
| powerup |  | 13.7 | new | 12.2 | new |
| ota_dc | 4.7 | 6.8 | 1.45 | 9.8 | 2.09 |
| Total | 4034.6 | 6237.5 | 1.55 | 6665.9 | 1.65 |

In run H, which ran beside run I for its first 44 minutes, the other benches took 1.25 to 3.36 times their core-seconds
of run B, and the leak deck on KLU 1.13 times.

The runs of run B, each bench at each corner and sample, are listed below (`ulucap costs --runs`).

| Run folder                                | Core-seconds |
| ----------------------------------------- | -----------: |
| spec/threshold/tt_sample_7                |       30.689 |
| spec/threshold/tt_sample_3                |       29.196 |
| spec/threshold/tt_sample_32               |       28.421 |
| spec/threshold/tt_sample_24               |       28.320 |
| spec/threshold/tt_sample_31               |       28.033 |
| spec/threshold/tt_sample_37               |       27.537 |
| spec/threshold/tt_sample_33               |       27.448 |
| spec/threshold/tt_sample_1                |       26.481 |
| spec/threshold/tt_sample_12               |       26.456 |
| spec/threshold/tt_sample_22               |       26.445 |
| spec/threshold/tt_sample_29               |       25.490 |
| spec/threshold/tt_sample_17               |       25.222 |
| spec/threshold/tt_sample_30               |       25.112 |
| spec/threshold/tt_sample_40               |       25.076 |
| spec/threshold/tt_sample_19               |       24.888 |
| spec/threshold/tt_sample_23               |       24.863 |
| spec/threshold/tt_sample_8                |       24.217 |
| spec/threshold/tt_sample_9                |       24.110 |
| spec/threshold/tt_sample_2                |       23.976 |
| spec/threshold/tt_sample_36               |       22.049 |
| spec/threshold/tt_sample_14               |       21.690 |
| spec/threshold/tt_sample_38               |       21.465 |
| spec/threshold/tt_sample_4                |       21.063 |
| spec/threshold/tt_sample_34               |       20.935 |
| spec/threshold/tt_sample_39               |       20.604 |
| spec/threshold/tt_sample_16               |       20.476 |
| spec/threshold/tt_sample_20               |       20.425 |
| spec/threshold/tt_sample_21               |       20.151 |
| spec/threshold/tt_sample_6                |       19.922 |
| spec/threshold/tt_sample_27               |       19.625 |
| spec/threshold/tt_sample_25               |       19.529 |
| spec/threshold/tt_sample_35               |       19.453 |
| spec/threshold/tt_sample_13               |       18.525 |
| spec/threshold/tt_sample_28               |       18.343 |
| spec/threshold/tt_sample_18               |       17.781 |
| spec/threshold/tt_sample_26               |       17.372 |
| spec/threshold/tt_sample_11               |       16.579 |
| spec/threshold/tt_sample_5                |       16.503 |
| spec/threshold/tt_sample_10               |       16.091 |
| spec/threshold/tt_sample_15               |       15.464 |
| spec/lower_limit/ff_hv                    |      175.559 |
| spec/lower_limit/ss_hv                    |      174.260 |
| spec/lower_limit/ff_lv                    |      170.339 |
| spec/lower_limit/tt                       |      169.120 |
| spec/lower_limit/ss_lv                    |      157.165 |
| spec/leak/tt                              |      758.486 |
| spec/drift/ff_hv                          |      148.064 |
| spec/drift/ff_lv                          |      144.580 |
| spec/drift/ss_lv                          |      137.451 |
| spec/drift/tt                             |      135.290 |
| spec/drift/ss_hv                          |      128.876 |
| spec/psrr/ff_lv                           |       99.528 |
| spec/psrr/ss_hv                           |       97.535 |
| spec/psrr/ff_hv                           |       97.064 |
| spec/psrr/tt                              |       94.207 |
| spec/psrr/ss_lv                           |       89.984 |
| spec/supply/ss_hv                         |       20.392 |
| spec/supply/ff_lv                         |       19.581 |
| spec/supply/ff_hv                         |       19.517 |
| spec/supply/tt                            |       17.402 |
| spec/supply/ss_lv                         |       16.973 |
| spec/int_leak/tt                          |       39.988 |
| spec/clock/ff_hv                          |        8.297 |
| spec/clock/ff_lv                          |        8.134 |
| spec/clock/ss_hv                          |        7.780 |
| spec/clock/ss_lv                          |        7.171 |
| spec/clock/tt                             |        6.851 |
| spec/settle/ss_hv                         |        7.197 |
| spec/settle/tt                            |        6.943 |
| spec/settle/ff_hv                         |        6.587 |
| spec/settle/ff_lv                         |        6.105 |
| spec/settle/ss_lv                         |        6.099 |
| faults/quarter_tail/run/spec/settle/ff_hv |        6.959 |
| faults/quarter_tail/run/spec/settle/ss_lv |        6.545 |
| faults/quarter_tail/run/spec/settle/ff_lv |        6.530 |
| faults/quarter_tail/run/spec/settle/ss_hv |        6.432 |
| faults/quarter_tail/run/spec/settle/tt    |        6.214 |
| spec/int_weight/ff_hv                     |        7.256 |
| spec/int_weight/tt                        |        6.783 |
| spec/int_weight/ff_lv                     |        6.564 |
| spec/int_weight/ss_hv                     |        6.074 |
| spec/int_weight/ss_lv                     |        5.712 |
| spec/int_drift/ss_hv                      |        6.285 |
| spec/int_drift/ff_lv                      |        6.077 |
| spec/int_drift/ff_hv                      |        5.829 |
| spec/int_drift/tt                         |        5.776 |
| spec/int_drift/ss_lv                      |        5.242 |
| spec/weight/ff_hv                         |        3.846 |
| spec/weight/ss_hv                         |        3.698 |
| spec/weight/ff_lv                         |        3.402 |
| spec/weight/tt                            |        3.060 |
| spec/weight/ss_lv                         |        2.928 |
| faults/no_overlap/run/spec/weight/tt      |        3.387 |
| faults/no_overlap/run/spec/weight/ff_hv   |        3.180 |
| faults/no_overlap/run/spec/weight/ff_lv   |        3.023 |
| faults/no_overlap/run/spec/weight/ss_hv   |        2.981 |
| faults/no_overlap/run/spec/weight/ss_lv   |        2.698 |
| spec/int_settle/tt                        |        3.321 |
| spec/int_settle/ss_lv                     |        3.143 |
| spec/int_settle/ss_hv                     |        2.924 |
| spec/int_settle/ff_hv                     |        2.836 |
| spec/int_settle/ff_lv                     |        2.709 |
| spec/ota_dc/ff_hv                         |        1.000 |
| spec/ota_dc/ss_hv                         |        0.963 |
| spec/ota_dc/tt                            |        0.952 |
| spec/ota_dc/ff_lv                         |        0.929 |
| spec/ota_dc/ss_lv                         |        0.816 |

## 7. Rows against commit cd38ef8

Each row's figure at its worst corner in run B is compared below with the same figure at commit cd38ef8 (the
sign-off at commit 9552743, whose design cd38ef8 carries). A figure may move by a tenth of its row's margin or 1 %
of its limit, whichever is larger.

| Row | Worst corner | cd38ef8 | Run B | Move | Bound |
|-----|--------------|---------|-------|------|-------|
| weight/schematic | ff_lv | -0.019 % | -0.164 % | 0.145 % | 0.198 % |
| weight_agreement/schematic | tt | +0.24 % | +0.12 % | 0.12 % | 0.98 % |
| settling/schematic | ss_lv | 96.0 ns | 95.2 ns | 0.8 ns | 10.4 ns |
| supply_current/schematic | ss_hv | 11.99 uA | 12.15 uA | 0.16 uA | 0.30 uA |
| threshold_sigma/schematic | tt, 40 samples | 3.08 mV | 3.04 mV | 0.04 mV | 0.09 mV |
| psrr/schematic (missed) | ff_lv | 38.03 dB | 38.05 dB | 0.02 dB | 0.40 dB |
| settling_agreement/schematic (missed) | tt | -62.3 % | -62.5 % | 0.2 % | missed; the settle bench kept its tolerance |
| ota_gain, leak_from_gain, int_weight, int_settle, int_leak | every corner | 65.8 dB, -2.37 %, -0.35 %, 147 ns, -0.2 % | 65.8 dB, -2.37 %, -0.35 %, 147 ns, -0.24 % | under a tenth of each margin | |
| int_rest_agreement | tt | +1.6 % | +3.3 % | 1.7 % | 0.84 % |
| clock_gap, clock_lead (goals) | ff_hv | 7.28 ns, 4.08 ns | 7.285 ns, 4.086 ns | 0.01 ns | 0.23 ns, 0.21 ns |
| lower_limit_x, lower_limit_mem (goals) | ss_hv | 0.26 mV, 0.725 V | 0.260 mV, 0.7255 V | under 0.001 | 0.074 mV, 7 mV |
| rest_level (stretch, missed) | ff_hv | +2784 % | +2779 % | 5 % | missed; the drift bench kept its tolerance |
| leak_agreement/schematic | tt | not run | +135 % | | new |

int_rest_agreement moved past its bound because its prediction moved, not the bench. `ulucap predict` reads the
switches' net charge from the drift deck run on the extracted switches around a linear amplifier; that deck now
names reltol 1e-5 trtol 1, where it ran at ngspice's default reltol 1e-3 before. The charge moved from -36.3 aC to
-34.5 aC and the predicted rest level from 4.682 V to 4.558 V. int_drift read a rest level of 4.670 V at tt
(d = +39.7 uV a step) in run B and in a sign-off of the same decks against the earlier prediction, where the row
read -0.35 %; the +1.6 % of cd38ef8 is the figure that the README gave then. The new prediction is the one at the
tighter tolerance, and the row holds within its 10 %.

Runs D and F, with RST clearing the comparator's decision latch, read every row of the table within its bound of
run B's figure: settling/schematic 95.3 ns, supply_current/schematic 12.13 uA, threshold_sigma/schematic 3.05 mV,
psrr/schematic 38.02 dB and clock_lead 4.085 ns, and the other rows as in run B to the digits shown.

The weight moved most among the neuron's rows, by three quarters of its bound: the weight bench now runs at reltol 1e-3 with N = 2, and
its run at ten times tighter tolerance reads -0.040 % (section 4). The three faults were caught in runs A and B:
no_overlap fails weight/schematic, quarter_tail settling/schematic, and no_guard_ring the guard-ring check. Runs D
and F also caught the fourth, stale_decision, which fails powerup/schematic at every corner.

## 8. Misses

The items below are not met, or rest on less than their rule asks.

- Run H took 75.4 minutes on 2 cores and run J 61.9, as runs F and G took 64.5 and 76.7, over the 45 of this page and the 60 of
  the plan. The same decks ran 1.5 to 2 times as slowly on the machine that day as in run B (section 1), and run B
  took 43.6 minutes, 1.4 minutes inside the 45. The powerup bench and its fault add 32.8 core-seconds. Once the neuron is laid out its benches
  will cost about 1.85 times as much (section 3), so the benches over their cap (section 5) will not fit then.
- The leak run took 14.3 minutes on KLU in run H, inside its line of 15 core-minutes, and 22.2 minutes in run I,
  over it. On Sparse 1.3 it took 18.1 to 22.0 minutes in runs D to G.
- In run F the last lower_limit run (ff_hv, 4.9 minutes) ran alone on one core while the other was idle, because
  signoff starts the runs in the order of the rows and the lower-limit rows are the configuration's last.
- Six benches stay over their cap a corner or a sample: supply, drift, psrr, threshold, lower_limit and, on the
  extracted integrator, int_leak. Together they take 51.0 of the 66.4 core-minutes of the benches. All but supply
  keep reltol 1e-5 trtol 1, in whole or in part, because a row of theirs misses or has a small margin; supply,
  drift and lower_limit run the number of periods that their definitions fix.
- leak_agreement misses on the schematic: tau 205.5 ms against the predicted 87.3 ms (+135 %), on signoff/pending.
- The threshold bench's passes meet their tolerance test on five samples with no margin beyond them (section 4).
- The lower-limit bench's run at ten times tighter tolerance at ss_hv stopped on "Timestep too small" at reltol
  1e-6 and at trtol 0.1, so it has no pair; it keeps reltol 1e-5 trtol 1 by the rule for a small margin.
- The weight_agreement row was not run at ten times tighter on its own; the weight bench at tt moved it by 0.08 %
  between reltol 1e-5 trtol 1 and 1e-3 (bound 0.98 %).
- The hard-limit macromodel of the lower-limit method test reads rise_steps 4 against its model's 5 at the
  bench's own tolerance; it read 5 only at ngspice's default reltol. It is a listed miss in tests/test_clamp.py.
- The configuration lists the leak bench first, but signoff starts it after the threshold samples (section 5).
