# Reduced gm/ID tables

## 1. Origin

The .npz files and index.json in this folder are generated files. They were made by
`ulucap tables --reduced --out build/tables_reduced` on 2026-12-24 with ngspice 45 and the kit's combined
sky130.lib.spice, and then copied here. The run folders stay under build/. The files are not edited. They are
regenerated with the same command.

## 2. Contents

Each file holds one device at one process. The sweep covers the ranges below.

| Item | Value |
|------|-------|
| Devices | nfet (sky130_fd_pr__nfet_g5v0d10v5) and pfet (sky130_fd_pr__pfet_g5v0d10v5), nf = 1 |
| Widths | W = 0.6 um and 10 um, one ngspice run each |
| Processes | tt at 27 C, ss at 85 C, ff at -40 C |
| VGS | 0 V to 3.6 V in 0.3 V steps (13 points) |
| VDS | 0.3 V to 3.3 V in 0.6 V steps (6 points) |
| VSB | 0 V, 0.3 V and 0.9 V |
| L | 0.5 um, 1 um and 2 um |
| Shape (W, L, VSB, VGS, VDS) | (2, 3, 3, 13, 6) |

## 3. Quantities and conventions

The quantities are stored in the units below. Currents, conductances and capacitances are the device's
value divided by its W.

| Quantity | Unit |
|----------|------|
| id, isub | A/um |
| gm, gds, gmb | S/um |
| cgg, cgs, cgd | F/um |
| vth, vdsat | V |

For the pfet, VGS, VDS and VSB stand for V_SG, V_SD and V_BS, so id, gm, gds, gmb, vth and vdsat are positive
in saturation for both devices. The capacitances include the overlap terms. A look-up is linear in L, VSB, VGS
and VDS, and linear in 1/W between the two widths. A look-up that gives no width reads the 10 um table.
index.json names the widths and the grids, and states the units and the sign convention.

## 4. Use

The files are read by tests/test_tables.py. Nothing under build/ is a test fixture.
