import math
import re
import subprocess
from pathlib import Path

import pytest

from bolift import liberty as reader
from bolift.characterise import deck, library, liberty, measure, run, settings, waveform
from bolift.characterise.__main__ import main, max_capacitance_of
from bolift.characterise.kinds import INVERTER, RVS_INVERTER, KindError, kind_of
from bolift.characterise.settings import Corner

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = deck.columns(INVERTER)
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25, "lib/bolift_typ_1p20V_25C.lib")
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, "lib/bolift_slow_1p08V_125C.lib")


# ngspice output

def trace_text(rows=20, header=" ".join(COLUMNS)):
    lines = [header]
    for index in range(rows):
        time = index * 1e-11
        lines.append(f" {time:.6e} {1.2 * index / rows:.6e} {1.2 - 1.2 * index / rows:.6e} 0 -1e-6")
    return "\n".join(lines) + "\n"


def test_trace_is_read(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(trace_text())
    trace = measure.read_trace(path, COLUMNS)
    assert len(trace.time) == 20
    assert trace.output[0] == 1.2
    assert trace.vdd_current[3] == -1e-6


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1.200000e+00", "1.2oo", 1), "not a number"),
    (lambda text: text.replace(" 0 -1e-6\n", " 0\n", 1), "5 fields|4 fields"),
    (lambda text: text.replace("time v(a)", "time", 1), "is not the columns"),
    (lambda text: text.replace("v(a) v(y)", "v(y) v(a)", 1), "is not the columns"),
    (lambda text: text.replace(" 0 -1e-6\n", " 0 nan\n", 1), "not finite"),
    (lambda text: "", "is empty"),
    (lambda text: "\n".join(text.splitlines()[:4]), "only 3 time points"),
])
def test_garbled_trace_fails(tmp_path, change, message):
    path = tmp_path / "garbled.txt"
    path.write_text(change(trace_text()))
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_trace(path, COLUMNS)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read ngspice output"):
        measure.read_trace(tmp_path / "none.txt", COLUMNS)


def leakage_log(low="3.1E-10 3.1E-10 1.2", high="2.5E-10 2.4E-10 0.096"):
    return f"Circuit: leakage\nleakage low {low}\nleakage high {high}\nngspice-45 done\n"


def test_leakage_log_is_read():
    found = measure.parse_leakage(leakage_log(), "case")
    assert found["high"] == measure.Leakage(2.5e-10, 2.4e-10, 0.096)
    assert found["low"].level == 1.2


