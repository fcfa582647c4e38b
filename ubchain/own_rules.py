import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ubchain import ROOT, UbchainError
from ubchain import rules as rule_tables
from ubchain.build import CELLS
from ubchain.layout import LAYERS, read_top

TABLE = ROOT / "rules" / "sky130_cells.csv"
TAP = "TAP"
BLOCK_NAME = "inc16_arb8"
REPORT = Path("own_rules") / "report.txt"


@dataclass(order=True)
class Finding:
    value: float
    x: float
    y: float
    text: str = field(default="", compare=False)


def worst(findings):
    """The least figure; equal figures go to the lower left."""
    if not findings:
        raise UbchainError("own rules: no finding to rank")
    return min(findings)


@dataclass
class Result:
    rule: str
    layout: str
    status: str
    detail: str

    def line(self, width=34):
        return f"{self.rule:<11} {self.layout:<{width}} {self.status:<13} {self.detail}".rstrip()


class Sample:
    """One layout under test: a cell, a row arrangement or the routed block."""

    def __init__(self, name, layout, cell, open_edges=True):
        self.name = name
        self.layout = layout
        self.cell = cell
        self.open_edges = open_edges
        self.dbu = layout.dbu
        self.cache = {}

    def drawn(self, name):
        if name not in self.cache:
            number, datatype = LAYERS[name]
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.cache[name] = region
        return self.cache[name]

    def shapes(self, name):
        return self.drawn(name).count()

    def derived(self, name):
        if name in self.cache:
            return self.cache[name]
        drawn = self.drawn
        if name == "gate":
            region = drawn("poly") & drawn("diff")
        elif name == "pgate":
            region = self.derived("gate") & drawn("psdm")
        elif name == "ntap":
            region = drawn("tap") & drawn("nsdm")
        elif name == "ptap":
            region = drawn("tap") & drawn("psdm")
        elif name == "poly_licon":
            region = drawn("licon1").interacting(drawn("poly"))
        else:
            raise UbchainError(f"own rules: no derived layer {name}")
        self.cache[name] = region
        return region

    def layer(self, name):
        return self.derived(name) if name not in LAYERS else self.drawn(name)

    def outline(self):
        return self.drawn("prBndry").bbox()

    def um(self, value):
        return value * self.dbu

    def units(self, value):
        return int(round(value / self.dbu))

    def at(self, box, value, text=""):
        centre = box.center()
        # figures to 1e-6 so that a product of dbu lands on the table's value
        return Finding(round(value, 6), round(self.um(centre.x), 3), round(self.um(centre.y), 3), text)


# measurements

def outside(sample, outer, inner):
    """Shapes of inner not inside outer, each with how far it sticks out (negative)."""
    findings = []
    for polygon in inner.not_inside(outer).each():
        piece = (db.Region(polygon) - outer).bbox()
        findings.append(sample.at(polygon.bbox(), -sample.um(min(piece.width(), piece.height()))))
    return findings


def overlap(sample, subject, other):
    findings = []
    for polygon in (subject & other).each():
        box = polygon.bbox()
        findings.append(sample.at(box, -sample.um(min(box.width(), box.height())), "overlap"))
    return findings


def enclosure(sample, outer, inner, limit):
    findings = outside(sample, outer, inner)
    if limit > 0:
        for pair in outer.enclosing_check(inner, sample.units(limit)).each():
            findings.append(sample.at(pair.bbox(), sample.um(pair.distance())))
    return findings


def side_enclosure(sample, outer, box, side, limit):
    reach = sample.units(limit)
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    strip = {"left": db.Box(left - reach, bottom, left, top),
             "right": db.Box(right, bottom, right + reach, top),
             "bottom": db.Box(left, bottom - reach, right, bottom),
             "top": db.Box(left, top, right, top + reach)}[side]
    gap = db.Region(strip) - outer
    if gap.is_empty():
        return limit
    near = gap.bbox()
    distance = {"left": left - near.right, "right": near.left - right,
                "bottom": bottom - near.top, "top": near.bottom - top}[side]
    return sample.um(distance)


