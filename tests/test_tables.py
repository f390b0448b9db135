# ------------------------------------------------------------------
# test_tables.py: gm/ID tables against a direct .op
# ------------------------------------------------------------------

import types
from pathlib import Path

import numpy as np
import pytest

from ulucap import cli, ngspice, tables
from ulucap.errors import BadInput, Infeasible, UlucapError
from ulucap.kit import sky130

CASES = Path(__file__).parent / "cases" / "tables"

# widths in um, written out so that a wrong grid shows
CASE_WIDTHS = (0.6, 10.0)
FULL_WIDTHS = (0.6, 1.5, 4.0, 10.0)
BETWEEN     = 1.0                       # between 0.6 and 1.5, on the kit's bin edge

# Between grid widths the table is linear in 1/W and the kit's bins are not. At POINT and W = 1 um the tables are
# off by +4.8 % (id), +3.1 % (gm), +6.6 % (gds) for the nfet and -10.8 %, -6.2 %, -15.2 % for the pfet. 20 % holds
# those and still fails a value off by a factor of 2 (-50 % or +100 %).
BETWEEN_REL = 0.20

# bias point off the grid's corners, at an L reached by alterparam (um and V)
POINT         = dict(l=1.0, vgs=1.2, vds=1.5, vsb=0.3)
OP_WIDTHS     = (0.6, BETWEEN, 1.5, 10.0)
OP_QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgso", "cgdo", "cgbo")


# ------------------------------------------------------------------
# Table points against a direct .op
# ------------------------------------------------------------------

# The sources sit at 0.5 V (nfet) and 3.3 V (pfet), as in a circuit. Each device has its own drain source, so
# that its terminal current can be read.
def _op_deck(widths):
    p = POINT
    lines = ["* test_tables: one .op of each device at each W at the table point", f".lib {sky130.model_lib()} tt",
             ".temp 27",
             "VSN sn 0 0.5", f"VGN gn 0 {{0.5 + {p['vgs']}}}", f"VBN bn 0 {{0.5 - {p['vsb']}}}",
             "VSP sp 0 3.3", f"VGP gp 0 {{3.3 - {p['vgs']}}}", f"VBP bp 0 {{3.3 + {p['vsb']}}}"]
    lets = []
    for k, w in enumerate(widths):
        lines += [f"XMN{k} dn{k} gn sn bn {sky130.NFET} w={w} l={p['l']} nf=1", f"VDN{k} dn{k} 0 {{0.5 + {p['vds']}}}",
                  f"XMP{k} dp{k} gp sp bp {sky130.PFET} w={w} l={p['l']} nf=1", f"VDP{k} dp{k} 0 {{3.3 - {p['vds']}}}"]
        for tag, inst in ((f"n{k}", f"m.xmn{k}.m{sky130.NFET}"), (f"p{k}", f"m.xmp{k}.m{sky130.PFET}")):
            lets += [f"let {tag}_{q} = @{inst}[{q}]" for q in OP_QUANTITIES + ("w",)]
        lets += [f"let n{k}_term = -i(vdn{k})", f"let p{k}_term = i(vdp{k})"]
    prints = [f"print {line.split()[1]}" for line in lets]
    return "\n".join(lines + [".control", "op"] + lets + prints + [".endc", ".end"]) + "\n"


# {(device, W): {quantity: value}} in A, S, F, V and m
@pytest.fixture(scope="module")
def op(tmp_path_factory):
    found = ngspice.values(ngspice.run(_op_deck(OP_WIDTHS), tmp_path_factory.mktemp("op"), sky130.spiceinit_lines()))
    return {(device, w): {q: found[f"{device[0]}{k}_{q}"] for q in OP_QUANTITIES + ("w", "term")}
            for device in tables.DEVICES for k, w in enumerate(OP_WIDTHS)}


# .op values per um of W
def _direct(op, device, w):
    o = op[device, w]
    assert o["w"] == pytest.approx(1e-6 * w, rel=1e-9)
    return {"id": o["id"] / w, "gm": o["gm"] / w, "gds": o["gds"] / w, "gmb": o["gmbs"] / w, "vth": o["vth"],
            "cgg": (o["cgg"] + o["cgso"] + o["cgdo"] + o["cgbo"]) / w, "term": o["term"] / w}


