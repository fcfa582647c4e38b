from pathlib import Path

from ubchain.layout import Cell, read_cdl

SITES = 12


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

    # P inverter, propagate nand, aoi21 for generate_bar, G inverter; gates on pin tracks
    propagate_inverter = cell.segment([track(1)], devices["MN7"].width, devices["MP7"].width)
    nand = cell.segment([track(3), track(4)], widths("MN6", "MN5"), widths("MP6", "MP5"))
    aoi = cell.segment([track(6), track(7), track(8)], widths("MN2", "MN3", "MN1"), widths("MP2", "MP3", "MP1"))
    generate_inverter = cell.segment([track(10)], devices["MN4"].width, devices["MP4"].width)
    p_gate = propagate_inverter.gates[0]
    pl_gate, ph_gate = nand.gates
    aoi_ph_gate, gl_gate, gh_gate = aoi.gates
    g_gate = generate_inverter.gates[0]
    p_node, p_rail = propagate_inverter.nodes
    nand_rail, nand_middle, nand_end = nand.nodes
    aoi_start, aoi_middle, aoi_rail, aoi_end = aoi.nodes
    g_rail, g_node = generate_inverter.nodes

    # supplies
    for segment, x in ((propagate_inverter, p_rail), (nand, nand_rail), (generate_inverter, g_rail)):
        cell.rail_contact("n", x, segment.n_width, "VGND")
        cell.rail_contact("p", x, segment.p_width, "VPWR")
    cell.rail_contact("p", nand_end, nand.p_width, "VPWR")
    cell.rail_contact("p", aoi_middle, aoi.p_width, "VPWR")
    cell.rail_contact("n", aoi_rail, aoi.n_width, "VGND")

    # P leaves along both channels to the first pin track
    for kind, width in (("n", propagate_inverter.n_width), ("p", propagate_inverter.p_width)):
        cell.channel_contact(kind, p_node, width, "P")
        cell.route(kind, track(0), p_node, "P")
    cell.rise(p_node, "n", "p", "P")

    # propagate_bar crosses in the first gap, where the P inverter's gate is contacted
    propagate_cross = track(2)
    cell.crossing("propagate_bar", propagate_cross,
                  n=[(nand_end, nand.n_width)], p=[(nand_middle, nand.p_width)])
    cell.pad(p_gate, "propagate_bar", x=propagate_cross)

    # generate_up joins its two contacts along the p channel
    cell.channel_contact("p", aoi_start, aoi.p_width, "generate_up")
    cell.channel_contact("p", aoi_rail, aoi.p_width, "generate_up")
    cell.route("p", aoi_start, aoi_rail, "generate_up")

    # generate_bar joins both n ends along the n channel and crosses in the last gap
    generate_cross = track(9)
    cell.crossing("generate_bar", generate_cross,
                  n=[(aoi_start, aoi.n_width), (aoi_end, aoi.n_width)], p=[(aoi_end, aoi.p_width)])
    cell.pad(g_gate, "generate_bar", x=generate_cross)

    # inputs: PH bridges the nand and the aoi21 over the middle gap
    cell.bridge(ph_gate, aoi_ph_gate)
    cell.pad(ph_gate, "PH")
    cell.pad(pl_gate, "PL")
    cell.pad(gl_gate, "GL")
    cell.pad(gh_gate, "GH")

    # G leaves at the right edge, wide enough for the last pin track
    for kind, width in (("n", generate_inverter.n_width), ("p", generate_inverter.p_width)):
        cell.channel_contact(kind, g_node, width, "G")
    right = max(g_node, track(SITES - 1)) + half
    cell.box("li1", g_node - half, cell.row("n")[0], right, cell.row("p")[1], net="G")

    cell.npc_band()
    cell.pins(schematic)
    return cell
