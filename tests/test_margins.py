import io
import shutil
import tomllib
from pathlib import Path

import pytest
from spice import extracted, kit_library, measured, run_deck

from ubchain import ROOT, UbchainError, margins
from ubchain.char import cells as cell_views
from ubchain.char import session
from ubchain.functions import Expression

VDD = 1.6
CROSSING = margins.START + margins.RAMP / 2
SLOW, COLD = "ss_125C_1v60", "ss_n40C_1v60"
CASES = Path(__file__).resolve().parent / "cases" / "margins"


def figures(settling, distance):
    return margins.Figures(settling, "a transition", distance, "a vector")


# ranking

@pytest.mark.parametrize("cold, hot, named", [
    ((300e-12, 1e-6), (250e-12, 9e-6), [COLD]),
    ((250e-12, 9e-6), (300e-12, 1e-6), [SLOW]),
])
def test_longer_settling_decides(cold, hot, named):
    assert margins.worst({COLD: figures(*cold), SLOW: figures(*hot)}) == named


@pytest.mark.parametrize("cold, hot, named", [
    ((300.0e-12, 2e-6), (300.9e-12, 5e-6), [SLOW]),
    ((300.9e-12, 5e-6), (300.0e-12, 2e-6), [COLD]),
])
def test_times_within_a_picosecond_go_to_the_larger_distance(cold, hot, named):
    assert margins.worst({COLD: figures(*cold), SLOW: figures(*hot)}) == named


def test_times_a_picosecond_apart_still_decide():
    assert margins.worst({COLD: figures(301e-12, 1e-6), SLOW: figures(300e-12, 9e-6)}) == [COLD]


def test_a_full_tie_names_both():
    assert margins.worst({COLD: figures(300e-12, 4e-6), SLOW: figures(300.5e-12, 4e-6)}) == [COLD, SLOW]


def test_swapping_the_corners_values_moves_the_worst_corner():
    one, other = figures(410e-12, 3e-6), figures(380e-12, 7e-6)
    before = margins.worst({COLD: one, SLOW: other})
    after = margins.worst({COLD: other, SLOW: one})
    assert before == [COLD] and after == [SLOW]


# settling of one transition

def ramp_rows(start, end, steps, first, last, grid=1e-12, count=None):
    """An output that moves linearly from first to last between two times, on the grid."""
    rows = []
    for at in range(count or steps):
        moment = at * grid
        share = min(1.0, max(0.0, (moment - start) / (end - start)))
        rows.append([moment, first + (last - first) * share])
    return rows


def test_settling_from_the_crossing_to_the_band():
    # the output rises from 0 to VDD between 200 and 400 ps, so it enters the band at 380 ps
    rows = ramp_rows(200e-12, 400e-12, 1000, 0.0, VDD)
    seconds, distance = margins.settle(rows, ["Y"], {"Y": 1}, VDD, CROSSING, "case")
    assert seconds == pytest.approx(380e-12 - CROSSING, abs=0.05e-12)
    assert distance == pytest.approx(0.0, abs=1e-12)


def test_an_output_that_never_leaves_its_band_settles_at_once():
    rows = [[at * 1e-12, 0.01] for at in range(100)]
    assert margins.settle(rows, ["Y"], {"Y": 0}, VDD, CROSSING, "case") == (0.0, 0.01)


def window_rows(last):
    """An output that creeps to 1 mV short of its band and ends at last on the window's final point."""
    rows = ramp_rows(0.0, 0.9e-9, 1001, 0.0, 0.9 * VDD - 1e-3)
    rows[-1][1] = last
    return rows


def test_settling_just_past_the_window_fails():
    with pytest.raises(UbchainError, match="never settles"):
        margins.settle(window_rows(0.9 * VDD - 0.5e-3), ["Y"], {"Y": 1}, VDD, CROSSING, "case")


def test_settling_just_inside_the_window_passes():
    seconds, _ = margins.settle(window_rows(0.9 * VDD + 1e-3), ["Y"], {"Y": 1}, VDD, CROSSING, "case")
    assert seconds == pytest.approx(0.9995e-9 - CROSSING, abs=0.01e-12)


def test_an_output_at_the_wrong_rail_fails():
    rows = [[at * 1e-12, VDD - 0.02] for at in range(100)]
    with pytest.raises(UbchainError, match="wrong rail"):
        margins.settle(rows, ["Y"], {"Y": 0}, VDD, CROSSING, "case")


