from pathlib import Path

from ubchain.layout import Cell, read_cdl

SITES = 3


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "TIEHL")
    pmos, nmos = schematic.devices["MP1"], schematic.devices["MN1"]
    cell = Cell("TIEHL", SITES, table)
    t = cell.template
    offset = cell.contact_offset()
    reach = cell.rule("licon.1") / 2 + cell.rule("licon.5a")
    endcap = cell.rule("poly.8")
    half = cell.rule("poly.1a") / 2

    cell.frame()
    cell.implants()

    # pull-up on the left, pull-down on the right
    p_gate = cell.rule("difftap.3") / 2 + reach + offset
    n_gate = p_gate + t.li1_pitch
    p_source, hi = p_gate - offset, p_gate + offset
    lo, n_source = n_gate - offset, n_gate + offset
    p_range = cell.diffusion("p", p_source - reach, hi + reach, pmos.width)
    n_range = cell.diffusion("n", lo - reach, n_source + reach, nmos.width)
    middle = cell.middle_licon()
    cell.box("poly", p_gate - half, middle, p_gate + half, p_range[1] + endcap)
    cell.box("poly", n_gate - half, n_range[0] - endcap, n_gate + half, middle)

    cell.rail_contact("p", p_source, pmos.width, "VPWR")
    cell.rail_contact("n", n_source, nmos.width, "VGND")

    # HI: drain to the channel, then down to the pull-down's gate
    cell.channel_contact("p", hi, pmos.width, "HI")
    cell.route("p", hi, n_gate, "HI")
    cell.pad(n_gate, "HI", to="p", cover=t.track_x(2), cover_row="low")

    # LO: drain to the channel, then up to the pull-up's gate
    cell.channel_contact("n", lo, nmos.width, "LO")
    cell.route("n", p_gate, lo, "LO")
    cell.pad(p_gate, "LO", to="n", cover=t.track_x(0), cover_row="high")

    cell.npc_band()
    cell.pins(schematic)
    return cell
