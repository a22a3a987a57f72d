import os
import subprocess
from pathlib import Path

import pytest

from bolift import cells, routed

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "spine" / "spine.v"
ROUTED = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "spine" / "base" / "6_final.odb"

# copies of the routed block with one fault each, written by openroad -python
CHANGE = """
import os, odb
database = odb.dbDatabase.create()
odb.read_db(database, os.environ["SOURCE"])
block = database.getChip().getBlock()
change = os.environ["CHANGE"]

# the flow leaves dont_touch on the bolift cells and their clock nets, and odb keeps them
for inst in block.getInsts():
    inst.setDoNotTouch(False)
for net in block.getNets():
    net.setDoNotTouch(False)

def clock(name):
    return block.findInst(name).findITerm("CLK")

if change == "moved":
    pin = clock("row0_ff3")
    pin.disconnect()
    pin.connect(block.findNet("row1_clk"))
elif change == "replaced":
    assert block.findInst("row1_driver").swapMaster(database.findMaster("bo_clkinv_fvs_4"))
elif change == "kit_driver":
    assert block.findInst("row2_driver").swapMaster(database.findMaster("sg13g2_inv_4"))
elif change == "buffered":
    buffer = odb.dbInst.create(block, database.findMaster("sg13g2_buf_1"), "inserted_buffer")
    tail = odb.dbNet.create(block, "row3_clk_buffered")
    buffer.findITerm("A").connect(block.findNet("row3_clk"))
    buffer.findITerm("X").connect(tail)
    for index in range(8, 16):
        pin = clock(f"row3_ff{index}")
        pin.disconnect()
        pin.connect(tail)
elif change == "inserted":
    odb.dbInst.create(block, database.findMaster("bo_dff_nclk"), "extra_ff")
else:
    raise SystemExit(f"unknown change {change}")
odb.write_db(database, os.environ["TARGET"])
"""

CHANGES = ("moved", "replaced", "kit_driver", "buffered", "inserted")


def routed_block():
    assert ROUTED.is_file(), f"{ROUTED} is missing: run 'make block' before the unit tests"
    return ROUTED


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("routed")
    script = folder / "change.py"
    script.write_text(CHANGE)
    made = {}
    for change in CHANGES:
        target = folder / f"{change}.odb"
        run = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(script)],
                             env=dict(os.environ, SOURCE=str(routed_block()), TARGET=str(target), CHANGE=change),
                             capture_output=True, text=True, timeout=300)
        assert run.returncode == 0 and target.is_file(), run.stdout + run.stderr
        made[change] = target
    return made


def problems(odb):
    netlist = routed.read_verilog(NETLIST)
    found = routed.read_routed(odb)
    return routed.clock_problems(netlist, found), routed.cell_problems(netlist, found)


def test_routed_block_keeps_every_clock_and_cell(capsys):
    clocks, changed = problems(routed_block())
    assert clocks == []
    assert changed == []
    assert routed.main([str(ROUTED), str(NETLIST)]) == 0
    count = sum(master in cells.built_cells() for master in routed.read_verilog(NETLIST).instances.values())
    assert f"{count} bolift cells as in" in capsys.readouterr().out


def test_moved_clock_pin_fails(copies):
    clocks, changed = problems(copies["moved"])
    assert "row0_ff3/CLK: driven by row1_driver/Y, not row0_driver/Y" in clocks
    assert "row0_driver/Y: no longer drives row0_ff3/CLK" in clocks
    assert any(problem.startswith("row1_driver/Y: also drives row0_ff3/CLK") for problem in clocks)
    assert changed == []


def test_driver_replaced_by_its_twin_fails(copies):
    clocks, changed = problems(copies["replaced"])
    assert changed == ["row1_driver: bo_clkinv_rvs_4 became bo_clkinv_fvs_4"]
    assert clocks == ["row1_driver: a bo_clkinv_fvs_4, not the bo_clkinv_rvs_4 that drives row1_clk"]


def test_driver_replaced_by_a_kit_inverter_fails(copies):
    clocks, changed = problems(copies["kit_driver"])
    assert changed == ["row2_driver: bo_clkinv_rvs_4 became sg13g2_inv_4"]
    assert len(clocks) == 1


def test_kit_buffer_on_a_reduced_swing_net_fails(copies):
    clocks, changed = problems(copies["buffered"])
    assert "row3_driver/Y: also drives inserted_buffer/A (sg13g2_buf_1) on row3_clk" in clocks
    assert "row3_ff8/CLK: driven by inserted_buffer/X, not row3_driver/Y" in clocks
    assert "row3_driver/Y: no longer drives row3_ff15/CLK" in clocks
    assert changed == []


def test_inserted_bolift_cell_fails(copies):
    clocks, changed = problems(copies["inserted"])
    assert changed == ["extra_ff: bo_dff_nclk was inserted"]
    assert clocks == []


@pytest.mark.parametrize("change", CHANGES)
def test_command_fails_on_each_copy(copies, capsys, change):
    assert routed.main([str(copies[change]), str(NETLIST)]) == 1
    assert "bolift.routed: " in capsys.readouterr().err


def test_missing_database_fails(tmp_path, capsys):
    assert routed.main([str(tmp_path / "6_final.odb"), str(NETLIST)]) == 1
    assert f"{tmp_path / '6_final.odb'}: no routed database" in capsys.readouterr().err


def test_garbled_database_fails(tmp_path, capsys):
    garbled = tmp_path / "6_final.odb"
    garbled.write_bytes(routed_block().read_bytes()[:4096])
    assert routed.main([str(garbled), str(NETLIST)]) == 1
    assert "openroad could not read it" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert routed.main([str(routed_block()), str(tmp_path / "spine.v")]) == 1
    assert "no such netlist" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("  bo_dff_nclk row0_ff0 (Q, CLK, D);", "does not name every connection"),
    ("  bo_dff_nclk row0_ff0 (.Q(a), .CLK(b), D);", "does not name every connection"),
    ("  assign a = b;", "cannot read"),
    ("  sg13g2_nokit_1 u0 (.Y(a), .A(b));", "no pin directions for cell sg13g2_nokit_1"),
])
def test_unreadable_netlist_fails(tmp_path, line, message):
    path = tmp_path / "spine.v"
    path.write_text(NETLIST.read_text().replace("endmodule", f"{line}\nendmodule"))
    with pytest.raises(routed.RoutedError, match=message):
        routed.read_verilog(path)


def test_receiver_without_a_bolift_driver_is_refused(tmp_path):
    path = tmp_path / "spine.v"
    path.write_text(NETLIST.read_text().replace(".CLK(row0_clk)", ".CLK(clk)", 1))
    netlist = routed.read_verilog(path)
    with pytest.raises(routed.RoutedError, match="from no single bolift driver"):
        routed.clock_problems(netlist, netlist)
