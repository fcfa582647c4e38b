from pathlib import Path

from ubchain.layout import Cell, read_cdl, um

SITES = 10


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "INCB_1")
    devices = schematic.devices

    def widths(*names):
        return [devices[name].width for name in names]

    cell = Cell("INCB_1", SITES, table)
    t = cell.template
    track = t.track_x
    half = cell.rule("li.1.-") / 2

    cell.frame()
    cell.implants()

    # CO inverter and carry nand share their supply contacts; CO sits at the left margin
    margin = cell.rule("difftap.3") / 2 + cell.rule("licon.1") / 2 + cell.rule("licon.5a")
    carry = cell.segment([margin + cell.contact_offset(), track(2), track(3)],
                         widths("MN3", "MN2", "MN1"), widths("MP3", "MP2", "MP1"))
    co_gate, nand_a, nand_ci = carry.gates
    co_node, carry_rail, carry_middle, carry_end = carry.nodes
    carry_n, carry_p = carry.n_widths, carry.p_widths

    # oai21 gates CI A carry_bar, then the S inverter on the shared supply contact
    oai = cell.segment([track(5), track(6), track(7), track(8)],
                       widths("MN4", "MN5", "MN6", "MN7"), widths("MP4", "MP5", "MP6", "MP7"))
    oai_ci, oai_a, oai_carry, s_gate = oai.gates
    oai_left, oai_first, oai_second, oai_rail, s_node = oai.nodes
    oai_n, oai_p = oai.n_widths, oai.p_widths

    # supplies
    cell.rail_contact("n", carry_rail, carry_n[1], "VGND")
    cell.rail_contact("p", carry_rail, carry_p[1], "VPWR")
    cell.rail_contact("p", carry_end, carry_p[3], "VPWR")
    cell.rail_contact("p", oai_left, oai_p[0], "VPWR")
    cell.rail_contact("n", oai_rail, oai_n[3], "VGND")
    cell.rail_contact("p", oai_rail, oai_p[3], "VPWR")

    # CO rises at its own contacts and widens onto the first pin track
    cell.channel_contact("n", co_node, carry_n[0], "CO")
    cell.channel_contact("p", co_node, carry_p[0], "CO")
    cell.box("li1", track(0) - half, cell.row("n")[0], co_node + half, cell.row("p")[1], net="CO")

    # carry_bar crosses at the second pin track, where the CO inverter's gate is contacted
    cell.crossing("carry_bar", track(1), n=[(carry_end, carry_n[3])], p=[(carry_middle, carry_p[2])])
    cell.pad(co_gate, "carry_bar", x=track(1))

    # sum_stack joins its two contacts on the outer met1 track
    cell.outer_contact("n", oai_left, oai_n[0], "sum_stack")
    outer = cell.outer_contact("n", oai_second, oai_n[2], "sum_stack")
    cell.bar(oai_left, oai_second, outer, "sum_stack")

    # sum_bar crosses at the S inverter's gate
    cell.crossing("sum_bar", s_gate, n=[(oai_first, oai_n[1])], p=[(oai_second, oai_p[2])])
    cell.pad(s_gate, "sum_bar")

    # S leaves both diffusions at the rail side and rises on the last pin track; each
    # contact strip widens to that track in full, since a narrower arm would leave a notch
    last = track(SITES - 1)
    outer_tracks = [cell.outer_contact(kind, s_node, width, "S")
                    for kind, width in (("n", oai_n[4]), ("p", oai_p[4]))]
    for strip in cell.nets[("li1", "S")].merged().each():
        box = strip.bbox()
        cell.box("li1", s_node - half, um(box.bottom), last + half, um(box.top), net="S")
    cell.box("li1", last - half, outer_tracks[0], last + half, outer_tracks[1], net="S")

    # CI: both gates bridged across the break and contacted between them; the strip reaches the
    # p channel for a second pin track, since A's met1 covers the low one
    cell.bridge(nand_ci, oai_ci)
    cell.pad(nand_ci, "CI", x=track(4), to="p")

    # the channels shut in both A pads and the oai21's carry_bar pad, so these join over met1:
    # A on the low row's track, carry_bar on the n channel's, and every pad spans the band,
    # since a low pad would cap the n widths below it
    low, channel = t.track_y(3), t.track_y(2)
    cell.pad(nand_a, "A")
    cell.pad(oai_a, "A")
    cell.bar(nand_a, oai_a, low, "A")
    cell.pad(oai_carry, "carry_bar")
    cell.via(carry_end, channel, "carry_bar", direction="horizontal")
    cell.via(oai_carry, low, "carry_bar")
    cell.wire(carry_end, channel, oai_carry, channel, "carry_bar")
    cell.wire(oai_carry, channel, oai_carry, low, "carry_bar")

    cell.npc_band()
    cell.pins(schematic)
    return cell
