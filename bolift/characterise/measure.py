"""Reading ngspice's output and measuring edges in it."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .settings import ARCS_ABSOLUTE_S, ARCS_RELATIVE, SLEW_DERATE, SLEW_LOWER_PCT, SLEW_UPPER_PCT, delay_level


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Trace:
    time: list
    input: list
    output: list
    input_current: list
    vdd_current: list


@dataclass(frozen=True)
class Edge:
    delay: float          # s
    slew: float           # s, on the library's scale
    start_level: float    # output at the start of the input ramp, V
    end_level: float      # output at the end of the run, V
    vdd_energy: float     # J drawn from VDD over the window
    input_charge: float   # C into the input pin over the window
    window: float         # s


def read_columns(path, expected_columns):
    """A wrdata file with a header line of vector names, as {name: values}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read ngspice output {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if tuple(names) != tuple(expected_columns):
        raise MeasureError(f"{path}: header '{' '.join(names)}' is not the columns "
                           f"{' '.join(expected_columns)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite in '{line.strip()}'")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 10:
        raise MeasureError(f"{path}: only {len(columns[0])} time points")
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return dict(zip(names, columns))


def read_trace(path, expected_columns):
    """A wrdata file with a header line of vector names."""
    columns = read_columns(path, expected_columns)
    return Trace(*(columns[name] for name in expected_columns))


def crossing(time, values, level, rising, after, what):
    """First time at or after 'after' when values pass level in the given sense."""
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            found = time[index - 1] + fraction * (time[index] - time[index - 1])
            return max(found, after)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"{what} does not {sense} through {level:.4g} V after {after * 1e9:.4g} ns")


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant * 1e9:.4g} ns lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            fraction = (instant - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def integral(time, values, begin, end):
    """Trapezoidal integral of values from begin to end."""
    total = 0.0
    for index in range(1, len(time)):
        before, after = time[index - 1], time[index]
        left, right = max(before, begin), min(after, end)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (after - before)
        at_left = values[index - 1] + slope * (left - before)
        at_right = values[index - 1] + slope * (right - before)
        total += (right - left) * (at_left + at_right) / 2
    return total


def measure_edge(trace, vdd, input_rises, output_rises, start, source):
    """Delay, slew, levels, VDD energy and input charge of the edge that begins at start.

    Both ends of the delay are taken at 50% of VDD, a reduced-swing clock input's too.
    """
    time = trace.time
    if start <= time[0] or start >= time[-1]:
        raise MeasureError(f"{source}: the edge at {start * 1e9:.4g} ns lies outside the run")
    middle = delay_level(vdd)
    lower, upper = SLEW_LOWER_PCT / 100 * vdd, SLEW_UPPER_PCT / 100 * vdd

    start_level = value_at(time, trace.output, start)
    if output_rises and start_level >= lower:
        raise MeasureError(f"{source}: the output starts its rise at {start_level:.3f} V, "
                           f"above the lower slew threshold {lower:.3f} V")
    if not output_rises and start_level <= upper:
        raise MeasureError(f"{source}: the output starts its fall at {start_level:.3f} V, "
                           f"below the upper slew threshold {upper:.3f} V")

    input_middle = crossing(time, trace.input, middle, input_rises, start, f"{source}: input")
    output_middle = crossing(time, trace.output, middle, output_rises, start, f"{source}: output")
    first, second = (lower, upper) if output_rises else (upper, lower)
    slew_begin = crossing(time, trace.output, first, output_rises, start, f"{source}: output")
    slew_end = crossing(time, trace.output, second, output_rises, slew_begin, f"{source}: output")

    end = time[-1]
    return Edge(
        delay=output_middle - input_middle,
        slew=(slew_end - slew_begin) / SLEW_DERATE,
        start_level=start_level,
        end_level=trace.output[-1],
        vdd_energy=-vdd * integral(time, trace.vdd_current, start, end),
        input_charge=-integral(time, trace.input_current, start, end),
        window=end - start,
    )


@dataclass(frozen=True)
class Leakage:
    power: float   # W from every source, the input's too
    supply: float  # W from VDD alone
    level: float   # output, V


def parse_leakage(log, source):
    """{'low': Leakage, 'high': Leakage} by the input's state, from the leakage deck's log."""
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        stripped = line.strip()
        if stripped.lower().startswith("error") or "failed" in stripped.lower():
            raise MeasureError(f"{source}:{number}: {stripped}")
        if not stripped.startswith("leakage"):
            continue
        fields = stripped.split()
        if len(fields) != 5 or fields[1] not in ("low", "high"):
            raise MeasureError(f"{source}:{number}: cannot read '{stripped}'")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"{source}:{number}: not a number in '{stripped}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{source}:{number}: value that is not finite in '{stripped}'")
        if fields[1] in found:
            raise MeasureError(f"{source}:{number}: second result for the input {fields[1]}")
        found[fields[1]] = Leakage(*values)
    missing = [state for state in ("low", "high") if state not in found]
    if missing:
        raise MeasureError(f"{source}: no leakage result with the input {' or '.join(missing)}")
    return found


