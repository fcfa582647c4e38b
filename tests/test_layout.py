import klayout.db as db
import pytest

from ubchain import UbchainError
from ubchain.layout import LAYERS, Cell, load_rules

TABLE = load_rules()


def cell_with(n_width, sites=4):
    cell = Cell("PROBE", sites, TABLE)
    cell.frame()
    cell.segment([cell.template.track_x(1), cell.template.track_x(2)], n_width, 0.84)
    return cell


# low pads

def drawn(cell):
    return {name: {shape.box for shape in cell.top.shapes(cell.layer(name)).each()} for name in LAYERS}


def boxes(*corners):
    return {db.Box(*(round(value * 1000) for value in box)) for box in corners}


def gap(upper, lower):
    """Least distance in um between two regions, measured by KLayout."""
    pairs = upper.separation_check(lower, 1000)
    return min(pair.distance() for pair in pairs.each()) / 1000


def test_low_pad_beside_the_widest_n_diffusion_it_allows():
    cell = cell_with(0.69)
    before = drawn(cell)
    cell.pad(cell.template.track_x(2), "B", low=True)
    added = {name: shapes - before[name] for name, shapes in drawn(cell).items() if shapes - before[name]}

    # by hand: the pad is centred on pin track 2 (x = 0.24 + 2 * 0.48 = 1.2) and met1 track 3
    # (y = 0.185 + 3 * 0.37 = 1.295); licon.1 is 0.17, li1 reaches li.5.- (0.08) past it across the low row
    # (li.1.- high), poly reaches licon.8 (0.05) at the sides and licon.8a (0.08) at the ends, and npc
    # reaches licon.15 (0.1) round it and up to the band's npc over the licon at 1.47
    assert added == {
        "licon1": boxes((1.115, 1.21, 1.285, 1.38)),
        "li1": boxes((1.035, 1.21, 1.365, 1.38)),
        "poly": boxes((1.065, 1.13, 1.335, 1.46)),
        "npc": boxes((1.015, 1.11, 1.385, 1.655)),
    }
    assert cell.nets[("li1", "B")].bbox() == next(iter(boxes((1.035, 1.21, 1.365, 1.38))))

    # the n diffusion ends at 0.33 + 0.69 = 1.02, exactly licon.14 below the licon and npc.4 below the npc
    assert (cell.rule("licon.14"), cell.rule("npc.4")) == (0.19, 0.09)
    n_diffusion = db.Region([box for box in before["diff"] if box.top < 1665])
    gates = n_diffusion & db.Region(cell.top.shapes(cell.layer("poly")))
    assert gap(db.Region(list(added["licon1"])), n_diffusion) == pytest.approx(0.19)
    assert gap(db.Region(list(added["npc"])), gates) == pytest.approx(0.09)


def test_low_pad_beside_a_wider_n_diffusion_is_refused():
    cell = cell_with(0.695)
    with pytest.raises(UbchainError, match="no room for a low pad"):
        cell.pad(cell.template.track_x(2), "B", low=True)


@pytest.mark.parametrize("column", [0, 3])
def test_low_pad_at_a_side_is_refused(column):
    cell = cell_with(0.69)
    with pytest.raises(UbchainError, match="too near the cell's side"):
        cell.pad(cell.template.track_x(column), "B", low=True)


def test_low_pad_leaves_the_high_row_to_another_net():
    cell = cell_with(0.69)
    x = cell.template.track_x(2)
    cell.pad(x, "B", low=True)
    high = cell.row("high")
    pad = cell.nets[("li1", "B")].bbox()
    gap = high[0] * 1000 - pad.top
    assert gap >= round(cell.rule("li.3.-") * 1000)


# outer contacts

@pytest.mark.parametrize("kind", ["n", "p"])
def test_outer_contact_holds_an_mcon_on_the_outer_track(kind):
    cell = cell_with(0.69)
    track = cell.outer_contact(kind, cell.template.track_x(1) + 0.24, 0.69 if kind == "n" else 0.84, "node")
    tracks = cell.template.tracks_y()
    assert track == (tracks[1] if kind == "n" else tracks[-2])
    strip = cell.nets[("li1", "node")].bbox()
    half = cell.rule("ct.1") / 2
    assert strip.bottom <= round((track - half) * 1000) and strip.top >= round((track + half) * 1000)
