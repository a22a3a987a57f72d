"""From measured edges to the figures of each cell at one corner."""

from dataclasses import dataclass

from .deck import STATES
from .settings import LOW_LEVEL_MARGIN_V, SETTLE_DELAYS, SETTLE_SLEWS, SLEW_LOWER_PCT, STEP_NS


class FigureError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple  # input slews, ns
    index_2: tuple  # loads, pF
    values: tuple   # rows by slew


@dataclass(frozen=True)
class LowLevel:
    cell: str
    slew_ns: float
    load_pf: float
    volts: float


@dataclass
class CellFigures:
    cell: str
    kind: object
    area: float
    max_capacitance: float
    tables: dict            # cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
    rise_capacitance: float  # pF
    fall_capacitance: float
    leakage: dict            # {True: pW with the input high, False: pW with it low}
    low_levels: list


def pre_edge_steps(arcs, loads):
    """Pre-edge time in ns for each load, from the cell's arcs at the first slew of the grid."""
    if not arcs:
        raise FigureError("no arcs to take the pre-edge time from")
    steps = []
    for index in range(len(loads)):
        edges = []
        for arc in arcs:
            if len(arc.edges) != len(loads):
                raise FigureError(f"{arc.job.name}: {len(arc.edges)} edges for {len(loads)} loads")
            edges.append(arc.edges[index])
        delay = max(edge.delay for edge in edges) * 1e9
        slew = max(edge.slew for edge in edges) * 1e9
        steps.append(max(STEP_NS, SETTLE_DELAYS * delay + SETTLE_SLEWS * slew))
    return tuple(steps)


def edge_energy(edge, output_rises, load_pf, vdd, supply_leakage):
    """Energy that the cell itself draws from VDD over one edge, in J."""
    energy = edge.vdd_energy - supply_leakage * edge.window
    if output_rises:
        energy -= load_pf * 1e-12 * vdd * (edge.end_level - edge.start_level)
    return energy


def table_point(values, wanted, what):
    """Index of wanted in values, which must hold it."""
    for index, value in enumerate(values):
        if abs(value - wanted) <= 1e-9 * max(abs(wanted), 1e-12):
            return index
    raise FigureError(f"{what} {wanted:g} is not a point of the grid {values}")


def arcs_by_edge(arcs, edge, slews, loads, what, describe):
    """Arc results keyed by (edge sense, slew), with every sense and slew present and every load measured."""
    by_key = {(getattr(arc.job, edge), arc.job.slew_ns): arc for arc in arcs}
    for rises in (True, False):
        for slew in slews:
            arc = by_key.get((rises, slew))
            if arc is None:
                raise FigureError(f"{what}: no result {describe(rises)} at slew {slew:g} ns")
            if len(arc.edges) != len(loads):
                raise FigureError(f"{what}: {len(arc.edges)} edges for {len(loads)} loads")
    return by_key


def assemble(cell, kind, corner, arcs, leakage, area, max_capacitance, slews, loads,
             capacitance_slew, capacitance_load):
    """Figures of one cell at one corner from its arc results (one per input sense and slew)."""
    by_key = arcs_by_edge(arcs, "input_rises", slews, loads, f"{cell} at {corner.name}",
                          lambda rises: f"for input {'rise' if rises else 'fall'}")

    tables, low_levels, charges = {}, [], {}
    slew_point = table_point(slews, capacitance_slew, "capacitance slew")
    load_point = table_point(loads, capacitance_load, "capacitance load")
    for input_rises in (True, False):
        output_rises = kind.output_rises(input_rises)
        sense = "rise" if output_rises else "fall"
        supply = leakage["high" if input_rises else "low"].supply
        delay, slew_rows, energy = [], [], []
        for slew in slews:
            arc = by_key[(input_rises, slew)]
            delay.append(tuple(edge.delay * 1e9 for edge in arc.edges))
            slew_rows.append(tuple(edge.slew * 1e9 for edge in arc.edges))
            energy.append(tuple(edge_energy(edge, output_rises, load, corner.vdd, supply) * 1e12
                                for edge, load in zip(arc.edges, loads)))
            if kind.reduced_swing and output_rises:
                low_levels += [LowLevel(cell, slew, load, edge.start_level)
                               for edge, load in zip(arc.edges, loads) if load <= max_capacitance]
        tables[f"cell_{sense}"] = Table(tuple(slews), tuple(loads), tuple(delay))
        tables[f"{sense}_transition"] = Table(tuple(slews), tuple(loads), tuple(slew_rows))
        tables[f"{sense}_power"] = Table(tuple(slews), tuple(loads), tuple(energy))
        edge = by_key[(input_rises, slews[slew_point])].edges[load_point]
        charges[input_rises] = abs(edge.input_charge) / corner.vdd * 1e12

    return CellFigures(
        cell=cell,
        kind=kind,
        area=area,
        max_capacitance=max_capacitance,
        tables=tables,
        rise_capacitance=charges[True],
        fall_capacitance=charges[False],
        leakage={True: leakage["high"].power * 1e12, False: leakage["low"].power * 1e12},
        low_levels=low_levels,
    )