# full grid's widths, a few points around POINT
@pytest.fixture(scope="module")
def widths_table(tmp_path_factory):
    grid = tables.Grid(vgs=(0.9, 1.2, 1.5), vds=(0.9, 1.5), vsb=(0.0, 0.3), l=(1.0, 2.0), w=tables.WIDTHS,
                       processes=("tt",))
    folder = tmp_path_factory.mktemp("widths")
    tables.build(sky130, grid, folder, jobs=4)
    return folder


@pytest.mark.parametrize("w", CASE_WIDTHS)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_table_point_matches_op(op, device, w):
    table = tables.Table.load(CASES, device, "tt")
    assert table.widths == CASE_WIDTHS and table.temp_c == 27
    look = {q: table.lookup(q, **POINT, w=w) for q in tables.QUANTITIES}
    direct = _direct(op, device, w)
    for q in ("id", "gm", "gds", "gmb", "vth", "cgg"):
        assert direct[q] > 0, (device, q, direct[q])
        assert look[q] == pytest.approx(direct[q], rel=0.01), (device, q)
    # The terminal current, not the model's own id, catches a swapped drain and source or a sign.
    assert look["id"] == pytest.approx(direct["term"], rel=0.01)


def test_no_width_means_the_widest():
    table = tables.Table.load(CASES, "pfet", "tt")
    for q in tables.QUANTITIES + tables.DERIVED:
        assert table.lookup(q, **POINT) == table.lookup(q, **POINT, w=10.0)
    assert table.vgs_for("id", 1e-6, l=1.0, vds=1.5, vsb=0.3) == table.vgs_for("id", 1e-6, 1.0, 1.5, 0.3, w=10.0)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_grid_width_matches_op(op, widths_table, device):
    table = tables.Table.load(widths_table, device, "tt")
    assert table.widths == FULL_WIDTHS == tables.WIDTHS
    direct = _direct(op, device, 1.5)
    for q in ("id", "gm", "gds", "gmb", "vth", "cgg"):
        assert table.lookup(q, **POINT, w=1.5) == pytest.approx(direct[q], rel=0.01), (device, q)
    assert table.lookup("id", **POINT, w=1.5) == pytest.approx(direct["term"], rel=0.01)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_between_widths_matches_op(op, widths_table, device):
    table = tables.Table.load(widths_table, device, "tt")
    direct = _direct(op, device, BETWEEN)
    for q in ("id", "gm", "gds"):
        assert table.lookup(q, **POINT, w=BETWEEN) == pytest.approx(direct[q], rel=BETWEEN_REL), (device, q)
    # The widest table alone is further off than the interpolation along W.
    assert abs(table.lookup("id", **POINT, w=BETWEEN) - direct["id"]) < abs(table.lookup("id", **POINT) - direct["id"])


# ------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def nfet():
    return tables.Table.load(CASES, "nfet", "tt")


def test_lookup_on_the_edges_and_just_past_them(nfet):
    edges = {"w": (0.6, 10.0), "l": (0.5, 2.0), "vgs": (0.0, 3.6), "vds": (0.3, 3.3), "vsb": (0.0, 0.9)}
    point = dict(POINT, w=1.0)
    for axis, (low, high) in edges.items():
        for value, past in ((low, low - 1e-3), (high, high + 1e-3)):
            assert np.isfinite(nfet.lookup("id", **dict(point, **{axis: value})))
            with pytest.raises(tables.OutsideTable, match=rf"\b{axis} = "):
                nfet.lookup("id", **dict(point, **{axis: past}))
    for w in (0.0, -1.0, np.nan, np.inf):
        with pytest.raises(tables.OutsideTable, match=r"\bw = "):
            nfet.lookup("id", **POINT, w=w)
    with pytest.raises(tables.OutsideTable, match=r"\bw = "):
        nfet.vgs_for("id", 1e-6, l=1.0, vds=1.5, vsb=0.3, w=10.001)
    with pytest.raises(UlucapError):  # one point of an array outside is enough
        nfet.lookup("gm", 1.0, np.array([1.0, 3.7]), 1.5, 0.3)
    with pytest.raises(tables.OutsideTable, match=r"\bw = "):
        nfet.lookup("gm", **POINT, w=np.array([1.0, 0.5]))


