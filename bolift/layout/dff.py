"""Layout of the receiver flip-flop bo_dff_nclk."""

import math
from dataclasses import dataclass

from .. import template as tpl
from . import rules
from .draw import METAL2, Canvas, LayoutError, row

NAME = "bo_dff_nclk"
SITES = 26


@dataclass(frozen=True)
class Transistor:
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float


# The schematic's devices (um)
DEVICES = {
    "MPDI": Transistor("pmos", "DB", "D", "VDD", 0.3, 0.13),
    "MNDI": Transistor("nmos", "DB", "D", "VSS", 0.2, 0.13),
    "MCSBF0": Transistor("nmos", "SB", "CLK", "SBF1", 0.3, 0.13),
    "MCSBF1": Transistor("nmos", "SBF1", "CLK", "SBG", 0.3, 0.13),
    "MESB1": Transistor("nmos", "SBG", "D", "SBE", 0.5, 0.13),
    "MESB2": Transistor("nmos", "SBE", "RB", "VSS", 0.5, 0.13),
    "MHSB": Transistor("nmos", "SBG", "SBN", "VSS", 0.15, 0.13),
    "MRSB": Transistor("pmos", "SB", "D", "VDD", 0.15, 0.3),
    "MKSB": Transistor("pmos", "SB", "SBN", "VDD", 0.15, 0.5),
    "MPISB": Transistor("pmos", "SBN", "SB", "VDD", 0.4, 0.13),
    "MNISB": Transistor("nmos", "SBN", "SB", "VSS", 0.15, 0.13),
    "MCRBF0": Transistor("nmos", "RB", "CLK", "RBF1", 0.3, 0.13),
    "MCRBF1": Transistor("nmos", "RBF1", "CLK", "RBG", 0.3, 0.13),
    "MERB1": Transistor("nmos", "RBG", "DB", "RBE", 0.5, 0.13),
    "MERB2": Transistor("nmos", "RBE", "SB", "VSS", 0.5, 0.13),
    "MHRB": Transistor("nmos", "RBG", "RBN", "VSS", 0.15, 0.13),
    "MRRB": Transistor("pmos", "RB", "DB", "VDD", 0.15, 0.3),
    "MKRB": Transistor("pmos", "RB", "RBN", "VDD", 0.15, 0.5),
    "MPIRB": Transistor("pmos", "RBN", "RB", "VDD", 0.4, 0.13),
    "MNIRB": Transistor("nmos", "RBN", "RB", "VSS", 0.15, 0.13),
    "MSET": Transistor("nmos", "QN", "SBN", "VSS", 0.5, 0.13),
    "MRST": Transistor("pmos", "QN", "RB", "VDD", 0.5, 0.13),
    "MPIQK": Transistor("pmos", "QK", "QN", "VDD", 0.15, 0.13),
    "MNIQK": Transistor("nmos", "QK", "QN", "VSS", 0.15, 0.13),
    "MPIQF": Transistor("pmos", "QN", "QK", "VDD", 0.15, 0.5),
    "MNIQF": Transistor("nmos", "QN", "QK", "VSS", 0.15, 0.5),
    "MPOUT": Transistor("pmos", "Q", "QN", "VDD", 0.6, 0.13),
    "MNOUT": Transistor("nmos", "Q", "QN", "VSS", 0.4, 0.13),
}


@dataclass(frozen=True)
class Chain:
    """Devices on one Activ strip, as nets and devices in turn.

    nMOS chains follow each other at the least Activ space. A pMOS chain is placed so that
    the gate of its first named device lines up with the gate of the second.
    """

    name: str
    items: tuple
    align: tuple = ()


