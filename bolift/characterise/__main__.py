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
from .settings import (FIRST_GUESS_STEP_NS, LOADS_PF, REFERENCE_SLEW_NS, SLEWS_NS, STEP_ROUNDS,
                       STEP_TOLERANCE_NS, SettingsError, check_index, read_corners,
                       read_max_capacitance)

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
    def __init__(self, names, corners, netlists, runs, workers, slews=SLEWS_NS, loads=LOADS_PF):
        self.slews = check_index(list(slews), "slews")
        self.loads = check_index(list(loads), "loads")
        self.keys = [(cell, corner) for corner in corners for cell in names]
        self.netlists = {cell: netlist_of(netlists, cell) for cell in names}
        self.runs = runs
        self.workers = workers

    def arc_jobs(self, slew, steps, round_number=0):
        return [run.ArcJob(cell, kind_of(cell), self.netlists[cell], corner, input_rises, slew,
                           self.loads, steps[(cell, corner)], round_number)
                for cell, corner in self.keys for input_rises in (True, False)]

    def settle(self):
        """Arcs at the first slew, rerun until every pre-edge time is the one that they imply."""
        steps = {key: (FIRST_GUESS_STEP_NS,) * len(self.loads) for key in self.keys}
        for round_number in range(STEP_ROUNDS):
            arcs = run.run_all(self.arc_jobs(self.slews[0], steps, round_number), self.runs, self.workers)
            moved = False
            for key in self.keys:
                implied = library.pre_edge_steps(
                    [arc for arc in arcs if (arc.job.cell, arc.job.corner) == key], self.loads)
                moved |= any(abs(new - old) > STEP_TOLERANCE_NS for new, old in zip(implied, steps[key]))
                steps[key] = implied
            if not moved:
                return steps, arcs
        raise library.FigureError(f"pre-edge times still moved after {STEP_ROUNDS} rounds at the first slew")

    def run(self):
        """Pre-edge times, leakage and every arc; arcs and leakage by (cell, corner)."""
        leakage_jobs = [run.LeakageJob(cell, kind_of(cell), self.netlists[cell], corner)
                        for cell, corner in self.keys]
        steps, first = self.settle()
        jobs = [job for slew in self.slews[1:] for job in self.arc_jobs(slew, steps)]
        results = run.run_all(jobs + leakage_jobs, self.runs, self.workers)
        arcs = first + results[:len(jobs)]
        leakage = dict(zip(((job.cell, job.corner) for job in leakage_jobs), results[len(jobs):]))
        by_key = {key: [arc for arc in arcs if (arc.job.cell, arc.job.corner) == key] for key in self.keys}
        return steps, by_key, leakage


def characterise(names, corners, netlists, lef_folder, output, runs, workers):
    limits = read_max_capacitance()
    areas = {cell: cell_area(lef_folder, cell) for cell in names}
    work = Characterisation(names, corners, netlists, runs, workers)
    for folder in Path(runs).glob("worker*"):
        shutil.rmtree(folder)
    steps, arcs, leakage = work.run()

    texts = {}
    for corner in corners:
        figures = []
        for cell in names:
            kind = kind_of(cell)
            figures.append(library.assemble(
                cell, kind, corner, arcs[(cell, corner)], leakage[(cell, corner)], areas[cell],
                max_capacitance_of(cell, kind, limits, work.loads), work.slews, work.loads,
                capacitance_slew=REFERENCE_SLEW_NS,
                capacitance_load=registry.find(cell).rated_load_ff / 1000))
            longest = max(steps[(cell, corner)])
            print(f"{corner.name}: {cell} held {min(steps[(cell, corner)]):g} to {longest:.3f} ns before an edge")

        levels = [level for item in figures for level in item.low_levels]
        if levels:
            highest = library.check_low_levels(levels, corner.vdd, corner.name)
            print(f"{corner.name}: highest low level before a rise {highest.volts:.3f} V "
                  f"({highest.cell}, slew {highest.slew_ns:g} ns, {highest.load_pf * 1000:g} fF)")

        path = Path(output) / Path(corner.lib).name
        texts[path] = liberty.library_text(path.stem, corner, figures, work.slews, work.loads)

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
