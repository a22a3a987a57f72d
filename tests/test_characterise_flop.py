import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bolift import liberty as reader
from bolift.characterise import deck, library, liberty, measure, run, settings, waveform
from bolift.characterise.kinds import NMOS_CLOCKED_FLOP as FLOP
from bolift.characterise.settings import Corner

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "bo_dff_nclk.spice"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25, "lib/bolift_typ_1p20V_25C.lib")
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, "lib/bolift_slow_1p08V_125C.lib")
NS = 1e-9


# clock levels

def signoff_levels():
    configuration = tomllib.loads((ROOT / "signoff" / "bolift.toml").read_text())
    for cell in configuration.get("cell", []):
        if cell.get("name") == "bo_dff_nclk":
            return cell.get("levels", {}).get("CLK")
    return None


def test_clock_low_is_the_level_signoff_drives():
    levels = signoff_levels()
    assert levels is not None, "signoff/bolift.toml gives bo_dff_nclk no CLK levels"
    assert levels == [settings.CLOCK_LOW_V, "vdd"]
    assert FLOP.clock_low == settings.CLOCK_LOW_V == 0.5


def pwl_levels(text, source):
    """Every voltage of a pwl(...) line or 'alter @source[pwl]' vector of the named source."""
    levels = set()
    for found in re.finditer(rf"^{source} \S+ 0 pwl\(([^)]*)\)", text, re.M):
        numbers = found.group(1).replace("{", " ").replace("}", " ").split()
        levels |= {float(value) for value in numbers[1::2]}
    for found in re.finditer(rf"^alter @{source}\[pwl\] = \[(.*)\]", text, re.M):
        levels |= {float(value) for value in found.group(1).split()[1::2]}
    return levels


def flop_netlist(tmp_path):
    path = tmp_path / "bo_dff_nclk.spice"
    path.write_text(".subckt bo_dff_nclk D CLK Q VDD VSS\n.ends\n")
    return path


@pytest.mark.parametrize("corner", [TYP, SLOW], ids=lambda corner: corner.name)
def test_clock_levels_reach_every_deck(tmp_path, corner):
    netlist = flop_netlist(tmp_path)
    texts = [
        deck.flop_arc_deck("bo_dff_nclk", FLOP, netlist, corner, True, 0.0186, (0.001, 0.1), (2.5, 6.0), "arc")[0],
        deck.search_deck("bo_dff_nclk", FLOP, netlist, corner, "setup_rising", True, 0.0186, 0.51636,
                         0.001, 2.5, 3, 0.6, "setup")[0],
        deck.search_deck("bo_dff_nclk", FLOP, netlist, corner, "hold_rising", False, 2.5074, 2.5074,
                         0.001, 2.5, 3, 0.6, "hold")[0],
        deck.pin_deck("bo_dff_nclk", FLOP, netlist, corner, 0.3294, 2.5, "pins")[0],
        deck.state_decks("bo_dff_nclk", FLOP, netlist, corner, "states")[0],
    ]
    for text in texts:
        assert pwl_levels(text, "vclk") == {0.5, corner.vdd}
        assert pwl_levels(text, "vd") <= {0.0, corner.vdd}
    nodes = [("state", "* Intermediate Transient Solution\n.ic v(xdut.sb) = 1.2\n")] * len(deck.STATES)
    operating = deck.leakage_flop_deck("bo_dff_nclk", FLOP, netlist, corner, nodes)
    assert sorted(re.findall(r"^vclk clk 0 (\S+)$", operating, re.M)) == ["0.5"] * 4 + [f"{corner.vdd:g}"] * 4


def clock_edge_trace(low, delay_ps):
    """CLK from low to 1.2 V over 100 ps from 1 ns; Q falls through 0.6 V delay_ps after CLK is half way."""
    time = [index * 1e-12 for index in range(3000)]
    clock = [low + (1.2 - low) * min(max((t - 1e-9) / 100e-12, 0.0), 1.0) for t in time]
    middle = 1.05e-9 + delay_ps * 1e-12
    out = [1.2 * (1 - min(max((t - middle) / 100e-12 + 0.5, 0.0), 1.0)) for t in time]
    return measure.Trace(time, clock, out, [0.0] * 3000, [0.0] * 3000)


