import re
import tomllib
from pathlib import Path

import pytest

from bolift import cells, liberty
from test_benches import (BENCHES, ROOT, TYP_LIBERTY, VDD, BenchError, bench_text, body, kit_root, parameter,
                          read_figures, run_decks, write_deck)

DECK = "power.sp"
ROWS = ("rvs", "fvs", "kit", "system")
PERCENTS = (10, 50)
STAGES = 16
MEASURED = 10
PERIOD = 1e-6 / 200
LIMITS = ROOT / "signoff" / "bolift.limits.toml"
KIT_LIBERTY = Path("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
PIPELINE_LIMIT_S = 1800
TRAN = "  tran 1p $&stop 0 $&most\n"
LOOP = "foreach percent 10 50\n"
STATED = "alterparam activity=$percent/100"


# decks

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"{DECK} has {text.count(old)} copies of {old.strip()!r}, not one")
    return text.replace(old, new)


def measured_text():
    """The bench at tt and 200 MHz, which also saves its waveforms, integrates the receivers' supply currents
    and reads the RVS clock near the end of a low phase."""
    saved = "  save i(vrx_rvs) i(vrx_fvs) i(vrx_kit) i(vrx_system) v(y_rvs)\n"
    after = ("  write pipeline_{$percent}.raw\n"
             "  foreach row rvs fvs kit system\n"
             "    meas tran supplied_{$row} integ i(vrx_{$row}) from=$&t_from to=$&t_to\n"
             "    let femto = -supplied_{$row}*supply*1e15\n"
             "    echo supplied_{$row}_{$percent}pct_fj = $&femto\n"
             "  end\n"
             "  let low_from = sample_time(opening + 1)\n"
             "  let low_to = low_from + cycle/10\n"
             "  meas tran low_rvs avg v(y_rvs) from=$&low_from to=$&low_to\n"
             "  echo low_rvs_{$percent}pct_v = $&low_rvs\n")
    return replace_once(bench_text(DECK), TRAN, saved + TRAN + after)


def unloaded_text():
    """The bench with no wire on any row, at activity 0.10 only."""
    return replace_once(bench_text(DECK, cwire=0), LOOP, "foreach percent 10\n")


def remeasure(folder, waveforms, changes=()):
    """The bench's own measurements on the saved waveforms of the measured run, with some lines changed."""
    text = replace_once(bench_text(DECK), TRAN, f"  load {waveforms}/pipeline_{{$percent}}.raw\n")
    # ngspice ends with status 1 when no analysis ran, so this copy quits by itself
    text = replace_once(text, ".endc\n", "quit\n.endc\n")
    for old, new in changes:
        text = replace_once(text, old, new)
    return write_deck(text, folder, "power")


# logs

def values(figures, name, count):
    found = figures.get(name)
    if found is None or len(found) != count:
        raise BenchError(f"expected {count} value(s) of {name}, got {found}")
    return found


def pipeline_figures(figures, percents=PERCENTS):
    """{percent: {figure: value or one value per row}, 'change': {row: fJ}} of a power bench log.

    A figure missing or printed too often raises.
    """
    runs = len(percents)
    ratios = {name: values(figures, name, runs) for name in ("energy_ratio", "kit_ratio", "system_ratio")}
    per_row = {name: values(figures, name, runs * len(ROWS)) for name in ("activity_ratio", "wrong_bits")}
    found = {}
    for index, percent in enumerate(percents):
        run = {name: found_values[index] for name, found_values in ratios.items()}
        run.update({name: found_values[index * len(ROWS):(index + 1) * len(ROWS)]
                    for name, found_values in per_row.items()})
        for row in ROWS:
            run[f"activity_{row}"] = values(figures, f"activity_{row}_{percent}pct", 1)[0]
            run[f"energy_{row}"] = values(figures, f"energy_{row}_{percent}pct_fj", 1)[0]
            run[f"receivers_{row}"] = values(figures, f"receivers_{row}_{percent}pct_fj", 1)[0]
        found[percent] = run
    found["change"] = {row: values(figures, f"change_energy_{row}_fj", 1)[0] for row in ROWS}
    return found


def load_log(path, percents=PERCENTS):
    if not path.is_file():
        raise BenchError(f"{path}: no log")
    return pipeline_figures(read_figures(path.read_text(), str(path)), percents)


