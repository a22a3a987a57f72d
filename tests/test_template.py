"""The template's numbers, read again from the kit's LEF, GDS and layer table."""

import shutil

import klayout.db as db
import pytest

from bolift import kit, template as tpl

CELLS = ("sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_dfrbp_1")


def um(units):
    return round(units / 1000, 3)


@pytest.fixture(scope="module")
def found():
    return kit.locate()


@pytest.fixture(scope="module")
def gds(found):
    return kit.read_gds(found.stdcell_gds)


def region(layout, name, layer):
    cell = kit.gds_cell(layout, name, "the kit's GDS")
    index = layout.find_layer(*layer)
    merged = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    merged.merge()
    return merged


def clipped(layout, name, layer, left, bottom, right, top):
    window = db.Region(db.Box(tpl.nm(left), tpl.nm(bottom), tpl.nm(right), tpl.nm(top)))
    return region(layout, name, layer) & window


def width_of(layout, name):
    box = region(layout, name, tpl.BOUNDARY).bbox()
    assert (box.left, box.bottom) == (0, 0), f"{name}: boundary starts at {box.p1}"
    return um(box.width())


# Measurements

def nwell_at_sides(layout, name):
    """(bottom, top, reach beyond the side) of NWell along both cell sides."""
    width = width_of(layout, name)
    found = []
    for left, right in ((-1.0, 0.0), (width, width + 1.0)):
        box = clipped(layout, name, tpl.NWELL, left, -1.0, right, tpl.ROW_HEIGHT + 1.0).bbox()
        reach = -um(box.left) if left < 0 else um(box.right) - width
        found.append((um(box.bottom), um(box.top), round(reach, 3)))
    return found


def psd_upper(layout, name):
    """(bottom at the cell sides, top, reach beyond the side) of the pMOS-half pSD."""
    width = width_of(layout, name)
    upper = clipped(layout, name, tpl.PSD, -1.0, 1.0, width + 1.0, tpl.ROW_HEIGHT)
    sides = clipped(layout, name, tpl.PSD, -1.0, 1.0, 0.0, tpl.ROW_HEIGHT).bbox()
    return um(sides.bottom), um(upper.bbox().top), -um(upper.bbox().left)


def tie_strip(layout, name, layer, centre, half):
    """Bounding box, relative to the rail centre, of layer in a band about the rail."""
    width = width_of(layout, name)
    box = clipped(layout, name, layer, -1.0, centre - half, width + 1.0, centre + half).bbox()
    return um(box.left), round(um(box.bottom) - centre, 3), round(um(box.right) - width, 3), round(um(box.top) - centre, 3)


def tie_contacts(layout, name, centre):
    width = width_of(layout, name)
    band = clipped(layout, name, tpl.CONT, 0.0, centre - 0.2, width, centre + 0.2)
    return sorted((um(box.left), um(box.width()), um(box.height()), round(um(box.center().y) - centre, 3))
                  for box in (polygon.bbox() for polygon in band.each()))


# Site, rails and boundary

def test_site(found):
    site = kit.read_site(found.stdcell_lef, tpl.SITE)
    assert (site.width, site.height, site.symmetry) == (tpl.SITE_WIDTH, tpl.ROW_HEIGHT, tpl.SITE_SYMMETRY)


@pytest.mark.parametrize("name", CELLS)
def test_rails_in_lef(found, name):
    macro = kit.read_macro(found.stdcell_lef, name)
    half = tpl.RAIL_WIDTH / 2
    assert macro.site == tpl.SITE and macro.height == tpl.ROW_HEIGHT
    assert (0.0, -half, macro.width, half) in macro.pins["VSS"]
    assert (0.0, round(tpl.ROW_HEIGHT - half, 3), macro.width, round(tpl.ROW_HEIGHT + half, 3)) in macro.pins["VDD"]


@pytest.mark.parametrize("name", CELLS)
def test_rails_and_boundary_in_gds(found, gds, name):
    macro = kit.read_macro(found.stdcell_lef, name)
    assert width_of(gds, name) == macro.width
    assert um(region(gds, name, tpl.BOUNDARY).bbox().height()) == tpl.ROW_HEIGHT
    half = tpl.RAIL_WIDTH / 2
    for centre in (0.0, tpl.ROW_HEIGHT):
        rail = db.Region(db.Box(0, tpl.nm(centre - half), tpl.nm(macro.width), tpl.nm(centre + half)))
        assert (rail - region(gds, name, tpl.METAL1)).is_empty(), f"{name}: no rail at y = {centre}"
        assert (rail - region(gds, name, tpl.METAL1_PIN)).is_empty(), f"{name}: no rail pin at y = {centre}"


# Wells and implants

