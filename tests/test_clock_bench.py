# ------------------------------------------------------------------
# test_clock_bench.py: clock bench on PWL macromodels
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from ulucap import benches, ngspice
from ulucap.benches import clock as clock_bench
from ulucap.errors import UlucapError
from ulucap.kit import sky130

CASES  = Path(__file__).parent / "cases" / "clock"
DESIGN = {"vdd": 3.3, "vcm": 1.2, "ibias": 1e-6, "spec": {"fclk": 1e6, "vth": 2.2}}
TOLERANCE = 0.1    # ns
HIGH      = 492.0  # ns, each phase above 2.1 V with gaps of 8 ns


def run(tmp_path, case, shared=True, **options):
    netlists = [CASES / f"{case}.spice"] + ([CASES / "phases.spice"] if shared else [])
    deck = benches.render("clock", clock_bench.context(DESIGN, netlists=netlists, **options))
    return ngspice.values(ngspice.run(deck, tmp_path / case, sky130.spiceinit_lines()))


def failed(figures):
    return (figures["gap_ns"] == -1000 and figures["overlap_ns"] == 1000 and figures["lead_ns"] == -1000
            and figures["p1_high_ns"] == -1000 and figures["p2_high_ns"] == -1000)


# ------------------------------------------------------------------
# known gaps, least over transitions, phases and periods
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, gap", [
    ("gap_8", 8.0), ("gap_zero", 0.0), ("overlap_rise", -1.0), ("overlap_fall", -1.0),
    ("rise_8_fall_12", 8.0), ("rise_12_fall_8", 8.0),
    ("p1e_first", 6.0), ("p1e_after", 8.0),
    ("late_first", 5.0), ("late_last", 5.0),
])
def test_gap_of_known_timing(tmp_path, case, gap):
    figures = run(tmp_path, case)
    assert figures["gap_ns"] == pytest.approx(gap, abs=TOLERANCE)
    assert figures["overlap_ns"] == pytest.approx(max(0.0, -gap), abs=TOLERANCE)


def test_high_times_of_known_timing(tmp_path):
    figures = run(tmp_path, "rise_8_fall_12")
    assert figures["p1_high_ns"] == pytest.approx(500 - 8, abs=TOLERANCE)
    assert figures["p2_high_ns"] == pytest.approx(500 - 12, abs=TOLERANCE)


# ------------------------------------------------------------------
# known leads and skews
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, lead", [("gap_8", 5.0), ("lead_1p9", 1.9), ("lead_2p1", 2.1),
                                        ("hold_first", 2.0), ("hold_last", 2.0)])
def test_lead_of_known_timing(tmp_path, case, lead):
    figures = run(tmp_path, case)
    assert figures["lead_ns"] == pytest.approx(lead, abs=TOLERANCE / 2)
    assert figures["gap_ns"] == pytest.approx(8.0, abs=TOLERANCE)


@pytest.mark.parametrize("case, skew", [("gap_8", 0.0), ("skew_1", 1.0)])
def test_skew_of_known_timing(tmp_path, case, skew):
    assert run(tmp_path, case)["skew_ns"] == pytest.approx(skew, abs=TOLERANCE)


# ------------------------------------------------------------------
# waveforms that must fail
# ------------------------------------------------------------------

def test_phase_that_never_rises_fails(tmp_path):
    assert failed(run(tmp_path, "stuck_p2"))


def test_floating_phase_fails(tmp_path):
    assert failed(run(tmp_path, "floating_p1", shared=False))


def test_missing_phase_fails(tmp_path):
    with pytest.raises(UlucapError, match="ngspice failed"):
        run(tmp_path, "missing_p1e", shared=False)


# ------------------------------------------------------------------
# the deck and its context
# ------------------------------------------------------------------

def test_deck_reads_the_lead_engineers_probes_and_parameters():
    deck = benches.render("clock", clock_bench.context(DESIGN, netlists=["lif_neuron.spice"]))
    assert deck.startswith("clock: ")
    assert "xdut vdd vss vddd clk rst vin vcm vth ibias spike lif_neuron" in deck
    for probe in ("p1", "p1e", "p2", "p1b", "p2b"):
        assert f"v(xdut.{probe})" in deck
    assert ".param vdd=3.3 vddd=1.8 fclk=1000000" in deck
    assert "tran 5e-09 $&stop 0 5e-09" in deck
    assert ".lib" not in deck and ".temp" not in deck


# the bench's own tolerance, after the configuration's line, and the run's cost at the end of .control
def test_deck_sets_its_own_tolerance():
    deck = benches.render("clock", clock_bench.context(DESIGN, netlists=["lif_neuron.spice"],
                                                       spice_options="reltol=1e-3"))
    lines = deck.splitlines()
    options = [line for line in lines if line.startswith(".option")]
    assert options == [".options reltol=1e-3", ".options reltol=1e-4 trtol=7"]
    assert lines.index(options[-1]) < lines.index(".control")
    assert lines[lines.index(".endc") - 1] == "rusage totalcputime"


@pytest.mark.parametrize("max_step, refused", [(5e-9, False), (5.1e-9, True)])
def test_time_step_past_the_limit_is_refused(max_step, refused):
    context = clock_bench.context(DESIGN, netlists=["x.spice"], max_step=max_step)
    if refused:
        with pytest.raises(UlucapError, match="5 ns or less"):
            benches.render("clock", context)
    else:
        assert benches.render("clock", context).splitlines()[-1] == ".end"


def test_fewer_than_four_periods_are_refused():
    with pytest.raises(UlucapError, match="at least 4 periods"):
        benches.render("clock", clock_bench.context(DESIGN, netlists=["x.spice"], periods=3))


@pytest.mark.parametrize("design, message", [
    ({"vdd": 3.3, "ibias": 1e-6, "spec": {"fclk": 1e6, "vth": 2.2}}, "no vcm"),
    ({**DESIGN, "vcm": "1.2"}, "not a positive number"),
    ({**DESIGN, "spec": {"fclk": 1e6, "vth": 1.0}}, "at or below vcm"),
])
def test_missing_or_garbled_design_fails(design, message):
    with pytest.raises(UlucapError, match=message):
        clock_bench.context(design, netlists=["x.spice"])
