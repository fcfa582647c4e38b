import dataclasses
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from ubchain import ROOT, UbchainError, pending
from ubchain import rules as rule_tables

RULE_FILES = [ROOT / "rules" / "sky130_cells.csv", ROOT / "rules" / "ubchain_template.csv"]
VIAS = ("L1M1_PR", "M1M2_PR")
# LEF's pin uses; a pin without a USE line is a signal pin, as the LEF reference defaults it
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
SUPPLIES = ("POWER", "GROUND")
# what a macro may hold besides pins and obstructions
IGNORED = {"CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "SITE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"}


@dataclasses.dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict
    uses: dict
    obstructions: dict


@dataclasses.dataclass(frozen=True)
class Point:
    x: float
    y: float
    leaves: str


def numbers(words, count, where):
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) != count or not all(map(math.isfinite, values)):
        raise UbchainError(f"{where}: expected {count} numbers, found {' '.join(words)!r}")
    return values


def read_lef(path):
    """The one macro of a cell's LEF: pin shapes and obstructions by layer, as (x0, y0, x1, y1) in um."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise UbchainError(f"{path}: cannot read ({error.strerror})") from None
    macro, pin, layer, block = None, None, None, None
    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = raw.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        head = words[0]
        if head == "MACRO":
            if macro is not None:
                raise UbchainError(f"{where}: a second MACRO")
            macro = Macro(words[1] if len(words) > 1 else "", 0.0, 0.0, {}, {}, {})
        elif macro is None:
            if head not in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "END"):
                raise UbchainError(f"{where}: {head} before any MACRO")
        elif head == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise UbchainError(f"{where}: SIZE is not 'SIZE width BY height'")
            macro.width, macro.height = numbers([words[1], words[3]], 2, where)
        elif head == "PIN":
            if len(words) != 2:
                raise UbchainError(f"{where}: PIN is not 'PIN name'")
            pin, block, layer = words[1], "pin", None
            if pin in macro.pins:
                raise UbchainError(f"{where}: a second PIN {pin}")
            macro.pins[pin] = {}
        elif head == "USE" and block == "pin":
            if len(words) != 2 or words[1] not in USES:
                given = " ".join(words[1:]) or "empty"
                raise UbchainError(f"{where}: pin {pin}'s USE is {given}, not one of {', '.join(USES)}")
            if pin in macro.uses:
                raise UbchainError(f"{where}: a second USE for pin {pin}")
            macro.uses[pin] = words[1]
        elif head == "DIRECTION" or head == "PORT" or head in IGNORED:
            continue
        elif head == "OBS":
            block, layer = "obs", None
        elif head == "LAYER":
            if block is None:
                raise UbchainError(f"{where}: LAYER outside a pin or OBS")
            layer = words[1]
        elif head == "RECT":
            if layer is None:
                raise UbchainError(f"{where}: RECT before a LAYER")
            x0, y0, x1, y1 = numbers(words[1:], 4, where)
            if x1 <= x0 or y1 <= y0:
                raise UbchainError(f"{where}: RECT {' '.join(words[1:])} is empty")
            shapes = macro.pins[pin] if block == "pin" else macro.obstructions
            shapes.setdefault(layer, []).append((x0, y0, x1, y1))
        elif head == "END":
            if len(words) == 1:
                layer = None if block == "obs" else layer
                block = None if block == "obs" else block
            elif words[1] == pin:
                pin, block, layer = None, None, None
            elif words[1] == macro.name:
                block = "done"
        else:
            raise UbchainError(f"{where}: cannot read {head}")
    if macro is None or block != "done":
        raise UbchainError(f"{path}: no whole MACRO")
    if macro.width <= 0 or macro.height <= 0:
        raise UbchainError(f"{path}: {macro.name} has no SIZE")
    return macro


def read_vias(path, names=VIAS):
    """{via: {layer: box}} of the named fixed vias of a technology LEF."""
    text = Path(path).read_text()
    found = {}
    for name in names:
        match = re.search(rf"^VIA {name}\b.*?$(.*?)^END {name}\s*$", text, re.M | re.S)
        if not match:
            raise UbchainError(f"{path}: no VIA {name}")
        shapes, layer = {}, None
        for line in match[1].splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                shapes[layer] = tuple(numbers(words[1:], 4, f"{path}: VIA {name}"))
        found[name] = shapes
    return found


def moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def distance(a, b):
    """Euclidean gap between two boxes; 0 where they touch or overlap."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def clear(box, others, spacing):
    # rounding slack only: a gap drawn at exactly the rule passes, one a nanometre short fails
    return all(distance(box, other) >= spacing - 1e-6 for other in others)


