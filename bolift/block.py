"""Verilog, SDC and flow configuration of a routed block, from its description of rows and drivers."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bolift import cells, verilog
from bolift.characterise.settings import SettingsError, read_corners
from bolift.lef import write_atomic

GENERATOR = "bolift/block.py"
PLATFORM = "ihp-sg13g2"
LIMITS = "signoff/bolift.limits.toml"
DOUBLE_HEIGHT_SITE = "bo_dh_site"
SINGLE_HEIGHT_UM = 3.78

# kit logic that may sit between stages: output pin, then inputs; the first input takes the
# stage before, the others the block's mode input
KIT_LOGIC = {
    "sg13g2_inv_1": ("Y", ("A",)),
    "sg13g2_buf_1": ("X", ("A",)),
    "sg13g2_xor2_1": ("X", ("A", "B")),
    "sg13g2_nand2_1": ("Y", ("A", "B")),
    "sg13g2_nor2_1": ("Y", ("A", "B")),
}
WIRE = "wire"
MODE_PORT = "mode"
WIRES_PER_LINE = 8

# port delays and drive as a share of the period, with the platform's synthesis driver and load
PORT_DELAY_SHARE = 0.2
PORT_DRIVER = ("sg13g2_buf_4", "X")
PORT_LOAD_PF = 0.006

NAME = re.compile(r"[a-z][a-z0-9_]*")


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    driver: str
    receiver: str
    flops: int
    logic: tuple
    region: str

    @property
    def driver_instance(self):
        return f"{self.name}_driver"

    @property
    def clock_net(self):
        return f"{self.name}_clk"

    def flop_instance(self, index):
        return f"{self.name}_ff{index}"

    def flop_instances(self):
        return [self.flop_instance(index) for index in range(self.flops)]

    @property
    def data_port(self):
        return f"d_{self.name}"

    @property
    def output_port(self):
        return f"q_{self.name}"


@dataclass(frozen=True)
class Block:
    design: str
    clock: str
    period_ns: float
    seed: int
    utilization: int
    rows: tuple
    source: str

    def cells(self):
        """The bolift cells that the block instantiates, in the library's order."""
        used = {row.driver for row in self.rows} | {row.receiver for row in self.rows}
        return [name for name in cells.built_cells() if name in used]

    def double_height(self):
        return any(cells.find(name).height_um > SINGLE_HEIGHT_UM for name in self.cells())


def _field(table, key, kind, where):
    if key not in table:
        raise BlockError(f"{where}: no '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise BlockError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")
    return value


def _name(value, where):
    if not NAME.fullmatch(value):
        raise BlockError(f"{where}: '{value}' is not a lower-case name")
    return value


def _model(name, where):
    try:
        cell = cells.find(name)
    except KeyError as error:
        raise BlockError(f"{where}: {error.args[0]}") from None
    if not cell.built:
        raise BlockError(f"{where}: {name} is not built yet")
    try:
        return verilog.model_of(name)
    except verilog.ModelError as error:
        raise BlockError(f"{where}: {error}") from None


