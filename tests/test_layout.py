"""Layout generators: cell frame, rails, ties, pins and bad requests."""

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bolift import kit, template as tpl
from bolift.layout import clkinv, dff, rules
from bolift.layout.draw import METAL2, VIA1, LayoutError

ROOT = Path(__file__).resolve().parents[1]
PORTS = {
    "bo_clkinv_rvs_4": ("A", "Y", "VDD", "VSS"),
    "bo_clkinv_fvs_4": ("A", "Y", "VDD", "VSS"),
    "bo_dff_nclk": ("D", "CLK", "Q", "VDD", "VSS"),
}
CELLS = tuple(PORTS)
INVERTERS = ("bo_clkinv_rvs_4", "bo_clkinv_fvs_4")
MASKS = {tpl.ACTIV, tpl.GATPOLY, tpl.CONT, tpl.NSD, tpl.METAL1, tpl.METAL1_PIN, tpl.METAL1_LABEL,
         tpl.PSD, tpl.NWELL, tpl.BOUNDARY}


def build(cell, out, klayout_path=None):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path or kit.locate().klayout_path))
    return subprocess.run([klayout, "-zz", "-rd", f"cell={cell}", "-rd", f"out={out}", "-r", str(ROOT / "bolift/layout/build.py")],
                          env=env, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    layouts = {}
    for cell in CELLS:
        path = folder / f"{cell}.gds"
        run = build(cell, path)
        assert run.returncode == 0, run.stderr
        layout = db.Layout()
        layout.read(str(path))
        layouts[cell] = layout
    return layouts


def region(layout, layer):
    index = layout.find_layer(*layer)
    found = db.Region(layout.top_cell().shapes(index)) if index is not None else db.Region()
    found.merge()
    return found


def box(left, bottom, right, top):
    return db.Region(db.Box(tpl.nm(left), tpl.nm(bottom), tpl.nm(right), tpl.nm(top)))


# Built cells

@pytest.mark.parametrize("cell", CELLS)
def test_one_top_cell_of_whole_sites(built, cell):
    layout = built[cell]
    assert [top.name for top in layout.top_cells()] == [cell] and layout.cells() == 1
    boundary = region(layout, tpl.BOUNDARY).bbox()
    assert (boundary.left, boundary.bottom, boundary.height()) == (0, 0, tpl.nm(tpl.ROW_HEIGHT))
    assert boundary.width() % tpl.nm(tpl.SITE_WIDTH) == 0


@pytest.mark.parametrize("cell", CELLS)
def test_rails_and_ties(built, cell):
    layout = built[cell]
    width = region(layout, tpl.BOUNDARY).bbox().width() / 1000
    half = tpl.RAIL_WIDTH / 2
    tie = tpl.TIE_ACTIV_HALF_HEIGHT
    for centre in (0.0, tpl.ROW_HEIGHT):
        rail = box(0, centre - half, width, centre + half)
        assert (rail - region(layout, tpl.METAL1)).is_empty() and (rail - region(layout, tpl.METAL1_PIN)).is_empty()
        assert (box(0, centre - tie, width, centre + tie) - region(layout, tpl.ACTIV)).is_empty()
    assert region(layout, tpl.METAL1).bbox() == box(0, -half, width, tpl.ROW_HEIGHT + half).bbox()
    assert (box(-tpl.PSD_BEYOND_SIDE, -tpl.TIE_PSD_HALF_HEIGHT, width + tpl.PSD_BEYOND_SIDE, tpl.TIE_PSD_HALF_HEIGHT)
            - region(layout, tpl.PSD)).is_empty()
    nwell = region(layout, tpl.NWELL).bbox()
    assert nwell == box(-tpl.NWELL_BEYOND_SIDE, tpl.NWELL_BOTTOM, width + tpl.NWELL_BEYOND_SIDE,
                        tpl.ROW_HEIGHT + tpl.NWELL_ABOVE_TOP).bbox()


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_labelled_on_metal(built, cell):
    layout = built[cell]
    texts = [shape.text for shape in layout.top_cell().shapes(layout.find_layer(*tpl.METAL1_LABEL)).each() if shape.is_text()]
    assert sorted(text.string for text in texts) == sorted(PORTS[cell])
    metal, pins = region(layout, tpl.METAL1), region(layout, tpl.METAL1_PIN)
    for text in texts:
        spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
        assert not metal.interacting(spot).is_empty() and not pins.interacting(spot).is_empty(), text.string


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_take_a_via_on_a_track(built, cell):
    layout = built[cell]
    metal = region(layout, tpl.METAL1)
    width = region(layout, tpl.BOUNDARY).bbox().width()
    tracks = db.Region([db.Box(track, 0, track + 1, tpl.nm(tpl.ROW_HEIGHT))
                        for track in range(tpl.nm(tpl.PIN_OFFSET), width, tpl.nm(tpl.PIN_PITCH))])

    # Room for a Via1 (0.19 um) with 0.05 um of Metal1 on two sides and 0.01 um on the others,
    # and for its Metal2 pad (0.20 by 0.29 um) at 0.21 um from the cell's own Metal2
    blocked = region(layout, METAL2).sized(100 + 210, 145 + 210, 2)
    signals = [port for port in PORTS[cell] if port not in ("VDD", "VSS")]
    for text in (shape.text for shape in layout.top_cell().shapes(layout.find_layer(*tpl.METAL1_LABEL)).each()):
        if text.string in signals:
            net = metal.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1)))
            centres = (net.sized(-145, -105, 2) & tracks) - blocked
            assert not centres.is_empty(), text.string


