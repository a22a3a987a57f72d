import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from bolift import liberty as reader
from bolift.characterise import deck, library, liberty, measure, run, settings, waveform
from bolift.characterise.kinds import NMOS_CLOCKED_FLOP as FLOP
from bolift.characterise.settings import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "bo_dff_nclk.spice"
TYP_LIBERTY = ROOT / "lib" / "bolift_typ_1p20V_25C.lib"
SLOW_LIBERTY = ROOT / "lib" / "bolift_slow_1p08V_125C.lib"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25, "lib/bolift_typ_1p20V_25C.lib")
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, "lib/bolift_slow_1p08V_125C.lib")
NS = 1e-9
PS = 1e-12


def crossings(points, level):
    """Times (s) at which a PWL list of (s, V) passes level, with the sense of each."""
    found = []
    for (time, volts), (next_time, next_volts) in zip(points, points[1:]):
        if (volts - level) * (next_volts - level) < 0 or (volts != level and next_volts == level):
            at = time + (level - volts) / (next_volts - volts) * (next_time - time)
            found.append((at, next_volts > volts))
    return found


# thresholds that the Liberty states

def threshold_attributes(group):
    return {name: group.number(name) for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")}


EXPECTED_THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 60, "slew_lower_threshold_pct_fall": 60,
    "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90,
    "slew_derate_from_library": 0.5,
}


@pytest.mark.parametrize("path", [TYP_LIBERTY, SLOW_LIBERTY], ids=lambda path: path.stem)
def test_committed_liberty_states_half_vdd(path):
    assert threshold_attributes(reader.read(path, cells=[])) == EXPECTED_THRESHOLDS