# Reset side, the two clocked stacks, set side and output latch, from left to right. No pMOS
# stands over the clocked stacks, and the CLK and D pins use that room above the channel.
CHAINS = (
    Chain("n_reset", ("RBN", "MNIRB", "VSS", "MHRB", "RBG", "MERB1", "RBE", "MERB2", "VSS")),
    Chain("p_reset", ("RBN", "MPIRB", "VDD", "MKRB", "RB", "MRRB", "VDD"), align=("MPIRB", "MNIRB")),
    Chain("n_clock_reset", ("RBG", "MCRBF1", "RBF1", "MCRBF0", "RB")),
    Chain("n_clock_set", ("SB", "MCSBF0", "SBF1", "MCSBF1", "SBG")),
    Chain("n_set", ("DB", "MNDI", "VSS", "MESB2", "SBE", "MESB1", "SBG", "MHSB", "VSS", "MNISB", "SBN")),
    Chain("p_set", ("DB", "MPDI", "VDD", "MRSB", "SB", "MKSB", "VDD", "MPISB", "SBN"), align=("MPDI", "MNDI")),
    Chain("n_output", ("QK", "MNIQK", "VSS", "MSET", "QN", "MNIQF", "VSS", "MNOUT", "Q")),
    Chain("p_output", ("QK", "MPIQK", "VDD", "MRST", "QN", "MPIQF", "VDD", "MPOUT", "Q"), align=("MPIQK", "MNIQK")),
)
FIRST_COLUMN = 0.30

# nMOS channels start at 0.48 um (pSD.j from the tie implant) and pMOS channels end at
# 3.30 um (pSD.i inside the template's pSD).
NMOS_FLOOR = 0.48
PMOS_CEILING = 3.30
HALF_COLUMN = rules.CNT_A / 2 + rules.CNT_C

# The PCells' Metal1 on a dogbone column reaches 0.13 um either side of the channel centre.
DOGBONE_STRAP = 0.13

# Metal1 tracks in the channel between the rows (y of the centre). They are 0.365 um apart,
# so that a Via1 pad on one track still clears the next.
TRACKS = (1.24, 1.605, 1.97, 2.335)
WIRE = 0.16
M1_AREA = 0.09

# Pins above the channel
PIN_BOTTOM = 2.62
PIN_TOP = 3.30
PIN_HALF_WIDTH = 0.15


def _snap(value):
    return round(round(value / tpl.GRID) * tpl.GRID, 6)


def _snap_up(value):
    return round(math.ceil(value / tpl.GRID - 1e-6) * tpl.GRID, 6)


def _pin_track(x):
    """The routing track nearest x."""
    return _snap(tpl.PIN_OFFSET + round((x - tpl.PIN_OFFSET) / tpl.PIN_PITCH) * tpl.PIN_PITCH)


def dogbone(device):
    """The kit's PCells draw a device narrower than a contact column with its channel between full columns."""
    return device.width < 2 * HALF_COLUMN - 1e-9


def pitch(device):
    """Distance between the two contact columns of a single-finger device."""
    side = HALF_COLUMN + rules.GAT_D if dogbone(device) else rules.CNT_A / 2 + rules.CNT_F
    return round(2 * side + device.length, 6)


@dataclass(frozen=True)
class Placed:
    name: str
    device: Transistor
    chain: str
    left: float  # x of the left column
    right: float  # x of the right column
    centre: float  # y of the channel centre

    @property
    def gate(self):
        middle = (self.left + self.right) / 2
        return round(middle - self.device.length / 2, 6), round(middle + self.device.length / 2, 6)

    @property
    def channel(self):
        return round(self.centre - self.device.width / 2, 6), round(self.centre + self.device.width / 2, 6)


@dataclass
class Placement:
    devices: dict  # name -> Placed
    columns: dict  # chain -> [(net, x)]
    centres: dict  # chain -> y

    def column(self, chain, net, occurrence=0):
        found = [x for name, x in self.columns[chain] if name == net]
        if len(found) <= occurrence:
            raise LayoutError(f"{NAME}: chain {chain} has no column {net} number {occurrence}")
        return found[occurrence]


def _check_chain(chain, devices, placed):
    nets, names = chain.items[0::2], chain.items[1::2]
    if len(chain.items) % 2 == 0 or not names:
        raise LayoutError(f"{NAME}: chain {chain.name} must alternate nets and devices, starting and ending with a net")
    for name in names:
        if name not in devices:
            raise LayoutError(f"{NAME}: chain {chain.name} names device {name}, which the schematic lacks")
        if name in placed or names.count(name) > 1:
            raise LayoutError(f"{NAME}: device {name} is placed twice")
    kinds = {devices[name].kind for name in names}
    if len(kinds) > 1:
        raise LayoutError(f"{NAME}: chain {chain.name} mixes nmos and pmos")

    for index, name in enumerate(names):
        device = devices[name]
        if {nets[index], nets[index + 1]} != {device.drain, device.source}:
            raise LayoutError(f"{NAME}: {name} joins {device.drain} and {device.source}, "
                              f"but chain {chain.name} puts it between {nets[index]} and {nets[index + 1]}")

    # A gate beside a taller shared column breaks Gat.d, unless the PCell drew it as a dogbone.
    for one, two in zip(names, names[1:]):
        first, second = devices[one], devices[two]
        if not dogbone(first) and not dogbone(second) and first.width != second.width:
            raise LayoutError(f"{NAME}: {one} ({first.width:g} um) and {two} ({second.width:g} um) "
                              "may not share a column")
    return nets, names, kinds.pop()


