"""Characterise the built cells at every corner of the specification into Liberty files."""

import argparse
import shutil
import sys
import time
from pathlib import Path

from bolift import cells as registry
from bolift.kit import KitError, read_macro
from bolift.lef import write_atomic

from . import library, liberty, run
from .deck import DeckError
from .kinds import KindError, kind_of
from .measure import MeasureError
from .settings import (CONSTRAINT_SLEWS_NS, FIRST_GUESS_FLOP_STEP_NS, FIRST_GUESS_STEP_NS,
                       FLOP_LOADS_PF, LOADS_PF, STEP_TOLERANCE,
                       REFERENCE_SLEW_NS, SLEWS_NS, STEP_ROUNDS, STEP_TOLERANCE_NS, SettingsError,
                       check_index, read_corners, read_max_capacitance)

ERRORS = (SettingsError, KindError, KitError, DeckError, MeasureError, run.RunError,
          library.FigureError, liberty.LibertyWriteError, OSError)


def cell_area(lef_folder, cell):
    macro = read_macro(Path(lef_folder) / f"{cell}.lef", cell)
    return round(macro.width * macro.height, 6)


def max_capacitance_of(cell, kind, limits, loads):
    if cell in limits:
        value = limits[cell]
    elif kind.reduced_swing:
        raise SettingsError(f"reduced-swing cell {cell} has no max_capacitance")
    else:
        value = loads[-1]
    if value > loads[-1]:
        raise SettingsError(f"max_capacitance of {cell} ({value:g} pF) lies beyond the last load "
                            f"of the grid ({loads[-1]:g} pF)")
    return value


