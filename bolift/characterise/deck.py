"""ngspice decks for one arc and input slew, and for leakage."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import waveform
from .settings import PULSE_APEX_S, PUSH_OUT, SettingsError

SUPPLIES = ("VDD", "VSS")
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12"
POINTS = 400

# A flip-flop's operating point at the start of a run has two solutions, and
# plain Newton steps fail on it before gmin stepping finds one. Going straight
# to dynamic gmin stepping saves a third of the iterations. A fixed small count
# of gmin steps saved more, but failed at the slow corner. The first clock
# edge of every run stores a known value, so either solution will do.
FLOP_OPTIONS = ".option noopiter klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12"

# Searches only need the time of one crossing against a 10% push-out, so
# they run at signoff's reltol and a coarser largest step. Halving the step
# moved a few table entries by one bisection step either way.
SEARCH_OPTIONS = ".option noopiter klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-12"
SEARCH_POINTS = 75


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    file: str
    load_pf: float
    stimulus: waveform.Stimulus


def columns(kind):
    """Vector names in the header of every wrdata file of an arc deck."""
    return ("time", f"v({kind.input.lower()})", f"v({kind.output.lower()})", "i(vin)", "i(vvdd)")


def subckt_ports(netlist, cell):
    """Port names of .subckt CELL in a SPICE file, continuation lines joined."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read netlist {path}: {error}") from error
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not found:
        raise DeckError(f"{path} has no .subckt {cell}")
    ports = [word for word in found.group(1).split() if "=" not in word]
    if not re.search(rf"^\s*\.ends\b", text[found.end():], re.M | re.I):
        raise DeckError(f"{path}: .subckt {cell} is never closed by .ends")
    return ports


def header(title, netlist, cell, ports, corner, expected):
    missing = sorted(set(expected) - set(ports))
    extra = sorted(set(ports) - set(expected))
    if missing or extra:
        raise DeckError(f"{netlist}: {cell} has ports {' '.join(ports)}, "
                        f"expected {' '.join(expected)}")
    nodes = " ".join(port.lower() for port in ports)
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {nodes} {cell}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]


def tran_line(span, points=POINTS):
    step = span / points
    return f"tran {step:.6g} {span:.6g} 0 {step:.6g}"


def arc_deck(cell, kind, netlist, corner, input_rises, slew_ns, loads_pf, steps_ns, prefix):
    """The deck and its records, one for each load, each after its own pre-edge time."""
    if not loads_pf or len(steps_ns) != len(loads_pf):
        raise SettingsError(f"{prefix}: {len(steps_ns)} pre-edge times for {len(loads_pf)} loads")
    pin, out = kind.input.lower(), kind.output.lower()
    ports = subckt_ports(netlist, cell)
    title = (f"{cell} {kind.input} {'rise' if input_rises else 'fall'}, "
             f"slew {slew_ns:g} ns, {corner.name}")
    lines = header(title, netlist, cell, ports, corner, (kind.input, kind.output) + SUPPLIES)
    stimuli = [waveform.after_step(0.0, corner.vdd, input_rises, slew_ns, step) for step in steps_ns]
    lines += [
        f"vin {pin} 0 pwl(" + " ".join(f"{t:.10g} {v:.10g}" for t, v in stimuli[0].points) + ")",
        f"cload {out} 0 1f",
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(columns(kind)[1:]),
    ]

    records = []
    for number, (load, stimulus) in enumerate(zip(loads_pf, stimuli)):
        name = f"{prefix}.{number}.txt"
        records.append(Record(name, load, stimulus))
        lines += [
            f"alter @vin[pwl] = {waveform.pwl_vector(stimulus)}",
            f"alter cload = {load * 1e-12:.6g}",
            tran_line(stimulus.stop),
            f"wrdata {name} " + " ".join(columns(kind)[1:]),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), records