@pytest.mark.parametrize("log, message", [
    (leakage_log().replace("leakage high 2.5E-10 2.4E-10 0.096\n", ""), "no leakage result with the input high"),
    (leakage_log(high="2.5E-10 x 0.096"), "not a number"),
    (leakage_log(high="2.5E-10 0.096"), "cannot read"),
    (leakage_log() + "leakage low 1 1 1\n", "second result"),
    (leakage_log() + "Error: no such vector power\n", "no such vector"),
    ("", "no leakage result"),
])
def test_bad_leakage_log_fails(log, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.parse_leakage(log, "case")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut a y vdd vss nocell",
    "meas tran tdelay failed!",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_ngspice_log_with_an_error_fails(line):
    with pytest.raises(run.RunError, match=re.escape(line.split()[0])):
        run.check_log(f"Circuit: deck\n{line}\nngspice-45 done\n", "case.log")


def test_edge_that_never_crosses_fails():
    time = [index * 1e-11 for index in range(50)]
    flat = measure.Trace(time, [1.2 * index / 49 for index in range(50)], [1.2] * 50, [0.0] * 50, [0.0] * 50)
    with pytest.raises(measure.MeasureError, match="output does not fall through 0.6 V"):
        measure.measure_edge(flat, 1.2, True, False, 1e-11, "case")


def test_rise_from_above_the_lower_threshold_fails():
    time = [index * 1e-11 for index in range(50)]
    high_low = measure.Trace(time, [1.2] * 50, [0.73] * 50, [0.0] * 50, [0.0] * 50)
    with pytest.raises(measure.MeasureError, match="starts its rise at 0.730 V, above the lower slew threshold"):
        measure.measure_edge(high_low, 1.2, False, True, 1e-10, "case")


def test_delay_and_slew_of_a_straight_edge():
    # input 0 to 1.2 V over 100 ps from 100 ps, output 1.2 to 0 V over 300 ps from 150 ps
    time = [index * 1e-12 for index in range(1000)]
    ramp = lambda t, start, span: min(max((t - start) / span, 0.0), 1.0)
    vin = [1.2 * ramp(t, 100e-12, 100e-12) for t in time]
    vout = [1.2 * (1 - ramp(t, 150e-12, 300e-12)) for t in time]
    trace = measure.Trace(time, vin, vout, [0.0] * 1000, [0.0] * 1000)
    edge = measure.measure_edge(trace, 1.2, True, False, 100e-12, "case")
    assert edge.delay == pytest.approx(150e-12, abs=1e-15)
    # 90% to 60% is 90 ps, which the library scale doubles
    assert edge.slew == pytest.approx(180e-12, abs=1e-15)


# thresholds and grid

def level(volts, load=0.065):
    return library.LowLevel("bo_clkinv_rvs_4", 0.0186, load, volts)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_low_level_just_inside_the_margin_passes(vdd):
    limit = settings.SLEW_LOWER_PCT / 100 * vdd - settings.LOW_LEVEL_MARGIN_V
    assert library.check_low_levels([level(limit - 0.001)], vdd, "case").volts == limit - 0.001


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_low_level_just_past_the_margin_fails(vdd):
    limit = settings.SLEW_LOWER_PCT / 100 * vdd - settings.LOW_LEVEL_MARGIN_V
    with pytest.raises(library.FigureError, match="less than 0.1 V under the lower slew threshold"):
        library.check_low_levels([level(0.2), level(limit + 0.001)], vdd, "case")


@pytest.mark.parametrize("order", [1, -1])
def test_highest_low_level_is_picked_in_either_order(order):
    levels = [level(0.31, 0.02), level(0.42, 0.13), level(0.38, 0.26)][::order]
    highest = library.check_low_levels(levels, 1.2, "case")
    assert (highest.volts, highest.load_pf) == (0.42, 0.13)


def test_no_low_level_fails():
    with pytest.raises(library.FigureError, match="no low level"):
        library.check_low_levels([], 1.2, "case")


def test_slew_thresholds_lie_inside_the_band_top_at_every_corner():
    # the band top of the specification is 0.50 V
    for corner in (TYP, SLOW):
        assert settings.SLEW_LOWER_PCT / 100 * corner.vdd - 0.50 >= settings.LOW_LEVEL_MARGIN_V


def test_grid():
    assert settings.check_index(settings.SLEWS_NS, "slews") == settings.SLEWS_NS
    assert settings.check_index(settings.LOADS_PF, "loads") == settings.LOADS_PF
    assert len(settings.SLEWS_NS) == len(settings.LOADS_PF) == 7
    # loads run from a few fF to well past the rated load of the 4x cells, which is a grid point
    assert settings.LOADS_PF[0] <= 0.005 and settings.LOADS_PF[-1] >= 4 * 0.065
    assert 0.065 in settings.LOADS_PF
    assert settings.REFERENCE_SLEW_NS in settings.SLEWS_NS


@pytest.mark.parametrize("values, message", [
    ([0.002, 0.02, 0.01], "does not increase"),
    ([0.002, 0.002], "does not increase"),
    ([0.0, 0.01], "not positive"),
    ([], "is empty"),
])
def test_bad_index_fails(values, message):
    with pytest.raises(settings.SettingsError, match=message):
        settings.check_index(values, "loads")


def test_ramp_is_the_slew_on_the_library_scale():
    # 60% to 90% of a straight ramp is 30% of it, and the library slew is twice that
    assert settings.ramp_ns(0.05) == pytest.approx(0.05 * 0.5 / 0.3)
    assert settings.ramp_ns(0.3) * 0.3 / settings.SLEW_DERATE == pytest.approx(0.3)


def arc(delays_ps, slews_ps):
    edges = [measure.Edge(d * 1e-12, s * 1e-12, 0.0, 0.0, 0.0, 0.0, 1e-9) for d, s in zip(delays_ps, slews_ps)]
    return run.ArcResult(job=None, edges=edges)


@pytest.mark.parametrize("order", [1, -1])
def test_pre_edge_time_takes_the_slowest_arc_in_either_order(order):
    # fall arc slower in delay, rise arc slower in slew, at the heavier load
    arcs = [arc([60, 400], [40, 300]), arc([30, 100], [50, 500])][::order]
    steps = library.pre_edge_steps(arcs, [0.002, 0.26])
    assert steps[0] == settings.STEP_NS
    assert steps[1] == pytest.approx(4 * 0.4 + 5 * 0.5)


def test_pre_edge_time_just_under_the_floor_stays_at_the_floor():
    below = (settings.STEP_NS - 0.001) / 9
    steps = library.pre_edge_steps([arc([below * 1000], [below * 1000])], [0.01])
    assert steps == (settings.STEP_NS,)


# Liberty tables

def table(values=None, index_1=(0.02, 0.1), index_2=(0.002, 0.065)):
    return library.Table(index_1, index_2, values or ((0.01, 0.02), (0.03, 0.04)))


def test_table_text_reads_back():
    lines = liberty.table_text("cell_rise", "delay_template", table(), "case", 0)
    assert lines[1] == '  index_1 ("0.02, 0.1");'
    assert '"0.03, 0.04"' in lines[-3]


@pytest.mark.parametrize("values, message", [
    (((0.01, None), (0.03, 0.04)), "no finite value"),
    (((0.01, math.nan), (0.03, 0.04)), "no finite value"),
    (((0.01,), (0.03, 0.04)), "row 0 has 1 values for 2 loads"),
    (((0.01, 0.02),), "1 rows for 2 slews"),
])
def test_table_with_missing_value_fails(values, message):
    with pytest.raises(liberty.LibertyWriteError, match=message):
        liberty.table_text("cell_rise", "delay_template", table(values), "case", 0)


@pytest.mark.parametrize("index_1, index_2", [((0.1, 0.02), (0.002, 0.065)), ((0.02, 0.1), (0.065, 0.002))])
def test_table_with_non_monotonic_index_fails(index_1, index_2):
    with pytest.raises(liberty.LibertyWriteError, match="does not increase"):
        liberty.table_text("cell_fall", "delay_template", table(index_1=index_1, index_2=index_2), "case", 0)


def figures(cell="bo_clkinv_rvs_4", kind=RVS_INVERTER):
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    return library.CellFigures(cell, kind, 18.144, 0.065, {name: table() for name in names},
                               0.0102, 0.0108, {True: 254.3, False: 244.8}, [])


def test_library_reads_back_with_thresholds(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(liberty.library_text("case", TYP, [figures()], (0.02, 0.1), (0.002, 0.065)))
    assert path.read_text().splitlines()[0] == liberty.FIRST_LINE
    read = reader.read(path)
    for edge in ("rise", "fall"):
        assert read.number(f"input_threshold_pct_{edge}") == 50
        assert read.number(f"output_threshold_pct_{edge}") == 50
        assert read.number(f"slew_lower_threshold_pct_{edge}") == 60
        assert read.number(f"slew_upper_threshold_pct_{edge}") == 90
    assert read.number("slew_derate_from_library") == 0.5
    cell = read.find("cell", "bo_clkinv_rvs_4")
    assert cell.find("pin", "A").number("rise_capacitance") == 0.0102
    assert cell.find("pin", "Y").number("max_capacitance") == 0.065
    timing = cell.find("pin", "Y").find("timing")
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert reader.table(timing.find("cell_fall")).at(0.1, 0.065) == pytest.approx(0.04)


def test_library_without_a_table_fails():
    broken = figures()
    del broken.tables["fall_power"]
    with pytest.raises(liberty.LibertyWriteError, match="no fall_power table"):
        liberty.library_text("case", TYP, [broken], (0.02, 0.1), (0.002, 0.065))


def test_library_with_a_table_off_the_grid_fails():
    with pytest.raises(liberty.LibertyWriteError, match="not the library's grid"):
        liberty.library_text("case", TYP, [figures()], (0.02, 0.2), (0.002, 0.065))


@pytest.mark.parametrize("name", ["bolift_typ_1p20V_25C.lib", "bolift_slow_1p08V_125C.lib"])
def test_committed_liberty_states_its_thresholds(name):
    path = ROOT / "lib" / name
    assert path.read_text().splitlines()[0] == liberty.FIRST_LINE
    read = reader.read(path)
    assert read.number("input_threshold_pct_rise") == read.number("output_threshold_pct_fall") == 50
    assert read.number("slew_lower_threshold_pct_rise") == 60
    assert read.number("slew_derate_from_library") == 0.5


# settings files

def test_corners_of_the_specification():
    corners = settings.read_corners(ROOT / "signoff" / "bolift.limits.toml")
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == [
        ("typ_1p20V_25C", "tt", 1.2, 25), ("slow_1p08V_125C", "ss", 1.08, 125)]


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.2\ntemp = 25\nlib = ['a.lib', 'b.lib']\n", "exactly one"),
    ("[[corner]]\nname = 'x'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 25\nlib = ['a.lib']\n", "process 'nokit'"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\ntemp = 25\nlib = ['a.lib']\n", "lacks or garbles"),
    ("kind = 'cells'\n", "has no"),
    ("[[corner]\n", "cannot read"),
])
def test_bad_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(settings.SettingsError, match=message):
        settings.read_corners(path)


def test_missing_corners_file_fails(tmp_path):
    with pytest.raises(settings.SettingsError, match="cannot read corners"):
        settings.read_corners(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("bo_clkinv_rvs_4 = -0.1\n", "not a positive number"),
    ("bo_clkinv_rvs_4 = '0.26'\n", "not a positive number"),
    ("bo_clkinv_rvs_4 = \n", "cannot read"),
])
def test_bad_max_capacitance_fails(tmp_path, text, message):
    path = tmp_path / "max.toml"
    path.write_text(text)
    with pytest.raises(settings.SettingsError, match=message):
        settings.read_max_capacitance(path)


