import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bolift import cells, liberty
from bolift.figures import NUMBER
from bolift.figures import read as read_printed

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT = "ihp-sg13g2"
# The receivers are simulated from their extracted netlist, because their
# figures are compared with the Liberty, which was characterised on it.
NETLISTS = [ROOT / "build" / "schematic" / f"{name}.spice" for name in ("bo_clkinv_rvs_4", "bo_clkinv_fvs_4")] \
    + [ROOT / "build" / "extracted" / "bo_dff_nclk.spice"]
TYP_LIBERTY = ROOT / "lib" / "bolift_typ_1p20V_25C.lib"
LIBERTIES = [TYP_LIBERTY, ROOT / "lib" / "bolift_slow_1p08V_125C.lib"]
VDD = 1.2
FOOT_WIDTH, FOOT_LENGTH = 0.74e-6, 0.13e-6
RUN_LIMIT_S = 600



class BenchError(Exception):
    pass


# ngspice runs

def read_figures(log, source):
    """Every 'name = number' line of a log as {name: [values]}; any error or failed measure raises."""
    found = read_printed(log, source, BenchError)
    if not found:
        raise BenchError(f"{source}: no figures in the log")
    return found


def figure(figures, name, count=1):
    values = figures.get(name)
    if values is None or len(values) != count:
        raise BenchError(f"expected {count} value(s) of {name}, got {values}")
    return values if count > 1 else values[0]


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise BenchError(f"{root}: no kit with an ngspice .spiceinit")
    return root


def body(deck):
    """The deck without its title line and .end, as signoff reads it."""
    lines = deck.read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def write_deck(text, folder, name="run", netlists=None, kit_cells=True):
    """A deck text at tt, 25 C, 1.2 V with the schematic netlists and, unless told not to, the kit's cells."""
    netlists = NETLISTS if netlists is None else netlists
    kit = kit_root()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise BenchError(f"no netlist {', '.join(missing)}: run make first")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header = [f"* {name}", f".lib {models} mos_tt", ".temp 25"]
    header += [f".include {path}" for path in (*netlists, *([stdcells] if kit_cells else []))]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(header) + "\n" + text + "\n.end\n")
    return deck


def run_decks(decks, limit_s=RUN_LIMIT_S):
    """Run written decks side by side, one ngspice each, and read every log; any failure raises."""
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    started = [(deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True)) for deck in decks]
    logs, failures = [], []
    for deck, process in started:
        try:
            log, _ = process.communicate(timeout=limit_s)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            failures.append(f"{deck}: ngspice did not finish")
            continue
        deck.with_suffix(".log").write_text(log)
        if process.returncode != 0:
            failures.append(f"{deck}: ngspice exited with {process.returncode}")
        logs.append((deck, log))
    if failures:
        raise BenchError("; ".join(failures))
    return [read_figures(log, str(deck)) for deck, log in logs]


def run_ngspice(text, folder, name="run", netlists=None, kit_cells=True, limit_s=RUN_LIMIT_S):
    """Run a deck text at tt, 25 C, 1.2 V with the schematic netlists and, unless told not to, the kit's cells."""
    return run_decks([write_deck(text, folder, name, netlists, kit_cells)], limit_s)[0]


def bench_text(deck, **parameters):
    """A bench deck's body at tt; the .param lines after it win, as under signoff."""
    overrides = [f".param vdd={VDD}"] + [f".param {key}={value}" for key, value in parameters.items()]
    return body(BENCHES / deck) + "\n" + "\n".join(overrides)


def run_bench(deck, folder, **parameters):
    return run_ngspice(bench_text(deck, **parameters), folder, deck.removesuffix(".sp"))


@pytest.fixture(scope="module")
def swing(tmp_path_factory):
    return run_bench("swing.sp", tmp_path_factory.mktemp("swing"))


@pytest.fixture(scope="module")
def foot(tmp_path_factory, swing):
    """Drain current of a plain foot-sized device at VDS = 50 mV, at vth and 0.1 V and 0.2 V below it."""
    gates = " ".join(f"{figure(swing, 'vth_v') - step:.6f}" for step in (0, 0.1, 0.2))
    text = f"""
xfoot d g 0 0 sg13_lv_nmos w={FOOT_WIDTH} l={FOOT_LENGTH}
vg g 0 0
vd d 0 0.05
.control
set num_threads=1
foreach gate {gates}
  alter vg dc = $gate
  op
  let current = -i(vd)
  echo drain_a = $&current
end
.endc
"""
    return figure(run_ngspice(text, tmp_path_factory.mktemp("foot"), "foot"), "drain_a", 3)


@pytest.fixture(scope="module")
def instants(tmp_path_factory):
    """Second simulation of the 200 MHz copy: Y sampled at both ends of the last 10% of the third low phase."""
    text = """
vdd vdd 0 1.2
vclk clk 0 pulse(1.2 0 0.5n 50p 50p 2.45n 5n)
xdrv clk a vdd 0 bo_clkinv_fvs_4
xdut a y vdd 0 bo_clkinv_rvs_4
cl y 0 65f
.control
set num_threads=1
tran 1p 16n 0 5p
meas tran early find v(y) at=12.75n
meas tran late find v(y) at=13n
meas tran top find v(y) at=15.5n
.endc
"""
    return run_ngspice(text, tmp_path_factory.mktemp("instants"), "instants")


