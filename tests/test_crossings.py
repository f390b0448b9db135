# ------------------------------------------------------------------
# test_crossings.py: the OTA's ota_dc bench at the corner crossings
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from ulucap import benches, crossings
from ulucap.benches import ota_dc
from ulucap.crossings import BEGIN, END, Crossing, Row
from ulucap.errors import BadInput, UlucapError
from ulucap.kit import sky130

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "ota_dc"
LEVELS = (1.2, 1.5, 1.8, 2.1)
LOW    = (("vddd", 1.62), ("fclk", 1e6))
HIGH   = (("vddd", 1.98), ("fclk", 1e6))

# The six crossings of the specification's corners, written out
SIX = [Crossing("ss_cold",       "ss", -40.0, 2.97, "high", "high", LOW),
       Crossing("ff_hot",        "ff",  85.0, 2.97, "low",  "low",  LOW),
       Crossing("ss_rc_low_lv",  "ss",  85.0, 2.97, "low",  "low",  LOW),
       Crossing("ss_rc_low_hv",  "ss",  85.0, 3.63, "low",  "low",  HIGH),
       Crossing("ff_rc_high_lv", "ff", -40.0, 2.97, "high", "high", LOW),
       Crossing("ff_rc_high_hv", "ff", -40.0, 3.63, "high", "high", HIGH)]

KIT_ORDER = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
             "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ss.spice",
             "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
             "rescap/res_high__cap_high__lin.spice"]

BENCH = "ota_dc: a bench\n.param vdd=3.3\nVdd vdd 0 {vdd}\n.control\nop\n.endc\n.end\n"


def fake_kit(folder, leave_out=None):
    combined = folder / "sky130A" / "libs.tech" / "combined"
    for name in KIT_ORDER:
        if name != leave_out:
            (combined / name).parent.mkdir(parents=True, exist_ok=True)
            (combined / name).write_text("* kit file\n")
    return folder


def row(gains, crossing=SIX[0], a0=1e4):
    return Row(crossing, LEVELS[:len(gains)], tuple(gains), a0, 100.0, 8.0)


def macro_context(netlist):
    return {"model_lib": None, "netlist": str(netlist), "tolerance": ota_dc.TOLERANCE, "vcm": 1.2, "ibias": 1e-6,
            "c_load": 2e-13, "levels": list(LEVELS), "weight": 0.1, "fclk": 1e6, "tau_request": 0.1}


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

def test_six_crossings_of_the_specification():
    config = crossings.load_config("signoff/lif_neuron.toml", ROOT)
    assert crossings.crossings(config) == SIX
    assert crossings.gain_floor(config) == 60.0


@pytest.mark.parametrize("corner, message", [
    ({"name": "ss_lv", "process": "ss", "vdd": 2.97, "temp": 85}, "no ff corner"),
    ({"name": "ss_lv", "process": "ss", "vdd": "2.97 V", "temp": 85}, "must be numbers"),
    ({"name": "ss_lv", "process": "ss", "vdd": 2.97}, "no temp"),
])
def test_garbled_corners_fail(corner, message):
    with pytest.raises(BadInput, match=message):
        crossings.crossings({"corner": [corner]})


@pytest.mark.parametrize("text", [None, b"corner = [", b'include = "signoff/none.toml"', b"name = \"\xff\""])
def test_missing_or_garbled_configuration_fails(tmp_path, text):
    path = tmp_path / "lif_neuron.toml"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(BadInput):
        crossings.load_config(path, tmp_path)


def test_no_gain_row_fails():
    with pytest.raises(BadInput, match="ota_dc.gain_db"):
        crossings.gain_floor({"spec": [{"name": "weight", "figure": "weight.weight_err_pct", "min": -2}]})


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def test_header_of_ss_cold(tmp_path):
    kit = fake_kit(tmp_path)
    lines = crossings.deck(SIX[0], BENCH, kit, "reltol=1e-5").splitlines()
    combined = kit / "sky130A" / "libs.tech" / "combined"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f".include {combined / name}" for name in KIT_ORDER]

    assert lines[0].startswith("* crossing ss_cold")
    assert "ota_dc: a bench" not in lines
    assert lines.index(".option seed=1 reltol=1e-5") > lines.index(includes[-1])
    assert [line for line in lines if line.startswith(".temp")] == [".temp -40"]
    assert lines.index(".param vdd=3.3") < max(k for k, line in enumerate(lines) if line == ".param vdd=2.97")
    assert lines.index(".param vdd=3.3") < max(k for k, line in enumerate(lines) if line == ".param vddd=1.62")
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1


