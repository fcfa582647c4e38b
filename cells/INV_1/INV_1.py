from pathlib import Path

from ubchain.layout import Cell, read_cdl

SITES = 3


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "INV_1")
    nmos, pmos = schematic.devices["MN1"], schematic.devices["MP1"]
    cell = Cell("INV_1", SITES, table)
    t = cell.template
    overlap = cell.rule("li.5.-")
    size = cell.rule("licon.1")

    cell.frame()
    cell.implants()

    # one gate, source left, drain right
    gate = t.track_x(1)
    source = gate - cell.contact_offset()
    drain = gate + cell.contact_offset()
    ends = (source - cell.end_extension(), drain + cell.end_extension())
    n_range = cell.diffusion("n", *ends, nmos.width)
    p_range = cell.diffusion("p", *ends, pmos.width)
    cell.gate(gate, n_range, p_range)

    cell.rail_strap("n", source, nmos.width, "VGND")
    cell.rail_strap("p", source, pmos.width, "VPWR")

    # drains joined on the output track
    output = t.track_x(2)
    n_low, n_high = cell.contact("n", drain, nmos.width, reach=overlap)
    p_low, p_high = cell.contact("p", drain, pmos.width, reach=overlap)
    left, right = drain - size / 2, output + size / 2
    cell.box("li1", left, n_low - overlap, right, n_high + overlap, net="Y")
    cell.box("li1", left, p_low - overlap, right, p_high + overlap, net="Y")
    cell.box("li1", right - cell.rule("li.1.-"), n_high, right, p_low, net="Y")

    cell.pad(gate, "A")
    cell.npc_band()
    cell.pins(schematic)
    return cell
