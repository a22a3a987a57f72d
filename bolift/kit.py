"""Where the IHP SG13G2 kit lives, and readers for the kit files we take numbers from."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def stdcell_lef(self):
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

    @property
    def tech_lef(self):
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

    @property
    def stdcell_gds(self):
        return self.root / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

    @property
    def klayout_path(self):
        return self.root / "libs.tech/klayout"

    @property
    def technology(self):
        return self.klayout_path / "tech/sg13g2.lyt"

    @property
    def layer_properties(self):
        return self.klayout_path / "tech/sg13g2.lyp"

    @property
    def drc_rules(self):
        return self.klayout_path / "tech/drc/rule_decks/sg13g2_tech_default.json"

    def files(self):
        return [self.stdcell_lef, self.tech_lef, self.stdcell_gds, self.technology, self.layer_properties, self.drc_rules]


def locate(name=KIT, pdk_root=None):
    """The kit under PDK_ROOT, with every file that we read present."""
    if name != KIT:
        raise KitError(f"unknown kit '{name}': bolift is built on {KIT} only")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Kit(Path(pdk_root) / name)
    if not kit.root.is_dir():
        raise KitError(f"no kit folder {kit.root} (PDK_ROOT={pdk_root})")
    missing = [str(path) for path in kit.files() if not path.is_file()]
    if missing:
        raise KitError(f"the kit at {kit.root} lacks {', '.join(missing)}")
    return kit


# LEF

def _lef_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read LEF {path}: {error}") from error


def _block(text, kind, name, path):
    """The body of 'KIND NAME ... END NAME'."""
    found = re.search(rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not found:
        raise KitError(f"{path} has no {kind} {name}")
    return found.group(1)


def _numbers(statement, count, path, where):
    words = [word for word in statement.split()[1:] if word not in ("BY", ";")]
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) != count or not statement.rstrip().endswith(";"):
        raise KitError(f"{path}: cannot read '{statement.strip()}' in {where}")
    return values


def _statement(body, keyword, path, where):
    found = re.search(rf"^\s*{keyword}\b([^\n]*)$", body, re.M)
    if not found:
        raise KitError(f"{path}: {where} has no {keyword}")
    return found.group(0)


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float
    symmetry: str


def read_site(path, name):
    body = _block(_lef_text(path), "SITE", name, path)
    width, height = _numbers(_statement(body, "SIZE", path, f"SITE {name}"), 2, path, f"SITE {name}")
    symmetry = _statement(body, "SYMMETRY", path, f"SITE {name}").split()[1:]
    return Site(name, width, height, " ".join(word for word in symmetry if word != ";"))


@dataclass(frozen=True)
class Macro:
    name: str
    width: float
    height: float
    site: str
    pins: dict  # pin name: [(x1, y1, x2, y2) on Metal1]


def read_macro(path, name):
    body = _block(_lef_text(path), "MACRO", name, path)
    width, height = _numbers(_statement(body, "SIZE", path, f"MACRO {name}"), 2, path, f"MACRO {name}")
    site = _statement(body, "SITE", path, f"MACRO {name}").split()[1]
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        rects, layer = [], None
        for line in pin.group(2).splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "Metal1":
                rects.append(tuple(_numbers(line, 4, path, f"PIN {pin.group(1)} of {name}")))
        pins[pin.group(1)] = rects
    if not pins:
        raise KitError(f"{path}: MACRO {name} has no PIN")
    return Macro(name, width, height, site, pins)


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str
    pitch: float
    offset: float


def read_routing_layer(path, name):
    body = _block(_lef_text(path), "LAYER", name, path)
    where = f"LAYER {name}"
    direction = _statement(body, "DIRECTION", path, where).split()[1]
    if direction not in ("HORIZONTAL", "VERTICAL"):
        raise KitError(f"{path}: {where} has direction '{direction}'")
    pitch, = _numbers(_statement(body, "PITCH", path, where), 1, path, where)
    offset, = _numbers(_statement(body, "OFFSET", path, where), 1, path, where)
    return RoutingLayer(name, direction, pitch, offset)


def read_grid(path):
    """MANUFACTURINGGRID of a tech LEF, in um."""
    text = _lef_text(path)
    found = re.search(r"^\s*MANUFACTURINGGRID\b[^\n]*$", text, re.M)
    if not found:
        raise KitError(f"{path} has no MANUFACTURINGGRID")
    grid, = _numbers(found.group(0), 1, path, "MANUFACTURINGGRID")
    return grid


# KLayout layer properties

def read_layers(path):
    """{'Metal1.pin': (8, 2), ...} from the kit's .lyp file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read layer properties {path}: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        found = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if not found:
            raise KitError(f"{path}: layer {name} has source '{source}', not LAYER/DATATYPE")
        layers[name.strip()] = (int(found.group(1)), int(found.group(2)))
    if not layers:
        raise KitError(f"{path} names no layer")
    return layers


# DRC rule values

def read_drc_rules(path):
    """{'Act_b': 0.21, ...} from the DRC deck's table of rule values."""
    try:
        tables = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise KitError(f"cannot read DRC rule values {path}: {error}") from error
    rules = tables.get("drc_rules") if isinstance(tables, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path} has no drc_rules table")
    return rules


# GDS

def read_gds(path):
    if not Path(path).is_file():
        raise KitError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read GDS {path}: {error}") from error
    if layout.cells() == 0:
        raise KitError(f"GDS {path} holds no cell")
    return layout


def gds_cell(layout, name, path):
    if not layout.has_cell(name):
        raise KitError(f"GDS {path} has no cell {name}")
    return layout.cell(name)