def test_clock_delay_is_taken_at_half_vdd():
    # CLK passes 0.6 V 100 ps * 0.1 / 0.7 into its ramp, 35.7 ps before the middle of its swing
    edge = measure.measure_edge(clock_edge_trace(0.5, 200), 1.2, True, False, 1e-9, "case")
    assert edge.delay == pytest.approx(200e-12 + 100e-12 * 0.25 / 0.7, abs=0.5e-12)
    # a full-swing clock has its middle at 0.6 V
    full = measure.measure_edge(clock_edge_trace(0.0, 200), 1.2, True, False, 1e-9, "case")
    assert full.delay == pytest.approx(200e-12, abs=0.5e-12)


# waveforms against a deck that signoff wrote

def fixture_records():
    """(CLK points, D points, load in pF, stop) of each run in signoff's flip-flop deck."""
    text = (FIXTURES / "signoff_arcs1_dff_typ.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)

    def points(words):
        numbers = [float(word) for word in words.split()]
        pairs = list(zip(numbers[0::2], numbers[1::2]))
        assert pairs[-1][0] == 1000
        return tuple(pairs[:-1])

    current = {name: points(re.search(rf"^v{name} {name} 0 pwl\((.*?)\)", joined, re.M).group(1))
               for name in ("clk", "d")}
    load, records = None, []
    for line in joined.splitlines():
        found = re.match(r"alter @v(clk|d)\[pwl\] = \[(.*)\]", line)
        if found:
            current[found.group(1)] = points(found.group(2))
        elif line.startswith("alter cload_q"):
            load = float(line.split("=")[1]) * 1e12
        elif line.startswith("tran "):
            records.append((current["clk"], current["d"], load, float(line.split()[2])))
    return records


def ramps(points):
    """(centre, span) in ns of each ramp of a PWL point list."""
    return [((start + end) / 2 / NS, (end - start) / NS)
            for (start, _), (end, _) in zip(points[1::2], points[2::2])]


def table_slew(span_ns):
    return span_ns * (settings.SLEW_UPPER_PCT - settings.SLEW_LOWER_PCT) / 100 / settings.SLEW_DERATE


def same_points(ours, theirs):
    assert len(ours) == len(theirs)
    for (time, volts), (their_time, their_volts) in zip(ours, theirs):
        assert time == pytest.approx(their_time, abs=2e-15)
        assert volts == pytest.approx(their_volts, abs=1e-9)


def shifted(points, shift):
    return tuple((time + (shift if moves else 0.0), volts) for time, volts, moves in points)


def classify(record):
    clock, data, _, _ = record
    clock_ramps, data_ramps = ramps(clock), ramps(data)
    if len(clock_ramps) != 3:
        return "other"
    step = clock_ramps[0][0]
    if len(data_ramps) == 2:
        return "hold"
    if len(data_ramps) == 1 and abs(data_ramps[0][0] - 3 * step) < 1e-6:
        return "delay"
    if len(data_ramps) == 1 and abs(data_ramps[0][0] - 3 * step - max(clock_ramps[2][1], data_ramps[0][1])) < 1e-6:
        return "setup"
    return "other"


def test_fixture_holds_each_kind_of_run():
    kinds = [classify(record) for record in fixture_records()]
    assert kinds.count("delay") >= 4
    assert kinds.count("setup") == 4
    assert kinds.count("hold") == 4


def test_delay_runs_match_signoff_deck():
    for record in fixture_records():
        if classify(record) != "delay":
            continue
        clock, data, load, stop = record
        step = ramps(clock)[0][0]
        measured = ramps(clock)[2]
        ours = waveform.capture(0.5, 1.2, data[0][1] < 0.6, table_slew(measured[1]), step)
        same_points(ours.clock, clock)
        same_points(ours.data, data)
        assert ours.stop == pytest.approx(stop, abs=2e-15)


def test_pre_edge_time_of_delay_runs_comes_from_the_tables():
    library_group = reader.read(CASES / "pre_edge_dff_typ.lib")
    timing = library_group.find("cell", "bo_dff_nclk").find("pin", "Q").find("timing")
    tables = {name: reader.table(timing.find(name))
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    first = tables["cell_rise"].index_1[0]
    checked = 0
    for record in fixture_records():
        if classify(record) != "delay":
            continue
        clock, _, load, _ = record
        edges = [run.ArcResult(job=None, edges=[measure.Edge(tables[delay].at(first, load) * 1e-9,
                                                             tables[slew].at(first, load) * 1e-9,
                                                             0.0, 0.0, 0.0, 0.0, 1e-9)])
                 for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))]
        assert library.pre_edge_steps(edges, [load])[0] == pytest.approx(ramps(clock)[0][0], abs=1e-6)
        checked += load > 0.05
    assert checked >= 1, "the fixture holds no run at a load where the pre-edge time exceeds the floor"


