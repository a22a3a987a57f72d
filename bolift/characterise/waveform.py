"""Input edges as signoff's arc decks drive them."""

from dataclasses import dataclass

from .settings import (PRE_EDGE_SLEW_NS, PULSE_APEX_S, PULSE_SMALLEST_S, STEP_NS, SettingsError, delay_level,
                       ramp_ns)

NS = 1e-9


@dataclass(frozen=True)
class Stimulus:
    points: tuple  # (time in s, volts), held after the last point
    start: float   # the measured ramp begins, s
    stop: float    # end of the transient, s


def after_step(low, high, rising, slew_ns, step_ns=STEP_NS):
    """The opposite edge centred on step_ns, then the measured edge.

    The measured ramp begins half a ramp after twice step_ns, so the output has
    been held for step_ns plus half a ramp when the input starts to move.
    """
    if step_ns < STEP_NS:
        raise SettingsError(f"pre-edge time {step_ns} ns is shorter than {STEP_NS} ns")
    before, after = (low, high) if rising else (high, low)
    first = ramp_ns(PRE_EDGE_SLEW_NS)
    ramp = ramp_ns(slew_ns)
    start = 2 * step_ns + ramp / 2
    end = start + ramp
    points = (
        (0.0, after),
        ((step_ns - first / 2) * NS, after),
        ((step_ns + first / 2) * NS, before),
        (start * NS, before),
        (end * NS, after),
    )
    return Stimulus(points, start * NS, (end + step_ns + ramp / 2) * NS)


def pwl_vector(stimulus):
    """The stimulus as the value of 'alter @source[pwl] = [ ... ]'."""
    return points_vector(stimulus.points)


def points_vector(points):
    return "[ " + " ".join(f"{time:.10g} {volts:.10g}" for time, volts in points) + " ]"


# sequential cells

@dataclass(frozen=True)
class Ramp:
    centre: float  # ns
    span: float    # ns, 0 to 100% of the swing

    @property
    def start(self):
        return self.centre - self.span / 2

    @property
    def end(self):
        return self.centre + self.span / 2


def ramp_points(first, second, ramps):
    """PWL points (s, V) of a pin that starts at first and swaps level on each ramp."""
    points = [(0.0, first)]
    levels = (first, second)
    for number, ramp in enumerate(ramps):
        if ramp.start <= points[-1][0] * 1e9:
            raise SettingsError(f"ramp at {ramp.centre:g} ns overlaps the one before it")
        points.append((ramp.start * NS, levels[number % 2]))
        points.append((ramp.end * NS, levels[(number + 1) % 2]))
    return tuple(points)


@dataclass(frozen=True)
class Sequence:
    clock: tuple   # PWL points of CLK
    data: tuple    # PWL points of D
    start: float   # s, the measured clock ramp begins
    stop: float    # s, end of the transient


def capture(clock_low, vdd, data_rises, slew_ns, step_ns=STEP_NS, history="low"):
    """CLK stores the old D, D turns to the new value, and the measured CLK rise captures it.

    In the 'low' history D changes one step before the measured edge with CLK
    low; in the 'high' history it changes while CLK is still high after the
    first capture, as in signoff's side-state decks.
    """
    if step_ns < STEP_NS:
        raise SettingsError(f"pre-edge time {step_ns} ns is shorter than {STEP_NS} ns")
    first = ramp_ns(PRE_EDGE_SLEW_NS)
    ramp = ramp_ns(slew_ns)
    start = 4 * step_ns + ramp / 2
    measured = Ramp(start + ramp / 2, ramp)
    if history == "low":
        clock = (Ramp(step_ns, first), Ramp(2 * step_ns, first), measured)
        data = (Ramp(3 * step_ns, first),)
    elif history == "high":
        clock = (Ramp(step_ns, first), Ramp(3 * step_ns, first), measured)
        data = (Ramp(2 * step_ns, first),)
    else:
        raise SettingsError(f"unknown history '{history}'")
    new, old = (vdd, 0.0) if data_rises else (0.0, vdd)
    return Sequence(ramp_points(clock_low, vdd, clock), ramp_points(old, new, data),
                    start * NS, (measured.end + step_ns + ramp / 2) * NS)


