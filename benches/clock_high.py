#!/usr/bin/env python3
"""Worst state of the clock_high bench, and the clock_high_current limit from row energies."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bolift.figures import read as read_printed  # noqa: E402

# state: the Q that the receiver stores at the edge
STATES = {"d0q0": 0, "d1q0": 0, "d1q1": 1, "d0q1": 1}
TOLERANCE = 0.1

# system_vs_kit point that sets the limit
MHZ = 50
LATE_NS = 0.3
CHANGES = 8



class ClockHighError(Exception):
    pass


# bench log

def read_log(text, source):
    """Every 'name = number' line as {name: [values]}; an error, a failed measure or a garbled figure raises."""
    return read_printed(text, source, ClockHighError)


def value(figures, name):
    values = figures.get(name)
    if values is None or len(values) != 1:
        raise ClockHighError(f"expected one value of {name}, found {values}")
    return values[0]


def state_currents(figures):
    """{state: nA} after checking that the clock stayed high and that every receiver's Q moved at the edge and held."""
    supply = value(figures, "supply_v")
    if supply <= 0:
        raise ClockHighError(f"supply_v = {supply} is not a supply")
    least = value(figures, "clock_least_v")
    if least < (1 - TOLERANCE) * supply:
        raise ClockHighError(f"the clock fell to {least} V in the window, so it was not held high")

    currents = {}
    for state, stored in STATES.items():
        before = value(figures, f"q_before_{state}_v")
        if abs(before - (1 - stored) * supply) > TOLERANCE * supply:
            raise ClockHighError(f"{state}: Q = {before} V before the edge, so the receiver did not "
                                 f"store Q = {1 - stored} in the cycle before")
        level = value(figures, f"q_{state}_v")
        if abs(level - stored * supply) > TOLERANCE * supply:
            raise ClockHighError(f"{state}: Q = {level} V at the end of the high phase, "
                                 f"so the receiver did not keep Q = {stored}")
        currents[state] = value(figures, f"current_{state}_na")
    return currents


def worst(figures):
    currents = state_currents(figures)
    state = max(currents, key=currents.get)
    return state, currents[state]


# limit

def contest_limit_na(kit_fj, row_fj, contest_na, vdd, mhz=MHZ, late_ns=LATE_NS, changes=CHANGES):
    """Largest contest current at which the bolift row takes no more energy per cycle than the kit row.

    row_fj is the bolift row's measured energy per cycle, which holds contest_na for late_ns less
    than the high phase after each of changes data changes. Each nA more costs that time times VDD.
    """
    contest_ns = 500 / mhz - late_ns
    if contest_ns <= 0 or vdd <= 0 or changes <= 0 or contest_na < 0:
        raise ClockHighError(f"no contest time or charge: {contest_ns} ns, {vdd} V, {changes} changes, "
                             f"{contest_na} nA")
    per_na_fj = changes * contest_ns * vdd * 1e-3
    return contest_na + (kit_fj - row_fj) / per_na_fj


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    figures_command = commands.add_parser("figures", help="print the worst state's current from a bench log")
    figures_command.add_argument("log", nargs="?", help="default: run.log in $SIGNOFF_DIR")
    limit_command = commands.add_parser("limit", help="the limit in nA from one corner's row energies")
    limit_command.add_argument("--kit-fj", type=float, required=True, help="kit row, energy per cycle")
    limit_command.add_argument("--row-fj", type=float, required=True, help="bolift row, energy per cycle")
    limit_command.add_argument("--contest-na", type=float, required=True, help="clock_high_na at the same corner")
    limit_command.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)

    if arguments.command == "limit":
        limit = contest_limit_na(arguments.kit_fj, arguments.row_fj, arguments.contest_na, arguments.vdd)
        print(f"clock_high_limit_na = {limit:.0f}")
        return

    if arguments.log:
        log = Path(arguments.log)
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise ClockHighError("no log given and SIGNOFF_DIR is not set")
    if not log.is_file():
        raise ClockHighError(f"{log}: no bench log")
    state, current = worst(read_log(log.read_text(), str(log)))
    print(f"worst state {state}")
    print(f"clock_high_na = {current}")


if __name__ == "__main__":
    try:
        main()
    except ClockHighError as error:
        sys.exit(f"clock_high: {error}")
