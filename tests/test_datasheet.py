import math

import pytest
from spice import extracted, kit_library, measured, run_deck

from ubchain import ROOT, UbchainError, datasheet, pending
from ubchain.build import CELLS

PAGES = ROOT / "doc" / "datasheets"
CASES = ROOT / "tests" / "cases" / "datasheet"
VDD = 1.8


def table_rows(text, title):
    """The rows of the list-table whose title starts with title, header first."""
    start = text.index(f".. list-table:: {title}")
    rows = []
    for line in text[start:].splitlines()[3:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif line.strip():
            break
    return rows


def page(name):
    path = PAGES / f"{name}.rst"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make views writes it")
    return path.read_text()


# spread

@pytest.mark.parametrize("rise, fall, missed", [
    (100.0, 74.9, True), (100.0, 75.1, False), (74.9, 100.0, True), (75.1, 100.0, False), (100.0, 75.0, False),
])
def test_spread_limit(rise, fall, missed):
    misses = datasheet.spread_misses([("A to Y", rise, fall)])
    assert bool(misses) == missed
    if missed:
        (arc, got_rise, got_fall, spread) = misses[0]
        assert (arc, got_rise, got_fall) == ("A to Y", rise, fall)
        assert spread == pytest.approx(0.251, abs=1e-9)


@pytest.mark.parametrize("rise, fall", [(None, 80.0), (80.0, None), (0.0, 0.0)])
def test_spread_of_a_missing_edge_fails(rise, fall):
    with pytest.raises(UbchainError, match="A to Y"):
        datasheet.spread_misses([("A to Y", rise, fall)])


# liberty

def test_worst_state_in_both_orders():
    cells = datasheet.read_library(CASES / "two_states.lib", {"FIRST_HIGHER", "SECOND_HIGHER", "PLAIN_ONE"})
    for name in ("FIRST_HIGHER", "SECOND_HIGHER"):
        arc = cells[name].arcs[("A", "Y")]
        assert arc.tables["cell_rise"].values == [[300.0, 400.0], [500.0, 600.0]]
        assert arc.tables["cell_fall"].values == [[150.0, 250.0], [350.0, 450.0]]
    # a when-less table is the arc's own, whatever its states give
    plain = cells["PLAIN_ONE"].arcs[("A", "Y")]
    assert plain.tables["cell_rise"].values == [[200.0, 300.0], [400.0, 500.0]]
    assert cells["PLAIN_ONE"].leakage == 2.0
    assert cells["PLAIN_ONE"].pins["A"][1] == pytest.approx(2.0, abs=1e-12)


def test_slower_edge_ratio_in_both_orders():
    faster = {"delay": [100.0, 80.0]}
    slower = {"delay": [90.0, 120.0]}
    assert datasheet.ratio(max(faster["delay"]), max(slower["delay"])) == "0.833"
    assert datasheet.ratio(max(slower["delay"]), max(faster["delay"])) == "1.20"


def test_interpolation():
    table = datasheet.Table([100.0, 200.0], [1.0, 2.0], [[300.0, 400.0], [500.0, 600.0]])
    assert table.at(100.0, 1.0) == 300.0
    assert table.at(150.0, 1.5) == pytest.approx(450.0, abs=1e-9)
    with pytest.raises(UbchainError, match="outside"):
        table.at(250.0, 1.0)


@pytest.mark.parametrize("slews, loads", [
    ([100.0, math.nan, 200.0], [1.0, 2.0]), ([100.0, 100.0, 200.0], [1.0, 2.0]), ([100.0, 150.0, 200.0], [2.0, 1.0]),
    ([150.0], [1.0, 2.0]),
])
def test_table_index_that_does_not_rise_fails(slews, loads):
    values = [[300.0, 400.0] for slew in slews]
    with pytest.raises(UbchainError, match="index"):
        datasheet.Table(slews, loads, values).at(150.0, 1.5)


def test_values_that_do_not_fit_the_index_fail():
    with pytest.raises(UbchainError, match="rows"):
        datasheet.Table([100.0, 200.0], [1.0, 2.0], [[300.0, 400.0]])
    with pytest.raises(UbchainError, match="ONE A to Y cell_rise has 1 rows"):
        datasheet.read_library(CASES / "short_values.lib", {"ONE"})


@pytest.mark.parametrize("case, message", [("garbled", "not Liberty"), ("odd_unit", "time unit 1fs"),
                                           ("absent", "cannot read")])
def test_bad_liberty_fails(case, message):
    with pytest.raises(UbchainError, match=message):
        datasheet.read_library(CASES / f"{case}.lib", {"FIRST_HIGHER"})


@pytest.mark.parametrize("case, message", [
    ("no_template", "template delay_7x7, which the library does not define"),
    ("odd_variable", "related_pin_transition"),
    ("falling_index", "slew index 200, 100 ps"),
])
def test_table_that_cannot_be_told_apart_fails(case, message):
    with pytest.raises(UbchainError, match=message):
        datasheet.read_library(CASES / f"{case}.lib", {"ONE"})


@pytest.mark.parametrize("case", ["loads_first", "template_index"])
def test_template_gives_the_order_and_the_index(case):
    table = datasheet.read_library(CASES / f"{case}.lib", {"ONE"})["ONE"].arcs[("A", "Y")].tables["cell_rise"]
    assert (table.slews, table.loads) == ([100.0, 200.0], [1.0, 2.0])
    if case == "loads_first":
        # rows are loads here, so the slew runs down each column
        assert table.values == [[300.0, 500.0], [400.0, 600.0]]
    else:
        assert table.values == [[300.0, 400.0], [500.0, 600.0]]


# pages

def test_every_cell_has_its_page():
    for name in CELLS:
        text = page(name)
        assert text.splitlines()[0].startswith(".. written by ubchain datasheet")
        assert f"\n{name}\n{'=' * len(name)}\n" in text
        if name in datasheet.PLOTTED:
            plot = PAGES / f"{name}.svg"
            assert plot.is_file(), f"{plot.name} is missing"
            assert plot.read_text().splitlines()[0].startswith("<!-- written by ubchain datasheet")
            assert f".. image:: {name}.svg" in text
        if name in ("TAP", "FILL_1", "TIEHL"):
            continue
        assert "The kit ships no Liberty of sky130_fd_sc_hd at ss_125C_1v60 and ff_125C_1v95" in text


def test_spread_rows_match_the_pages():
    missing = set()
    for name in CELLS:
        text = page(name)
        if ".. list-table:: Misses" in text:
            missing.add(name)
        else:
            assert "No arc misses the limit." in text or "has no timing arc" in text
    listed = {key.split(":")[2] for key in pending.keys() if key.startswith("brief:spread:")}
    assert listed == missing


@pytest.fixture(scope="module")
def inverter_row():
    rows = table_rows(page("INV_1"), "Arcs beside sky130_fd_sc_hd")
    header, body = rows[0], rows[1:]
    (row,) = [row for row in body if row[0] == "tt_025C_1v80" and row[1] == "A to Y"]
    return dict(zip(header, row))


def test_delay_against_a_plain_transient(inverter_row, tmp_path):
    rise, fall = (float(value) for value in inverter_row["Delay rise / fall (ps)"].split(" / "))
    # the middle table point: 100 ps from 20 to 80% is a 167 ps full ramp, into 5 fF
    ramp, load = 0.1e-9 / 0.6, 5e-15
    deck = tmp_path / "inverter.sp"
    deck.write_text("\n".join([
        "* INV_1 at the middle table point, for test_datasheet",
        f'.lib "{kit_library()}" tt',
        ".temp 25",
        f'.include "{extracted("INV_1")}"',
        f"vvpwr vpwr 0 {VDD}",
        f"vvpb vpb 0 {VDD}",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"va a 0 pwl(0 0 1n 0 {1e-9 + ramp} {VDD} 3n {VDD} {3e-9 + ramp} 0)",
        "xdut a y vpwr vgnd vpb vnb INV_1",
        f"cload y 0 {load}",
        ".option klu method=gear reltol=1e-4",
        f".meas tran fall_delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f".meas tran rise_delay trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        ".control",
        "tran 0.1p 5n",
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    values = run_deck(deck)
    simulated_rise = measured(values, "rise_delay", deck.name) * 1e12
    simulated_fall = measured(values, "fall_delay", deck.name) * 1e12
    assert rise == pytest.approx(simulated_rise, rel=0.02, abs=0)
    assert fall == pytest.approx(simulated_fall, rel=0.02, abs=0)
    # the edges differ by more than the tolerance, so a swap would show
    assert abs(simulated_rise / simulated_fall - 1) > 0.1


def test_kit_delay_against_the_kit_table(inverter_row):
    # sky130_fd_sc_hd__inv_1 at tt_025C_1v80, pin Y, related pin A: the four entries around 100 ps and
    # 5 fF, copied from the kit's Liberty (index_1 0.0531329 and 0.1224740 ns, index_2 0.00356533 and
    # 0.00952062 pF)
    slews, loads = (0.0531329, 0.1224740), (0.00356533, 0.00952062)
    cell_rise = ((0.0566328, 0.0903158), (0.0847049, 0.1211221))
    cell_fall = ((0.0410519, 0.0615784), (0.0579953, 0.0872580))
    s = (0.1 - slews[0]) / (slews[1] - slews[0])
    c = (0.005 - loads[0]) / (loads[1] - loads[0])

    def by_hand(table):
        return 1000 * ((1 - s) * (1 - c) * table[0][0] + (1 - s) * c * table[0][1]
                       + s * (1 - c) * table[1][0] + s * c * table[1][1])

    rise, fall = (float(value) for value in inverter_row["Kit delay (ps)"].split(" / "))
    # inv_1 and INV_1 both invert, so the same input edge gives the same output edge
    assert rise == pytest.approx(by_hand(cell_rise), rel=0.005, abs=0)
    assert fall == pytest.approx(by_hand(cell_fall), rel=0.005, abs=0)
    assert by_hand(cell_rise) / by_hand(cell_fall) > 1.2


def test_folder_without_corners_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    with pytest.raises(UbchainError, match="ubchain__ff_125C_1v95.lib"):
        datasheet.datasheet(tmp_path, out=tmp_path / "pages", figures={})
    assert not (tmp_path / "pages").exists()


@pytest.mark.parametrize("ours, kit, edges", [
    ("negative_unate", "positive_unate", ("fall", "rise")),
    ("positive_unate", "negative_unate", ("fall", "rise")),
    ("negative_unate", "negative_unate", ("rise", "fall")),
    ("positive_unate", "positive_unate", ("rise", "fall")),
    ("non_unate", "positive_unate", ("rise", "fall")),
    ("negative_unate", "non_unate", ("rise", "fall")),
])
def test_kit_edge_of_the_same_input_edge(ours, kit, edges):
    mine, theirs = datasheet.Arc("A", "Y", ours), datasheet.Arc("A", "X", kit)
    assert tuple(datasheet.kit_edge(mine, theirs, edge) for edge in ("rise", "fall")) == edges