@pytest.mark.parametrize("name", CELLS)
def test_nwell(gds, name):
    expected = (tpl.NWELL_BOTTOM, round(tpl.ROW_HEIGHT + tpl.NWELL_ABOVE_TOP, 3), tpl.NWELL_BEYOND_SIDE)
    assert nwell_at_sides(gds, name) == [expected, expected]


@pytest.mark.parametrize("name", CELLS)
def test_psd_over_pmos(gds, name):
    bottom, top, reach = psd_upper(gds, name)
    assert (bottom, top) == (tpl.PSD_BOTTOM, tpl.PSD_TOP)
    assert reach >= tpl.PSD_BEYOND_SIDE


@pytest.mark.parametrize("name", ["sg13g2_inv_4", "sg13g2_dfrbp_1"])
def test_psd_reach_beyond_side(gds, name):
    assert psd_upper(gds, name)[2] == tpl.PSD_BEYOND_SIDE
    assert tie_strip(gds, name, tpl.PSD, 0.0, 0.3)[0] == -tpl.PSD_BEYOND_SIDE


# Rail ties

@pytest.mark.parametrize("name", CELLS)
def test_tie_activ(gds, name):
    half = tpl.TIE_ACTIV_HALF_HEIGHT
    for centre in (0.0, tpl.ROW_HEIGHT):
        assert tie_strip(gds, name, tpl.ACTIV, centre, half) == (0.0, -half, 0.0, half)


@pytest.mark.parametrize("name", CELLS)
def test_tie_implants(gds, name):
    half = tpl.TIE_PSD_HALF_HEIGHT
    left, bottom, beyond, top = tie_strip(gds, name, tpl.PSD, 0.0, 0.3)
    assert (bottom, top) == (-half, half) and beyond >= tpl.PSD_BEYOND_SIDE
    assert clipped(gds, name, tpl.PSD, -1.0, tpl.ROW_HEIGHT - 0.3, width_of(gds, name) + 1.0, tpl.ROW_HEIGHT + 0.3).bbox().top \
        <= tpl.nm(tpl.PSD_TOP)
    assert region(gds, name, tpl.NSD).is_empty() == (not tpl.TIE_NSD)


@pytest.mark.parametrize("name", CELLS)
def test_tie_contacts(gds, name):
    width = width_of(gds, name)
    count = round(width / tpl.TIE_CONT_PITCH)
    size = tpl.TIE_CONT_SIZE
    expected = [(round(tpl.TIE_CONT_FIRST + step * tpl.TIE_CONT_PITCH, 3), size, size, 0.0) for step in range(count)]
    for centre in (0.0, tpl.ROW_HEIGHT):
        assert tie_contacts(gds, name, centre) == expected


# Pins and layers

def test_pin_tracks(found):
    vertical = kit.read_routing_layer(found.tech_lef, "Metal2")
    assert (vertical.direction, vertical.pitch, vertical.offset) == ("VERTICAL", tpl.PIN_PITCH, tpl.PIN_OFFSET)


@pytest.mark.parametrize("name", CELLS)
def test_kit_pins_cross_a_track(found, name):
    macro = kit.read_macro(found.stdcell_lef, name)
    for pin, rects in macro.pins.items():
        tracks = [tpl.PIN_OFFSET + step * tpl.PIN_PITCH for step in range(round(macro.width / tpl.PIN_PITCH) + 1)]
        assert any(left <= track <= right for left, _, right, _ in rects for track in tracks), f"{name}/{pin}"


def test_grid(found):
    assert kit.read_grid(found.tech_lef) == tpl.GRID


def test_layers(found):
    layers = kit.read_layers(found.layer_properties)
    for name, layer in tpl.LAYER_NAMES.items():
        assert layers[name] == layer, name


def test_double_height_site():
    assert tpl.DH_SITE_WIDTH == tpl.SITE_WIDTH
    assert tpl.DH_ROW_HEIGHT == pytest.approx(2 * tpl.ROW_HEIGHT)
    assert tpl.DH_VSS_RAILS == (0.0, tpl.DH_ROW_HEIGHT) and tpl.DH_VDD_RAIL == tpl.ROW_HEIGHT


# A 5 nm move in the kit must show

def doctored(gds, tmp_path, name, layer, edge, step=5):
    """A copy of the kit cell whose shapes on layer have one edge moved by step nm."""
    copy = db.Layout()
    copy.dbu = gds.dbu
    target = copy.create_cell(name)
    target.copy_tree(gds.cell(name))
    index = copy.find_layer(*layer)
    shapes = target.shapes(index)
    moved = db.Region(shapes)
    moved.merge()
    boxes = []
    for polygon in moved.each():
        box = polygon.bbox()
        if edge == "bottom":
            box = db.Box(box.left, box.bottom + step, box.right, box.top)
        elif edge == "right":
            box = db.Box(box.left, box.bottom, box.right + step, box.top)
        boxes.append(box)
    shapes.clear()
    for box in boxes:
        shapes.insert(box)
    path = tmp_path / f"{name}.gds"
    copy.write(str(path))
    return kit.read_gds(path)