def supplied(figures, row, percent):
    return values(figures, f"supplied_{row}_{percent}pct_fj", 1)[0]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The measured run at both activities and, beside it, the run without wire."""
    folder = tmp_path_factory.mktemp("pipeline")
    unloaded = tmp_path_factory.mktemp("pipeline_unloaded")
    decks = [write_deck(measured_text(), folder, "power"), write_deck(unloaded_text(), unloaded, "power")]
    measured, _ = run_decks(decks, PIPELINE_LIMIT_S)
    return {"folder": folder, "extra": measured, "figures": load_log(folder / "power.log"),
            "unloaded": load_log(unloaded / "power.log", (10,))}


@pytest.fixture(scope="module")
def pipeline(runs):
    return runs["figures"]


# deck structure

def subcircuit(text, name):
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
    if not match:
        raise BenchError(f"{DECK} has no subcircuit {name}")
    return match[0]


@pytest.mark.parametrize("row, stage", [("bo_row", "bo_stage"), ("kit_row", "kit_stage")])
def test_rows_are_shift_registers(row, stage):
    lines = subcircuit((BENCHES / DECK).read_text(), row).splitlines()
    stages = [line for line in lines if line.startswith("xs")]
    assert stages[0] == "xs0 pattern feedclock q0 common kit_stage k=0"
    assert stages[1:] == [f"xs{k} q{k - 1} clock q{k} supply {stage} k={k}" for k in range(1, STAGES + 1)]
    assert "xfeedclock feedclock full common 0 sg13g2_inv_1" in lines
    assert "cwire clock 0 {cwire}" in lines


@pytest.mark.parametrize("stage, cell", [("bo_stage", "bo_dff_nclk"), ("kit_stage", "sg13g2_dfrbpq_1")])
def test_every_stage_is_one_preloaded_cell(stage, cell):
    text = subcircuit((BENCHES / DECK).read_text(), stage)
    assert len(re.findall(rf"^xflop .* {cell}$", text, re.M)) == 1
    assert re.search(r"^\.ic v\(xflop\.", text, re.M)


def clock_pin_ff():
    cell = liberty.read(TYP_LIBERTY, ["bo_dff_nclk"]).find("cell", "bo_dff_nclk")
    if cell is None:
        raise BenchError(f"{TYP_LIBERTY.name} has no bo_dff_nclk")
    return cell.find("pin", "CLK").number("capacitance") * 1e3


def row_ff():
    return parameter(DECK, "cwire") + STAGES * clock_pin_ff()


def test_row_is_the_rated_load():
    assert row_ff() == pytest.approx(cells.find("bo_clkinv_rvs_4").rated_load_ff, rel=0.02)


def test_every_power_row_shares_the_runs():
    """Rows with the same sweep share one run for each clock and corner; a row without it would run the default."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"].startswith("power.")]
    assert {row["name"] for row in rows} >= {"power_ratio", "power_vs_kit", "system_vs_kit", "wrong_bits", "activity"}
    assert all(row.get("at") == {"mhz": [200, 50]} for row in rows)
    assert re.search(r"^\.param period=\{[^}]*\bmhz\b", body(BENCHES / DECK), re.M)


# the pipeline at 200 MHz

@pytest.mark.parametrize("percent", PERCENTS)
def test_rows_shift_the_pattern_at_the_stated_activity(pipeline, percent):
    run = pipeline[percent]
    assert run["wrong_bits"] == [0] * len(ROWS)
    assert run["activity_ratio"] == [1] * len(ROWS)
    assert [run[f"activity_{row}"] for row in ROWS] == [percent / 100] * len(ROWS)


@pytest.mark.parametrize("percent", PERCENTS)
def test_ratios_are_the_printed_energies(pipeline, percent):
    run = pipeline[percent]
    assert run["energy_ratio"] == pytest.approx(run["energy_rvs"] / run["energy_fvs"], rel=1e-4)
    assert run["kit_ratio"] == pytest.approx(run["energy_rvs"] / run["energy_kit"], rel=1e-4)
    assert run["system_ratio"] == pytest.approx(run["energy_rvs"] / run["energy_system"], rel=1e-4)


@pytest.mark.parametrize("percent", PERCENTS)
def test_kit_inverter_draws_what_the_twin_draws(pipeline, percent):
    assert pipeline[percent]["energy_kit"] == pytest.approx(pipeline[percent]["energy_fvs"], rel=0.02)


