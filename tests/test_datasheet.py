import dataclasses
import re

import pytest

from pathlib import Path

from bolift import datasheet, liberty

CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_figures_keep_the_printed_order(tmp_path):
    path = write(tmp_path, HEADER + "low_band_lo,tt,0.2,V,layout\nlow_band_lo,tt,0.1,V,layout\nlow_band_lo,ss,0.3,V,layout\n")
    figures = datasheet.bench_figures(path)
    assert datasheet.figure(figures, "low_band_lo", "tt", 2) == [0.2, 0.1]
    assert datasheet.figure(figures, "low_band_lo", "ss") == 0.3


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run signoff first"):
        datasheet.bench_figures(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("vth;tt;0.4\n", "columns"),
    (HEADER + "vth,tt,low,V,layout\n", "not a number"),
    (HEADER + "vth,tt,,V,layout\n", "not a number"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.bench_figures(write(tmp_path, text))


def test_missing_or_miscounted_figure_fails(tmp_path):
    figures = datasheet.bench_figures(write(tmp_path, HEADER + "vth,tt,0.45,V,layout\n"))
    with pytest.raises(datasheet.DatasheetError, match="vth is missing at ss"):
        datasheet.figure(figures, "vth", "ss")
    with pytest.raises(datasheet.DatasheetError, match="expected 2 values, found 1"):
        datasheet.figure(figures, "vth", "tt", 2)


def test_cell_without_energy_tables_fails():
    library = liberty.read(CASES / "liberty_small.lib")
    with pytest.raises(datasheet.DatasheetError, match="no timing or internal_power"):
        datasheet.arc_figures(library, "inv_a", 0.005, slew_ns=0.05)
    with pytest.raises(datasheet.DatasheetError, match="no cell inv_c"):
        datasheet.arc_figures(library, "inv_c", 0.005)


def test_plot_places_higher_levels_higher():
    svg = datasheet.low_level_plot({"tt": [(50, 0.34), (400, 0.44)]}, "test")
    points = svg.split('points="')[1].split('"')[0].split()
    (x50, y50), (x400, y400) = [tuple(map(float, point.split(","))) for point in points]
    assert x400 > x50
    assert y400 < y50


def test_empty_plot_fails():
    with pytest.raises(datasheet.DatasheetError, match="no points"):
        datasheet.low_level_plot({}, "test")


# flip-flop

def flop_library(tmp_path=None, change=None):
    if change is None:
        return liberty.read(CASES / "flop_small.lib")
    path = tmp_path / "flop.lib"
    path.write_text(change((CASES / "flop_small.lib").read_text()))
    return liberty.read(path)


def test_flop_figures_come_from_the_stated_point():
    found = datasheet.flop_figures(flop_library(), "dff_a", 0.011, slew_ns=0.1)
    # half way along both indexes
    assert found["rise_ps"] == pytest.approx(350)
    assert found["setup_rise_ps"] == pytest.approx(250)
    assert found["hold_rise_ps"] == pytest.approx(-100)
    assert found["hold_fall_ps"] == pytest.approx(60)
    # capture energy is the mean of a rising and a falling Q
    assert found["capture_energy_fj"] == pytest.approx(15)
    # the clock's two conditions: (0.002 + 0.002) and (0.004 + 0), a scalar table at any slew
    assert found["clock_energy_fj"] == pytest.approx(4)
    assert found["data_energy_fj"] == pytest.approx(12)
    assert found["clock_ff"] == pytest.approx(2)
    assert found["leakage_nw"] == pytest.approx(600)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timing_type : hold_rising;", "timing_type : hold_falling;"), "one hold group"),
    (lambda text: text.replace("pin (CLK)", "pin (CK)"), "has no pin CLK"),
    (lambda text: text.replace('related_pin : "CLK";\n        rise_power', 'related_pin : "D";\n        rise_power'),
     "one internal_power from CLK on Q"),
    (lambda text: text.replace('values ("0.004");', 'values ("0.004, 0.005");'), "rise_power: .* not 1 by 1"),
])
def test_bad_flop_liberty_fails(tmp_path, change, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.flop_figures(flop_library(tmp_path, change), "dff_a", 0.011, slew_ns=0.1)


def test_leakage_state_without_a_condition_fails(tmp_path):
    library = flop_library(tmp_path, lambda text: text.replace('      when : "!CLK&!D&!Q";\n', ""))
    with pytest.raises(datasheet.DatasheetError, match="leakage_power with no when"):
        datasheet.leakage_states(library, "dff_a")


def noise_csv(tmp_path, rows):
    return datasheet.bench_figures(write(tmp_path, HEADER + "".join(f"{row},{where},{value},V,layout\n"
                                                                     for row, where, value in rows)))


@pytest.mark.parametrize("order", [1, -1])
def test_noise_rows_show_the_smallest_margin_and_largest_current(tmp_path, order):
    rows = []
    for corner, _ in datasheet.CORNERS:
        rows += [("noise_margin", corner, value) for value in (0.41, 0.22)[::order]]
        rows += [("idle_current", corner, value) for value in (61.0, 104.5)[::order]]
    lines = datasheet.noise_lines(noise_csv(tmp_path, rows))
    assert lines[2] == "| noise margin, at least (V) | 0.220 | 0.220 |"
    assert lines[3] == "| low-phase supply current, largest (nA) | 104.5 | 104.5 |"


def test_missing_noise_rows_are_said_to_be_not_run(tmp_path):
    figures = noise_csv(tmp_path, [("noise_margin", corner, 0.3) for corner, _ in datasheet.CORNERS])
    text = " ".join(datasheet.noise_lines(figures))
    assert "(idle_current) are not in signoff's spec/values.csv" in text
    assert "were not run" in text
    assert not re.search(r"\d+\.\d+ \|", text)
    assert "(noise_margin, idle_current)" in " ".join(datasheet.noise_lines({}))


def test_noise_row_missing_at_one_corner_fails(tmp_path):
    rows = [("noise_margin", "typ_1p20V_25C", 0.3), ("idle_current", "typ_1p20V_25C", 80.0),
            ("idle_current", "slow_1p08V_125C", 90.0)]
    with pytest.raises(datasheet.DatasheetError, match="noise_margin is missing at slow_1p08V_125C"):
        datasheet.noise_lines(noise_csv(tmp_path, rows))


def test_flop_without_kit_twin_or_rated_load_fails(monkeypatch):
    monkeypatch.setattr(datasheet.cells, "CELLS", tuple(
        dataclasses.replace(cell, kit_twin="", rated_load_ff=0.0) if cell.name == "bo_dff_nclk" else cell
        for cell in datasheet.cells.CELLS))
    with pytest.raises(datasheet.DatasheetError, match="needs a kit twin and a rated load"):
        datasheet.flop_datasheet("bo_dff_nclk", {}, {}, {})


SUPPLIES = {"typ_1p20V_25C": 1.2, "slow_1p08V_125C": 1.08}


def test_clock_high_gives_current_and_energy_per_microsecond(tmp_path):
    # 17378.4 nA at 1.2 V for 1 us is 20.85 pJ, and 8804 nA at 1.08 V is 9.51 pJ
    figures = noise_csv(tmp_path, [("clock_high_current", "typ_1p20V_25C", 17378.4),
                                   ("clock_high_current", "slow_1p08V_125C", 8804.0)])
    lines = datasheet.clock_high_lines(figures, SUPPLIES)
    assert "A gated clock must stop low at the receivers." in lines[0]
    assert "| supply current with CLK high, largest (nA) | 17378 | 8804 |" in lines
    assert "| energy per us with CLK high (pJ) | 20.85 | 9.51 |" in lines


def test_missing_clock_high_row_is_said_to_be_not_run(tmp_path):
    lines = datasheet.clock_high_lines(noise_csv(tmp_path, [("idle_current", "typ_1p20V_25C", 80.0)]), SUPPLIES)
    text = " ".join(lines)
    assert "must stop low" in text
    assert "(clock_high_current) is not in signoff's spec/values.csv" in text
    assert not re.search(r"\| \d", text)


def test_clock_high_row_missing_at_one_corner_fails(tmp_path):
    figures = noise_csv(tmp_path, [("clock_high_current", "typ_1p20V_25C", 17378.4)])
    with pytest.raises(datasheet.DatasheetError, match="clock_high_current is missing at slow_1p08V_125C"):
        datasheet.clock_high_lines(figures, SUPPLIES)


def test_clock_high_row_printed_twice_fails(tmp_path):
    figures = noise_csv(tmp_path, [("clock_high_current", corner, value) for corner, _ in datasheet.CORNERS
                                   for value in (17378.4, 9000.0)])
    with pytest.raises(datasheet.DatasheetError, match="expected 1 values, found 2"):
        datasheet.clock_high_lines(figures, SUPPLIES)


# power bench

def power_csv(tmp_path, skip=None, single=None):
    rows = []
    for row_index, (row, _) in enumerate(datasheet.POWER_ROWS):
        for corner_index, (corner, _) in enumerate(datasheet.CORNERS):
            for clock in datasheet.POWER_CLOCKS:
                where = f"{corner} mhz={clock}"
                if where == skip:
                    continue
                ratios = [0.9 - 0.1 * row_index - 0.01 * corner_index + clock / 1e4, 0.95 + clock / 1e4]
                rows += [(row, where, ratio) for ratio in ratios[:1 if where == single else 2]]
    return datasheet.bench_figures(write(tmp_path, HEADER + "".join(f"{row},{where},{value},,layout\n"
                                                                     for row, where, value in rows)))


def test_power_table_keeps_clock_and_activity(tmp_path):
    lines = datasheet.power_lines(power_csv(tmp_path))
    table = [line for line in lines if line.startswith("| bo_clkinv")]
    assert len(table) == len(datasheet.POWER_ROWS) * 4
    assert table[0] == "| bo_clkinv_rvs_4 over bo_clkinv_fvs_4 | 200 MHz | 0.10 | 0.920 | 0.910 |"
    assert table[1] == "| bo_clkinv_rvs_4 over bo_clkinv_fvs_4 | 200 MHz | 0.50 | 0.970 | 0.970 |"
    assert table[2] == "| bo_clkinv_rvs_4 over bo_clkinv_fvs_4 | 50 MHz | 0.10 | 0.905 | 0.895 |"
    assert table[-1] == "| bo_clkinv_rvs_4 row over the kit row | 50 MHz | 0.50 | 0.955 | 0.955 |"


def test_power_run_missing_at_one_clock_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="power_ratio is missing at slow_1p08V_125C mhz=50"):
        datasheet.power_lines(power_csv(tmp_path, skip="slow_1p08V_125C mhz=50"))


