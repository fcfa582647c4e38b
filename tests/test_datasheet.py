import math

import pytest
from spice import extracted, kit_library, measured, run_deck

from ubchain import ROOT, UbchainError, compare, datasheet, pending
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


@pytest.mark.parametrize("case, message", [("garbled", "is garbled at line"), ("odd_unit", "time unit 1fs"),
                                           ("absent", "is missing")])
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


# sky130_fd_sc_hd__inv_1 at tt_025C_1v80, pin Y, related pin A: the four entries around 100 ps and
# 5 fF, copied from the kit's Liberty (index_1 0.0531329 and 0.1224740 ns, index_2 0.00356533 and
# 0.00952062 pF)
KIT_SLEWS, KIT_LOADS = (0.0531329, 0.1224740), (0.00356533, 0.00952062)
KIT_RISE = ((0.0566328, 0.0903158), (0.0847049, 0.1211221))
KIT_FALL = ((0.0410519, 0.0615784), (0.0579953, 0.0872580))


def by_hand(table):
    """The kit's table at 100 ps and 5 fF, in ps."""
    s = (0.1 - KIT_SLEWS[0]) / (KIT_SLEWS[1] - KIT_SLEWS[0])
    c = (0.005 - KIT_LOADS[0]) / (KIT_LOADS[1] - KIT_LOADS[0])
    return 1000 * ((1 - s) * (1 - c) * table[0][0] + (1 - s) * c * table[0][1]
                   + s * (1 - c) * table[1][0] + s * c * table[1][1])


def test_kit_delay_against_the_kit_table(inverter_row):
    rise, fall = (float(value) for value in inverter_row["Kit delay (ps)"].split(" / "))
    # inv_1 and INV_1 both invert, so the same input edge gives the same output edge
    assert rise == pytest.approx(by_hand(KIT_RISE), rel=0.005, abs=0)
    assert fall == pytest.approx(by_hand(KIT_FALL), rel=0.005, abs=0)
    assert by_hand(KIT_RISE) / by_hand(KIT_FALL) > 1.2


def test_kit_spread_against_the_kit_table():
    rows = table_rows(page("INV_1"), "Spread at tt_025C_1v80, 100 ps and 5.00 fF")
    (row,) = [dict(zip(rows[0], row)) for row in rows[1:] if row[0] == "A to Y"]
    spread, kit_name = row["sky130_fd_sc_hd"].split()
    assert kit_name == "(inv_1)"
    rise, fall = by_hand(KIT_RISE), by_hand(KIT_FALL)
    assert float(spread.rstrip("%")) == pytest.approx(100 * (rise - fall) / rise, abs=0.05)


# a folder that lacks a view

def no_signoff_run(monkeypatch):
    def refused(*arguments, **options):
        raise AssertionError("signoff ran before the folder was judged")
    monkeypatch.setattr(datasheet, "signoff_figures", refused)
    monkeypatch.setattr(datasheet, "bench_figures", refused, raising=False)


def folder_with(tmp_path, lacking_cell=None, lacking_corner=None, without=None):
    """Every cell's GDS, and a Liberty of every cell at every corner but the one named."""
    (tmp_path / "gds").mkdir()
    for name in CELLS:
        (tmp_path / "gds" / f"{name}.gds").write_text("")
    (tmp_path / "lib").mkdir()
    every = (CASES / "every_cell.lib").read_text()
    for corner in compare.corners():
        if corner == without:
            continue
        text = every
        if corner == lacking_corner:
            text = text.replace(f'    cell ("{lacking_cell}") {{\n        area : 1.0;\n    }}\n', "")
            assert text != every
        (tmp_path / "lib" / f"ubchain__{corner}.lib").write_text(text)
    return tmp_path


def test_folder_without_corners_fails(tmp_path, monkeypatch):
    no_signoff_run(monkeypatch)
    folder = folder_with(tmp_path, without="ff_125C_1v95")
    with pytest.raises(UbchainError, match="every cell at ff_125C_1v95 .ubchain__ff_125C_1v95.lib is missing"):
        datasheet.datasheet(folder, out=tmp_path / "pages", figures=None)
    assert not (tmp_path / "pages").exists()


@pytest.mark.parametrize("cell, corner, command", [
    ("TAP", "ff_125C_1v95", "--corner ff_125C --no-verilog write"),
    ("INV_1", "tt_025C_1v80", "--corner tt_025C write"),
])
def test_folder_lacking_a_cell_fails_before_any_run(tmp_path, monkeypatch, cell, corner, command):
    no_signoff_run(monkeypatch)
    folder = folder_with(tmp_path, lacking_cell=cell, lacking_corner=corner)
    with pytest.raises(UbchainError) as error:
        datasheet.datasheet(folder, out=tmp_path / "pages")
    message = str(error.value)
    assert f"lacks {cell} at {corner};" in message
    assert f"ubchain char {folder} {command}s them" in message
    assert message.count("ubchain char") == 1
    assert not (tmp_path / "pages").exists()