def test_max_capacitance():
    assert settings.read_max_capacitance()["bo_clkinv_rvs_4"] > 0.065
    loads = settings.LOADS_PF
    assert max_capacitance_of("bo_clkinv_fvs_4", INVERTER, {}, loads) == loads[-1]
    with pytest.raises(settings.SettingsError, match="has no max_capacitance"):
        max_capacitance_of("bo_clkinv_rvs_4", RVS_INVERTER, {}, loads)
    with pytest.raises(settings.SettingsError, match="beyond the last load"):
        max_capacitance_of("bo_clkinv_rvs_4", RVS_INVERTER, {"bo_clkinv_rvs_4": loads[-1] * 1.01}, loads)


def test_unknown_cell_kind_fails():
    with pytest.raises(KindError, match="no characterisation kind for cell 'nocell'"):
        kind_of("nocell")


# netlists and tools

def test_ports_are_read_from_the_netlist():
    assert deck.subckt_ports(FIXTURES / "bo_clkinv_rvs_4.spice", "bo_clkinv_rvs_4") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (".subckt other A Y VDD VSS\n.ends\n", "has no .subckt bo_clkinv_rvs_4"),
    (".subckt bo_clkinv_rvs_4 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos\n", "never closed"),
])
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(deck.DeckError, match=message):
        deck.subckt_ports(path, "bo_clkinv_rvs_4")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="cannot read netlist"):
        deck.subckt_ports(tmp_path / "none.spice", "bo_clkinv_rvs_4")


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt bo_clkinv_rvs_4 A Z VDD VSS\n.ends\n")
    with pytest.raises(deck.DeckError, match="expected A Y VDD VSS"):
        deck.arc_deck("bo_clkinv_rvs_4", RVS_INVERTER, path, TYP, True, 0.0186, (0.002,), (2.5,), "case")


