import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ubchain import ROOT, UbchainError
from ubchain import rules as rule_tables

# kit layer numbers, from SKY130 Design Rules, GDS layers
LAYERS = {
    "nwell": (64, 20),
    "hvtp": (78, 44),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "areaid.sc": (81, 4),
    "prBndry": (235, 4),
}

KIT_RULES = ROOT / "rules" / "sky130_cells.csv"
TEMPLATE_RULES = ROOT / "rules" / "ubchain_template.csv"
RULE_FILES = [KIT_RULES, TEMPLATE_RULES]
DBU = 0.001
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def read_top(path):
    """A GDS file's layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise UbchainError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UbchainError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise UbchainError(f"{path} has {len(tops)} top cells, where one is expected")
    return layout, tops[0]


def nm(value):
    return int(round(value / DBU))


def um(value):
    return value * DBU


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


@dataclass(frozen=True)
class Segment:
    gates: list
    nodes: list
    n_widths: list
    p_widths: list

    @property
    def n_width(self):
        return min(self.n_widths)

    @property
    def p_width(self):
        return min(self.p_widths)


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: dict


def read_cdl(path, cell):
    path = Path(path)
    if not path.is_file():
        raise UbchainError(f"{path}: no CDL for {cell}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    devices = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if words[1] != cell:
                raise UbchainError(f"{path}: subcircuit {words[1]} is not {cell}")
            ports = tuple(words[2:])
        elif head.startswith("M"):
            if len(words) < 6:
                raise UbchainError(f"{path}: device line '{line}' is short")
            model = words[5]
            kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}.get(model)
            if kind is None:
                raise UbchainError(f"{path}: {words[0]} uses {model}, which the library does not draw")
            params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line.lower()))
            if "w" not in params or "l" not in params:
                raise UbchainError(f"{path}: {words[0]} has no w or l")
            devices[words[0]] = Device(words[0], kind, words[1], words[2], words[3], words[4],
                                       float(params["w"]), float(params["l"]))
        elif head == ".ENDS":
            break
    if ports is None:
        raise UbchainError(f"{path}: no .SUBCKT {cell}")
    return Schematic(cell, ports, devices)


def inner_point(polygon):
    """A point inside a Manhattan polygon: the centre of its first trapezoid."""
    part = next(iter(polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)))
    centre = part.bbox().center()
    return um(centre.x), um(centre.y)


def shared_width(schematic, kind):
    """The one width of every device of a kind, for cells whose rows are drawn at a single width."""
    widths = {device.width for device in schematic.devices.values() if device.kind == kind}
    if len(widths) != 1:
        raise UbchainError(f"{schematic.name}: the {kind} devices must share one width, not {sorted(widths)}")
    return widths.pop()


class Template:
    def __init__(self, table):
        value = table.value
        self.height = value("row.height")
        self.site = value("site.width")
        self.site_name = table.description("site.name").strip()
        self.met1_pitch = value("met1.track.pitch")
        self.met1_offset = value("met1.track.offset")
        self.li1_pitch = value("li1.track.pitch")
        self.li1_offset = value("li1.track.offset")
        self.rail_width = value("rail.width")
        self.rail_li1 = value("rail.li1.width")
        self.nwell_edge = value("nwell.edge")
        self.nwell_overhang = value("nwell.overhang")
        self.implant_edge = value("implant.edge")
        self.implant_overhang = value("implant.overhang")
        self.ndiff_bottom = value("ndiff.bottom")
        self.pdiff_top = value("pdiff.top")
        self.band_bottom = value("gate.band.bottom")
        self.band_top = value("gate.band.top")

    def track_x(self, index):
        return self.li1_offset + index * self.li1_pitch

    def track_y(self, index):
        return self.met1_offset + index * self.met1_pitch

    def tracks_y(self):
        count = int(round((self.height - self.met1_offset) / self.met1_pitch)) + 1
        return [self.track_y(index) for index in range(count)]


def load_rules(files=None, template=None):
    """The kit tables (default rules/sky130_cells.csv) with the row template's (default rules/ubchain_template.csv)."""
    return rule_tables.load_all([*(files or [KIT_RULES]), template or TEMPLATE_RULES])


