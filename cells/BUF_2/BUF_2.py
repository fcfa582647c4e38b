from pathlib import Path

from ubchain.layout import Cell, read_cdl, shared_width

SITES = 5


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "BUF_2")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("BUF_2", SITES, table)
    t = cell.template
    half = cell.rule("li.1.-") / 2
    spacing = cell.rule("li.3.-")
    via_reach = cell.rule("ct.1") / 2 + cell.rule("m1.5")

    cell.frame()
    cell.implants()

    # input inverter, then two output fingers sharing the output contact
    # the inner column carries a via, so its met1 keeps half of m1.2 from the cell edge
    inner_column = cell.rule("m1.2") / 2 + via_reach
    first = inner_column + 2 * half + spacing
    pitch = t.li1_pitch
    row = cell.segment(cell.pitches(first, pitch, pitch), n_width, p_width)
    a_gate, left_finger, right_finger = row.gates
    inner, supply_left, output, supply_right = row.nodes

    for x in (supply_left, supply_right):
        cell.rail_contact("n", x, n_width, "VGND")
        cell.rail_contact("p", x, p_width, "VPWR")

    # inner node crosses the band at the left edge and feeds both fingers over met1
    cell.crossing("inner", inner_column, n=[(inner, n_width)], p=[(inner, p_width)])
    cell.bridge(left_finger, right_finger)
    cell.pad(left_finger, "inner", x=output)
    cell.bar(inner_column, output, t.track_y(4), "inner")

    # output runs along both channels to its own column at the right
    column = t.track_x(SITES - 1)
    cell.crossing("X", column, n=[(output, n_width)], p=[(output, p_width)])

    cell.pad(a_gate, "A", cover=t.track_x(1))
    cell.npc_band()
    cell.pins(schematic)
    return cell