def test_committed_pages_only_from_a_whole_library(tmp_path, monkeypatch):
    no_signoff_run(monkeypatch)
    folder = folder_with(tmp_path, lacking_cell="GPC_1", lacking_corner="ss_n40C_1v60")
    before = sorted((path.name, path.stat().st_mtime_ns) for path in PAGES.iterdir())
    with pytest.raises(UbchainError, match="doc/datasheets holds the committed pages.* lacks GPC_1 at ss_n40C_1v60"):
        datasheet.datasheet(folder, out=PAGES)
    assert sorted((path.name, path.stat().st_mtime_ns) for path in PAGES.iterdir()) == before


def test_pages_go_into_the_folder_by_default(tmp_path, monkeypatch):
    no_signoff_run(monkeypatch)
    folder = folder_with(tmp_path, lacking_cell="TAP", lacking_corner="tt_025C_1v80")
    with pytest.raises(UbchainError, match="lacks TAP"):
        datasheet.datasheet(folder)
    assert datasheet.destination(folder, None) == folder / "datasheets"
    assert datasheet.destination(folder, "elsewhere") == datasheet.Path("elsewhere")


@pytest.mark.parametrize("usable, jobs, files, size", [(1, None, 9, 1), (2, None, 9, 2), (16, None, 9, 9),
                                                       (2, 3, 9, 3), (2, 12, 9, 9)])
def test_liberty_files_read_on_the_cores_the_process_may_use(monkeypatch, usable, jobs, files, size):
    monkeypatch.setattr(datasheet, "cores", lambda: usable)
    assert datasheet.pool_size(jobs, files) == size


# figures of signoff's runs

def bench_figures_of(path=CASES / "values.csv"):
    return datasheet.bench_values(path, datasheet.bench_rows(), compare.corners())


def figures_of(name, keys=()):
    """What signoff's runs give a page, less the keys named."""
    figures = {f"{name}.area_um2": 1.5984, f"{name}.wiring_fF": 0.369}
    figures.update({f"spec.{row}.{corner}": 0.0 for row in ("tap_current", "fill_current")
                    for corner in compare.corners()})
    for key in keys:
        del figures[key]
    return figures


def test_bench_values_read_every_row_at_every_corner():
    assert bench_figures_of() == figures_of("TAP", keys=["TAP.area_um2", "TAP.wiring_fF"])


def empty_cell(name):
    return {corner: datasheet.CellData(name, 1.5984, None, {}, {}) for corner in compare.corners()}


@pytest.mark.parametrize("name, row", [("TAP", "tap_current"), ("FILL_1", "fill_current")])
def test_bench_current_on_the_pages_without_logic(name, row):
    text, misses = datasheet.page(name, empty_cell(name), {}, {}, figures_of(name), compare.corners(), None)
    rows = table_rows(text, "DC current between VPWR and VGND")
    assert rows[0] == ["Corner", f"{row} (pA)"]
    assert [line[0] for line in rows[1:]] == compare.corners()
    assert all(line[1] == "0" for line in rows[1:])
    assert "signoff sim signoff/ubchain.toml tap fill" in text
    assert misses == []


@pytest.mark.parametrize("name, key", [("TAP", "spec.tap_current.ss_125C_1v60"),
                                       ("FILL_1", "spec.fill_current.tt_025C_1v80")])
def test_missing_bench_current_fails(name, key):
    with pytest.raises(UbchainError, match=key.replace(".", r"\.")):
        datasheet.page(name, empty_cell(name), {}, {}, figures_of(name, keys=[key]), compare.corners(), None)


@pytest.mark.parametrize("key", ["TAP.wiring_fF", "TAP.area_um2"])
def test_missing_pex_or_lvs_figure_fails(key):
    with pytest.raises(UbchainError, match=f"gives no {key}"):
        datasheet.page("TAP", empty_cell("TAP"), {}, {}, figures_of("TAP", keys=[key]), compare.corners(), None)


def test_garbled_pex_figure_fails():
    figures = {**figures_of("TAP"), "TAP.wiring_fF": "0.37 fF"}
    with pytest.raises(UbchainError, match="not a number"):
        datasheet.page("TAP", empty_cell("TAP"), {}, {}, figures, compare.corners(), None)


