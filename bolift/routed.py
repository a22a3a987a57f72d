"""Checks of the routed block: every receiver's clock on its own driver, and every bolift cell as the netlist has it."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from bolift import block, cells, verilog

OPENROAD = "openroad"
DUMP_TIMEOUT_S = 300

# Runs inside openroad -python, which reads the database; the checks run outside it.
DUMP = """
import json, os, odb
database = odb.dbDatabase.create()
odb.read_db(database, os.environ["BOLIFT_ODB"])
chip = database.getChip()
if chip is None or chip.getBlock() is None:
    raise SystemExit("the database holds no block")
block = chip.getBlock()
instances = {inst.getName(): inst.getMaster().getName() for inst in block.getInsts()}
nets = {}
for net in block.getNets():
    if net.getSigType() in ("POWER", "GROUND"):
        continue
    drivers, loads = [], []
    for term in net.getITerms():
        pin = [term.getInst().getName(), term.getMTerm().getName()]
        (drivers if term.isOutputSignal() else loads).append(pin)
    for port in net.getBTerms():
        (drivers if port.getIoType() == "INPUT" else loads).append(["", port.getName()])
    nets[net.getName()] = {"drivers": drivers, "loads": loads}
with open(os.environ["BOLIFT_JSON"], "w") as stream:
    json.dump({"design": block.getName(), "instances": instances, "nets": nets}, stream)
"""

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")


class RoutedError(Exception):
    pass


@dataclass
class Netlist:
    """Instances by master, and the drivers and loads of every net, with ("", port) for a port."""
    instances: dict
    nets: dict

    def __post_init__(self):
        self.pins = {pin: name for name, net in self.nets.items() for kind in ("drivers", "loads") for pin in net[kind]}

    def driver(self, net):
        found = self.nets.get(net, {}).get("drivers", [])
        return found[0] if len(found) == 1 else None

    def net_of(self, instance, pin):
        return self.pins.get((instance, pin))


def read_verilog(path):
    """The instances and nets of a flat structural netlist that names every connection."""
    path = Path(path)
    if not path.is_file():
        raise RoutedError(f"{path}: no such netlist")
    instances, nets = {}, {}
    ports = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("//") or stripped.startswith("wire ") or stripped == "endmodule":
            continue
        if stripped.startswith("module "):
            continue
        direction = stripped.split()[0]
        if direction in ("input", "output"):
            for port in stripped[len(direction):].rstrip(";").split(","):
                ports[port.strip()] = direction
            continue
        match = INSTANCE.match(line)
        if not match:
            raise RoutedError(f"{path}:{number}: cannot read {stripped!r}")
        master, name, body = match.groups()
        pins = CONNECTION.findall(body)
        if not pins or CONNECTION.sub("", body).replace(",", "").strip():
            raise RoutedError(f"{path}:{number}: {name} does not name every connection")
        instances[name] = (master, dict(pins))
    for port, direction in ports.items():
        nets.setdefault(port, {"drivers": [], "loads": []})
        nets[port]["drivers" if direction == "input" else "loads"].append(("", port))
    for name, (master, pins) in instances.items():
        for pin, net in pins.items():
            nets.setdefault(net, {"drivers": [], "loads": []})
            nets[net]["drivers" if _is_output(master, pin) else "loads"].append((name, pin))
    return Netlist({name: master for name, (master, _) in instances.items()}, nets)


def _is_output(master, pin):
    if master in cells.built_cells():
        return pin in verilog.model_of(master).outputs
    if master in block.KIT_LOGIC:
        return pin == block.KIT_LOGIC[master][0]
    raise RoutedError(f"no pin directions for cell {master}")


def dump(odb_path, work):
    """The instances and nets of a routed database, through openroad -python."""
    odb_path = Path(odb_path)
    if not odb_path.is_file():
        raise RoutedError(f"{odb_path}: no routed database")
    script = Path(work) / "dump.py"
    result = Path(work) / "dump.json"
    script.write_text(DUMP)
    environment = dict(os.environ, BOLIFT_ODB=str(odb_path.resolve()), BOLIFT_JSON=str(result))
    try:
        run = subprocess.run([OPENROAD, "-python", "-no_splash", "-exit", str(script)], env=environment,
                             capture_output=True, text=True, timeout=DUMP_TIMEOUT_S)
    except FileNotFoundError:
        raise RoutedError(f"{OPENROAD} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RoutedError(f"{odb_path}: openroad did not read it within {DUMP_TIMEOUT_S} s") from None
    if run.returncode != 0 or not result.is_file():
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise RoutedError(f"{odb_path}: openroad could not read it (exit {run.returncode}):\n{tail}")
    try:
        data = json.loads(result.read_text())
        nets = {name: {kind: [tuple(pin) for pin in net[kind]] for kind in ("drivers", "loads")}
                for name, net in data["nets"].items()}
        return Netlist(dict(data["instances"]), nets)
    except (ValueError, KeyError, TypeError) as error:
        raise RoutedError(f"{odb_path}: unreadable dump: {error}") from None


def read_routed(odb_path):
    with tempfile.TemporaryDirectory(prefix="bolift-routed-") as work:
        return dump(odb_path, work)


def _bolift(master):
    return master in cells.built_cells()


def _pin_text(pin):
    instance, name = pin
    return f"{instance}/{name}" if instance else f"port {name}"


def clock_problems(netlist, routed):
    """Every receiver's clock pin on the net of the bolift driver that the netlist names, and nothing else on it."""
    problems = []
    receivers = {name: master for name, master in netlist.instances.items()
                 if _bolift(master) and verilog.model_of(master).clock}
    if not receivers:
        raise RoutedError("the netlist has no bolift receiver")
    clock_nets = set()
    for name, master in sorted(receivers.items()):
        pin = verilog.model_of(master).clock
        net = netlist.net_of(name, pin)
        driver = netlist.driver(net) if net else None
        if driver is None or not driver[0] or not _bolift(netlist.instances[driver[0]]):
            raise RoutedError(f"the netlist drives {name}/{pin} from no single bolift driver")
        clock_nets.add(net)
        if name not in routed.instances:
            problems.append(f"{name}: not in the routed database")
            continue
        routed_net = routed.net_of(name, pin)
        if routed_net is None:
            problems.append(f"{name}/{pin}: on no net")
            continue
        drivers = routed.nets[routed_net]["drivers"]
        if drivers != [driver]:
            found = ", ".join(_pin_text(pin) for pin in drivers) or "nothing"
            problems.append(f"{name}/{pin}: driven by {found}, not {_pin_text(driver)}")

    # the whole net as the netlist has it: no buffer, no moved or added pin
    for net in sorted(clock_nets):
        driver = netlist.driver(net)
        master = netlist.instances[driver[0]]
        if routed.instances.get(driver[0]) != master:
            problems.append(f"{driver[0]}: a {routed.instances.get(driver[0], 'missing cell')}, not the {master} "
                            f"that drives {net}")
            continue
        routed_net = routed.net_of(*driver)
        if routed_net is None:
            problems.append(f"{_pin_text(driver)}: drives no net")
            continue
        expected = sorted(netlist.nets[net]["loads"])
        found = sorted(routed.nets[routed_net]["loads"])
        for pin in sorted(set(found) - set(expected)):
            owner = routed.instances.get(pin[0], "port")
            problems.append(f"{_pin_text(driver)}: also drives {_pin_text(pin)} ({owner}) on {routed_net}")
        for pin in sorted(set(expected) - set(found)):
            problems.append(f"{_pin_text(driver)}: no longer drives {_pin_text(pin)}")
    return problems


