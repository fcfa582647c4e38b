from pathlib import Path

from ubchain.layout import Cell, read_cdl, shared_width

SITES = 5


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "BUF_2")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("BUF_2", SITES, table)
    t = cell.template

    cell.frame()
    cell.implants()

    # two output fingers sharing the output contact, then the input inverter
    row = cell.segment([t.track_x(index) for index in range(1, 4)], n_width, p_width)
    left_finger, right_finger, a_gate = row.gates
    supply_left, output, supply_middle, inner = row.nodes
    for x in (supply_left, supply_middle):
        cell.rail_contact("n", x, n_width, "VGND")
        cell.rail_contact("p", x, p_width, "VPWR")

    # output crosses the band at the first pin track
    cell.crossing("X", t.track_x(0), n=[(output, n_width)], p=[(output, p_width)])

    # inner node crosses over the supply contacts and reaches the fingers' pad along the high row
    cell.crossing("inner", supply_middle, n=[(inner, n_width)], p=[(inner, p_width)])
    cell.bridge(left_finger, right_finger)
    cell.pad(left_finger, "inner", x=output)
    cell.route("high", output, supply_middle, "inner")

    # A's pad beyond the diffusion's end, so the band there is A's alone
    cell.pad(a_gate, "A", x=t.track_x(SITES - 1))
    cell.npc_band()
    cell.pins(schematic)
    return cell
