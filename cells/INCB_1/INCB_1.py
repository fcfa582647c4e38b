from pathlib import Path

from ubchain.layout import Cell, read_cdl

SITES = 10


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "INCB_1")
    devices = schematic.devices
    cell = Cell("INCB_1", SITES, table)
    t = cell.template
    pitch = t.li1_pitch
    half = cell.rule("li.1.-") / 2
    offset = cell.contact_offset()
    end = cell.rule("licon.1") / 2 + cell.rule("licon.5a")
    gap = 2 * (offset + end) + cell.rule("difftap.3")
    spacing = cell.rule("li.3.-")
    low, high = t.track_y(3), t.track_y(4)

    cell.frame()
    cell.implants()

    # sum inverter, oai21 for sum_bar, then the carry nand and inverter
    first = cell.rule("difftap.3") / 2 + end + offset
    inverter = cell.segment([first], devices["MN7"].width, devices["MP7"].width)
    oai = cell.segment(cell.pitches(first + gap, pitch, pitch), devices["MN4"].width, devices["MP4"].width)
    carry = cell.segment(cell.pitches(oai.gates[-1] + gap, pitch, pitch),
                         [devices[name].width for name in ("MN1", "MN2", "MN3")],
                         [devices[name].width for name in ("MP1", "MP2", "MP3")])
    sum_gate = inverter.gates[0]
    sum_node, inverter_rail = inverter.nodes
    oai_carry_gate, oai_a_gate, oai_ci_gate = oai.gates
    oai_start, oai_cross, oai_rail, oai_end = oai.nodes
    nand_ci_gate, nand_a_gate, inverter_gate = carry.gates
    nand_start, nand_cross, carry_rail, carry_node = carry.nodes

    # supplies
    for segment, kind, x in ((inverter, "n", inverter_rail), (inverter, "p", inverter_rail),
                             (oai, "p", oai_start), (oai, "n", oai_rail), (oai, "p", oai_end),
                             (carry, "p", nand_start), (carry, "n", carry_rail), (carry, "p", carry_rail)):
        width = segment.n_width if kind == "n" else segment.p_width
        cell.rail_contact(kind, x, width, "VGND" if kind == "n" else "VPWR")

    # S crosses at the left edge, over its own contacts, wide enough for the first pin track
    for kind, width in (("n", inverter.n_width), ("p", inverter.p_width)):
        cell.channel_contact(kind, sum_node, width, "S")
    left = min(sum_node, t.track_x(0)) - half
    cell.box("li1", left, cell.row("n")[0], sum_node + half, cell.row("p")[1], net="S")

    # sum_bar crosses in the first gap, where the sum inverter's gate is contacted
    pad_half = cell.rule("licon.1") / 2 + cell.rule("licon.8")
    sum_cross = oai_carry_gate - 2 * pad_half - cell.rule("poly.2")
    cell.crossing("sum_bar", sum_cross, n=[(oai_start, oai.n_width)], p=[(oai_cross, oai.p_width)])
    cell.pad(sum_gate, "sum_bar", x=sum_cross)

    # sum_down along the n channel
    cell.channel_contact("n", oai_cross, oai.n_width, "sum_down")
    cell.channel_contact("n", oai_end, oai.n_width, "sum_down")
    cell.route("n", oai_cross, oai_end, "sum_down")

    # carry_bar crosses in the second gap and reaches both of its gates on the high track
    carry_cross = oai_end + 2 * half + spacing
    cell.crossing("carry_bar", carry_cross, n=[(nand_start, carry.n_width)], p=[(nand_cross, carry.p_width)])
    cell.pad(oai_carry_gate, "carry_bar")
    cell.pad(inverter_gate, "carry_bar")
    cell.bar(oai_carry_gate, inverter_gate, high, "carry_bar")
    cell.via(carry_cross, high, "carry_bar", direction="horizontal")

    # A on the low track; its pin square on the track left of the nand's gate
    a_track = t.track_x(7)
    cell.pad(oai_a_gate, "A")
    cell.pad(nand_a_gate, "A", cover=a_track)
    cell.bar(oai_a_gate, nand_a_gate, low, "A")

    # CI: the two gates share a poly bridge over the second gap; pin square in the p channel
    ci_track = t.track_x(4)
    cell.bridge(oai_ci_gate, nand_ci_gate)
    cell.pad(oai_ci_gate, "CI", to="p")
    cell.route("p", ci_track, oai_ci_gate, "CI")

    # CO crosses right of the carry inverter's pad
    column = inverter_gate + 2 * half + spacing
    cell.crossing("CO", column, n=[(carry_node, carry.n_width)], p=[(carry_node, carry.p_width)])

    cell.npc_band()
    cell.pins(schematic)
    return cell
