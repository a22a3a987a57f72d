import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bolift import cells, liberty

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT = "ihp-sg13g2"
# The receivers are simulated from their extracted netlist, because their
# figures are compared with the Liberty, which was characterised on it.
NETLISTS = [ROOT / "build" / "schematic" / f"{name}.spice" for name in ("bo_clkinv_rvs_4", "bo_clkinv_fvs_4")] \
    + [ROOT / "build" / "extracted" / "bo_dff_nclk.spice"]
TYP_LIBERTY = ROOT / "lib" / "bolift_typ_1p20V_25C.lib"
RECEIVERS = 16
LIBERTIES = [TYP_LIBERTY, ROOT / "lib" / "bolift_slow_1p08V_125C.lib"]
VDD = 1.2
FOOT_WIDTH, FOOT_LENGTH = 0.74e-6, 0.13e-6
RUN_LIMIT_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


class BenchError(Exception):
    pass


# ngspice runs

def read_figures(log, source):
    """Every 'name = number' line of a log as {name: [values]}; any error or failed measure raises."""
    figures = {}
    for number, line in enumerate(log.splitlines(), start=1):
        text = line.strip()
        if "failed" in text.lower() or text.lower().startswith(("error", "fatal")) or "no such vector" in text:
            raise BenchError(f"{source}: line {number}: {text}")
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1].lower(), []).append(float(match[2]))
        elif re.match(r"^\s*[A-Za-z_]\w*\s*=", line):
            raise BenchError(f"{source}: line {number}: not a number: {text}")
    if not figures:
        raise BenchError(f"{source}: no figures in the log")
    return figures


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


def run_ngspice(text, folder, name="run", netlists=None, kit_cells=True, limit_s=RUN_LIMIT_S):
    """Run a deck text at tt, 25 C, 1.2 V with the schematic netlists and, unless told not to, the kit's cells."""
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

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice did not finish") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode}")
    return read_figures(log, str(deck))


def run_bench(deck, folder, frequencies=None, **parameters):
    """A bench deck at tt; the .param lines after its body win, as under signoff.

    frequencies narrows the power bench's loop over clock frequencies.
    """
    text = body(BENCHES / deck)
    if frequencies is not None:
        loop = "foreach mhz 200 50"
        if text.count(loop) != 1:
            raise BenchError(f"{deck} has no single '{loop}' to narrow")
        text = text.replace(loop, "foreach mhz " + " ".join(str(mhz) for mhz in frequencies))
    overrides = [f".param vdd={VDD}"] + [f".param {key}={value}" for key, value in parameters.items()]
    return run_ngspice(text + "\n" + "\n".join(overrides), folder, deck.removesuffix(".sp"))


@pytest.fixture(scope="module")
def swing(tmp_path_factory):
    return run_bench("swing.sp", tmp_path_factory.mktemp("swing"))


@pytest.fixture(scope="module")
def power(tmp_path_factory):
    return run_bench("power.sp", tmp_path_factory.mktemp("power"))


@pytest.fixture(scope="module")
def power_unloaded(tmp_path_factory):
    """The rows with their receivers but no wire, at 200 MHz only to keep the run short."""
    return run_bench("power.sp", tmp_path_factory.mktemp("power_unloaded"), frequencies=(200,), cwire=0)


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


def clock_pin_ff():
    cell = liberty.read(TYP_LIBERTY, ["bo_dff_nclk"]).find("cell", "bo_dff_nclk")
    if cell is None:
        raise BenchError(f"{TYP_LIBERTY.name} has no bo_dff_nclk")
    return cell.find("pin", "CLK").number("capacitance") * 1e3


def row_ff():
    return parameter("power.sp", "cwire") + RECEIVERS * clock_pin_ff()


def test_power_bench_row_is_the_rated_load():
    text = (BENCHES / "power.sp").read_text()
    row = text[text.index(".subckt row"):text.index(".ends", text.index(".subckt row"))]
    assert len(re.findall(r"^x\S+ .* bo_dff_nclk$", row, re.M)) == RECEIVERS
    assert row_ff() == pytest.approx(cells.find("bo_clkinv_rvs_4").rated_load_ff, rel=0.02)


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


# power bench against hand calculations

def driver_fj(figures, cell, mhz):
    return figure(figures, f"energy_{cell}_{mhz}mhz_fj") - figure(figures, f"receivers_{cell}_{mhz}mhz_fj")


def test_full_swing_energy_is_cv2(power, power_unloaded):
    wire = parameter("power.sp", "cwire")
    added = driver_fj(power, "fvs", 200) - driver_fj(power_unloaded, "fvs", 200)
    assert added == pytest.approx(wire * VDD ** 2, rel=0.05, abs=0)