def chain_centre(kind, widths):
    """y of the channel centre: nMOS chains as low and pMOS chains as high as the row allows."""
    if kind == "nmos":
        lowest = tpl.TIE_ACTIV_HALF_HEIGHT + rules.ACT_B + HALF_COLUMN
        return _snap_up(max([NMOS_FLOOR + width / 2 for width in widths] + [lowest]))
    return _snap(min(PMOS_CEILING - width / 2 for width in widths))


def place(chains=CHAINS, devices=DEVICES):
    placed, columns, centres = {}, {}, {}
    last = None
    for chain in chains:
        nets, names, kind = _check_chain(chain, devices, placed)
        centre = chain_centre(kind, [devices[name].width for name in names])
        centres[chain.name] = centre

        offsets = [0.0]
        for name in names:
            offsets.append(round(offsets[-1] + pitch(devices[name]), 6))
        if chain.align:
            own, other = chain.align
            if other not in placed or own not in names:
                raise LayoutError(f"{NAME}: chain {chain.name} cannot line {own} up with {other}")
            middle = (placed[other].left + placed[other].right) / 2
            index = names.index(own)
            start = round(middle - offsets[index] - pitch(devices[own]) / 2, 6)
        else:
            start = FIRST_COLUMN if last is None else round(last + 2 * HALF_COLUMN + rules.ACT_B, 6)
            last = round(start + offsets[-1], 6)

        columns[chain.name] = [(net, round(start + offset, 6)) for net, offset in zip(nets, offsets)]
        for index, name in enumerate(names):
            placed[name] = Placed(name, devices[name], chain.name, columns[chain.name][index][1],
                                  columns[chain.name][index + 1][1], centre)

    missing = sorted(set(devices) - set(placed))
    if missing:
        raise LayoutError(f"{NAME}: devices {', '.join(missing)} are not placed")
    return Placement(placed, columns, centres)


def check_width(placement, sites):
    """Activ keeps half the Activ space from both cell edges, so that any neighbour may abut."""
    width = round(sites * tpl.SITE_WIDTH, 6)
    xs = [x for columns in placement.columns.values() for _, x in columns]
    left, right = round(min(xs) - HALF_COLUMN, 6), round(max(xs) + HALF_COLUMN, 6)
    margin = rules.ACT_B / 2
    if left < margin - 1e-9 or right > width - margin + 1e-9:
        raise LayoutError(f"{NAME}: Activ from {left:g} to {right:g} um does not fit {sites} sites "
                          f"({width:g} um) with {margin:g} um at each edge")


