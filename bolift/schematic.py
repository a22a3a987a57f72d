"""Export a cell's xschem schematic to a SPICE subcircuit."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

CELLS_DIR = Path("cells")
TIMEOUT_S = 120
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# commands that would end or hijack a deck that includes the netlist
DECK_COMMANDS = {
    ".end", ".control", ".endc", ".tran", ".dc", ".ac", ".op", ".noise",
    ".option", ".options", ".temp", ".save", ".lib", ".include", ".inc",
}


class SchematicError(Exception):
    pass


def symbol_pins(symbol):
    """Pin names of an xschem symbol, in the order xschem netlists them."""
    try:
        text = Path(symbol).read_text()
    except OSError as error:
        raise SchematicError(f"{symbol}: cannot read symbol ({error.strerror})") from None

    pins = []
    for attributes in re.findall(r"^B 5 [^{\n]*\{([^}]*)\}", text, re.MULTILINE):
        match = re.search(r'\bname\s*=\s*"?([^\s"]+)', attributes)
        if match is None:
            raise SchematicError(f"{symbol}: pin box without a name: {{{attributes.strip()}}}")
        pins.append(match.group(1))
    if not pins:
        raise SchematicError(f"{symbol}: no pins found")
    if len(set(pins)) != len(pins):
        raise SchematicError(f"{symbol}: repeated pin names {pins}")
    return pins


def check_netlist(text, cell, pins, source):
    """Raise SchematicError unless text holds exactly one subcircuit CELL with these ports."""
    lines = text.splitlines()
    subckt_lines = [n for n, line in enumerate(lines) if line.lower().split()[:1] == [".subckt"]]
    if len(subckt_lines) != 1:
        raise SchematicError(f"{source}: expected one .subckt {cell}, found {len(subckt_lines)}")
    start = subckt_lines[0]

    fields = lines[start].split()
    if len(fields) < 2 or fields[1] != cell:
        raise SchematicError(f"{source}: subcircuit is named {fields[1:2]}, expected {cell}")
    ports = fields[2:]
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise SchematicError(f"{source}: subcircuit {cell} lacks port(s) {' '.join(missing)}")
    if ports != pins:
        raise SchematicError(
            f"{source}: ports of {cell} are {' '.join(ports)}, the symbol has {' '.join(pins)}")

    ends = [n for n, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    if len(ends) != 1 or ends[0] < start:
        raise SchematicError(f"{source}: subcircuit {cell} has no single .ends")
    end = ends[0]

    devices = 0
    for index, line in enumerate(lines):
        stripped = line.strip()
        where = f"{source}: line {index + 1}"
        if not stripped or stripped.startswith("*"):
            if "IS MISSING" in stripped:
                raise SchematicError(f"{where}: symbol not found: {stripped}")
            continue
        keyword = stripped.split()[0].lower()
        if keyword in DECK_COMMANDS:
            raise SchematicError(f"{where}: deck command in a cell netlist: {stripped}")
        if index < start or index > end:
            raise SchematicError(f"{where}: text outside the subcircuit: {stripped}")
        if start < index < end and keyword[0] in "xm":
            devices += 1
    if devices == 0:
        raise SchematicError(f"{source}: subcircuit {cell} holds no devices")


def xschem_environment():
    environment = dict(os.environ)
    pdk_root = environment.get("PDK_ROOT")
    if not pdk_root:
        raise SchematicError("PDK_ROOT is not set")
    environment["PDK"] = "ihp-sg13g2"
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError(f"{rcfile}: the kit's xschemrc is missing")

    # xschem in batch can exit 1 without a netlist when HOME has no .xschem folder
    home = environment.get("HOME")
    if not home:
        raise SchematicError("HOME is not set, and xschem needs it")
    (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    return environment, rcfile


def netlist(cell, out, cells_dir=CELLS_DIR, timeout=TIMEOUT_S):
    """Netlist cells_dir/CELL/CELL.sch into out, which is left untouched on any error."""
    if not NAME.match(cell):
        raise SchematicError(f"'{cell}' is not a cell name")
    schematic = Path(cells_dir) / cell / f"{cell}.sch"
    symbol = schematic.with_suffix(".sym")
    if not schematic.is_file():
        raise SchematicError(f"{schematic}: schematic not found")
    if not symbol.is_file():
        raise SchematicError(f"{symbol}: symbol not found")
    pins = symbol_pins(symbol)

    xschem = shutil.which("xschem")
    if xschem is None:
        raise SchematicError("xschem is not on PATH")
    environment, rcfile = xschem_environment()

    out = Path(out)
    with tempfile.TemporaryDirectory(prefix=f"schematic_{cell}_") as folder:
        # two runs at once must not share xschem's undo files
        command = [
            xschem, "-n", "-s", "-q", "-x",
            "--rcfile", str(rcfile),
            "--tcl", "set undo_type memory; set top_is_subckt 1",
            "-o", folder, "-N", f"{cell}.spice",
            str(schematic.resolve()),
        ]
        try:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, errors="replace",
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SchematicError(f"{schematic}: xschem did not finish in {timeout} s") from None

        log = (result.stdout + result.stderr).strip()
        if result.returncode != 0:
            raise SchematicError(f"{schematic}: xschem exited with {result.returncode}\n{log}".rstrip())
        written = Path(folder) / f"{cell}.spice"
        if not written.is_file():
            raise SchematicError(f"{schematic}: xschem wrote no netlist\n{log}".rstrip())
        text = written.read_text(errors="replace")

    check_netlist(text, cell, pins, schematic)

    # Drop xschem's first line, which names the schematic by its absolute path, and
    # mark the file as generated instead.
    lines = text.splitlines()
    if lines[0].startswith("** sch_path:"):
        lines = lines[1:]
    header = f"* Generated by bolift/schematic.py from cells/{cell}/{cell}.sch with xschem. Do not edit."
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text("\n".join([header, *lines]) + "\n")
    partial.replace(out)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m bolift.schematic CELL OUT.spice", file=sys.stderr)
        return 2
    try:
        netlist(argv[0], argv[1])
    except SchematicError as error:
        print(f"bolift.schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