def test_power_run_with_one_activity_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="expected 2 values, found 1"):
        datasheet.power_lines(power_csv(tmp_path, single="typ_1p20V_25C mhz=200"))


# hold against the feeding flip-flops

def test_hold_lines_give_the_worst_margin_of_each_feeder(monkeypatch):
    library = liberty.read(CASES / "margins_small.lib")
    monkeypatch.setattr(datasheet, "FEEDERS", ("feeder_fast", "feeder_slow"))
    both = {corner: library for corner, _ in datasheet.CORNERS}
    lines = datasheet.hold_lines("rx", both, both)
    assert lines[2].startswith("| feeder_fast | 1, at 500.0 / 50.0 | 1, at 500.0 / 50.0 |")
    assert lines[3].startswith("| feeder_slow | 170, at 500.0 / 50.0 |")
    assert lines[4].startswith("| rx (own) | 170, at 500.0 / 50.0 |")


def test_hold_lines_without_a_hold_table_fail(monkeypatch):
    library = liberty.read(CASES / "margins_small.lib")
    monkeypatch.setattr(datasheet, "FEEDERS", ("feeder_fast",))
    both = {corner: library for corner, _ in datasheet.CORNERS}
    with pytest.raises(datasheet.DatasheetError, match="hold_rising"):
        datasheet.hold_lines("no_hold", both, both)
