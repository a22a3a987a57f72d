#!/usr/bin/env python3
"""Compare the receiver candidates on the schematic at both corners."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import candidates  # noqa: E402
from bolift.characterise.run import RunError, ngspice_path, spiceinit_path  # noqa: E402
from bolift.figures import read as read_printed  # noqa: E402

CORNERS = {"tt": ("typ_1p20V_25C", 1.2, 25), "ss": ("slow_1p08V_125C", 1.08, 125)}
TIMEOUT_S = 900
STEPS = 8

# ideal clock between the band top and VDD, ramp of 100 ps over the whole swing
CLOCK_LOW = 0.5
RAMP = 100e-12
DATA_EDGE = 40e-12
LOAD = "5f"
LATE = 0.3e-9



class CompareError(Exception):
    pass


def read_figures(log, source):
    """'name = number' lines as {name: value}; errors, failed measures and repeats raise."""
    found = read_printed(log, source, CompareError)
    repeated = sorted(name for name, values in found.items() if len(values) > 1)
    if repeated:
        raise CompareError(f"{source}: {', '.join(repeated)} printed twice")
    return {name: values[0] for name, values in found.items()}


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CompareError(f"{source}: no {', '.join(missing)} in the log")
    return [figures[name] for name in names]


# ngspice

def spiceinit():
    try:
        return spiceinit_path()
    except RunError as error:
        raise CompareError(str(error)) from None


def simulate(cell, body, control, stop, corner, folder, step="20p"):
    """One transient of body around the cell; the figures that control prints."""
    try:
        ngspice = ngspice_path()
    except RunError as error:
        raise CompareError(str(error)) from None
    _, vdd, temp = CORNERS[corner]
    deck = "\n".join([
        f"* bo_dff_nclk candidate, {corner}",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
        cell,
        f"vdd vdd 0 {vdd}",
        body,
        ".control",
        "set num_threads=1",
        f"tran {step} {stop:.6g}",
        control,
        ".endc",
        ".end",
        ""])
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=folder) as run:
        shutil.copy(spiceinit(), Path(run) / ".spiceinit")
        (Path(run) / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run, env=environment, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise CompareError(f"ngspice did not finish in {TIMEOUT_S} s") from None
        if result.returncode != 0:
            raise CompareError(f"ngspice exited with {result.returncode}: {result.stdout[-500:]}")
    return read_figures(result.stdout, f"{corner} run in {folder}")


def clock(edges, low=CLOCK_LOW):
    """PWL clock from low, rising and falling at the given (rise, fall) starts."""
    points = [f"0 {low}"]
    for rise, fall in edges:
        points += [f"{rise:.6g} {low}", f"{rise + RAMP:.6g} {{vdd}}", f"{fall:.6g} {{vdd}}", f"{fall + RAMP:.6g} {low}"]
    return f"vclk clk 0 pwl({' '.join(points)})"


def data(name, first, changes):
    """PWL data from first (0 or 1), turning over at each time."""
    level, points = first, ["0 {%d*vdd}" % first]
    for time in changes:
        points += [f"{time:.6g} {{{level}*vdd}}", f"{time + DATA_EDGE:.6g} {{{1 - level}*vdd}}"]
        level = 1 - level
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def crossing(vdd, low=CLOCK_LOW):
    """Time from the start of a clock ramp to 50% of VDD."""
    return RAMP * (vdd / 2 - low) / (vdd - low)


def bisect(works, failing, passing, steps=STEPS):
    """Least value in [failing, passing] at which works() holds, after a fixed count of halvings.

    A candidate that fails at the end of the range gives inf, and one that passes at its start -inf,
    so that the table shows it beyond the range instead of a number inside it.
    """
    if not works(passing):
        return math.inf
    if works(failing):
        return -math.inf
    for _ in range(steps):
        middle = (failing + passing) / 2
        if works(middle):
            passing = middle
        else:
            failing = middle
    return passing


# timing on an ideal clock

FIRST, SECOND, FALL = 1e-9, 6e-9, 2.5e-9


def captures(cell, corner, folder, value, offset, kind):
    """Whether the edge at SECOND takes value and keeps it: setup with D arriving offset before the edge,
    hold with D leaving offset after it."""
    vdd = CORNERS[corner][1]
    edge = SECOND + crossing(vdd)
    if kind == "hold":
        changes = [FIRST + FALL + 1e-9, edge + offset - DATA_EDGE / 2]
    else:
        changes = [edge - offset - DATA_EDGE / 2]
    body = "\n".join([clock([(FIRST, FIRST + FALL), (SECOND, SECOND + FALL)]), data("d", 1 - value, changes),
                      "xdut d clk q vdd 0 bo_dff_nclk", f"cq q 0 {LOAD}"])
    end = SECOND + FALL + 1.5e-9
    control = f"meas tran q_high find v(q) at={SECOND + FALL - 0.1e-9:.6g}\nmeas tran q_end find v(q) at={end:.6g}"
    figures = simulate(cell, body, control, end + 0.1e-9, corner, folder)
    high, last = need(figures, ("q_high", "q_end"), kind)
    return all((level > vdd / 2) == bool(value) for level in (high, last))


def setup(cell, corner, folder, value):
    return bisect(lambda offset: captures(cell, corner, folder, value, offset, "setup"), -0.3e-9, 2.5e-9)


def hold(cell, corner, folder, value):
    return bisect(lambda offset: captures(cell, corner, folder, value, offset, "hold"), -0.3e-9, 1.5e-9)


def clock_to_q(cell, corner, folder):
    """Rise and fall of Q from CLK at 50% of VDD, on edges two and three."""
    vdd = CORNERS[corner][1]
    third = 11e-9
    body = "\n".join([clock([(FIRST, FIRST + FALL), (SECOND, SECOND + FALL), (third, third + FALL)]),
                      data("d", 0, [3e-9, 8e-9]), "xdut d clk q vdd 0 bo_dff_nclk", f"cq q 0 {LOAD}"])
    half = vdd / 2
    control = "\n".join([
        f"meas tran clock_rise when v(clk)={half} rise=2",
        f"meas tran q_rise when v(q)={half} rise=1 td={SECOND:.6g}",
        f"meas tran clock_fall when v(clk)={half} rise=3",
        f"meas tran q_fall when v(q)={half} fall=1 td={third:.6g}"])
    figures = simulate(cell, body, control, third + 2e-9, corner, folder)
    clock_rise, q_rise, clock_fall, q_fall = need(figures, ("clock_rise", "q_rise", "clock_fall", "q_fall"), "clock to Q")
    return q_rise - clock_rise, q_fall - clock_fall


def low_phase(cell, corner, folder, value):
    """Shortest low phase, from CLK at 50% of VDD falling to rising, after which the next edge takes the
    value that D turned to LATE after the edge before."""
    vdd = CORNERS[corner][1]

    def works(low):
        fall = FIRST + FALL
        rise = fall + low
        end = rise + 2e-9
        body = "\n".join([clock([(FIRST, fall), (rise, end)]), data("d", 1 - value, [FIRST + crossing(vdd) + LATE]),
                          "xdut d clk q vdd 0 bo_dff_nclk", f"cq q 0 {LOAD}"])
        figures = simulate(cell, body, f"meas tran q_end find v(q) at={end - 0.1e-9:.6g}", end, corner, folder)
        return (need(figures, ("q_end",), "low phase")[0] > vdd / 2) == bool(value)

    return bisect(works, 0.05e-9, 3e-9)


def energy_per_change(cell, corner, folder, mhz, cycles=6):
    """Supply energy of a receiver whose D turns LATE after every edge, less one with still D, per change."""
    vdd = CORNERS[corner][1]
    period = 1e-6 / mhz
    edges = [(FIRST + k * period, FIRST + (k + 0.5) * period) for k in range(cycles + 2)]
    changes = [rise + crossing(vdd) + LATE for rise, _ in edges[:cycles + 1]]
    body = "\n".join([clock(edges), data("d", 0, changes), "vstill still 0 0",
                      f"vtoggled supply_toggled 0 {vdd}", f"vquiet supply_still 0 {vdd}",
                      "xtoggled d clk q_toggled supply_toggled 0 bo_dff_nclk",
                      "xstill still clk q_still supply_still 0 bo_dff_nclk",
                      f"cq_toggled q_toggled 0 {LOAD}", f"cq_still q_still 0 {LOAD}"])
    start, stop = FIRST + period - 0.2e-9, FIRST + (cycles + 1) * period - 0.2e-9
    control = "\n".join([
        f"meas tran charge_toggled integ i(vtoggled) from={start:.6g} to={stop:.6g}",
        f"meas tran charge_still integ i(vquiet) from={start:.6g} to={stop:.6g}"])
    figures = simulate(cell, body, control, stop + 0.1e-9, corner, folder, step="50p")
    toggled, still = need(figures, ("charge_toggled", "charge_still"), "energy")
    return -(toggled - still) * vdd / cycles


# the specification's benches through signoff on a copy of the project

def bench_copy(name, devices, build):
    """A copy of the tracked project with the candidate as the receiver's schematic netlist.

    signoff empties a bench's run folder when it starts, so every concurrent run needs its own copy.
    """
    copy = Path(build) / "projects" / name
    if copy.exists():
        shutil.rmtree(copy)
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for path in tracked:
        target = copy / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)
    schematics = copy / "build" / "schematic"
    schematics.mkdir(parents=True)
    for source in (ROOT / "build" / "schematic").glob("bo_clkinv_*.spice"):
        shutil.copy(source, schematics)
    (schematics / "bo_dff_nclk.spice").write_text(candidates.netlist(devices))
    return copy


def bench_figures(copy, bench, corner):
    """{figure: [values]} of one signoff sim of a bench on the schematics."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise CompareError("signoff is not on PATH")
    result = subprocess.run([signoff, "sim", "signoff/bolift.toml", bench, "--schematic", "--corner", CORNERS[corner][0]],
                            cwd=copy, capture_output=True, text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = copy / "build" / "signoff" / f"bolift.sim.{bench}" / "spec" / bench / CORNERS[corner][0] / "run.log"
    # a missed row also exits non-zero, and its figures are what the study wants
    if not log.is_file() or "Not a sign-off" not in result.stdout:
        raise CompareError(f"signoff sim {bench} at {corner} failed: {result.stdout[-800:]}{result.stderr[-800:]}")
    return read_printed(log.read_text(), str(log), CompareError)


# one candidate at one corner

def measure(name, devices, corner, build, pool):
    folder = Path(build) / "runs" / name / corner
    cell = candidates.netlist(devices)
    jobs = {
        "setup_1": pool.submit(setup, cell, corner, folder, 1), "setup_0": pool.submit(setup, cell, corner, folder, 0),
        "hold_1": pool.submit(hold, cell, corner, folder, 1), "hold_0": pool.submit(hold, cell, corner, folder, 0),
        "clock_to_q": pool.submit(clock_to_q, cell, corner, folder),
        "low_1": pool.submit(low_phase, cell, corner, folder, 1), "low_0": pool.submit(low_phase, cell, corner, folder, 0),
        "energy_200": pool.submit(energy_per_change, cell, corner, folder, 200),
        "energy_50": pool.submit(energy_per_change, cell, corner, folder, 50),
    }
    return {key: job.result() for key, job in jobs.items()}


def bench_rows(copy, corner):
    noise = bench_figures(copy, "noise", corner)
    high = bench_figures(copy, "clock_high", corner)
    states = ("d0q0", "d1q0", "d1q1", "d0q1")
    names = [f"idle_{state}_na" for state in states] + [f"idle_max_{state}_na" for state in states] + ["margin_v"]
    need(noise, names, f"noise at {corner}")
    need(high, [f"current_{state}_na" for state in states], f"clock_high at {corner}")
    return {
        "idle_rated": [noise[f"idle_{state}_na"][0] for state in states],
        "idle_max": [noise[f"idle_max_{state}_na"][0] for state in states],
        "margin": min(noise["margin_v"]),
        "high": [high[f"current_{state}_na"][0] for state in states],
    }


def table(results, benches):
    def ps(value):
        if math.isinf(value):
            return "over range" if value > 0 else "under range"
        return f"{value * 1e12:.0f}"

    na = lambda values: " / ".join(f"{value:.0f}" for value in values)  # noqa: E731
    lines = ["| figure | " + " | ".join(f"{name} {corner}" for name in results for corner in CORNERS) + " |",
             "|---|" + "---|" * (len(results) * len(CORNERS))]
    rows = [
        ("energy per data change, 200 MHz (fJ)", lambda r, b: f"{r['energy_200'] * 1e15:.1f}"),
        ("energy per data change, 50 MHz (fJ)", lambda r, b: f"{r['energy_50'] * 1e15:.1f}"),
        ("current, CLK high 1 us, D0Q0 / D1Q0 / D1Q1 / D0Q1 (nA)", lambda r, b: na(b["high"])),
        ("shortest low phase, capturing 1 / 0 (ps)", lambda r, b: f"{ps(r['low_1'])} / {ps(r['low_0'])}"),
        ("idle current at 65 fF, four states (nA)", lambda r, b: na(b["idle_rated"])),
        ("idle current at 200 fF, four states (nA)", lambda r, b: na(b["idle_max"])),
        ("clock to Q, rise / fall (ps)", lambda r, b: f"{ps(r['clock_to_q'][0])} / {ps(r['clock_to_q'][1])}"),
        ("setup, capturing 1 / 0 (ps)", lambda r, b: f"{ps(r['setup_1'])} / {ps(r['setup_0'])}"),
        ("hold, capturing 1 / 0 (ps)", lambda r, b: f"{ps(r['hold_1'])} / {ps(r['hold_0'])}"),
        ("noise margin, smallest (V)", lambda r, b: f"{b['margin']:.3f}"),
    ]
    for label, cell in rows:
        values = [cell(results[name][corner], benches[name][corner]) for name in results for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "receiver" / "candidates"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--only", nargs="*", choices=sorted(candidates.CANDIDATES))
    arguments = parser.parse_args(argv)
    names = arguments.only or list(candidates.CANDIDATES)
    if not (ROOT / "build" / "schematic" / "bo_clkinv_rvs_4.spice").is_file():
        raise CompareError("build/schematic has no inverter netlists; run make schematics first")

    results, benches = {}, {}
    with ThreadPoolExecutor(max(1, arguments.workers)) as pool:
        copies = {(name, corner): bench_copy(f"{name}_{corner}", candidates.CANDIDATES[name][1], arguments.build)
                  for name in names for corner in CORNERS}
        bench_jobs = {key: pool.submit(bench_rows, copy, key[1]) for key, copy in copies.items()}
        for name in names:
            results[name] = {corner: measure(name, candidates.CANDIDATES[name][1], corner, arguments.build, pool)
                             for corner in CORNERS}
        for (name, corner), job in bench_jobs.items():
            benches.setdefault(name, {})[corner] = job.result()

    text = table(results, benches)
    out = Path(arguments.build) / "table.md"
    out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)