class Wiring:
    """Drawing steps in terms of the placement: columns, gates and tracks."""

    def __init__(self, canvas, placement):
        self.canvas = canvas
        self.placement = placement

    def column(self, chain, net, occurrence=0):
        return self.placement.column(chain, net, occurrence)

    def gate(self, name):
        return self.placement.devices[name].gate

    def column_span(self, chain, x):
        """Bottom and top of the PCells' Metal1 on the column at x."""
        half = 0.0
        for device in self.placement.devices.values():
            if device.chain == chain and x in (device.left, device.right):
                half = max(half, DOGBONE_STRAP if dogbone(device.device) else device.device.width / 2)
        centre = self.placement.centres[chain]
        return round(centre - half, 6), round(centre + half, 6)

    def track(self, index, left, right):
        y = TRACKS[index]
        self.canvas.rect(tpl.METAL1, _snap(left), round(y - WIRE / 2, 6), _snap(right), round(y + WIRE / 2, 6))

    def vertical(self, x, bottom, top):
        self.canvas.rect(tpl.METAL1, round(x - WIRE / 2, 6), bottom, round(x + WIRE / 2, 6), top)

    def poly(self, left, bottom, right, top):
        self.canvas.rect(tpl.GATPOLY, left, min(bottom, top), right, max(bottom, top))

    def to_rail(self, chain, net):
        for name, x in self.placement.columns[chain]:
            if name == net:
                bottom, top = self.column_span(chain, x)
                if net == "VSS":
                    self.vertical(x, 0, bottom)
                else:
                    self.vertical(x, top, tpl.ROW_HEIGHT)

    def fill_column(self, chain, net, occurrence=0):
        """Lengthen the Metal1 of a column that nothing else widens to the kit's least Metal1 area."""
        x = self.column(chain, net, occurrence)
        bottom, top = self.column_span(chain, x)
        length = _snap_up(M1_AREA / WIRE)
        if top - bottom >= length:
            return
        if self.placement.centres[chain] < TRACKS[0]:
            low, high = tpl.RAIL_WIDTH / 2 + rules.M1_B, TRACKS[0] - WIRE / 2 - rules.M1_B
        else:
            low, high = TRACKS[-1] + WIRE / 2 + rules.M1_B, tpl.ROW_HEIGHT - tpl.RAIL_WIDTH / 2 - rules.M1_B
        if high - low < length - 1e-9:
            raise LayoutError(f"{NAME}: no room to lengthen column {net} of {chain}")
        start = _snap_up(min(max((bottom + top) / 2 - length / 2, low), high - length))
        self.vertical(x, start, round(start + length, 6))

    def to_track(self, chain, net, index, occurrence=0):
        """An nMOS column straight up to a track, or a pMOS column straight down to one."""
        x = self.column(chain, net, occurrence)
        bottom, top = self.column_span(chain, x)
        y = TRACKS[index]
        if y > top:
            self.vertical(x, top, round(y + WIRE / 2, 6))
        else:
            self.vertical(x, round(y - WIRE / 2, 6), bottom)
        return x

    def metal2(self, xs, ys):
        """Metal2 over Via1 pads at the given x and y extremes."""
        half = rules.V1_A / 2 + rules.MN_C1
        self.canvas.rect(METAL2, round(min(xs) - rules.MN_A / 2, 6), round(min(ys) - half, 6),
                         round(max(xs) + rules.MN_A / 2, 6), round(max(ys) + half, 6))

    def jumper(self, x, indices):
        """Metal2 between tracks."""
        ys = [TRACKS[index] for index in indices]
        for y in ys:
            self.canvas.via1(x, y)
        self.metal2([x], ys)

    def column_jumper(self, chain, net, indices=(), other=None):
        """Metal2 from a column to tracks and, given (chain, net), to the column of the other row."""
        x = self.column(chain, net)
        self.fill_column(chain, net)
        xs, ys = [x], [self.placement.centres[chain]]
        self.canvas.via1(x, ys[0], metal1_along_x=False)
        if other:
            other_x = self.column(*other)
            if abs(other_x - x) > rules.MN_A / 2:
                raise LayoutError(f"{NAME}: columns {net} of {chain} and {other[1]} of {other[0]} do not line up")
            self.fill_column(*other)
            xs.append(other_x)
            ys.append(self.placement.centres[other[0]])
            self.canvas.via1(other_x, ys[-1], metal1_along_x=False)
        for index in indices:
            self.canvas.via1(x, TRACKS[index])
            ys.append(TRACKS[index])
        self.metal2(xs, ys)
        return x

    def gate_end(self, name):
        device = self.placement.devices[name]
        bottom, top = device.channel
        if device.device.kind == "nmos":
            return round(top + rules.GAT_C, 6)
        return round(bottom - rules.GAT_C, 6)

    def gate_stub(self, name, y):
        left, right = self.gate(name)
        self.poly(left, self.gate_end(name), right, y)

    def gate_pad(self, names, index, x=None):
        """Gates (one, or an nMOS and a pMOS of one net) to a contact on a track; x of the contact."""
        y = TRACKS[index]

        # A long gate over a short one comes down at the short gate's width.
        gates = [self.gate(name) for name in names]
        narrow = min(gates, key=lambda gate: gate[1] - gate[0])
        gates = [narrow if narrow[0] >= gate[0] and narrow[1] <= gate[1] else gate for gate in gates]
        for name, gate in zip(names, gates):
            self.poly(gate[0], self.gate_end(name), gate[1], y)

        side = rules.CNT_A / 2 + rules.CNT_D
        middle = _snap((min(gate[0] for gate in gates) + max(gate[1] for gate in gates)) / 2 if x is None else x)
        left = min([gate[0] for gate in gates] + [middle - side])
        right = max([gate[1] for gate in gates] + [middle + side])
        self.poly(_snap(left), round(y - side, 6), _snap(right), round(y + side, 6))
        self.canvas.poly_contact(middle, y)
        return middle


