from pathlib import Path

from ubchain.layout import Cell, read_cdl

SITES = 11


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "PRIOB_1")
    devices = schematic.devices

    def widths(*names):
        return [devices[name].width for name in names]

    def pitch(left, right):
        same = all(devices[a].width == devices[b].width for a, b in zip(left, right))
        return 2 * offset if same else step

    cell = Cell("PRIOB_1", SITES, table)
    t = cell.template
    offset = cell.contact_offset()
    reach = cell.rule("licon.1") / 2 + cell.rule("licon.5a")
    gap = 2 * (offset + reach) + cell.rule("difftap.3")
    # centre to centre of two li1 strips of different nets
    clear = cell.rule("li.1.-") + cell.rule("li.3.-")
    # a pad keeps poly.2 from the next gate, and from the next pad
    pad_poly = cell.rule("licon.1") / 2 + cell.rule("licon.8")
    jog = pad_poly + cell.rule("poly.2") + cell.rule("poly.1a") / 2
    pads = 2 * pad_poly + cell.rule("poly.2")
    # where the diffusion steps, the narrower gate keeps poly.4 from the wider diffusion, which
    # reaches poly.7 past its own gate; a pin pitch covers both and keeps the contact on the grid
    step = t.li1_pitch
    first = cell.rule("difftap.3") / 2 + reach + offset
    outer_n, high, outer_p = t.track_y(1), t.track_y(4), t.track_y(len(t.tracks_y()) - 2)

    def column_from(x):
        index = 0
        while t.track_x(index) < x - 1e-9:
            index += 1
        return t.track_x(index)

    cell.frame()
    cell.implants()

    # GRANT inverter and request inverter share the rail contact; GRANT's pad clears its crossing
    grant_gate = first
    grant_pad = grant_gate - offset + clear
    request_gate = grant_pad + jog
    last = cell.segment([grant_gate, request_gate], widths("MN7", "MN1"), widths("MP7", "MP1"))
    grant_node, last_rail, request_node = last.nodes

    # grant nand (REQ at the output, EN_IN at the rail), then the enable nand with EN_IN at its output;
    # the enable nand's EN_IN gate sits on a pin column
    b_to_a = 2 * offset + pitch(("MN6", "MP5"), ("MN3", "MP3")) + pitch(("MN3", "MP3"), ("MN2", "MP2"))
    enable_gate = column_from(request_gate + gap + b_to_a)
    request_nand_gate = enable_gate - b_to_a
    nand = cell.segment([request_nand_gate, request_nand_gate + 2 * offset,
                         enable_gate - pitch(("MN3", "MP3"), ("MN2", "MP2")), enable_gate],
                        widths("MN5", "MN6", "MN3", "MN2"), widths("MP6", "MP5", "MP3", "MP2"))
    _, grant_enable_gate, bar_gate, _ = nand.gates
    grant_end, grant_middle, nand_rail, enable_middle, enable_end = nand.nodes

    # EN_OUT inverter past the gap where enable_nand crosses, its supply contacts inside
    enable_cross = enable_gate + pads
    out_gate = enable_gate + gap
    out = cell.segment([out_gate], widths("MN4"), widths("MP4"))
    out_rail, out_node = out.nodes

    # supplies
    cell.rail_contact("n", last_rail, min(last.n_widths[1], last.n_widths[2]), "VGND")
    cell.rail_contact("p", last_rail, min(last.p_widths[1], last.p_widths[2]), "VPWR")
    cell.rail_contact("n", nand_rail, nand.n_widths[2], "VGND")
    cell.rail_contact("p", nand_rail, nand.p_widths[2], "VPWR")
    cell.rail_contact("p", grant_end, nand.p_widths[0], "VPWR")
    cell.rail_contact("p", enable_end, nand.p_widths[4], "VPWR")
    cell.rail_contact("n", out_rail, out.n_width, "VGND")
    cell.rail_contact("p", out_rail, out.p_width, "VPWR")

    # GRANT rises at its own contacts on the first pin track
    cell.crossing("GRANT", t.track_x(0), n=[(grant_node, last.n_widths[0])], p=[(grant_node, last.p_widths[0])])

    # grant_nand crosses at its n contact and runs along the p channel to the GRANT inverter's pad
    cell.crossing("grant_nand", grant_end,
                  n=[(grant_end, nand.n_widths[0])], p=[(grant_middle, nand.p_widths[1])])
    cell.route("p", last_rail, grant_end, "grant_nand")
    cell.rise(last_rail, "p", "high", "grant_nand")
    cell.route("high", grant_pad, last_rail, "grant_nand")
    cell.pad(grant_gate, "grant_nand", x=grant_pad)

    # REQ: one pad on the bridge from the request inverter to the grant nand
    cell.bridge(request_gate, request_nand_gate)
    cell.pad(request_gate, "REQ", x=column_from(request_gate))

    # EN_IN: the grant gate's pad reaches the n channel, which runs under the request_bar gate
    # to a rise clear of both the request_bar pad and enable_nand's contact
    enable_rise = enable_end - clear
    cell.pad(grant_enable_gate, "EN_IN", to="n")
    cell.route("n", grant_enable_gate, enable_rise, "EN_IN")
    cell.rise(enable_rise, "n", "low", "EN_IN")
    cell.route("low", enable_rise, enable_gate, "EN_IN")
    cell.pad(enable_gate, "EN_IN")

    # enable_nand crosses in the gap, where the inverter's pad sits
    cell.crossing("enable_nand", enable_cross,
                  n=[(enable_end, nand.n_widths[4])], p=[(enable_middle, nand.p_widths[3])])
    cell.pad(out_gate, "enable_nand", x=enable_cross)

    # EN_OUT rises on the next pin track
    cell.crossing("EN_OUT", column_from(out_node), n=[(out_node, out.n_width)], p=[(out_node, out.p_width)])

    # request_bar: both inverter contacts at the rail side, joined on the outer tracks; the outer p
    # track carries it to its gate
    for kind, width, y in (("n", last.n_widths[2], outer_n), ("p", last.p_widths[2], outer_p)):
        cell.outer_contact(kind, request_node, width, "request_bar")
        cell.via(request_node, y, "request_bar", direction="horizontal")
    cell.wire(request_node, outer_n, last_rail, outer_n, "request_bar")
    cell.wire(last_rail, outer_n, last_rail, outer_p, "request_bar")
    cell.wire(last_rail, outer_p, bar_gate, outer_p, "request_bar")
    cell.pad(bar_gate, "request_bar")
    cell.via(bar_gate, high, "request_bar", direction="horizontal")
    cell.wire(bar_gate, high, bar_gate, outer_p, "request_bar")

    cell.npc_band()
    cell.pins(schematic)
    return cell
