import importlib.util
import re
from pathlib import Path

import pytest

from bolift import cells, liberty
from test_benches import BenchError, body, figure, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "noise.sp"
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ("bo_clkinv_rvs_4", "bo_clkinv_fvs_4", "bo_dff_nclk")
NETLISTS = [ROOT / "build" / "schematic" / f"{name}.spice" for name in CELLS]
TYP_LIBERTY = ROOT / "lib" / "bolift_typ_1p20V_25C.lib"
VDD = 1.2
RUN_LIMIT_S = 900

STUDY = ROOT / "benches" / "receiver" / "run.py"
spec = importlib.util.spec_from_file_location("receiver_run", STUDY)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

STATES = ("d0q0", "d1q0", "d1q1", "d0q1")
ROWS = ("rated", "max")
CASE_NAMES = ("q0_early", "q1_early", "q0_late", "q1_late")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ngspice runs at tt

def run_deck(text, folder, name, netlists=None):
    """A deck body at tt, 25 C, 1.2 V with the given cell netlists; figures of its log."""
    return run_ngspice(text, folder, name, NETLISTS if netlists is None else netlists, kit_cells=False,
                       limit_s=RUN_LIMIT_S)


def run_bench(folder, netlists=None, **parameters):
    overrides = [f".param vdd={VDD}"] + [f".param {key}={value}" for key, value in parameters.items()]
    return run_deck(body(BENCH) + "\n" + "\n".join(overrides), folder, "noise", netlists)


def bench_parameter(name):
    """A .param of the noise bench in SI units."""
    for line in BENCH.read_text().splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{name}\s*=\s*({NUMBER})([a-z]?)\b", line, re.IGNORECASE)
            if match:
                return float(match[1]) * SCALE[match[2].lower()]
    raise BenchError(f"{BENCH.name} has no .param {name}")


def idle_currents(figures):
    """The four judged idle currents, checked against their labelled copies, by state."""
    judged = figure(figures, "idle_na", len(STATES))
    labelled = {state: figure(figures, f"idle_{state}_na") for state in STATES}
    if judged != [labelled[state] for state in STATES]:
        raise BenchError(f"idle_na {judged} differs from the labelled states {labelled}")
    return labelled


def margins(figures):
    """The eight judged margins, checked against their labelled copies, by row and case."""
    judged = figure(figures, "margin_v", len(ROWS) * len(CASE_NAMES))
    labelled = {(row, case): figure(figures, f"margin_{row}_{case}_v") for row in ROWS for case in CASE_NAMES}
    if judged != list(labelled.values()):
        raise BenchError(f"margin_v {judged} differs from the labelled cases {labelled}")
    return labelled


def clocked_device(netlist):
    """Width and length of the receiver's clocked NMOS, from its netlist."""
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "XMCSBF0":
            values = dict(field.split("=") for field in fields[6:])
            return values["w"], values["l"]
    raise BenchError(f"{netlist}: no XMCSBF0")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("noise"))


@pytest.fixture(scope="module")
def stack(tmp_path_factory, bench):
    """DC current of one clocked stack, drain at VDD, gates at the bench's clock low level (rated load)."""
    width, length = clocked_device(NETLISTS[2])
    text = f"""
vd top 0 {VDD}
vg gate 0 {figure(bench, 'clock_low_rated_v')}
xupper top gate middle 0 sg13_lv_nmos w={width} l={length} ng=1
xlower middle gate 0 0 sg13_lv_nmos w={width} l={length} ng=1
.control
op
let current = -i(vd)*1e9
echo stack_na = $&current
.endc
"""
    return figure(run_deck(text, tmp_path_factory.mktemp("stack"), "stack"), "stack_na")