def test_written_header_states_half_vdd(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text("\n".join(liberty.header_lines("case", SLOW, (0.02, 0.1), (0.002, 0.065))) + "\n}\n")
    assert threshold_attributes(reader.read(path)) == EXPECTED_THRESHOLDS
    assert settings.delay_level(SLOW.vdd) == pytest.approx(0.54)


# where the searches take CLK

@pytest.mark.parametrize("corner", [TYP, SLOW], ids=lambda corner: corner.name)
@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_constraint_is_taken_where_clock_passes_half_vdd(corner, timing_type):
    trial = waveform.constraint_trial(timing_type, 0.5, corner.vdd, True, 0.0186, 0.3294)
    # a 0.549 ns ramp from 0.5 V passes 50% of VDD (0.6 V tt, 0.54 V ss) 0.1/0.7 or 0.04/0.58 of the way along
    lead = (corner.vdd / 2 - 0.5) / (corner.vdd - 0.5)
    assert trial.clock_offset == pytest.approx((0.5 - lead) * 0.549 * NS, abs=0.01 * PS)
    shift = 0.3 * NS
    clock = [(time + (shift if moves else 0.0), volts) for time, volts, moves in trial.clock]
    data = [(time + (shift if moves else 0.0), volts) for time, volts, moves in trial.data]
    clock_at_half = [time for time, rising in crossings(clock, corner.vdd / 2) if rising][-1]
    data_at_half = crossings(data, corner.vdd / 2)[-1][0]
    if timing_type == "setup_rising":
        assert trial.figure(shift) == pytest.approx(clock_at_half - data_at_half, abs=0.01 * PS)
        assert trial.clock_reference + shift == pytest.approx(clock_at_half, abs=0.01 * PS)
    else:
        assert trial.figure(shift) == pytest.approx(data_at_half - clock_at_half, abs=0.01 * PS)
        assert trial.clock_reference == pytest.approx(clock_at_half, abs=0.01 * PS)


def flop_netlist(tmp_path):
    path = tmp_path / "bo_dff_nclk.spice"
    path.write_text(".subckt bo_dff_nclk D CLK Q VDD VSS\n.ends\n")
    return path


@pytest.mark.parametrize("timing_type, moving", [("setup_rising", " + shift_now"), ("hold_rising", "")])
def test_search_deck_delay_starts_at_half_vdd(tmp_path, timing_type, moving):
    text, trial, _ = deck.search_deck("bo_dff_nclk", FLOP, flop_netlist(tmp_path), TYP, timing_type, True,
                                      0.0186, 0.3294, 0.001, 2.5, 3, 0.6, "case")
    assert f"let delay = last_cross - ({trial.clock_reference:.10g}{moving})" in text
    assert trial.clock_reference < trial.clock_middle - 0.19 * NS


def test_search_result_is_the_figure_between_half_vdd_points(tmp_path, monkeypatch):
    job = run.SearchJob("bo_dff_nclk", FLOP, flop_netlist(tmp_path), TYP, "setup_rising", True, 0.0186, 0.3294,
                        0.001, 2.5)
    found = measure.SearchResult(0.5 * NS, 0.3 * NS, ())
    monkeypatch.setattr(run, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(measure, "parse_search", lambda *args, **kwargs: found)
    result = run.run_search(job, tmp_path, None)
    # the shift runs from middle to middle; CLK passes 0.6 V 196.1 ps before its middle
    assert result.value == pytest.approx(0.5 * NS - 0.196071 * NS, abs=0.01 * PS)
    hold = run.run_search(replace(job, timing_type="hold_rising"), tmp_path, None)
    assert hold.value == pytest.approx(0.5 * NS + 0.196071 * NS, abs=0.01 * PS)


# one grid point of clock to Q in a deck of its own

SPOT_DECK = CASES / "dff_clock_to_q_tt.sp"
SPOT_SLEW_NS, SPOT_LOAD_PF = 0.3294, 0.01
SPOT_NAMES = ("rise_at_vdd_half", "fall_at_vdd_half", "rise_at_swing_middle", "fall_at_swing_middle")


@pytest.fixture(scope="module")
def spot(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED}: run 'make extracted' first")
    assert deck.subckt_ports(EXTRACTED, "bo_dff_nclk") == ["D", "CLK", "Q", "VDD", "VSS"]
    folder = tmp_path_factory.mktemp("spot")
    shutil.copy(EXTRACTED, folder / "bo_dff_nclk.spice")
    log = run.run_deck(SPOT_DECK.read_text(), folder, "spot", run.spiceinit_path())
    return measure.parse_measures(log, SPOT_NAMES, str(folder / "spot.log"))


def liberty_delay(kind):
    cell = reader.read(TYP_LIBERTY, ["bo_dff_nclk"]).find("cell", "bo_dff_nclk")
    timing = cell.find("pin", "Q").find("timing")
    assert timing.attributes["related_pin"].strip('"') == "CLK"
    return reader.table(timing.find(kind)).at(SPOT_SLEW_NS, SPOT_LOAD_PF) * NS


def test_spot_deck_is_at_a_grid_point():
    cell = reader.read(TYP_LIBERTY, ["bo_dff_nclk"]).find("cell", "bo_dff_nclk")
    table = reader.table(cell.find("pin", "Q").find("timing").find("cell_rise"))
    assert SPOT_SLEW_NS in table.index_1 and SPOT_LOAD_PF in table.index_2
    # 0.3294 ns on the 60%-span scale is a ramp of 0.549 ns over the swing
    assert settings.ramp_ns(SPOT_SLEW_NS) == pytest.approx(10.8235 - 10.2745)
    assert "10.2745n 0.5 10.8235n 1.2" in SPOT_DECK.read_text()


@pytest.mark.parametrize("measured, kind", [("rise_at_vdd_half", "cell_rise"), ("fall_at_vdd_half", "cell_fall")])
def test_clock_to_q_from_half_vdd_agrees_with_the_typical_liberty(spot, measured, kind):
    table = liberty_delay(kind)
    assert measure.agrees(spot[measured], table), \
        f"{measured} {spot[measured] / PS:.1f} ps, {kind} {table / PS:.1f} ps"


@pytest.mark.parametrize("measured, kind", [("rise_at_swing_middle", "cell_rise"),
                                            ("fall_at_swing_middle", "cell_fall")])
def test_clock_to_q_from_the_swing_middle_disagrees(spot, measured, kind):
    # a Liberty referred to the middle of CLK's swing would pass here and fail above
    assert not measure.agrees(spot[measured], liberty_delay(kind))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_two_references_lie_a_hand_calculation_apart(spot, edge):
    # 0.25 V of a 0.7 V swing on a 549 ps ramp
    apart = spot[f"{edge}_at_vdd_half"] - spot[f"{edge}_at_swing_middle"]
    assert apart == pytest.approx(0.549 * NS * 0.25 / 0.7, abs=0.2 * PS)


@pytest.mark.parametrize("table_ps, measured_ps, agree", [
    (400, 419.99, True), (400, 420.01, False), (400, 380.01, True), (400, 379.99, False),
    (20, 21.99, True), (20, 22.01, False), (20, 18.01, True), (20, 17.99, False),
])
def test_agreement_is_five_percent_or_two_ps(table_ps, measured_ps, agree):
    assert measure.agrees(measured_ps * PS, table_ps * PS) is agree


MEASURES = ("Circuit: * case\n"
            "rise_at_vdd_half    =  4.210000e-10 targ=  1.077e-08 trig=  1.035e-08\n"
            "fall_at_vdd_half    =  4.420000e-10 targ=  1.079e-08 trig=  1.035e-08\n")


def test_measures_are_read():
    assert measure.parse_measures(MEASURES, ("rise_at_vdd_half", "fall_at_vdd_half"), "case") == {
        "rise_at_vdd_half": pytest.approx(4.21e-10), "fall_at_vdd_half": pytest.approx(4.42e-10)}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("fall_at_vdd_half    =  4.420000e-10", "fall_at_vdd_half = x4.42e-10"), "not a number"),
    (lambda text: text.replace("fall_at_vdd_half", "fall_at_other"), "no result for fall_at_vdd_half"),
    (lambda text: text + "rise_at_vdd_half = 1e-10\n", "second result"),
    (lambda text: text + "rise_at_vdd_half = nan\n", "not finite"),
    (lambda text: text + "Error: measure  fall_at_vdd_half  :  failed\n", "failed"),
    (lambda text: "", "no result"),
])
def test_garbled_measures_fail(edit, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.parse_measures(edit(MEASURES), ("rise_at_vdd_half", "fall_at_vdd_half"), "case")


# pulse widths

def pulse(phase, corner=TYP, slew_ns=0.3294):
    return waveform.pulse_trial(phase, 0.5, corner.vdd, True, slew_ns).pulse


@pytest.mark.parametrize("phase, rest", [("high", 0.5), ("low", 1.2)])
def test_pulse_below_zero_width_turns_back_before_the_threshold(phase, rest):
    points = pulse(phase).points(-0.02 * NS)
    assert crossings(points, 0.6) == []
    # the two ramps would have passed 0.6 V 20 ps apart, so the pulse turns back 10 ps, 0.0128 V, short of it
    assert abs(points[1][1] - 0.6) == pytest.approx(0.01 * 0.7 / 0.549)
    assert min(rest, 0.6) < points[1][1] < max(rest, 0.6)


@pytest.mark.parametrize("phase", ["high", "low"])
@pytest.mark.parametrize("width_ns", [0.05, 0.3, 1.2])
def test_pulse_width_lies_between_half_vdd_points(phase, width_ns):
    shape = pulse(phase)
    points = shape.points(width_ns * NS)
    found = crossings(points, 0.6)
    assert len(found) == 2
    (first, first_rises), (second, second_rises) = found
    assert (first_rises, second_rises) == ((True, False) if phase == "high" else (False, True))
    assert second - first == pytest.approx(width_ns * NS, abs=0.2 * PS)
    # both ramps keep the slope of a 0.7 V swing in 0.549 ns, but for the 0.1 ps top of a narrow pulse
    slope = 0.7 / (0.549 * NS)
    for (time, volts), (next_time, next_volts) in ((points[0], points[1]), (points[2], points[3])):
        assert abs(next_volts - volts) / (next_time - time) == pytest.approx(slope, rel=1e-3)


def test_narrow_pulses_turn_back_before_the_far_level():
    high, low = pulse("high"), pulse("low")
    # a high pulse from 0.5 V reaches VDD at 0.941 ns between 0.6 V points, a low one reaches 0.5 V at 0.157 ns
    assert high.full == pytest.approx(2 * 0.6 / 0.7 * 0.549 * NS)
    assert low.full == pytest.approx(2 * 0.1 / 0.7 * 0.549 * NS)
    assert high.points(0.3 * NS)[1][1] == pytest.approx(0.6 + 0.15 * 0.7 / 0.549)
    assert high.points(high.full + 1 * PS)[1][1] == pytest.approx(1.2)
    assert low.points(0.1 * NS)[1][1] == pytest.approx(0.6 - 0.05 * 0.7 / 0.549)
    assert low.points(low.full + 1 * PS)[1][1] == pytest.approx(0.5)
    assert high.points(0.0)[1][1] == pytest.approx(0.6)


def test_data_turns_in_the_phase_before_the_pulse():
    high = waveform.pulse_trial("high", 0.5, 1.2, True, 0.0186)
    low = waveform.pulse_trial("low", 0.5, 1.2, False, 0.0186)
    for trial, clock_level in ((high, 0.5), (low, 1.2)):
        data_middle = crossings(trial.data, 0.6)[-1][0]
        clock = trial.clock_points(1 * NS)
        before = [volts for time, volts in clock if time <= data_middle][-1]
        after = [volts for time, volts in clock if time >= data_middle][0]
        assert before == after == clock_level
        assert trial.reference > data_middle + 2 * NS
    assert high.captured_high and not low.captured_high


def test_unknown_phase_fails():
    with pytest.raises(settings.SettingsError, match="unknown pulse phase 'middle'"):
        waveform.pulse_trial("middle", 0.5, 1.2, True, 0.0186)


@pytest.mark.parametrize("phase", ["high", "low"])
def test_pulse_deck_expressions_give_the_same_pulse_in_ngspice(tmp_path, phase):
    # a second simulation of the deck's PWL expressions, against Pulse.points
    trial = waveform.pulse_trial(phase, 0.5, 1.2, True, 0.3294)
    shape = trial.pulse
    start = shape.leave - shape.lead * shape.span - 1 * PS
    extreme = "max" if phase == "high" else "min"
    lines = ["* pulse geometry", ".param width=1n", f"vclk clk 0 {deck.pulse_pwl(trial)}", "rclk clk 0 1k",
             ".control"]
    widths = (0.0004 * NS, 0.3 * NS, shape.full + 0.2 * NS)
    for number, width in enumerate(widths):
        first, second = ("rise", "fall") if phase == "high" else ("fall", "rise")
        lines += [f"alterparam width = {width:.10g}", "reset",
                  f"tran 0.1p {shape.leave + width + 0.5 * NS:.10g}",
                  f"meas tran leave{number} when v(clk)=0.6 {first}=1 td={start:.10g}",
                  f"meas tran back{number} when v(clk)=0.6 {second}=1 td={start:.10g}",
                  f"meas tran apex{number} {extreme} v(clk) from={start:.10g}",
                  f'echo "pulse {number} $&leave{number} $&back{number} $&apex{number}"', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    log = run.run_deck("\n".join(lines), tmp_path, "geometry", run.spiceinit_path())
    rows = [line.split() for line in log.splitlines() if line.startswith("pulse ")]
    assert len(rows) == len(widths)
    for (_, _, leave, back, apex), width in zip(rows, widths):
        points = shape.points(width)
        assert float(leave) == pytest.approx(shape.leave, abs=0.2 * PS)
        assert float(back) - float(leave) == pytest.approx(width, abs=0.2 * PS)
        assert float(apex) == pytest.approx(points[1][1], abs=1e-3)


def pulse_log(failing, passing, far, boundary, steps=settings.SEARCH_STEPS, far_delay=400 * PS, edit=None):
    """The log of a pulse search whose cell captures within the push-out exactly at widths above boundary."""
    limit = measure.push_out_limit(far_delay, settings.PUSH_OUT)
    low, high = failing, passing
    trials = [(-1, far)]
    for number in range(steps):
        middle = (low + high) / 2
        trials.append((number, middle))
        if middle >= boundary:
            high = middle
        else:
            low = middle
    lines = ["Circuit: pulse"]
    for number, width in trials:
        if width >= boundary:
            lines.append(f"search {number} {width:.6E} 1.2 1 {far_delay if number < 0 else limit * 0.999:.6E}")
        else:
            lines.append(f"search {number} {width:.6E} 2.1E-05 0 0")
    text = "\n".join(lines) + "\nngspice-45 done\n"
    return edit(text) if edit else text


def pulse_search(boundary, edit=None, phase="high"):
    trial = waveform.pulse_trial(phase, 0.5, 1.2, True, 0.0186)
    failing, passing, far = waveform.pulse_range(trial, settings.SEARCH_REACH_NS)
    log = pulse_log(failing, passing, far, boundary, edit=edit)
    return measure.parse_search(log, "case", settings.SEARCH_STEPS, failing, passing, far, 1.2, True,
                                settings.PUSH_OUT), (failing, passing, far)


@pytest.mark.parametrize("phase, lead", [("high", 0.1 / 0.7), ("low", 0.6 / 0.7)])
def test_pulse_range_starts_with_a_pulse_that_hardly_leaves_its_level(phase, lead):
    trial = waveform.pulse_trial(phase, 0.5, 1.2, True, 0.0186)
    failing, passing, far = waveform.pulse_range(trial, settings.SEARCH_REACH_NS)
    # a 31 ps ramp passes 0.6 V lead of the way along; the failing pulse turns back 1 ps after it starts
    assert failing == pytest.approx(2 * (1 * PS - lead * 0.031 * NS))
    points = trial.pulse.points(failing)
    assert points[1][0] - points[0][0] == pytest.approx(1 * PS)
    assert abs(points[1][1] - points[0][1]) == pytest.approx(0.7 / 31)
    assert passing == pytest.approx(trial.pulse.full + settings.SEARCH_REACH_NS * NS)
    assert far == pytest.approx(trial.pulse.full + settings.STEP_NS * NS)
    with pytest.raises(settings.SettingsError, match="narrower than the least"):
        trial.pulse.points(failing - 0.01 * PS)


@pytest.mark.parametrize("phase", ["high", "low"])
def test_pulse_search_finds_the_boundary_within_its_resolution(phase):
    boundary = 123.4 * PS
    result, (failing, passing, _) = pulse_search(boundary, phase=phase)
    assert boundary <= result.value < boundary + (passing - failing) / 2 ** settings.SEARCH_STEPS


def test_pulse_boundary_just_past_the_search_range_fails():
    failing, passing, _ = pulse_search(100 * PS)[1]
    resolution = (passing - failing) / 2 ** settings.SEARCH_STEPS
    # just inside at the bottom only the lowest trial fails, just inside at the top only the highest passes
    assert pulse_search(failing + 1.5 * resolution)[0].value == pytest.approx(failing + 2 * resolution)
    assert pulse_search(passing - 1.5 * resolution)[0].value == pytest.approx(passing - resolution)
    with pytest.raises(measure.MeasureError, match="below the search range"):
        pulse_search(failing - 0.1 * PS)
    with pytest.raises(measure.MeasureError, match="just under the top of the search range"):
        pulse_search(passing - 0.1 * PS)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^search 5 .*\n", "", text, flags=re.M), "expected the far trial"),
    (lambda text: text.replace("search 3 ", "search 3 7", 1), "the bisection asks for"),
    (lambda text: re.sub(r"^(search 2 \S+) (\S+)", r"\1 z\2", text, flags=re.M), "not a number"),
    (lambda text: text + "Error: no such vector last_cross\n", "no such vector"),
    (lambda text: text.replace("search -1 ", "search -1 1 ", 1), "cannot read"),
    (lambda text: re.sub(r"^(search -1 \S+) 1\.2 1 \S+", r"\1 2.1E-05 0 0", text, flags=re.M),
     "does not capture even with the far shift"),
    (lambda text: "", "expected the far trial"),
])
def test_garbled_pulse_search_fails(edit, message):
    with pytest.raises(measure.MeasureError, match=message):
        pulse_search(123.4 * PS, edit=edit)