@pytest.mark.parametrize("case, message", [
    ("values_missing_corner", "no fill_current at ff_n40C_1v95"),
    ("values_schematic", "tap_current at ss_125C_1v60 was simulated on the schematic netlist"),
    ("values_garbled", "'nan' is not a number"),
    ("values_twice", "tap_current at tt_025C_1v80 is given twice"),
    ("values_unit", "in nA, not pA"),
    ("absent", "cannot read"),
])
def test_bad_bench_values_fail(case, message):
    with pytest.raises(UbchainError, match=message):
        bench_figures_of(CASES / f"{case}.csv")


# the kit beside each arc

def flat(value):
    return datasheet.Table([50.0, 150.0], [1.0, 9.0], [[value, value], [value, value]])


def inverter(name, rise, fall, energy=3.0, leakage=1.0):
    tables = {"cell_rise": flat(rise), "cell_fall": flat(fall), "rise_transition": flat(40.0),
              "fall_transition": flat(30.0), "rise_power": flat(energy), "fall_power": flat(energy)}
    arc = datasheet.Arc("A", "Y", "negative_unate", tables)
    pins = {"A": ("input", 2.0, None), "Y": ("output", None, "!A")}
    return datasheet.CellData(name, 3.7536, leakage, pins, {("A", "Y"): arc})


@pytest.mark.parametrize("hd_delays, hs_delays", [((100.0, 70.0), (60.0, 80.0)), ((70.0, 100.0), (80.0, 60.0))])
def test_kit_spread_beside_every_arc_in_both_orders(hd_delays, hs_delays):
    typical = [compare.TYPICAL]
    ours = {compare.TYPICAL: inverter("INV_1", 90.0, 80.0)}
    hd = {compare.TYPICAL: {"inv_1": inverter("inv_1", *hd_delays)}}
    hs = {"inv_1": inverter("inv_1", *hs_delays)}
    figures = {"INV_1.area_um2": 4.7952, "INV_1.wiring_fF": 1.5}
    text, misses = datasheet.page("INV_1", ours, hd, hs, figures, typical, None)
    rows = table_rows(text, "Spread at tt_025C_1v80")
    assert rows[0] == ["Arc", "Rise (ps)", "Fall (ps)", "Spread", "sky130_fd_sc_hd", "sky130_fd_sc_hs"]
    assert rows[1] == ["A to Y", "90.0", "80.0", "11.1%", "30.0% (inv_1)", "25.0% (inv_1)"]
    # the kit's spreads are printed, never listed as misses
    assert misses == [] and "No arc misses the limit." in text


def test_hs_energy_ratio_carries_the_study_note():
    ours = {compare.TYPICAL: inverter("INV_1", 90.0, 80.0)}
    kit = {"inv_1": inverter("inv_1", 90.0, 80.0, energy=6.0)}
    text, misses = datasheet.page("INV_1", ours, {compare.TYPICAL: kit}, kit,
                                  {"INV_1.area_um2": 4.7952, "INV_1.wiring_fF": 1.5}, [compare.TYPICAL], None)
    (row,) = table_rows(text, "Arcs beside sky130_fd_sc_hs")[1:]
    assert row[-1] == "0.500"
    assert "(study/kit_energy)" in text
    ratios = compare.kit_energy_ratios()
    rows = table_rows(text, "Kit Liberty energy over simulation, a cycle")
    assert rows == [["Kit cell", "sky130_fd_sc_hd", "sky130_fd_sc_hs"],
                    ["inv_1", f"{ratios['sky130_fd_sc_hd__inv_1']:.2f}", f"{ratios['sky130_fd_sc_hs__inv_1']:.2f}"]]


def test_page_without_the_study_figure_of_its_kit_cell_fails():
    ours = {compare.TYPICAL: inverter("INV_1", 90.0, 80.0)}
    kit = {"inv_1": inverter("inv_1", 90.0, 80.0, energy=6.0)}
    with pytest.raises(UbchainError, match="study/kit_energy gives no figure of sky130_fd_sc_hd__inv_1"):
        datasheet.page("INV_1", ours, {compare.TYPICAL: kit}, kit,
                       {"INV_1.area_um2": 4.7952, "INV_1.wiring_fF": 1.5}, [compare.TYPICAL], None,
                       {"sky130_fd_sc_hs__inv_1": 2.05})


def test_kit_cell_without_its_arc_fails():
    ours = {compare.TYPICAL: inverter("INV_1", 90.0, 80.0)}
    kit = inverter("inv_1", 90.0, 80.0)
    kit.arcs = {}
    with pytest.raises(UbchainError, match="inv_1 of sky130_fd_sc_hs has no arc A to Y"):
        datasheet.page("INV_1", ours, {compare.TYPICAL: {"inv_1": inverter("inv_1", 90.0, 80.0)}}, {"inv_1": kit},
                       {"INV_1.area_um2": 4.7952, "INV_1.wiring_fF": 1.5}, [compare.TYPICAL], None)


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
