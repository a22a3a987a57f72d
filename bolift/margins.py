"""Hold of a flip-flop against the clock to Q of the flip-flops that feed it, from Liberty."""

from dataclasses import dataclass

from . import liberty


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Margin:
    clock_slew_ns: float
    data_slew_ns: float
    hold_ns: float  # worst of capturing 1 and 0
    feeder: str  # cell whose clock to Q is taken
    clock_to_q_ns: float  # least over its loads and both edges

    @property
    def margin_ns(self):
        return self.clock_to_q_ns - self.hold_ns


def _pin(library, cell_name, pin_name):
    cell = library.find("cell", cell_name)
    if cell is None:
        raise MarginError(f"{library.name}: no cell {cell_name}")
    pin = cell.find("pin", pin_name)
    if pin is None:
        raise MarginError(f"{library.name}: {cell_name} has no pin {pin_name}")
    return pin


def _timing(pin, timing_type, what):
    found = [group for group in pin.all("timing")
             if group.attributes.get("timing_type") == timing_type
             and group.attributes.get("related_pin", "").strip('"') == "CLK"]
    if len(found) != 1:
        raise MarginError(f"{what}: expected one {timing_type} group from CLK, found {len(found)}")
    return found[0]


def _table(group, kind, what):
    found = group.find(kind)
    if found is None:
        raise MarginError(f"{what}: no {kind}")
    try:
        return liberty.table(found)
    except liberty.LibertyError as error:
        raise MarginError(f"{what}: {kind}: {error}") from None


def hold_table(library, cell_name):
    """Hold as {(data slew, clock slew): worst of rise and fall constraint}, in ns."""
    what = f"{library.name}: {cell_name}"
    group = _timing(_pin(library, cell_name, "D"), "hold_rising", what)
    rise, fall = _table(group, "rise_constraint", what), _table(group, "fall_constraint", what)
    if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
        raise MarginError(f"{what}: the rise and fall hold tables have different indices")
    return {(data, clock): max(rise.values[i][j], fall.values[i][j])
            for i, data in enumerate(rise.index_1) for j, clock in enumerate(rise.index_2)}


def fastest_clock_to_q(library, cell_name, clock_slew):
    """Least clock to Q over the loads of the table and both edges, at one clock slew, in ns."""
    what = f"{library.name}: {cell_name}"
    group = _timing(_pin(library, cell_name, "Q"), "rising_edge", what)
    least = None
    for kind in ("cell_rise", "cell_fall"):
        table = _table(group, kind, what)
        try:
            values = [table.at(clock_slew, load) for load in table.index_2]
        except liberty.LibertyError as error:
            raise MarginError(f"{what}: {kind}: {error}") from None
        least = min(values) if least is None else min(least, *values)
    return least


def hold_margins(ours, cell_name, feeders):
    """The hold of cell_name against each feeder's clock to Q, at every grid point of the hold table.

    feeders is a list of (library, cell name). The receiving cell may be one of them.
    """
    holds = hold_table(ours, cell_name)
    margins = []
    for library, feeder in feeders:
        for (data, clock), hold in holds.items():
            margins.append(Margin(clock, data, hold, feeder, fastest_clock_to_q(library, feeder, clock)))
    if not margins:
        raise MarginError(f"{ours.name}: {cell_name}: no hold figures and no feeders")
    return margins


def worst(margins, feeder=None):
    """The least margin, over one feeder or all."""
    chosen = [margin for margin in margins if feeder is None or margin.feeder == feeder]
    if not chosen:
        raise MarginError(f"no margins for feeder {feeder}")
    return min(chosen, key=lambda margin: margin.margin_ns)
