from pathlib import Path

from ubchain.layout import Cell, read_cdl

SITES = 12


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "PRIOB_1")
    devices = schematic.devices
    cell = Cell("PRIOB_1", SITES, table)
    t = cell.template
    pitch = t.li1_pitch
    half = cell.rule("li.1.-") / 2
    spacing = cell.rule("li.3.-")
    size = cell.rule("licon.1")
    pad_reach = size / 2 + cell.rule("li.5.-")
    offset = cell.contact_offset()
    end = size / 2 + cell.rule("licon.5a")
    gap = 2 * (offset + end) + cell.rule("difftap.3")
    # a node crossing the band between two gates keeps li.3 from both upright pads
    crossing_pitch = 2 * (2 * half + spacing)

    cell.frame()
    cell.implants()

    # enable side: EN_OUT inverter, nand on request_bar and EN_IN
    out_column = 2 * half
    first = out_column + half + spacing + pad_reach
    enable = cell.segment(cell.pitches(first, pitch, crossing_pitch),
                          [devices[name].width for name in ("MN4", "MN3", "MN2")],
                          [devices[name].width for name in ("MP4", "MP3", "MP2")])
    out_gate, request_gate, enable_gate = enable.gates
    out_node, enable_rail, enable_cross, enable_end = enable.nodes

    # grant side: nand on EN_IN and REQ, then the request inverter
    grant = cell.segment(cell.pitches(enable_gate + gap, crossing_pitch, pitch),
                         devices["MN5"].width, devices["MP5"].width)
    enable_grant_gate, request_grant_gate, inverter_gate = grant.gates
    grant_end, grant_cross, grant_rail, request_node = grant.nodes

    # grant inverter
    last = cell.segment([request_node + gap], devices["MN7"].width, devices["MP7"].width)
    grant_gate = last.gates[0]
    grant_rail_end, grant_node = last.nodes

    # supplies
    for segment, x in ((enable, enable_rail), (grant, grant_rail), (last, grant_rail_end)):
        cell.rail_contact("n", x, segment.n_width, "VGND")
        cell.rail_contact("p", x, segment.p_width, "VPWR")
    cell.rail_contact("p", enable_end, enable.p_width, "VPWR")
    cell.rail_contact("p", grant_end, grant.p_width, "VPWR")

    # EN_OUT crosses at the left edge
    cell.crossing("EN_OUT", out_column, n=[(out_node, enable.n_width)], p=[(out_node, enable.p_width)])

    # enable_nand: n end to the crossing, then met1 on the high track to the inverter
    high, low = t.track_y(4), t.track_y(3)
    cell.crossing("enable_nand", enable_cross,
                  n=[(enable_end, enable.n_width)], p=[(enable_cross, enable.p_width)])
    cell.pad(out_gate, "enable_nand")
    cell.bar(out_gate, enable_cross, high, "enable_nand")

    # grant_nand: n end to the crossing, then met1 to the grant inverter
    cell.crossing("grant_nand", grant_cross,
                  n=[(grant_end, grant.n_width)], p=[(grant_cross, grant.p_width)])
    cell.pad(grant_gate, "grant_nand")
    cell.bar(grant_cross, grant_gate, high, "grant_nand")

    # request_bar: crosses over its own contacts, then met1 to the enable nand
    cell.crossing("request_bar", request_node,
                  n=[(request_node, grant.n_width)], p=[(request_node, grant.p_width)])
    cell.pad(request_gate, "request_bar")
    cell.bar(request_gate, request_node, low, "request_bar")

    # EN_IN: one pad on the poly bridge between the two nands
    enable_pad = t.track_x(4)
    cell.bridge(enable_gate, enable_grant_gate)
    cell.pad(enable_gate, "EN_IN", x=enable_pad)

    # REQ: one pad on the bridge of its two gates, reached from the n channel
    request_track = t.track_x(7)
    cell.bridge(request_grant_gate, inverter_gate)
    cell.pad(request_grant_gate, "REQ", x=grant_rail, cover=request_track)
    cell.rise(request_track, "n", "low", "REQ")

    # GRANT crosses right of its inverter's pad
    column = t.track_x(SITES - 1)
    cell.crossing("GRANT", column, n=[(grant_node, last.n_width)], p=[(grant_node, last.p_width)])

    cell.npc_band()
    cell.pins(schematic)
    return cell