def test_the_slower_of_two_outputs_decides_in_either_column():
    fast = ramp_rows(200e-12, 300e-12, 1000, 0.0, VDD)
    slow = ramp_rows(200e-12, 500e-12, 1000, VDD, 0.0)
    both = [[a[0], a[1], b[1]] for a, b in zip(fast, slow)]
    swapped = [[a[0], b[1], a[1]] for a, b in zip(fast, slow)]
    seconds, _ = margins.settle(both, ["X", "Y"], {"X": 1, "Y": 0}, VDD, CROSSING, "case")
    again, _ = margins.settle(swapped, ["Y", "X"], {"X": 1, "Y": 0}, VDD, CROSSING, "case")
    assert seconds == again == pytest.approx(470e-12 - CROSSING, abs=0.05e-12)


# the simulator's output

@pytest.fixture(scope="module")
def inverter_deck():
    corners = tomllib.loads((ROOT / "signoff" / "ubchain.limits.toml").read_text())["corner"]
    corner = next(corner for corner in corners if corner["name"] == SLOW)
    cell = cell_views.Cell("INV_1", ["A", "Y", "VPWR", "VGND", "VPB", "VNB"],
                           {"A": "I", "Y": "O", "VPWR": "P", "VGND": "G", "VPB": "P", "VNB": "G"},
                           {"Y": Expression("!A")}, 4.7952, 1)
    return margins.Deck(cell, corner, "INV_1.spice", "sky130.lib.spice")


def printed(deck, rows=None, levels=None, drop_table=None, garble=None, wrong_rail=None):
    lines = []
    for number, state in enumerate(deck.states):
        for port in deck.cell.outputs:
            value = (levels or {}).get(number, VDD * (1 - state["A"]))
            lines.append(f"LEVEL {number} {port} {value}")
    count = round(deck.end() / margins.GRID) + 1
    for move in deck.transitions:
        if move.number == drop_table:
            continue
        lines += [f"TABLE {move.number}", "Index   time            v(y)"]
        target = 1 - move.targets["Y"] if move.number == wrong_rail else move.targets["Y"]
        for at in range(count):
            value = VDD * target
            text = f"{at}\t{at * margins.GRID:.6e}\t{value:.6e}"
            if garble == (move.number, at):
                text = f"{at}\t{at * margins.GRID:.6e}\tnan"
            lines.append(text)
        lines.append(f"END TABLE {move.number}")
    return "\n".join(lines)


def test_a_whole_output_parses(inverter_deck):
    at_rest, rows = margins.parse(printed(inverter_deck), 0, inverter_deck, "case")
    assert at_rest[0]["Y"] == VDD and len(rows) == 2


def test_a_missing_table_fails(inverter_deck):
    with pytest.raises(UbchainError, match="table of the outputs is missing"):
        margins.parse(printed(inverter_deck, drop_table=1), 0, inverter_deck, "case")


def test_a_garbled_row_fails(inverter_deck):
    with pytest.raises(UbchainError, match="row 7 of the table is garbled"):
        margins.parse(printed(inverter_deck, garble=(0, 7)), 0, inverter_deck, "case")


def test_a_missing_level_fails(inverter_deck):
    text = "\n".join(line for line in printed(inverter_deck).splitlines() if not line.startswith("LEVEL 1 "))
    with pytest.raises(UbchainError, match="the level of Y is missing"):
        margins.parse(text, 0, inverter_deck, "case")


def test_a_failed_run_fails(inverter_deck):
    with pytest.raises(UbchainError, match="status 1"):
        margins.parse(printed(inverter_deck), 1, inverter_deck, "case")


# a simulation that stops is named as such, not as a functional failure

ABORTED = ('doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node "y"\n'
           "tran simulation(s) aborted")


def stopped(deck, tail):
    """The output of a run that stops 100 rows into the table of the second transition."""
    lines = printed(deck).splitlines()
    cut = lines.index("TABLE 1") + 102
    return "\n".join(lines[:cut] + tail.splitlines())


@pytest.mark.parametrize("tail, status", [("", 0), (ABORTED, 0), ("", 1), (ABORTED, 1)])
def test_a_stopped_simulation_is_not_a_functional_failure(inverter_deck, tail, status):
    where = f"margins: INV_1 at {SLOW}"
    found = margins.outcome(stopped(inverter_deck, tail), status, inverter_deck, where)
    assert isinstance(found, margins.Failure) and found.crashed, found
    results = {"INV_1": {COLD: figures(300e-12, 1e-6), SLOW: found}}
    lines = margins.report_lines(results, [COLD, SLOW])
    assert lines[1].startswith(f"INV_1     {SLOW:<13} FAIL the simulation failed to run: {where}")
    assert lines[2] == "INV_1     worst corner not named: the simulation failed to run"
    assert margins.closing(results, [COLD, SLOW]) == [
        f"margins: the simulation failed to run for INV_1 at {SLOW}, so these are not judged"]
    assert not any("functional" in line for line in lines)