def passing_fraction(first, second, level):
    """Share of a ramp from first to second (V) that lies before it passes level."""
    if not min(first, second) < level < max(first, second):
        raise SettingsError(f"{level:g} V lies outside the swing from {first:g} to {second:g} V")
    return (level - first) / (second - first)


@dataclass(frozen=True)
class Trial:
    """A setup or hold trial whose moving ramp is shifted by the deck's parameter 'shift' (s).

    The shift runs from the middle of one ramp to the middle of the other. The
    measured CLK rise passes 50% of VDD clock_offset before its middle, because
    it starts at the clock's low level, so figure() turns a shift into the
    setup or hold time between the two 50% points.
    """
    timing_type: str
    clock: tuple          # PWL points, (s, V, moves)
    data: tuple
    clock_middle: float   # s, at shift 0
    clock_offset: float   # s, from CLK passing 50% of VDD to its middle
    stop: float           # s, end of the run at shift 0, later by any positive shift
    captured_high: bool   # the value that Q must take

    @property
    def clock_reference(self):
        """CLK passes 50% of VDD at shift 0, s."""
        return self.clock_middle - self.clock_offset

    def figure(self, shift):
        if self.timing_type == "setup_rising":
            return shift - self.clock_offset
        return shift + self.clock_offset


def _moving(points, count):
    """Mark the last count points as moving with the shift."""
    return tuple((time, volts, index >= len(points) - count) for index, (time, volts) in enumerate(points))


def constraint_trial(timing_type, clock_low, vdd, data_rises, data_slew_ns, clock_slew_ns, step_ns=STEP_NS):
    """Setup or hold trial; shift is CLK middle minus D middle (setup) or D middle minus CLK middle (hold).

    The times follow signoff's constraint decks. For setup, D turns one step and the
    longer ramp after the first CLK fall and the measured CLK rise moves. For hold, D turns
    to the value to be captured one step after the CLK fall, the measured CLK rise sits the
    longer ramp after the fourth step, and the late D edge, of the constrained sense, moves.
    """
    if step_ns < STEP_NS:
        raise SettingsError(f"pre-edge time {step_ns} ns is shorter than {STEP_NS} ns")
    first = ramp_ns(PRE_EDGE_SLEW_NS)
    data_ramp, clock_ramp = ramp_ns(data_slew_ns), ramp_ns(clock_slew_ns)
    offset = (0.5 - passing_fraction(clock_low, vdd, delay_level(vdd))) * clock_ramp * NS
    store = (Ramp(step_ns, first), Ramp(2 * step_ns, first))
    # the run ends a step and the longer ramp after the later of the two edges
    longer = max(data_ramp, clock_ramp)
    tail = step_ns + longer
    if timing_type == "setup_rising":
        data_centre = 3 * step_ns + longer
        clock = store + (Ramp(data_centre, clock_ramp),)
        data = (Ramp(data_centre, data_ramp),)
        new, old = (vdd, 0.0) if data_rises else (0.0, vdd)
        clock_points = _moving(ramp_points(clock_low, vdd, clock), 2)
        data_points = _moving(ramp_points(old, new, data), 0)
        return Trial(timing_type, clock_points, data_points, data_centre * NS, offset, (data_centre + tail) * NS,
                     data_rises)
    if timing_type == "hold_rising":
        clock_centre = 4 * step_ns + longer
        clock = store + (Ramp(clock_centre, clock_ramp),)
        data = (Ramp(3 * step_ns, first), Ramp(clock_centre, data_ramp))
        late, captured = (vdd, 0.0) if data_rises else (0.0, vdd)
        clock_points = _moving(ramp_points(clock_low, vdd, clock), 0)
        data_points = _moving(ramp_points(late, captured, data), 2)
        return Trial(timing_type, clock_points, data_points, clock_centre * NS, offset, (clock_centre + tail) * NS,
                     not data_rises)
    raise SettingsError(f"unknown constraint '{timing_type}'")


