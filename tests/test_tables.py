"""The gm/ID tables: one table point against a direct .op, the loader, the sweep parser, bad input."""

import types
from pathlib import Path

import numpy as np
import pytest

from ulucap import cli, ngspice, tables
from ulucap.errors import BadInput, Infeasible, UlucapError
from ulucap.kit import sky130

CASES = Path(__file__).parent / "cases" / "tables"
W = 10.0  # um, the reference W of the tables, written out so that a wrong W_REF shows

# One bias point off the grid's corners (and at an L reached by alterparam): L um, VGS, VDS, VSB in V.
POINT = dict(l=1.0, vgs=1.2, vds=1.5, vsb=0.3)

# The same devices biased as they sit in a circuit: nfet source at 0.5 V, pfet source at 3.3 V.
OP_DECK = """* test_tables: one .op of each device at the table point
.lib {lib} tt
.temp 27
XMN dn gn sn bn {nfet} w={w} l={l} nf=1
VSN sn 0 0.5
VGN gn 0 {{0.5 + {vgs}}}
VDN dn 0 {{0.5 + {vds}}}
VBN bn 0 {{0.5 - {vsb}}}
XMP dp gp sp bp {pfet} w={w} l={l} nf=1
VSP sp 0 3.3
VGP gp 0 {{3.3 - {vgs}}}
VDP dp 0 {{3.3 - {vds}}}
VBP bp 0 {{3.3 + {vsb}}}
.control
op
{lets}
.endc
.end
"""


def _op(folder):
    names = {"n": f"m.xmn.m{sky130.NFET}", "p": f"m.xmp.m{sky130.PFET}"}
    lets = []
    for tag, inst in names.items():
        for q in ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgso", "cgdo", "cgbo"):
            lets.append(f"let {tag}_{q} = @{inst}[{q}]")
            lets.append(f"print {tag}_{q}")
    lets += ["let n_term = -i(vdn)", "print n_term", "let p_term = i(vdp)", "print p_term"]
    deck = OP_DECK.format(lib=sky130.model_lib(), nfet=sky130.NFET, pfet=sky130.PFET, w=W, lets="\n".join(lets),
                          **POINT)
    return ngspice.values(ngspice.run(deck, folder, sky130.spiceinit_lines()))


@pytest.fixture(scope="module")
def op(tmp_path_factory):
    return _op(tmp_path_factory.mktemp("op"))


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_table_point_matches_op(op, device):
    table = tables.Table.load(CASES, device, "tt")
    assert table.w_ref_um == W and table.temp_c == 27
    tag = device[0]
    look = {q: table.lookup(q, **POINT) for q in tables.QUANTITIES}
    direct = {"id": op[f"{tag}_id"] / W, "gm": op[f"{tag}_gm"] / W, "gds": op[f"{tag}_gds"] / W,
              "gmb": op[f"{tag}_gmbs"] / W, "vth": op[f"{tag}_vth"],
              "cgg": (op[f"{tag}_cgg"] + op[f"{tag}_cgso"] + op[f"{tag}_cgdo"] + op[f"{tag}_cgbo"]) / W}
    for q, value in direct.items():
        assert value > 0, (device, q, value)
        assert look[q] == pytest.approx(value, rel=0.01), (device, q)
    # The terminal current, not the model's own id: catches a swapped drain and source or a sign.
    assert look["id"] == pytest.approx(op[f"{tag}_term"] / W, rel=0.01)


@pytest.fixture(scope="module")
def nfet():
    return tables.Table.load(CASES, "nfet", "tt")


def test_lookup_on_the_edges_and_just_past_them(nfet):
    edges = {"l": (0.5, 2.0), "vgs": (0.0, 3.6), "vds": (0.3, 3.3), "vsb": (0.0, 0.9)}
    for axis, (low, high) in edges.items():
        for value, past in ((low, low - 1e-3), (high, high + 1e-3)):
            assert np.isfinite(nfet.lookup("id", **dict(POINT, **{axis: value})))
            with pytest.raises(tables.OutsideTable, match=axis):
                nfet.lookup("id", **dict(POINT, **{axis: past}))
    with pytest.raises(UlucapError):  # one point of an array outside is enough
        nfet.lookup("gm", 1.0, np.array([1.0, 3.7]), 1.5, 0.3)


