"""ngspice decks for one arc and input slew, and for leakage."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import waveform
from .settings import SettingsError

SUPPLIES = ("VDD", "VSS")
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12"
POINTS = 400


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


def tran_line(stimulus, points=POINTS):
    span = stimulus.stop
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
            tran_line(stimulus),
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