def parameter(deck, name):
    """A capacitance parameter of a deck, in fF."""
    match = re.search(rf"(?im)^\.param\b.*\b{name}\s*=\s*({NUMBER})([a-z]*)", (BENCHES / deck).read_text())
    if not match:
        raise BenchError(f"{deck} has no .param {name}")
    scale = {"": 1e15, "f": 1.0, "p": 1e3}.get(match[2].lower())
    if scale is None:
        raise BenchError(f"{deck}: {name} = {match[1]}{match[2]} is not a capacitance")
    return float(match[1]) * scale


# deck parameters against the library

def test_swing_bench_load_is_the_rated_load():
    assert parameter("swing.sp", "cload") == pytest.approx(cells.find("bo_clkinv_rvs_4").rated_load_ff, abs=1e-6)


@pytest.mark.parametrize("path", LIBERTIES, ids=lambda path: path.stem)
def test_swing_heavy_load_is_max_capacitance(path):
    pin = liberty.read(path, ["bo_clkinv_rvs_4"]).find("cell", "bo_clkinv_rvs_4").find("pin", "Y")
    assert parameter("swing.sp", "cmax") == pytest.approx(pin.number("max_capacitance") * 1e3, abs=1e-6)


# swing bench against hand calculations

def test_threshold_is_the_constant_current_point(foot):
    assert foot[0] * 1e9 == pytest.approx(100 * FOOT_WIDTH / FOOT_LENGTH, rel=0.02, abs=0)


@pytest.mark.parametrize("name", ["low_200mhz_v", "low_max_v"])
def test_low_level_sits_near_threshold(swing, name):
    vth, low = figure(swing, "vth_v"), figure(swing, name)
    assert vth - 0.15 < low < vth + 0.05
    assert abs(low - vth) < 0.1


def test_band_margins_follow_low_level(swing):
    vth = figure(swing, "vth_v")
    lows = [figure(swing, "low_200mhz_v"), figure(swing, "low_max_v")]
    assert figure(swing, "low_margin_lo_v", 2) == pytest.approx([low - vth + 0.15 for low in lows], abs=1e-5)
    assert figure(swing, "low_margin_hi_v", 2) == pytest.approx([vth + 0.05 - low for low in lows], abs=1e-5)


def test_low_level_is_the_late_mean(swing, instants):
    early, late = figure(instants, "early"), figure(instants, "late")
    assert late < early
    assert late - 0.001 < figure(swing, "low_200mhz_v") < early + 0.001


def test_high_level_is_the_supply(swing, instants):
    assert figure(instants, "top") == pytest.approx(VDD, abs=0.002)
    for margin in figure(swing, "high_margin_v", 2):
        assert 0.045 < margin <= 0.05 + 0.002


def test_low_level_droops_a_swing_per_decade(swing, foot):
    """Only the PMOS opposes the foot's subthreshold current, so Y falls by about one swing per decade of time."""
    swing_per_decade = 0.2 / math.log10(foot[0] / foot[2])
    levels = [figure(swing, f"low_{mhz}mhz_v") for mhz in (400, 200, 100, 50)] + [figure(swing, "rest_v")]
    assert levels == sorted(levels, reverse=True)
    decades = math.log10(1000 / 2.5)
    droop = (figure(swing, "low_200mhz_v") - figure(swing, "rest_v")) / decades
    assert 0.7 * swing_per_decade < droop < 1.3 * swing_per_decade


# the log reader

GOOD_LOG = "vth_v               =  4.564809e-01\nlow_200mhz_v = 0.402902\nlow_margin_lo_v = 0.0964\nlow_margin_lo_v = 0.157\n"


def test_log_reader_keeps_every_value():
    figures = read_figures(GOOD_LOG, "case")
    assert figures["vth_v"] == [0.4564809]
    assert figures["low_margin_lo_v"] == [0.0964, 0.157]


@pytest.mark.parametrize("log, message", [
    ("", "no figures"),
    (GOOD_LOG + "meas tran low avg failed!\n", "failed"),
    (GOOD_LOG + "Error: no such vector low\n", "no such vector"),
    (GOOD_LOG.replace("0.402902", "O.402902"), "not a number"),
    (GOOD_LOG.replace("0.402902", ""), "not a number|no figures"),
])
def test_log_reader_refuses_a_bad_log(log, message):
    with pytest.raises(BenchError, match=message):
        read_figures(log, "case")


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="expected 1 value"):
        figure(read_figures(GOOD_LOG, "case"), "rest_v")
    with pytest.raises(BenchError, match="expected 1 value"):
        figure(read_figures(GOOD_LOG, "case"), "low_margin_lo_v")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "NETLISTS", [tmp_path / "bo_clkinv_rvs_4.spice"])
    with pytest.raises(BenchError, match="no netlist"):
        run_bench("power.sp", tmp_path / "run")


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="no kit"):
        run_bench("swing.sp", tmp_path / "run")