def test_kit_not_under_pdk_root_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(run.RunError, match="the kit's .spiceinit is missing"):
        run.spiceinit_path()


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(run.RunError, match="ngspice is not on PATH"):
        run.ngspice_path()


def test_time_out_fails(tmp_path, monkeypatch):
    def slow(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])
    monkeypatch.setattr(run.subprocess, "run", slow)
    with pytest.raises(run.RunError, match="did not finish in 5 s"):
        run.run_deck("* case\n.end\n", tmp_path, "case", run.spiceinit_path(), timeout=5)


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    netlist = tmp_path / "bo_clkinv_fvs_4.spice"
    netlist.write_text(".subckt bo_clkinv_fvs_4 A Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n")
    job = run.LeakageJob("bo_clkinv_fvs_4", INVERTER, netlist, TYP)
    with pytest.raises(run.RunError):
        run.run_leakage(job, tmp_path / "worker0", run.spiceinit_path())


# the state before an edge, against a deck that signoff wrote

def fixture_records():
    """(load in pF, PWL points, transient stop) of every record in signoff's pre-edge deck."""
    text = (FIXTURES / "signoff_arcs3_rvs_slow.sp").read_text()
    first = re.search(r"^va a 0 pwl\((.*?)\)\s*$", text, re.M | re.S).group(1).replace("+", " ")
    vectors = [first] + re.findall(r"^alter @va\[pwl\] = \[(.*?)\]", text, re.M)
    loads = [float(value) * 1e12 for value in re.findall(r"^alter cload_y = (\S+)", text, re.M)]
    stops = [float(value) for value in re.findall(r"^tran \S+ (\S+)", text, re.M)]
    records = []
    for vector, load, stop in zip(vectors, loads, stops):
        numbers = [float(value) for value in vector.split()]
        points = list(zip(numbers[0::2], numbers[1::2]))
        assert points[-1][0] == 1000
        records.append((load, points[:-1], stop))
    assert len(records) == 4
    return records