@pytest.mark.parametrize("timing_type", ["setup", "hold"])
def test_constraint_runs_match_signoff_deck(timing_type):
    for record in fixture_records():
        if classify(record) != timing_type:
            continue
        clock, data, _, stop = record
        step = ramps(clock)[0][0]
        clock_centre, clock_span = ramps(clock)[2]
        data_centre, data_span = ramps(data)[-1]
        if timing_type == "setup":
            data_rises, shift = data[-1][1] > 0.6, clock_centre - data_centre
        else:
            data_rises, shift = data[-1][1] > 0.6, data_centre - clock_centre
        trial = waveform.constraint_trial(f"{timing_type}_rising", 0.5, 1.2, data_rises, table_slew(data_span),
                                          table_slew(clock_span), step)
        same_points(shifted(trial.clock, shift * NS), clock)
        same_points(shifted(trial.data, shift * NS), data)
        assert trial.stop + max(shift, 0.0) * NS == pytest.approx(stop, abs=2e-15)


# search bookkeeping

FAILING, PASSING, FAR = -0.5e-9, 1.7e-9, 3.0e-9


def search_log(boundary, steps=settings.SEARCH_STEPS, far_delay=300e-12, edit=None):
    """The log of a search whose cell captures within the push-out exactly at shifts above boundary."""
    lines = ["Circuit: search"]
    limit = measure.push_out_limit(far_delay, settings.PUSH_OUT)
    low, high = FAILING, PASSING
    trials = [(-1, FAR)]
    for number in range(steps):
        middle = (low + high) / 2
        trials.append((number, middle))
        if middle >= boundary:
            high = middle
        else:
            low = middle
    for number, shift in trials:
        if shift >= boundary:
            delay = far_delay if number < 0 else limit * 0.999
            lines.append(f"search {number} {shift:.6E} 1.2 1 {delay:.6E}")
        else:
            lines.append(f"search {number} {shift:.6E} 5.9E-08 0 0")
    text = "\n".join(lines) + "\nngspice-45 done\n"
    return edit(text) if edit else text


def parse(log, steps=settings.SEARCH_STEPS):
    return measure.parse_search(log, "case", steps, FAILING, PASSING, FAR, 1.2, True, settings.PUSH_OUT)


def test_search_finds_the_boundary_within_its_resolution():
    boundary = 0.3217e-9
    result = parse(search_log(boundary))
    resolution = (PASSING - FAILING) / 2 ** settings.SEARCH_STEPS
    assert boundary <= result.value < boundary + resolution
    assert result.far_delay == pytest.approx(300e-12)
    assert len(result.trials) == settings.SEARCH_STEPS + 1


def test_search_runs_the_stated_count_of_steps():
    text = search_deck_text()
    assert f"while number < {settings.SEARCH_STEPS}" in text
    assert text.count("tran $&most $&stop") == 1
    assert text.count("alterparam shift = $&shift_now") == 1


def search_deck_text(tmp_path=None, timing_type="setup_rising"):
    netlist = flop_netlist(Path(tmp_path or os.environ.get("TMPDIR", "/tmp")))
    return deck.search_deck("bo_dff_nclk", FLOP, netlist, TYP, timing_type, True, 0.0186, 0.0186,
                            0.001, 2.5, settings.SEARCH_STEPS, settings.SEARCH_REACH_NS, "case")[0]


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^search 4 .*\n", "", text, flags=re.M), "expected the far trial"),
    (lambda text: text.replace("ngspice-45 done", "search 99 1E-10 1.2 1 3E-10\nngspice-45 done"), "expected the far trial"),
    (lambda text: text.replace("search 2 ", "search 2 9", 1), "the bisection asks for"),
    (lambda text: text + "meas tran last_cross failed!\n", "failed"),
    (lambda text: re.sub(r"^(search 3 \S+) (\S+)", r"\1 x\2", text, flags=re.M), "not a number"),
    (lambda text: re.sub(r"^(search \S+ \S+ 1\.2) 1 ", r"\1 2 ", text, count=1, flags=re.M), "neither 0 nor 1"),
    (lambda text: re.sub(r"^(search \S+ \S+ )1\.2 1 ", r"\g<1>0.1 1 ", text, count=1, flags=re.M), "says captured"),
    (lambda text: re.sub(r"^(search 6 .*)$", r"\1 7", text, flags=re.M), "cannot read"),
    (lambda text: "", "expected the far trial"),
])
def test_garbled_search_log_fails(edit, message):
    with pytest.raises(measure.MeasureError, match=message):
        parse(search_log(0.3217e-9, edit=edit))