def corner_enclosure(sample, outer, inner, limit):
    """Enclosure of each cut by at least limit on one of every two adjacent sides."""
    findings = outside(sample, outer, inner)
    inside = inner.inside(outer)
    reach = sample.units(limit)
    failed = {}
    for side in ("left", "right", "bottom", "top"):
        strips = db.Region()
        strips.merged_semantics = False
        owner = {}
        for polygon in inside.each():
            box = polygon.bbox()
            strip = {"left": db.Box(box.left - reach, box.bottom, box.left, box.top),
                     "right": db.Box(box.right, box.bottom, box.right + reach, box.top),
                     "bottom": db.Box(box.left, box.bottom - reach, box.right, box.bottom),
                     "top": db.Box(box.left, box.top, box.right, box.top + reach)}[side]
            strips.insert(strip)
            owner[(strip.left, strip.bottom, strip.right, strip.top)] = box
        for polygon in strips.not_inside(outer).each():
            strip = polygon.bbox()
            box = owner[(strip.left, strip.bottom, strip.right, strip.top)]
            failed.setdefault((box.left, box.bottom, box.right, box.top), set()).add(side)
    for key, sides in failed.items():
        # a corner fails when both of its sides fall short
        if not (sides & {"left", "right"} and sides & {"bottom", "top"}):
            continue
        box = db.Box(*key)
        value = {side: side_enclosure(sample, outer, box, side, limit)
                 for side in ("left", "right", "bottom", "top")}
        corner = min(max(value[a], value[b]) for a in ("left", "right") for b in ("bottom", "top"))
        findings.append(sample.at(box, corner))
    return findings


def separation(sample, subject, other, limit):
    findings = overlap(sample, subject, other)
    for pair in subject.separation_check(other, sample.units(limit)).each():
        findings.append(sample.at(pair.bbox(), sample.um(pair.distance())))
    return findings


def spacing(sample, subject, limit):
    return [sample.at(pair.bbox(), sample.um(pair.distance()))
            for pair in subject.space_check(sample.units(limit)).each()]


def closed(sample, polygons):
    """Polygons that do not reach the outline: one that does continues in a neighbour."""
    if not sample.open_edges:
        return list(polygons), 0
    frame = sample.outline()
    if frame.empty():
        raise UbchainError(f"own rules: {sample.name} has no prBndry, so its outline is unknown")
    inner = frame.enlarged(-1, -1)
    kept = [polygon for polygon in polygons if polygon.bbox().inside(inner)]
    return kept, len(polygons) - len(kept)


def areas(sample, region):
    kept, reaching = closed(sample, list(region.merged().each()))
    return [sample.at(polygon.bbox(), sample.um(sample.um(polygon.area()))) for polygon in kept], reaching


def holes(sample, region):
    return [sample.at(polygon.bbox(), sample.um(sample.um(polygon.area())))
            for polygon in region.merged().holes().each()]


# rules

@dataclass
class Measure:
    findings: list
    count: int
    noun: str
    least: bool = False
    reaching: int = 0


def unconnected(sample):
    """licon.16: every tap, and every diffusion end beside one gate, holds a licon."""
    licon = sample.drawn("licon1")
    gate = sample.derived("gate")
    taps = sample.drawn("tap").merged()
    pieces = sample.drawn("diff") - sample.drawn("poly")
    ends = pieces.not_interacting(gate, 2)
    findings = [sample.at(polygon.bbox(), 0.0, "tap without licon") for polygon in taps.not_covering(licon).each()]
    findings += [sample.at(polygon.bbox(), 0.0, "diffusion without licon") for polygon in ends.not_covering(licon).each()]
    return findings


def bent_gates(sample):
    return [sample.at(polygon.bbox(), 0.0, f"gate of {polygon.num_points()} corners")
            for polygon in sample.derived("gate").merged().non_rectangles().each()]