def leakage_deck(cell, kind, netlist, corner):
    """DC operating points with the input low and high, one line of results for each."""
    pin, out = kind.input.lower(), kind.output.lower()
    ports = subckt_ports(netlist, cell)
    lines = header(f"{cell} leakage, {corner.name}", netlist, cell, ports, corner,
                   (kind.input, kind.output) + SUPPLIES)
    lines += [f"vin {pin} 0 0", OPTIONS, ".control"]
    for state, volts in (("low", 0.0), ("high", corner.vdd)):
        lines += [
            f"alter vin = {volts:g}",
            "op",
            f"let supply = -{corner.vdd:g} * i(vvdd)",
            f"let power = supply - {volts:g} * i(vin)",
            f"let level = v({out})",
            f'echo "leakage {state} $&power $&supply $&level"',
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# flip-flops

# D changes with CLK low one step before the measured edge. signoff also
# tries D changing while CLK is still high, which gave the same delays to
# 0.4 ps at both corners, so that history is left to a unit test.
HISTORIES = ("low",)


def flop_columns(kind):
    data, clock, out = (name.lower() for name in (kind.data, kind.clock, kind.output))
    return ("time", f"v({clock})", f"v({data})", f"v({out})", f"i(v{clock})", f"i(v{data})", "i(vvdd)")


def flop_header(title, netlist, cell, kind, corner):
    ports = subckt_ports(netlist, cell)
    return header(title, netlist, cell, ports, corner, (kind.data, kind.clock, kind.output) + SUPPLIES)


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.10g} {volts:.10g}" for time, volts in points) + ")"


def flop_sources(kind, first):
    """Sources, load and .control preamble of a flip-flop deck, starting on the first sequence."""
    data, clock, out = (name.lower() for name in (kind.data, kind.clock, kind.output))
    return [
        f"v{clock} {clock} 0 {pwl_text(first.clock)}",
        f"v{data} {data} 0 {pwl_text(first.data)}",
        f"cload {out} 0 1f",
        FLOP_OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(flop_columns(kind)[1:]),
    ]


def flop_run(kind, sequence, name, load=None):
    """One transient of a flip-flop deck, written to name."""
    data, clock = kind.data.lower(), kind.clock.lower()
    lines = [
        f"alter @v{clock}[pwl] = {waveform.points_vector(sequence.clock)}",
        f"alter @v{data}[pwl] = {waveform.points_vector(sequence.data)}",
    ]
    if load is not None:
        lines.append(f"alter cload = {load * 1e-12:.6g}")
    return lines + [
        tran_line(sequence.stop),
        f"wrdata {name} " + " ".join(flop_columns(kind)[1:]),
        "destroy all",
    ]


def flop_arc_deck(cell, kind, netlist, corner, data_rises, slew_ns, loads_pf, steps_ns, prefix,
                  histories=HISTORIES):
    """CLK to Q for one captured value and clock slew, each load after each history."""
    if not loads_pf or len(steps_ns) != len(loads_pf):
        raise SettingsError(f"{prefix}: {len(steps_ns)} pre-edge times for {len(loads_pf)} loads")
    title = (f"{cell} {kind.clock} to {kind.output} capturing {int(data_rises)}, "
             f"slew {slew_ns:g} ns, {corner.name}")
    lines = flop_header(title, netlist, cell, kind, corner)
    first = waveform.capture(kind.clock_low, corner.vdd, data_rises, slew_ns, steps_ns[0])
    lines += flop_sources(kind, first)
    records = []
    for number, (load, step) in enumerate(zip(loads_pf, steps_ns)):
        for history in histories:
            sequence = waveform.capture(kind.clock_low, corner.vdd, data_rises, slew_ns, step, history)
            name = f"{prefix}.{number}.{history}.txt"
            records.append(FlopRecord(name, load, history, sequence))
            lines += flop_run(kind, sequence, name, load)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), records


@dataclass(frozen=True)
class FlopRecord:
    file: str
    load_pf: float
    history: str
    sequence: object


def _shifted_pwl(points):
    words = []
    for time, volts, moves in points:
        words.append(f"{{{time:.10g}+shift}}" if moves else f"{time:.10g}")
        words.append(f"{volts:.10g}")
    return "pwl(" + " ".join(words) + ")"