def draw(name=NAME):
    if name != NAME:
        raise LayoutError(f"no flip-flop layout for '{name}'")
    placement = place()
    check_width(placement, SITES)
    canvas = Canvas(name, SITES)
    row(canvas)
    for device in placement.devices.values():
        height = max(device.device.width, 2 * HALF_COLUMN)
        canvas.transistor(device.device.kind, round(device.left - HALF_COLUMN, 6), _snap(device.centre - height / 2),
                          device.device.width, device.device.length, 1)
    _wiring(Wiring(canvas, placement))
    return canvas.finish()


def _wiring(wire):
    canvas = wire.canvas
    pad_half = rules.CNT_A / 2 + rules.M1_C1
    poly_half = rules.CNT_A / 2 + rules.CNT_D
    via_half = rules.V1_A / 2 + rules.V1_C1

    # rails
    for chain, net in (("n_reset", "VSS"), ("p_reset", "VDD"), ("n_set", "VSS"), ("p_set", "VDD"),
                       ("n_output", "VSS"), ("p_output", "VDD")):
        wire.to_rail(chain, net)

    # nodes inside a stack
    for chain, net in (("n_reset", "RBE"), ("n_clock_reset", "RBF1"), ("n_clock_set", "SBF1"), ("n_set", "SBE")):
        wire.fill_column(chain, net)

    # RBN
    rbn = wire.to_track("n_reset", "RBN", 1)
    wire.column_jumper("p_reset", "RBN", (1,))
    rbn_gate = wire.gate_pad(("MHRB", "MKRB"), 1, x=sum(wire.gate("MHRB")) / 2)
    wire.track(1, rbn - via_half, rbn_gate + pad_half)

    # RBG
    rbg = wire.to_track("n_reset", "RBG", 0)
    rbg_clock = wire.to_track("n_clock_reset", "RBG", 0)
    wire.track(0, rbg - WIRE / 2, rbg_clock + WIRE / 2)

    # DB to MERB1, and MRRB joined to it above SB's contact on MERB2, which stands under MRRB
    merb1, mrrb = wire.gate("MERB1"), wire.gate("MRRB")
    db_gate = wire.gate_pad(("MERB1",), 1)
    sb_merb2 = wire.gate_pad(("MERB2",), 2)
    jog_bottom = round(TRACKS[2] + poly_half + rules.GAT_B, 6)
    jog_top = round(jog_bottom + rules.GAT_A, 6)
    wire.poly(merb1[0], TRACKS[1], merb1[1], jog_top)
    wire.poly(merb1[0], jog_bottom, mrrb[1], jog_top)
    wire.gate_stub("MRRB", jog_bottom)
    db = wire.column_jumper("n_set", "DB", (1,), other=("p_set", "DB"))
    wire.track(1, db_gate - pad_half, db + via_half)

    # CLK: one GatPoly bar over both clocked stacks, and MCRBF0's gate up to the pin
    clock = ("MCRBF1", "MCRBF0", "MCSBF0", "MCSBF1")
    bar_bottom = max(wire.gate_end(name) for name in clock)
    bar_top = round(bar_bottom + rules.GAT_A, 6)
    for name in clock:
        wire.gate_stub(name, bar_top)
    wire.poly(wire.gate(clock[0])[0], bar_bottom, wire.gate(clock[-1])[1], bar_top)
    clk_left, clk_right = wire.gate("MCRBF0")
    clk_x = _snap((clk_left + clk_right) / 2)
    pin_y = round(PIN_BOTTOM + rules.CNT_A / 2, 6)
    label_y = _snap((PIN_BOTTOM + PIN_TOP) / 2)
    wire.poly(clk_left, bar_top, clk_right, pin_y)
    canvas.poly_contact(clk_x, pin_y)
    clk_track = _pin_track(clk_x)
    canvas.pin("CLK", min(clk_x - pad_half, clk_track - PIN_HALF_WIDTH), PIN_BOTTOM,
               max(clk_x + pad_half, clk_track + PIN_HALF_WIDTH), PIN_TOP, label=(clk_track, label_y))

    # D: MNDI, MPDI, MRSB and MESB1 on one GatPoly bar above RB's contact on MESB2,
    # which stands under MRSB. The pin is two tracks right of CLK, clear of SB's jumper.
    d_track = _snap(clk_track + 2 * tpl.PIN_PITCH)
    bar_bottom = round(TRACKS[1] + poly_half + rules.GAT_B, 6)
    bar_top = round(bar_bottom + rules.GAT_A, 6)
    wire.gate_stub("MNDI", wire.gate_end("MPDI"))
    wire.gate_stub("MESB1", bar_top)
    wire.gate_stub("MRSB", bar_bottom)
    wire.poly(d_track - poly_half, bar_bottom, wire.gate("MESB1")[1], bar_top)
    wire.poly(d_track - poly_half, bar_bottom, d_track + poly_half, pin_y)
    canvas.poly_contact(d_track, pin_y)
    canvas.pin("D", d_track - PIN_HALF_WIDTH, PIN_BOTTOM, d_track + PIN_HALF_WIDTH, PIN_TOP, label=(d_track, label_y))

    # RB along track 3, down to MESB2 on Metal2 beside the contact
    rb_gate = wire.gate_pad(("MNIRB", "MPIRB"), 3)
    wire.to_track("p_reset", "RB", 3)
    wire.column_jumper("n_clock_reset", "RB", (3,))
    rb_mesb2 = wire.gate_pad(("MESB2",), 1)
    rb_drop = _snap(rb_mesb2 - (rules.V1_A + rules.CNT_A) / 2 - rules.M1_C1)
    wire.jumper(rb_drop, (1, 3))
    wire.track(1, rb_drop - via_half, rb_mesb2 + pad_half)
    reset_gate = wire.gate_pad(("MRST",), 3)
    wire.track(3, rb_gate - pad_half, reset_gate + pad_half)

    # SB along track 2
    wire.column_jumper("n_clock_set", "SB", (2,))
    wire.column_jumper("p_set", "SB", (2,))
    sb_gate = wire.gate_pad(("MNISB", "MPISB"), 2)
    wire.track(2, sb_merb2 - pad_half, sb_gate + pad_half)

    # SBG
    sbg_clock = wire.to_track("n_clock_set", "SBG", 0)
    sbg = wire.to_track("n_set", "SBG", 0)
    wire.track(0, sbg_clock - WIRE / 2, sbg + WIRE / 2)

    # SBN to MSET
    wire.to_track("n_set", "SBN", 1)
    wire.column_jumper("p_set", "SBN", (1,))
    sbn_gate = wire.gate_pad(("MHSB", "MKSB"), 1, x=sum(wire.gate("MHSB")) / 2)
    set_gate = wire.gate_pad(("MSET",), 1)
    wire.track(1, sbn_gate - pad_half, set_gate + pad_half)

    # QK
    qk = wire.to_track("n_output", "QK", 0)
    wire.column_jumper("p_output", "QK", (0,))
    qk_gate = wire.gate_pad(("MNIQF", "MPIQF"), 0)
    wire.track(0, qk - WIRE / 2, qk_gate + pad_half)

    # QN, with the output gate's contact moved off the Q column
    q = wire.column("n_output", "Q")
    wire.column_jumper("n_output", "QN", (2,), other=("p_output", "QN"))
    qn_left = wire.gate_pad(("MNIQK", "MPIQK"), 2)
    qn_right = wire.gate_pad(("MNOUT", "MPOUT"), 2, x=q - WIRE / 2 - rules.M1_B - pad_half)
    wire.track(2, qn_left - pad_half, qn_right + pad_half)

    # Q, widened in the channel over the routing track to its right
    q_bottom = wire.column_span("n_output", q)[1]
    q_top = wire.column_span("p_output", wire.column("p_output", "Q"))[0]
    q_track = _pin_track(q + PIN_HALF_WIDTH)
    canvas.pin("Q", q - WIRE / 2, q_bottom, q + WIRE / 2, q_top)
    canvas.pin("Q", q - WIRE / 2, TRACKS[0] - WIRE / 2, q_track + PIN_HALF_WIDTH, TRACKS[-1] + WIRE / 2,
               label=(q_track, TRACKS[1]))