# flip-flops

def clock_trace(columns, clock, output):
    """A Trace whose input is the clock pin, from read_columns of a flip-flop run."""
    return Trace(columns["time"], columns[f"v({clock})"], columns[f"v({output})"],
                 columns[f"i(v{clock})"], columns["i(vvdd)"])


@dataclass(frozen=True)
class SearchTrial:
    number: int
    shift: float       # s
    end_level: float   # V
    captured: bool
    delay: float       # s, clock middle to the output's last crossing


@dataclass(frozen=True)
class SearchResult:
    value: float       # s, the smallest shift that passes
    far_delay: float   # s
    trials: tuple


def trial_passes(trial, limit):
    return trial.captured and trial.delay <= limit


def push_out_limit(far_delay, push_out):
    return far_delay + abs(far_delay) * push_out


def parse_search(log, source, steps, failing, passing, far_shift, vdd, captured_high, push_out):
    """Check a search deck's trials and redo its bisection; the passing end is the result."""
    trials = []
    for number, line in enumerate(log.splitlines(), start=1):
        stripped = line.strip()
        if stripped.lower().startswith("error") or "failed" in stripped.lower():
            raise MeasureError(f"{source}:{number}: {stripped}")
        if not stripped.startswith("search"):
            continue
        fields = stripped.split()
        if len(fields) != 6:
            raise MeasureError(f"{source}:{number}: cannot read '{stripped}'")
        try:
            index = int(float(fields[1]))
            shift, level, captured, delay = (float(field) for field in fields[2:])
        except ValueError:
            raise MeasureError(f"{source}:{number}: not a number in '{stripped}'") from None
        if not all(math.isfinite(value) for value in (shift, level, captured, delay)):
            raise MeasureError(f"{source}:{number}: value that is not finite in '{stripped}'")
        if captured not in (0.0, 1.0):
            raise MeasureError(f"{source}:{number}: capture flag {captured:g} is neither 0 nor 1")
        trials.append(SearchTrial(index, shift, level, captured == 1.0, delay))

    if [trial.number for trial in trials] != list(range(-1, steps)):
        raise MeasureError(f"{source}: trials {[trial.number for trial in trials]}, "
                           f"expected the far trial and {steps} steps")
    for trial in trials:
        if trial.captured != ((trial.end_level > vdd / 2) == captured_high):
            raise MeasureError(f"{source}: trial {trial.number} ends at {trial.end_level:.3f} V "
                               f"but says captured = {int(trial.captured)}")

    far = trials[0]
    if not same_time(far.shift, far_shift):
        raise MeasureError(f"{source}: far trial at {far.shift:.6g} s, expected {far_shift:.6g} s")
    if not far.captured:
        raise MeasureError(f"{source}: the cell does not capture even with the far shift "
                           f"of {far_shift * 1e9:.4g} ns")
    limit = push_out_limit(far.delay, push_out)

    low, high = failing, passing
    outcomes = []
    for trial in trials[1:]:
        middle = (low + high) / 2
        if not same_time(trial.shift, middle):
            raise MeasureError(f"{source}: trial {trial.number} at {trial.shift:.6g} s, "
                               f"the bisection asks for {middle:.6g} s")
        passed = trial_passes(trial, limit)
        outcomes.append(passed)
        if passed:
            high = middle
        else:
            low = middle
    if all(outcomes):
        raise MeasureError(f"{source}: every trial passed, so the boundary lies below "
                           f"the search range from {failing * 1e9:.4g} ns")
    if not any(outcomes):
        raise MeasureError(f"{source}: no trial passed, so the boundary lies just under "
                           f"the top of the search range at {passing * 1e9:.4g} ns or above it")
    return SearchResult(high, far.delay, tuple(trials))


