import pytest

from pathlib import Path

from bolift import liberty

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "liberty_small.lib"


def rise_table(library):
    pin = library.find("cell", "inv_a").find("pin", "Y")
    return liberty.table(pin.find("timing").find("cell_rise"))


def test_reads_attributes_and_cells():
    library = liberty.read(SMALL)
    assert library.name == "small"
    assert library.number("slew_lower_threshold_pct_rise") == 60
    assert library.find("cell", "inv_b").number("area") == 4
    assert library.find("cell", "inv_a").find("pin", "A").number("capacitance") == 0.002


def test_only_named_cells_are_kept():
    library = liberty.read(SMALL, cells=["inv_b"])
    assert [cell.name for cell in library.all("cell")] == ["inv_b"]


def test_missing_cell_fails():
    with pytest.raises(liberty.LibertyError, match="no cell inv_c"):
        liberty.read(SMALL, cells=["inv_c"])


def test_interpolation_at_grid_points_and_between():
    table = rise_table(liberty.read(SMALL))
    assert table.at(0.01, 0.001) == pytest.approx(0.010)
    assert table.at(0.11, 0.021) == pytest.approx(0.050)
    # halfway in both indices: mean of the four corners 0.020, 0.030, 0.040, 0.050
    assert table.at(0.06, 0.016) == pytest.approx(0.035)
    # the two indices are not swapped: moving along index_1 changes more than along index_2
    assert table.at(0.11, 0.001) == pytest.approx(0.030)
    assert table.at(0.01, 0.011) == pytest.approx(0.020)


def test_outside_the_grid_fails():
    table = rise_table(liberty.read(SMALL))
    with pytest.raises(liberty.LibertyError, match="outside index_2"):
        table.at(0.01, 0.0211)
    with pytest.raises(liberty.LibertyError, match="outside index_1"):
        table.at(0.0099, 0.001)


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n", "file ends inside"),
    ("library (x) {\n  area 1;\n}\n", "cannot read statement"),
    ("library (x) {\n}\n}\n", "without a group"),
    ("cell (a) {\n}\n", "expected one library group"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(path)


def test_bad_tables_fail(tmp_path):
    text = SMALL.read_text()
    path = tmp_path / "bad.lib"
    path.write_text(text.replace('"0.001, 0.011, 0.021"', '"0.001, 0.021, 0.011"'))
    with pytest.raises(liberty.LibertyError, match="not increasing"):
        rise_table(liberty.read(path))
    path.write_text(text.replace('"0.030, 0.040, 0.050"', '"0.030, 0.040"'))
    with pytest.raises(liberty.LibertyError, match="not 2 by 3"):
        rise_table(liberty.read(path))
    path.write_text(text.replace('"0.030, 0.040, 0.050"', '"0.030, 0.040, fast"'))
    with pytest.raises(liberty.LibertyError, match="not a list of numbers"):
        rise_table(liberty.read(path))


def test_missing_attribute_fails():
    library = liberty.read(SMALL)
    with pytest.raises(liberty.LibertyError, match="no attribute leakage"):
        library.find("cell", "inv_b").number("leakage")
