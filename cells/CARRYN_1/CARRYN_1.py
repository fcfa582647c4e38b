from pathlib import Path

from ubchain.layout import Cell, read_cdl, shared_width

SITES = 8


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "CARRYN_1")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("CARRYN_1", SITES, table)
    t = cell.template
    size = cell.rule("licon.1")

    cell.frame()
    cell.implants()

    # gates A B B A CI; the shared node sits at both ends of the row
    gates = [t.track_x(index) for index in range(1, 6)]
    a_left, b_left, b_right, a_right, carry_in = gates
    rail_left = a_left - cell.contact_offset()
    share_left = (a_left + b_left) / 2
    rail_middle = (b_left + b_right) / 2
    output = (a_right + carry_in) / 2
    share_right = carry_in + cell.contact_offset()
    ends = (rail_left - cell.end_extension(), share_right + cell.end_extension())
    n_range = cell.diffusion("n", *ends, n_width)
    p_range = cell.diffusion("p", *ends, p_width)
    for x in gates:
        cell.gate(x, n_range, p_range)

    # supplies
    cell.rail_strap("n", rail_left, n_width, "VGND")
    cell.rail_strap("p", rail_left, p_width, "VPWR")
    cell.rail_strap("n", rail_middle, n_width, "VGND", side="rail", count=1, wide=True)
    cell.rail_strap("p", rail_middle, p_width, "VPWR", side="rail", count=1, wide=True)

    # shared nodes run along the band side of each diffusion
    for kind, width, net in (("n", n_width, "n_share"), ("p", p_width, "p_share")):
        span = cell.contact(kind, share_left, width, side="band", count=1)
        cell.contact(kind, share_right, width, side="band", count=1)
        cell.run(share_left, share_right, span, net)

    # output: rail-side contacts, runs to the last track and a bar across the band
    column = t.track_x(SITES - 1)
    n_span = cell.contact("n", output, n_width, side="rail", count=1)
    p_span = cell.contact("p", output, p_width, side="rail", count=1)
    cell.run(output, column, n_span, "CON", contact_at_end=False)
    cell.run(output, column, p_span, "CON", contact_at_end=False)
    cell.box("li1", column - size / 2, n_span[0], column + size / 2, p_span[1], net="CON")

    # gate contacts; the two A pads are joined on met1
    cell.pad(a_left, "A")
    cell.pad(b_left, "B")
    cell.bridge(b_left, b_right)
    cell.pad(a_right, "A")
    cell.pad(carry_in, "CI")
    cell.met1_join([a_left, a_right], t.track_y(4), "A")
    cell.npc_band()
    cell.pins(schematic)
    return cell
