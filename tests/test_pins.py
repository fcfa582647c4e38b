import io
from pathlib import Path

import pytest

from ubchain import UbchainError, access, block

CASES = Path(__file__).resolve().parent / "cases" / "pins"


@pytest.fixture(scope="module")
def technology():
    path = block.flow_home() / "platforms" / block.KIT_PLATFORM / block.KIT_TECH_LEF
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def judged(case, technology):
    grid = access.Grid(access.rule_tables.load_all(access.RULE_FILES))
    return access.judge_cell(access.read_lef(CASES / case), access.read_vias(technology), grid)


@pytest.mark.parametrize("case, tracks, passes", [
    ("two_tracks.lef", [0.925, 1.295], True),
    ("one_track.lef", [0.925], False),
    ("pad_gap_141.lef", [0.925, 1.295], True),
    ("pad_gap_139.lef", [0.925], False),
    ("boxed_in.lef", [0.925], False),
])
def test_access_points(case, tracks, passes, technology):
    points, verdict = judged(case, technology)["A"]
    assert sorted({point.y for point in points}) == pytest.approx(tracks)
    assert verdict == passes


def test_leaving_along_the_track(technology):
    points, _ = judged("pad_gap_141.lef", technology)["A"]
    lower, upper = sorted(points, key=lambda point: point.y)
    assert lower.leaves == "up"
    # M1M2_PR's pad is 0.015 um wider than L1M1_PR's, so it comes 0.126 um from the obstruction
    assert upper.leaves == "along to 0.240"


def test_the_vias_of_the_platform(technology):
    vias = access.read_vias(technology)
    assert vias["L1M1_PR"]["met1"] == pytest.approx((-0.145, -0.115, 0.145, 0.115))
    assert vias["M1M2_PR"]["met1"] == pytest.approx((-0.16, -0.13, 0.16, 0.13))


# pins without a USE line

def test_a_pin_without_use_is_judged_as_a_signal_pin(technology, tmp_path):
    case = CASES / "no_use.lef"
    verdicts = judged("no_use.lef", technology)
    assert list(verdicts) == ["A", "Y"]

    # the same pin with its USE line back in has the same access points
    text = case.read_text()
    given = text.replace("  PIN A\n    DIRECTION INPUT ;\n", "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n")
    assert given != text
    (tmp_path / "use.lef").write_text(given)
    grid = access.Grid(access.rule_tables.load_all(access.RULE_FILES))
    with_use = access.judge_cell(access.read_lef(tmp_path / "use.lef"), access.read_vias(technology), grid)
    assert verdicts["A"] == with_use["A"]
    assert verdicts["A"][0]


def test_a_failing_pin_without_use_fails_the_cell(technology, capsys):
    printed = io.StringIO()
    assert access.check([CASES / "one_track_no_use.lef"], technology, stream=printed, pending_text="") == 1
    assert "CASE_NO_USE A       FAIL  1 points on 1 tracks" in printed.getvalue()
    assert "brief:pins:CASE_NO_USE is not in signoff/pending" in capsys.readouterr().err


def test_supply_pins_are_not_judged():
    macro = access.read_lef(CASES / "no_use.lef")
    assert access.signal_pins(macro) == ["A", "Y"]
    assert {pin: macro.uses[pin] for pin in macro.pins if pin not in ("A", "Y")} == {
        "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


@pytest.mark.parametrize("case, message", [
    ("garbled.lef", "garbled.lef:9: expected 4 numbers"),
    ("unfinished.lef", "no whole MACRO"),
    ("absent.lef", "cannot read"),
    ("unknown_use.lef", "unknown_use.lef:8: pin A's USE is SIGNL, not one of"),
    ("empty_use.lef", "empty_use.lef:8: pin A's USE is empty"),
    ("second_pin.lef", "second_pin.lef:14: a second PIN A"),
])
def test_broken_lef_fails(case, message):
    with pytest.raises(UbchainError, match=message):
        access.read_lef(CASES / case)


def test_failing_cell_must_be_listed(technology, capsys):
    paths = [CASES / "one_track.lef"]
    assert access.check(paths, technology, pending_text="") == 1
    assert "brief:pins:CASE_ONE is not in signoff/pending" in capsys.readouterr().err
    assert access.check(paths, technology, pending_text="brief:pins:CASE_ONE  one track\n") == 0


def test_passing_cell_must_not_be_listed(technology, capsys):
    paths = [CASES / "two_tracks.lef"]
    assert access.check(paths, technology, pending_text="") == 0
    assert access.check(paths, technology, pending_text="brief:pins:CASE_TWO  listed\n") == 1
    assert "CASE_TWO passes" in capsys.readouterr().err
