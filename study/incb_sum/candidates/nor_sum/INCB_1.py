from pathlib import Path

from ubchain import UbchainError
from ubchain.layout import Cell, read_cdl

SITES = 10


def widths(devices, *names):
    return [devices[name].width for name in names]


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "INCB_1")
    devices = schematic.devices
    cell = Cell("INCB_1", SITES, table)
    t = cell.template
    half = cell.rule("li.1.-") / 2
    spacing = cell.rule("li.3.-")
    offset = cell.contact_offset()
    pad_half = cell.rule("licon.1") / 2 + cell.rule("licon.8")
    gap = 2 * (offset + cell.rule("licon.1") / 2 + cell.rule("licon.5a")) + cell.rule("difftap.3")
    outer = t.track_y(len(t.tracks_y()) - 2)

    cell.frame()
    cell.implants()

    # input nor and carry nand share the rails between their A gates; both_low crosses at the left
    # side, its li1 half of li.3 from the edge, and every diffusion step takes a pin pitch
    column = spacing / 2 + half
    step = t.li1_pitch
    first = cell.segment(cell.pitches(column + 2 * half + spacing, 2 * offset, step, step),
                         widths(devices, "MN4", "MN5", "MN2", "MN1"),
                         widths(devices, "MP4", "MP5", "MP2", "MP1"))
    nor_ci, nor_a, nand_a, nand_ci = first.gates
    nor_rail, nor_out, middle_rail, stack, nand_out = first.nodes

    # carry inverter, its pad left of the gate where carry_bar crosses
    carry_cross = nand_ci + 2 * pad_half + cell.rule("poly.2")
    inverter = cell.segment([nand_ci + gap], devices["MN3"].width, devices["MP3"].width)
    inverter_gate = inverter.gates[0]
    inverter_rail, carry_node = inverter.nodes

    # sum nor, CO gate first so that CO crosses next to it
    carry_out = inverter_gate + cell.rule("poly.1a") / 2 + cell.rule("poly.2") + pad_half
    sum_gate = max(inverter_gate + gap, carry_out + 2 * half + spacing + offset)
    second = cell.segment(cell.pitches(sum_gate, step),
                          widths(devices, "MN6", "MN7"), widths(devices, "MP6", "MP7"))
    co_gate, low_gate = second.gates
    sum_left, sum_middle, sum_right = second.nodes

    # supplies
    for segment, kind, x in ((first, "n", nor_rail), (first, "n", middle_rail), (first, "p", middle_rail),
                             (first, "p", nand_out), (inverter, "n", inverter_rail),
                             (inverter, "p", inverter_rail), (second, "n", sum_left), (second, "n", sum_right),
                             (second, "p", sum_right)):
        index = segment.nodes.index(x)
        width = segment.n_widths[index] if kind == "n" else segment.p_widths[index]
        cell.rail_contact(kind, x, width, "VGND" if kind == "n" else "VPWR")

    # carry_bar
    cell.crossing("carry_bar", carry_cross, n=[(nand_out, first.n_widths[-1])],
                  p=[(stack, first.p_widths[3])])
    cell.pad(inverter_gate, "carry_bar", x=carry_cross)

    # CO
    cell.crossing("CO", carry_out, n=[(carry_node, inverter.n_width)], p=[(carry_node, inverter.p_width)])
    cell.pad(co_gate, "CO", x=carry_out)

    # S on a pin column between the two nor gates' contacts
    cell.crossing("S", t.track_x(7), n=[(sum_middle, second.n_widths[1])], p=[(sum_left, second.p_widths[0])])

    # both_low crosses at the left edge and reaches the sum nor on the outer track
    cell.crossing("both_low", column, n=[(nor_out, first.n_widths[1])], p=[(nor_rail, first.p_widths[0])])
    mcon = cell.rule("ct.1") / 2
    cell.box("li1", nor_rail - half, cell.row("p")[0], nor_rail + half, outer + mcon, net="both_low")
    cell.via(nor_rail, outer, "both_low", direction="horizontal")
    cell.pad(low_gate, "both_low")
    cell.via(low_gate, t.track_y(4), "both_low")
    cell.wire(nor_rail, outer, low_gate, outer, "both_low")
    cell.wire(low_gate, t.track_y(4), low_gate, outer, "both_low")

    # A: the two gates bridged, the pad low so that CI passes over it, and down to the n channel,
    # where it reaches the pin column
    a_pad = (nor_a + nand_a) / 2
    cell.bridge(nor_a, nand_a, low=True)
    cell.pad(nor_a, "A", x=a_pad, low=True, to="n")
    cell.route("n", a_pad, t.track_x(2), "A")

    # CI along the high row over A's pad
    cell.pad(nor_ci, "CI", cover=t.track_x(1))
    cell.pad(nand_ci, "CI")
    cell.route("high", nor_ci, nand_ci, "CI")

    cell.npc_band()
    cell.pins(schematic)
    return cell