@pytest.mark.parametrize("cell", CELLS)
def test_layers(built, cell):
    layout = built[cell]
    used = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
            if not layout.top_cell().shapes(index).is_empty()}
    allowed = MASKS | {VIA1, METAL2} if cell == "bo_dff_nclk" else MASKS
    assert used <= allowed


def test_gate_count(built):
    gates = {cell: (region(built[cell], tpl.GATPOLY) & region(built[cell], tpl.ACTIV)).count() for cell in CELLS}
    assert gates == {"bo_clkinv_rvs_4": 8 + 4, "bo_clkinv_fvs_4": 4 + 4, "bo_dff_nclk": 17 + 11}


# Bad requests

def test_unknown_cell(tmp_path):
    out = tmp_path / "bo_nothing.gds"
    run = build("bo_nothing", out)
    assert run.returncode != 0 and "bo_nothing" in run.stderr
    assert not out.exists() and not list(tmp_path.iterdir())


def test_no_output_named(tmp_path):
    run = build("bo_clkinv_rvs_4", "")
    assert run.returncode != 0 and "out=" in run.stderr


def test_pcells_not_loaded(tmp_path):
    out = tmp_path / "bo_clkinv_rvs_4.gds"
    run = build("bo_clkinv_rvs_4", out, klayout_path=tmp_path)
    assert run.returncode != 0 and "SG13_dev" in run.stderr and not out.exists()


def test_unknown_inverter():
    with pytest.raises(LayoutError, match="bo_nothing"):
        clkinv.plan("bo_nothing")


# Frame limits

def test_pmos_just_fits():
    plan = clkinv.plan("bo_clkinv_rvs_4")
    at = clkinv.heights(plan)
    limit = tpl.PSD_TOP - rules.PSD_I
    room = round(limit - at["pmos_top"], 3)
    assert room >= 0
    clkinv.heights(dataclasses.replace(plan, mp_finger=round(plan.mp_finger + room, 3)))
    with pytest.raises(LayoutError, match="MP fingers"):
        clkinv.heights(dataclasses.replace(plan, mp_finger=round(plan.mp_finger + room + 0.01, 3)))


@pytest.mark.parametrize("first, second", [(0.74, 0.60), (0.60, 0.74)])
def test_unequal_nmos_fingers(first, second):
    plan = dataclasses.replace(clkinv.plan("bo_clkinv_rvs_4"), mn1_finger=first, mn2_finger=second)
    frame = clkinv.frame(plan)
    assert frame.nets.count("Y") == plan.pairs and frame.slots.count(None) == 2 * plan.pairs
    at = clkinv.heights(plan)
    assert at["nmos_top"] == round(at["nmos_bottom"] + 0.74, 6)


def test_finger_off_grid(monkeypatch):
    monkeypatch.setattr(clkinv, "RVS_MN2_WIDTH", 2.95)
    with pytest.raises(LayoutError, match="MN2"):
        clkinv.plan("bo_clkinv_rvs_4")


def test_odd_legs(monkeypatch):
    monkeypatch.setattr(clkinv, "RVS_LEGS", 3)
    with pytest.raises(LayoutError, match="3 legs"):
        clkinv.plan("bo_clkinv_rvs_4")