def test_search_whose_far_trial_does_not_capture_fails():
    log = search_log(0.3217e-9).replace("search -1 3.000000E-09 1.2 1 3.000000E-10",
                                        "search -1 3.000000E-09 5.9E-08 0 0")
    assert log != search_log(0.3217e-9)
    with pytest.raises(measure.MeasureError, match="does not capture even with the far shift"):
        parse(log)


def test_boundary_outside_the_range_fails():
    with pytest.raises(measure.MeasureError, match="below the search range"):
        parse(search_log(FAILING - 1e-12))
    with pytest.raises(measure.MeasureError, match="just under the top of the search range"):
        parse(search_log(PASSING - 1e-13))


@pytest.mark.parametrize("far_delay", [300e-12, -40e-12])
def test_push_out_just_inside_passes_and_just_outside_fails(far_delay):
    limit = measure.push_out_limit(far_delay, settings.PUSH_OUT)
    assert limit == pytest.approx(far_delay + 0.1 * abs(far_delay))
    inside = measure.SearchTrial(0, 0.0, 1.2, True, limit - 1e-15)
    outside = measure.SearchTrial(0, 0.0, 1.2, True, limit + 1e-15)
    assert measure.trial_passes(inside, limit)
    assert not measure.trial_passes(outside, limit)
    assert not measure.trial_passes(measure.SearchTrial(0, 0.0, 0.0, False, 0.0), limit)


def test_deck_and_reader_use_the_same_push_out():
    text = search_deck_text()
    assert f"let limit = far_delay + abs(far_delay) * {settings.PUSH_OUT:g}" in text
    assert "if delay <= limit" in text


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_search_range_keeps_the_ramps_apart(timing_type, tmp_path):
    # the slowest slews at the shortest pre-edge time still leave the first D edge alone
    for data_slew in settings.CONSTRAINT_SLEWS_NS:
        for clock_slew in settings.CONSTRAINT_SLEWS_NS:
            deck.search_deck("bo_dff_nclk", FLOP, flop_netlist(tmp_path), TYP, timing_type, False,
                             data_slew, clock_slew, 0.001, settings.STEP_NS, 2, settings.SEARCH_REACH_NS, "case")


# the history of D before a clock edge

