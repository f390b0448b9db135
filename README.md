# Ulucap

## 1. Description

Ulucap turns a neuron spec into a sized, laid-out and extracted switched-capacitor leaky integrate-and-fire
neuron on SKY130, ready for sign-off. It works on the 3.3 V devices nfet_g5v0d10v5 and pfet_g5v0d10v5 and the
MIM capacitor cap_mim_m3_1. The plan is the project's architecture document. The specification is
signoff/lif_neuron.limits.toml and signoff/sc_synapse.limits.toml, and the items not met or not built yet are
listed in signoff/pending, which CI prints.

The folded-cascode OTA (cell ota_fc) and the integrator's capacitor array (cap_array) and switches (switches)
are built and laid out. The OTA is sized by gm/ID from tables that Ulucap sweeps itself, with Pelgrom
coefficients from its own Monte Carlo. The capacitors are sized for the sampled noise and the switches for
R_on C and balanced injection. Each cell is drawn in Magic by Python-written Tcl. `ulucap predict` reads the
extracted cells and predicts the integrator's weight, leak, settling and rest level, which the benches weight,
settle, leak and drift measure. The whole neuron (lif_neuron) is built on its schematic: level shifters, the
non-overlapping clock generator, the comparator with its preamplifier and spike latch, the reset, and the clamp
that sets MEM's lower limit; signoff judges its rows there until it is laid out. The datasheet sections are
doc/ota_fc.md, doc/integrator.md and doc/lif_neuron.md.

## 2. Results of the default point

The figures of the default point (specs/neuron.toml) are listed below. They come from the 2-core CI run D of the
CI budget (doc/ci-budget.md, commit 9d2c7ab), whose `signoff run signoff/lif_neuron.toml` ended SIGNOFF OPEN
with every failure on signoff/pending.

| Figure | Value | Limit |
|--------|-------|-------|
| ota_fc, cap_array, switches: drc, lvs, pex | pass | |
| Areas | ota_fc 4707 um2, cap_array 6456 um2, switches 383 um2 | neuron 15,000 um2 (stretch) |
| ota_gain, least of the five corners (ss_lv), extracted, down to the clamp's least MEM | 65.82 dB | at least 60 dB |
| Current of the OTA with its bias from VDD at tt | 8.41 uA | sized to 8.5 uA of the neuron's 15 uA |
| Leak that the OTA's gain gives at tt (w = 0.1, 1 MHz) | -2.37 % on the request of 100 ms | within 10 % (leak_from_gain) |
| Integrator weight against n_s/n_f, five corners | -0.27 % to -0.35 % | within 2 % (int_weight) |
| Integrator weight and leak against the prediction at tt | -0.06 % and -0.24 % | within 10 % |
| Integrator leak against the request at tt | 87.1 ms, -12.9 % | none binds; a listed miss |
| Integrator rest level against the prediction at tt | +3.3 % | within 10 % |
| Integrator settling, five corners | 108 ns to 147 ns (147 ns at ss_hv) | 200 ns (stretch, met) |
| Integrator settling against the prediction at tt | -22.5 % | within 10 % (stretch, missed) |
| Integrator rest level, five corners | +120 % to +803 % of the reset-to-threshold swing | within 50 % (stretch, missed) |
| Neuron on its schematic: weight, settling, supply current, five corners | -0.16 % to -0.013 %; 44 to 95 ns, the bench's one excitatory step from mid-swing (steps ending near VTH and inhibitory steps near or below VCM take more than 200 ns, so settling is missed); 11.2 to 12.1 uA | 2 %; 200 ns; 15 uA |
| Neuron on its schematic: psrr, five corners | 38.02 dB (ff_lv) to 42.03 dB (ss_hv) | at least 40 dB; missed at ff_lv and ff_hv, and at tt and ss_lv too once ota_fc, cap_array and switches are extracted |
| Neuron on its schematic: threshold sigma, 40 samples at tt | 3.05 mV | at most 4 mV |
| Neuron on its schematic: powerup, RST released while CLK is high, five corners | 0 spikes from either start of the decision latch | no spike (project row) |
| Neuron on its schematic: leak at tt | 205.5 ms, +135 % on the prediction of 87.3 ms | within 10 % (leak_agreement); missed |
| Guard-ring and common-centroid checks | pass | |
| Faults no_overlap, quarter_tail, stale_decision, no_guard_ring | caught | |
| `.ci/run` on a clean clone | 61.9 minutes on 2 cores (run J), 75.4 in run H on the same decks; run B took 43.6 minutes on the same machine when it ran the same decks 1.4 to 2 times as fast | 45 minutes; missed |