def region(boxes):
    return db.Region([db.Box(*(round(value * 1000) for value in box)) for box in boxes]).merged()


def covered(box, shapes):
    return (region([box]) - shapes).is_empty()


class Grid:
    def __init__(self, table):
        value = table.value
        self.spacing = value("m1.2")
        self.width = value("m1.1")
        pitch, offset = value("met1.track.pitch"), value("met1.track.offset")
        height = value("row.height")
        count = int(round((height - offset) / pitch)) + 1
        # the first and last tracks lie under the rails
        self.tracks = [offset + index * pitch for index in range(count)][1:-1]
        self.column_pitch, self.column_offset = value("li1.track.pitch"), value("li1.track.offset")

    def columns(self, width):
        count = int(math.floor((width - self.column_offset) / self.column_pitch + 1e-9)) + 1
        return [self.column_offset + index * self.column_pitch for index in range(count)]


def access_points(macro, pin, vias, grid):
    """Every point of the grid where L1M1_PR lands on the pin's li1, its met1 keeps m1.2 from the cell's other
    met1, and the route leaves by M1M2_PR there or along a free stretch of the track."""
    shapes = macro.pins[pin]
    if "li1" not in shapes:
        return []
    li1 = region(shapes["li1"])
    others = list(macro.obstructions.get("met1", []))
    for name, layers in macro.pins.items():
        if name != pin:
            others += layers.get("met1", [])
    landing, pad, up = vias["L1M1_PR"]["li1"], vias["L1M1_PR"]["met1"], vias["M1M2_PR"]["met1"]
    columns = grid.columns(macro.width)
    points = []
    for y in grid.tracks:
        for x in columns:
            if not covered(moved(landing, x, y), li1) or not clear(moved(pad, x, y), others, grid.spacing):
                continue
            if clear(moved(up, x, y), others, grid.spacing):
                points.append(Point(x, y, "up"))
                continue
            leaves = along(macro, x, y, columns, up, others, grid)
            if leaves:
                points.append(Point(x, y, leaves))
    return points


def along(macro, x, y, columns, up, others, grid):
    """How a route leaves (x, y) along its track: to a column where M1M2_PR fits, or to a side of the cell."""
    half = grid.width / 2
    for step in (-1, 1):
        targets = [column for column in columns if (column - x) * step > 0]
        targets.sort(key=lambda column: abs(column - x))
        for target in targets:
            wire = (min(x, target), y - half, max(x, target), y + half)
            if not clear(wire, others, grid.spacing):
                break
            if clear(moved(up, target, y), others, grid.spacing):
                return f"along to {target:.3f}"
        else:
            edge = 0.0 if step < 0 else macro.width
            wire = (min(x, edge), y - half, max(x, edge), y + half)
            if clear(wire, others, grid.spacing):
                return "along to the edge"
    return ""


def signal_pins(macro):
    """Every pin but the POWER and GROUND ones (the rails and, as ubchain's LEF writes them, the wells)."""
    return [pin for pin in macro.pins if macro.uses.get(pin, "SIGNAL") not in SUPPLIES]


def judge_cell(macro, vias, grid):
    """{pin: (points, passes)}: a signal pin passes with access points on two different tracks."""
    found = {}
    for pin in signal_pins(macro):
        points = access_points(macro, pin, vias, grid)
        found[pin] = (points, len({point.y for point in points}) >= 2)
    return found


def check(paths, technology, stream=sys.stdout, pending_text=None):
    """Judge every cell's LEF; a failing cell must stand in signoff/pending as brief:pins:CELL, a passing one must
    not. Returns the exit status."""
    if not paths:
        raise UbchainError("pins: name at least one LEF")
    grid = Grid(rule_tables.load_all(RULE_FILES))
    vias = read_vias(technology)
    listed = pending.keys(pending_text)
    errors = []
    for path in paths:
        macro = read_lef(path)
        verdicts = judge_cell(macro, vias, grid)
        failing = [pin for pin, (_, passes) in verdicts.items() if not passes]
        for pin, (points, passes) in verdicts.items():
            tracks = sorted({point.y for point in points})
            text = ", ".join(f"({point.x:.2f}, {point.y:.3f})" for point in points) or "none"
            print(f"pins: {macro.name:<9} {pin:<7} {'pass' if passes else 'FAIL'}  {len(points)} points on "
                  f"{len(tracks)} tracks: {text}", file=stream)
        what = f"pins: {macro.name}" + (f" ({', '.join(failing)})" if failing else "")
        error = pending.disagreement(f"brief:pins:{macro.name}", bool(failing), listed, what)
        if error:
            errors.append(error)
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0
