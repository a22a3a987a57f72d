import importlib.util
import math
import re
import tomllib
from pathlib import Path

import pytest

from bolift import cells
from test_benches import BenchError, body, figure, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clock_high.sp"
CASES = Path(__file__).resolve().parent / "cases"
DRIVERS = [ROOT / "build" / "schematic" / f"{name}.spice" for name in ("bo_clkinv_rvs_4", "bo_clkinv_fvs_4")]
RECEIVER = ROOT / "build" / "schematic" / "bo_dff_nclk.spice"
EXTRACTED = ROOT / "build" / "extracted" / "bo_dff_nclk.spice"
LIMITS = ROOT / "signoff" / "bolift.limits.toml"
VDD = 1.2
RUN_LIMIT_S = 300
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

SCRIPT = ROOT / "benches" / "clock_high.py"
spec = importlib.util.spec_from_file_location("clock_high", SCRIPT)
clock_high = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_high)

STATES = tuple(clock_high.STATES)


def run_bench(folder, receiver=RECEIVER, **parameters):
    overrides = [f".param vdd={VDD}"] + [f".param {key}={value}" for key, value in parameters.items()]
    text = body(BENCH) + "\n" + "\n".join(overrides)
    run_ngspice(text, folder, "clock_high", DRIVERS + [receiver], kit_cells=False, limit_s=RUN_LIMIT_S)
    log = (folder / "clock_high.log").read_text()
    return clock_high.read_log(log, str(folder / "clock_high.log"))


def bench_parameter(name):
    for line in BENCH.read_text().splitlines():
        match = re.match(rf"\.param\s+{name}\s*=\s*([\d.]+)([a-z]?)\s*$", line, re.IGNORECASE)
        if match:
            return float(match[1]) * SCALE[match[2].lower()]
    raise BenchError(f"{BENCH.name} has no .param {name}")


# restore devices from the netlist

def devices(netlist):
    """(name, drain, gate, source, model, {parameter: value}) of every device line in a subcircuit netlist."""
    found = []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) >= 6:
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found.append((fields[0], fields[1], fields[2], fields[3], fields[5], parameters))
    if not found:
        raise BenchError(f"{netlist}: no devices")
    return found


def restore_devices(netlist):
    """{data level that turns it on: (w, l)} of the PMOS devices that pull up a node of the clocked stacks.

    They are found by connection, not by name: a held node is shared by a CLK-gated NMOS and a PMOS,
    and its restore device has its gate on D (on for D = 0) or on D's inverter (on for D = 1)."""
    listed = devices(netlist)
    pmos = [device for device in listed if device[4] == "sg13_lv_pmos"]
    nmos = [device for device in listed if device[4] == "sg13_lv_nmos"]
    clocked = {node for _, drain, gate, source, _, _ in nmos if gate == "CLK" for node in (drain, source)}
    inverted = {drain for _, drain, gate, _, _, _ in pmos if gate == "D"} \
        & {drain for _, drain, gate, _, _, _ in nmos if gate == "D"}
    found = {}
    for name, drain, gate, source, _, parameters in pmos:
        if not {drain, source} & clocked or gate not in inverted | {"D"}:
            continue
        if "VDD" not in (drain, source):
            raise BenchError(f"{netlist}: restore device {name} does not reach VDD alone")
        level = 0 if gate == "D" else 1
        if level in found:
            raise BenchError(f"{netlist}: two restore devices for D = {level}")
        found[level] = (parameters["w"], parameters["l"])
    if set(found) != {0, 1}:
        raise BenchError(f"{netlist}: restore devices found for D = {sorted(found)}, expected 0 and 1")
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("clock_high"))