def netlist_of(netlists, cell):
    netlist = Path(netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise SettingsError(f"no extracted netlist {netlist}; run 'signoff extract' first")
    return netlist


class Characterisation:
    def __init__(self, names, corners, netlists, runs, workers, slews=SLEWS_NS, loads=LOADS_PF,
                 flop_loads=FLOP_LOADS_PF, constraint_slews=CONSTRAINT_SLEWS_NS):
        self.slews = check_index(list(slews), "slews")
        self.loads = check_index(list(loads), "loads")
        self.flop_loads = check_index(list(flop_loads), "flip-flop loads")
        self.constraint_slews = check_index(list(constraint_slews), "constraint slews")
        self.keys = [(cell, corner) for corner in corners for cell in names]
        self.netlists = {cell: netlist_of(netlists, cell) for cell in names}
        self.runs = runs
        self.workers = workers

    def loads_of(self, cell):
        return self.flop_loads if kind_of(cell).sequential else self.loads

    def arc_jobs(self, slew, steps, round_number=0):
        jobs = []
        for cell, corner in self.keys:
            kind = kind_of(cell)
            job = run.FlopArcJob if kind.sequential else run.ArcJob
            jobs += [job(cell, kind, self.netlists[cell], corner, rises, slew, self.loads_of(cell),
                         steps[(cell, corner)], round_number) for rises in (True, False)]
        return jobs

    def settle(self):
        """Arcs at the first slew, rerun until every pre-edge time is the one that they imply."""
        steps = {key: ((FIRST_GUESS_FLOP_STEP_NS if kind_of(key[0]).sequential else FIRST_GUESS_STEP_NS),)
                 * len(self.loads_of(key[0])) for key in self.keys}
        for round_number in range(STEP_ROUNDS):
            arcs = run.run_all(self.arc_jobs(self.slews[0], steps, round_number), self.runs, self.workers)
            moved = False
            for key in self.keys:
                implied = library.pre_edge_steps(
                    [arc for arc in arcs if (arc.job.cell, arc.job.corner) == key], self.loads_of(key[0]))
                moved |= any(abs(new - old) > STEP_TOLERANCE_NS + STEP_TOLERANCE * old
                             for new, old in zip(implied, steps[key]))
                steps[key] = implied
            if not moved:
                return steps, arcs
        raise library.FigureError(f"pre-edge times still moved after {STEP_ROUNDS} rounds at the first slew")

    def flop_jobs(self, steps):
        """Searches and pin runs of the flip-flops; setup, hold and pulse widths at the first load."""
        jobs = []
        for cell, corner in self.keys:
            kind = kind_of(cell)
            if not kind.sequential:
                continue
            netlist, step = self.netlists[cell], steps[(cell, corner)][0]
            jobs += [run.SearchJob(cell, kind, netlist, corner, timing_type, rises, data_slew, clock_slew,
                                   self.flop_loads[0], step)
                     for timing_type, rises in library.CONSTRAINTS
                     for data_slew in self.constraint_slews for clock_slew in self.constraint_slews]
            jobs += [run.PulseJob(cell, kind, netlist, corner, phase, captured, slew, self.flop_loads[0], step)
                     for phase in library.PHASES for captured in (True, False) for slew in self.constraint_slews]
            jobs += [run.PinJob(cell, kind, netlist, corner, slew, step) for slew in self.slews]
        return jobs

    def run(self):
        """Pre-edge times and every run; arcs, leakage and the flip-flops' searches and pin runs by (cell, corner)."""
        leakage_jobs = [(run.FlopLeakageJob if kind_of(cell).sequential else run.LeakageJob)(
                            cell, kind_of(cell), self.netlists[cell], corner)
                        for cell, corner in self.keys]
        steps, first = self.settle()
        jobs = [job for slew in self.slews[1:] for job in self.arc_jobs(slew, steps)]
        flop_jobs = self.flop_jobs(steps)
        # leakage first, because it is quick and fails early on a broken netlist
        results = run.run_all(leakage_jobs + flop_jobs + jobs, self.runs, self.workers)
        leakage = dict(zip(((job.cell, job.corner) for job in leakage_jobs), results[:len(leakage_jobs)]))
        flop_results = list(zip(flop_jobs, results[len(leakage_jobs):len(leakage_jobs) + len(flop_jobs)]))
        arcs = first + results[len(leakage_jobs) + len(flop_jobs):]

        def of(key, items):
            return [item for item in items if (item.job.cell, item.job.corner) == key]

        by_key = {key: of(key, arcs) for key in self.keys}
        searches = {key: {(job.timing_type, job.data_rises, job.data_slew_ns, job.clock_slew_ns): result
                          for job, result in flop_results
                          if isinstance(job, run.SearchJob) and (job.cell, job.corner) == key}
                    for key in self.keys}
        pins = {key: [result for job, result in flop_results
                      if isinstance(job, run.PinJob) and (job.cell, job.corner) == key]
                for key in self.keys}
        pulses = {key: {(job.phase, job.data_rises, job.slew_ns): result for job, result in flop_results
                        if isinstance(job, run.PulseJob) and (job.cell, job.corner) == key}
                  for key in self.keys}
        return steps, by_key, leakage, searches, pins, pulses


def characterise(names, corners, netlists, lef_folder, output, runs, workers):
    limits = read_max_capacitance()
    areas = {cell: cell_area(lef_folder, cell) for cell in names}
    work = Characterisation(names, corners, netlists, runs, workers)
    for folder in Path(runs).glob("worker*"):
        shutil.rmtree(folder)
    steps, arcs, leakage, searches, pins, pulses = work.run()

    texts = {}
    for corner in corners:
        figures = []
        for cell in names:
            kind = kind_of(cell)
            key = (cell, corner)
            loads = work.loads_of(cell)
            if kind.sequential:
                figures.append(library.assemble_flop(
                    cell, kind, corner, arcs[key], searches[key], pins[key], leakage[key], areas[cell],
                    max_capacitance_of(cell, kind, limits, loads), work.slews, loads,
                    work.constraint_slews, work.constraint_slews, capacitance_slew=REFERENCE_SLEW_NS,
                    pulses=pulses[key]))
            else:
                figures.append(library.assemble(
                    cell, kind, corner, arcs[key], leakage[key], areas[cell],
                    max_capacitance_of(cell, kind, limits, loads), work.slews, loads,
                    capacitance_slew=REFERENCE_SLEW_NS,
                    capacitance_load=registry.find(cell).rated_load_ff / 1000))
            longest = max(steps[key])
            print(f"{corner.name}: {cell} held {min(steps[key]):g} to {longest:.3f} ns before an edge")

        levels = [level for item in figures if not item.kind.sequential for level in item.low_levels]
        if levels:
            highest = library.check_low_levels(levels, corner.vdd, corner.name)
            print(f"{corner.name}: highest low level before a rise {highest.volts:.3f} V "
                  f"({highest.cell}, slew {highest.slew_ns:g} ns, {highest.load_pf * 1000:g} fF)")

        path = Path(output) / Path(corner.lib).name
        texts[path] = liberty.library_text(path.stem, corner, figures, work.slews, work.loads,
                                           work.flop_loads, work.constraint_slews)

    for path, text in texts.items():
        write_atomic(path, text)
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bolift.characterise", description=__doc__)
    parser.add_argument("output", help="folder for the Liberty files")
    parser.add_argument("--limits", default="signoff/bolift.limits.toml",
                        help="specification file whose [[corner]] tables name the corners")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef, for the areas")
    parser.add_argument("--runs", default="build/characterise", help="folder for the workers' ngspice runs")
    parser.add_argument("--workers", type=int, default=run.default_workers(),
                        help="parallel ngspice runs (default: one for each CPU)")
    parser.add_argument("--cell", action="append", dest="cells", help="only this cell (repeatable)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    started = time.monotonic()
    try:
        names = args.cells or registry.built_cells()
        for name in names:
            registry.find(name)
        corners = read_corners(args.limits)
        written = characterise(names, corners, args.netlists, args.lef, args.output, args.runs, args.workers)
    except KeyError as error:
        print(f"bolift.characterise: {error.args[0]}", file=sys.stderr)
        return 1
    except ERRORS as error:
        print(f"bolift.characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    print(f"{len(names)} cells at {len(corners)} corners in {time.monotonic() - started:.1f} s "
          f"on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