def test_lookup_interpolates_between_grid_points(nfet):
    low, high = (nfet.lookup("id", **dict(POINT, vgs=v)) for v in (1.2, 1.5))
    assert nfet.lookup("id", **dict(POINT, vgs=1.35)) == pytest.approx(0.5 * (low + high), rel=1e-12)
    values = nfet.lookup("id", 1.0, np.array([1.2, 1.5]), 1.5, 0.3)
    assert values.shape == (2,) and values[0] == low and values[1] == high
    with pytest.raises(BadInput, match="quantity"):
        nfet.lookup("idsat", **POINT)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("name, target", [("id", 2e-6), ("id", 5e-5), ("gm_id", 5.0), ("gm_id", 12.0)])
def test_vgs_for_inverts_lookup(device, name, target):
    table = tables.Table.load(CASES, device, "ss")
    vgs = table.vgs_for(name, target, l=1.0, vds=1.5, vsb=0.3)
    assert 0.0 < vgs < 3.6
    assert table.lookup(name, 1.0, vgs, 1.5, 0.3) == pytest.approx(target, rel=1e-4)


def test_vgs_for_out_of_reach(nfet):
    with pytest.raises(Infeasible, match="out of reach"):
        nfet.vgs_for("id", 1.0, l=1.0, vds=1.5, vsb=0.3)  # 1 A/um
    with pytest.raises(Infeasible):
        nfet.vgs_for("gm_id", 60.0, l=1.0, vds=1.5, vsb=0.3)  # past the weak-inversion limit


def _synthetic(folder, name="nfet_tt", **change):
    """A small table whose quantities are known functions of the grid, written as the tool writes it."""
    axes = {"l": np.array([0.5, 1.0]), "vsb": np.array([0.0, 0.5]), "vgs": np.linspace(0, 3, 7),
            "vds": np.array([1.0, 2.0])}
    shape = tuple(len(axes[a]) for a in tables.AXES)
    vgs = axes["vgs"][None, None, :, None] * np.ones(shape)
    arrays = dict(axes, **{q: 1.0 + vgs for q in tables.QUANTITIES})
    arrays.update(device=np.array("nfet"), process=np.array("tt"), temp_c=np.array(27.0),
                  w_ref_um=np.array(W))
    arrays.update(change)
    arrays = {k: v for k, v in arrays.items() if v is not None}
    np.savez(Path(folder) / f"{name}.npz", **arrays)
    return folder


@pytest.mark.parametrize("bump, lowest, highest", [
    ((1.0, 2.0, 3.0, 2.0, 1.0, 1.0, 1.0), 0.25, 1.75),   # rises, then falls
    ((3.0, 2.0, 1.0, 2.0, 3.0, 3.0, 3.0), 0.75, 1.25),   # falls, then rises
])
def test_vgs_for_picks_the_crossing(tmp_path, bump, lowest, highest):
    # VGS runs 0 to 3 V in 0.5 V steps; the target 1.5 is crossed twice. gm_id takes the highest-VGS crossing,
    # every other quantity (gm here) the lowest.
    gm = np.ones((2, 2, 7, 2)) * np.array(bump)[None, None, :, None]
    table = tables.Table.load(_synthetic(tmp_path, gm=gm, id=np.ones((2, 2, 7, 2))), "nfet", "tt")
    assert table.vgs_for("gm_id", 1.5, l=1.0, vds=1.5, vsb=0.0) == pytest.approx(highest, abs=1e-5)
    assert table.vgs_for("gm", 1.5, l=1.0, vds=1.5, vsb=0.0) == pytest.approx(lowest, abs=1e-5)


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
    (dict(gds=None), "lacks gds"),
    (dict(vth=np.full((2, 2, 7, 2), np.nan)), "not finite"),
    (dict(cgd=np.ones((2, 2, 7, 1))), "shaped"),
    (dict(vgs=np.array([0.0, 1.0, 0.5, 1.5, 2.0, 2.5, 3.0])), "increasing"),
    (dict(device=np.array("pfet")), "holds pfet"),
])
def test_load_incomplete_table(tmp_path, change, message):
    with pytest.raises(UlucapError, match=message):
        tables.Table.load(_synthetic(tmp_path, **change), "nfet", "tt")