@pytest.fixture(scope="module")
def restore(tmp_path_factory):
    """Saturation current in nA of each restore PMOS alone, gate at 0 V and drain at 0.1 V, by the level of D."""
    lines = [f"vtop top 0 {VDD}", "vgate gate 0 0", "vnode node 0 0.1"]
    for level, (width, length) in restore_devices(RECEIVER).items():
        lines.append(f"xrestore{level} sense{level} gate top top sg13_lv_pmos w={width} l={length} ng=1 m=1")
        lines.append(f"vsense{level} sense{level} node 0")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let current = i(vsense{level})*1e9\necho restore_{level}_na = $&current" for level in (0, 1)]
    lines.append(".endc")
    figures = run_ngspice("\n".join(lines), tmp_path_factory.mktemp("restore"), "restore", [], kit_cells=False)
    return {level: figure(figures, f"restore_{level}_na") for level in (0, 1)}


# bench parameters against the specification

def test_driver_load_is_the_rated_load():
    assert bench_parameter("cload") * 1e15 == pytest.approx(cells.find("bo_clkinv_rvs_4").rated_load_ff, abs=1e-6)


def test_window_is_the_last_100_ns_of_1_us():
    assert bench_parameter("high") == pytest.approx(1e-6)
    assert bench_parameter("window") == pytest.approx(100e-9)


def test_limits_file_has_the_row_and_its_bench():
    limits = tomllib.loads(LIMITS.read_text())
    row = [row for row in limits["spec"] if row["name"] == "clock_high_current"]
    bench = [bench for bench in limits["bench"] if bench["name"] == "clock_high"]
    assert len(row) == 1 and len(bench) == 1
    assert row[0]["figure"] == "clock_high.clock_high_na"
    assert row[0]["unit"] == "nA"
    assert bench[0]["deck"] == "benches/clock_high.sp"
    assert bench[0]["post"] == "python3 benches/clock_high.py figures"


# contest current against the restore device alone

def test_contest_current_is_the_restore_device(bench, restore):
    """With D opposite to Q only the restore PMOS of the node that fell conducts, against the clocked hold.
    D0 Q1 turns on the device gated by D, D1 Q0 the one gated by D's inverter."""
    currents = clock_high.state_currents(bench)
    assert 0.8 * restore[0] < currents["d0q1"] < 1.25 * restore[0]
    assert 0.8 * restore[1] < currents["d1q0"] < 1.25 * restore[1]


def test_states_with_d_equal_to_q_draw_almost_nothing(bench, restore):
    currents = clock_high.state_currents(bench)
    for state in ("d0q0", "d1q1"):
        assert abs(currents[state]) < 0.01 * min(restore.values())


def test_worst_is_a_contest_state(bench):
    state, current = clock_high.worst(bench)
    assert state in ("d1q0", "d0q1")
    assert current == max(clock_high.state_currents(bench).values())


def test_data_turns_after_the_clock_reaches_the_receivers(bench):
    after = clock_high.value(bench, "data_after_clock_ns")
    assert 0.5 < after < bench_parameter("late") * 1e9


def test_restore_devices_are_found_by_connection():
    found = restore_devices(RECEIVER)
    assert set(found) == {0, 1}


def test_netlist_without_restore_devices_fails(tmp_path):
    netlist = tmp_path / "bo_dff_nclk.spice"
    netlist.write_text("\n".join(line for line in RECEIVER.read_text().splitlines()
                                 if not re.match(r"^X\S+ \S+ D VDD VDD sg13_lv_pmos ", line)))
    with pytest.raises(BenchError, match=r"restore devices found for D = \[\], expected 0 and 1"):
        restore_devices(netlist)


def test_restore_device_behind_another_fails(tmp_path):
    netlist = tmp_path / "bo_dff_nclk.spice"
    text = re.sub(r"^(X\S+ \S+ D) VDD (VDD sg13_lv_pmos )", r"\1 MID \2", RECEIVER.read_text(), flags=re.M)
    netlist.write_text(text)
    with pytest.raises(BenchError, match="does not reach VDD alone"):
        restore_devices(netlist)


# bad input through the bench

def test_unclocked_receiver_is_refused(tmp_path):
    """A receiver whose clocked gates sit on VSS never stores, so the states are not the ones named."""
    figures = run_bench(tmp_path, CASES / "bo_dff_nclk_unclocked.spice")
    with pytest.raises(clock_high.ClockHighError, match="did not store"):
        clock_high.worst(figures)


