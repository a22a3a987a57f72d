"""Receiver candidates of the pipeline study, as device tables."""

PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"
PORTS = ("D", "CLK", "Q", "VDD", "VSS")

# Set, reset and output side shared by every candidate
OUTPUT = (
    ("MSET", NMOS, "QN", "SBN", "VSS", 0.5, 0.13),
    ("MRST", PMOS, "QN", "RB", "VDD", 0.5, 0.13),
    ("MPIQK", PMOS, "QK", "QN", "VDD", 0.15, 0.13),
    ("MNIQK", NMOS, "QK", "QN", "VSS", 0.15, 0.13),
    ("MPIQF", PMOS, "QN", "QK", "VDD", 0.15, 0.5),
    ("MNIQF", NMOS, "QN", "QK", "VSS", 0.15, 0.5),
    ("MPOUT", PMOS, "Q", "QN", "VDD", 0.6, 0.13),
    ("MNOUT", NMOS, "Q", "QN", "VSS", 0.4, 0.13),
)
DATA = (
    ("MPDI", PMOS, "DB", "D", "VDD", 0.3, 0.13),
    ("MNDI", NMOS, "DB", "D", "VSS", 0.2, 0.13),
)
SIDES = (("SB", "RB", "D", "DB"), ("RB", "SB", "DB", "D"))


def stacked(restore_length):
    """The first receiver: a four-high evaluate path locked by the other node, restore PMOS on the data."""
    devices = list(DATA)
    for node, other, data, _ in SIDES:
        devices += [
            (f"MC{node}F0", NMOS, node, "CLK", f"{node}F1", 0.3, 0.13),
            (f"MC{node}F1", NMOS, f"{node}F1", "CLK", f"{node}G", 0.3, 0.13),
            (f"ME{node}1", NMOS, f"{node}G", data, f"{node}E", 0.5, 0.13),
            (f"ME{node}2", NMOS, f"{node}E", other, "VSS", 0.5, 0.13),
            (f"MH{node}", NMOS, f"{node}G", f"{node}N", "VSS", 0.15, 0.13),
            (f"MR{node}", PMOS, node, data, "VDD", 0.15, restore_length),
            (f"MK{node}", PMOS, node, f"{node}N", "VDD", 0.15, 0.5),
            (f"MPI{node}", PMOS, f"{node}N", node, "VDD", 0.4, 0.13),
            (f"MNI{node}", NMOS, f"{node}N", node, "VSS", 0.15, 0.13),
        ]
    return tuple(devices + list(OUTPUT))


def armed(reservoir_length=1.5):
    """Three-high evaluate path whose arm is a NOR of the inverted data and the other sense output.

    The restore is a short data-gated PMOS under a long PMOS whose gate sits on VSS, so the
    long device limits the high-phase contest and its channel charge speeds a low-phase restore.
    """
    devices = list(DATA)
    for node, other, data, inverted in SIDES:
        arm = "A" + node[0]
        devices += [
            (f"MC{node}F0", NMOS, node, "CLK", f"{node}F1", 0.3, 0.13),
            (f"MC{node}F1", NMOS, f"{node}F1", "CLK", f"{node}G", 0.3, 0.13),
            (f"ME{node}", NMOS, f"{node}G", arm, "VSS", 0.5, 0.13),
            (f"MH{node}", NMOS, f"{node}G", f"{node}N", "VSS", 0.15, 0.13),
            (f"MR{node}", PMOS, node, data, f"{node}R", 0.15, 0.13),
            (f"ML{node}", PMOS, f"{node}R", "VSS", "VDD", 0.15, reservoir_length),
            (f"MK{node}", PMOS, node, f"{node}N", "VDD", 0.15, 0.5),
            (f"MPI{node}", PMOS, f"{node}N", node, "VDD", 0.15, 0.13),
            (f"MNI{node}", NMOS, f"{node}N", node, "VSS", 0.25, 0.13),
            (f"MPA{node[0]}1", PMOS, f"{arm}X", inverted, "VDD", 0.2, 0.13),
            (f"MPA{node[0]}2", PMOS, arm, f"{other}N", f"{arm}X", 0.2, 0.13),
            (f"MNA{node[0]}1", NMOS, arm, inverted, "VSS", 0.15, 0.13),
            (f"MNA{node[0]}2", NMOS, arm, f"{other}N", "VSS", 0.15, 0.13),
        ]
    return tuple(devices + list(OUTPUT))


CANDIDATES = {
    "stacked": ("first receiver, restore 0.15/0.3 um", stacked(0.3)),
    "weak": ("first receiver, restore 0.15/1.5 um", stacked(1.5)),
    "armed": ("NOR-armed three-high path, restore 0.15/0.13 under 0.15/1.5 um on VSS", armed(1.5)),
}
CHOSEN = "armed"


def netlist(devices, name="bo_dff_nclk"):
    """A subcircuit in the form of the schematic export, with the ports of the cell."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, kind, drain, gate, source, width, length in devices:
        if kind not in (PMOS, NMOS):
            raise ValueError(f"{device}: unknown device kind {kind}")
        if width <= 0 or length <= 0:
            raise ValueError(f"{device}: W and L must be positive, got {width} and {length}")
        body = "VDD" if kind == PMOS else "VSS"
        lines.append(f"X{device} {drain} {gate} {source} {body} {kind} w={width:g}u l={length:g}u ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def clocked_gates(devices):
    """Devices whose gate is CLK, with their kind."""
    return {device: kind for device, kind, _, gate, _, _, _ in devices if gate == "CLK"}
