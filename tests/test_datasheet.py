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