# The parser, on text in the form that the deck's wrdata writes.
GRID = tables.Grid(vgs=(0.0, 0.5, 1.0), vds=(0.5, 1.0), vsb=(0.0, 0.3), l=(0.5, 1.0), processes=("tt",))


def _wrdata(device="nfet", grid=GRID, sign=None):
    """The sweep file of GRID: id = (1 + VGS) (1 + VDS) (1 + VSB) L uA, the other values 1 + the column index.
    The swept voltages take the sign of DEVICE unless SIGN is given."""
    sign = sign or (1.0 if device == "nfet" else -1.0)
    names = ["v-sweep"] + tables.vectors(sky130, device)
    lines = []
    for l in grid.l:
        for vsb in grid.vsb:
            lines.append(" " + " ".join(f"{name:<15}" for name in names))
            for vds in grid.vds:
                for vgs in grid.vgs:
                    row = [sign * vgs, sign * vds, -sign * vsb, l * 1e-6]
                    row += [1e-6 * (1 + vgs) * (1 + vds) * (1 + vsb) * l if name == "id" else 1.0 + k
                            for k, name in enumerate(tables.ASK[1:])]
                    lines.append(" " + " ".join(f"{v: .8e}" for v in row) + " ")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_parse_sweep_in_grid_order(device):
    found = tables.parse_sweep(_wrdata(device), GRID, sky130, device, "test")
    assert set(found) == set(tables.QUANTITIES)
    assert found["id"].shape == GRID.shape() == (2, 2, 3, 2)
    il, iv, ig, jd = 1, 1, 2, 0
    want = 1e-6 * (1 + GRID.vgs[ig]) * (1 + GRID.vds[jd]) * (1 + GRID.vsb[iv]) * GRID.l[il] / W
    assert found["id"][il, iv, ig, jd] == pytest.approx(want, rel=1e-8)
    # cgg adds the three overlaps; cgs and cgd are the overlap minus the (negative) transcapacitance.
    k = {name: 1.0 + i for i, name in enumerate(tables.ASK[1:])}
    assert found["cgg"][0, 0, 0, 0] == pytest.approx((k["cgg"] + k["cgso"] + k["cgdo"] + k["cgbo"]) / W)
    assert found["cgs"][0, 0, 0, 0] == pytest.approx((k["cgso"] - k["cgs"]) / W)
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
    (lambda t: _drop_line(t, 3), "rows"),                            # a row missing from the first block
    (lambda t: _drop_line(t, len(t.splitlines()) - 1), "rows"),      # the last row missing
    (lambda t: _replace_field(t, 4, 5, "nan"), "not finite"),
    (lambda t: _replace_field(t, 9, 6, "-nan"), "not finite"),
    (lambda t: _replace_field(t, 2, 7, "inf"), "not finite"),
    (lambda t: _replace_field(t, 2, 7, "1.0e-6x"), "not a number"),
    (lambda t: _replace_field(t, 0, 5, "@m.xm1.other[gm]"), "missing"),  # a column missing from a header
    (lambda t: "\n".join(line.rsplit(None, 1)[0] for line in t.splitlines()), "missing|fields"),
    (lambda t: t[: t.index(" v-sweep", 10)], "blocks"),              # only the first block written
    (lambda t: t + t.split("\n", 1)[0] + "\n", "blocks"),            # a fifth header with no rows after it
    (lambda t: _drop_line(t, 0), "columns"),                          # the first header missing
    (lambda t: "", "blocks"),
])
def test_parse_sweep_rejects(garble, message):
    with pytest.raises(UlucapError, match=message):
        tables.parse_sweep(garble(_wrdata()), GRID, sky130, "nfet", "test")