class Cell:
    """One cell drawn on the row template, in um."""

    def __init__(self, name, sites, table):
        self.name = name
        self.rules = table
        self.template = Template(table)
        self.sites = sites
        self.width = sites * self.template.site
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.nets = {}
        self.n_diffusions = []

    def rule(self, name):
        return self.rules.value(name)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1, net=None):
        if x1 <= x0 or y1 <= y0:
            raise UbchainError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        shape = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.top.shapes(self.layer(layer)).insert(shape)
        if net is not None:
            self.nets.setdefault((layer, net), db.Region()).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # row frame

    def frame(self, supplies=SUPPLIES):
        t = self.template
        width, height = self.width, t.height
        self.box("prBndry", 0, 0, width, height)
        self.box("areaid.sc", 0, 0, width, height)

        half = t.rail_width / 2
        strip = t.rail_li1 / 2
        for net, y in (("VGND", 0.0), ("VPWR", height)):
            self.box("met1", 0, y - half, width, y + half, net=net)
            self.box("li1", 0, y - strip, width, y + strip, net=net)
            for index in range(self.sites):
                self.cut("mcon", t.track_x(index), y)

        well = t.nwell_overhang
        self.box("nwell", -well, t.nwell_edge, width + well, height + well)
        if "VPB" in supplies:
            self.box("nwell.pin", 0, t.nwell_edge, width, height)
            self.label("nwell.label", "VPB", width / 2, (t.nwell_edge + height) / 2)
        if "VNB" in supplies:
            self.box("pwell.pin", 0, 0, width, t.nwell_edge)
            self.label("pwell.label", "VNB", width / 2, t.nwell_edge / 2)

    def implants(self, nsdm=None, psdm=None):
        """Implants of a logic cell, or the given boxes of a tap cell."""
        t = self.template
        if nsdm is None:
            nsdm = [(0, -t.implant_overhang, self.width, t.implant_edge)]
        if psdm is None:
            psdm = [(0, t.implant_edge, self.width, t.height + t.implant_overhang)]
        for box in nsdm:
            self.box("nsdm", *box)
        for box in psdm:
            self.box("psdm", *box)

    def cut(self, layer, x, y):
        size = self.rule("licon.1") if layer == "licon1" else self.rule("ct.1")
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # devices

    def diffusion(self, kind, x0, x1, width):
        t = self.template
        if kind == "n":
            y0, y1 = t.ndiff_bottom, t.ndiff_bottom + width
            self.n_diffusions.append((x0, x1, y1))
        else:
            y0, y1 = t.pdiff_top - width, t.pdiff_top
        self.box("diff", x0, y0, x1, y1)
        return y0, y1

    def gate(self, x, n_range, p_range):
        """Vertical poly from below the n diffusion to above the p diffusion."""
        half = self.rule("poly.1a") / 2
        endcap = self.rule("poly.8")
        self.box("poly", x - half, n_range[0] - endcap, x + half, p_range[1] + endcap)

    def contact_offset(self):
        """Distance from a gate's centre to the centre of a diffusion contact beside it."""
        return self.rule("poly.1a") / 2 + self.rule("licon.11a") + self.rule("licon.1") / 2

    def stack(self, x, y0, y1, count=None):
        """Licons centred on x, spread between y0 and y1; returns the (bottom, top) span."""
        size = self.rule("licon.1")
        pitch = size + self.rule("licon.2")
        fits = int((y1 - y0 - size) / pitch + 1e-9) + 1
        count = fits if count is None else min(count, fits)
        if count < 1:
            raise UbchainError(f"{self.name}: no room for a licon at x = {x:.3f}")
        used = size + (count - 1) * pitch
        start = round((y0 + (y1 - y0 - used) / 2) * 200) / 200
        for index in range(count):
            self.cut("licon1", x, start + index * pitch + size / 2)
        return start, start + used

    def middle_licon(self):
        """Centre of a band licon: mid band, but licon.9 clear of the psdm above the implant edge."""
        t = self.template
        highest = t.implant_edge - self.rule("licon.9") - self.rule("licon.1") / 2
        return min((t.band_bottom + t.band_top) / 2, highest)

    def bridge(self, x0, x1, low=False):
        """Poly between two gates at the height of a pad's poly, or of a low pad's."""
        centre = self.template.track_y(3) if low else self.middle_licon()
        reach = self.rule("licon.1") / 2 + self.rule("licon.8a")
        half = self.rule("poly.1a") / 2
        self.box("poly", x0 - half, centre - reach, x1 + half, centre + reach)

    def npc_band(self):
        """npc over the middle licons across the whole cell, so that abutting bands merge."""
        centre = self.middle_licon()
        half = self.rule("licon.1") / 2 + self.rule("licon.15")
        self.box("npc", 0, centre - half, self.width, centre + half)

    # routing rows: every li1 row is centred on a met1 track

    def row(self, name):
        """li1 row by name: n and p channels, and the low and high rows of the gate band."""
        index = {"n": 2, "low": 3, "high": 4, "p": 5}[name]
        y = self.template.track_y(index)
        half = self.rule("li.1.-") / 2
        return y - half, y + half

    def gate_limits(self):
        """Highest n and lowest p gate edge beside the band's licons and npc."""
        t = self.template
        licon = self.middle_licon() - self.rule("licon.1") / 2
        npc = licon - self.rule("licon.15")
        n_top = min(licon - self.rule("licon.14"), npc - self.rule("npc.4"))
        return n_top, t.nwell_edge + self.rule("difftap.8")

    def segment(self, gates, n_width, p_width):
        """One diffusion island of each kind under gates at the given centres.

        A width may be a list with one entry a gate; the diffusion then steps
        at the contact between two gates of different widths. Returns the gate
        centres, the contact centres (ends and between gates) and, for each
        contact, the narrower width beside it.
        """
        offset = self.contact_offset()
        nodes = [gates[0] - offset]
        nodes += [(left + right) / 2 for left, right in zip(gates, gates[1:])]
        nodes.append(gates[-1] + offset)
        reach = self.rule("licon.1") / 2 + self.rule("licon.5a")
        margin = self.rule("difftap.3") / 2
        if nodes[0] - reach < margin - 1e-9 or nodes[-1] + reach > self.width - margin + 1e-9:
            raise UbchainError(f"{self.name}: diffusion from {nodes[0] - reach:.3f} to "
                               f"{nodes[-1] + reach:.3f} leaves the cell")
        n_widths = n_width if isinstance(n_width, list) else [n_width] * len(gates)
        p_widths = p_width if isinstance(p_width, list) else [p_width] * len(gates)
        n_top, p_bottom = self.gate_limits()
        if self.template.ndiff_bottom + max(n_widths) > n_top + 1e-9 or \
                self.template.pdiff_top - max(p_widths) < p_bottom - 1e-9:
            raise UbchainError(f"{self.name}: diffusion too wide beside the gate band")
        # a step keeps poly.7 of diffusion beyond the wider gate
        overhang = self.rule("poly.7") + self.rule("poly.1a") / 2
        for widths, kind in ((n_widths, "n"), (p_widths, "p")):
            bounds = [nodes[0] - reach] + nodes[1:-1] + [nodes[-1] + reach]
            for index in range(1, len(gates)):
                left, right = widths[index - 1], widths[index]
                if left > right:
                    bounds[index] = gates[index - 1] + overhang
                elif right > left:
                    bounds[index] = gates[index] - overhang
            for index in range(len(gates)):
                self.diffusion(kind, bounds[index], bounds[index + 1], widths[index])
        for index, x in enumerate(gates):
            n_range = (self.template.ndiff_bottom, self.template.ndiff_bottom + n_widths[index])
            p_range = (self.template.pdiff_top - p_widths[index], self.template.pdiff_top)
            self.gate(x, n_range, p_range)
        n_nodes = [n_widths[0]] + [min(a, b) for a, b in zip(n_widths, n_widths[1:])] + [n_widths[-1]]
        p_nodes = [p_widths[0]] + [min(a, b) for a, b in zip(p_widths, p_widths[1:])] + [p_widths[-1]]
        return Segment(list(gates), nodes, n_nodes, p_nodes)

    def pitches(self, first, *steps):
        """Gate centres from a first centre and the steps between them."""
        centres = [first]
        for step in steps:
            centres.append(centres[-1] + step)
        return centres

    def window(self, kind, width):
        """Licon window of a diffusion, kept licon.5c from its long edges."""
        margin = self.rule("licon.5c")
        t = self.template
        if kind == "n":
            return t.ndiff_bottom + margin, t.ndiff_bottom + width - margin
        return t.pdiff_top - width + margin, t.pdiff_top - margin

    def rail_contact(self, kind, x, width, net, under_channel=True):
        """Licons from the rail side, tied to the rail by a narrow li1 strap."""
        overlap = self.rule("li.5.-")
        spacing = self.rule("li.3.-")
        low, high = self.window(kind, width)
        if kind == "n":
            limit = self.row("n")[0] if under_channel else self.row("low")[0]
            high = min(high, limit - spacing - overlap)
        else:
            limit = self.row("p")[1] if under_channel else self.row("high")[1]
            low = max(low, limit + spacing + overlap)
        bottom, top = self.stack(x, low, high)
        half = self.rule("li.1.-") / 2
        if kind == "n":
            self.box("li1", x - half, 0, x + half, top + overlap, net=net)
        else:
            self.box("li1", x - half, bottom - overlap, x + half, self.template.height, net=net)

    def channel_contact(self, kind, x, width, net):
        """One licon at the band side of a diffusion, tied by li1 to its channel.

        The li1 reaches li.5 past the licon but never past the channel row, so
        that it leaves no notch beside other li1 of the net.
        """
        overlap = self.rule("li.5.-")
        size = self.rule("licon.1")
        low, high = self.window(kind, width)
        channel = self.row(kind)
        half = self.rule("li.1.-") / 2
        if kind == "n":
            top = min(high, channel[1] - overlap)
            self.cut("licon1", x, top - size / 2)
            self.box("li1", x - half, top - size - overlap, x + half, channel[1], net=net)
        else:
            bottom = max(low, channel[0] + overlap)
            self.cut("licon1", x, bottom + size / 2)
            self.box("li1", x - half, channel[0], x + half, bottom + size + overlap, net=net)

    def route(self, row, x0, x1, net):
        """li1 along a row from the centre x0 to the centre x1."""
        half = self.rule("li.1.-") / 2
        y0, y1 = self.row(row)
        self.box("li1", min(x0, x1) - half, y0, max(x0, x1) + half, y1, net=net)

    def rise(self, x, row0, row1, net):
        """Vertical li1 at x from one row to another."""
        half = self.rule("li.1.-") / 2
        spans = self.row(row0) + self.row(row1)
        self.box("li1", x - half, min(spans), x + half, max(spans), net=net)

    def crossing(self, net, column, n=(), p=()):
        """A net that joins n and p contacts across the band at column.

        n and p list (x, width) of the net's contacts in each diffusion; each
        channel runs from the column to the farthest contact on its side.
        """
        for kind, contacts in (("n", n), ("p", p)):
            for x, width in contacts:
                self.channel_contact(kind, x, width, net)
            xs = [x for x, _ in contacts]
            if xs and (min(xs) != column or max(xs) != column):
                self.route(kind, min(xs + [column]), max(xs + [column]), net)
        self.rise(column, "n", "p", net)

    def pad(self, column, net, x=None, to=None, cover=None, cover_row="low", low=False):
        """Poly contact of the gate at column: a licon at the middle of the band
        under an upright li1 strip across the band.

        to names a channel ("n" or "p") that the strip then reaches. cover is
        a pin track whose access square, in cover_row, the li1 must also hold.
        A low pad sits on the band's low row alone, so that another net may
        pass over it along the high row.
        """
        t = self.template
        x = column if x is None else x
        size = self.rule("licon.1")
        half = self.rule("li.1.-") / 2
        if low:
            centre = t.track_y(3)
            self.low_pad_fits(x)
            wide = size / 2 + self.rule("li.5.-")
            y0, y1 = self.row("low")
            self.box("li1", x - wide, y0, x + wide, y1, net=net)
            npc = size / 2 + self.rule("licon.15")
            self.box("npc", x - npc, centre - npc, x + npc, self.middle_licon() + npc)
        else:
            centre = self.middle_licon()
            self.box("li1", x - half, t.band_bottom, x + half, t.band_top, net=net)
        if to is not None:
            self.rise(x, "low" if to == "n" else "high", to, net)
        if cover is not None:
            y0, y1 = self.row(cover_row)
            self.box("li1", min(x, cover) - half, y0, max(x, cover) + half, y1, net=net)

        side, end = self.rule("licon.8"), self.rule("licon.8a")
        low_edge, high_edge = centre - size / 2 - end, centre + size / 2 + end
        self.box("poly", x - size / 2 - side, low_edge, x + size / 2 + side, high_edge)
        if x != column:
            width = self.rule("poly.1a") / 2
            self.box("poly", min(x, column) - width, low_edge, max(x, column) + width, high_edge)
        self.cut("licon1", x, centre)

    def low_pad_fits(self, x):
        """A licon on the low row must keep licon.14, and its npc npc.4, from the n diffusion below it.

        Only n diffusion within reach of the pad is judged, so a wider stack may stand further along the
        row. The pad's npc reaches below the band's, so it keeps half of npc.2 from the cell's sides, where
        a neighbour's may lie.
        """
        centre = self.template.track_y(3)
        size = self.rule("licon.1")
        npc = size / 2 + self.rule("licon.15")
        side = npc + self.rule("npc.2") / 2
        if x < side - 1e-9 or x > self.width - side + 1e-9:
            raise UbchainError(f"{self.name}: a low pad at x = {x:.3f} comes too near the cell's side")
        reach = max(size / 2 + self.rule("licon.14"), npc + self.rule("npc.4"))
        limit = min(centre - size / 2 - self.rule("licon.14"), centre - npc - self.rule("npc.4"))
        for left, right, top in self.n_diffusions:
            if left < x + reach and right > x - reach and top > limit + 1e-9:
                raise UbchainError(f"{self.name}: n diffusion up to {top:.3f} leaves no room for a low pad "
                                   f"at x = {x:.3f} (at most {limit:.3f})")

    def outer_contact(self, kind, x, width, net):
        """Licons at the rail side of a diffusion under li1 that holds an mcon on the
        outer met1 track, clear of both the rail and the channel row."""
        t = self.template
        overlap = self.rule("li.5.-")
        spacing = self.rule("li.3.-")
        strip = self.rule("rail.li1.width") / 2
        half = self.rule("li.1.-") / 2
        mcon = self.rule("ct.1") / 2
        low, high = self.window(kind, width)
        if kind == "n":
            track = t.track_y(1)
            floor, ceiling = strip + spacing, self.row("n")[0] - spacing
        else:
            track = t.track_y(len(t.tracks_y()) - 2)
            floor, ceiling = self.row("p")[1] + spacing, t.height - strip - spacing
        bottom, top = self.stack(x, max(low, floor + overlap), min(high, ceiling - overlap))
        y0, y1 = min(bottom - overlap, track - mcon), max(top + overlap, track + mcon)
        if y0 < floor - 1e-9 or y1 > ceiling + 1e-9:
            raise UbchainError(f"{self.name}: no room for an outer contact at x = {x:.3f}")
        self.box("li1", x - half, y0, x + half, y1, net=net)
        return track

    def via(self, x, y, net, direction="vertical"):
        """mcon at (x, y) under met1 that meets m1.4 all round and m1.5 one way."""
        size = self.rule("ct.1")
        side, end = self.rule("m1.4"), self.rule("m1.5")
        self.cut("mcon", x, y)
        across, along = size / 2 + side, size / 2 + end
        if direction == "vertical":
            self.box("met1", x - across, y - along, x + across, y + along, net=net)
        else:
            self.box("met1", x - along, y - across, x + along, y + across, net=net)

    def bar(self, x0, x1, y, net):
        """Horizontal met1 on the track at y, landing by mcon on li1 at x0 and x1."""
        self.via(x0, y, net, direction="horizontal")
        self.via(x1, y, net, direction="horizontal")
        self.wire(x0, y, x1, y, net)

    def wire(self, x0, y0, x1, y1, net):
        """met1 from (x0, y0) to (x1, y1), horizontal or vertical, as wide as a via's met1."""
        half = self.rule("ct.1") / 2 + self.rule("m1.4")
        self.box("met1", min(x0, x1) - half, min(y0, y1) - half,
                 max(x0, x1) + half, max(y0, y1) + half, net=net)

    # pins

    def pins(self, schematic):
        """Pin shapes and labels for every signal port of the schematic.

        Every separate piece of a pin carries its own label, at an access point
        where it has one, so that pieces joined only on met1 stay in the pin.
        """
        for port in schematic.ports:
            if port in SUPPLIES:
                continue
            found = False
            for layer in ("li1", "met1"):
                region = self.nets.get((layer, port))
                if region is None:
                    continue
                found = True
                points = self.access_points(port) if layer == "li1" else []
                if layer == "li1" and not points:
                    raise UbchainError(f"{self.name}: pin {port} has no access point on a track")
                for polygon in region.merged().each():
                    self.top.shapes(self.layer(layer + ".pin")).insert(polygon)
                    inside = [point for point in points if polygon.inside(db.Point(nm(point[0]), nm(point[1])))]
                    self.label(layer + ".label", port, *(inside[0] if inside else inner_point(polygon)))
            if not found:
                raise UbchainError(f"{self.name}: port {port} has no li1 shape")
        for net in ("VPWR", "VGND"):
            if net in schematic.ports:
                region = self.nets[("met1", net)]
                for polygon in region.merged().each():
                    self.top.shapes(self.layer("met1.pin")).insert(polygon)
                box = region.bbox()
                self.label("met1.label", net, self.width / 2, um(box.center().y))

    def access_points(self, port):
        """Every (x, y) on a li1 pin track and a free met1 track where an mcon fits in the pin."""
        t = self.template
        region = self.nets[("li1", port)].merged()
        blocked = db.Region()
        for (layer, net), shapes in self.nets.items():
            if layer == "met1" and net != port:
                blocked += shapes
        half = self.rule("ct.1") / 2
        spacing = self.rule("m1.2")
        points = []
        for y in t.tracks_y()[1:-1]:
            for index in range(self.sites):
                x = t.track_x(index)
                square = db.Region(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
                if not (square - region).is_empty():
                    continue
                keep_out = square.sized(nm(spacing + self.rule("m1.4")))
                if not (keep_out & blocked).is_empty():
                    continue
                points.append((x, y))
        return points

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        return path