@pytest.mark.xfail(strict=False, raises=clock_high.ClockHighError,
                   reason="the extracted receiver takes D when it turns 0.3 ns after the clock "
                          "source rises (0.22 ns after its own clock), so it does not keep Q")
def test_extracted_receiver_keeps_q_with_data_at_0_3_ns(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED}: run 'make extracted' first")
    figures = run_bench(tmp_path, EXTRACTED, late="0.3n")
    clock_high.worst(figures)


# worst state from a log

def log(currents, levels=None, befores=None, supply=VDD, least=VDD):
    levels = levels or {state: stored * supply for state, stored in clock_high.STATES.items()}
    befores = befores or {state: (1 - stored) * supply for state, stored in clock_high.STATES.items()}
    lines = [f"supply_v = {supply}", f"clock_least_v = {least}", "data_after_clock_ns = 0.92"]
    for state in STATES:
        lines += [f"q_before_{state}_v = {befores[state]}", f"current_{state}_na = {currents[state]}",
                  f"q_{state}_v = {levels[state]}"]
    return "\n".join(lines) + "\n"


def currents(*values):
    return dict(zip(STATES, values))


@pytest.mark.parametrize("values, state", [
    ((0.2, 17000.0, 0.3, 16000.0), "d1q0"),
    ((0.2, 16000.0, 0.3, 17000.0), "d0q1"),
    ((9.0, 3.0, 2.0, 1.0), "d0q0"),
    ((1.0, 2.0, 3.0, 9.0), "d0q1"),
    ((1.0, 2.0, 9.0, 3.0), "d1q1"),
])
def test_worst_state_in_either_order(values, state):
    assert clock_high.worst(clock_high.read_log(log(currents(*values)), "case")) == (state, max(values))


@pytest.mark.parametrize("stored_one, offset, holds", [
    (False, 0.099, True), (False, 0.101, False), (True, -0.099, True), (True, -0.101, False),
])
def test_q_just_past_the_tolerance(stored_one, offset, holds):
    state = "d0q1" if stored_one else "d1q0"
    levels = {name: stored * VDD for name, stored in clock_high.STATES.items()}
    levels[state] += offset * VDD
    figures = clock_high.read_log(log(currents(1, 2, 3, 4), levels), "case")
    if holds:
        assert clock_high.worst(figures) == ("d0q1", 4)
    else:
        with pytest.raises(clock_high.ClockHighError, match=f"{state}: Q = .* did not keep"):
            clock_high.worst(figures)


@pytest.mark.parametrize("offset, holds", [(0.099, True), (0.101, False)])
def test_q_before_the_edge_just_past_the_tolerance(offset, holds):
    befores = {state: (1 - stored) * VDD for state, stored in clock_high.STATES.items()}
    befores["d1q1"] += offset * VDD
    figures = clock_high.read_log(log(currents(1, 2, 3, 4), befores=befores), "case")
    if holds:
        assert clock_high.worst(figures) == ("d0q1", 4)
    else:
        with pytest.raises(clock_high.ClockHighError, match="d1q1: Q = .* before the edge"):
            clock_high.worst(figures)


def test_clock_just_below_high_is_refused():
    clock_high.worst(clock_high.read_log(log(currents(1, 2, 3, 4), least=0.901 * VDD), "case"))
    with pytest.raises(clock_high.ClockHighError, match="not held high"):
        clock_high.worst(clock_high.read_log(log(currents(1, 2, 3, 4), least=0.899 * VDD), "case"))