The rest level lies above VTH, so the integrator as built drifts to threshold with no input (design review
DR-1). The gain at each corner and at the crossings is given in doc/ota_fc.md, and the integrator's figures in
doc/integrator.md.

## 3. Set-up

The front door is the Makefile.

    make neuron      # venv, gm/ID tables, size, build and predict the default spec into build/neuron
    make test        # what CI runs: tables, build, pytest, signoff run, and the open list

The other targets are `make tables`, `make size`, `make build` (ulucap build, then ulucap predict, which
needs `signoff extract`), `make signoff`, `make check-guard` (the input-pair guard-ring check on the built
GDS), `make check-centroid` (the capacitor array's common-centroid check), `make crossings` (ota_dc on the extracted OTA at the crossings
of the corners, outside CI, written into doc/ota_fc.md), `make pending` and `make clean`. `POINT=NAME` builds
specs/NAME.toml, and `JOBS=N` sets how many ngspice runs and test workers run at once (the default is the
core count).

`make pytest` passes the tables of build/tables to pytest (ULUCAP_TABLES), which refuses them unless they are a
full sweep by the same code; pytest run without ULUCAP_TABLES sweeps its own.

`ulucap costs build/signoff/NAME` prints the core-seconds of the ngspice runs of a sign-off run as a Markdown
table for the CI budget (a row a bench and a row a fault, and with `--runs` a row a run), and `make signoff`
prints it after each `signoff run`.

## 4. Requirements

- Python 3.11 with numpy, scipy, sympy, jinja2, spicelib, pytest and pytest-xdist (the venv installs them from
  pyproject.toml).
- ngspice 45, Magic 8.3, Netgen, KLayout and OpenVAF on PATH, and PDK_ROOT holding sky130A.
- `signoff`, the project's sign-off command. It judges what Ulucap builds and builds nothing. Its last line
  decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending.

## 5. Outputs

Every output is written under build/, which is never committed.

| Folder | Contents | Written by |
|--------|----------|------------|
| build/tables | the gm/ID tables, one .npz per device and process | `ulucap tables` |
| build/POINT/design.json | the sized design with its predictions | `ulucap size SPEC` |
| build/POINT/netlist, build/POINT/benches | the cells' SPICE and the bench decks | `ulucap build SPEC` |
| build/POINT/layout | the Magic Tcl, the .mag cells and the GDS | `ulucap build SPEC` |
| build/POINT/extracted, build/POINT/predict | the extracted cells and the runs behind the predictions | `ulucap predict SPEC` |
| build/POINT/crossings | the crossings' runs and table | `make crossings` |
| build/signoff/NAME | the sign-off run's report.json and logs | `signoff run` |

## 6. Bad input

A spec that has a wrong key, a missing key, a value out of range or a unit that does not parse is refused with
exit 2 and one line naming the key and its range, and nothing is written. A spec that no design can meet is
refused with exit 2 naming the binding constraint.

## 7. Documents

The documents are kept in doc/: the OTA's datasheet section (ota_fc.md), the integrator's (integrator.md), the
gm/ID tables (tables.md), the
guard-ring check (guard_ring.md), the review table of the design review's findings (review.md), the cases of
the second review (design_review.rst) and the CI budget (ci-budget.md).
