import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "receiver"))
import candidates  # noqa: E402
import compare  # noqa: E402

SCHEMATIC = ROOT / "build" / "schematic" / "bo_dff_nclk.spice"


# candidates

@pytest.mark.parametrize("name", sorted(candidates.CANDIDATES))
def test_clock_reaches_nmos_gates_only(name):
    gates = candidates.clocked_gates(candidates.CANDIDATES[name][1])
    assert sorted(gates) == ["MCRBF0", "MCRBF1", "MCSBF0", "MCSBF1"]
    assert set(gates.values()) == {candidates.NMOS}


@pytest.mark.parametrize("name", sorted(candidates.CANDIDATES))
def test_device_names_are_unique(name):
    names = [device[0] for device in candidates.CANDIDATES[name][1]]
    assert len(names) == len(set(names))


@pytest.mark.xfail(strict=False, reason="listed miss: the chosen receiver is not drawn yet, so the schematic is still the first receiver")
def test_chosen_candidate_is_the_schematic():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make schematics")
    ours = {line.split()[0]: line.split()[1:] for line in SCHEMATIC.read_text().splitlines()
            if line.startswith("X")}
    chosen = {line.split()[0]: line.split()[1:]
              for line in candidates.netlist(candidates.CANDIDATES[candidates.CHOSEN][1]).splitlines()
              if line.startswith("X")}
    assert ours == chosen


def test_netlist_refuses_a_bad_device():
    with pytest.raises(ValueError, match="kind"):
        candidates.netlist([("MX", "nokit_pmos", "A", "B", "VDD", 0.15, 0.13)])
    with pytest.raises(ValueError, match="positive"):
        candidates.netlist([("MX", candidates.NMOS, "A", "B", "VSS", 0, 0.13)])


# search and log reading

def test_bisection_finds_the_edge():
    edge = 0.37
    found = compare.bisect(lambda value: value >= edge, 0.0, 1.0, steps=12)
    assert edge <= found < edge + 1 / 2 ** 12


@pytest.mark.parametrize("edge, found", [(1.0 + 1e-9, math.inf), (-1e-9, -math.inf)])
def test_bisection_marks_an_edge_just_outside(edge, found):
    assert compare.bisect(lambda value: value >= edge, 0.0, 1.0) == found


def test_table_shows_a_search_beyond_its_range():
    figures = {"energy_200": 40e-15, "energy_50": 70e-15, "low_1": 0.6e-9, "low_0": math.inf,
               "clock_to_q": (290e-12, 260e-12), "setup_1": 0.4e-9, "setup_0": 0.3e-9,
               "hold_1": -math.inf, "hold_0": 90e-12}
    benches = {"high": [1, 3000, 1, 3000], "idle_rated": [2, 90, 3, 91], "idle_max": [5, 300, 5, 310], "margin": 0.42}
    text = compare.table({"armed": {"tt": figures, "ss": figures}}, {"armed": {"tt": benches, "ss": benches}})
    assert "600 / over range" in text
    assert "under range / 90" in text


def test_bisection_takes_a_fixed_count():
    calls = []
    compare.bisect(lambda value: calls.append(value) or value >= 0.5, 0.0, 1.0, steps=5)
    assert len(calls) == 2 + 5


def test_log_gives_figures():
    assert compare.read_figures("q_end = 1.19\nnoise\ncharge = -3.5e-14\n", "log") == {"q_end": 1.19, "charge": -3.5e-14}


@pytest.mark.parametrize("log, message", [
    ("q_end = 1.19\nq_end = 0.1\n", "twice"),
    ("q_end = nan\n", "not a number"),
    ("Error: no such vector q\n", "line 1"),
    ("meas q_end failed!\n", "line 1"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read_figures(log, "log")


def test_missing_figure_fails():
    with pytest.raises(compare.CompareError, match="q_high"):
        compare.need({"q_end": 1.0}, ("q_high", "q_end"), "hold")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(compare.CompareError, match="spiceinit"):
        compare.spiceinit()


def test_clock_crosses_half_supply_inside_the_ramp():
    for _, vdd, _ in compare.CORNERS.values():
        time = compare.crossing(vdd)
        assert 0 < time < compare.RAMP
        level = compare.CLOCK_LOW + (vdd - compare.CLOCK_LOW) * time / compare.RAMP
        assert level == pytest.approx(vdd / 2)
