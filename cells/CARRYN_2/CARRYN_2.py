from pathlib import Path

from ubchain import UbchainError
from ubchain.layout import Cell, read_cdl, shared_width

SITES = 12


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "CARRYN_2")
    n_width, p_width = shared_width(schematic, "n"), shared_width(schematic, "p")
    cell = Cell("CARRYN_2", SITES, table)
    t = cell.template
    track = t.track_x
    offset = cell.contact_offset()
    strip = cell.rule("li.1.-")
    # a li1 strip beside another: a CI stub between two channel contacts, or two pads
    beside = strip + cell.rule("li.3.-")
    # neighbouring poly contacts, and a poly contact beside a gate or a bridge
    pad_poly = cell.rule("licon.1") + 2 * cell.rule("licon.8")
    pad_pitch = pad_poly + cell.rule("poly.2")
    pad_to_gate = pad_poly / 2 + cell.rule("poly.2") + cell.rule("poly.1a") / 2
    uncontacted = cell.rule("poly.1a") + cell.rule("poly.2")

    cell.frame()
    cell.implants()

    # gates A B CI A B B A CI B A; the CI gates sit on pin tracks with room for a stub on each side
    left_carry, right_carry = track(3), track(8)
    left_b = left_carry - beside - offset
    left_a = left_b - pad_pitch
    center_a_left = left_carry + beside + offset
    # the first middle A is contacted on the pin track to its left, so its neighbour may close in
    center_b_left = max(center_a_left + uncontacted, track(4) + pad_to_gate, track(4) + beside)
    center_b_right = center_b_left + 2 * offset
    center_a_right = center_b_right + pad_pitch
    right_b = right_carry + beside + offset
    right_a = right_b + pad_pitch
    gates = [left_a, left_b, left_carry, center_a_left, center_b_left, center_b_right, center_a_right,
             right_carry, right_b, right_a]
    if center_a_right + offset > right_carry - beside + 1e-9:
        raise UbchainError("CARRYN_2: the middle of the row leaves no room for the right CI stub")
    row = cell.segment(gates, n_width, p_width)

    # contacts: share nodes at both ends of each half, CON beside each CI, rails between
    share_left = (left_a - offset, left_carry - beside)
    share_right = (right_carry + beside, right_a + offset)
    output = (left_carry + beside, center_a_right + offset)
    rails = ((left_a + left_b) / 2, (center_b_left + center_b_right) / 2, (right_b + right_a) / 2)
    if row.nodes[0] > share_left[0] + 1e-9 or row.nodes[-1] < share_right[1] - 1e-9:
        raise UbchainError("CARRYN_2: the end contacts lie outside the diffusion")
    for x in rails:
        cell.rail_contact("n", x, n_width, "VGND")
        cell.rail_contact("p", x, p_width, "VPWR")
    for kind, width, prefix in (("n", n_width, "n_share"), ("p", p_width, "p_share")):
        for nodes, side in ((share_left, "left"), (share_right, "right")):
            for x in nodes:
                cell.channel_contact(kind, x, width, f"{prefix}_{side}")
            cell.route(kind, *nodes, f"{prefix}_{side}")

    # CON joins both CI contacts along each channel and crosses over the first middle B gate
    cell.crossing("CON", center_b_left, n=[(x, n_width) for x in output], p=[(x, p_width) for x in output])

    # inputs: A and B on the band's met1 tracks, CI by stubs to the met1 track below the n channel
    low, high, below = t.track_y(3), t.track_y(4), t.track_y(1)
    cell.pad(left_a, "A", cover=track(1), cover_row="high")
    cell.pad(left_b, "B", cover=track(2), cover_row="low")
    cell.pad(center_a_left, "A", x=track(4))
    cell.bridge(center_b_left, center_b_right)
    cell.pad(center_b_right, "B")
    cell.pad(center_a_right, "A", cover=track(7), cover_row="high")
    cell.pad(right_b, "B", cover=track(9), cover_row="low")
    cell.pad(right_a, "A", cover=track(10), cover_row="high")
    half = strip / 2
    for x in (left_carry, right_carry):
        cell.pad(x, "CI")
        cell.box("li1", x - half, below - cell.rule("ct.1") / 2, x + half, t.band_bottom, net="CI")
    cell.met1_join([left_a, track(4), center_a_right, right_a], high, "A")
    cell.met1_join([left_b, center_b_right, right_b], low, "B")
    cell.met1_join([left_carry, right_carry], below, "CI")

    cell.npc_band()
    cell.pins(schematic)
    return cell
