from pathlib import Path

import pytest

from bolift import liberty, margins

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def library():
    return liberty.read(CASES / "margins_small.lib")


def test_hold_is_the_worse_edge_in_either_order(library):
    holds = margins.hold_table(library, "rx")
    # rise larger at one point, fall larger at another
    assert holds[(0.05, 0.05)] == pytest.approx(0.10)
    assert holds[(0.05, 0.5)] == pytest.approx(0.25)
    assert holds[(0.5, 0.05)] == pytest.approx(0.13)
    assert holds[(0.5, 0.5)] == pytest.approx(0.22)


def test_clock_to_q_is_the_faster_edge_and_lightest_load(library):
    # rise faster at the fast clock, fall faster at the slow one
    assert margins.fastest_clock_to_q(library, "feeder_fast", 0.05) == pytest.approx(0.131)
    assert margins.fastest_clock_to_q(library, "feeder_fast", 0.5) == pytest.approx(0.26)


def test_margin_just_either_side_of_zero(library):
    found = margins.hold_margins(library, "rx", [(library, "feeder_fast")])
    fast_clock = [margin for margin in found if margin.clock_slew_ns == 0.05]
    assert sorted(round(margin.margin_ns, 6) for margin in fast_clock) == [0.001, 0.031]
    assert margins.worst(found).margin_ns == pytest.approx(0.001)


def test_worst_over_feeders_in_either_order(library):
    one = margins.hold_margins(library, "rx", [(library, "feeder_fast"), (library, "feeder_slow")])
    two = margins.hold_margins(library, "rx", [(library, "feeder_slow"), (library, "feeder_fast")])
    assert margins.worst(one).feeder == margins.worst(two).feeder == "feeder_fast"
    assert margins.worst(one, "feeder_slow").margin_ns == pytest.approx(0.3 - 0.13)


def test_own_clock_to_q_against_own_hold(library):
    own = margins.worst(margins.hold_margins(library, "rx", [(library, "rx")]))
    assert own.margin_ns == pytest.approx(0.30 - 0.13)


def test_negative_margin_is_reported(library, tmp_path):
    text = (CASES / "margins_small.lib").read_text().replace('"0.131, 0.2"', '"0.129, 0.2"')
    path = tmp_path / "short.lib"
    path.write_text(text)
    short = liberty.read(path)
    assert margins.worst(margins.hold_margins(short, "rx", [(short, "feeder_fast")])).margin_ns == pytest.approx(-0.001)


@pytest.mark.parametrize("cell, message", [("missing", "no cell"), ("no_hold", "hold_rising")])
def test_missing_parts_fail(library, cell, message):
    with pytest.raises(margins.MarginError, match=message):
        margins.hold_table(library, cell)


def test_garbled_table_fails(library, tmp_path):
    text = (CASES / "margins_small.lib").read_text().replace('values ("0.10, 0.20", "0.12, 0.22");', 'values ("0.10, 0.20");')
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(margins.MarginError, match="values"):
        margins.hold_table(liberty.read(path), "rx")


def test_clock_slew_outside_the_feeder_table_fails(library):
    with pytest.raises(margins.MarginError, match="outside"):
        margins.fastest_clock_to_q(library, "feeder_fast", 2.5)


def test_worst_of_nothing_fails(library):
    with pytest.raises(margins.MarginError):
        margins.worst([], "feeder_fast")
