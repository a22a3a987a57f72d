"""From measured edges to the figures of each cell at one corner."""

from dataclasses import dataclass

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


def assemble(cell, kind, corner, arcs, leakage, area, max_capacitance, slews, loads,
             capacitance_slew, capacitance_load):
    """Figures of one cell at one corner from its arc results (one per input sense and slew)."""
    by_key = {(arc.job.input_rises, arc.job.slew_ns): arc for arc in arcs}
    for input_rises in (True, False):
        for slew in slews:
            arc = by_key.get((input_rises, slew))
            if arc is None:
                raise FigureError(f"{cell} at {corner.name}: no result for input "
                                  f"{'rise' if input_rises else 'fall'} at slew {slew:g} ns")
            if len(arc.edges) != len(loads):
                raise FigureError(f"{cell} at {corner.name}: {len(arc.edges)} edges for {len(loads)} loads")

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