def edge(delay_ps):
    return measure.Edge(delay_ps * 1e-12, 1e-11, 0.0, 1.2, 0.0, 0.0, 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_history_is_picked_in_either_order(order):
    edges = dict(list({"low": edge(316.1), "high": edge(316.4)}.items())[::order])
    assert run.slowest_history(edges) == "high"


def test_no_history_fails():
    with pytest.raises(run.RunError, match="no history"):
        run.slowest_history({})


# leakage states

def states_log(edit=None):
    lines = [f"state {index} {2e-10 + index * 1e-12:.6E} {1.9e-10:.6E} 1.2" for index in range(len(deck.STATES))]
    text = "Circuit: leakage\n" + "\n".join(lines) + "\nngspice-45 done\n"
    return edit(text) if edit else text


def test_states_are_read_in_the_deck_order():
    found = measure.parse_states(states_log(), "case", deck.STATES)
    assert found[(False, False, False)].power == pytest.approx(2e-10)
    assert found[(True, True, True)].power == pytest.approx(2.07e-10)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("state 5 ", "state 4 "), "second result for state 4"),
    (lambda text: re.sub(r"^state 7 .*\n", "", text, flags=re.M), r"no leakage result for states \[7\]"),
    (lambda text: text.replace("state 3 2.03", "state 3 x2.03"), "not a number"),
    (lambda text: text.replace("state 2 ", "state 2 1 "), "cannot read"),
    (lambda text: text + "state 8 1 1 1\n", "no state 8"),
    (lambda text: text + "Error: singular matrix\n", "singular matrix"),
])
def test_bad_states_log_fails(edit, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.parse_states(states_log(edit), "case", deck.STATES)


def test_node_voltages_become_nodesets_inside_the_instance():
    text = "* Intermediate Transient Solution\n* Recorded at simulation time: 1e-08\n.ic v(xdut.sb) = 1.2\n.ic v(d) = 0\n"
    assert deck.nodesets(text, "x3", "case") == [".nodeset v(x3.xdut.sb)=1.2", ".nodeset v(x3.d)=0"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no node voltages"),
    (".ic v(xdut.sb) = high\n", "not a number"),
    (".ic xdut.sb 1.2\n", "cannot read"),
])
def test_bad_node_voltages_fail(text, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.nodesets(text, "x0", "case")


# pin edges

def pin_columns(moving=1.2):
    time = [index * 1e-11 for index in range(100)]
    volts = [min(max((t - 2e-10) / 1e-10, 0.0), 1.0) * moving for t in time]
    return {"time": time, "v(d)": volts, "i(vd)": [-1e-6] * 100, "i(vvdd)": [-2e-6] * 100}


def test_pin_edge_charge_and_energy():
    found = measure.pin_edge(pin_columns(), "d", 1.2, 0.0, 1e-10, 9e-10, "case")
    assert found.charge == pytest.approx(1e-6 * 8e-10)
    assert found.vdd_energy == pytest.approx(1.2 * 2e-6 * 8e-10)
    assert found.swing == 1.2


def test_pin_that_does_not_cross_its_swing_fails():
    with pytest.raises(measure.MeasureError, match="not over its swing"):
        measure.pin_edge(pin_columns(0.7), "d", 1.2, 0.0, 1e-10, 9e-10, "case")
    with pytest.raises(measure.MeasureError, match="lies outside the run"):
        measure.pin_edge(pin_columns(), "d", 1.2, 0.0, 1e-10, 2e-9, "case")


def test_pin_window_at_the_rounded_stop_is_kept():
    columns = pin_columns()
    stop = columns["time"][-1] * (1 + 4e-6)
    assert measure.pin_edge(columns, "d", 1.2, 0.0, 1e-10, stop, "case").window == pytest.approx(
        columns["time"][-1] - 1e-10)


# Liberty of a flip-flop

def grid_table(index_1, index_2, value):
    return library.Table(tuple(index_1), tuple(index_2), tuple((value,) * len(index_2) for _ in index_1))


def flop_figures():
    slews, loads, constraint = (0.02, 0.1), (0.001, 0.1), (0.02, 1.0)
    tables = {name: grid_table(slews, loads, 0.3) for name in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    constraints = {key: grid_table(constraint, constraint, 0.2 if key[0] == "setup_rising" else 0.1)
                   for key in library.CONSTRAINTS}
    pulse_widths = {"high": library.Table(constraint, (), (0.15, 1.7)), "low": library.Table(constraint, (), (0.08, 0.3))}
    energy = library.Table(slews, (), (0.001, 0.002))
    return library.FlopFigures(
        "bo_dff_nclk", FLOP, 47.174, 0.1, tables, constraints, pulse_widths,
        {(pin, rises): 0.002 for pin in ("clock", "data") for rises in (True, False)},
        {(pin, stored): (energy, energy) for pin in ("clock", "data") for stored in (False, True)},
        {state: 200.0 + index for index, state in enumerate(deck.STATES)}), slews, loads, constraint


def test_flop_liberty_reads_back(tmp_path):
    figures, slews, loads, constraint = flop_figures()
    path = tmp_path / "case.lib"
    path.write_text(liberty.library_text("case", TYP, [figures], slews, (0.002, 0.065), loads, constraint))
    cell = reader.read(path).find("cell", "bo_dff_nclk")
    flop = cell.find("ff")
    assert flop.name == "IQ,IQN"
    assert flop.attributes["clocked_on"] == '"CLK"' or flop.attributes["clocked_on"] == "CLK"
    assert flop.attributes["next_state"].strip('"') == "D"
    assert cell.find("pin", "CLK").attributes["clock"] == "true"
    assert cell.find("pin", "Q").attributes["function"].strip('"') == "IQ"
    timing = cell.find("pin", "Q").find("timing")
    assert timing.attributes["timing_type"] == "rising_edge"
    assert timing.attributes["related_pin"].strip('"') == "CLK"
    kinds = {group.attributes["timing_type"] for group in cell.find("pin", "D").all("timing")}
    assert kinds == {"setup_rising", "hold_rising"}
    whens = [group.attributes["when"].strip('"') for group in cell.all("leakage_power")]
    assert len(set(whens)) == 8 and "!CLK&D&Q" in whens
    pulse = cell.find("pin", "CLK").find("timing")
    assert pulse.attributes["timing_type"] == "min_pulse_width"
    assert pulse.attributes["related_pin"].strip('"') == "CLK"
    # rise_constraint is the high phase, fall_constraint the low phase
    for kind, values in (("rise_constraint", [0.15, 1.7]), ("fall_constraint", [0.08, 0.3])):
        table = reader.table(pulse.find(kind))
        assert table.index_1 == list(constraint)
        assert [row[0] for row in table.values] == values


def test_flop_liberty_without_a_pulse_width_fails():
    figures, slews, loads, constraint = flop_figures()
    del figures.pulse_widths["low"]
    with pytest.raises(liberty.LibertyWriteError, match="no min_pulse_width of the low phase"):
        liberty.library_text("case", TYP, [figures], slews, (0.002, 0.065), loads, constraint)


def test_flop_liberty_without_a_constraint_fails():
    figures, slews, loads, constraint = flop_figures()
    del figures.constraints[("hold_rising", False)]
    with pytest.raises(liberty.LibertyWriteError, match="no hold_rising table for D fall"):
        liberty.library_text("case", TYP, [figures], slews, (0.002, 0.065), loads, constraint)


def test_flop_liberty_off_the_constraint_grid_fails():
    figures, slews, loads, constraint = flop_figures()
    with pytest.raises(liberty.LibertyWriteError, match="not the constraint grid"):
        liberty.library_text("case", TYP, [figures], slews, (0.002, 0.065), loads, (0.02, 2.0))


def test_missing_search_fails_in_assembly():
    with pytest.raises(library.FigureError, match="no setup_rising search for D rise"):
        library.constraint_table({}, ("setup_rising", True), (0.02,), (0.02,), "bo_dff_nclk", "case")


# second simulation and hand calculations against the committed Liberty

TYP_LIBERTY = ROOT / "lib" / "bolift_typ_1p20V_25C.lib"
MARGIN_PS = 5
# a step and the 31 ps ramps between D and CLK, as the far trial of a search
FAR_PS = 2531.0


def kit_spiceinit():
    return run.spiceinit_path()


def flop_cell():
    return reader.read(TYP_LIBERTY, ["bo_dff_nclk"]).find("cell", "bo_dff_nclk")


def constraint_ps(timing_type, table_kind, slew_ns):
    timing = [group for group in flop_cell().find("pin", "D").all("timing")
              if group.attributes["timing_type"] == timing_type]
    assert len(timing) == 1
    return reader.table(timing[0].find(table_kind)).at(slew_ns, slew_ns) * 1e3


def direct_runs(tmp_path, runs):
    """Plain transients of the extracted flip-flop at tt; runs is a list of (CLK points, D points, stop)."""
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED}: run 'make extracted' first")
    lines = ["* direct runs of bo_dff_nclk", ".lib cornerMOSlv.lib mos_tt", ".temp 25", f'.include "{EXTRACTED}"',
             "xdut d clk q vdd 0 bo_dff_nclk", "vvdd vdd 0 1.2", "cq q 0 1f",
             "vclk clk 0 pwl(0 0.5 1 0.5)", "vd d 0 pwl(0 0 1 0)", ".option klu reltol=1e-4", ".control"]
    for number, (clock, data, stop) in enumerate(runs):
        lines += [f"alter @vclk[pwl] = [ {' '.join(f'{t:.6e} {v:g}' for t, v in clock)} ]",
                  f"alter @vd[pwl] = [ {' '.join(f'{t:.6e} {v:g}' for t, v in data)} ]",
                  f"tran 2p {stop:.6e} 0 10p", f"wrdata run{number}.txt v(clk) v(q)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    run.run_deck("\n".join(lines), tmp_path, "direct", kit_spiceinit())
    traces = []
    for number in range(len(runs)):
        rows = [[float(value) for value in line.split()]
                for line in (tmp_path / f"run{number}.txt").read_text().splitlines() if line.strip()]
        traces.append(([row[0] for row in rows], [row[3] for row in rows]))
    return traces


def q_delay(trace, clock_at_half, rising):
    """Last crossing of Q through 0.6 V in the given sense, after CLK passed 0.6 V, or None."""
    time, q = trace
    if (q[-1] > 0.6) != rising:
        return None
    found = None
    for index in range(1, len(time)):
        if (q[index - 1] - 0.6) * (q[index] - 0.6) < 0:
            found = time[index - 1] + (0.6 - q[index - 1]) / (q[index] - q[index - 1]) * (time[index] - time[index - 1])
    return found - clock_at_half


def ramp(start, low, high, span):
    return [(start, low), (start + span, high)]


# a CLK ramp from 0.5 V passes 0.6 V a seventh of the way along
CLOCK_LEAD = 0.1 / 0.7


def test_setup_point_against_a_direct_run(tmp_path):
    # D rises with a 31 ps ramp centred at 7.531 ns; CLK stores 0 at 2.5 ns, falls at 5 ns and passes
    # 0.6 V again 'setup' after D does
    setup = constraint_ps("setup_rising", "rise_constraint", 0.0186)
    span, half = 0.031e-9, 0.0155e-9
    data_middle = 7.531e-9
    runs = []
    shifts = (FAR_PS, setup + MARGIN_PS, setup - MARGIN_PS)
    for shift_ps in shifts:
        clock_start = data_middle + shift_ps * 1e-12 - CLOCK_LEAD * span
        clock = [(0, 0.5)] + ramp(2.5e-9 - 0.0417e-9, 0.5, 1.2, 0.0833e-9) + ramp(5e-9 - 0.0417e-9, 1.2, 0.5, 0.0833e-9) \
            + ramp(clock_start, 0.5, 1.2, span)
        data = [(0, 0.0)] + ramp(data_middle - half, 0.0, 1.2, span)
        runs.append((clock, data, clock_start + span + 2.5e-9))
    traces = direct_runs(tmp_path, runs)
    references = [data_middle + shift * 1e-12 for shift in shifts]
    far, inside, outside = (q_delay(trace, reference, True) for trace, reference in zip(traces, references))
    assert far is not None
    assert inside is not None and inside <= 1.1 * far
    assert outside is None or outside > 1.1 * far


def test_hold_point_against_a_direct_run(tmp_path):
    # D rises at 7.5 ns so that 1 is captured, then falls 'hold' after CLK passes 0.6 V on its ramp from 10.0155 ns
    hold = constraint_ps("hold_rising", "fall_constraint", 0.0186)
    span, half = 0.031e-9, 0.0155e-9
    clock_start = 10.031e-9 - half
    clock_at_half = clock_start + CLOCK_LEAD * span
    runs = []
    for shift_ps in (FAR_PS, hold + MARGIN_PS, hold - MARGIN_PS):
        clock = [(0, 0.5)] + ramp(2.5e-9 - 0.0417e-9, 0.5, 1.2, 0.0833e-9) + ramp(5e-9 - 0.0417e-9, 1.2, 0.5, 0.0833e-9) \
            + ramp(clock_start, 0.5, 1.2, span)
        late = clock_at_half + shift_ps * 1e-12
        data = [(0, 0.0)] + ramp(7.5e-9 - 0.0417e-9, 0.0, 1.2, 0.0833e-9) + ramp(late - half, 1.2, 0.0, span)
        runs.append((clock, data, max(late, clock_start) + 2.5e-9))
    far, inside, outside = (q_delay(trace, clock_at_half, True) for trace in direct_runs(tmp_path, runs))
    assert far is not None
    assert inside is not None and inside <= 1.1 * far
    assert outside is None or outside > 1.1 * far


def gate_estimate_ff(pin):
    """Oxide capacitance W * L * eps / tox of every device gated by pin, plus the extracted wiring on it."""
    tox = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED}: run 'make extracted' first")
    total, devices = 0.0, 0
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[2] == pin:
            values = dict(field.split("=") for field in fields[6:] if "=" in field)
            width, length = (float(values[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
            total += width * length * 3.9 * 8.854e-12 / tox[fields[5]]
            devices += 1
        elif fields and fields[0].startswith("C") and pin in fields[1:3]:
            total += float(fields[3])
    return total * 1e15, devices


@pytest.mark.parametrize("pin, gated", [("CLK", 4), ("D", 4)])
def test_pin_capacitance_against_gate_estimate(pin, gated):
    estimate, devices = gate_estimate_ff(pin)
    assert devices == gated
    measured = flop_cell().find("pin", pin).number("capacitance") * 1e3
    # only the inverted part of each channel is charged over the swing
    assert 0.5 < measured / estimate < 1.0


@pytest.mark.parametrize("kind", ["rise_power", "fall_power"])
def test_capture_energy_leaves_out_the_load(kind):
    group = [power for power in flop_cell().find("pin", "Q").all("internal_power")
             if power.attributes.get("related_pin", "").strip('"') == "CLK"][0]
    table = reader.table(group.find(kind))
    light, heavy = table.at(table.index_1[0], table.index_2[0]), table.at(table.index_1[0], table.index_2[-1])
    load_share = (table.index_2[-1] - table.index_2[0]) * 1.2 ** 2
    # a rising Q charges the load from VDD, which must not reach the table
    assert abs(heavy - light) < 0.1 * load_share
    assert 0.005 < light < 0.05


def leakage_pw(when):
    groups = [group for group in flop_cell().all("leakage_power") if group.attributes["when"].strip('"') == when]
    assert len(groups) == 1
    return float(groups[0].attributes["value"])


def device_current(tmp_path, text):
    lines = ["* devices", ".lib cornerMOSlv.lib mos_tt", ".temp 25", text, ".control", "op",
             "let current = -i(vtop)", "echo current = $&current", "quit", ".endc", ".end", ""]
    log = run.run_deck("\n".join(lines), tmp_path, "devices", kit_spiceinit())
    found = re.search(r"^current = (\S+)$", log, re.M)
    assert found, log
    return float(found.group(1))


def test_contest_current_is_the_restore_device(tmp_path):
    # CLK high with D opposite to Q: the 0.15/0.3 um restore PMOS drives the held node, which sits near VSS
    current = device_current(tmp_path, "xp node gate top top sg13_lv_pmos w=0.15u l=0.3u\n"
                                       "vtop top 0 1.2\nvgate gate 0 0\nvnode node 0 0.1")
    assert leakage_pw("CLK&D&!Q") * 1e-12 / 1.2 == pytest.approx(current, rel=0.3)
    assert leakage_pw("CLK&!D&Q") == pytest.approx(leakage_pw("CLK&D&!Q"), rel=0.02)


def test_idle_current_with_d_opposite_to_q_is_the_clocked_stack(tmp_path):
    # CLK at 0.50 V with D opposite to Q: one stack of two clocked devices holds VDD off the discharge path
    current = device_current(tmp_path, "xa top clk mid 0 sg13_lv_nmos w=0.3u l=0.13u\n"
                                       "xb mid clk 0 0 sg13_lv_nmos w=0.3u l=0.13u\n"
                                       "vtop top 0 1.2\nvclk clk 0 0.5")
    assert leakage_pw("!CLK&D&!Q") * 1e-12 / 1.2 == pytest.approx(current, rel=0.35)
    # with D equal to Q the data devices cut that path
    assert leakage_pw("!CLK&D&Q") < 0.01 * leakage_pw("!CLK&D&!Q")


@pytest.mark.parametrize("data_rises, table_kind", [(True, "cell_rise"), (False, "cell_fall")])
def test_data_turning_with_clock_high_gives_the_table_delay(tmp_path, data_rises, table_kind):
    # the history that the characteriser leaves out, at one grid point
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED}: run 'make extracted' first")
    timing = flop_cell().find("pin", "Q").find("timing")
    expected = reader.table(timing.find(table_kind)).at(0.0186, 0.01) * 1e-9
    job = run.FlopArcJob("bo_dff_nclk", FLOP, EXTRACTED, TYP, data_rises, 0.0186, (0.01,), (settings.STEP_NS,),
                         histories=("low", "high"))
    result = run.run_flop_arc(job, tmp_path, kit_spiceinit())
    for history in ("low", "high"):
        assert result.all_edges[(0.01, history)].delay == pytest.approx(expected, rel=0.01)