def highest_low_level(levels):
    if not levels:
        raise FigureError("no low level was measured")
    return max(levels, key=lambda level: level.volts)


def check_low_levels(levels, vdd, corner_name):
    """The highest low level, which must lie LOW_LEVEL_MARGIN_V under the lower slew threshold."""
    highest = highest_low_level(levels)
    lower = SLEW_LOWER_PCT / 100 * vdd
    if lower - highest.volts < LOW_LEVEL_MARGIN_V:
        raise FigureError(
            f"{corner_name}: {highest.cell} starts a rise from {highest.volts:.3f} V "
            f"(slew {highest.slew_ns:g} ns, load {highest.load_pf * 1000:g} fF), less than "
            f"{LOW_LEVEL_MARGIN_V:g} V under the lower slew threshold {lower:.3f} V")
    return highest


# flip-flops

CONSTRAINTS = (("setup_rising", True), ("setup_rising", False), ("hold_rising", True), ("hold_rising", False))


@dataclass
class FlopFigures:
    cell: str
    kind: object
    area: float
    max_capacitance: float
    tables: dict         # cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
    constraints: dict    # {(timing type, D rises): Table of D slew by CLK slew}
    pulse_widths: dict   # {phase: 1-D Table over CLK slews}, high and low
    capacitance: dict    # {(pin, rises): pF}
    pin_energy: dict     # {(pin, stored high): (rise Table, fall Table)}, 1-D over slews, pJ
    leakage: dict        # {(CLK, D, stored): pW}


def constraint_table(results, key, data_slews, clock_slews, cell, corner_name):
    rows = []
    for data_slew in data_slews:
        row = []
        for clock_slew in clock_slews:
            found = results.get(key + (data_slew, clock_slew))
            if found is None:
                raise FigureError(f"{cell} at {corner_name}: no {key[0]} search for D "
                                  f"{'rise' if key[1] else 'fall'} at slews {data_slew:g}, {clock_slew:g} ns")
            row.append(found.value * 1e9)
        rows.append(tuple(row))
    return Table(tuple(data_slews), tuple(clock_slews), tuple(rows))


PHASES = ("high", "low")


def widest(results):
    """The SearchResult with the longest pulse width, from {captured value: SearchResult}."""
    if not results:
        raise FigureError("no pulse width search to take the widest from")
    return results[max(results, key=lambda captured: results[captured].value)]


def pulse_table(results, phase, clock_slews, cell, corner_name):
    """min_pulse_width of one phase over the CLK slews, the wider of the two captured values.

    A cell that captures even when CLK turns back before 50% of VDD needs no
    pulse that STA can see, so a width below zero is written as zero.
    """
    values = []
    for slew in clock_slews:
        found = {}
        for captured in (True, False):
            result = results.get((phase, captured, slew))
            if result is None:
                raise FigureError(f"{cell} at {corner_name}: no {phase} pulse search capturing "
                                  f"{int(captured)} at slew {slew:g} ns")
            found[captured] = result
        values.append(max(widest(found).value, 0.0) * 1e9)
    return Table(tuple(clock_slews), (), tuple(values))


