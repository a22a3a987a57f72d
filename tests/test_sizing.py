import importlib.util
from pathlib import Path

import pytest

DRIVER = Path(__file__).resolve().parent.parent / "benches" / "sizing" / "run.py"
spec = importlib.util.spec_from_file_location("sizing_run", DRIVER)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def result_line(load, cell, tfall="1.1E-10"):
    return f"RESULT {load} {cell} tfall {tfall} trise 4E-11 tband 2E-10 vlow 0.4 energy 7.8E-14"


def good_log():
    lines = ["Circuit: 4x clock inverter sizing"]
    lines += [result_line(load, cell) for load in sizing.LOADS for cell in sizing.CELLS]
    return "\n".join(lines)


def test_good_log_parses():
    results = sizing.parse(good_log(), "case")
    assert len(results) == len(sizing.LOADS) * len(sizing.CELLS)
    assert results[(65.0, "rvs")] == {
        "tfall": 1.1e-10, "trise": 4e-11, "tband": 2e-10, "vlow": 0.4, "energy": 7.8e-14}


@pytest.mark.parametrize("change, message", [
    (lambda log: log + "\n meas tran tband ... failed!", "failed!"),
    (lambda log: log + "\nError: no such vector", "no such vector"),
    (lambda log: log.replace(result_line("65f", "rvs"), "RESULT 65f rvs tfall trise 4E-11"), "short or long"),
    (lambda log: log.replace(result_line("65f", "rvs"), result_line("65f", "rvs", "fast")), "not a number"),
    (lambda log: log.replace(result_line("65f", "rvs") + "\n", ""), "no result for rvs@65f"),
    (lambda log: log + "\n" + result_line("20f", "fvs"), "repeated result for fvs at 20f"),
    (lambda log: log + "\n" + result_line("20f", "nokit"), "unknown load or cell"),
    (lambda log: log.replace("trise 4E-11", "trize 4E-11", 1), "expected tfall"),
    (lambda log: "", "no result for"),
])
def test_bad_log_fails(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(change(good_log()), "case")


def test_kit_not_under_pdk_root_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match=".spiceinit is missing"):
        sizing.run_corner("tt", tmp_path / "build")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    spiceinit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="ngspice is not on PATH"):
        sizing.run_corner("tt", tmp_path / "build")