@pytest.mark.parametrize("percent", PERCENTS)
def test_receivers_draw_alike_behind_either_driver(pipeline, percent):
    """The same data reaches every row, so only the receivers' low-phase current may differ."""
    assert pipeline[percent]["receivers_rvs"] == pytest.approx(pipeline[percent]["receivers_fvs"], rel=0.05)


def test_change_energy_is_the_receivers_charge(runs):
    """Energy of one data change against VDD times the integrated current of the receivers' own source."""
    for row in ROWS:
        charges = [supplied(runs["extra"], row, percent) for percent in PERCENTS]
        changes = [runs["figures"][percent][f"activity_{row}"] * STAGES * MEASURED for percent in PERCENTS]
        expected = (charges[1] - charges[0]) / (changes[1] - changes[0])
        assert runs["figures"]["change"][row] == pytest.approx(expected, rel=0.03)


# driver energy against hand calculations

def driver_fj(run, row):
    return run[f"energy_{row}"] - run[f"receivers_{row}"]


def low_level(runs):
    return values(runs["extra"], "low_rvs_10pct_v", 1)[0]


def test_full_swing_energy_is_cv2(runs):
    added = driver_fj(runs["figures"][10], "fvs") - driver_fj(runs["unloaded"][10], "fvs")
    assert added == pytest.approx(parameter(DECK, "cwire") * VDD ** 2, rel=0.05)


def test_reduced_swing_energy_is_cv_times_swing(runs):
    added = driver_fj(runs["figures"][10], "rvs") - driver_fj(runs["unloaded"][10], "rvs")
    assert added == pytest.approx(parameter(DECK, "cwire") * VDD * (VDD - low_level(runs)), rel=0.08)


def test_receiver_supply_is_apart_from_the_driver(runs):
    for row in ROWS:
        assert runs["figures"][10][f"receivers_{row}"] == pytest.approx(runs["unloaded"][10][f"receivers_{row}"],
                                                                        rel=0.03)


# Liberty hand sums

def kit_library():
    return liberty.read(kit_root() / KIT_LIBERTY, ["sg13g2_inv_4", "sg13g2_dfrbpq_1"])


def table_energy(group, kind, load_pf=0.0):
    """A Liberty energy or delay at the fastest input slew, in the library's unit."""
    table_group = group.find(kind) if group is not None else None
    if table_group is None:
        raise BenchError(f"no {kind} table")
    table = liberty.table(table_group)
    if "index_1" not in table_group.complex:
        return table.values[0][0]
    if table.index_2:
        return table.at(table.index_1[0], load_pf)
    return table.at(table.index_1[0])


def find_cell(library, name):
    cell = library.find("cell", name)
    if cell is None:
        raise BenchError(f"{library.name}: no {name}")
    return cell


def driver_energy(library, name, load_pf, swing):
    """Internal energy of a rise and a fall at the row load, plus the load's share, in J."""
    cell = find_cell(library, name)
    power = cell.find("pin", "Y").find("internal_power")
    internal = table_energy(power, "rise_power", load_pf) + table_energy(power, "fall_power", load_pf)
    return internal * 1e-12 + load_pf * 1e-12 * VDD * swing


def states(pin, group_kind, condition):
    """A pin's groups whose when attribute, stripped of spaces and brackets, passes condition."""
    found = [group for group in pin.all(group_kind)
             if condition(re.sub(r"[\s()\"]", "", group.attributes.get("when", "")))]
    if not found:
        raise BenchError(f"no {group_kind} of pin {pin.name} fits")
    return found


def mean(numbers):
    return sum(numbers) / len(numbers)


