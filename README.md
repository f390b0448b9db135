# Ulucap

Ulucap turns a neuron spec into a sized, laid-out and extracted switched-capacitor leaky integrate-and-fire
neuron on SKY130, ready for sign-off. It works on the 3.3 V devices nfet_g5v0d10v5 and pfet_g5v0d10v5 and the
MIM capacitor cap_mim_m3_1. The plan is the project's architecture document; the specification is
signoff/lif_neuron.limits.toml and signoff/sc_synapse.limits.toml, with the open items in signoff/pending.

Built so far: the folded-cascode OTA (cell ota_fc), sized by gm/ID from tables that Ulucap sweeps itself,
drawn in Magic by Python-written Tcl, and its open-loop gain bench ota_dc. The integrator, comparator, clock
generator and the neuron's other rows are open items (signoff/pending).

The default point (specs/neuron.toml), in the CI run of 2026-12-24 on a clean clone:
- ota_fc passes drc, lvs and pex in `signoff run signoff/lif_neuron.toml`; its area is 3449 um2.
- ota_gain on the extracted OTA: 70.4 dB at ss_hv, the least of the five corners (75.9 dB at tt), against 60 dB.
- The OTA with its bias takes 8.24 uA from VDD at tt, sized to 8.5 uA of the neuron's 15 uA.
- The leak that its gain gives, with w = 0.1 at 1 MHz: 102.3 ms against the requested 100 ms, +2.28 % on the
  extracted OTA at tt (the project's row leak_from_gain).
- The guard-ring check passes on the drawn pair, and the fault no_guard_ring is caught.

## Set-up

    make neuron    # venv, gm/ID tables, size and build the default spec (specs/neuron.toml) into build/neuron
    make test      # what CI runs: tables, build, pytest, signoff run, and the open list

Other targets: `make tables`, `make size`, `make build`, `make signoff`, `make check-guard` (the input-pair
guard-ring check on the built GDS), `make pending`, `make clean`. `POINT=NAME` builds specs/NAME.toml.

## What it needs

- Python 3.11 with numpy, scipy, sympy, jinja2, spicelib and pytest (the venv installs them from pyproject.toml).
- ngspice 45, Magic 8.3, Netgen, KLayout and OpenVAF on PATH, and PDK_ROOT holding sky130A.
- `signoff`, the project's sign-off command. It judges what Ulucap builds; it builds nothing. Its last line
  decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending.

## Where the outputs go

- build/tables: the gm/ID tables, one .npz per device and process (`ulucap tables`).
- build/POINT/design.json: the sized design with its predictions (`ulucap size SPEC`).
- build/POINT/netlist, build/POINT/benches: the cell's SPICE and its bench decks (`ulucap build SPEC`).
- build/POINT/layout: the Magic Tcl, the .mag cells and the GDS.
- build/signoff/NAME: the sign-off run's report.json and logs.

build/ is never committed. Each spec that has a wrong key, a missing key, a value out of range or a unit that
does not parse is refused with exit 2 and one line naming the key and its range; nothing is written.