def cell_problems(netlist, routed):
    """Every bolift instance of the netlist in the database with its own cell, and no other."""
    problems = []
    expected = {name: master for name, master in netlist.instances.items() if _bolift(master)}
    if not expected:
        raise RoutedError("the netlist has no bolift cell")
    for name, master in sorted(expected.items()):
        found = routed.instances.get(name)
        if found is None:
            problems.append(f"{name}: {master} is missing")
        elif found != master:
            problems.append(f"{name}: {master} became {found}")
    for name, master in sorted(routed.instances.items()):
        if _bolift(master) and name not in expected:
            problems.append(f"{name}: {master} was inserted")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bolift.routed", description=__doc__)
    parser.add_argument("odb", help="routed database")
    parser.add_argument("netlist", help="the block's Verilog netlist")
    args = parser.parse_args(argv)
    try:
        netlist = read_verilog(args.netlist)
        routed = read_routed(args.odb)
        problems = clock_problems(netlist, routed) + cell_problems(netlist, routed)
    except RoutedError as error:
        print(f"bolift.routed: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"bolift.routed: {problem}", file=sys.stderr)
    if problems:
        return 1
    bolift = [master for master in routed.instances.values() if _bolift(master)]
    receivers = [master for master in bolift if verilog.model_of(master).clock]
    print(f"{args.odb}: {len(bolift)} bolift cells as in {args.netlist}, {len(receivers)} receivers "
          f"each on the driver that the netlist names")
    return 0


if __name__ == "__main__":
    sys.exit(main())
