from pathlib import Path

from ubchain.layout import Cell, read_cdl


def generate(table):
    schematic = read_cdl(Path(__file__).with_suffix(".cdl"), "TAP")
    cell = Cell("TAP", 1, table)
    t = cell.template
    width = cell.width
    strip = cell.rule("n/psd.1")
    enclosure = cell.rule("n/psd.5b")

    cell.frame(supplies=("VPWR", "VGND"))

    # implant islands: each is a hole in the other implant once neighbours abut,
    # so its height sets the hole area that n/psd.11 rules
    low = -t.implant_overhang + strip
    high = t.height + t.implant_overhang - strip
    p_island = (low, t.implant_edge - strip)
    n_island = (t.implant_edge + strip, high)
    cell.implants(
        nsdm=[(0, -t.implant_overhang, width, p_island[0]),
              (0, p_island[1], width, t.implant_edge),
              (0, n_island[0], width, n_island[1])],
        psdm=[(0, p_island[0], width, p_island[1]),
              (0, t.implant_edge, width, n_island[0]),
              (0, n_island[1], width, t.height + t.implant_overhang)])

    # taps, centred on the first pin track
    x = t.track_x(0)
    half = cell.rule("licon.1") / 2 + cell.rule("licon.5a") / 2
    end = cell.rule("licon.7")
    overlap = cell.rule("li.5.-")
    p_tap = (p_island[0] + enclosure, min(p_island[1] - enclosure, t.nwell_edge - cell.rule("difftap.11")))
    n_tap = (max(n_island[0] + enclosure, t.nwell_edge + cell.rule("difftap.10")), n_island[1] - enclosure)
    for (y0, y1), net in ((p_tap, "VGND"), (n_tap, "VPWR")):
        cell.box("tap", x - half, y0, x + half, y1)
        bottom, top = cell.stack(x, y0 + end, y1 - end)
        strap = cell.rule("li.1.-") / 2
        if net == "VGND":
            cell.box("li1", x - strap, 0, x + strap, top + overlap, net=net)
        else:
            cell.box("li1", x - strap, bottom - overlap, x + strap, t.height, net=net)

    cell.pins(schematic)
    return cell