def second_deck(kick_scales, kick):
    """One row at max_capacitance built here from the bench's parameters, with one receiver
    holding Q = 0 against D = 1 and one early aggressor step at each kick."""
    cmax, cpin, couple = (bench_parameter(name) for name in ("cmax", "cpin", "couple"))
    period, first, early = (bench_parameter(name) for name in ("period", "tclk", "early"))
    hit = first + period + early
    read = first + 1.5 * period
    section = 0.103 * 125 / 0.2 / 4
    ground = (1 - couple) * cmax - 8 * cpin
    lines = [
        f".param kick=0",
        f"vdd vdd 0 {VDD}",
        f"vdd_dut vdd_dut 0 {VDD}",
        f"vclk clk 0 pulse({VDD} 0 {first} 50p 50p {period / 2 - 50e-12} {period})",
        f"vd d 0 pwl(0 0 {first + period / 2 + 1e-9} 0 {first + period / 2 + 1.04e-9} {VDD})",
        f"vaggr aggr 0 pwl(0 0 {hit} 0 {hit + 50e-12} {{kick/{couple}}})",
        "xdrv clk a vdd 0 bo_clkinv_fvs_4",
        "xrvs a w0 vdd 0 bo_clkinv_rvs_4",
    ]
    for index in range(4):
        lines += [f"r{index} w{index} w{index + 1} {section}", f"c{index} w{index + 1} 0 {ground / 4}"]
    lines.append(f"cc w4 aggr {couple * cmax}")
    for index, node in enumerate(("w1", "w1", "w2", "w2", "w3", "w4", "w4")):
        lines.append(f"xload{index} d {node} load{index} vdd 0 bo_dff_nclk")
    lines += ["xdut d w4 q vdd_dut 0 bo_dff_nclk", ".control", "set num_threads=1"]
    for scale in kick_scales:
        lines += [
            f"alterparam kick = {kick * scale}",
            "reset",
            f"tran 10p {read + 50e-12} 0 50p",
            f"meas tran level find v(w4) at={hit}",
            f"meas tran peak max v(w4) from={hit} to={read}",
            f"meas tran q find v(q) at={read}",
            "let rise = peak - level",
            "echo rise_v = $&rise",
            "echo q_v = $&q",
        ]
    lines.append(".endc")
    return "\n".join(lines)


# parameters against the library

def test_rated_load_is_the_drivers():
    assert bench_parameter("cload") * 1e15 == pytest.approx(cells.find("bo_clkinv_rvs_4").rated_load_ff, abs=1e-6)


def test_heavy_load_is_max_capacitance():
    pin = liberty.read(TYP_LIBERTY, ["bo_clkinv_rvs_4"]).find("cell", "bo_clkinv_rvs_4").find("pin", "Y")
    assert bench_parameter("cmax") * 1e12 == pytest.approx(pin.number("max_capacitance"), abs=1e-9)


def test_wire_keeps_positive_capacitance():
    for load in ("cload", "cmax"):
        assert (1 - bench_parameter("couple")) * bench_parameter(load) - 8 * bench_parameter("cpin") > 0


# idle current against a hand calculation

def test_receivers_store_their_data(bench):
    assert len(idle_currents(bench)) == 4
    assert all(margin > 0 for margin in margins(bench).values())


def test_idle_current_is_one_stack(bench, stack):
    """With D opposite to Q one clocked stack carries the supply. At the end of a 2.5 ns phase
    the bench reads about 1.5 times the DC value, because the current is still settling after
    the higher clock early in the phase, so we allow 1 to 1.9 times."""
    idle = idle_currents(bench)
    for state in ("d1q0", "d0q1"):
        assert 1.0 * stack < idle[state] < 1.9 * stack
    for state in ("d0q0", "d1q1"):
        assert 0 < idle[state] < 0.1 * stack


def test_glitch_arms_one_stack_in_every_state(bench, stack):
    """A data glitch early in the low phase re-arms the node that fell, so every state then
    leaks through one stack, and no state through two."""
    for state in STATES:
        glitch = figure(bench, f"idle_glitch_{state}_na")
        assert 1.0 * stack < glitch < 1.9 * stack
        assert glitch >= idle_currents(bench)[state]


def test_idle_current_grows_with_the_heavier_load(bench):
    for state in ("d1q0", "d0q1"):
        assert figure(bench, f"idle_max_{state}_na") > 2 * idle_currents(bench)[state]
    assert figure(bench, "clock_low_max_v") > figure(bench, "clock_low_rated_v")


# noise margin against a second simulation

def test_margin_found_by_three_kicks(bench, tmp_path):
    """The heavy load's early case with Q = 0 again, in a deck of its own: a kick 10% under
    the bench's holds, the bench's own holds with the same clock peak, and 10% over upsets Q."""
    found = margins(bench)
    row, case = "max", "q0_early"
    kick = figure(bench, f"kick_{row}_{case}_v")
    assert kick < 0.74 * VDD, "the bench found no upset in this case"
    second = run_deck(second_deck((0.9, 1.0, 1.1), kick), tmp_path, "second")
    rises, levels = figure(second, "rise_v", 3), figure(second, "q_v", 3)
    assert levels[0] < 0.1 * VDD and levels[1] < 0.1 * VDD
    assert levels[2] > 0.9 * VDD
    assert rises[1] == pytest.approx(found[(row, case)], abs=0.02)
    assert rises[0] < rises[1] < rises[2]


# bad input

def test_unclocked_receiver_reports_nothing_held(tmp_path):
    """A receiver whose clocked gates sit on VSS never stores, so no idle current may be
    printed and every margin must be zero."""
    netlists = NETLISTS[:2] + [CASES / "bo_dff_nclk_unclocked.spice"]
    found = run_bench(tmp_path, netlists, bisections=1)
    assert "idle_na" not in found
    assert figure(found, "margin_v", 8) == [0.0] * 8
    assert "did not store its data" in (tmp_path / "noise.log").read_text()