def assemble_flop(cell, kind, corner, arcs, searches, pins, leakage, area, max_capacitance, slews, loads,
                  data_slews, clock_slews, capacitance_slew, pulses):
    """Figures of a flip-flop at one corner.

    arcs: FlopArcResult for each captured value and clock slew; searches: {(timing type,
    D rises, D slew, CLK slew): SearchResult}; pins: PinResult for each slew; leakage:
    {state: measure.Leakage}; pulses: {(phase, captured value, CLK slew): SearchResult}.
    """
    by_key = arcs_by_edge(arcs, "data_rises", slews, loads, f"{cell} at {corner.name}",
                          lambda rises: f"capturing {int(rises)}")
    missing = [state for state in STATES if state not in leakage]
    if missing:
        raise FigureError(f"{cell} at {corner.name}: no leakage for the states {missing}")

    tables = {}
    for data_rises in (True, False):
        sense = "rise" if data_rises else "fall"
        supply = leakage[(True, data_rises, data_rises)].supply
        delay, slew_rows, energy = [], [], []
        for slew in slews:
            arc = by_key[(data_rises, slew)]
            delay.append(tuple(edge.delay * 1e9 for edge in arc.edges))
            slew_rows.append(tuple(edge.slew * 1e9 for edge in arc.edges))
            energy.append(tuple(edge_energy(edge, data_rises, load, corner.vdd, supply) * 1e12
                                for edge, load in zip(arc.edges, loads)))
        tables[f"cell_{sense}"] = Table(tuple(slews), tuple(loads), tuple(delay))
        tables[f"{sense}_transition"] = Table(tuple(slews), tuple(loads), tuple(slew_rows))
        tables[f"{sense}_power"] = Table(tuple(slews), tuple(loads), tuple(energy))

    constraints = {key: constraint_table(searches, key, data_slews, clock_slews, cell, corner.name)
                   for key in CONSTRAINTS}
    pulse_widths = {phase: pulse_table(pulses, phase, clock_slews, cell, corner.name) for phase in PHASES}

    by_slew = {result.job.slew_ns: result for result in pins}
    for slew in slews:
        if slew not in by_slew:
            raise FigureError(f"{cell} at {corner.name}: no pin result at slew {slew:g} ns")
    pin_energy, capacitance = {}, {}
    for pin in ("clock", "data"):
        for stored in (False, True):
            rows = {}
            for rises in (True, False):
                values = []
                for slew in slews:
                    edge = pin_result(by_slew[slew], pin, stored, rises, cell, corner.name)
                    state = pin_state(pin, stored, rises)
                    values.append((edge.vdd_energy - leakage[state].supply * edge.window) * 1e12)
                rows[rises] = Table(tuple(slews), (), tuple(values))
            pin_energy[(pin, stored)] = (rows[True], rows[False])
        for rises in (True, False):
            charges = [pin_result(by_slew[capacitance_slew], pin, stored, rises, cell, corner.name)
                       for stored in (False, True)]
            capacitance[(pin, rises)] = sum(abs(edge.charge) / edge.swing for edge in charges) / 2 * 1e12

    return FlopFigures(
        cell=cell,
        kind=kind,
        area=area,
        max_capacitance=max_capacitance,
        tables=tables,
        constraints=constraints,
        pulse_widths=pulse_widths,
        capacitance=capacitance,
        pin_energy=pin_energy,
        leakage={state: leakage[state].power * 1e12 for state in STATES},
    )


def pin_result(result, pin, stored, rises, cell, corner_name):
    edge = result.edges.get((pin, stored, rises))
    if edge is None:
        raise FigureError(f"{cell} at {corner_name}: no {pin} {'rise' if rises else 'fall'} storing {int(stored)}")
    return edge


def pin_state(pin, stored, rises):
    """(CLK, D, stored) at the end of a pin's edge in the pin deck."""
    if pin == "clock":
        return (rises, stored, stored)
    return (False, rises, stored)