def result(width_ps):
    return measure.SearchResult(width_ps * PS, 400 * PS, ())


@pytest.mark.parametrize("order", [1, -1])
def test_widest_pulse_is_picked_in_either_order(order):
    results = dict(list({True: result(101.0), False: result(101.5)}.items())[::order])
    assert library.widest(results).value == pytest.approx(101.5 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_table_takes_the_wider_captured_value_at_each_slew(order):
    slews = (0.0186, 0.51636)
    values = {(True, 0.0186): 90.0, (False, 0.0186): 95.0, (True, 0.51636): 300.0, (False, 0.51636): 280.0}
    results = dict(list({("low", captured, slew): result(width) for (captured, slew), width in values.items()}
                        .items())[::order])
    table = library.pulse_table(results, "low", slews, "bo_dff_nclk", "case")
    assert table.values == pytest.approx((0.095, 0.3))
    assert table.index_1 == slews and table.index_2 == ()


@pytest.mark.parametrize("width_ps, written", [(-0.01, 0.0), (-400.0, 0.0), (0.01, 0.00001)])
def test_pulse_below_zero_is_written_as_zero(width_ps, written):
    results = {("low", captured, 2.5074): result(width_ps) for captured in (True, False)}
    table = library.pulse_table(results, "low", (2.5074,), "bo_dff_nclk", "case")
    assert table.values == pytest.approx((written,))


def test_missing_pulse_search_fails():
    with pytest.raises(library.FigureError, match="no high pulse search capturing 0 at slew 0.0186 ns"):
        library.pulse_table({("high", True, 0.0186): result(90)}, "high", (0.0186,), "bo_dff_nclk", "case")
    with pytest.raises(library.FigureError, match="no pulse width search"):
        library.widest({})


# one grid point of min_pulse_width against plain transients

MARGIN_PS = 5


def pulse_width_ns(kind, slew_ns):
    cell = reader.read(TYP_LIBERTY, ["bo_dff_nclk"]).find("cell", "bo_dff_nclk")
    timing = cell.find("pin", "CLK").find("timing")
    assert timing.attributes["timing_type"] == "min_pulse_width"
    return reader.table(timing.find(kind)).at(slew_ns, 0.0)


def pulse_runs(tmp_path, runs):
    """Plain transients of the extracted flip-flop at tt; runs is a list of (trial, width); Q's last crossing in each."""
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED}: run 'make extracted' first")
    lines = ["* pulse runs of bo_dff_nclk", ".lib cornerMOSlv.lib mos_tt", ".temp 25", f'.include "{EXTRACTED}"',
             "xdut d clk q vdd 0 bo_dff_nclk", "vvdd vdd 0 1.2", "cq q 0 1f",
             "vclk clk 0 pwl(0 0.5 1 0.5)", "vd d 0 pwl(0 0 1 0)", ".option klu reltol=1e-4", ".control"]
    for number, (trial, width) in enumerate(runs):
        lines += [f"alter @vclk[pwl] = [ {' '.join(f'{t:.9e} {v:.6g}' for t, v in trial.clock_points(width))} ]",
                  f"alter @vd[pwl] = [ {' '.join(f'{t:.9e} {v:.6g}' for t, v in trial.data)} ]",
                  f"tran 2p {trial.stop + width:.9e} 0 5p", f"wrdata run{number}.txt v(q)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    run.run_deck("\n".join(lines), tmp_path, "pulses", run.spiceinit_path())
    found = []
    for number, (trial, width) in enumerate(runs):
        rows = [[float(value) for value in line.split()]
                for line in (tmp_path / f"run{number}.txt").read_text().splitlines()[1:] if line.strip()]
        time, q = [row[0] for row in rows], [row[1] for row in rows]
        crossing = None
        for index in range(1, len(time)):
            if (q[index - 1] - 0.6) * (q[index] - 0.6) < 0:
                crossing = time[index - 1] + (0.6 - q[index - 1]) / (q[index] - q[index - 1]) * (time[index] - time[index - 1])
        if (q[-1] > 0.6) != trial.captured_high or crossing is None:
            found.append(None)
        else:
            found.append(crossing - trial.reference - (width if trial.phase == "low" else 0.0))
    return found


@pytest.mark.parametrize("phase, kind", [("high", "rise_constraint"), ("low", "fall_constraint")])
def test_pulse_width_point_against_plain_runs(tmp_path, phase, kind):
    # a pulse MARGIN_PS wider than the table captures both values within the push-out, one that much narrower
    # misses at least one of them, at the fastest slew of the typical corner
    width = pulse_width_ns(kind, 0.0186) * NS
    assert width > 2 * MARGIN_PS * PS
    runs = []
    for captured in (True, False):
        trial = waveform.pulse_trial(phase, 0.5, 1.2, captured, 0.0186)
        runs += [(trial, trial.pulse.full + settings.STEP_NS * NS), (trial, width + MARGIN_PS * PS),
                 (trial, width - MARGIN_PS * PS)]
    delays = pulse_runs(tmp_path, runs)
    missed = []
    for far, inside, outside in (delays[0:3], delays[3:6]):
        assert far is not None
        assert inside is not None and inside <= 1.1 * far
        missed.append(outside is None or outside > 1.1 * far)
    assert any(missed)
