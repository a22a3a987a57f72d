"""Datasheets of the built cells, from the committed Liberty and signoff's bench figures."""

import argparse
import csv
import os
import sys
from pathlib import Path

from bolift import cells, liberty, margins

CORNERS = (("typ_1p20V_25C", "tt, 1.2 V, 25 C"), ("slow_1p08V_125C", "ss, 1.08 V, 125 C"))
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# input slew of the comparison, on the 60% span scale that both libraries share
SLEW_NS = 0.0966

FREQUENCIES = (("low_50mhz", 50), ("low_100mhz", 100), ("low_200mhz", 200), ("low_400mhz", 400))

FLOPS = ("bo_dff_nclk",)

# power bench rows, each run once per clock and printing its ratio at both activities in this order
POWER_CLOCKS = (200, 50)
POWER_ACTIVITIES = (0.10, 0.50)
POWER_ROWS = (("power_ratio", "bo_clkinv_rvs_4 over bo_clkinv_fvs_4"),
              ("power_vs_kit", "bo_clkinv_rvs_4 over sg13g2_inv_4"),
              ("system_vs_kit", "bo_clkinv_rvs_4 row over the kit row"))

# noise bench rows of the specification, with the figure a datasheet shows at each corner
NOISE_ROWS = (("noise_margin", "noise margin, at least (V)", min, 3),
              ("idle_current", "low-phase supply current, largest (nA)", max, 1))

# clock_high bench row: supply current of the worst state with CLK stopped high
CLOCK_HIGH_ROW = "clock_high_current"

DESCRIPTIONS = {
    "bo_clkinv_rvs_4": (
        "bo_clkinv_rvs_4 is the reduced-swing (RVS) clock inverter. A series foot NMOS, gated by the output, "
        "sits under each pull-down leg, so the output stops falling near one NMOS threshold while its high "
        "level stays at VDD. Its output may drive only NMOS gates, such as the clock pin of bo_dff_nclk, and wire."
    ),
    "bo_clkinv_fvs_4": (
        "bo_clkinv_fvs_4 is the full-swing reference for bo_clkinv_rvs_4. It has the same pull-up and the "
        "same MN1 devices with their sources on VSS, so the pair isolates the cost and the saving of the series foot."
    ),
}

PORTS = {
    "A": ("input", "clock input, full swing"),
    "Y": ("output", "Y = !A"),
    "VDD": ("supply", "power"),
    "VSS": ("supply", "ground"),
}

FLOP_DESCRIPTION = (
    "bo_dff_nclk is the receiver flip-flop of the reduced-swing clock. It stores D on the rising edge of CLK, "
    "and CLK reaches NMOS gates only, so its clock pin may sit at the elevated low level of a bolift RVS driver. "
    "At the rising edge one of two precharged nodes, SB or RB, discharges through a stack of two clocked NMOS "
    "devices, and a small latch keeps the result on Q."
)

FLOP_PORTS = (
    ("D", "input", "data, full swing"),
    ("CLK", "input", "clock, low level up to 0.50 V, high level VDD; drives NMOS gates only"),
    ("Q", "output", "Q = D stored at the rising edge of CLK"),
    ("VDD", "supply", "power"),
    ("VSS", "supply", "ground"),
)


class DatasheetError(Exception):
    pass