def _row(table, index, source):
    where = f"{source}: row {index + 1}"
    known = {"name", "driver", "receiver", "flops", "logic", "region"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise BlockError(f"{where}: unknown key {', '.join(unknown)}")
    name = _name(_field(table, "name", str, where), where)
    where = f"{source}: row {name}"
    driver = _field(table, "driver", str, where)
    model = _model(driver, where)
    if model.clock or len(model.inputs) != 1 or len(model.outputs) != 1:
        raise BlockError(f"{where}: {driver} is no clock driver with one input and one output")
    receiver = table.get("receiver", "bo_dff_nclk")
    if not _model(receiver, where).clock:
        raise BlockError(f"{where}: {receiver} is no clocked receiver")
    flops = _field(table, "flops", int, where)
    if flops < 1:
        raise BlockError(f"{where}: a row needs at least one flip-flop, not {flops}")
    logic = table.get("logic", [WIRE])
    if not isinstance(logic, list) or not logic:
        raise BlockError(f"{where}: 'logic' must be a list of kit cells or '{WIRE}'")
    for item in logic:
        if item != WIRE and item not in KIT_LOGIC:
            raise BlockError(f"{where}: no stage logic '{item}' (known: {', '.join([WIRE, *KIT_LOGIC])})")
    region = _name(table.get("region", "spine"), where)
    return Row(name, driver, receiver, flops, tuple(logic), region)


def read(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BlockError(f"{path}: no such block description") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: {error}") from None
    source = str(path)
    known = {"design", "clock", "period_ns", "seed", "utilization", "row"}
    unknown = sorted(set(table) - known)
    if unknown:
        raise BlockError(f"{source}: unknown key {', '.join(unknown)}")
    design = _name(_field(table, "design", str, source), source)
    clock = _name(_field(table, "clock", str, source), source)
    period = _field(table, "period_ns", float, source)
    seed = _field(table, "seed", int, source)
    utilization = _field(table, "utilization", int, source)
    if period <= 0 or not 0 < utilization < 100:
        raise BlockError(f"{source}: period or utilization out of range")
    rows = table.get("row", [])
    if not isinstance(rows, list) or not rows:
        raise BlockError(f"{source}: no [[row]]")
    rows = tuple(_row(row, index, source) for index, row in enumerate(rows))

    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BlockError(f"{source}: row {', '.join(repeated)} is named twice")
    ports = {clock, MODE_PORT} | {row.data_port for row in rows} | {row.output_port for row in rows}
    if len(ports) != 2 + 2 * len(rows):
        raise BlockError(f"{source}: the clock '{clock}' clashes with another port")
    block = Block(design, clock, period, seed, utilization, rows, source)
    missing = [name for name in cells.built_cells() if name not in block.cells()]
    if missing:
        raise BlockError(f"{source}: built cells {', '.join(missing)} appear in no row")
    return block


# Verilog

def _instance(master, name, pins):
    connections = ", ".join(f".{pin}({net})" for pin, net in pins)
    return f"  {master} {name} ({connections});"


def _uses_mode(block):
    return any(len(KIT_LOGIC[item][1]) > 1 for row in block.rows for item in row.logic if item != WIRE)


def row_lines(row, clock, mode):
    driver = verilog.model_of(row.driver)
    receiver = verilog.model_of(row.receiver)
    (clock_in,), (clock_out,) = driver.inputs, driver.outputs
    (flop_out,) = receiver.outputs
    lines = [f"  // {row.name}: {row.flops} x {row.receiver} behind {row.driver}",
             _instance(row.driver, row.driver_instance, [(clock_out, row.clock_net), (clock_in, clock)])]
    data = row.data_port
    for index in range(row.flops):
        output = row.output_port if index == row.flops - 1 else f"{row.name}_q{index}"
        pins = {flop_out: output, receiver.data: data, receiver.clock: row.clock_net}
        lines.append(_instance(row.receiver, row.flop_instance(index),
                               [(pin, pins[pin]) for pin in receiver.outputs + receiver.inputs]))
        if index == row.flops - 1:
            break
        stage = row.logic[index % len(row.logic)]
        if stage == WIRE:
            data = output
            continue
        data = f"{row.name}_d{index + 1}"
        pin_out, pins_in = KIT_LOGIC[stage]
        pins = [(pin_out, data), (pins_in[0], output)] + [(pin, mode) for pin in pins_in[1:]]
        lines.append(_instance(stage, f"{row.name}_logic{index}", pins))
    return lines


def verilog_text(block):
    mode = [MODE_PORT] if _uses_mode(block) else []
    inputs = [block.clock, *mode, *(row.data_port for row in block.rows)]
    outputs = [row.output_port for row in block.rows]
    lines = [f"// generated by {GENERATOR} from {Path(block.source).name}",
             f"module {block.design} ({', '.join(outputs + inputs)});",
             f"  output {', '.join(outputs)};",
             f"  input {', '.join(inputs)};"]
    for row in block.rows:
        nets = [row.clock_net] + [f"{row.name}_q{index}" for index in range(row.flops - 1)]
        nets += [f"{row.name}_d{index + 1}" for index in range(row.flops - 1)
                 if row.logic[index % len(row.logic)] != WIRE]
        lines += [f"  wire {', '.join(nets[start:start + WIRES_PER_LINE])};"
                  for start in range(0, len(nets), WIRES_PER_LINE)]
    for row in block.rows:
        lines.append("")
        lines += row_lines(row, block.clock, MODE_PORT)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# constraints

def sdc_text(block):
    delay = block.period_ns * PORT_DELAY_SHARE
    driver, pin = PORT_DRIVER
    return "\n".join([
        f"# generated by {GENERATOR} from {Path(block.source).name}",
        f"current_design {block.design}",
        "",
        f"create_clock -name {block.clock} -period {block.period_ns:g} [get_ports {block.clock}]",
        f"set_driving_cell -lib_cell {driver} -pin {pin} [all_inputs]",
        f"set_load {PORT_LOAD_PF:g} [all_outputs]",
        f"set_input_delay {delay:g} -clock {block.clock} [all_inputs -no_clocks]",
        f"set_output_delay {delay:g} -clock {block.clock} [all_outputs]",
    ]) + "\n"


# flow configuration

ORFS_CORNERS = ("slow", "typ", "fast")


def corner_libraries():
    """The bolift Liberty file of each corner of the specification, by the ORFS corner that it joins."""
    try:
        corners = read_corners(LIMITS)
    except SettingsError as error:
        raise BlockError(str(error)) from None
    libraries = {}
    for corner in corners:
        kind = corner.name.split("_")[0]
        if kind not in ORFS_CORNERS:
            raise BlockError(f"{LIMITS}: corner {corner.name} is none of the platform's {', '.join(ORFS_CORNERS)}")
        libraries[kind] = Path(corner.lib).name
    if "typ" not in libraries:
        raise BlockError(f"{LIMITS}: no typical corner")
    return libraries


def config_text(block):
    used = block.cells()
    libraries = corner_libraries()
    lefs = ([f"$(BOLIFT_ROOT)/build/lef/{DOUBLE_HEIGHT_SITE}.lef"] if block.double_height() else []) + \
           [f"$(BOLIFT_ROOT)/build/lef/{name}.lef" for name in used]
    gds = [f"$(BOLIFT_ROOT)/build/gds/{name}.gds" for name in used]
    corners = " ".join(kind for kind in ORFS_CORNERS if kind in libraries)
    lines = [
        f"# generated by {GENERATOR} from {Path(block.source).name}",
        "BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))",
        "export BOLIFT_ROOT ?= $(abspath $(BLOCK_DIR)/../..)",
        "",
        f"export DESIGN_NAME = {block.design}",
        f"export DESIGN_NICKNAME = {block.design}",
        f"export PLATFORM = {PLATFORM}",
        f"export SYNTH_NETLIST_FILES = $(BLOCK_DIR){block.design}.v",
        f"export SDC_FILE = $(BLOCK_DIR){block.design}.sdc",
        "",
        "# bolift views, read after the kit's LEF that defines CoreSite",
        f"export ADDITIONAL_LEFS = {' '.join(lefs)}",
        f"export ADDITIONAL_GDS = {' '.join(gds)}",
    ]
    for kind in ORFS_CORNERS:
        if kind in libraries:
            lines.append(f"export ADDITIONAL_{kind.upper()}_LIBS = $(BOLIFT_ROOT)/build/lib/{libraries[kind]}")
    lines += [
        f"export CORNERS = {corners}",
        "",
        "# the resizer and the clock tree builder keep off every bolift cell and reduced-swing net",
        f"export DONT_USE_CELLS += {' '.join(cells.built_cells())}",
        "export PRE_FLOORPLAN_TCL = $(BOLIFT_ROOT)/block/flow/keep.tcl",
        "export PRE_CTS_TCL = $(BOLIFT_ROOT)/block/flow/cts.tcl",
    ]
    if block.double_height():
        lines.append(f"export ADDITIONAL_SITES = {DOUBLE_HEIGHT_SITE}")
    lines += [
        "",
        f"export CORE_UTILIZATION = {block.utilization}",
        "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2",
        f"export OR_SEED = {block.seed}",
    ]
    return "\n".join(lines) + "\n"


def outputs(block, folder):
    folder = Path(folder)
    return {folder / f"{block.design}.v": verilog_text(block),
            folder / f"{block.design}.sdc": sdc_text(block),
            folder / "config.mk": config_text(block)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bolift.block", description=__doc__)
    parser.add_argument("description", help="the block's TOML description")
    parser.add_argument("--out", help="folder to write to (default: the description's)")
    args = parser.parse_args(argv)
    try:
        block = read(args.description)
        texts = outputs(block, args.out or Path(args.description).parent)
        for path, text in texts.items():
            write_atomic(path, text)
    except (BlockError, OSError) as error:
        print(f"bolift.block: {error}", file=sys.stderr)
        return 1
    for path in texts:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