def test_nwell_move_shows(gds, tmp_path):
    moved = doctored(gds, tmp_path, "sg13g2_inv_4", tpl.NWELL, "bottom")
    assert nwell_at_sides(moved, "sg13g2_inv_4")[0][0] == round(tpl.NWELL_BOTTOM + 0.005, 3)


def test_tie_move_shows(gds, tmp_path):
    moved = doctored(gds, tmp_path, "sg13g2_inv_4", tpl.CONT, "right")
    assert tie_contacts(moved, "sg13g2_inv_4", 0.0) != tie_contacts(gds, "sg13g2_inv_4", 0.0)


def test_psd_move_shows(gds, tmp_path):
    moved = doctored(gds, tmp_path, "sg13g2_inv_4", tpl.PSD, "bottom")
    assert psd_upper(moved, "sg13g2_inv_4")[0] == round(tpl.PSD_BOTTOM + 0.005, 3)


# Finding the kit

def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.locate("nokit")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.locate()


def test_missing_kit_folder(tmp_path):
    with pytest.raises(kit.KitError, match=str(tmp_path / kit.KIT)):
        kit.locate(pdk_root=tmp_path)


def test_missing_kit_file(found, tmp_path):
    partial = kit.Kit(tmp_path / kit.KIT)
    for path in found.files():
        if path != found.tech_lef:
            target = partial.root / path.relative_to(found.root)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.symlink_to(path)
    with pytest.raises(kit.KitError, match="sg13g2_tech.lef"):
        kit.locate(pdk_root=tmp_path)


# Garbled kit files

def test_garbled_site(found, tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text(found.stdcell_lef.read_text().replace("SIZE        0.48 BY 3.78 ;", "SIZE        0.48 BY 3,78 ;", 1))
    with pytest.raises(kit.KitError, match="garbled.lef"):
        kit.read_site(path, tpl.SITE)


def test_garbled_pin(found, tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text(found.stdcell_lef.read_text().replace("RECT 0.48 1.52 2 1.9 ;", "RECT 0.48 1.52 2 ;", 1))
    with pytest.raises(kit.KitError, match="garbled.lef"):
        kit.read_macro(path, "sg13g2_inv_4")


def test_missing_macro(found):
    with pytest.raises(kit.KitError, match="sg13g2_nocell"):
        kit.read_macro(found.stdcell_lef, "sg13g2_nocell")


def test_garbled_routing_layer(found, tmp_path):
    path = tmp_path / "garbled_tech.lef"
    text = found.tech_lef.read_text()
    start = text.index("LAYER Metal2")
    path.write_text(text[:start] + text[start:].replace("DIRECTION\tVERTICAL", "DIRECTION\tSIDEWAYS", 1))
    with pytest.raises(kit.KitError, match="garbled_tech.lef"):
        kit.read_routing_layer(path, "Metal2")


def test_garbled_grid(found, tmp_path):
    path = tmp_path / "garbled_grid.lef"
    path.write_text(found.tech_lef.read_text().replace("MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.005", 1))
    with pytest.raises(kit.KitError, match="garbled_grid.lef"):
        kit.read_grid(path)


def test_truncated_gds(found, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(found.stdcell_gds.read_bytes()[:5000])
    with pytest.raises(kit.KitError, match="truncated.gds"):
        kit.read_gds(path)


def test_missing_gds_cell(gds):
    with pytest.raises(kit.KitError, match="sg13g2_nocell"):
        kit.gds_cell(gds, "sg13g2_nocell", "the kit's GDS")


def test_garbled_layers(found, tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text(found.layer_properties.read_text()[:3000])
    with pytest.raises(kit.KitError, match="garbled.lyp"):
        kit.read_layers(path)


def test_layer_source_not_a_number(found, tmp_path):
    path = tmp_path / "odd.lyp"
    path.write_text(found.layer_properties.read_text().replace("<source>1/0</source>", "<source>Activ</source>", 1))
    with pytest.raises(kit.KitError, match="odd.lyp"):
        kit.read_layers(path)


def test_garbled_drc_rules(found, tmp_path):
    path = tmp_path / "rules.json"
    shutil.copy(found.drc_rules, path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(kit.KitError, match="rules.json"):
        kit.read_drc_rules(path)


def test_off_grid_value():
    assert tpl.nm(0.005) == 5
    with pytest.raises(ValueError, match="0.0025"):
        tpl.nm(0.0025)