def search_range(data_slew_ns, clock_slew_ns, reach_ns, step_ns=STEP_NS):
    """Shifts in ns (failing, passing, far) of a setup or hold search.

    At the failing end one ramp ends where the other begins, so the cell sees D
    change only on the side of the clock edge that does not capture it. The
    bisection runs up to reach_ns past the ramps. The far trial, whose delay
    the push-out is measured from, puts a whole step between the ramps, as the
    delay arcs do.
    """
    half = (ramp_ns(data_slew_ns) + ramp_ns(clock_slew_ns)) / 2
    return -half, half + reach_ns, half + step_ns


@dataclass(frozen=True)
class Pulse:
    """A CLK pulse whose width between its two 50% points is the deck's parameter 'width' (s).

    The pulse leaves the level 'rest' toward 'away' and comes back, each ramp
    as long as the table slew asks for. Where the ramps of a narrow pulse would
    overlap, the pulse turns back where they meet and never reaches 'away'. A
    width below zero is a pulse that turns back before the threshold, where the
    two ramps would have passed it that far apart.
    """
    leave: float    # s, the leaving ramp passes the threshold
    span: float     # s, a ramp over the whole swing
    rest: float     # V
    away: float     # V
    threshold: float  # V

    @property
    def lead(self):
        """Share of the leaving ramp before it passes the threshold; the returning ramp passes it that share before its end."""
        return passing_fraction(self.rest, self.away, self.threshold)

    @property
    def full(self):
        """Narrowest width (s) at which the pulse still reaches 'away'."""
        return 2 * (1 - self.lead) * self.span

    @property
    def least(self):
        """Width (s) of a pulse that turns back PULSE_SMALLEST_S after it starts."""
        return 2 * (PULSE_SMALLEST_S - self.lead * self.span)

    def points(self, width):
        """The four PWL points (s, V) of the pulse at a given width."""
        if width < self.least:
            raise SettingsError(f"a pulse {width * 1e9:.4g} ns wide is narrower than the least "
                                f"{self.least * 1e9:.4g} ns")
        lead, span = self.lead, self.span
        reach = min((1 - lead) * span, width / 2)
        apex = self.rest + (self.away - self.rest) * min(1.0, (width / 2 + lead * span) / span)
        top = self.leave + reach
        back = max(self.leave + width - (1 - lead) * span, top + PULSE_APEX_S)
        return ((self.leave - lead * span, self.rest), (top, apex), (back, apex),
                (self.leave + width + lead * span, self.rest))


@dataclass(frozen=True)
class PulseTrial:
    phase: str            # high or low
    clock: tuple          # PWL points (s, V) before the pulse
    pulse: Pulse
    data: tuple           # PWL points (s, V)
    stop: float           # s, end of the run at width 0, later by the width
    captured_high: bool   # the value that Q must take

    @property
    def reference(self):
        """The capturing CLK rise passes 50% of VDD at width 0, s; a low pulse's moves with the width."""
        return self.pulse.leave

    def clock_points(self, width):
        return self.clock + self.pulse.points(width)