def test_lookup_interpolates_between_grid_points(nfet):
    low, high = (nfet.lookup("id", **dict(POINT, vgs=v)) for v in (1.2, 1.5))
    assert nfet.lookup("id", **dict(POINT, vgs=1.35)) == pytest.approx(0.5 * (low + high), rel=1e-12)
    values = nfet.lookup("id", 1.0, np.array([1.2, 1.5]), 1.5, 0.3)
    assert values.shape == (2,) and values[0] == low and values[1] == high
    # halfway in 1/W gives the mean
    narrow, wide = (nfet.lookup("id", **POINT, w=w) for w in (0.6, 10.0))
    halfway = 1.0 / (0.5 * (1.0 / 0.6 + 1.0 / 10.0))
    assert nfet.lookup("id", **POINT, w=halfway) == pytest.approx(0.5 * (narrow + wide), rel=1e-12)
    values = nfet.lookup("id", **POINT, w=np.array([0.6, 10.0]))
    assert values.shape == (2,) and values[0] == narrow and values[1] == wide
    with pytest.raises(BadInput, match="quantity"):
        nfet.lookup("idsat", **POINT)


@pytest.mark.parametrize("w", [None, 0.6, 2.0])
@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("name, target", [("id", 2e-6), ("id", 5e-5), ("gm_id", 5.0), ("gm_id", 12.0)])
def test_vgs_for_inverts_lookup(device, name, target, w):
    table = tables.Table.load(CASES, device, "ss")
    vgs = table.vgs_for(name, target, l=1.0, vds=1.5, vsb=0.3, w=w)
    assert 0.0 < vgs < 3.6
    assert table.lookup(name, 1.0, vgs, 1.5, 0.3, w=w) == pytest.approx(target, rel=1e-4)


def test_vgs_for_reads_the_width():
    # At 1 uA/um and L = 1 um the narrow pfet needs a lower VSG than the 10 um one, from the narrow-width terms.
    table = tables.Table.load(CASES, "pfet", "tt")
    narrow, wide = (table.vgs_for("id", 1e-6, l=1.0, vds=1.5, vsb=0.3, w=w) for w in (0.6, None))
    assert wide - narrow > 0.02


def test_vgs_for_out_of_reach(nfet):
    with pytest.raises(Infeasible, match="out of reach"):
        nfet.vgs_for("id", 1.0, l=1.0, vds=1.5, vsb=0.3)  # 1 A/um
    with pytest.raises(Infeasible):
        nfet.vgs_for("gm_id", 60.0, l=1.0, vds=1.5, vsb=0.3)  # past the weak-inversion limit


# ------------------------------------------------------------------
# Synthetic tables and the loader
# ------------------------------------------------------------------

SHAPE = (3, 2, 2, 7, 2)  # W, L, VSB, VGS, VDS


# every quantity 1 + VGS + 1/W, saved as the tool saves it
def _synthetic(folder, name="nfet_tt", **change):
    axes = {"w": np.array([1.0, 2.0, 10.0]), "l": np.array([0.5, 1.0]), "vsb": np.array([0.0, 0.5]),
            "vgs": np.linspace(0, 3, 7), "vds": np.array([1.0, 2.0])}
    shape = tuple(len(axes[a]) for a in tables.AXES)
    value = 1.0 + axes["vgs"][None, None, None, :, None] + 1.0 / axes["w"][:, None, None, None, None]
    arrays = dict(axes, **{q: value * np.ones(shape) for q in tables.QUANTITIES})
    arrays.update(device=np.array("nfet"), process=np.array("tt"), temp_c=np.array(27.0))
    arrays.update(change)
    arrays = {k: v for k, v in arrays.items() if v is not None}
    np.savez(Path(folder) / f"{name}.npz", **arrays)
    return folder


@pytest.mark.parametrize("bump, lowest, highest", [
    ((1.0, 2.0, 3.0, 2.0, 1.0, 1.0, 1.0), 0.25, 1.75),   # rises, then falls
    ((3.0, 2.0, 1.0, 2.0, 3.0, 3.0, 3.0), 0.75, 1.25),   # falls, then rises
])
def test_vgs_for_picks_the_crossing(tmp_path, bump, lowest, highest):
    # VGS runs 0 to 3 V in 0.5 V steps and the target 1.5 is crossed twice. gm_id takes the highest-VGS
    # crossing, every other quantity (gm here) the lowest.
    gm = np.ones(SHAPE) * np.array(bump)[None, None, None, :, None]
    table = tables.Table.load(_synthetic(tmp_path, gm=gm, id=np.ones(SHAPE)), "nfet", "tt")
    assert table.vgs_for("gm_id", 1.5, l=1.0, vds=1.5, vsb=0.0) == pytest.approx(highest, abs=1e-5)
    assert table.vgs_for("gm", 1.5, l=1.0, vds=1.5, vsb=0.0) == pytest.approx(lowest, abs=1e-5)