def test_missing_receiver_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        run_bench(tmp_path, NETLISTS[:2] + [tmp_path / "bo_dff_nclk.spice"])


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="no kit"):
        run_bench(tmp_path / "run")


LOG = "".join(f"idle_na = {value}\nidle_{state}_na = {value}\n" for state, value in zip(STATES, (2.3, 91.9, 3.1, 92.3)))
MARGINS = "".join(f"margin_v = {0.4 + index / 100:.2f}\nmargin_{row}_{case}_v = {0.4 + index / 100:.2f}\n"
                  for index, (row, case) in enumerate((row, case) for row in ROWS for case in CASE_NAMES))


def test_log_gives_states_and_cases():
    figures = read_figures(LOG + MARGINS, "case")
    assert idle_currents(figures)["d0q1"] == 92.3
    assert margins(figures)[("max", "q1_late")] == 0.47


@pytest.mark.parametrize("log, message", [
    (LOG.replace("idle_d1q1_na = 3.1\n", "") + MARGINS, "expected 1 value"),
    (LOG.replace("idle_na = 3.1\n", "") + MARGINS, "expected 4 value"),
    (LOG.replace("idle_d1q0_na = 91.9", "idle_d1q0_na = 19.9") + MARGINS, "differs"),
    (LOG + MARGINS.replace("margin_max_q0_early_v = 0.44", "margin_max_q0_early_v = 0.55"), "differs"),
    (LOG + MARGINS.replace("margin_v = 0.47\n", ""), "expected 8 value"),
])
def test_bad_log_fails(log, message):
    figures = read_figures(log, "case")
    with pytest.raises(BenchError, match=message):
        idle_currents(figures)
        margins(figures)


def test_garbled_log_fails():
    with pytest.raises(BenchError, match="not a number"):
        read_figures(LOG.replace("91.9", "9l.9") + MARGINS, "case")


def test_missing_bench_parameter_fails():
    with pytest.raises(BenchError, match="no .param nothing"):
        bench_parameter("nothing")


# receiver study driver

def study_log(idle_error="1e-07"):
    lines = ["Circuit: bo_dff_nclk study"]
    for kind, keys in study.EXPECTED.items():
        count = study.KINDS[kind][1]
        for key in sorted(keys):
            values = ["60.5", idle_error] if kind == "idle" else ["1.5"] * count
            lines.append(" ".join(["RESULT", kind, *key, *values]))
    return "\n".join(lines)


IDLE_LINE = "RESULT idle 0.4 2.5 glitch 2 60.5 1e-07"


def test_study_log_parses():
    found = study.parse(study_log(), "case", VDD)
    assert len(found["idle"]) == 32
    assert found["idle"][("0.4", "2.5", "glitch", "2")] == [60.5, 1e-07]
    assert found["static"][("high1",)] == [1.5, 1.5]


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace(IDLE_LINE + "\n", ""), "no idle result for 0.4 2.5 glitch 2"),
    (lambda log: log + "\n" + IDLE_LINE, "repeated idle"),
    (lambda log: log.replace(IDLE_LINE, "RESULT idle 0.4 2.5 glitch 2 60.5"), "short or long"),
    (lambda log: log.replace(IDLE_LINE, "RESULT idle 0.4 2.5 glitch 2 6O.5 1e-07"), "not a number"),
    (lambda log: log.replace(IDLE_LINE, "RESULT idle 0.4 2.5 glitch 2 60.5 0.13"), "off its expected value"),
    (lambda log: log + "\nRESULT stack 3w15 0.4 1.0", "unknown stack"),
    (lambda log: log + "\nRESULT nokit 1.0", "unknown result"),
    (lambda log: log + "\n delay failed!", "failed"),
    (lambda log: "", "no stack result"),
])
def test_bad_study_log_fails(change, message):
    with pytest.raises(study.StudyError, match=message):
        study.parse(change(study_log()), "case", VDD)


def test_study_refuses_idle_just_past_the_data_check():
    study.parse(study_log(idle_error="0.119"), "case", VDD)
    with pytest.raises(study.StudyError, match="off its expected value"):
        study.parse(study_log(idle_error="0.121"), "case", VDD)


def test_study_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "NETLIST", tmp_path / "bo_dff_nclk.spice")
    with pytest.raises(study.StudyError, match="no schematic netlist"):
        study.run_corner("tt", tmp_path)


def test_study_on_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(study.StudyError, match="spiceinit is missing"):
        study.run_corner("tt", tmp_path)