def test_a_wrong_rail_is_a_functional_failure(inverter_deck):
    found = margins.outcome(printed(inverter_deck, wrong_rail=1), 0, inverter_deck, "case")
    assert isinstance(found, margins.Failure) and not found.crashed, found
    assert "the wrong rail" in found.text
    results = {"INV_1": {COLD: figures(300e-12, 1e-6), SLOW: found}}
    lines = margins.report_lines(results, [COLD, SLOW])
    assert lines[1].startswith(f"INV_1     {SLOW:<13} FAIL functional failure: case")
    assert lines[2] == "INV_1     worst corner not named: a functional failure"
    assert margins.closing(results, [COLD, SLOW]) == [f"margins: functional failure in INV_1 at {SLOW}"]


def test_crashes_and_functional_failures_are_named_apart():
    crash = margins.Failure("stopped", crashed=True)
    wrong = margins.Failure("wrong rail", crashed=False)
    good = figures(300e-12, 1e-6)
    results = {"INV_1": {COLD: crash, SLOW: wrong}, "INV_4": {COLD: good, SLOW: good}, "BUF_2": {COLD: good}}
    assert margins.closing(results, [COLD, SLOW]) == [
        f"margins: the simulation failed to run for INV_1 at {COLD}, BUF_2 at {SLOW}, so these are not judged",
        f"margins: functional failure in INV_1 at {SLOW}"]
    lines = margins.report_lines(results, [COLD, SLOW])
    assert "INV_1     worst corner not named: the simulation failed to run" in lines
    assert f"BUF_2     {SLOW:<13} FAIL the simulation failed to run: margins: BUF_2 at {SLOW}: no result came back" \
        in lines


def test_the_command_names_a_netlist_that_stops_ngspice(tmp_path):
    # an extracted netlist whose nfet is a subcircuit that no file defines: ngspice stops at every corner
    (tmp_path / "gds").mkdir()
    (tmp_path / "extracted").mkdir()
    built = ROOT / "build" / "gds" / "INV_1.gds"
    if not built.is_file():
        pytest.fail("build/gds/INV_1.gds is missing; make cells writes it")
    shutil.copy(built, tmp_path / "gds" / "INV_1.gds")
    shutil.copy(CASES / "INV_1_unknown_subckt.spice", tmp_path / "extracted" / "INV_1.spice")

    output = io.StringIO()
    assert margins.margins(tmp_path, jobs=1, stream=output) == 1
    lines = output.getvalue().splitlines()
    for corner in (COLD, SLOW):
        assert any(line.startswith(f"margins: INV_1     {corner:<13} FAIL the simulation failed to run: ")
                   and "unknown subckt" in line for line in lines), lines
    assert "margins: INV_1     worst corner not named: the simulation failed to run" in lines
    assert lines[-1] == f"margins: the simulation failed to run for INV_1 at {COLD}, INV_1 at {SLOW}, " \
                        "so these are not judged"
    assert not any("functional" in line.lower() for line in lines), lines


# one figure against a plain deck

def test_settling_against_a_plain_transient(tmp_path):
    corners = tomllib.loads((ROOT / "signoff" / "ubchain.limits.toml").read_text())["corner"]
    corner = next(corner for corner in corners if corner["name"] == SLOW)
    cell = cell_views.load("INV_1", ROOT / "build")
    deck = margins.Deck(cell, corner, extracted("INV_1"), kit_library())
    path = tmp_path / "margins.sp"
    path.write_text(deck.text("INV_1 margins"))
    text, status, _ = session.run(path)
    at_rest, rows = margins.parse(text, status, deck, "INV_1")
    falling = next(move for move in deck.transitions if move.levels["A"] == 1)
    ours, _ = margins.settle(rows[falling.number], cell.outputs, falling.targets, corner["vdd"], CROSSING, "INV_1")

    # A falls, so Y rises and settles where it last crosses 90% of VDD
    vdd = corner["vdd"]
    plain = tmp_path / "plain.sp"
    plain.write_text(f"""* INV_1 settling at {SLOW}, A falling
.lib "{kit_library()}" {corner['process']}
.temp {corner['temp']}
.include "{extracted('INV_1')}"
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pwl(0 {vdd} {margins.START} {vdd} {margins.START + margins.RAMP} 0)
xinv a y vpwr vgnd vpb vnb INV_1
cy y 0 {margins.LOAD}
.control
tran 1p 4n
meas tran band when v(y)={0.9 * vdd} rise=last
let settling = band - {CROSSING}
print settling
.endc
.end
""")
    expected = measured(run_deck(plain), "settling", plain.name)
    assert ours == pytest.approx(expected, rel=0.02, abs=0)