def test_interpolation_is_linear_in_one_over_w(tmp_path):
    # 1 + VGS + 1/W is linear in 1/W, so the table is exact between its widths.
    table = tables.Table.load(_synthetic(tmp_path), "nfet", "tt")
    for w in (1.0, 1.25, 1.5, 4.0, 7.5, 10.0):
        assert table.lookup("gm", 0.7, 1.25, 1.5, 0.2, w=w) == pytest.approx(2.25 + 1.0 / w, rel=1e-12)
    assert table.lookup("gm", 0.7, 1.25, 1.5, 0.2) == pytest.approx(2.35, rel=1e-12)  # w=None: 10 um
    for w in (1.0 - 1e-3, 10.0 + 1e-3):
        with pytest.raises(tables.OutsideTable, match=r"\bw = "):
            table.lookup("gm", 0.7, 1.25, 1.5, 0.2, w=w)


def test_full_grid():
    grid = tables.FULL
    assert grid.w == FULL_WIDTHS and tables.REDUCED.w == CASE_WIDTHS
    assert grid.vds[0] == 0.05 and grid.vds[-1] == 3.65 and np.allclose(np.diff(grid.vds), 0.1)
    assert grid.vgs[0] == 0.0 and grid.vgs[-1] == 3.6 and np.allclose(np.diff(grid.vgs), 0.05)
    assert grid.vsb == (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8) and grid.l == (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)
    assert grid.shape() == (4, 8, 7, 73, 37) and grid.points() == 8 * 7 * 73 * 37


def test_load_missing_file(tmp_path):
    with pytest.raises(UlucapError, match="no table"):
        tables.Table.load(tmp_path, "nfet", "tt")
    with pytest.raises(BadInput, match="device"):
        tables.Table.load(CASES, "nmos", "tt")


def test_load_garbled_file(tmp_path):
    (tmp_path / "nfet_tt.npz").write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(UlucapError, match="cannot be read"):
        tables.Table.load(tmp_path, "nfet", "tt")