@pytest.mark.parametrize("cell", INVERTERS)
def test_margins_and_pin_track(cell):
    plan = clkinv.plan(cell)
    frame = clkinv.frame(plan)
    width, x = clkinv.columns(plan, frame)
    half = (rules.CNT_A + 2 * rules.CNT_C) / 2
    drawn = [x[index] for index, net in enumerate(frame.nets) if net]
    assert drawn[0] - half >= rules.ACT_B / 2 and width - drawn[-1] - half >= rules.ACT_B / 2
    centre = x[frame.shared[(len(frame.shared) - 1) // 2]]
    assert round((centre - tpl.PIN_OFFSET) / tpl.PIN_PITCH, 6).is_integer()


def test_rules_match_kit():
    table = kit.read_drc_rules(kit.locate().drc_rules)
    assert {name: table[name] for name in rules.RULES} == rules.RULES


# Flip-flop placement

def test_dff_fits_its_sites():
    placement = dff.place()
    dff.check_width(placement, dff.SITES)
    with pytest.raises(LayoutError, match=f"{dff.SITES - 1} sites"):
        dff.check_width(placement, dff.SITES - 1)


def test_dff_places_every_device_once():
    placement = dff.place()
    assert sorted(placement.devices) == sorted(dff.DEVICES)
    nmos = [name for name, device in dff.DEVICES.items() if device.kind == "nmos"]
    assert (len(nmos), len(dff.DEVICES) - len(nmos)) == (17, 11)


def test_dff_pmos_gates_over_nmos_gates():
    placement = dff.place()
    for chain in dff.CHAINS:
        if chain.align:
            own, other = chain.align
            assert placement.devices[own].gate == placement.devices[other].gate


@pytest.mark.parametrize("width, expected", [(0.29, 0.57), (0.30, 0.51)])
def test_dogbone_limit(width, expected):
    assert dff.pitch(dff.Transistor("nmos", "A", "G", "B", width, 0.13)) == expected


@pytest.mark.parametrize("widths", [(0.5, 0.3), (0.3, 0.5)])
def test_chain_centre_takes_the_widest(widths):
    assert dff.chain_centre("nmos", widths) == 0.73
    assert dff.chain_centre("pmos", widths) == 3.05


def replaced(name, items):
    return tuple(dataclasses.replace(chain, items=items) if chain.name == name else chain for chain in dff.CHAINS)


def test_device_between_wrong_nets():
    chains = replaced("n_output", ("QN", "MNIQK", "VSS", "MSET", "QK", "MNIQF", "VSS", "MNOUT", "Q"))
    with pytest.raises(LayoutError, match="MNIQK joins QK and VSS"):
        dff.place(chains)


@pytest.mark.parametrize("items, pair", [
    (("RBN", "MNIRB", "VSS", "MHRB", "RBG", "MERB1", "RBE", "MERB2", "VSS"), "MHRB .0.3 um. and MERB1 .0.5 um."),
    (("VSS", "MERB2", "RBE", "MERB1", "RBG", "MHRB", "VSS", "MNIRB", "RBN"), "MERB1 .0.5 um. and MHRB .0.3 um."),
])
def test_shared_column_of_unequal_heights(items, pair):
    chains = replaced("n_reset", items)
    for width in (0.29, 0.5):
        dff.place(chains, dict(dff.DEVICES, MHRB=dataclasses.replace(dff.DEVICES["MHRB"], width=width)))
    with pytest.raises(LayoutError, match=f"{pair} may not share a column"):
        dff.place(chains, dict(dff.DEVICES, MHRB=dataclasses.replace(dff.DEVICES["MHRB"], width=0.3)))


def test_unknown_and_missing_devices():
    with pytest.raises(LayoutError, match="MNOPE"):
        dff.place(replaced("n_output", ("QK", "MNOPE", "VSS", "MSET", "QN", "MNIQF", "VSS", "MNOUT", "Q")))
    chains = tuple(chain for chain in dff.CHAINS if chain.name != "p_output")
    with pytest.raises(LayoutError, match="MPIQF, MPIQK, MPOUT, MRST are not placed"):
        dff.place(chains)


@pytest.mark.parametrize("items", [("QK", "MNIQK"), ("QK",), ()])
def test_garbled_chain(items):
    with pytest.raises(LayoutError, match="must alternate nets and devices"):
        dff.place(replaced("n_output", items))


def test_mixed_chain():
    chains = replaced("n_output", ("QK", "MPIQK", "VSS", "MSET", "QN", "MNIQF", "VSS", "MNOUT", "Q"))
    with pytest.raises(LayoutError, match="mixes nmos and pmos"):
        dff.place(chains)


def test_unknown_flip_flop():
    with pytest.raises(LayoutError, match="bo_nothing"):
        dff.draw("bo_nothing")
