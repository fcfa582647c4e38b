from pathlib import Path

from ubchain.layout import Cell, read_cdl, shared_width

SITES = 5


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "INV_4")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("INV_4", SITES, table)
    t = cell.template
    pitch = t.li1_pitch

    cell.frame()
    cell.implants()

    # four fingers on one island, every contact on a pin track: VGND Y VGND Y VGND
    first = t.track_x(1) - pitch / 2
    row = cell.segment(cell.pitches(first, pitch, pitch, pitch), n_width, p_width)
    left_rail, left_output, middle_rail, right_output, right_rail = row.nodes
    for x in (left_rail, middle_rail, right_rail):
        cell.rail_contact("n", x, n_width, "VGND")
        cell.rail_contact("p", x, p_width, "VPWR")

    # outputs joined along both channels, crossing at the right output
    cell.crossing("Y", right_output, n=[(left_output, n_width), (right_output, n_width)],
                  p=[(left_output, p_width), (right_output, p_width)])

    # one poly bridge over all four gates, contacted over the left output
    cell.bridge(row.gates[0], row.gates[-1])
    cell.pad(row.gates[0], "A", x=left_output)
    cell.npc_band()
    cell.pins(schematic)
    return cell