def test_parse_sweep_rejects_rows_out_of_grid_order():
    # The same numbers with VDS running fastest instead of VGS: the right count, in the wrong order.
    swapped = tables.Grid(vgs=GRID.vds, vds=GRID.vgs, vsb=GRID.vsb, l=GRID.l, processes=GRID.processes)
    with pytest.raises(UlucapError, match="grid order"):
        tables.parse_sweep(_wrdata(grid=swapped), GRID, sky130, "nfet", "test")


def test_parse_sweep_rejects_a_pfet_swept_with_nfet_signs():
    with pytest.raises(UlucapError, match="grid order"):
        tables.parse_sweep(_wrdata("pfet", sign=1.0), GRID, sky130, "pfet", "test")


def test_parse_sweep_rejects_a_wrong_l():
    text = _wrdata().replace(" 1.00000000e-06 ", " 2.00000000e-06 ")
    with pytest.raises(UlucapError, match="l = 2e-06"):
        tables.parse_sweep(text, GRID, sky130, "nfet", "test")


def test_ngspice_error_fails_the_sweep(tmp_path):
    kit = types.SimpleNamespace(**{name: getattr(sky130, name) for name in dir(sky130) if name.isupper()},
                                model_lib=sky130.model_lib, spiceinit_lines=sky130.spiceinit_lines)
    kit.NFET = "sky130_fd_pr__nfet_nokit"
    with pytest.raises(UlucapError):
        tables.sweep(kit, "nfet", "tt", GRID, tmp_path / "run")
    assert (tmp_path / "run" / "deck.log").is_file()


def test_unknown_kit_and_bad_jobs(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert cli.main(["tables", "--jobs", "0", "--out", str(tmp_path)]) == 2
    with pytest.raises(BadInput, match="temperature"):
        tables.deck(sky130, "nfet", "sf", GRID)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_current_sweep_reproduces_the_fixture(tmp_path, device):
    # A few points of the committed table, swept again by the code as it is now (two L, so alterparam runs).
    grid = tables.Grid(vgs=(0.9, 1.2, 1.5), vds=(0.9, 1.5), vsb=(0.3, 0.9), l=(1.0, 2.0), processes=("tt",))
    found = tables.sweep(sky130, device, "tt", grid, tmp_path / "run")
    table = tables.Table.load(CASES, device, "tt")
    for il, l in enumerate(grid.l):
        for iv, vsb in enumerate(grid.vsb):
            for ig, vgs in enumerate(grid.vgs):
                for jd, vds in enumerate(grid.vds):
                    for q in tables.QUANTITIES:
                        assert found[q][il, iv, ig, jd] == pytest.approx(table.lookup(q, l, vgs, vds, vsb), rel=1e-6)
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
    _fake_ngspice(monkeypatch, _replace_field(_wrdata("pfet"), 9, 4, id_value))  # line 9: a row of block 2
    if fails:
        with pytest.raises(UlucapError, match="not positive"):
            tables.sweep(sky130, "pfet", "tt", GRID, tmp_path)
        assert (tmp_path / tables.SWEEP).exists()  # kept for the post-mortem
    else:
        assert tables.sweep(sky130, "pfet", "tt", GRID, tmp_path)["id"].min() == pytest.approx(1e-31)


def test_sweep_never_reads_an_old_output(tmp_path, monkeypatch):
    (tmp_path / tables.SWEEP).write_text(_wrdata())
    _fake_ngspice(monkeypatch, None)
    with pytest.raises(UlucapError, match="wrote no"):
        tables.sweep(sky130, "nfet", "tt", GRID, tmp_path)