def flop_cycle_energy(cell, activity, flop):
    """Energy of one flip-flop in a shift register per cycle, in J.

    After a fraction activity of the rising edges D turns, so the falling edge sees D opposite to Q, and the next
    rising edge captures. Where the flip-flop names leakage states with D opposite to Q, their power is spent from
    the D change (one clock-to-Q after the edge) to the end of the high phase, and through the low phase.
    """
    pins = {pin.name: pin for pin in cell.all("pin")}
    clock = pins["CLK"]
    rise_equal = mean([table_energy(group, "rise_power") for group in states(clock, "internal_power", flop["equal"])])
    fall_equal = mean([table_energy(group, "fall_power") for group in states(clock, "internal_power", flop["equal"])])
    fall_opposite = mean([table_energy(group, "fall_power")
                          for group in states(clock, "internal_power", flop["opposite"])])
    data_pf = pins["D"].number("capacitance")
    capture = [group for group in pins["Q"].all("internal_power")
               if group.attributes.get("related_pin", "").strip('"') == "CLK"]
    if len(capture) != 1:
        raise BenchError(f"{cell.name}: expected one internal_power from CLK on Q")
    captured = mean([table_energy(capture[0], kind, data_pf) for kind in ("rise_power", "fall_power")])
    data = mean([table_energy(group, kind) for group in states(pins["D"], "internal_power", flop["data"])
                 for kind in ("rise_power", "fall_power")])
    energy = ((1 - activity) * (rise_equal + fall_equal)
              + activity * (captured + fall_opposite + data)) * 1e-12
    if flop["leakages"]:
        edge = [group for group in pins["Q"].all("timing") if group.attributes.get("timing_type") == "rising_edge"]
        if len(edge) != 1:
            raise BenchError(f"{cell.name}: expected one CLK to Q arc")
        clock_to_q = mean([table_energy(edge[0], kind, data_pf) for kind in ("cell_rise", "cell_fall")]) * 1e-9
        powers = {re.sub(r"\s", "", group.attributes.get("when", "").strip('"')): float(group.attributes["value"])
                  for group in cell.all("leakage_power")}
        high, low = ([powers[state] * 1e-12 for state in names] for names in flop["leakages"])
        energy += activity * (mean(high) * (PERIOD / 2 - clock_to_q) + mean(low) * PERIOD / 2)
    return energy


# Our receiver's D groups are characterised with CLK low, the kit's D turns here with CLK high.
BOLIFT_FLOP = {"name": "bo_dff_nclk", "equal": lambda when: when == "D&Q", "opposite": lambda when: when == "D&!Q",
               "data": bool, "leakages": (("CLK&!D&Q", "CLK&D&!Q"), ("!CLK&!D&Q", "!CLK&D&!Q"))}
KIT_FLOP = {"name": "sg13g2_dfrbpq_1", "equal": lambda when: when in ("D*RESET_B*Q", "!D*RESET_B*!Q"),
            "opposite": lambda when: when in ("D*RESET_B*!Q", "!D*RESET_B*Q"),
            "data": lambda when: when == "CLK", "leakages": None}


def row_energy(library, driver, flop, activity, swing):
    cell = find_cell(library, flop["name"])
    load_pf = parameter(DECK, "cwire") * 1e-3 + STAGES * cell.find("pin", "CLK").number("capacitance")
    return driver_energy(library, driver, load_pf, swing) + STAGES * flop_cycle_energy(cell, activity, flop)


@pytest.mark.parametrize("percent", PERCENTS)
def test_system_ratio_agrees_with_liberty(runs, percent):
    """The RVS row over the kit row from both Liberty files: clock pins, drivers and the flip-flops' energies,
    with our receiver's high-phase contest taken from its leakage in those states.

    The kit's cells run here from its schematic netlist, which has no parasitics. Its flip-flop then draws about
    a quarter less than its Liberty gives, so the simulated ratio comes out 23% to 24% above the hand sum.
    """
    ours = liberty.read(TYP_LIBERTY, ["bo_clkinv_rvs_4", "bo_dff_nclk"])
    activity = percent / 100
    rvs = row_energy(ours, "bo_clkinv_rvs_4", BOLIFT_FLOP, activity, VDD - low_level(runs))
    kit = row_energy(kit_library(), "sg13g2_inv_4", KIT_FLOP, activity, VDD)
    assert runs["figures"][percent]["system_ratio"] == pytest.approx(rvs / kit, rel=0.3)


@pytest.mark.parametrize("percent", PERCENTS)
def test_energy_ratio_agrees_with_liberty(runs, percent):
    ours = liberty.read(TYP_LIBERTY, ["bo_clkinv_rvs_4", "bo_clkinv_fvs_4"])
    load_pf = row_ff() * 1e-3
    run = runs["figures"][percent]
    rvs = driver_energy(ours, "bo_clkinv_rvs_4", load_pf, VDD - low_level(runs)) + run["receivers_rvs"] * 1e-15
    fvs = driver_energy(ours, "bo_clkinv_fvs_4", load_pf, VDD) + run["receivers_fvs"] * 1e-15
    assert run["energy_ratio"] == pytest.approx(rvs / fvs, rel=0.1)


