from pathlib import Path

import klayout.db as db

from ubchain import UbchainError
from ubchain.layout import LAYERS, read_top, um

CLASSES = {"TAP": "CORE WELLTAP", "FILL_1": "CORE SPACER"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "P": "INOUT", "G": "INOUT"}
USES = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
PIN_LAYERS = {"li1": "li1", "met1": "met1", "nwell": "nwell", "pwell": "pwell"}


def pin_info(cdl_path):
    """Port order and direction letters from the CDL's *.PININFO line."""
    for line in Path(cdl_path).read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            pairs = [word.split(":") for word in line.split()[1:]]
            return [(name, letter.upper()) for name, letter in pairs]
    raise UbchainError(f"{cdl_path}: no *.PININFO line")


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.num_points() != 4 or db.Polygon(box) != part:
                raise UbchainError(f"a pin or obstruction shape is not Manhattan: {part}")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def rect_line(box):
    return (f"        RECT {um(box.left):.3f} {um(box.bottom):.3f} "
            f"{um(box.right):.3f} {um(box.top):.3f} ;")


def labelled(layout, cell, shape_layer, label_layer, name):
    """Shapes of shape_layer that hold a label called name."""
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[shape_layer])))
    points = []
    for shape in cell.shapes(layout.layer(*LAYERS[label_layer])).each():
        if shape.is_text() and shape.text.string == name:
            points.append(shape.text.trans.disp)
    if not points:
        return db.Region()
    picked = db.Region()
    for polygon in shapes.merged().each():
        if any(polygon.inside(point) for point in points):
            picked.insert(polygon)
    return picked


def antenna_areas(layout, cell, ports):
    """{port: (gate area, diffusion area)} in um² of the nets that the labelled signal ports sit on: the poly
    over diffusion of each gate the net drives, and the source and drain diffusion the net touches."""
    def layer(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    poly, diffusion, licon, li1, mcon, met1 = (layer(name) for name in ("poly", "diff", "licon1", "li1", "mcon",
                                                                        "met1"))
    channel = diffusion & poly
    terminal = diffusion - poly
    l2n.register(terminal, "terminal")
    for part in (poly, terminal, licon, li1, mcon, met1):
        l2n.connect(part)
    for lower, upper in ((poly, licon), (terminal, licon), (licon, li1), (li1, mcon), (mcon, met1)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    found = {}
    labels = cell.shapes(layout.layer(*LAYERS["li1.label"]))
    for shape in labels.each():
        if not shape.is_text() or shape.text.string not in ports:
            continue
        net = l2n.probe_net(li1, shape.text.trans.disp)
        if net is None:
            raise UbchainError(f"{cell.name}: the label {shape.text.string} lies on no li1")
        gate = (l2n.shapes_of_net(net, poly, True) & channel).area()
        touched = l2n.shapes_of_net(net, terminal, True).area()
        found[shape.text.string] = (gate * layout.dbu ** 2, touched * layout.dbu ** 2)
    return found


def write_lef(gds_path, cdl_path, lef_path, site_name, height):
    layout, cell = read_top(gds_path)
    name = cell.name
    outline = db.Region(cell.shapes(layout.layer(*LAYERS["prBndry"]))).bbox()
    if outline.empty():
        raise UbchainError(f"{gds_path}: no prBndry outline")
    if abs(um(outline.height()) - height) > 1e-9:
        raise UbchainError(f"{gds_path}: outline is {um(outline.height())} high, not {height}")

    signals = [port for port, letter in pin_info(cdl_path) if letter in "IO"]
    antennas = antenna_areas(layout, cell, signals)
    missing = [port for port in signals if port not in antennas]
    if missing:
        raise UbchainError(f"{gds_path}: no li1 label for {', '.join(missing)}")

    pin_shapes = {}
    pinned = {"li1": db.Region(), "met1": db.Region()}
    for port, letter in pin_info(cdl_path):
        shapes = []
        for layer in ("li1", "met1"):
            region = labelled(layout, cell, layer + ".pin", layer + ".label", port)
            if not region.is_empty():
                shapes.append((layer, region))
                pinned[layer] += region
        if port == "VPB":
            shapes.append(("nwell", labelled(layout, cell, "nwell.pin", "nwell.label", port)))
        if port == "VNB":
            shapes.append(("pwell", labelled(layout, cell, "pwell.pin", "pwell.label", port)))
        if not any(not region.is_empty() for _, region in shapes):
            raise UbchainError(f"{gds_path}: port {port} has no labelled pin shape")
        pin_shapes[port] = (letter, shapes)

    lines = [
        f"# written by ubchain build from the layout of {name}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(name, 'CORE')} ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(outline.width()):.3f} BY {um(outline.height()):.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]
    for port, (letter, shapes) in pin_shapes.items():
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTIONS[letter]} ;",
                  f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        if letter == "I":
            lines.append(f"    ANTENNAGATEAREA {antennas[port][0]:.4f} ;")
        if letter == "O":
            lines.append(f"    ANTENNADIFFAREA {antennas[port][1]:.4f} ;")
        lines.append("    PORT")
        for layer, region in shapes:
            if region.is_empty():
                continue
            lines.append(f"      LAYER {PIN_LAYERS[layer]} ;")
            lines += [rect_line(box) for box in rectangles(region)]
        lines += ["    END", f"  END {port}"]

    obstruction = []
    for layer in ("li1", "mcon", "met1"):
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
        if layer in pinned:
            drawn -= pinned[layer]
        if not drawn.is_empty():
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += [rect_line(box) for box in rectangles(drawn)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]

    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text("\n".join(lines))
    return lef_path


def write_site(path, site_name, width, height):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        "# written by ubchain build from rules/ubchain_template.csv; do not edit",
        "VERSION 5.8 ;",
        f"SITE {site_name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        f"END {site_name}",
        "",
        "END LIBRARY",
        "",
    ]))
    return path
