from pathlib import Path

from ubchain import UbchainError
from ubchain.layout import Cell, read_cdl, shared_width

SITES = 11


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "CARRYN_2")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("CARRYN_2", SITES, table)
    t = cell.template

    cell.frame()
    cell.implants()

    # gates A B B A CI on the pin tracks, then CI A B B A closed in to a pad's spacing from a bare
    # gate, with a full pad pitch where the A and B pads meet; the series nodes have no contact
    pad_poly = cell.rule("licon.1") + 2 * cell.rule("licon.8")
    pad_pitch = pad_poly + cell.rule("poly.2")
    step = max(pad_poly / 2 + cell.rule("poly.2") + cell.rule("poly.1a") / 2, 2 * cell.contact_offset())
    left = [t.track_x(index) for index in range(1, 6)]
    right = cell.pitches(left[-1] + step, step, pad_pitch, step, step)
    row = cell.segment(left + right, n_width, p_width)
    (a_left, b_left, b_inner_left, a_inner_left, carry_left,
     carry_right, a_inner_right, b_inner_right, b_right, a_right) = row.gates
    (rail_left, share_left, rail_inner_left, _, output_left, share_middle,
     output_right, _, rail_inner_right, share_right, rail_right) = row.nodes

    # CON rises on the pin track after the CI pad, clear of the A pad beyond it
    rise = t.track_x(6)
    if a_inner_right - rise < cell.rule("li.1.-") + cell.rule("li.3.-") - 1e-9:
        raise UbchainError("CARRYN_2: no room for CON between the CI and A pads")

    # supplies
    for x in (rail_left, rail_inner_left, rail_inner_right, rail_right):
        cell.rail_contact("n", x, n_width, "VGND")
        cell.rail_contact("p", x, p_width, "VPWR")

    # share nodes on the outer met1 tracks, which leaves both channels free
    for kind, width, net in (("n", n_width, "n_share"), ("p", p_width, "p_share")):
        for x in (share_left, share_middle, share_right):
            track = cell.outer_contact(kind, x, width, net)
        cell.bar(share_left, share_right, track, net)
        cell.via(share_middle, track, net, direction="horizontal")

    # output joins both CON contacts along the channels
    contacts = [output_left, output_right]
    cell.crossing("CON", rise, n=[(x, n_width) for x in contacts], p=[(x, p_width) for x in contacts])

    # CI bridged over the middle share node
    cell.bridge(carry_left, carry_right)
    cell.pad(carry_left, "CI")

    # A along the high row in each half, over B's low pad; the halves meet on the p channel track
    channel_n, channel_p = t.track_y(2), t.track_y(5)
    for outer, inner in ((a_left, a_inner_left), (a_right, a_inner_right)):
        cell.pad(outer, "A", to="p")
        cell.pad(inner, "A")
        cell.route("high", outer, inner, "A")
    cell.bar(a_left, a_right, channel_p, "A")

    # B bridged in each half and dropped to the n channel; the halves meet on the n channel track
    cell.bridge(b_left, b_inner_left)
    cell.bridge(b_inner_right, b_right)
    for x in (b_left, b_inner_right):
        cell.pad(x, "B", low=True, to="n")
    cell.bar(b_left, b_inner_right, channel_n, "B")

    cell.npc_band()
    cell.pins(schematic)
    return cell