def same_time(printed, expected):
    """ngspice echoes six significant digits."""
    return abs(printed - expected) <= 1e-5 * max(abs(expected), 1e-12) + 1e-16


@dataclass(frozen=True)
class PinEdge:
    vdd_energy: float  # J from VDD over the window
    charge: float      # C into the pin over the window
    swing: float       # V that the pin moved
    window: float      # s


def pin_edge(columns, pin, vdd, low, begin, end, source):
    """VDD's energy and the pin's charge while one input pin moves between low and VDD."""
    time = columns["time"]
    # the deck gives the stop time to six digits, so a window that ends at the stop is cut there
    if abs(end - time[-1]) <= 1e-5 * end:
        end = time[-1]
    if not time[0] < begin < end <= time[-1]:
        raise MeasureError(f"{source}: the window {begin * 1e9:.4g} to {end * 1e9:.4g} ns lies outside the run")
    volts = columns[f"v({pin})"]
    before, after = value_at(time, volts, begin), value_at(time, volts, end)
    swing = vdd - low
    if abs(abs(after - before) - swing) > 0.01 * swing:
        raise MeasureError(f"{source}: {pin} moves from {before:.3f} to {after:.3f} V, not over its swing "
                           f"of {swing:.3f} V")
    return PinEdge(
        vdd_energy=-vdd * integral(time, columns["i(vvdd)"], begin, end),
        charge=-integral(time, columns[f"i(v{pin})"], begin, end),
        swing=swing,
        window=end - begin,
    )


def parse_states(log, source, states):
    """{state: Leakage} from the flip-flop's leakage deck, states in the deck's order."""
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        stripped = line.strip()
        if stripped.lower().startswith("error") or "failed" in stripped.lower():
            raise MeasureError(f"{source}:{number}: {stripped}")
        if not stripped.startswith("state"):
            continue
        fields = stripped.split()
        if len(fields) != 5:
            raise MeasureError(f"{source}:{number}: cannot read '{stripped}'")
        try:
            index = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"{source}:{number}: not a number in '{stripped}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{source}:{number}: value that is not finite in '{stripped}'")
        if not 0 <= index < len(states):
            raise MeasureError(f"{source}:{number}: no state {index}")
        if states[index] in found:
            raise MeasureError(f"{source}:{number}: second result for state {index}")
        found[states[index]] = Leakage(*values)
    missing = [index for index, state in enumerate(states) if state not in found]
    if missing:
        raise MeasureError(f"{source}: no leakage result for states {missing}")
    return found


# one-point decks

MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def parse_measures(log, names, source):
    """{name: value} of the .meas results that a deck printed, every name exactly once."""
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith("error") or "failed" in lowered:
            raise MeasureError(f"{source}:{number}: {stripped}")
        match = MEASURE_LINE.match(stripped)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}:{number}: not a number in '{stripped}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}:{number}: value that is not finite in '{stripped}'")
        if name in found:
            raise MeasureError(f"{source}:{number}: second result for {name}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no result for {', '.join(missing)}")
    return found


def agrees(measured, table, relative=ARCS_RELATIVE, absolute=ARCS_ABSOLUTE_S):
    """Whether a measured time lies within relative or absolute (s), whichever is wider, of the table's."""
    return abs(measured - table) <= max(relative * abs(table), absolute)