def test_load_truncated_file(tmp_path):
    data = (CASES / "pfet_tt.npz").read_bytes()
    (tmp_path / "pfet_tt.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(UlucapError, match="cannot be read"):
        tables.Table.load(tmp_path, "pfet", "tt")


@pytest.mark.parametrize("change, message", [
    (dict(gds=None),                                          "lacks gds"),
    (dict(w=None, w_ref_um=np.array(10.0)),                   "lacks w"),     # one width, before the W axis
    (dict(vth=np.full(SHAPE, np.nan)),                        "not finite"),
    (dict(cgd=np.ones((3, 2, 2, 7, 1))),                      "shaped"),
    (dict(cgd=np.ones((2, 2, 7, 2))),                         "shaped"),
    (dict(vgs=np.array([0.0, 1.0, 0.5, 1.5, 2.0, 2.5, 3.0])), "increasing"),
    (dict(w=np.array([10.0, 2.0, 1.0])),                      "increasing"),
    (dict(w=np.array([0.0, 2.0, 10.0])),                      "above 0"),
    (dict(device=np.array("pfet")),                           "holds pfet"),
])
def test_load_incomplete_table(tmp_path, change, message):
    with pytest.raises(UlucapError, match=message):
        tables.Table.load(_synthetic(tmp_path, **change), "nfet", "tt")


# ------------------------------------------------------------------
# Sweep parser
# ------------------------------------------------------------------

GRID = tables.Grid(vgs=(0.0, 0.5, 1.0), vds=(0.5, 1.0), vsb=(0.0, 0.3), l=(0.5, 1.0), w=(2.0,), processes=("tt",))
PW   = 2.0                              # um, W of the sweep file


# Text as the deck's wrdata writes it, with id = (1 + VGS)(1 + VDS)(1 + VSB) L uA and every other value 1 + its
# column index. The swept voltages take the device's sign unless sign is given.
def _wrdata(device="nfet", grid=GRID, sign=None, w=PW):
    sign = sign or (1.0 if device == "nfet" else -1.0)
    names = ["v-sweep"] + tables.vectors(sky130, device)
    lines = []
    for l in grid.l:
        for vsb in grid.vsb:
            lines.append(" " + " ".join(f"{name:<15}" for name in names))
            for vds in grid.vds:
                for vgs in grid.vgs:
                    row = [sign * vgs, sign * vds, -sign * vsb, l * 1e-6, w * 1e-6]
                    row += [1e-6 * (1 + vgs) * (1 + vds) * (1 + vsb) * l if name == "id" else 1.0 + k
                            for k, name in enumerate(tables.ASK[2:])]
                    lines.append(" " + " ".join(f"{v: .8e}" for v in row) + " ")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_parse_sweep_in_grid_order(device):
    found = tables.parse_sweep(_wrdata(device), GRID, sky130, device, PW, "test")
    assert set(found) == set(tables.QUANTITIES)
    assert found["id"].shape == GRID.shape()[1:] == (2, 2, 3, 2)
    il, iv, ig, jd = 1, 1, 2, 0
    want = 1e-6 * (1 + GRID.vgs[ig]) * (1 + GRID.vds[jd]) * (1 + GRID.vsb[iv]) * GRID.l[il] / PW
    assert found["id"][il, iv, ig, jd] == pytest.approx(want, rel=1e-8)
    # cgg adds the three overlaps. cgs and cgd are the overlap minus the negative transcapacitance.
    k = {name: 1.0 + i for i, name in enumerate(tables.ASK[2:])}
    assert found["cgg"][0, 0, 0, 0] == pytest.approx((k["cgg"] + k["cgso"] + k["cgdo"] + k["cgbo"]) / PW)
    assert found["cgs"][0, 0, 0, 0] == pytest.approx((k["cgso"] - k["cgs"]) / PW)
    assert found["vth"][0, 0, 0, 0] == k["vth"]


def _drop_line(text, index):
    lines = text.splitlines()
    del lines[index]
    return "\n".join(lines) + "\n"


def _replace_field(text, line, field, value):
    lines = text.splitlines()
    fields = lines[line].split()
    fields[field] = value
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble, message", [
    (lambda t: _drop_line(t, 3), "rows"),                                 # a row missing from the first block
    (lambda t: _drop_line(t, len(t.splitlines()) - 1), "rows"),           # the last row missing
    (lambda t: _replace_field(t, 4, 5, "nan"), "not finite"),
    (lambda t: _replace_field(t, 9, 6, "-nan"), "not finite"),
    (lambda t: _replace_field(t, 2, 7, "inf"), "not finite"),
    (lambda t: _replace_field(t, 2, 7, "1.0e-6x"), "not a number"),
    (lambda t: _replace_field(t, 0, 5, "@m.xm1.other[gm]"), "missing"),   # a column missing from a header
    (lambda t: "\n".join(line.rsplit(None, 1)[0] for line in t.splitlines()), "missing|fields"),
    (lambda t: t[: t.index(" v-sweep", 10)], "blocks"),                   # only the first block written
    (lambda t: t + t.split("\n", 1)[0] + "\n", "blocks"),                 # a fifth header with no rows after it
    (lambda t: _drop_line(t, 0), "columns"),                              # the first header missing
    (lambda t: "", "blocks"),
])
def test_parse_sweep_rejects(garble, message):
    with pytest.raises(UlucapError, match=message):
        tables.parse_sweep(garble(_wrdata()), GRID, sky130, "nfet", PW, "test")


def test_parse_sweep_rejects_rows_out_of_grid_order():
    # VDS running fastest, the right count in the wrong order
    swapped = tables.Grid(vgs=GRID.vds, vds=GRID.vgs, vsb=GRID.vsb, l=GRID.l, w=GRID.w, processes=GRID.processes)
    with pytest.raises(UlucapError, match="grid order"):
        tables.parse_sweep(_wrdata(grid=swapped), GRID, sky130, "nfet", PW, "test")


def test_parse_sweep_rejects_a_pfet_swept_with_nfet_signs():
    with pytest.raises(UlucapError, match="grid order"):
        tables.parse_sweep(_wrdata("pfet", sign=1.0), GRID, sky130, "pfet", PW, "test")


