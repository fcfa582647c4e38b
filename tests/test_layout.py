import pytest

from ubchain import UbchainError
from ubchain.layout import Cell, load_rules

TABLE = load_rules()


def cell_with(n_width, sites=4):
    cell = Cell("PROBE", sites, TABLE)
    cell.frame()
    cell.segment([cell.template.track_x(1), cell.template.track_x(2)], n_width, 0.84)
    return cell


# low pads

def test_low_pad_beside_the_widest_n_diffusion_it_allows():
    cell = cell_with(0.69)
    cell.pad(cell.template.track_x(2), "B", low=True)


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