GOOD = log(currents(0.2, 17378.4, 0.3, 17378.5))


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("17378.4", "1737B.4"), "not a number"),
    (GOOD.replace("current_d1q1_na = 0.3\n", ""), "one value of current_d1q1_na"),
    (GOOD + "current_d1q1_na = 0.3\n", "one value of current_d1q1_na"),
    (GOOD.replace("q_d0q0_v = 0.0\n", ""), "one value of q_d0q0_v"),
    (GOOD.replace("supply_v = 1.2\n", ""), "one value of supply_v"),
    (GOOD.replace("supply_v = 1.2", "supply_v = 0"), "not a supply"),
    (GOOD + "meas current failed!\n", "failed"),
    (GOOD + "Error: no such vector q_d0q0\n", "no such vector"),
    ("", "one value of supply_v"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(clock_high.ClockHighError, match=message):
        clock_high.worst(clock_high.read_log(text, "case"))


def test_post_prints_the_worst(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clock_high.main(["figures"])
    assert capsys.readouterr().out.splitlines() == ["worst state d0q1", "clock_high_na = 17378.5"]


def test_post_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(clock_high.ClockHighError, match="no bench log"):
        clock_high.main(["figures"])
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(clock_high.ClockHighError, match="SIGNOFF_DIR is not set"):
        clock_high.main(["figures"])


# limit from the row energies

def test_limit_of_the_review_estimate():
    """8 changes of 9.7 ns at 1.2 V: each nA of contest costs 0.09312 fJ a cycle, so a 372.48 fJ margin is 4 uA."""
    assert clock_high.contest_limit_na(372.48, 0.0, 0.0, 1.2) == pytest.approx(4000)


def test_limit_is_the_smaller_corner_from_the_row_energies():
    # the power bench's energies of the first receiver, as the row's text gives them
    typical = clock_high.contest_limit_na(730.1, 1965.5, 17378.4, 1.2)
    slow = clock_high.contest_limit_na(590.6, 998.0, 8804.0, 1.08)
    assert typical == pytest.approx(4112, abs=1) and slow == pytest.approx(3943, abs=1)
    limits = tomllib.loads(LIMITS.read_text())
    row = next(row for row in limits["spec"] if row["name"] == "clock_high_current")
    assert row["max"] == math.floor(min(typical, slow) / 100) * 100
    assert "730.1 fJ" in row["about"] and "9.7 ns" in row["about"]


def test_limit_adds_the_margin_to_the_measured_contest():
    # a row measured with 17378 nA that takes 200 fJ more than the kit's must drop 200 / 0.09312 nA
    assert clock_high.contest_limit_na(1000.0, 1200.0, 17378.0, 1.2) == pytest.approx(17378 - 200 / 0.09312)
    # at ss the same margin buys more current, because the supply is lower
    assert clock_high.contest_limit_na(1000.0, 900.0, 0.0, 1.08) == pytest.approx(100 / (8 * 9.7 * 1.08e-3))


def test_row_just_past_the_kit_row_is_just_below_its_own_contest():
    assert clock_high.contest_limit_na(1000.0, 1000.01, 8804.0, 1.08) < 8804.0
    assert clock_high.contest_limit_na(1000.0, 999.99, 8804.0, 1.08) > 8804.0


def test_contest_time_follows_the_frequency():
    # at 200 MHz the contest lasts 2.2 ns, against 9.7 ns at 50 MHz
    assert clock_high.contest_limit_na(1.0, 0.0, 0.0, 1.0, mhz=200) == pytest.approx(1 / (8 * 2.2e-3))
    assert clock_high.contest_limit_na(1.0, 0.0, 0.0, 1.0) == pytest.approx(1 / (8 * 9.7e-3))


@pytest.mark.parametrize("arguments", [
    dict(vdd=0.0), dict(vdd=1.2, mhz=2000), dict(vdd=1.2, changes=0), dict(vdd=1.2, contest_na=-1.0),
])
def test_limit_without_contest_time_or_charge_fails(arguments):
    arguments = {"contest_na": 0.0, **arguments}
    with pytest.raises(clock_high.ClockHighError, match="no contest time or charge"):
        clock_high.contest_limit_na(1000.0, 900.0, **arguments)


def test_limit_command_prints_the_limit(capsys):
    clock_high.main(["limit", "--kit-fj", "372.48", "--row-fj", "0", "--contest-na", "0", "--vdd", "1.2"])
    assert capsys.readouterr().out == "clock_high_limit_na = 4000\n"
