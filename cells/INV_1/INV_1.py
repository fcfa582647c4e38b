from pathlib import Path

from ubchain.layout import Cell, read_cdl, shared_width

SITES = 3


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "INV_1")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("INV_1", SITES, table)
    t = cell.template

    cell.frame()
    cell.implants()

    # one gate, source left, drain right
    row = cell.segment([t.track_x(1)], n_width, p_width)
    source, drain = row.nodes
    cell.rail_contact("n", source, n_width, "VGND")
    cell.rail_contact("p", source, p_width, "VPWR")

    # drains cross the band on the last pin track
    cell.crossing("Y", t.track_x(SITES - 1), n=[(drain, n_width)], p=[(drain, p_width)])

    cell.pad(row.gates[0], "A")
    cell.npc_band()
    cell.pins(schematic)
    return cell
