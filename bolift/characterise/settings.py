"""Thresholds, grid, edge timing and corners of the characterisation."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent

# thresholds, in percent of VDD
DELAY_PCT = 50
SLEW_LOWER_PCT = 60
SLEW_UPPER_PCT = 90

# The tables hold twice the 60% to 90% time, so that a slew reads on the same
# 60%-span scale as the kit's 20% to 80% slews.
SLEW_DERATE = 0.5

# The lower slew threshold must clear the highest low level that any
# reduced-swing output reaches before a rising edge, at every corner.
LOW_LEVEL_MARGIN_V = 0.1

# grid: input slews in ns on the library's scale, loads in pF
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.002, 0.008, 0.02, 0.04, 0.065, 0.13, 0.26)

# A flip-flop's Q drives data pins and a little wire, so its loads stop at
# 100 fF. Setup and hold are found on the kit's 4 by 4 constraint grid.
FLOP_LOADS_PF = (0.001, 0.004, 0.01, 0.02, 0.035, 0.06, 0.1)
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)

# The clock pin of bo_dff_nclk is driven from the top of the reduced-swing
# band (vth + 0.05 V at both corners) to VDD, as signoff drives it, and its
# ramp spans that swing. Its delay threshold is 50% of VDD like every other
# pin's, so that a driver's delay and the receiver's clock-to-Q add up in STA.
CLOCK_LOW_V = 0.5

# edge timing, in ns
STEP_NS = 2.5
PRE_EDGE_SLEW_NS = 0.05

# signoff's decks hold the state before an edge for STEP_NS, or for 4 delays
# plus 5 slews of the cell's slowest arc at the first slew of the grid and the
# same load where that is longer. We hold it exactly as long.
SETTLE_DELAYS = 4
SETTLE_SLEWS = 5
STEP_ROUNDS = 4
STEP_TOLERANCE_NS = 0.01
STEP_TOLERANCE = 0.0025

# The first round at the first slew holds every state this long, so that the
# slowest arc settles at the heaviest load before its own edge. A flip-flop's
# Q settles well inside the floor, so its first round starts there.
FIRST_GUESS_STEP_NS = 20.0
FIRST_GUESS_FLOP_STEP_NS = STEP_NS

# The pin capacitance is measured, and the specify delays of the Verilog
# models are read from the typical Liberty, at this input slew (ns) and the
# cell's rated load.
REFERENCE_SLEW_NS = SLEWS_NS[3]

# Setup and hold searches: a trial passes when Q takes the captured value no
# later than PUSH_OUT past the clock-to-Q delay with D a step from the edge.
# Each search runs that far trial, then SEARCH_STEPS bisection steps over a
# range that reaches SEARCH_REACH_NS past the two ramps. The restore devices
# of bo_dff_nclk are weak, so its delay still falls 5% between 0.6 ns and a
# step of setup, and the far trial cannot be nearer than a step.
PUSH_OUT = 0.1
SEARCH_STEPS = 9
SEARCH_REACH_NS = 1.2

# Pulse width searches use the same steps, push-out and reach. Where the two
# ramps of a narrow pulse overlap, the pulse is cut off at the point where
# they meet, and the two PWL points there lie PULSE_APEX_S apart (s). The
# failing end of a search is a pulse that turns back PULSE_SMALLEST_S after
# it starts, so a cell that needs no pulse at all is still found.
PULSE_APEX_S = 1e-13
PULSE_SMALLEST_S = 1e-12

# A one-point deck agrees with a table within 5% or 2 ps, whichever is wider,
# as signoff's arcs check asks of a table.
ARCS_RELATIVE = 0.05
ARCS_ABSOLUTE_S = 2e-12

NGSPICE_TIMEOUT_S = 900


class SettingsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def ramp_ns(slew_ns):
    """Duration of the straight input ramp, 0 to 100%, whose table slew is slew_ns."""
    return slew_ns * SLEW_DERATE * 100.0 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


def delay_level(vdd):
    """Delay threshold in V, the same on every pin whatever its swing."""
    return DELAY_PCT / 100 * vdd


def check_index(values, name):
    if not values:
        raise SettingsError(f"{name} is empty")
    if any(value <= 0 for value in values):
        raise SettingsError(f"{name} holds a value that is not positive: {values}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SettingsError(f"{name} does not increase: {values}")
    return tuple(values)


def read_corners(path):
    """The [[corner]] tables of the specification's limits file, each with one Liberty path."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SettingsError(f"cannot read corners from {path}: {error}") from error
    entries = data.get("corner")
    if not entries:
        raise SettingsError(f"{path} has no [[corner]]")
    corners = []
    for entry in entries:
        name = entry.get("name", "?")
        try:
            process, vdd, temp, libs = entry["process"], float(entry["vdd"]), float(entry["temp"]), entry["lib"]
        except (KeyError, TypeError, ValueError) as error:
            raise SettingsError(f"{path}: corner {name} lacks or garbles {error}") from None
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SettingsError(f"{path}: corner {name} has process '{process}'")
        if len(libs) != 1:
            raise SettingsError(f"{path}: corner {name} must name exactly one Liberty file, not {libs}")
        corners.append(Corner(name, process, vdd, temp, libs[0]))
    return corners


def read_max_capacitance(path=HERE / "max_capacitance.toml"):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SettingsError(f"cannot read max_capacitance from {path}: {error}") from error
    limits = {}
    for cell, value in data.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise SettingsError(f"{path}: max_capacitance of {cell} is not a positive number: {value!r}")
        limits[cell] = float(value)
    return limits