def test_parse_sweep_rejects_a_wrong_l():
    text = _wrdata().replace(" 1.00000000e-06 ", " 2.00000000e-06 ")
    with pytest.raises(UlucapError, match="l = 2e-06"):
        tables.parse_sweep(text, GRID, sky130, "nfet", PW, "test")


def test_parse_sweep_rejects_a_wrong_w():
    # A file swept at 3 um and read as the 2 um run would give values per um off by 3/2.
    with pytest.raises(UlucapError, match="w = 3e-06"):
        tables.parse_sweep(_wrdata(w=3.0), GRID, sky130, "nfet", PW, "test")


# ------------------------------------------------------------------
# Sweep and deck
# ------------------------------------------------------------------

def test_ngspice_error_fails_the_sweep(tmp_path):
    kit = types.SimpleNamespace(**{name: getattr(sky130, name) for name in dir(sky130) if name.isupper()},
                                model_lib=sky130.model_lib, spiceinit_lines=sky130.spiceinit_lines)
    kit.NFET = "sky130_fd_pr__nfet_nokit"
    with pytest.raises(UlucapError):
        tables.sweep(kit, "nfet", "tt", PW, GRID, tmp_path / "run")
    assert (tmp_path / "run" / "deck.log").is_file()


def test_unknown_kit_and_bad_jobs(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert cli.main(["tables", "--jobs", "0", "--out", str(tmp_path)]) == 2
    with pytest.raises(BadInput, match="temperature"):
        tables.deck(sky130, "nfet", "sf", PW, GRID)
    assert list(tmp_path.iterdir()) == []


def test_deck_width():
    deck = tables.deck(sky130, "pfet", "tt", 0.42, GRID)  # the kit's smallest W
    assert f"{sky130.PFET} w=0.42 l={{lval}} nf=1" in deck
    for w in (0.41, 0.0, -1.0, float("nan")):
        with pytest.raises(BadInput, match="smallest W"):
            tables.deck(sky130, "pfet", "tt", w, GRID)


@pytest.mark.parametrize("w", CASE_WIDTHS)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_current_sweep_reproduces_the_fixture(tmp_path, device, w):
    # A few points of the committed table, swept again with two L so that alterparam runs.
    grid = tables.Grid(vgs=(0.9, 1.2, 1.5), vds=(0.9, 1.5), vsb=(0.3, 0.9), l=(1.0, 2.0), w=(w,), processes=("tt",))
    found = tables.sweep(sky130, device, "tt", w, grid, tmp_path / "run")
    table = tables.Table.load(CASES, device, "tt")
    for il, l in enumerate(grid.l):
        for iv, vsb in enumerate(grid.vsb):
            for ig, vgs in enumerate(grid.vgs):
                for jd, vds in enumerate(grid.vds):
                    for q in tables.QUANTITIES:
                        want = table.lookup(q, l, vgs, vds, vsb, w=w)
                        assert found[q][il, iv, ig, jd] == pytest.approx(want, rel=1e-6)
    assert not (tmp_path / "run" / tables.SWEEP).exists()  # the sweep output is removed once read


def _fake_ngspice(monkeypatch, text):
    def run(deck, folder, init_lines):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if text is not None:
            (Path(folder) / tables.SWEEP).write_text(text)
        return ""
    monkeypatch.setattr(tables.ngspice, "run", run)


@pytest.mark.parametrize("id_value, fails", [("0.0", True), ("-1.0e-15", True), ("1.0e-30", False)])
def test_sweep_needs_a_positive_id(tmp_path, monkeypatch, id_value, fails):
    _fake_ngspice(monkeypatch, _replace_field(_wrdata("pfet"), 9, 5, id_value))  # line 9: a row of block 2
    if fails:
        with pytest.raises(UlucapError, match="not positive"):
            tables.sweep(sky130, "pfet", "tt", PW, GRID, tmp_path)
        assert (tmp_path / tables.SWEEP).exists()  # kept for the post-mortem
    else:
        assert tables.sweep(sky130, "pfet", "tt", PW, GRID, tmp_path)["id"].min() == pytest.approx(1e-30 / PW)


def test_sweep_never_reads_an_old_output(tmp_path, monkeypatch):
    (tmp_path / tables.SWEEP).write_text(_wrdata())
    _fake_ngspice(monkeypatch, None)
    with pytest.raises(UlucapError, match="wrote no"):
        tables.sweep(sky130, "nfet", "tt", PW, GRID, tmp_path)
