from pathlib import Path

import klayout.db as db
import pytest

from ubchain import cli, rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "template"
TEMPLATE = rules.load(ROOT / "rules" / "ubchain_template.csv")
KIT = rules.load(ROOT / "rules" / "sky130_cells.csv")
CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/*.py")
               if path.stem == path.parent.name)

# gds layer and datatype
PRBNDRY = (235, 4)
AREAID_SC = (81, 4)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)


def nm(value):
    return round(value * 1000)


def rule(name):
    return nm(TEMPLATE.value(name))


def box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def tracks(offset, pitch, limit):
    return list(range(offset, limit, pitch))


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def read_lef(path):
    macros = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "MACRO":
            macro = macros[words[1]] = {"pins": {}, "obs": {}}
        elif key == "SIZE":
            macro["size"] = (nm(float(words[1])), nm(float(words[3])))
        elif key == "PIN":
            pin = macro["pins"][words[1]] = {"use": None, "layers": {}}
            shapes = pin["layers"]
        elif key == "USE":
            pin["use"] = words[1]
        elif key == "OBS":
            shapes = macro["obs"]
        elif key == "LAYER":
            layer = shapes.setdefault(words[1], [])
        elif key == "RECT":
            layer.append(db.Box(*(nm(float(word)) for word in words[1:5])))
    return macros


def region(boxes):
    result = db.Region()
    for item in boxes:
        result.insert(item)
    return result.merged()


def access_points(macro, name):
    """Track crossings where an mcon fits on the pin's li1, clear of other nets' met1."""
    width, height = macro["size"]
    half = nm(KIT.value("ct.1")) // 2
    clearance = nm(KIT.value("m1.2") + KIT.value("m1.4"))
    li1 = region(macro["pins"][name]["layers"].get("li1", []))
    others = list(macro["obs"].get("met1", []))
    for other, pin in macro["pins"].items():
        if other != name:
            others += pin["layers"].get("met1", [])
    blockers = region(others)

    # the first and last met1 tracks lie under the rails
    columns = tracks(rule("li1.track.offset"), rule("li1.track.pitch"), width)
    rows = tracks(rule("met1.track.offset"), rule("met1.track.pitch"), height)[1:-1]
    points = []
    for x in columns:
        for y in rows:
            square = db.Box(x - half, y - half, x + half, y + half)
            if (db.Region(square) - li1).is_empty() and \
                    (db.Region(square.enlarged(clearance, clearance)) & blockers).is_empty():
                points.append((x, y))
    return points


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    assert cli.main(["build", "--all", "--out", str(folder)]) == 0
    return folder


def cell_gds(library, cell):
    return read_gds(library / "gds" / f"{cell}.gds")


def cell_lef(library, cell):
    return read_lef(library / "lef" / f"{cell}.lef")[cell]


def outline(gds):
    boundary = gds(PRBNDRY)
    assert boundary.count() == 1 and boundary.is_box(), "prBndry is not one rectangle"
    return boundary.bbox()


# outline

@pytest.mark.parametrize("cell", CELLS)
def test_outline(cell, library):
    gds, lef = cell_gds(library, cell), cell_lef(library, cell)
    bounds = outline(gds)
    assert (bounds.left, bounds.bottom) == (0, 0)
    assert bounds.width() > 0 and bounds.width() % rule("site.width") == 0, \
        f"{cell} is {bounds.width()} nm wide, not a whole number of sites"
    assert bounds.height() == rule("row.height")
    assert lef["size"] == (bounds.width(), bounds.height())
    assert (db.Region(bounds) - gds(AREAID_SC)).is_empty(), f"areaid.sc does not cover {cell}"


# rails

@pytest.mark.parametrize("cell", CELLS)
def test_rails(cell, library):
    gds, lef = cell_gds(library, cell), cell_lef(library, cell)
    bounds = outline(gds)
    width, height = bounds.width(), bounds.height()
    half = nm(KIT.value("ct.1")) // 2
    cell_box = db.Region(bounds)

    for layer, rail_width in ((MET1, rule("rail.width")), (LI1, rule("rail.li1.width"))):
        shapes = gds(layer)
        edge = rail_width // 2
        for centre in (0, height):
            strip = box(0, centre - edge, width, centre + edge)
            assert (strip - shapes).is_empty(), f"{cell}: no full rail on {layer} at y={centre}"
            for beyond in (centre - edge - 1, centre + edge):
                assert not (box(0, beyond, width, beyond + 1) - shapes).is_empty(), \
                    f"{cell}: rail on {layer} at y={centre} is wider than {rail_width} nm"
        outer = box(0, -edge, width, 0) + box(0, height, width, height + edge)
        assert ((shapes - cell_box) ^ outer).is_empty(), \
            f"{cell}: {layer} outside the outline is not the outer half of the rails"

    met1 = gds(MET1)
    mcon = gds(MCON)
    for centre, name in ((0, "VGND"), (height, "VPWR")):
        rail = db.Box(0, centre - rule("rail.width") // 2, width, centre + rule("rail.width") // 2)
        assert ((met1.interacting(db.Region(rail))) ^ db.Region(rail)).is_empty(), \
            f"{cell}: met1 joined to the {name} rail"
        assert lef["pins"][name]["layers"] == {"met1": [rail]}

        columns = tracks(rule("li1.track.offset"), rule("li1.track.pitch"), width)
        contacts = region(db.Box(x - half, centre - half, x + half, centre + half) for x in columns)
        assert ((mcon & db.Region(rail)) ^ contacts).is_empty(), \
            f"{cell}: mcons on the {name} rail are not one per li1 track"


# wells and implants

@pytest.mark.parametrize("cell", CELLS)
def test_nwell(cell, library):
    gds = cell_gds(library, cell)
    bounds = outline(gds)
    overhang = rule("nwell.overhang")
    expected = box(-overhang, rule("nwell.edge"), bounds.width() + overhang,
                   bounds.height() + overhang)
    assert (gds(NWELL) ^ expected).is_empty(), \
        f"{cell}: nwell is {gds(NWELL).bbox()}, expected {expected.bbox()}"


@pytest.mark.parametrize("cell", CELLS)
def test_implants(cell, library):
    gds = cell_gds(library, cell)
    bounds = outline(gds)
    width, height = bounds.width(), bounds.height()
    edge, overhang = rule("implant.edge"), rule("implant.overhang")
    nsdm, psdm = gds(NSDM), gds(PSDM)

    if cell == "TAP":
        assert (nsdm & psdm).is_empty(), "TAP: nsdm and psdm overlap"
        assert (box(0, -overhang, width, height + overhang) - (nsdm + psdm)).is_empty(), \
            "TAP: nsdm and psdm leave part of the outline uncovered"
    else:
        assert (nsdm ^ box(0, -overhang, width, edge)).is_empty(), f"{cell}: nsdm is {nsdm.bbox()}"
        assert (psdm ^ box(0, edge, width, height + overhang)).is_empty(), \
            f"{cell}: psdm is {psdm.bbox()}"


# pin access

@pytest.mark.parametrize("cell", CELLS)
def test_pin_access(cell, library):
    lef = cell_lef(library, cell)
    signals = [name for name, pin in lef["pins"].items() if pin["use"] == "SIGNAL"]
    blocked = [name for name in signals if not access_points(lef, name)]
    assert not blocked, f"{cell}: no access point on pin {', '.join(blocked)}"


PLANTED = {
    "OFF_TRACK": [],
    "ON_TRACK": [(240, 1295), (240, 1665)],
    "SPLIT": [(240, 1295)],
    "BLOCKED": [],
    "BLOCKED_OBS": [],
    "AT_SPACING": [(240, 1295)],
}


@pytest.mark.parametrize("macro, expected", PLANTED.items())
def test_planted_access(macro, expected):
    assert access_points(read_lef(CASES / "access.lef")[macro], "A") == expected
