from pathlib import Path

from ubchain import UbchainError
from ubchain.layout import Cell, read_cdl

SITES = 10


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "INCB_1")
    devices = schematic.devices

    def widths(*names):
        return [devices[name].width for name in names]

    # the nor's and the aoi's CI and A gates stand at the contacted pitch, which leaves no room for a
    # diffusion step between them
    for pair in (("MN4", "MN5"), ("MP4", "MP5"), ("MN7", "MN8"), ("MP7", "MP8")):
        if len(set(widths(*pair))) > 1:
            raise UbchainError(f"INCB_1: {' and '.join(pair)} stand at the contacted pitch and must share a width")

    cell = Cell("INCB_1", SITES, table)
    t = cell.template
    track = t.track_x
    half = cell.rule("li.1.-") / 2
    spacing = cell.rule("li.3.-")
    offset = cell.contact_offset()
    strip = 2 * half + spacing
    # gates of unequal width stand a pin pitch apart, where the diffusion can step
    step = t.li1_pitch
    pad_half = cell.rule("licon.1") / 2 + cell.rule("licon.8")
    pad_pitch = 2 * pad_half + cell.rule("poly.2")
    low_half = cell.rule("licon.1") / 2 + cell.rule("li.5.-")
    margin = cell.rule("difftap.3") / 2 + cell.rule("licon.1") / 2 + cell.rule("licon.5a")

    cell.frame()
    cell.implants()

    # CO inverter and carry nand, gates carry_bar A CI, with carry_bar crossing between CO and the nand
    carry_cross = margin + strip
    nand_a = carry_cross + pad_half + cell.rule("poly.2") + cell.rule("poly.1a") / 2
    first = cell.segment([margin + offset, nand_a, nand_a + step],
                         widths("MN3", "MN2", "MN1"), widths("MP3", "MP2", "MP1"))
    inverter_gate, _, nand_ci = first.gates
    co_node, first_rail, carry_node, nand_end = first.nodes
    first_n, first_p = first.n_widths, first.p_widths

    # input nor and aoi21, gates CI A both_low CI A, sharing the rails at the aoi's both_low gate.
    # both_low crosses in the diffusion gap and S between the aoi's CI and A pads.
    nor_ci = nand_ci + 2 * offset + 2 * margin
    low_cross = nand_end + strip
    ci_pad = low_cross + strip
    nor_a = ci_pad + pad_pitch
    low_pad = nor_a + 2 * low_half + spacing
    low_rise = nor_a + low_half + spacing + half
    aoi_ci = max(low_pad + pad_pitch, low_rise + strip + step / 2)
    sum_cross = aoi_ci + strip
    a_pad = sum_cross + strip
    second = cell.segment([nor_ci, nor_a, aoi_ci - step, aoi_ci, aoi_ci + 2 * offset],
                          widths("MN4", "MN5", "MN6", "MN7", "MN8"), widths("MP4", "MP5", "MP6", "MP7", "MP8"))
    aoi_low, aoi_a = second.gates[2], second.gates[4]
    nor_rail, nor_out, middle_rail, sum_node, aoi_stack, aoi_rail = second.nodes
    second_n, second_p = second.n_widths, second.p_widths

    # supplies
    for kind, x, width in (("n", first_rail, first_n[1]), ("p", first_rail, first_p[1]), ("p", nand_end, first_p[3]),
                           ("n", nor_rail, second_n[0]), ("n", middle_rail, second_n[2]),
                           ("p", middle_rail, second_p[2]), ("n", aoi_rail, second_n[5])):
        cell.rail_contact(kind, x, width, "VGND" if kind == "n" else "VPWR")

    # CO rises at its own contacts and widens onto the first pin track
    cell.channel_contact("n", co_node, first_n[0], "CO")
    cell.channel_contact("p", co_node, first_p[0], "CO")
    cell.box("li1", track(0) - half, cell.row("n")[0], co_node + half, cell.row("p")[1], net="CO")

    # carry_bar, contacted on the inverter's gate where it crosses
    cell.crossing("carry_bar", carry_cross, n=[(nand_end, first_n[3])], p=[(carry_node, first_p[2])])
    cell.pad(inverter_gate, "carry_bar", x=carry_cross)

    # CI: the nand and nor gates bridged across the diffusion gap, then the high row over the low pads
    # of A and both_low. A stub to the p channel gives CI a second pin track.
    cell.bridge(nand_ci, nor_ci)
    cell.pad(nor_ci, "CI", x=ci_pad)
    cell.pad(aoi_ci, "CI")
    cell.route("high", ci_pad, aoi_ci, "CI")
    cell.rise(track(5), "high", "p", "CI")

    # both_low runs along the n channel under the CI pad to its low pad. The two low pads share their
    # npc and cap the nor's and the aoi's nfets at the width that low_pad_fits allows.
    cell.crossing("both_low", low_cross, n=[(nor_out, second_n[1])], p=[(nor_rail, second_p[0])])
    cell.route("n", nor_out, low_rise, "both_low")
    cell.rise(low_rise, "n", "low", "both_low")
    cell.pad(aoi_low, "both_low", x=low_pad, low=True)
    npc = cell.rule("licon.1") / 2 + cell.rule("licon.15")
    cell.box("npc", nor_a - npc, t.track_y(3) - npc, low_pad + npc, cell.middle_licon() + npc)

    # S
    cell.crossing("S", sum_cross, n=[(sum_node, second_n[3])], p=[(aoi_stack, second_p[4])])

    # sum_up joins its two contacts on the outer met1 track
    cell.outer_contact("p", sum_node, second_p[3], "sum_up")
    outer = cell.outer_contact("p", aoi_rail, second_p[5], "sum_up")
    cell.bar(sum_node, aoi_rail, outer, "sum_up")

    # A: three pads joined on the low met1 track over CI, the nand's off its gate to clear the
    # inverter's pad and the aoi's widened onto the last pin track
    a_left = carry_cross + pad_pitch
    cell.pad(nand_a, "A", x=a_left)
    cell.pad(nor_a, "A", low=True)
    cell.pad(aoi_a, "A", x=a_pad)
    cell.box("li1", a_pad - half, t.band_bottom, track(SITES - 1) + half, t.band_top, net="A")
    low_track = t.track_y(3)
    cell.via(a_left, low_track, "A", direction="horizontal")
    cell.via(nor_a, low_track, "A", direction="horizontal")
    cell.via(a_pad, low_track, "A")
    cell.wire(a_left, low_track, a_pad, low_track, "A")

    cell.npc_band()
    cell.pins(schematic)
    return cell