def area_measure(sample, layer, limit):
    found, reaching = areas(sample, sample.drawn(layer))
    return Measure(found, len(found), f"closed {layer} shapes", least=True, reaching=reaching)


def hole_measure(sample, layers, limit):
    found = []
    for layer in layers:
        found += holes(sample, sample.drawn(layer))
    return Measure(found, len(found), "holes", least=True)


# name: subject layer, layers it needs, measurement
RULES = {
    "ct.4": ("mcon", ("li1",), lambda s, v: Measure(
        enclosure(s, s.drawn("li1"), s.drawn("mcon"), v), s.shapes("mcon"), "mcon")),
    "li.5.-": ("licon1", ("li1",), lambda s, v: Measure(
        corner_enclosure(s, s.drawn("li1"), s.drawn("licon1"), v), s.shapes("licon1"), "licon")),
    "li.6.-": ("li1", (), lambda s, v: area_measure(s, "li1", v)),
    "m1.15": ("mcon", ("met1",), lambda s, v: Measure(
        corner_enclosure(s, s.drawn("met1"), s.drawn("mcon"), v), s.shapes("mcon"), "mcon")),
    "npc.2": ("npc", (), lambda s, v: Measure(
        spacing(s, s.drawn("npc").merged(), v), s.drawn("npc").merged().count(), "npc shapes")),
    "npc.4": ("npc", ("poly", "diff"), lambda s, v: Measure(
        separation(s, s.drawn("npc"), s.derived("gate"), v), s.drawn("npc").merged().count(), "npc shapes")),
    "difftap.10": ("ntap", ("nwell",), lambda s, v: Measure(
        enclosure(s, s.drawn("nwell"), s.derived("ntap"), v), s.derived("ntap").count(), "n taps")),
    "difftap.11": ("ptap", ("nwell",), lambda s, v: Measure(
        separation(s, s.derived("ptap"), s.drawn("nwell"), v), s.derived("ptap").count(), "p taps")),
    "hvtp.3": ("hvtp", (), lambda s, v: Measure(
        enclosure(s, s.drawn("hvtp"), s.derived("pgate").interacting(s.drawn("hvtp")), v),
        s.derived("pgate").interacting(s.drawn("hvtp")).count(), "pfet gates")),
    "hvtp.5": ("hvtp", (), lambda s, v: area_measure(s, "hvtp", v)),
    "hvtp.6": ("hvtp", (), lambda s, v: hole_measure(s, ("hvtp",), v)),
    "n/psd.10a": ("nsdm", (), lambda s, v: area_measure(s, "nsdm", v)),
    "n/psd.10b": ("psdm", (), lambda s, v: area_measure(s, "psdm", v)),
    "n/psd.11": ("nsdm", ("psdm",), lambda s, v: hole_measure(s, ("nsdm", "psdm"), v)),
    "licon.16": (("tap", "diff"), ("licon1",), lambda s, v: Measure(
        unconnected(s), s.drawn("tap").merged().count() + s.drawn("diff").merged().count(),
        "taps and diffusions")),
    "licon.18": ("poly_licon", ("npc",), lambda s, v: Measure(
        outside(s, s.drawn("npc"), s.derived("poly_licon")), s.derived("poly_licon").count(), "poly licons")),
    "poly.11": ("gate", (), lambda s, v: Measure(
        bent_gates(s), s.derived("gate").merged().count(), "gates")),
    "licon.9": ("poly_licon", ("psdm",), lambda s, v: Measure(
        separation(s, s.derived("poly_licon"), s.drawn("psdm"), v), s.derived("poly_licon").count(),
        "poly licons")),
}

# rules without a figure
UNMEASURED = ("licon.16", "licon.18", "poly.11")


def limits(table, path=TABLE):
    values = {}
    for name in RULES:
        if name not in table:
            raise UbchainError(f"own rules: rule {name} is not in {path}")
        values[name] = None if name in UNMEASURED else table.value(name)
    return values