# the bench's own tolerance comes after the crossing's options, so it holds whatever the configuration sets
def test_bench_tolerance_follows_the_crossing_options(tmp_path):
    text = benches.render(crossings.BENCH, macro_context(CASES / "gain_80db.spice"))
    lines = crossings.deck(SIX[0], text, fake_kit(tmp_path), "reltol=1e-3").splitlines()
    assert lines.index(".option seed=1 reltol=1e-3") < lines.index(".options reltol=1e-5 trtol=1")


def test_missing_kit_file_fails(tmp_path):
    kit = fake_kit(tmp_path, leave_out="corners/ss/specialized_cells.spice")
    with pytest.raises(BadInput, match="specialized_cells"):
        crossings.deck(SIX[0], BENCH, kit, "")


def test_bench_without_end_fails(tmp_path):
    with pytest.raises(UlucapError, match=".end"):
        crossings.deck(SIX[0], BENCH.replace(".end\n", ""), fake_kit(tmp_path), "")


# ------------------------------------------------------------------
# Runs on macromodels
# ------------------------------------------------------------------

def test_constant_80db_at_a_crossing(tmp_path):
    [found] = crossings.run_all([SIX[1]], macro_context(CASES / "gain_80db.spice"), tmp_path, sky130.pdk_root(),
                                "reltol=1e-5", 1)
    assert (tmp_path / "ff_hot" / "deck.log").is_file()
    assert found.gains == pytest.approx([80.0] * len(LEVELS), abs=0.1)
    assert crossings.least(found.gains, found.levels)[0] == pytest.approx(80.0, abs=0.1)
    assert crossings.verdict(found, 60.0) == "meets 60 dB"


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(UlucapError, match="2 of 2 crossings did not run"):
        crossings.run_all(SIX[:2], macro_context(CASES / "garbled.spice"), tmp_path, sky130.pdk_root(), "", 2)


# ------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------

