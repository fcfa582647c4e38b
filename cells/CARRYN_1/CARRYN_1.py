from pathlib import Path

from ubchain.layout import Cell, read_cdl, shared_width

SITES = 8


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "CARRYN_1")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("CARRYN_1", SITES, table)
    t = cell.template

    cell.frame()
    cell.implants()

    # gates A B B A CI; the series node between the second B and A has no contact
    row = cell.segment([t.track_x(index) for index in range(1, 6)], n_width, p_width)
    a_left, b_left, b_right, a_right, carry_in = row.gates
    rail_left, share_left, rail_middle, _, output, share_right = row.nodes

    # supplies
    for x in (rail_left, rail_middle):
        cell.rail_contact("n", x, n_width, "VGND")
        cell.rail_contact("p", x, p_width, "VPWR")

    # shared nodes on the outer met1 tracks, which leaves both channels to CON and B
    for kind, width, net in (("n", n_width, "n_share"), ("p", p_width, "p_share")):
        cell.outer_contact(kind, share_left, width, net)
        track = cell.outer_contact(kind, share_right, width, net)
        cell.bar(share_left, share_right, track, net)

    # output crosses the band at the last pin track
    cell.crossing("CON", t.track_x(SITES - 1), n=[(output, n_width)], p=[(output, p_width)])

    # A joined along the high row over B's low pad; B also reaches the n channel
    cell.pad(a_left, "A")
    cell.pad(a_right, "A")
    cell.route("high", a_left, a_right, "A")
    cell.bridge(b_left, b_right)
    cell.pad(b_right, "B", low=True, to="n")
    cell.pad(carry_in, "CI")
    cell.npc_band()
    cell.pins(schematic)
    return cell
