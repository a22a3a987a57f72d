"""Layout of the clock inverters bo_clkinv_rvs_4 and bo_clkinv_fvs_4."""

from dataclasses import dataclass

from .. import template as tpl
from . import rules
from .draw import Canvas, LayoutError, row, whole_sites

# bo_clkinv_rvs_4 sizes (um). Each leg is one MN1 finger over one MN2 finger.
RVS_LEGS = 4
RVS_MP_WIDTH = 4.48
RVS_MN1_WIDTH = 2.96
RVS_MN2_WIDTH = 2.96

# bo_clkinv_fvs_4 sizes (um)
FVS_FINGERS = 4
FVS_MP_WIDTH = 4.48
FVS_MN1_WIDTH = 2.96

LENGTH = 0.13

Y_BUS_WIDTH = 0.26
Y_COLUMN_WIDTH = 0.26


@dataclass(frozen=True)
class Plan:
    name: str
    pairs: int
    series: bool
    mp_finger: float
    mn1_finger: float
    mn2_finger: float
    length: float

    @property
    def pitch(self):
        return rules.CNT_A + 2 * rules.CNT_F + self.length


@dataclass(frozen=True)
class Frame:
    """Diffusion columns at the finger pitch, and the device in each slot between two columns.

    Each pair of legs (in the full-swing cell, each pair of MN1 fingers) sits under one
    two-finger MP, so the A gates run straight up from the nMOS and Y takes a single
    column through both rows. Pairs meet at a shared column, above which the A pin lies
    in the gap between the pMOS devices. MN1 and MN2 of unequal widths get Activ of
    their own, joined by a Metal1 strap, because a gate beside a taller column breaks Gat.d.
    """

    nets: tuple  # net of each column, None where none is drawn
    slots: tuple  # "MN1", "MN2" or None between column i and i + 1
    shared: tuple  # columns where two pairs meet


def frame(plan):
    if not plan.series:
        pattern = ([None, "VSS", "Y", "VSS", None], [None, "MN1", "MN1", None])
    elif plan.mn1_finger == plan.mn2_finger:
        pattern = (["VSS", "F{0}", "Y", "F{1}", "VSS"], ["MN2", "MN1", "MN1", "MN2"])
    else:
        pattern = (["VSS", "F{0}", "F{0}", "Y", "F{1}", "F{1}", "VSS"], ["MN2", None, "MN1", "MN1", None, "MN2"])
    nets, slots, shared = [], [], []
    for pair in range(plan.pairs):
        columns = [net.format(2 * pair, 2 * pair + 1) if net else None for net in pattern[0]]
        if pair:
            shared.append(len(nets) - 1)
            columns = columns[1:]
        nets += columns
        slots += pattern[1]
    return Frame(tuple(nets), tuple(slots), tuple(shared))


def runs(slots, device):
    """(first slot, count) of each run of neighbouring slots that hold device."""
    found, start = [], None
    for index, held in enumerate(list(slots) + [None]):
        if held == device and start is None:
            start = index
        elif held != device and start is not None:
            found.append((start, index - start))
            start = None
    return found


def _finger(name, device, width, fingers):
    """Width of one finger. The kit's PCells draw a finger that is off the 10 nm grid without contacts."""
    finger = round(width / fingers, 6)
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise LayoutError(f"{name}: {device} of {width:g} um in {fingers} fingers gives {finger:g} um, "
                          "no multiple of 10 nm")
    return finger


