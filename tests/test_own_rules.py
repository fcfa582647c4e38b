import math

import klayout.db as db
import pytest

from ubchain import UbchainError, build, own_rules
from ubchain import rules as rule_tables
from ubchain.layout import LAYERS, load_rules

STEP = 0.005


@pytest.fixture(scope="module")
def limits():
    return own_rules.limits(rule_tables.load(own_rules.TABLE))


def planted(*shapes, frame=(-3, -3, 3, 3)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for layer, box in (*shapes, ("prBndry", frame)):
        number, datatype = LAYERS[layer]
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    return own_rules.Sample("case", layout, top)


def judged(rule, limits, *shapes, **options):
    return own_rules.judge(planted(*shapes, **options), rule, limits[rule])


def assert_fails(result, figure=None):
    assert result.status == "FAIL", result.line()
    if figure is not None:
        assert f"worst {figure:.4g} " in result.detail, result.line()


def assert_passes(result):
    assert result.status == "PASS", result.line()


def fits(area, side):
    """The shortest length on the 1 nm grid whose rectangle with side reaches area."""
    return math.ceil(round(area / side * 1000, 6)) / 1000


# enclosure of a cut on every side

@pytest.mark.parametrize("side", ["left", "right"])
def test_mcon_in_li(limits, side):
    assert_passes(judged("ct.4", limits, ("li1", (0, 0, 1, 1)), ("mcon", (0, 0.2, 0.17, 0.37))))
    box = (-STEP, 0.2, 0.17 - STEP, 0.37) if side == "left" else (0.83 + STEP, 0.2, 1 + STEP, 0.37)
    assert_fails(judged("ct.4", limits, ("li1", (0, 0, 1, 1)), ("mcon", box)), -STEP)


# enclosure on one of every two adjacent sides

@pytest.mark.parametrize("rule, outer, cut", [("li.5.-", "li1", "licon1"), ("m1.15", "met1", "mcon")])
@pytest.mark.parametrize("short", ["left", "right", "bottom", "top"])
def test_corner_enclosure(limits, rule, outer, cut, short):
    value = limits[rule]
    reach = {"left": value, "right": value, "bottom": value, "top": value}
    horizontal = short in ("left", "right")
    for side in (("bottom", "top") if horizontal else ("left", "right")):
        reach[side] = 0
    box = lambda: (-reach["left"], -reach["bottom"], 0.17 + reach["right"], 0.17 + reach["top"])
    assert_passes(judged(rule, limits, (outer, box()), (cut, (0, 0, 0.17, 0.17))))
    reach[short] = value - STEP
    assert_fails(judged(rule, limits, (outer, box()), (cut, (0, 0, 0.17, 0.17))), value - STEP)


def test_corner_enclosure_on_two_adjacent_sides_fails(limits):
    # left and bottom at the limit leave the top right corner bare
    value = limits["li.5.-"]
    result = judged("li.5.-", limits, ("li1", (-value, -value, 0.17, 0.17)), ("licon1", (0, 0, 0.17, 0.17)))
    assert_fails(result, 0)


# spacing

@pytest.mark.parametrize("direction", ["horizontal", "vertical"])
def test_npc_spacing(limits, direction):
    value = limits["npc.2"]

    def pair(gap):
        other = (0.3 + gap, 0, 0.6 + gap, 0.3) if direction == "horizontal" else (0, 0.3 + gap, 0.3, 0.6 + gap)
        return ("npc", (0, 0, 0.3, 0.3)), ("npc", other)

    assert_passes(judged("npc.2", limits, *pair(value)))
    assert_fails(judged("npc.2", limits, *pair(value - STEP)), value - STEP)


GATE = (("diff", (0, 0, 1, 0.5)), ("poly", (0.4, -0.2, 0.55, 0.7)))


@pytest.mark.parametrize("side", ["left", "right"])
def test_npc_to_gate(limits, side):
    value = limits["npc.4"]

    def npc(gap):
        return ("npc", (0.1, 0, 0.4 - gap, 0.5)) if side == "left" else ("npc", (0.55 + gap, 0, 0.9, 0.5))

    assert_passes(judged("npc.4", limits, *GATE, npc(value)))
    assert_fails(judged("npc.4", limits, *GATE, npc(value - STEP)), value - STEP)


def test_npc_over_gate_fails(limits):
    assert_fails(judged("npc.4", limits, *GATE, ("npc", (0.3, 0.1, 0.6, 0.3))))


@pytest.mark.parametrize("side", ["left", "right"])
def test_ptap_to_nwell(limits, side):
    value = limits["difftap.11"]
    tap = (("tap", (0, 0, 0.3, 0.3)), ("psdm", (-0.2, -0.2, 0.5, 0.5)))

    def nwell(gap):
        return ("nwell", (-1.5, -1, -gap, 1)) if side == "left" else ("nwell", (0.3 + gap, -1, 1.8, 1))

    assert_passes(judged("difftap.11", limits, *tap, nwell(value)))
    assert_fails(judged("difftap.11", limits, *tap, nwell(value - STEP)), value - STEP)


def test_ptap_in_nwell_fails(limits):
    result = judged("difftap.11", limits, ("tap", (0, 0, 0.3, 0.3)), ("psdm", (-0.2, -0.2, 0.5, 0.5)),
                    ("nwell", (0.2, -1, 1.8, 1)))
    assert_fails(result)
    assert "overlap" in result.detail


@pytest.mark.parametrize("side", ["left", "right"])
def test_poly_licon_to_psdm(limits, side):
    value = limits["licon.9"]
    contact = (("poly", (0, 0, 0.5, 0.5)), ("licon1", (0.165, 0.165, 0.335, 0.335)))

    def psdm(gap):
        return ("psdm", (-1, -1, 0.165 - gap, 1.5)) if side == "left" else ("psdm", (0.335 + gap, -1, 1.5, 1.5))

    assert_passes(judged("licon.9", limits, *contact, psdm(value)))
    assert_fails(judged("licon.9", limits, *contact, psdm(value - STEP)), value - STEP)


def test_poly_licon_over_psdm_fails(limits):
    result = judged("licon.9", limits, ("poly", (0, 0, 0.5, 0.5)), ("licon1", (0.165, 0.165, 0.335, 0.335)),
                    ("psdm", (0.3, -1, 1.5, 1.5)))
    assert_fails(result)
    assert "overlap" in result.detail


# enclosure by a well or layer

@pytest.mark.parametrize("side", ["left", "right"])
def test_ntap_in_nwell(limits, side):
    value = limits["difftap.10"]
    tap = (("tap", (0, 0, 0.3, 0.3)), ("nsdm", (-0.5, -0.5, 0.8, 0.8)))

    def nwell(left, right):
        return ("nwell", (-left, -value, 0.3 + right, 0.3 + value))

    assert_passes(judged("difftap.10", limits, *tap, nwell(value, value)))
    short = (value - STEP, value) if side == "left" else (value, value - STEP)
    assert_fails(judged("difftap.10", limits, *tap, nwell(*short)), value - STEP)


@pytest.mark.parametrize("side", ["left", "right"])
def test_hvtp_over_pfet(limits, side):
    value = limits["hvtp.3"]
    pfet = (*GATE, ("psdm", (-0.5, -0.5, 1.5, 1.0)))

    def hvtp(left, right):
        return ("hvtp", (0.4 - left, -value, 0.55 + right, 0.5 + value))

    assert_passes(judged("hvtp.3", limits, *pfet, hvtp(value, value)))
    short = (value - STEP, value) if side == "left" else (value, value - STEP)
    assert_fails(judged("hvtp.3", limits, *pfet, hvtp(*short)), value - STEP)


def test_poly_licon_in_npc(limits):
    contact = (("poly", (0, 0, 0.5, 0.5)), ("licon1", (0.165, 0.165, 0.335, 0.335)))
    assert_passes(judged("licon.18", limits, *contact, ("npc", (0.065, 0.065, 0.435, 0.435))))
    assert_fails(judged("licon.18", limits, *contact, ("npc", (0.165 + STEP, 0.065, 0.435, 0.435))), -STEP)


# areas and holes

@pytest.mark.parametrize("rule, layer", [("li.6.-", "li1"), ("hvtp.5", "hvtp"), ("n/psd.10a", "nsdm"),
                                         ("n/psd.10b", "psdm")])
def test_area(limits, rule, layer):
    value = limits[rule]
    side = 0.17 if layer == "li1" else 0.5
    length = fits(value, side)
    result = judged(rule, limits, (layer, (0, 0, side, length)))
    assert_passes(result)
    assert f"least {round(side * length, 6):.4f} um2" in result.detail
    assert_fails(judged(rule, limits, (layer, (0, 0, side, length - 0.001))), round(side * (length - 0.001), 6))


def test_hvtp_hole(limits):
    value = limits["hvtp.6"]
    length = fits(value, 0.5)

    def ring(height):
        return [("hvtp", (-1, -1, 0, 1.5)), ("hvtp", (0.5, -1, 1.5, 1.5)), ("hvtp", (0, -1, 0.5, 0)),
                ("hvtp", (0, height, 0.5, 1.5))]

    assert_passes(judged("hvtp.6", limits, *ring(length)))
    assert_fails(judged("hvtp.6", limits, *ring(length - 0.001)), round(0.5 * (length - 0.001), 6))


def test_shape_on_the_outline_is_not_measured(limits):
    result = judged("n/psd.10a", limits, ("nsdm", (0, 0, 0.2, 0.2)), frame=(0, 0, 3, 3))
    assert result.status == "not measured"
    assert "1 reaching the outline" in result.detail


def test_least_area_in_both_orders(limits):
    shapes = [("nsdm", (0, 0, 0.5, 0.7)), ("nsdm", (1, 0, 1.5, 0.6))]
    for order in (shapes, shapes[::-1]):
        result = judged("n/psd.10a", limits, *order)
        assert_passes(result)
        assert "least 0.3000 um2" in result.detail


def row_cells(folder, height):
    """Three cells a site wide: an implant island in the middle one, the other implant at the sides."""
    def write(name, boxes):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, box in (*boxes, ("prBndry", (0, 0, 0.48, 1.2))):
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        path = folder / f"{name}.gds"
        layout.write(str(path))
        return path

    def island(name, inside, outside):
        return write(name, [(inside, (0, 0.2, 0.48, 0.2 + height)), (outside, (0, 0, 0.48, 0.2)),
                            (outside, (0, 0.2 + height, 0.48, 1.2))])

    return own_rules.Library({
        "P_SIDE": write("P_SIDE", [("psdm", (0, 0, 0.48, 1.2)), ("nsdm", (0, 1.2, 0.48, 1.3))]),
        "N_SIDE": write("N_SIDE", [("nsdm", (0, 0, 0.48, 1.2)), ("psdm", (0, 1.2, 0.48, 1.3))]),
        "N_ISLAND": island("N_ISLAND", "nsdm", "psdm"),
        "P_ISLAND": island("P_ISLAND", "psdm", "nsdm"),
    })


@pytest.mark.parametrize("hole, side", [("N_ISLAND", "P_SIDE"), ("P_ISLAND", "N_SIDE")])
def test_implant_hole_in_an_abutted_row(limits, tmp_path, hole, side):
    value = limits["n/psd.11"]
    length = fits(value, 0.48)
    for height, passes in ((length, True), (length - 0.001, False)):
        folder = tmp_path / f"{hole}_{passes}"
        folder.mkdir()
        library = row_cells(folder, height)

        alone = own_rules.judge(library.sample(hole), "n/psd.11", value)
        assert alone.status == "not measured", alone.line()

        row = library.arrangement("row", {0: [(side, 0), (hole, 480), (side, 960)]}, False)
        result = own_rules.judge(row, "n/psd.11", value)
        if passes:
            assert_passes(result)
            assert f"least {round(0.48 * height, 6):.4f} um2 of 1 holes" in result.detail
        else:
            assert_fails(result, round(0.48 * height, 6))


# contacts and gates

def test_tap_licon(limits):
    contacted = (("tap", (0, 0, 0.3, 0.6)), ("licon1", (0.065, 0.2, 0.235, 0.37)))
    assert_passes(judged("licon.16", limits, *contacted))
    result = judged("licon.16", limits, *contacted, ("tap", (1, 0, 1.3, 0.6)))
    assert_fails(result, 0)
    assert "tap without licon" in result.detail


def test_diffusion_licon(limits):
    strip = (("diff", (0, 0, 1.5, 0.5)), ("poly", (0.4, -0.2, 0.55, 0.7)), ("poly", (0.8, -0.2, 0.95, 0.7)))
    left = ("licon1", (0.115, 0.165, 0.285, 0.335))
    right = ("licon1", (1.115, 0.165, 1.285, 0.335))
    # the node between the two gates needs no licon
    assert_passes(judged("licon.16", limits, *strip, left, right))
    result = judged("licon.16", limits, *strip, left)
    assert_fails(result, 0)
    assert "diffusion without licon" in result.detail


def test_bent_gate(limits):
    assert_passes(judged("poly.11", limits, *GATE))
    result = judged("poly.11", limits, *GATE, ("poly", (0.4, 0.2, 0.8, 0.35)))
    assert_fails(result)


# ranking

def test_worst_in_both_orders():
    small = own_rules.Finding(0.05, 1.0, 1.0)
    large = own_rules.Finding(0.1, 0.0, 0.0)
    assert own_rules.worst([small, large]) is small
    assert own_rules.worst([large, small]) is small
    tie = own_rules.Finding(0.05, 0.5, 2.0)
    assert own_rules.worst([small, tie]) is tie
    assert own_rules.worst([tie, small]) is tie


def test_worst_spacing_in_both_orders(limits):
    value = limits["npc.2"]
    near, far = value - 0.02, value - 0.01
    for first, second in ((near, far), (far, near)):
        middle = 0.3 + first
        result = judged("npc.2", limits, ("npc", (0, 0, 0.3, 0.3)), ("npc", (middle, 0, middle + 0.3, 0.3)),
                        ("npc", (middle + 0.3 + second, 0, middle + 0.6 + second, 0.3)))
        assert_fails(result, near)
        assert "2 of 3 npc shapes" in result.detail


def test_no_ranking_of_nothing():
    with pytest.raises(UbchainError):
        own_rules.worst([])


# missing and garbled inputs

def test_nothing_drawn_is_not_a_pass(limits):
    for rule in ("hvtp.3", "hvtp.5", "hvtp.6"):
        result = judged(rule, limits, *GATE)
        assert result.status == "nothing drawn"
        assert result.detail == "0 hvtp shapes"


# a rule that no layout measures is named in the summary

def passed_everywhere(but=()):
    return [own_rules.Result(rule, "case", "PASS", "1 shape") for rule in own_rules.RULES if rule not in but]


def test_every_rule_measured_is_no_violation():
    assert own_rules.summarise(passed_everywhere(), 1, 0, False, 0.0)[1:] == ["own rules: no violation"]


def test_a_rule_checked_against_no_layout_is_named():
    summary = own_rules.summarise(passed_everywhere(but=("npc.4",)), 1, 0, False, 0.0)
    assert "own rules: npc.4 was checked against no layout, so it is not passed" in summary
    assert summary[-1] == "own rules: FAIL"


def test_a_rule_measured_on_no_layout_is_named():
    results = passed_everywhere(but=("n/psd.10a", "hvtp.5")) + [
        own_rules.Result("n/psd.10a", "one", "not measured", "no closed nsdm shapes in 1 nsdm shapes"),
        own_rules.Result("n/psd.10a", "other", "not measured", "no closed nsdm shapes in 2 nsdm shapes"),
        own_rules.Result("hvtp.5", "one", "nothing drawn", "0 hvtp shapes"),
        own_rules.Result("hvtp.5", "other", "not measured", "no closed hvtp shapes in 1 hvtp shapes")]
    summary = own_rules.summarise(results, 2, 0, False, 0.0)
    assert summary[1:] == [
        "own rules: hvtp.5 was measured on no layout (1 not measured, 1 nothing drawn), so it is not passed",
        "own rules: n/psd.10a was measured on no layout (2 not measured), so it is not passed",
        "own rules: no violation"]


def test_a_rule_measured_on_one_layout_is_not_named():
    results = passed_everywhere(but=("n/psd.10a",)) + [
        own_rules.Result("n/psd.10a", "one", "not measured", "no closed nsdm shapes in 1 nsdm shapes"),
        own_rules.Result("n/psd.10a", "other", "PASS", "least 0.3000 um2 of 1 closed nsdm shapes")]
    assert own_rules.summarise(results, 2, 0, False, 0.0)[1:] == ["own rules: no violation"]


def test_missing_layer_fails(limits):
    result = judged("ct.4", limits, ("mcon", (0, 0, 0.17, 0.17)))
    assert_fails(result)
    assert "no li1 drawn" in result.detail
    result = judged("licon.9", limits, ("poly", (0, 0, 0.5, 0.5)), ("licon1", (0.165, 0.165, 0.335, 0.335)))
    assert_fails(result)
    assert "no psdm drawn" in result.detail


def test_rule_absent_from_the_table(tmp_path):
    lines = own_rules.TABLE.read_text().splitlines(keepends=True)
    table = tmp_path / "sky130_cells.csv"
    table.write_text("".join(line for line in lines if not line.startswith("npc.4,")))
    with pytest.raises(UbchainError, match=r"npc\.4"):
        own_rules.limits(rule_tables.load(table))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("own_rules")
    build.build([], folder, everything=True)
    return folder


def test_garbled_gds(built, tmp_path):
    folder = tmp_path / "garbled"
    (folder / "gds").mkdir(parents=True)
    for name in ("TAP", "FILL_1"):
        (folder / "gds" / f"{name}.gds").write_bytes((built / "gds" / f"{name}.gds").read_bytes())
    (folder / "gds" / "FILL_1.gds").write_bytes(b"not a layout\n")
    with pytest.raises(UbchainError, match="cannot read"):
        own_rules.deck(folder)


def test_missing_tap(built, tmp_path):
    folder = tmp_path / "no_tap"
    (folder / "gds").mkdir(parents=True)
    (folder / "gds" / "FILL_1.gds").write_bytes((built / "gds" / "FILL_1.gds").read_bytes())
    with pytest.raises(UbchainError, match="TAP"):
        own_rules.deck(folder)


def test_a_deck_that_skips_a_rule_fails(built, tmp_path, monkeypatch):
    folder = tmp_path / "skipped"
    (folder / "gds").mkdir(parents=True)
    for name in ("TAP", "FILL_1"):
        (folder / "gds" / f"{name}.gds").write_bytes((built / "gds" / f"{name}.gds").read_bytes())
    every = own_rules.run_rules
    monkeypatch.setattr(own_rules, "run_rules", lambda sample, values: [
        result for result in every(sample, values) if result.rule != "licon.18"])
    with pytest.raises(UbchainError, match=r"no layout was checked against licon\.18"):
        own_rules.deck(folder)
    summary = (folder / own_rules.REPORT).read_text().splitlines()
    assert "own rules: licon.18 was checked against no layout, so it is not passed" in summary
    assert summary[-1] == "own rules: FAIL"


def test_missing_block(built, tmp_path):
    with pytest.raises(UbchainError, match="missing"):
        own_rules.deck(built, block=tmp_path / "6_final.gds", report=tmp_path / "report.txt")


# arrangements

def test_arrangements(built):
    library = own_rules.Library({name: built / "gds" / f"{name}.gds" for name in build.CELLS})
    row = [name for name in build.CELLS if name != own_rules.TAP]
    found = list(own_rules.arrangements(library, row))
    assert len(found) == 4 * len(row) ** 2
    assert len({name for name, rows, mirrored in found}) == len(found)

    tap = library.widths[own_rules.TAP]
    for name, rows, mirrored in found:
        if own_rules.TAP not in name.split():
            assert all(cell != own_rules.TAP for cells in rows.values() for cell, x in cells)
            continue
        (x,) = [x for cell, x in rows[0] if cell == own_rules.TAP]
        for row_index in (1, -1):
            over = [cell for cell, start in rows[row_index]
                    if start <= x and start + library.widths[cell] >= x + tap]
            assert over and own_rules.TAP not in over, name


def test_hole_against_the_tap(built, limits, tmp_path):
    # each of the tap's implant islands is site.width (0.48) wide; the nsdm one runs from implant.edge
    # plus n/psd.1 (1.665 + 0.38) to row.height plus implant.overhang less n/psd.1 (3.33 + 0.19 - 0.38),
    # which is 1.095 high, and the psdm one the same below the edge
    hand = 0.5256
    table = load_rules()
    assert [table.value(name) for name in ("site.width", "implant.edge", "n/psd.1", "row.height",
                                           "implant.overhang")] == [0.48, 1.665, 0.38, 3.33, 0.19]

    folder = tmp_path / "tap"
    (folder / "gds").mkdir(parents=True)
    for name in ("TAP", "FILL_1"):
        (folder / "gds" / f"{name}.gds").write_bytes((built / "gds" / f"{name}.gds").read_bytes())
    results, summary, report = own_rules.deck(folder)
    (hole,) = [result for result in results if result.rule == "n/psd.11" and result.layout == "FILL_1 TAP FILL_1"]
    assert_passes(hole)
    assert f"least {hand:.4f} um2 of 2 holes" in hole.detail
    assert summary[-1] == "own rules: no violation"
    assert report.read_text().splitlines()[0].startswith("# ubchain check wrote")