def _check_order(points, shift, what):
    times = [time + (shift if moves else 0.0) for time, _, moves in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettingsError(f"{what}: the ramps overlap at a shift of {shift * 1e9:.4g} ns")


def bisection_lines(parameter, out, captured_high, half, failing, passing, far, stop, reference, moves,
                    steps):
    """The .control loop of a search: the far trial, then steps bisection steps of one parameter.

    stop and reference are the end of the run and the time CLK passes 50% of
    VDD at a parameter of 0; both move with the parameter, reference only where
    moves is set. Every trial echoes its parameter, Q's final level, whether Q
    took the captured value and its delay from the reference.
    """
    now = f"{parameter}_now"
    sense = "rise" if captured_high else "fall"
    ends_right = f"end_level > {half:.6g}" if captured_high else f"end_level < {half:.6g}"
    clock_reference = f"{reference:.10g} + {now}" if moves else f"{reference:.10g}"
    return [
        ".control",
        f"save v({out})",
        f"let low = {failing:.10g}",
        f"let high = {passing:.10g}",
        f"let {now} = {far:.10g}",
        "let far_delay = 0",
        "let limit = 0",
        "let passed = 0",
        "let captured = 0",
        "let delay = 0",
        "let end_level = 0",
        "let stop = 0",
        "let most = 0",
        "let number = -1",
        f"while number < {steps}",
        "  setplot const",
        "  if number >= 0",
        f"    let {now} = (low + high) / 2",
        "  end",
        f"  alterparam {parameter} = $&{now}",
        "  reset",
        f"  let stop = {stop:.10g}",
        f"  if {now} > 0",
        f"    let stop = stop + {now}",
        "  end",
        f"  let most = stop / {SEARCH_POINTS}",
        "  tran $&most $&stop 0 $&most",
        f"  let end_level = v({out})[length(v({out})) - 1]",
        "  let delay = 0",
        "  let captured = 0",
        f"  if {ends_right}",
        f"    meas tran last_cross when v({out})={half:.6g} {sense}=last",
        f"    let delay = last_cross - ({clock_reference})",
        "    let captured = 1",
        "  end",
        f'  echo "search $&number $&{now} $&end_level $&captured $&delay"',
        "  if number < 0",
        "    let far_delay = delay",
        f"    let limit = far_delay + abs(far_delay) * {PUSH_OUT:g}",
        "  else",
        "    let passed = 0",
        "    if captured > 0",
        "      if delay <= limit",
        "        let passed = 1",
        "      end",
        "    end",
        "    if passed > 0",
        f"      let high = {now}",
        "    else",
        f"      let low = {now}",
        "    end",
        "  end",
        "  destroy all",
        "  let number = number + 1",
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ]


def search_deck(cell, kind, netlist, corner, timing_type, data_rises, data_slew_ns, clock_slew_ns,
                load_pf, step_ns, steps, reach_ns, prefix):
    """One setup or hold search: the far trial, then a bisection of the shift, each trial echoed."""
    data, clock, out = (name.lower() for name in (kind.data, kind.clock, kind.output))
    trial = waveform.constraint_trial(timing_type, kind.clock_low, corner.vdd, data_rises,
                                      data_slew_ns, clock_slew_ns, step_ns)
    failing, passing, far = (value * 1e-9 for value in
                             waveform.search_range(data_slew_ns, clock_slew_ns, reach_ns, step_ns))
    for shift in (failing, far):
        _check_order(trial.clock, shift, f"{prefix} {kind.clock}")
        _check_order(trial.data, shift, f"{prefix} {kind.data}")

    title = (f"{cell} {timing_type} {kind.data} {'rise' if data_rises else 'fall'}, "
             f"{kind.data} slew {data_slew_ns:g} ns, {kind.clock} slew {clock_slew_ns:g} ns, {corner.name}")
    lines = flop_header(title, netlist, cell, kind, corner)
    lines += [
        f".param shift={far:.10g}",
        f"v{clock} {clock} 0 {_shifted_pwl(trial.clock)}",
        f"v{data} {data} 0 {_shifted_pwl(trial.data)}",
        f"cload {out} 0 {load_pf * 1e-12:.6g}",
        SEARCH_OPTIONS,
    ]
    # the clock edge moves with the shift only in setup trials
    lines += bisection_lines("shift", out, trial.captured_high, corner.vdd / 2, failing, passing, far,
                             trial.stop, trial.clock_reference, timing_type == "setup_rising", steps)
    return "\n".join(lines), trial, (failing, passing, far)


def pulse_pwl(trial):
    """The clock's PWL with the pulse's points as expressions of the parameter 'width'."""
    pulse = trial.pulse
    lead, span, leave = pulse.lead, pulse.span, pulse.leave
    # the apex level and the last two points follow Pulse.points
    reach = f"min({(1 - lead) * span:.10g}, width/2)"
    apex = f"{{{pulse.rest:.10g} + {pulse.away - pulse.rest:.10g}*min(1, (width/2 + {lead * span:.10g})/{span:.10g})}}"
    back = (f"{{max({leave - (1 - lead) * span:.10g} + width, "
            f"{leave:.10g} + {reach} + {PULSE_APEX_S:.10g})}}")
    words = [f"{time:.10g} {volts:.10g}" for time, volts in trial.clock]
    words += [
        f"{leave - lead * span:.10g} {pulse.rest:.10g}",
        f"{{{leave:.10g} + {reach}}} {apex}",
        f"{back} {apex}",
        f"{{{leave + lead * span:.10g} + width}} {pulse.rest:.10g}",
    ]
    return "pwl(" + " ".join(words) + ")"


def pulse_deck(cell, kind, netlist, corner, phase, data_rises, slew_ns, load_pf, step_ns, steps, reach_ns, prefix):
    """One search of the narrowest CLK pulse after which Q holds the new value; the far trial and a bisection."""
    data, clock, out = (name.lower() for name in (kind.data, kind.clock, kind.output))
    trial = waveform.pulse_trial(phase, kind.clock_low, corner.vdd, data_rises, slew_ns, step_ns)
    failing, passing, far = waveform.pulse_range(trial, reach_ns, step_ns)
    for width in (failing, far):
        points = trial.clock_points(width)
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise SettingsError(f"{prefix}: the {kind.clock} pulse overlaps the edges before it "
                                f"at a width of {width * 1e9:.4g} ns")

    title = (f"{cell} {kind.clock} {phase} pulse capturing {int(data_rises)}, "
             f"slew {slew_ns:g} ns, {corner.name}")
    lines = flop_header(title, netlist, cell, kind, corner)
    lines += [
        f".param width={far:.10g}",
        f"v{clock} {clock} 0 {pulse_pwl(trial)}",
        f"v{data} {data} 0 {pwl_text(trial.data)}",
        f"cload {out} 0 {load_pf * 1e-12:.6g}",
        SEARCH_OPTIONS,
    ]
    # a low pulse ends with the capturing rise, which moves with the width
    lines += bisection_lines("width", out, trial.captured_high, corner.vdd / 2, failing, passing, far,
                             trial.stop, trial.reference, phase == "low", steps)
    return "\n".join(lines), trial, (failing, passing, far)


# every combination of CLK, D and the stored value, as (clock high, data high, stored high)
STATES = tuple((clock, data, stored) for clock in (False, True) for data in (False, True)
               for stored in (False, True))


def state_decks(cell, kind, netlist, corner, prefix):
    """A transient for each state that leaves its node voltages in a file; the deck and the file names."""
    data, clock = kind.data.lower(), kind.clock.lower()
    lines = flop_header(f"{cell} states, {corner.name}", netlist, cell, kind, corner)
    first = waveform.hold_state(kind.clock_low, corner.vdd, False, False, False)
    lines += [
        f"v{clock} {clock} 0 {pwl_text(first.clock)}",
        f"v{data} {data} 0 {pwl_text(first.data)}",
        FLOP_OPTIONS,
        ".control",
    ]
    files = []
    for number, state in enumerate(STATES):
        sequence = waveform.hold_state(kind.clock_low, corner.vdd, *state)
        # wrnodev writes its file name in lower case
        name = f"{prefix}.state{number}.nodes".lower()
        files.append(name)
        lines += [
            f"alter @v{clock}[pwl] = {waveform.points_vector(sequence.clock)}",
            f"alter @v{data}[pwl] = {waveform.points_vector(sequence.data)}",
            tran_line(sequence.stop),
            f"wrnodev {name}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), files


NODE_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)


def nodesets(text, instance, source):
    """The '.ic v(node) = value' lines of wrnodev as .nodeset lines inside instance."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        found = NODE_LINE.match(line.strip())
        if not found:
            raise DeckError(f"{source}:{number}: cannot read '{line.strip()}'")
        try:
            volts = float(found.group(2))
        except ValueError:
            raise DeckError(f"{source}:{number}: not a number in '{line.strip()}'") from None
        lines.append(f".nodeset v({instance}.{found.group(1)})={volts:.10g}")
    if not lines:
        raise DeckError(f"{source}: no node voltages")
    return lines


def leakage_flop_deck(cell, kind, netlist, corner, node_texts):
    """Operating points of every state, one copy of the cell each, started from its nodes."""
    data, clock, out = (name.lower() for name in (kind.data, kind.clock, kind.output))
    ports = subckt_ports(netlist, cell)
    # title, models, temperature and netlist; every state gets its own instance below
    lines = header(f"{cell} leakage, {corner.name}", netlist, cell, ports, corner,
                   (kind.data, kind.clock, kind.output) + SUPPLIES)[:4]
    nodes = " ".join(port.lower() for port in ports)
    report = [OPTIONS, ".control", "op"]
    for number, (state, (source, text)) in enumerate(zip(STATES, node_texts)):
        clock_high, data_high, _ = state
        clock_volts = corner.vdd if clock_high else kind.clock_low
        data_volts = corner.vdd if data_high else 0.0
        lines += [
            f".subckt state{number}",
            f"xdut {nodes} {cell}",
            f"vvdd vdd 0 {corner.vdd:g}",
            "vvss vss 0 0",
            f"v{clock} {clock} 0 {clock_volts:g}",
            f"v{data} {data} 0 {data_volts:g}",
            ".ends",
            f"x{number} state{number}",
        ]
        lines += nodesets(text, f"x{number}", source)
        supply = f"-{corner.vdd:g} * i(v.x{number}.vvdd)"
        report += [
            f"let supply = {supply}",
            f"let power = supply - {clock_volts:g} * i(v.x{number}.v{clock}) - {data_volts:g} * i(v.x{number}.v{data})",
            f"let level = v(x{number}.{out})",
            f'echo "state {number} $&power $&supply $&level"',
        ]
    return "\n".join(lines + report + ["quit", ".endc", ".end", ""])


def pin_deck(cell, kind, netlist, corner, slew_ns, step_ns, prefix):
    """CLK toggling with D equal to the stored value, and D toggling with CLK low, both stored values."""
    lines = flop_header(f"{cell} pins, slew {slew_ns:g} ns, {corner.name}", netlist, cell, kind, corner)
    first, _ = waveform.toggle(kind.clock_low, corner.vdd, slew_ns, step_ns, False, "clock")
    lines += flop_sources(kind, first)
    records = []
    for pin in ("clock", "data"):
        for stored_high in (False, True):
            sequence, back = waveform.toggle(kind.clock_low, corner.vdd, slew_ns, step_ns, stored_high, pin)
            name = f"{prefix}.{pin}.{int(stored_high)}.txt"
            records.append(PinRecord(name, pin, stored_high, sequence, back))
            lines += flop_run(kind, sequence, name)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), records


@dataclass(frozen=True)
class PinRecord:
    file: str
    pin: str
    stored_high: bool
    sequence: object
    back: float   # s, the returning ramp begins
