"""Reading ngspice's output and measuring edges in it."""

import math
from dataclasses import dataclass
from pathlib import Path

from .settings import DELAY_PCT, SLEW_DERATE, SLEW_LOWER_PCT, SLEW_UPPER_PCT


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


def read_trace(path, expected_columns):
    """A wrdata file with a header line of vector names."""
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
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return Trace(*columns)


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
    """Delay, slew, levels, VDD energy and input charge of the edge that begins at start."""
    time = trace.time
    if start <= time[0] or start >= time[-1]:
        raise MeasureError(f"{source}: the edge at {start * 1e9:.4g} ns lies outside the run")
    middle = DELAY_PCT / 100 * vdd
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
