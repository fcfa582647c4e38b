from pathlib import Path

from ubchain.layout import Cell, read_cdl, um

SITES = 10


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "GPC_1")
    devices = schematic.devices

    def widths(*names):
        return [devices[name].width for name in names]

    cell = Cell("GPC_1", SITES, table)
    t = cell.template
    track = t.track_x
    half = cell.rule("li.1.-") / 2

    cell.frame()
    cell.implants()

    # P inverter and propagate nand share their supply contacts; P sits at the left margin
    margin = cell.rule("difftap.3") / 2 + cell.rule("licon.1") / 2 + cell.rule("licon.5a")
    propagate = cell.segment([margin + cell.contact_offset(), track(2), track(3)],
                             widths("MN7", "MN6", "MN5"), widths("MP7", "MP6", "MP5"))
    p_gate, pl_gate, ph_gate = propagate.gates
    p_node, propagate_rail, propagate_middle, propagate_end = propagate.nodes
    propagate_n, propagate_p = propagate.n_widths, propagate.p_widths

    # aoi21 gates GL PH GH, then the G inverter on the shared supply contact
    generate = cell.segment([track(5), track(6), track(7), track(8)],
                            widths("MN3", "MN2", "MN1", "MN4"), widths("MP3", "MP2", "MP1", "MP4"))
    gl_gate, aoi_ph_gate, gh_gate, g_gate = generate.gates
    aoi_left, aoi_first, aoi_second, generate_rail, g_node = generate.nodes
    generate_n, generate_p = generate.n_widths, generate.p_widths

    # supplies
    cell.rail_contact("n", propagate_rail, propagate_n[1], "VGND")
    cell.rail_contact("p", propagate_rail, propagate_p[1], "VPWR")
    cell.rail_contact("p", propagate_end, propagate_p[3], "VPWR")
    cell.rail_contact("n", aoi_left, generate_n[0], "VGND")
    cell.rail_contact("n", generate_rail, generate_n[3], "VGND")
    cell.rail_contact("p", generate_rail, generate_p[3], "VPWR")

    # P rises at its own contacts and widens onto the first pin track
    cell.channel_contact("n", p_node, propagate_n[0], "P")
    cell.channel_contact("p", p_node, propagate_p[0], "P")
    cell.box("li1", track(0) - half, cell.row("n")[0], p_node + half, cell.row("p")[1], net="P")

    # propagate_bar crosses at the second pin track, where the P inverter's gate is contacted
    cell.crossing("propagate_bar", track(1),
                  n=[(propagate_end, propagate_n[3])], p=[(propagate_middle, propagate_p[2])])
    cell.pad(p_gate, "propagate_bar", x=track(1))

    # inputs: both PH gates join along the high row over the low GL pad
    cell.pad(pl_gate, "PL")
    cell.pad(ph_gate, "PH")
    cell.pad(aoi_ph_gate, "PH")
    cell.route("high", ph_gate, aoi_ph_gate, "PH")
    cell.pad(gl_gate, "GL", low=True, to="n")
    cell.pad(gh_gate, "GH")

    # generate_up joins its two contacts on the outer met1 track
    cell.outer_contact("p", aoi_left, generate_p[0], "generate_up")
    outer = cell.outer_contact("p", aoi_second, generate_p[2], "generate_up")
    cell.bar(aoi_left, aoi_second, outer, "generate_up")

    # generate_bar crosses at the G inverter's gate
    cell.crossing("generate_bar", g_gate,
                  n=[(aoi_second, generate_n[2])], p=[(aoi_first, generate_p[1])])
    cell.pad(g_gate, "generate_bar")

    # G leaves both diffusions at the rail side and rises on the last pin track; each
    # contact strip widens to that track in full, since a narrower arm would leave a notch
    last = track(SITES - 1)
    outer_tracks = [cell.outer_contact(kind, g_node, width, "G")
                    for kind, width in (("n", generate_n[4]), ("p", generate_p[4]))]
    for strip in cell.nets[("li1", "G")].merged().each():
        box = strip.bbox()
        cell.box("li1", g_node - half, um(box.bottom), last + half, um(box.top), net="G")
    cell.box("li1", last - half, outer_tracks[0], last + half, outer_tracks[1], net="G")

    cell.npc_band()
    cell.pins(schematic)
    return cell