def bench_figures(path):
    """{row: {corner: [values in the order the bench printed them]}} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no bench figures; run signoff first")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: expected the columns row, where and value")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            figures.setdefault(record["row"], {}).setdefault(record["where"], []).append(value)
    return figures


def figure(figures, row, corner, count=1):
    values = figures.get(row, {}).get(corner)
    if values is None:
        raise DatasheetError(f"bench figure {row} is missing at {corner}")
    if count is None:
        return values
    if len(values) != count:
        raise DatasheetError(f"bench figure {row} at {corner}: expected {count} values, found {len(values)}")
    return values if count > 1 else values[0]


def arc_figures(library, cell_name, load_pf, slew_ns=SLEW_NS):
    cell = library.find("cell", cell_name)
    if cell is None:
        raise DatasheetError(f"{library.name}: no cell {cell_name}")
    output = next((pin for pin in cell.all("pin") if pin.attributes.get("direction") == "output"), None)
    if output is None:
        raise DatasheetError(f"{library.name}: {cell_name} has no output pin")
    timing = output.find("timing")
    power = output.find("internal_power")
    if timing is None or power is None:
        raise DatasheetError(f"{library.name}: {cell_name} has no timing or internal_power on its output")

    def at(group, kind):
        table_group = group.find(kind)
        if table_group is None:
            raise DatasheetError(f"{library.name}: {cell_name} has no {kind}")
        return liberty.table(table_group).at(slew_ns, load_pf)

    inputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "input"]
    leakages = [float(group.attributes["value"]) for group in cell.all("leakage_power")]
    return {
        "rise_ps": at(timing, "cell_rise") * 1e3,
        "fall_ps": at(timing, "cell_fall") * 1e3,
        "rise_slew_ps": at(timing, "rise_transition") * 1e3,
        "fall_slew_ps": at(timing, "fall_transition") * 1e3,
        "rise_energy_fj": at(power, "rise_power") * 1e3,
        "fall_energy_fj": at(power, "fall_power") * 1e3,
        "cycle_energy_fj": (at(power, "rise_power") + at(power, "fall_power")) * 1e3,
        "input_ff": inputs[0].number("capacitance") * 1e3,
        "leakage_pw": max(leakages) if leakages else float(cell.number("cell_leakage_power")),
        "area_um2": cell.number("area"),
    }


def table_value(group, kind, first, second=None, what=""):
    """A table of group at (first, second); a scalar table gives its one value."""
    table_group = group.find(kind)
    if table_group is None:
        raise DatasheetError(f"{what}: no {kind}")
    try:
        table = liberty.table(table_group)
        if "index_1" not in table_group.complex:
            return table.values[0][0]
        return table.at(first, 0.0 if second is None else second)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{what}: {kind}: {error}") from None


def timing_groups(pin, timing_type, related):
    return [group for group in pin.all("timing")
            if group.attributes.get("timing_type") == timing_type
            and group.attributes.get("related_pin", "").strip('"') == related]


def flop_figures(library, cell_name, load_pf, slew_ns=SLEW_NS):
    """Clock-to-Q, setup, hold, pin capacitances, energies, leakage and area of a D flip-flop."""
    cell = library.find("cell", cell_name)
    if cell is None:
        raise DatasheetError(f"{library.name}: no cell {cell_name}")
    what = f"{library.name}: {cell_name}"
    pins = {pin.name: pin for pin in cell.all("pin")}
    for name in ("D", "CLK", "Q"):
        if name not in pins:
            raise DatasheetError(f"{what} has no pin {name}")
    edge = timing_groups(pins["Q"], "rising_edge", "CLK")
    setup = timing_groups(pins["D"], "setup_rising", "CLK")
    hold = timing_groups(pins["D"], "hold_rising", "CLK")
    if len(edge) != 1 or len(setup) != 1 or len(hold) != 1:
        raise DatasheetError(f"{what}: expected one CLK to Q arc and one setup and one hold group on D, "
                             f"found {len(edge)}, {len(setup)} and {len(hold)}")
    capture = [group for group in pins["Q"].all("internal_power")
               if group.attributes.get("related_pin", "").strip('"') == "CLK"]
    if len(capture) != 1:
        raise DatasheetError(f"{what}: expected one internal_power from CLK on Q, found {len(capture)}")
    clock_groups = pins["CLK"].all("internal_power")
    data_groups = pins["D"].all("internal_power")
    if not clock_groups or not data_groups:
        raise DatasheetError(f"{what}: no internal_power on CLK or D")

    def pin_cycle(groups, name):
        # a rise and a fall of the pin, averaged over the groups' conditions
        return sum(table_value(group, "rise_power", slew_ns, what=f"{what} {name}")
                   + table_value(group, "fall_power", slew_ns, what=f"{what} {name}") for group in groups) / len(groups)

    leakages = [float(group.attributes["value"]) for group in cell.all("leakage_power")]
    return {
        "rise_ps": table_value(edge[0], "cell_rise", slew_ns, load_pf, what) * 1e3,
        "fall_ps": table_value(edge[0], "cell_fall", slew_ns, load_pf, what) * 1e3,
        "rise_slew_ps": table_value(edge[0], "rise_transition", slew_ns, load_pf, what) * 1e3,
        "fall_slew_ps": table_value(edge[0], "fall_transition", slew_ns, load_pf, what) * 1e3,
        "setup_rise_ps": table_value(setup[0], "rise_constraint", slew_ns, slew_ns, what) * 1e3,
        "setup_fall_ps": table_value(setup[0], "fall_constraint", slew_ns, slew_ns, what) * 1e3,
        "hold_rise_ps": table_value(hold[0], "rise_constraint", slew_ns, slew_ns, what) * 1e3,
        "hold_fall_ps": table_value(hold[0], "fall_constraint", slew_ns, slew_ns, what) * 1e3,
        "capture_energy_fj": (table_value(capture[0], "rise_power", slew_ns, load_pf, what)
                              + table_value(capture[0], "fall_power", slew_ns, load_pf, what)) / 2 * 1e3,
        "clock_energy_fj": pin_cycle(clock_groups, "CLK") * 1e3,
        "data_energy_fj": pin_cycle(data_groups, "D") * 1e3,
        "clock_ff": pins["CLK"].number("capacitance") * 1e3,
        "data_ff": pins["D"].number("capacitance") * 1e3,
        "leakage_nw": (max(leakages) if leakages else float(cell.number("cell_leakage_power"))) / 1e3,
        "area_um2": cell.number("area"),
    }


def leakage_states(library, cell_name):
    """{when: pW} of every leakage_power group of a cell."""
    cell = library.find("cell", cell_name)
    found = {}
    for group in cell.all("leakage_power"):
        when = group.attributes.get("when", "").strip('"')
        if not when:
            raise DatasheetError(f"{library.name}: {cell_name} has a leakage_power with no when")
        found[when] = float(group.attributes["value"])
    return found


def noise_lines(figures):
    """The noise bench's rows at each corner, or a plain statement that the bench did not run."""
    missing = [row for row, _, _, _ in NOISE_ROWS if row not in figures]
    if missing:
        return [f"The noise bench figures ({', '.join(missing)}) are not in signoff's spec/values.csv, so the "
                "noise margin and the low-phase supply current were not run for this datasheet.", ""]
    lines = ["| figure | " + " | ".join(label for _, label in CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row, label, pick, digits in NOISE_ROWS:
        values = [pick(figure(figures, row, corner, None)) for corner, _ in CORNERS]
        lines.append(f"| {label} | " + " | ".join(_number(value, digits) for value in values) + " |")
    return lines + [""]


def clock_high_lines(figures, supplies):
    """What a clock stopped high costs at each corner, in current and in energy per us, or a plain
    statement that the bench did not run."""
    lines = ["A gated clock must stop low at the receivers. With CLK high and D opposite to Q, the restore "
             "device of the node that fell at the last edge fights the clocked hold for as long as CLK stays "
             "high, so a clock stopped in its high phase costs the current below in every receiver whose D "
             "differs from its Q.", "",
             "The clock_high bench (benches/clock_high.sp) drives the clock pin from bo_clkinv_rvs_4 into its "
             "rated load, lets each receiver capture its Q, turns D 1 ns after the edge where the state asks "
             "for it, and holds CLK high for 1 us. The current is the mean supply current over the last 100 ns, "
             "the worst of the four combinations of D and Q, and the energy is that current at VDD for 1 us.", ""]
    if CLOCK_HIGH_ROW not in figures:
        return lines + [f"The clock_high bench figure ({CLOCK_HIGH_ROW}) is not in signoff's spec/values.csv, "
                        "so the cost of a clock stopped high was not run for this datasheet.", ""]
    currents = {corner: figure(figures, CLOCK_HIGH_ROW, corner) for corner, _ in CORNERS}
    lines += ["| figure | " + " | ".join(label for _, label in CORNERS) + " |", "|---|" + "---|" * len(CORNERS),
              "| supply current with CLK high, largest (nA) | "
              + " | ".join(_number(currents[corner], 0) for corner, _ in CORNERS) + " |",
              "| energy per us with CLK high (pJ) | "
              + " | ".join(_number(currents[corner] * supplies[corner] * 1e-3, 2) for corner, _ in CORNERS) + " |"]
    return lines + [""]


FEEDERS = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
OWN_MARGIN_PS = 100


def hold_lines(name, ours, kits):
    """Worst hold margin against each feeder and against the cell itself, at each corner."""
    lines = ["| feeder | " + " | ".join(f"{label}: margin (ps), at D / CLK slew (ps)" for _, label in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for feeder in FEEDERS + (name,):
        cells_ = []
        for corner, _ in CORNERS:
            library = ours[corner] if feeder == name else kits[corner]
            try:
                worst = margins.worst(margins.hold_margins(ours[corner], name, [(library, feeder)]))
            except margins.MarginError as error:
                raise DatasheetError(str(error)) from None
            cells_.append(f"{worst.margin_ns * 1e3:.0f}, at {worst.data_slew_ns * 1e3:.1f} / {worst.clock_slew_ns * 1e3:.1f}")
        label = f"{name} (own)" if feeder == name else feeder
        lines.append(f"| {label} | " + " | ".join(cells_) + " |")
    return lines


def flop_datasheet(name, ours, kits, figures):
    cell = cells.find(name)
    if not cell.kit_twin or cell.rated_load_ff <= 0:
        raise DatasheetError(f"{name} needs a kit twin and a rated load in bolift/cells.py")
    load_pf = cell.rated_load_ff / 1e3
    lines = ["<!-- generated by bolift/datasheet.py from lib/ and signoff's bench figures; do not edit -->",
             f"# {name}", "", FLOP_DESCRIPTION, ""]

    lines += ["## Ports", "", "| pin | direction | function |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in FLOP_PORTS]
    lines.append("")

    lines += ["## Timing and energy", "",
              f"The figures are read from the Liberty tables at a D and CLK slew of {SLEW_NS * 1e3:g} ps and a "
              f"load on Q of {cell.rated_load_ff:g} fF, next to {cell.kit_twin} at the same point of the kit's "
              "own Liberty. Our CLK is driven from 0.50 V to VDD, and its delay and constraint thresholds are "
              "50% of VDD, as on every other pin. Setup and hold are the shortest times at which Q still "
              "takes the new value no more than 10% later than with D far from the edge. The capture energy is "
              "the mean of the internal energies of a rising and a falling Q. The clock energy is a rise and a "
              "fall of CLK that leaves Q as it is, and the data energy a rise and a fall of D with CLK low.", ""]
    rows = (("clock to Q rise (ps)", "rise_ps", 1), ("clock to Q fall (ps)", "fall_ps", 1),
            ("Q rise slew (ps)", "rise_slew_ps", 1), ("Q fall slew (ps)", "fall_slew_ps", 1),
            ("setup, D rising (ps)", "setup_rise_ps", 1), ("setup, D falling (ps)", "setup_fall_ps", 1),
            ("hold, D rising (ps)", "hold_rise_ps", 1), ("hold, D falling (ps)", "hold_fall_ps", 1),
            ("CLK capacitance (fF)", "clock_ff", 2), ("D capacitance (fF)", "data_ff", 2),
            ("capture energy (fJ)", "capture_energy_fj", 2), ("clock energy (fJ)", "clock_energy_fj", 3),
            ("data energy (fJ)", "data_energy_fj", 2), ("largest leakage (nW)", "leakage_nw", 3),
            ("area (um2)", "area_um2", 2))
    values = {corner: (flop_figures(ours[corner], name, load_pf), flop_figures(kits[corner], cell.kit_twin, load_pf))
              for corner, _ in CORNERS}
    lines += comparison_table(name, cell.kit_twin, rows, values)
    lines += ["", f"Note that {cell.kit_twin} also has an asynchronous reset and a Q_N output, and that its "
              "slews are 20% to 80% times, where ours are 60% to 90% times derated by 0.5.", ""]

    lines += ["## Hold against the flip-flops that feed it", "",
              "A receiver fed straight from another flip-flop keeps its data only if its hold is shorter than the "
              "feeder's clock to Q. The table takes, at each corner, the worst point of our hold table (worse of "
              "capturing 1 and 0, every D and CLK slew) against the fastest clock to Q of each feeder at the same "
              "CLK slew (lightest load, faster edge). A negative margin means that feeder breaks our hold at that "
              "point. Our own clock to Q against our own hold is the margin of a chain of receivers, which must be "
              f"at least {OWN_MARGIN_PS:g} ps.", ""]
    lines += hold_lines(name, ours, kits)
    lines.append("")

    lines += ["## Leakage by state", "",
              "CLK low means 0.50 V, the top of the low-level band. With CLK high and D opposite to Q, the restore "
              "device of the node that fell at the last edge fights the clocked hold until CLK falls, so that state "
              "draws a steady current.", "",
              "| state | " + " | ".join(label for _, label in CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    states = {corner: leakage_states(ours[corner], name) for corner, _ in CORNERS}
    for when in states[CORNERS[0][0]]:
        if any(when not in states[corner] for corner, _ in CORNERS):
            raise DatasheetError(f"{name}: leakage state {when} is missing at a corner")
        lines.append(f"| {when} | " + " | ".join(f"{states[corner][when] / 1e3:.3g} nW" for corner, _ in CORNERS) + " |")
    lines.append("")

    lines += ["## Noise margin and low-phase current", "",
              "The noise bench (benches/noise.sp) drives the clock pin from a real RVS driver at the rated load and "
              "at max_capacitance. With D opposite to Q, it couples a step through 20% of the net's capacitance onto "
              "the far clock pin, 0.6 ns after the clock source falls and 0.5 ns before it rises, and raises the step "
              "by bisection up to 0.75 VDD. Each case gives the largest clock peak above the level before the step "
              "after which Q still held, which is a lower bound for that step, and the table gives the smallest case. "
              "At max_capacitance the early step arrives before the clock pin has fallen, so it does not measure the "
              "margin soon after the fall, which is smaller there. The bench also reports the receiver's mean supply "
              "current late in the low phase, the worst of the four combinations of D and Q.", ""]
    lines += noise_lines(figures)

    lines += ["## Clock stopped high", ""]
    lines += clock_high_lines(figures, {corner: ours[corner].number("nom_voltage") for corner, _ in CORNERS})
    lines += ["Source: lib/bolift_typ_1p20V_25C.lib and lib/bolift_slow_1p08V_125C.lib, written by "
              "`python3 -m bolift.characterise` on the netlist of `signoff extract`, the kit's sg13g2_stdcell "
              "Liberty of the same corners, and the noise and clock_high benches as run by "
              "`signoff run signoff/bolift.toml`, read from its spec/values.csv.", ""]
    return "\n".join(lines)


def _number(value, digits=1):
    return f"{value:.{digits}f}"


def comparison_table(name, twin, rows, values):
    """Our figures next to the kit twin's, a column pair for each corner."""
    header, rule = "| figure |", "|---|"
    for corner, label in CORNERS:
        header += f" {name} ({label}) | {twin} ({label}) |"
        rule += "---|---|"
    lines = [header, rule]
    for label, key, digits in rows:
        line = f"| {label} |"
        for corner, _ in CORNERS:
            mine, kit = values[corner]
            line += f" {_number(mine[key], digits)} | {_number(kit[key], digits)} |"
        lines.append(line)
    return lines


def low_level_plot(points, title):
    """An SVG line plot of the low level against clock frequency, one line a corner."""
    width, height, left, bottom = 360, 220, 50, 36
    frequencies = sorted({frequency for series in points.values() for frequency, _ in series})
    levels = [level for series in points.values() for _, level in series]
    if not frequencies or not levels:
        raise DatasheetError("no points to plot")
    low, high = 0.3, 0.5
    if min(levels) < low or max(levels) > high:
        low, high = min(levels) - 0.02, max(levels) + 0.02

    def x(frequency):
        position = frequencies.index(frequency) / max(len(frequencies) - 1, 1)
        return left + position * (width - left - 20)

    def y(level):
        return height - bottom - (level - low) / (high - low) * (height - bottom - 24)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             f'<text x="{left}" y="14">{title}</text>',
             f'<line x1="{left}" y1="{y(low)}" x2="{width - 20}" y2="{y(low)}" stroke="black"/>',
             f'<line x1="{left}" y1="{y(low)}" x2="{left}" y2="{y(high)}" stroke="black"/>']
    for frequency in frequencies:
        parts.append(f'<text x="{x(frequency):.1f}" y="{height - bottom + 14}" text-anchor="middle">{frequency}</text>')
    parts.append(f'<text x="{(left + width - 20) / 2:.1f}" y="{height - 6}" text-anchor="middle">clock (MHz)</text>')
    steps = 4
    for step in range(steps + 1):
        level = low + (high - low) * step / steps
        parts.append(f'<text x="{left - 4}" y="{y(level) + 4:.1f}" text-anchor="end">{level:.2f}</text>')
    colours = ("#1f4e9c", "#b0341e")
    for index, (name, series) in enumerate(points.items()):
        path = " ".join(f"{x(frequency):.1f},{y(level):.1f}" for frequency, level in sorted(series))
        colour = colours[index % len(colours)]
        parts.append(f'<polyline fill="none" stroke="{colour}" stroke-width="1.5" points="{path}"/>')
        parts.append(f'<text x="{width - 130}" y="{30 + 14 * index}" fill="{colour}">{name}</text>')
    parts.append('<text x="8" y="30">V</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def power_lines(figures):
    """The power bench's ratios at both clocks and activities, each run keyed as signoff keys its sweep."""
    lines = ["The power bench drives each cell from an identical full-swing inverter into a row of the rated load, "
             "16 bo_dff_nclk wired as a shift register and the rest as wire. A kit flip-flop feeds the first "
             "stage, so the data turns just after each rising edge, as in any pipeline, at an activity of 0.10 or "
             "0.50. Every row starts from the same preloaded state. The bench integrates the charge from the "
             "inverter's and the flip-flops' VDD over ten cycles after three cycles of settling. The kit row "
             "replaces the receivers by sg13g2_dfrbpq_1 behind sg13g2_inv_4, with the same data and wire.", "",
             "| ratio | clock | activity | " + " | ".join(label for _, label in CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for row, label in POWER_ROWS:
        for clock in POWER_CLOCKS:
            ratios = [figure(figures, row, f"{corner} mhz={clock}", len(POWER_ACTIVITIES)) for corner, _ in CORNERS]
            for index, activity in enumerate(POWER_ACTIVITIES):
                lines.append(f"| {label} | {clock} MHz | {activity:.2f} | "
                             + " | ".join(_number(values[index], 3) for values in ratios) + " |")
    return lines + [""]


def datasheet(name, ours, kits, figures, plot_name=None):
    cell = cells.find(name)
    load_pf = cell.rated_load_ff / 1e3
    reduced = "rvs" in name
    lines = [f"<!-- generated by bolift/datasheet.py from lib/ and signoff's bench figures; do not edit -->",
             f"# {name}", "", DESCRIPTIONS[name], ""]

    lines += ["## Ports", "", "| pin | direction | function |", "|---|---|---|"]
    for pin in ("A", "Y", "VDD", "VSS"):
        direction, function = PORTS[pin]
        lines.append(f"| {pin} | {direction} | {function} |")
    lines.append("")

    lines += ["## Timing and energy at the rated load", "",
              f"The figures are read from the Liberty tables at the rated load of {cell.rated_load_ff:g} fF and an "
              f"input slew of {SLEW_NS * 1e3:g} ps, next to {cell.kit_twin} at the same point of the kit's own Liberty. "
              "Delays are taken at 50% of VDD in both libraries. Our slews are measured between 60% and 90% of VDD "
              "and derated by 0.5, so both libraries give them on a 60% span scale. The upper part of an edge is its "
              "slower tail, so our slew of an edge reads higher than the kit's 20% to 80% slew of the same edge. The energy is the sum of the "
              "Liberty's rise and fall internal energies, which leaves out the load's own share. The two libraries "
              "split a cycle's energy between the edges differently (ours books the supply's charge on the edge that "
              "draws it), so only the sum is compared.", ""]
    rows = (("rise delay (ps)", "rise_ps", 1), ("fall delay (ps)", "fall_ps", 1),
            ("rise slew (ps)", "rise_slew_ps", 1), ("fall slew (ps)", "fall_slew_ps", 1),
            ("internal energy per cycle (fJ)", "cycle_energy_fj", 2),
            ("input capacitance (fF)", "input_ff", 2), ("largest leakage (pW)", "leakage_pw", 1),
            ("area (um2)", "area_um2", 2))
    values = {corner: (arc_figures(ours[corner], name, load_pf), arc_figures(kits[corner], cell.kit_twin, load_pf))
              for corner, _ in CORNERS}
    lines += comparison_table(name, cell.kit_twin, rows, values)
    lines += ["", "Source: lib/bolift_typ_1p20V_25C.lib and lib/bolift_slow_1p08V_125C.lib, written by "
              "`python3 -m bolift.characterise` on the netlists of `signoff extract`, and the kit's "
              "sg13g2_stdcell Liberty of the same corners.", ""]

    if reduced:
        lines += ["## Reduced swing", "",
                  "The swing bench drives the cell from bo_clkinv_fvs_4 with a 50 ps ramp at 200 MHz and 50% duty. "
                  "The low level is the mean output over the last 10% of the 2.5 ns low phase. The band is "
                  "vth - 0.15 V to vth + 0.05 V, where vth is the constant-current threshold of one MN2 leg "
                  "measured in the same run.", "",
                  "| figure | " + " | ".join(label for _, label in CORNERS) + " |",
                  "|---|" + "---|" * len(CORNERS)]
        table = {}
        for corner, _ in CORNERS:
            vth = figure(figures, "vth", corner)
            margins = figure(figures, "low_band_lo", corner, 2)
            lows = [vth - 0.15 + margin for margin in margins]
            table[corner] = {
                "threshold vth (V)": vth,
                f"low level at {cell.rated_load_ff:g} fF (V)": lows[0],
                f"low level at max_capacitance (V)": lows[1],
                "band top vth + 0.05 V (V)": vth + 0.05,
                "low level after 1 us (V)": figure(figures, "rest_level", corner),
                "high level below VDD (mV)": (0.05 - min(figure(figures, "high_level", corner, None))) * 1e3,
            }
        for label in table[CORNERS[0][0]]:
            digits = 1 if label.endswith("(mV)") else 3
            lines.append(f"| {label} | " + " | ".join(_number(table[corner][label], digits) for corner, _ in CORNERS) + " |")
        max_load = ours[CORNERS[0][0]].find("cell", name)
        max_capacitance = next(pin for pin in max_load.all("pin") if pin.name == "Y").number("max_capacitance")
        lines += ["", f"The Liberty max_capacitance of Y is {max_capacitance * 1e3:g} fF, the heaviest load at which the "
                  "low level still lies inside the band at the slow corner with some margin.", ""]

        lines += ["## Low level against clock frequency", "",
                  f"![low level against clock frequency]({plot_name})", "",
                  "| clock (MHz) | low phase (ns) | " + " | ".join(label for _, label in CORNERS) + " |",
                  "|---|---|" + "---|" * len(CORNERS)]
        for row, frequency in FREQUENCIES:
            levels = [figure(figures, row, corner) for corner, _ in CORNERS]
            lines.append(f"| {frequency} | {500 / frequency:g} | " + " | ".join(_number(level, 3) for level in levels) + " |")
        lines.append("")

    lines += ["## Energy per cycle", ""] + power_lines(figures)
    lines += ["Source: the swing and power benches (benches/swing.sp, benches/power.sp) as run by "
              "`signoff run signoff/bolift.toml` on the extracted netlists, read from its spec/values.csv.", ""]
    return "\n".join(lines)


def plot_points(figures):
    points = {}
    for corner, label in CORNERS:
        points[label] = [(frequency, figure(figures, row, corner)) for row, frequency in FREQUENCIES]
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheets of the built cells")
    parser.add_argument("--values", default="build/signoff/bolift/spec/values.csv")
    parser.add_argument("--out", default="doc/cells")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")

    figures = bench_figures(arguments.values)
    names = cells.built_cells()
    twins = sorted({cells.find(name).kit_twin for name in names} | set(FEEDERS))
    ours = {corner: liberty.read(f"lib/bolift_{corner}.lib") for corner, _ in CORNERS}
    kits = {corner: liberty.read(Path(pdk_root) / "ihp-sg13g2" / KIT_LIBERTY.format(corner=corner), cells=twins)
            for corner, _ in CORNERS}

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in names:
        if name in FLOPS:
            written[out / f"{name}.md"] = flop_datasheet(name, ours, kits, figures)
            continue
        plot_name = None
        if "rvs" in name:
            plot_name = f"{name}_low_level.svg"
            written[out / plot_name] = low_level_plot(plot_points(figures), f"{name}, low level at {cells.find(name).rated_load_ff:g} fF")
        written[out / f"{name}.md"] = datasheet(name, ours, kits, figures, plot_name)
    for path, text in written.items():
        temporary = path.with_suffix(path.suffix + ".tmp")
        temporary.write_text(text)
        temporary.replace(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, liberty.LibertyError) as error:
        sys.exit(f"datasheet: {error}")