def pulse_trial(phase, clock_low, vdd, data_rises, slew_ns, step_ns=STEP_NS):
    """A high or low pulse of CLK, both ramps at the table slew, with D changed in the phase before it.

    High: CLK stores the old D and falls, D turns to the new value one step
    later, and the pulse's rise captures it. Low: CLK stores the old D, D turns
    while CLK is still high, and the rise that ends the pulse captures it.
    """
    if step_ns < STEP_NS:
        raise SettingsError(f"pre-edge time {step_ns} ns is shorter than {STEP_NS} ns")
    first = ramp_ns(PRE_EDGE_SLEW_NS)
    span = ramp_ns(slew_ns)
    threshold = delay_level(vdd)
    new, old = (vdd, 0.0) if data_rises else (0.0, vdd)
    if phase == "high":
        clock = ramp_points(clock_low, vdd, (Ramp(step_ns, first), Ramp(2 * step_ns, first)))
        data = ramp_points(old, new, (Ramp(3 * step_ns, first),))
        begin, rest, away = 4 * step_ns + span / 2, clock_low, vdd
    elif phase == "low":
        clock = ramp_points(clock_low, vdd, (Ramp(step_ns, first),))
        data = ramp_points(old, new, (Ramp(2 * step_ns, first),))
        begin, rest, away = 3 * step_ns, vdd, clock_low
    else:
        raise SettingsError(f"unknown pulse phase '{phase}'")
    lead = passing_fraction(rest, away, threshold)
    pulse = Pulse((begin + lead * span) * NS, span * NS, rest, away, threshold)
    stop = pulse.leave + lead * pulse.span + (step_ns + span / 2) * NS
    return PulseTrial(phase, clock, pulse, data, stop, data_rises)


def pulse_range(trial, reach_ns, step_ns=STEP_NS):
    """Widths in s (failing, passing, far) of a pulse search.

    At the failing end the pulse has hardly left its level. The bisection runs
    up to reach_ns past the narrowest full pulse, and the far trial, whose
    delay the push-out is measured from, holds the far level for a step.
    """
    return trial.pulse.least, trial.pulse.full + reach_ns * NS, trial.pulse.full + step_ns * NS


def toggle(clock_low, vdd, slew_ns, step_ns, store_high, pin):
    """The clock stores a value, then one pin leaves its level and comes back.

    pin 'clock': D holds the stored value and CLK rises and falls again.
    pin 'data': CLK stays low and D leaves the stored value and returns.
    Returns the sequence and the start time (s) of the returning ramp.
    """
    if step_ns < STEP_NS:
        raise SettingsError(f"pre-edge time {step_ns} ns is shorter than {STEP_NS} ns")
    ramp_first = ramp_ns(PRE_EDGE_SLEW_NS)
    ramp = ramp_ns(slew_ns)
    leave = Ramp(3 * step_ns + ramp, ramp)
    back = Ramp(leave.end + step_ns + ramp / 2, ramp)
    store = (Ramp(step_ns, ramp_first), Ramp(2 * step_ns, ramp_first))
    stored = vdd if store_high else 0.0
    other = 0.0 if store_high else vdd
    if pin == "clock":
        clock = ramp_points(clock_low, vdd, store + (leave, back))
        data = ramp_points(stored, other, ())
    elif pin == "data":
        clock = ramp_points(clock_low, vdd, store)
        data = ramp_points(stored, other, (leave, back))
    else:
        raise SettingsError(f"unknown pin '{pin}'")
    stop = back.end + step_ns + ramp / 2
    return Sequence(clock, data, leave.start * NS, stop * NS), back.start * NS


def hold_state(clock_low, vdd, clock_high, data_high, stored_high, step_ns=STEP_NS):
    """Store a value, then set CLK and D to a static state; the run ends after four steps."""
    ramp_first = ramp_ns(PRE_EDGE_SLEW_NS)
    stored, other = (vdd, 0.0) if stored_high else (0.0, vdd)
    if clock_high:
        clock = (Ramp(step_ns, ramp_first),)
        change = Ramp(2 * step_ns, ramp_first)
    else:
        clock = (Ramp(step_ns, ramp_first), Ramp(2 * step_ns, ramp_first))
        change = Ramp(3 * step_ns, ramp_first)
    data = (change,) if data_high != stored_high else ()
    return Sequence(ramp_points(clock_low, vdd, clock), ramp_points(stored, other, data),
                    0.0, 4 * step_ns * NS)
