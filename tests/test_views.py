import os
import re
import subprocess
from pathlib import Path

import pytest

from bolift import cells
from bolift.characterise import liberty as writer

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", ""))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

EQUIVALENT = """
read_lef {tech}
read_lef {kit_lef}
{bolift_lefs}
read_liberty {kit_lib}
read_liberty {lib}
read_verilog {netlist}
link_design top
foreach cell {{{names}}} {{
  puts "cell $cell"
  report_equiv_cells -match_cell_footprint [get_lib_cells */$cell]
}}
"""


def module_ports(text, name):
    match = re.search(rf"^module {name} \(([^)]*)\);", text, re.M)
    assert match, f"no module {name}"
    return [port.strip() for port in match.group(1).split(",")]


def equivalents(tmp_path, lib):
    """Cells that OpenROAD's resizer may put in each bolift cell's place, with footprints matched."""
    names = cells.built_cells()
    netlist = tmp_path / "top.v"
    instances = "\n".join(f"  {name} u{index} ();" for index, name in enumerate(names))
    netlist.write_text(f"module top ();\n{instances}\nendmodule\n")
    script = tmp_path / "equivalent.tcl"
    script.write_text(EQUIVALENT.format(
        tech=PLATFORM / "lef/sg13g2_tech.lef", kit_lef=PLATFORM / "lef/sg13g2_stdcell.lef",
        bolift_lefs="\n".join(f"read_lef {ROOT / 'lef' / f'{name}.lef'}" for name in names),
        kit_lib=PLATFORM / "lib/sg13g2_stdcell_typ_1p20V_25C.lib", lib=lib, netlist=netlist,
        names=" ".join(names)))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for block in run.stdout.split("\ncell ")[1:]:
        name = block.split()[0]
        table = block.split("=" * 77)[-1].split("-" * 77)[0]
        found[name] = sorted(line.split()[0] for line in table.splitlines() if line.strip())
    assert sorted(found) == sorted(names), run.stdout
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_resizer_exchanges_no_bolift_cell(tmp_path, corner):
    found = equivalents(tmp_path, ROOT / "lib" / f"bolift_{corner}.lib")
    assert found == {name: [name] for name in cells.built_cells()}


def test_without_footprints_the_inverters_pair(tmp_path):
    text = (ROOT / "lib" / "bolift_typ_1p20V_25C.lib").read_text()
    bare = tmp_path / "bare.lib"
    bare.write_text("".join(line for line in text.splitlines(keepends=True) if "cell_footprint" not in line))
    found = equivalents(tmp_path, bare)
    assert found["bo_clkinv_rvs_4"] == ["bo_clkinv_fvs_4", "bo_clkinv_rvs_4"]


@pytest.mark.parametrize("corner", CORNERS)
def test_footprints_are_the_cells_own(corner):
    text = (ROOT / "lib" / f"bolift_{corner}.lib").read_text()
    pairs = re.findall(r'cell \((\w+)\) \{\n\s+area : [^;]+;\n\s+cell_footprint : "(\w+)";', text)
    assert pairs == [(name, writer.footprint(name)) for name in cells.built_cells()]
    kit = (PLATFORM / "lib" / f"sg13g2_stdcell_{corner}.lib").read_text()
    assert not {footprint for _, footprint in pairs} & set(re.findall(r'cell_footprint : "(\w+)"', kit))


def test_ports_follow_the_kit_twin():
    ours = (ROOT / "verilog" / "bolift.v").read_text()
    kit = KIT_VERILOG.read_text()
    for name in cells.built_cells():
        ports = module_ports(ours, name)
        twin = module_ports(kit, cells.find(name).kit_twin)
        assert ports == [port for port in twin if port in ports], name


def test_inputs_first_would_not_follow_the_twin():
    kit = module_ports(KIT_VERILOG.read_text(), "sg13g2_inv_4")
    assert ["A", "Y"] != [port for port in kit if port in ("A", "Y")]
