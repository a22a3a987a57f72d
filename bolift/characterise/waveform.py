"""Input edges as signoff's arc decks drive them."""

from dataclasses import dataclass

from .settings import PRE_EDGE_SLEW_NS, STEP_NS, SettingsError, ramp_ns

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
    return "[ " + " ".join(f"{time:.10g} {volts:.10g}" for time, volts in stimulus.points) + " ]"