# the bench's checks on the saved waveforms

@pytest.fixture(scope="module")
def delayed(runs, tmp_path_factory):
    """wrong_bits when the last stage is held to the pattern one edge later and one edge earlier."""
    decks = [remeasure(tmp_path_factory.mktemp(f"delay_{delay}"), runs["folder"],
                       [("expected_bit(sample - 17,", f"expected_bit(sample - {delay},")]) for delay in (16, 18)]
    return [values(figures, "wrong_bits", len(PERCENTS) * len(ROWS)) for figures in run_decks(decks)]


def test_wrong_bits_catch_a_delay_off_by_one(delayed):
    """The pattern turns once in ten edges at 0.10 and every other edge at 0.50."""
    for wrong in delayed:
        assert wrong == [1] * len(ROWS) + [5] * len(ROWS)


ACTIVITY_CASES = {"past_high": 0.4545, "past_low": 0.5556, "inside_high": 0.4546, "inside_low": 0.5555}


@pytest.fixture(scope="module")
def stated_cases(runs, tmp_path_factory):
    """activity_ratio of the 0.50 waveforms against stated activities just past and just inside 10%.

    Each rounds to the same pattern of two cycles high and two low, so only the stated activity moves.
    """
    found = {}
    cases = list(ACTIVITY_CASES.items())
    for pair in (cases[:2], cases[2:]):
        decks = [remeasure(tmp_path_factory.mktemp(case), runs["folder"],
                           [(LOOP, "foreach percent 50\n"), (STATED, f"alterparam activity={stated}")])
                 for case, stated in pair]
        for (case, _), figures in zip(pair, run_decks(decks)):
            assert values(figures, "activity_rvs_50pct", 1) == [0.5]
            found[case] = values(figures, "activity_ratio", len(ROWS))
    return found


def activity_limits():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "activity"]
    if len(rows) != 1:
        raise BenchError(f"{LIMITS.name}: expected one activity row, found {len(rows)}")
    return rows[0]["min"], rows[0]["max"]


def test_activity_limits_are_ten_percent():
    assert activity_limits() == (0.9, 1.1)


def test_activity_just_past_its_limits_fails(stated_cases):
    low, high = activity_limits()
    assert all(ratio > high for ratio in stated_cases["past_high"])
    assert all(ratio < low for ratio in stated_cases["past_low"])


def test_activity_just_inside_its_limits_holds(stated_cases):
    low, high = activity_limits()
    assert all(low <= ratio <= high for ratio in stated_cases["inside_high"] + stated_cases["inside_low"])


def test_preload_mismatch_stops_the_run(runs, tmp_path):
    """Held to the bits one edge later, one stage of each row disagrees at 0.10."""
    deck = remeasure(tmp_path, runs["folder"], [(LOOP, "foreach percent 10\n"),
                                                ("expected_bit(-$stage,", "expected_bit(1 - $stage,")])
    with pytest.raises(BenchError, match="failed"):
        run_decks([deck])
    assert "the preload did not take in 4 flip-flops" in deck.with_suffix(".log").read_text()


def test_renamed_storage_node_stops_the_run(tmp_path):
    text = replace_once(bench_text(DECK), "v(xflop.qn)", "v(xflop.qm)")
    with pytest.raises(BenchError, match="exited"):
        run_decks([write_deck(text, tmp_path, "power")])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(BenchError):
        run_decks([remeasure(tmp_path / "run", tmp_path / "nothing", [(LOOP, "foreach percent 10\n")])])


# the log reader

def test_log_without_a_row_fails(runs):
    log = (runs["folder"] / "power.log").read_text()
    last = log.rindex("wrong_bits")
    with pytest.raises(BenchError, match="wrong_bits"):
        pipeline_figures(read_figures(log[:last] + log[log.index("\n", last) + 1:], "case"))


def test_garbled_log_fails(runs, tmp_path):
    log = (runs["folder"] / "power.log").read_text()
    path = tmp_path / "power.log"
    path.write_text(re.sub(r"(?m)^(system_ratio = )(\d)", r"\1O", log, count=1))
    with pytest.raises(BenchError, match="not a number"):
        load_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        load_log(tmp_path / "power.log")