def plan(name):
    if name == "bo_clkinv_rvs_4":
        legs = RVS_LEGS
        widths = {"MP": RVS_MP_WIDTH, "MN1": RVS_MN1_WIDTH, "MN2": RVS_MN2_WIDTH}
    elif name == "bo_clkinv_fvs_4":
        legs = FVS_FINGERS
        widths = {"MP": FVS_MP_WIDTH, "MN1": FVS_MN1_WIDTH}
    else:
        raise LayoutError(f"no inverter layout for '{name}'")
    if legs < 4 or legs % 2:
        raise LayoutError(f"{name}: {legs} legs; the frame needs an even number, at least 4")
    fingers = {device: _finger(name, device, width, legs) for device, width in widths.items()}
    return Plan(name, legs // 2, "MN2" in fingers, fingers["MP"], fingers["MN1"], fingers.get("MN2", 0.0), LENGTH)


def _snap(value):
    return round(round(value / tpl.GRID) * tpl.GRID, 6)


def _snap_down(value):
    return round(int(value / tpl.GRID + 1e-6) * tpl.GRID, 6)


def heights(plan):
    """Every y of the frame, from the VSS rail up, or an error where the devices do not fit."""
    rail = tpl.RAIL_WIDTH / 2
    tie = tpl.TIE_ACTIV_HALF_HEIGHT
    at = {}
    at["nmos_bottom"] = max(rail + rules.M1_B, tie + rules.GAT_D + rules.GAT_C, tie + rules.ACT_B,
                            tpl.TIE_PSD_HALF_HEIGHT + rules.PSD_J)
    at["nmos_top"] = at["nmos_bottom"] + max(plan.mn1_finger, plan.mn2_finger)

    # Y bus, with the MN2 gate contacts under it
    at["bus_bottom"] = at["nmos_top"] + rules.M1_B
    at["bus_top"] = at["bus_bottom"] + Y_BUS_WIDTH
    at["pad_bottom"] = at["bus_bottom"] - rules.CNT_D
    at["pad_top"] = at["bus_bottom"] + rules.CNT_A + rules.CNT_D

    # A bar and its contacts
    at["bar_bottom"] = at["pad_top"] + rules.GAT_B
    at["bar_cont"] = at["bar_bottom"] + rules.CNT_D
    at["bar_top"] = at["bar_cont"] + rules.CNT_A + rules.CNT_D
    at["a_bottom"] = max(at["bus_top"] + rules.M1_B, at["bar_cont"])

    # pMOS
    at["pmos_bottom"] = max(at["bar_top"] + rules.GAT_D, tpl.NWELL_BOTTOM + rules.NW_C, tpl.PSD_BOTTOM + rules.PSD_I)
    at["pmos_top"] = at["pmos_bottom"] + plan.mp_finger
    limit = min(tpl.ROW_HEIGHT - rail - rules.M1_B,
                tpl.PSD_TOP - rules.PSD_I,
                tpl.ROW_HEIGHT - tie - rules.GAT_D - rules.GAT_C)
    if at["pmos_top"] > limit + 1e-9:
        raise LayoutError(f"{plan.name}: MP fingers of {plan.mp_finger:g} um over nMOS fingers of "
                          f"{max(plan.mn1_finger, plan.mn2_finger):g} um reach y = {at['pmos_top']:.3f} um, "
                          f"above the {limit:.3f} um that the row allows")
    return {key: round(value, 6) for key, value in at.items()}


def columns(plan, layout_frame):
    """(cell width in um, x of every column centre)."""
    pitch = plan.pitch
    half = (rules.CNT_A + 2 * rules.CNT_C) / 2
    drawn = [index for index, net in enumerate(layout_frame.nets) if net]
    first, last = drawn[0], drawn[-1]
    span = (last - first) * pitch + 2 * half
    sites = whole_sites(span + rules.ACT_B)
    centre = layout_frame.shared[(len(layout_frame.shared) - 1) // 2]

    # Centre the frame, then move it so that the A pin lies on a pin track.
    while True:
        width = round(sites * tpl.SITE_WIDTH, 6)
        origin = _snap((width - span) / 2 + half - first * pitch)
        track = tpl.PIN_OFFSET + round((origin + centre * pitch - tpl.PIN_OFFSET) / tpl.PIN_PITCH) * tpl.PIN_PITCH
        origin = round(origin + track - (origin + centre * pitch), 6)
        left = origin + first * pitch - half
        right = origin + last * pitch + half
        if left >= rules.ACT_B / 2 - 1e-9 and width - right >= rules.ACT_B / 2 - 1e-9:
            return width, [round(origin + index * pitch, 6) for index in range(len(layout_frame.nets))]
        sites += 1


def draw(name):
    layout_plan = plan(name)
    layout_frame = frame(layout_plan)
    at = heights(layout_plan)
    width, x = columns(layout_plan, layout_frame)
    canvas = Canvas(name, round(width / tpl.SITE_WIDTH))
    row(canvas)
    _devices(canvas, layout_plan, layout_frame, at, x)
    _wiring(canvas, layout_plan, layout_frame, at, x)
    return canvas.finish()


def _devices(canvas, plan, layout_frame, at, x):
    half = (rules.CNT_A + 2 * rules.CNT_C) / 2
    for start, count in runs(layout_frame.slots, "MN1"):
        canvas.transistor("nmos", x[start] - half, at["nmos_bottom"], count * plan.mn1_finger, plan.length, count)
        canvas.transistor("pmos", x[start] - half, at["pmos_bottom"], count * plan.mp_finger, plan.length, count)
    for start, count in runs(layout_frame.slots, "MN2"):
        canvas.transistor("nmos", x[start] - half, at["nmos_bottom"], count * plan.mn2_finger, plan.length, count)


def _gate(plan, x, slot):
    left = x[slot] + rules.CNT_A / 2 + rules.CNT_F
    return left, left + plan.length


def _wiring(canvas, plan, layout_frame, at, x):
    cont = rules.CNT_A / 2
    nets, slots = layout_frame.nets, layout_frame.slots
    mn1_runs = runs(slots, "MN1")

    # sources to the rails
    for column, net in enumerate(nets):
        if net == "VSS":
            canvas.rect(tpl.METAL1, x[column] - cont, 0, x[column] + cont, at["nmos_bottom"])
    for start, count in mn1_runs:
        for column in range(start, start + count + 1):
            if nets[column] != "Y":
                canvas.rect(tpl.METAL1, x[column] - cont, at["pmos_top"], x[column] + cont, tpl.ROW_HEIGHT)

    # feet of MN1 and MN2 on Activ of their own
    shortest = min(plan.mn1_finger, plan.mn2_finger)
    for slot, device in enumerate(slots):
        if device is None and nets[slot] and nets[slot] == nets[slot + 1]:
            canvas.rect(tpl.METAL1, x[slot] - cont, at["nmos_bottom"], x[slot + 1] + cont, at["nmos_bottom"] + shortest)

    # MN2 gates to Y, one contact per lone gate or per two gates around a VSS column
    contacts = []
    for start, count in runs(slots, "MN2"):
        if count == 2:
            left, _ = _gate(plan, x, start)
            _, right = _gate(plan, x, start + 1)
            middle = x[start + 1]
        else:
            left, right = _gate(plan, x, start)
            middle = (left + right) / 2
            left, right = middle - cont - rules.CNT_D, middle + cont + rules.CNT_D
        contacts.append(middle)
        canvas.rect(tpl.GATPOLY, left, at["pad_bottom"], right, at["pad_top"])
        canvas.rect(tpl.CONT, middle - cont, at["bus_bottom"], middle + cont, at["bus_bottom"] + rules.CNT_A)
    mn2_gate_end = at["nmos_bottom"] + plan.mn2_finger + rules.GAT_C
    for slot, device in enumerate(slots):
        if device == "MN2" and mn2_gate_end < at["pad_bottom"]:
            left, right = _gate(plan, x, slot)
            canvas.rect(tpl.GATPOLY, left, mn2_gate_end, right, at["pad_bottom"])

    # Y bus and columns
    y_columns = [column for column, net in enumerate(nets) if net == "Y"]
    half_column = Y_COLUMN_WIDTH / 2
    left = min([middle - cont - rules.M1_C1 for middle in contacts] + [x[y_columns[0]] - half_column])
    right = max([middle + cont + rules.M1_C1 for middle in contacts] + [x[y_columns[-1]] + half_column])
    label = (x[y_columns[0]], _snap((at["bus_bottom"] + at["bus_top"]) / 2))
    canvas.pin("Y", _snap(left), at["bus_bottom"], _snap(right), at["bus_top"], label=label)
    for column in y_columns:
        canvas.pin("Y", x[column] - half_column, at["nmos_bottom"], x[column] + half_column, at["pmos_top"])

    # A gates, joined by one poly bar between the rows
    a_slots = [slot for slot, device in enumerate(slots) if device == "MN1"]
    bar_left, _ = _gate(plan, x, a_slots[0])
    _, bar_right = _gate(plan, x, a_slots[-1])
    canvas.rect(tpl.GATPOLY, bar_left, at["bar_bottom"], bar_right, at["bar_top"])
    nmos_gate_end = at["nmos_bottom"] + plan.mn1_finger + rules.GAT_C
    pmos_gate_end = at["pmos_bottom"] - rules.GAT_C
    for slot in a_slots:
        left, right = _gate(plan, x, slot)
        if nmos_gate_end < at["bar_bottom"]:
            canvas.rect(tpl.GATPOLY, left, nmos_gate_end, right, at["bar_bottom"])
        if pmos_gate_end > at["bar_top"]:
            canvas.rect(tpl.GATPOLY, left, at["bar_top"], right, pmos_gate_end)

    # A contacts and pins, in the gaps between the pMOS devices
    # The strip is over 0.3 um wide and runs beside the VDD columns for over 1 um, so it keeps the wide-line space.
    half_strip = _snap_down(plan.pitch - cont - rules.M1_E)
    centre = layout_frame.shared[(len(layout_frame.shared) - 1) // 2]
    for gap in layout_frame.shared:
        canvas.rect(tpl.CONT, x[gap] - cont, at["bar_cont"], x[gap] + cont, at["bar_cont"] + rules.CNT_A)
        label = (x[gap], _snap((at["a_bottom"] + at["pmos_top"]) / 2)) if gap == centre else None
        canvas.pin("A", x[gap] - half_strip, at["a_bottom"], x[gap] + half_strip, at["pmos_top"], label=label)