def log(gains, least, at, vdd=2.97, temp=-40):
    lines = [f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000"]
    lines += [f"gain_db_{k} = {gain}" for k, gain in enumerate(gains, 1)]
    lines += [f"gain_db = {least}", f"gain_db_min_level = {at}", "a0_harmonic = 5000", "tau_leak_ms = 50",
              "ota_current_ua = 8", f"crossing_vdd = {vdd}"]
    return "\n".join(lines) + "\n"


def test_read_row():
    found = crossings.read_row(SIX[0], log([70, 65], 65, 1.5), LEVELS[:2])
    assert found.gains == (70, 65)
    assert (found.a0, found.tau_ms, found.current) == (5000, 50, 8)


@pytest.mark.parametrize("text, message", [
    (log([70, 65], 70, 1.2), "not the least"),
    (log([70, 65], 65, 1.2), "not the least"),
    (log([70, 65], 65, 1.5, vdd=3.3), "applied VDD"),
    (log([70, 65], 65, 1.5, temp=27), "ran at"),
    (log([70, 65], 65, 1.5).replace("a0_harmonic = 5000\n", ""), "no a0_harmonic"),
    (log([70], 70, 1.2), "no gain_db_2"),
    (log([70, 65], 65.0001, 1.5), "not the least"),
    (log([70, 65], 65, 1.5, vdd=2.970002), "applied VDD"),
])
def test_bad_run_fails(text, message):
    with pytest.raises(UlucapError, match=message):
        crossings.read_row(SIX[0], text, LEVELS[:2])


@pytest.mark.parametrize("text", [log([70, 65], 65.00001, 1.5), log([70, 65], 65, 1.5, vdd=2.9700005)])
def test_run_just_inside_the_read_limits(text):
    assert crossings.read_row(SIX[0], text, LEVELS[:2]).gains == (70, 65)


# ------------------------------------------------------------------
# Verdict, least and summary
# ------------------------------------------------------------------

@pytest.mark.parametrize("gains, expected", [([70, 59.99], "misses"), ([60.01, 70], "meets 60 dB"),
                                             ([60.0, 70], "meets 60 dB"), ([70, -1000], "stops working"),
                                             ([-1000, 70], "stops working")])
def test_verdict(gains, expected):
    assert crossings.verdict(row(gains), 60.0) == expected


@pytest.mark.parametrize("gains, expected", [((70, 65), (65, 1.5)), ((65, 70), (65, 1.2)),
                                             ((65, 65), (65, 1.2))])
def test_least_in_both_orders(gains, expected):
    assert crossings.least(gains, LEVELS[:2]) == expected


@pytest.mark.parametrize("first, second, name", [((70, 72), (66, 68), "ff_hot"), ((66, 68), (70, 72), "ss_cold")])
def test_summary_names_the_least_crossing(first, second, name):
    text = crossings.summary([row(first, SIX[0]), row(second, SIX[1])], 60.0)
    assert f"is 66.00 dB, at {name} (1.200 V)." in text
    assert "Every crossing meets 60 dB." in text


def test_summary_leaves_out_a_crossing_that_stops_working():
    rows = [row((70, -1000), SIX[0], a0=0), row((59.5, 68), SIX[1])]
    text = crossings.summary(rows, 60.0)
    assert "is 59.50 dB, at ff_hot (1.200 V)" in text
    assert "At ss_cold the OTA stops working: the output is first not held at 1.500 V." in text
    assert "At ff_hot the gain misses 60 dB by 0.50 dB at 1.200 V." in text
    lines = crossings.table_rows(rows, 60.0)
    assert lines[0].endswith("| not held at 1 of 2 levels | 1.500 | n/a | n/a | n/a | 8.00 | stops working |")
    assert "| 59.50 | 1.200 | -0.50 |" in lines[1] and lines[1].endswith("| misses |")


def test_table_states_the_reading_and_names_the_run():
    rows = [row((75.0 - k, 80.0), crossing) for k, crossing in enumerate(SIX)]
    text = crossings.table(rows, 60.0, {"date": "2025-01-31", "commit": "abc1234+changes",
                                        "command": "python -m ulucap.crossings signoff/lif_neuron.toml"})
    assert ("Slow silicon is run cold (ss, -40 C) with high R and C, and fast silicon hot (ff, 85 C) with low "
            "R and C, each at 2.97 V.") in text
    assert "ss at 85 C with low R and C, and ff at -40 C with high R and C." in text
    assert "is 70.00 dB, at ff_rc_high_hv (1.200 V)." in text
    assert text.rstrip().endswith("Generated by `make crossings` (ulucap/crossings.py) on 2025-01-31, at commit "
                                  "abc1234+changes, with `python -m ulucap.crossings signoff/lif_neuron.toml`.")
    assert sum(line.startswith("| ss_rc_low_hv | ss | 85 | 3.63 | low | low | 72.00 |")
               for line in text.splitlines()) == 1


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

DOC = f"# OTA\n\n## 8. Crossings\n\nText before.\n\n{BEGIN}\nold table\n{END}\n\nText after.\n"


def test_writer_replaces_only_between_the_markers(tmp_path):
    path = tmp_path / "ota_fc.md"
    path.write_text(DOC)
    crossings.write_doc(path, "new table\n")
    crossings.write_doc(path, "newer table\n")
    assert path.read_text() == DOC.replace("old table\n", "\nnewer table\n\n")
    assert [file.name for file in tmp_path.iterdir()] == ["ota_fc.md"]


@pytest.mark.parametrize("text", [DOC.replace(BEGIN + "\n", ""), DOC.replace(END + "\n", ""),
                                  DOC.replace(BEGIN, "@").replace(END, BEGIN).replace("@", END),
                                  DOC + BEGIN + "\n" + END + "\n"])
def test_writer_refuses_bad_markers(tmp_path, text):
    path = tmp_path / "ota_fc.md"
    path.write_text(text)
    with pytest.raises(BadInput, match="ota_fc.md"):
        crossings.write_doc(path, "new table\n")
    assert path.read_text() == text


def test_writer_refuses_a_missing_doc(tmp_path):
    with pytest.raises(BadInput, match="no document"):
        crossings.write_doc(tmp_path / "ota_fc.md", "new table\n")
    assert not (tmp_path / "ota_fc.md").exists()


def test_command_line_fails_before_any_run_on_a_missing_doc(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code = crossings.main([str(ROOT / "signoff" / "lif_neuron.toml"), "--point", str(tmp_path / "neuron"),
                           "--doc", str(tmp_path / "ota_fc.md"), "--jobs", "1"])
    assert code == 2
    assert "ota_fc.md" in capsys.readouterr().err
    assert not (tmp_path / "neuron").exists()