def judge(sample, name, limit):
    subject, needs, measure = RULES[name]
    subjects = subject if isinstance(subject, tuple) else (subject,)
    subject = " and ".join(subjects)
    count = sum(sample.layer(layer).count() for layer in subjects)
    if count == 0:
        return Result(name, sample.name, "nothing drawn", f"0 {subject} shapes")
    absent = [layer for layer in needs if sample.shapes(layer) == 0]
    if absent:
        return Result(name, sample.name, "FAIL", f"no {', '.join(absent)} drawn, which the rule needs "
                                                 f"({count} {subject} shapes)")
    result = measure(sample, limit)
    if result.least:
        failing = [finding for finding in result.findings if finding.value < round(limit, 6)]
    else:
        failing = result.findings
    if failing:
        least = worst(failing)
        figure = f"{least.value:.4g}" + (" um2" if result.least else " um" if limit is not None else "")
        text = f" {least.text}" if least.text else ""
        return Result(name, sample.name, "FAIL",
                      f"worst {figure}{text} at ({least.x:.3f}, {least.y:.3f}), "
                      f"{len(failing)} of {result.count} {result.noun}")
    if result.count == 0:
        # drawn, but nothing closed: shapes reaching the outline are judged in the arrangements
        reach = f", {result.reaching} reaching the outline" if result.reaching else ""
        return Result(name, sample.name, "not measured", f"no {result.noun} in {count} {subject} shapes{reach}")
    if result.least:
        least = worst(result.findings)
        return Result(name, sample.name, "PASS", f"least {least.value:.4f} um2 of {result.count} {result.noun}"
                                                 f" at ({least.x:.3f}, {least.y:.3f})")
    return Result(name, sample.name, "PASS", f"{result.count} {result.noun}")


def run_rules(sample, values):
    return [judge(sample, name, values[name]) for name in RULES]


# layouts

def read_gds(path):
    try:
        return read_top(path)
    except UbchainError as error:
        raise UbchainError(f"own rules: {error}") from None


class Library:
    """The cells of a build folder in one layout, so that rows can place them."""

    def __init__(self, paths):
        self.layout = db.Layout()
        self.cells = {}
        self.widths = {}
        heights = set()
        for name, path in paths.items():
            source, top = read_gds(path)
            if not self.cells:
                self.layout.dbu = source.dbu
            cell = self.layout.create_cell(name)
            cell.copy_tree(top)
            self.cells[name] = cell
            sample = Sample(name, self.layout, cell)
            frame = sample.outline()
            if frame.empty():
                raise UbchainError(f"own rules: {path} has no prBndry")
            if frame.left != 0 or frame.bottom != 0:
                raise UbchainError(f"own rules: {path}'s prBndry does not start at the origin")
            self.widths[name] = frame.width()
            heights.add(frame.height())
        if len(heights) > 1:
            raise UbchainError(f"own rules: the cells' prBndry heights differ ({sorted(heights)} dbu)")
        self.height = heights.pop() if heights else 0

    def sample(self, name):
        return Sample(name, self.layout, self.cells[name])

    def place(self, top, name, x, row, mirrored):
        """Rows share rails: row 0 upright, rows 1 and -1 flipped above and below."""
        if row == 0:
            trans = db.Trans(db.Trans.R0, x, 0)
        else:
            trans = db.Trans(db.Trans.M0, x, 2 * self.height if row == 1 else 0)
        if mirrored:
            trans = db.Trans(db.Trans.M90, 0, 0) * trans
        top.insert(db.CellInstArray(self.cells[name].cell_index(), trans))

    def arrangement(self, name, rows, mirrored):
        top = self.layout.create_cell(f"arrangement_{len(self.layout.top_cells())}")
        for row, cells in rows.items():
            for cell, x in cells:
                self.place(top, cell, x, row, mirrored)
        return Sample(name, self.layout, top)