def test_reduced_swing_energy_is_cv_times_swing(power, power_unloaded, swing):
    wire = parameter("power.sp", "cwire")
    low = figure(swing, "low_200mhz_v")
    added = driver_fj(power, "rvs", 200) - driver_fj(power_unloaded, "rvs", 200)
    assert added == pytest.approx(wire * VDD * (VDD - low), rel=0.08, abs=0)


def test_receiver_supply_is_apart_from_the_driver(power, power_unloaded):
    for cell in ("rvs", "fvs"):
        assert figure(power, f"receivers_{cell}_200mhz_fj") == pytest.approx(
            figure(power_unloaded, f"receivers_{cell}_200mhz_fj"), rel=0.03, abs=0)


@pytest.mark.parametrize("mhz", [200, 50])
def test_kit_inverter_draws_what_the_twin_draws(power, mhz):
    kit, twin = figure(power, f"energy_kit_{mhz}mhz_fj"), figure(power, f"energy_fvs_{mhz}mhz_fj")
    assert kit == pytest.approx(twin, rel=0.02, abs=0)


@pytest.mark.parametrize("mhz", [200, 50])
def test_receivers_draw_alike_behind_either_driver(power, mhz):
    """The same data reaches every row, so only the receivers' low-phase current may differ."""
    rvs, fvs = figure(power, f"receivers_rvs_{mhz}mhz_fj"), figure(power, f"receivers_fvs_{mhz}mhz_fj")
    assert rvs == pytest.approx(fvs, rel=0.05, abs=0)


def test_ratios_are_the_printed_energies(power):
    rvs = [figure(power, f"energy_rvs_{mhz}mhz_fj") for mhz in (200, 50)]
    fvs = [figure(power, f"energy_fvs_{mhz}mhz_fj") for mhz in (200, 50)]
    kit = [figure(power, f"energy_kit_{mhz}mhz_fj") for mhz in (200, 50)]
    assert figure(power, "energy_ratio", 2) == pytest.approx([r / f for r, f in zip(rvs, fvs)], rel=1e-4, abs=0)
    assert figure(power, "kit_ratio", 2) == pytest.approx([r / k for r, k in zip(rvs, kit)], rel=1e-4, abs=0)


def liberty_cycle_energy(cell, load, low):
    """Internal energy of both edges at the smallest slew plus the load's share, in J."""
    power = liberty.read(TYP_LIBERTY, [cell]).find("cell", cell).find("pin", "Y").find("internal_power")
    if power is None:
        raise BenchError(f"{TYP_LIBERTY.name}: {cell} has no internal_power on Y")
    total = 0.0
    for kind in ("rise_power", "fall_power"):
        table = liberty.table(power.find(kind))
        total += table.at(table.index_1[0], load * 1e12) * 1e-12
    return total + load * VDD * (VDD - low)


def test_energy_ratio_agrees_with_liberty(power, swing):
    load = row_ff() * 1e-15
    rvs = liberty_cycle_energy("bo_clkinv_rvs_4", load, figure(swing, "low_200mhz_v")) \
        + figure(power, "receivers_rvs_200mhz_fj") * 1e-15
    fvs = liberty_cycle_energy("bo_clkinv_fvs_4", load, 0.0) + figure(power, "receivers_fvs_200mhz_fj") * 1e-15
    assert figure(power, "energy_ratio", 2)[0] == pytest.approx(rvs / fvs, rel=0.1, abs=0)


def liberty_receiver_energy():
    """Energy of the bench's receivers over ten cycles from the typical Liberty, in fJ.

    In ten cycles data_a turns five times and data_b once, each edge in a low phase, and each
    receiver stores the new value at the next rising clock. Half of the edges rise and half fall.
    """
    cell = liberty.read(TYP_LIBERTY, ["bo_dff_nclk"]).find("cell", "bo_dff_nclk")
    half = RECEIVERS // 2
    edges = half * 5 + half * 1
    capture = cell.find("pin", "Q").find("internal_power")
    data = [group for group in cell.find("pin", "D").all("internal_power")]
    if capture is None or len(data) != 2:
        raise BenchError(f"{TYP_LIBERTY.name}: bo_dff_nclk lacks its Q or D internal_power")

    def at(group, kind):
        table = liberty.table(group.find(kind))
        return table.at(table.index_1[0], table.index_2[0]) if table.index_2 else table.at(table.index_1[0])

    per_capture = (at(capture, "rise_power") + at(capture, "fall_power")) / 2
    per_data = sum(at(group, "rise_power") + at(group, "fall_power") for group in data) / 4
    return edges * (per_capture + per_data) * 1e3 / 10


def test_receiver_energy_agrees_with_liberty(power):
    expected = liberty_receiver_energy()
    assert figure(power, "receivers_fvs_200mhz_fj") == pytest.approx(expected, rel=0.3, abs=0)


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