def tables_at_first_slew(load):
    """The fixture Liberty's delays and slews of both arcs at its first slew, as measured edges."""
    library_group = reader.read(CASES / "pre_edge_slow.lib")
    timing = library_group.find("cell", "bo_clkinv_rvs_4").find("pin", "Y").find("timing")
    tables = {name: reader.table(timing.find(name)) for name in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    first = tables["cell_rise"].index_1[0]
    arcs = []
    for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        edge = measure.Edge(tables[delay].at(first, load) * 1e-9, tables[slew].at(first, load) * 1e-9,
                            0.0, 0.0, 0.0, 0.0, 1e-9)
        arcs.append(run.ArcResult(job=None, edges=[edge]))
    return arcs


@pytest.mark.parametrize("record", range(4))
def test_pre_edge_state_matches_signoff_deck(record):
    load, points, stop = fixture_records()[record]
    step = library.pre_edge_steps(tables_at_first_slew(load), [load])[0]

    # the deck's measured edge is A falling, so Y rises from its low level
    ramp = points[4][0] - points[3][0]
    slew = ramp * 1e9 * (settings.SLEW_UPPER_PCT - settings.SLEW_LOWER_PCT) / 100 / settings.SLEW_DERATE
    ours = waveform.after_step(0.0, SLOW.vdd, False, slew, step)
    assert len(ours.points) == len(points)
    for (time, volts), (their_time, their_volts) in zip(ours.points, points):
        assert time == pytest.approx(their_time, abs=2e-15)
        assert volts == their_volts
    assert ours.stop == pytest.approx(stop, abs=2e-15)


def test_fixture_holds_both_the_floor_and_longer_pre_edge_times():
    steps = [library.pre_edge_steps(tables_at_first_slew(load), [load])[0] for load, _, _ in fixture_records()]
    assert steps[0] == settings.STEP_NS
    assert steps[-1] > 4 * settings.STEP_NS


# hand calculations

def one_edge(cell, kind, input_rises, load_pf, corner=TYP, tmp_path=None):
    job = run.ArcJob(cell, kind, FIXTURES / f"{cell}.spice", corner, input_rises, settings.SLEWS_NS[0],
                     (load_pf,), (settings.STEP_NS,))
    return run.run_arc(job, tmp_path, run.spiceinit_path()).edges[0]


def test_full_swing_energy_against_cv2(tmp_path):
    load = 0.26
    cv2 = load * 1e-12 * TYP.vdd ** 2
    rise = one_edge("bo_clkinv_fvs_4", INVERTER, False, load, tmp_path=tmp_path)
    fall = one_edge("bo_clkinv_fvs_4", INVERTER, True, load, tmp_path=tmp_path)

    # VDD charges the load on the rise only; the cell's own share is a few per cent at 260 fF
    assert 1.0 < rise.vdd_energy / cv2 < 1.1
    assert abs(fall.vdd_energy) < 0.05 * cv2
    internal = library.edge_energy(rise, True, load, TYP.vdd, 0.0)
    assert 0 < internal < 0.1 * cv2


def test_reduced_swing_energy_against_its_swing(tmp_path):
    load = 0.26
    rise = one_edge("bo_clkinv_rvs_4", RVS_INVERTER, False, load, tmp_path=tmp_path)

    # the load is charged from the low level only: C * VDD * (VDD - low)
    assert 0.3 < rise.start_level < 0.5
    swing = load * 1e-12 * TYP.vdd * (TYP.vdd - rise.start_level)
    assert 1.0 < rise.vdd_energy / swing < 1.15
    assert rise.vdd_energy < 0.75 * load * 1e-12 * TYP.vdd ** 2


def gate_estimate_ff(netlist, pin="A"):
    """Oxide capacitance W * L * eps / tox of every device gated by pin, plus the extracted wiring on it."""
    # tox of sg13_lv_nmos and sg13_lv_pmos in the kit's model cards (toxo)
    tox = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[2] == pin:
            values = dict(field.split("=") for field in fields[6:])
            width, length = (float(values[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
            total += width * length * 3.9 * 8.854e-12 / tox[fields[5]]
        elif fields and fields[0].startswith("C") and pin in fields[1:3]:
            total += float(fields[3])
    return total * 1e15


@pytest.mark.parametrize("cell, kind", [("bo_clkinv_fvs_4", INVERTER), ("bo_clkinv_rvs_4", RVS_INVERTER)])
def test_input_capacitance_against_gate_estimate(tmp_path, cell, kind):
    estimate = gate_estimate_ff(FIXTURES / f"{cell}.spice")
    assert 15 < estimate < 20
    for input_rises in (True, False):
        edge = one_edge(cell, kind, input_rises, 0.065, tmp_path=tmp_path)
        measured = abs(edge.input_charge) / TYP.vdd * 1e15
        # only the inverted part of each channel is charged over the swing, so the pin
        # shows 60 to 70% of the oxide estimate
        assert 0.5 < measured / estimate < 1.0


# command line

def test_missing_netlist_folder_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "lib"
    assert main([str(out), "--netlists", str(tmp_path / "none"), "--limits",
                 str(ROOT / "signoff" / "bolift.limits.toml"), "--lef", str(ROOT / "lef")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_cell_on_the_command_line_fails(tmp_path, capsys):
    assert main([str(tmp_path), "--cell", "nocell"]) == 1
    assert "unknown cell 'nocell'" in capsys.readouterr().err