def arrangements(library, row_cells):
    """Every ordered pair around a TAP, and abutting without one, each also mirrored."""
    tap = library.widths[TAP]
    found = []
    for first in row_cells:
        for second in row_cells:
            width = library.widths[first]
            rows = {0: [(first, 0), (TAP, width), (second, width + tap)],
                    1: [(first, tap), (second, tap + width)],
                    -1: [(first, 0), (second, width)]}
            found.append((f"{first} TAP {second}", rows))
    for first in row_cells:
        for second in row_cells:
            width = library.widths[first]
            other = library.widths[second]
            rows = {0: [(first, 0), (second, width)],
                    1: [(second, 0), (first, other)],
                    -1: [(second, 0), (first, other)]}
            found.append((f"{first} {second}", rows))
    for name, rows in found:
        for mirrored in (False, True):
            yield (f"{name} mirrored" if mirrored else name), rows, mirrored


def deck(folder, block=None, table_path=TABLE, report=None):
    """Runs the deck on DIR's cells, the row arrangements and the routed block; returns the results."""
    folder = Path(folder)
    started = time.monotonic()
    try:
        table = rule_tables.load(table_path)
    except rule_tables.RuleError as error:
        raise UbchainError(f"own rules: {error}") from None
    values = limits(table, table_path)

    paths = {name: folder / "gds" / f"{name}.gds" for name in CELLS if (folder / "gds" / f"{name}.gds").is_file()}
    if TAP not in paths:
        raise UbchainError(f"own rules: {folder}/gds holds no {TAP}.gds, which every arrangement holds")
    library = Library(paths)

    results = []
    for name in paths:
        results += run_rules(library.sample(name), values)
    row_cells = [name for name in paths if name != TAP]
    count = 0
    for name, rows, mirrored in arrangements(library, row_cells):
        sample = library.arrangement(name, rows, mirrored)
        results += run_rules(sample, values)
        library.layout.delete_cell(sample.cell.cell_index())
        count += 1
    if block is not None:
        layout, top = read_gds(block)
        results += run_rules(Sample(f"{BLOCK_NAME} (routed)", layout, top, open_edges=False), values)

    elapsed = time.monotonic() - started
    summary = summarise(results, len(paths), count, block is not None, elapsed)
    path = Path(report) if report else folder / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    width = max(len(result.layout) for result in results)
    path.write_text("\n".join([f"# ubchain check wrote this report from {Path(table_path).name}"]
                              + [result.line(width) for result in results] + summary) + "\n")
    unchecked = [rule for rule in RULES if not any(result.rule == rule for result in results)]
    if unchecked:
        raise UbchainError(f"own rules: no layout was checked against {', '.join(unchecked)} (report in {path})")
    return results, summary, path


def summarise(results, cells, arrangement_count, block, elapsed):
    layouts = cells + arrangement_count + (1 if block else 0)
    lines = [f"own rules: {len(RULES)} rules on {cells} cells, {arrangement_count} arrangements"
             f"{' and the routed block' if block else ''} ({layouts} layouts) in {elapsed:.1f} s"]
    failing = {}
    for result in results:
        if result.status == "FAIL":
            failing.setdefault(result.rule, set()).add(result.layout)
    for rule in RULES:
        if rule in failing:
            lines.append(f"own rules: {rule} fails on {len(failing[rule])} of {layouts} layouts")

    # a rule passes only where some layout measured it
    unchecked = []
    for rule in RULES:
        statuses = [result.status for result in results if result.rule == rule]
        if not statuses:
            unchecked.append(rule)
            lines.append(f"own rules: {rule} was checked against no layout, so it is not passed")
        elif all(status == "nothing drawn" for status in statuses):
            lines.append(f"own rules: {rule} has nothing drawn on any layout, so it is not passed")
        elif not any(status in ("PASS", "FAIL") for status in statuses):
            counts = ", ".join(f"{statuses.count(status)} {status}" for status in sorted(set(statuses)))
            lines.append(f"own rules: {rule} was measured on no layout ({counts}), so it is not passed")
    lines.append("own rules: FAIL" if failing or unchecked else "own rules: no violation")
    return lines
