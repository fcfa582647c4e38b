import importlib.util
import io
import json
import os
import re
from pathlib import Path

import pytest

from ubchain import ROOT, UbchainError, build
from ubchain.char import cells, liberty, run, session, tables, verilog
from ubchain.functions import FUNCTIONS, Expression

CASES = Path(__file__).resolve().parent / "cases" / "char"
CORNERS = {corner["name"]: corner for corner in run.corners(["tt_025C", "ss_125C"])}
WHERE = "char: INV_1 at tt_025C_1v80"


def view(name, area=4.7952):
    ports, letters = cells.read_cdl(ROOT / "cells" / name / f"{name}.cdl")
    functions = {output: Expression(text) for output, text in FUNCTIONS.get(name, {}).items()}
    return cells.Cell(name, ports, letters, functions, area, cells.drive(name))


def captured_deck():
    """The deck whose session gave tests/cases/char/inv_1.out: one slew, two loads."""
    spec = importlib.util.spec_from_file_location("capture", CASES / "capture.py")
    capture = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(capture)
    deck = capture.deck()
    deck.text("capture")
    return deck


def named(deck, key):
    return next(measure.name for measure in deck.measures if measure.key == key)


def parsed(name, status=0):
    deck = captured_deck()
    return deck, *session.parse((CASES / name).read_text(), status, deck, WHERE)


# corners

def test_corners_by_the_start_of_their_names():
    assert [corner["name"] for corner in run.corners(["ss_125C", "tt"])] == ["ss_125C_1v60", "tt_025C_1v80"]
    assert CORNERS["ss_125C_1v60"]["vdd"] == 1.6 and CORNERS["ss_125C_1v60"]["process"] == "ss"
    with pytest.raises(UbchainError, match="no corner starts with 'tt_100C'"):
        run.corners(["tt_100C"])
    with pytest.raises(UbchainError, match="give more of the name"):
        run.corners(["ss"])


# functions and arcs

def test_functions_and_side_states():
    assert Expression("!((A&B)|(A&CI)|(B&CI))").value({"A": 1, "B": 0, "CI": 1}) == 0
    assert Expression("GH|PH&GL").verilog() == "GH | (PH & GL)"
    assert Expression("!A^B").value({"A": 1, "B": 1}) == 1

    states = view("INCB_1").states()
    found = {(state.output, state.input, state.when, state.sense) for state in states}
    assert ("S", "A", "!CI", "positive_unate") in found and ("S", "A", "CI", "negative_unate") in found
    assert ("CO", "CI", "A", "positive_unate") in found
    assert len(states) == 6

    vectors, states = view("PRIOB_1").plan()
    assert [(vector.input, vector.toggled) for vector in vectors] == [
        ("REQ", ["GRANT", "EN_OUT"]), ("EN_IN", ["GRANT"]), ("EN_IN", ["EN_OUT"])]
    assert {state.vector for state in states} == {0, 1, 2}


def test_default_table_is_the_slowest_state():
    first = {name: [[1.0, 5.0], [3.0, 2.0]] for name in tables.TIMING + tables.POWER}
    second = {name: [[2.0, 4.0], [1.0, 6.0]] for name in tables.TIMING + tables.POWER}
    result = {"states": [
        {"output": "S", "input": "A", "when": "!CI", "sense": "positive_unate", "tables": first},
        {"output": "S", "input": "A", "when": "CI", "sense": "negative_unate", "tables": second},
    ]}
    (output, related, sense, default, states), = tables.arcs(result)
    assert (output, related, sense, len(states)) == ("S", "A", "non_unate", 2)
    for name in tables.TIMING:
        assert default[name] == [[2.0, 5.0], [3.0, 6.0]]
    assert default["rise_power"] == [[1.5, 4.5], [2.0, 4.0]]


# the session's output

def test_parser_reads_every_measure():
    deck, values, grids = parsed("inv_1.out")
    assert len(values) == len(deck.measures) == 14
    assert sorted(grids) == [0, 1]
    assert all(len(rows) == round(deck.transients[number].times[2] / session.STEP) + 1
               for number, rows in grids.items())
    found = tables.results(deck, values, WHERE, grids)
    state, = found["states"]
    assert state["tables"]["cell_fall"][0] == pytest.approx([31.7608e-12, 57.872e-12], abs=0)
    assert state["tables"]["cell_rise"][0][1] == pytest.approx(81.3841e-12, abs=0)
    assert found["capacitance"]["A"]["rise"] == pytest.approx(4.84271e-15 / 1.8, abs=0)
    windows = found["windows"]
    assert (windows["count"], windows["extended"], windows["longest"]) == (4, 0, 0)
    assert [window["edge"] for window in windows["each"]] == ["A rises", "A falls"] * 2


def test_parser_names_a_missing_measure():
    deck = captured_deck()
    slew = named(deck, ("slew", 0, 0, "Y"))
    with pytest.raises(UbchainError) as error:
        parsed("inv_1_missing.out")
    assert str(error.value) == (f"{WHERE}, A to Y, slew 0.05 ns, load 0.002 pF: the slew of Y fall ({slew}) "
                                "is missing; ngspice never printed it")


def test_parser_names_a_garbled_number():
    delay = named(captured_deck(), ("delay", 1, 1, "Y"))
    with pytest.raises(UbchainError) as error:
        parsed("inv_1_garbled.out")
    assert str(error.value) == (f"{WHERE}, A to Y, slew 0.05 ns, load 0.01 pF: the delay of Y rise ({delay}) is "
                                "'8.1384Note: 1', which is not a number")


def test_parser_names_a_failed_measure():
    slew = named(captured_deck(), ("slew", 1, 1, "Y"))
    with pytest.raises(UbchainError, match=re.escape(
            f"{WHERE}, A to Y, slew 0.05 ns, load 0.01 pF: the slew of Y rise ({slew}) failed in ngspice")):
        parsed("inv_1_failed.out")


def test_parser_names_a_failed_run():
    with pytest.raises(UbchainError) as error:
        parsed("inv_1_aborted.out", status=1)
    assert str(error.value).startswith(f"{WHERE}, A to Y, slew 0.05 ns, load 0.01 pF: ngspice failed in transient 1 "
                                       "(doAnalyses: TRAN:  Timestep too small")
    deck = captured_deck()
    delay = named(deck, ("delay", 1, 0, "Y"))
    text = (CASES / "inv_1.out").read_text().split("TRAN 1")[0]
    with pytest.raises(UbchainError, match=re.escape(
            f"load 0.01 pF: the delay of Y fall ({delay}) is missing; ngspice stopped with status 139")):
        session.parse(text, 139, deck, WHERE)


def test_parser_names_a_cut_table():
    with pytest.raises(UbchainError) as error:
        parsed("inv_1_table_cut.out", status=139)
    assert str(error.value) == (f"{WHERE}, A to Y, slew 0.05 ns, load 0.01 pF: the table of supply power and outputs "
                                "is missing; ngspice stopped with status 139")


def test_parser_names_a_garbled_table_row():
    with pytest.raises(UbchainError, match=re.escape(
            f"{WHERE}, A to Y, slew 0.05 ns, load 0.002 pF: row 5 of the table is garbled: '5 1.000000e-08 5.268#")):
        parsed("inv_1_table_garbled.out")


def test_parser_refuses_other_columns():
    deck = captured_deck()
    text = (CASES / "inv_1.out").read_text().replace("Index   time            isup            drawn",
                                                      "Index   time            isup            spent", 1)
    with pytest.raises(UbchainError, match="load 0.002 pF: the table's columns are"):
        session.parse(text, 0, deck, WHERE)


# energy window

def grid_rows(powers, outputs, step=session.STEP):
    """Rows of time, power, running integral and one output, as a transient's table gives them."""
    rows, total = [], 0.0
    for at, (power, volts) in enumerate(zip(powers, outputs)):
        total += power * step
        rows.append([at * step, power, total, volts])
    return rows


STATIC = 2e-9
VDD = 1.8
# the bound in power at STATIC: 1 nA and 2% of the static current, times VDD
BOUND = (tables.SETTLED_CURRENT + tables.SETTLED_SHARE * STATIC / VDD) * VDD


@pytest.mark.parametrize("excess, ends", [(0.999 * BOUND, 1), (1.001 * BOUND, 2), (-0.999 * BOUND, 1),
                                          (-1.001 * BOUND, 2)])
def test_window_ends_within_the_current_bound(excess, ends):
    rows = grid_rows([1e-6, STATIC + excess, STATIC, STATIC], [1.8] * 4)
    assert tables.window_end(rows, 1, 3, STATIC, [1], VDD) == ends


@pytest.mark.parametrize("share, ends", [(0.981, 1), (0.979, 2)])
def test_window_waits_for_a_high_output(share, ends):
    rows = grid_rows([STATIC] * 4, [1.8, share * 1.8, 1.8, 1.8])
    assert tables.window_end(rows, 1, 3, STATIC, [1], VDD) == ends


@pytest.mark.parametrize("share, ends", [(0.019, 1), (0.021, None)])
def test_window_waits_for_a_low_output(share, ends):
    rows = grid_rows([STATIC] * 3, [0.0, share * 1.8, share * 1.8])
    assert tables.window_end(rows, 1, 2, STATIC, [0], VDD) == ends


def test_window_that_never_settles():
    rows = grid_rows([STATIC + 2 * BOUND] * 4, [1.8] * 4)
    assert tables.window_end(rows, 0, 3, STATIC, [1], VDD) is None
    # the last row allowed is judged, and none after it
    rows[3][1] = STATIC
    assert tables.window_end(rows, 0, 3, STATIC, [1], VDD) == 3
    assert tables.window_end(rows, 0, 2, STATIC, [1], VDD) is None


@pytest.mark.parametrize("drive, excess, ends", [(2, 1.999, 1), (2, 2.001, 2), (4, 3.999, 1), (4, 4.001, 2)])
def test_bound_grows_with_the_drive(drive, excess, ends):
    # the static current is zero here, so the bound is SETTLED_CURRENT times the drive
    rows = grid_rows([1e-6, excess * tables.SETTLED_CURRENT * VDD, 0.0], [1.8] * 3)
    assert tables.window_end(rows, 1, 2, 0.0, [1], VDD, drive) == ends


def test_hot_static_current_widens_the_bound():
    hot = 500e-9
    share = tables.SETTLED_SHARE * hot
    rows = grid_rows([1e-6, hot + 0.9 * share, hot], [1.8] * 3)
    assert tables.window_end(rows, 1, 2, hot, [1], VDD) == 1


def test_unsettled_window_is_an_error():
    deck, values, grids = parsed("inv_1.out")
    # Y never reaches the rail after A falls in transient 1
    for row in grids[1][len(grids[1]) // 2:]:
        row[3] = 1.2
    with pytest.raises(UbchainError, match=re.escape(
            "load 0.01 pF: the supply current or an output did not settle within 100 steps of 2 ns after A falls")):
        tables.results(deck, values, WHERE, grids)


def test_energy_subtracts_the_static_power_of_the_final_state():
    deck, values, grids = parsed("inv_1.out")
    found = tables.results(deck, values, WHERE, grids)
    state, = found["states"]
    transient = deck.transients[1]
    rows = grids[1]
    leakage = {entry["when"]: entry["value"] for entry in found["leakage"]}
    half_charge = deck.loads[1] * 1.8 ** 2 / 2

    def spent(window, final):
        opening = round(transient.times[window] / session.STEP)
        end = opening + transient.base
        return rows[end][2] - rows[opening][2] - leakage[final] * (rows[end][0] - rows[opening][0])

    # each edge of Y gives up half its load's CV2, as the kit's tables do; A high, then A low is the final state
    assert state["tables"]["fall_power"][0][1] == pytest.approx(spent(0, "A") - half_charge, rel=1e-9, abs=0)
    assert state["tables"]["rise_power"][0][1] == pytest.approx(spent(1, "!A") - half_charge, rel=1e-9, abs=0)
    assert leakage["!A"] != pytest.approx(leakage["A"], rel=0.5, abs=0)


# Liberty and Verilog

def fake_result(scale):
    """Figures of INV_1 on the full grid; each entry tells its place, and scale tells the corner."""
    delay = [[scale * (row * 10 + column + 10) * 1e-12 for column in range(7)] for row in range(7)]
    figures = {name: delay for name in tables.TIMING} | {name: [[1e-15] * 7] * 7 for name in tables.POWER}
    return {"cell": "INV_1", "slews": run.SLEWS, "loads": run.LOADS,
            "leakage": [{"when": "!A", "value": 3e-12}, {"when": "A", "value": 5e-10}],
            "capacitance": {"A": {"rise": 2.7e-15, "fall": 2.6e-15}},
            "states": [{"output": "Y", "input": "A", "when": "", "sense": "negative_unate", "tables": figures}]}


def write_library(folder, corner_name, scale):
    views = [view("INV_1"), view("TAP", 1.5984), view("FILL_1", 1.5984)]
    path = Path(folder) / f"ubchain__{corner_name}.lib"
    liberty.write(path, CORNERS[corner_name], views, {"INV_1": fake_result(scale)}, run.SLEWS, run.LOADS)
    return path, views


def specify(text):
    return [(float(rise), float(fall)) for rise, fall in re.findall(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text)]


def test_liberty_is_read_back_and_repeats(tmp_path):
    path, views = write_library(tmp_path, "tt_025C_1v80", 1)
    text = path.read_text()
    assert text.startswith("/* written by ubchain char")
    library = liberty.read(path)
    assert liberty.name(library) == "ubchain__tt_025C_1v80"
    assert [liberty.name(group) for group in library.get_groups("cell")] == ["INV_1", "TAP", "FILL_1"]
    inverter = library.get_groups("cell")[0]
    timing = inverter.get_groups("pin")[1].get_groups("timing")[0]
    assert liberty.numbers(timing.get_groups("cell_rise")[0], "values")[3 * 7 + 3] == pytest.approx(0.043)
    liberty.write(path, CORNERS["tt_025C_1v80"], views, {"INV_1": fake_result(1)}, run.SLEWS, run.LOADS)
    assert path.read_text() == text


def cut_liberty(folder):
    """The committed tt_025C_1v80 Liberty cut just before cell INV_4, with its groups left open."""
    whole = (ROOT / "lib" / "ubchain__tt_025C_1v80.lib").read_text()
    if 'cell ("INV_4")' not in whole:
        pytest.fail("lib/ubchain__tt_025C_1v80.lib has no cell INV_4; make views writes it")
    path = Path(folder) / "cut.lib"
    path.write_text(whole[:whole.index('cell ("INV_4")')])
    return path


def test_cut_liberty_is_refused(tmp_path):
    path = cut_liberty(tmp_path)
    lines = len(path.read_text().splitlines())
    with pytest.raises(UbchainError) as error:
        liberty.read(path)
    assert str(error.value) == (f"the Liberty {path} ends after line {lines} with a group still open, "
                                "so it is cut short")

    # the Verilog reads its Liberty the same way
    with pytest.raises(UbchainError, match="cut short"):
        verilog.write(tmp_path, [view("INV_1")], path)


def test_garbled_liberty_is_refused():
    path = CASES / "inv_1_garbled.lib"
    with pytest.raises(UbchainError) as error:
        liberty.read(path)
    row = '"0.02068, 0.02334"'
    assert str(error.value) == f"the Liberty {path} is garbled at line 21: '{row}' where ',' should be"


def test_missing_or_empty_liberty_is_refused(tmp_path):
    with pytest.raises(UbchainError) as error:
        liberty.read(tmp_path / "absent.lib")
    assert str(error.value) == f"the Liberty {tmp_path / 'absent.lib'} is missing"
    empty = tmp_path / "empty.lib"
    empty.write_text("\n")
    with pytest.raises(UbchainError, match="is empty"):
        liberty.read(empty)


def test_table_entry_that_is_no_number(tmp_path):
    path, _ = write_library(tmp_path, "tt_025C_1v80", 1)
    text = path.read_text()
    path.write_text(text.replace('values ("0.01000,', 'values ("0.0l000,', 1))
    table = liberty.read(path).get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    with pytest.raises(UbchainError, match="the values of a cell_rise group \\(delay_7x7\\) holds '0.0l000'"):
        liberty.numbers(table.get_groups("cell_rise")[0], "values")


# the cells of a build folder

def test_cells_that_the_folder_holds():
    held = ["CARRYN_1", "PRIOB_1", "TAP", "FILL_1"]
    assert run.chosen(None, held, "other") == held
    assert run.chosen(["PRIOB_1"], held, "other") == ["PRIOB_1", "TAP", "FILL_1"]
    assert run.chosen(["PRIOB_1"], ["PRIOB_1"], "other") == ["PRIOB_1"]
    with pytest.raises(UbchainError, match="other lacks GPC_1, INV_1; ubchain build GPC_1 INV_1 --out other"):
        run.chosen(["GPC_1", "INV_1", "PRIOB_1"], held, "other")
    with pytest.raises(UbchainError, match="other holds no library cell"):
        run.chosen(None, [], "other")
    with pytest.raises(UbchainError, match="nokit_cell is not a library cell"):
        run.chosen(["nokit_cell"], held, "other")


def test_committed_liberty_only_from_every_cell(tmp_path):
    held = ["CARRYN_1", "PRIOB_1", "TAP", "FILL_1"]
    lacking = ", ".join(name for name in build.CELLS if name not in held)
    with pytest.raises(UbchainError, match=f"lacks {lacking}; make views writes it"):
        run.refuse_partial_views(ROOT, held)
    run.refuse_partial_views(ROOT, list(build.CELLS))
    run.refuse_partial_views(tmp_path, ["PRIOB_1"])


def test_fresh_netlists_are_not_extracted_again(tmp_path, monkeypatch):
    for folder in ("gds", "extracted"):
        (tmp_path / folder).mkdir()
    layout, netlist = tmp_path / "gds" / "INV_1.gds", tmp_path / "extracted" / "INV_1.spice"
    layout.write_text("layout")
    netlist.write_text("netlist")
    os.utime(layout, (1000, 1000))
    os.utime(netlist, (2000, 2000))
    monkeypatch.setattr(run.shutil, "which", lambda tool: None)
    assert run.netlist_folder(tmp_path, ["INV_1"], ["INV_1"], None, io.StringIO()) == tmp_path / "extracted"
    assert run.netlist_folder(tmp_path, ["INV_1"], ["INV_1"], "given", io.StringIO()) == Path("given")

    # a layout newer than its netlist is extracted again, which here needs the missing signoff
    os.utime(layout, (3000, 3000))
    with pytest.raises(UbchainError, match="signoff command is not on PATH"):
        run.netlist_folder(tmp_path, ["INV_1"], ["INV_1"], None, io.StringIO())
    netlist.unlink()
    os.utime(layout, (1000, 1000))
    with pytest.raises(UbchainError, match="signoff command is not on PATH"):
        run.netlist_folder(tmp_path, ["INV_1"], ["INV_1"], None, io.StringIO())


# a run over some cells keeps the current sessions of the others

def fake_session(scale, name="INV_1"):
    drive = cells.drive(name)
    return fake_result(scale) | {
        "cell": name, "loads": [load * drive for load in run.LOADS],
        "windows": {"count": 2, "extended": 0, "longest": 0},
        "session": {"transients": 1, "seconds": 1.0, "load_seconds": 0.5, "per_transient": 0.5}}


def fake_job(task):
    cell, corner, folder, _, _, _ = task
    folder.mkdir(parents=True, exist_ok=True)
    found = fake_session(2, cell.name)
    (folder / "result.json").write_text(json.dumps(found))
    return cell.name, corner["name"], found


def held_folder(folder):
    """INV_1 and INV_4 built, with netlists from 2000; INV_4's session at tt_025C_1v80 is from 3000."""
    build.build(["INV_1", "INV_4"], folder)
    for name in ("INV_1", "INV_4"):
        netlist = folder / "extracted" / f"{name}.spice"
        netlist.parent.mkdir(exist_ok=True)
        netlist.write_text(f"* {name}\n")
        os.utime(folder / "gds" / f"{name}.gds", (1000, 1000))
        os.utime(netlist, (2000, 2000))
    result = folder / "char" / "tt_025C_1v80" / "INV_4" / "result.json"
    result.parent.mkdir(parents=True)
    result.write_text(json.dumps(fake_session(1, "INV_4")))
    os.utime(result, (3000, 3000))
    return result


def library_cells(path):
    return [liberty.name(group) for group in liberty.read(path).get_groups("cell")]


def test_current_sessions_are_held(tmp_path):
    result = held_folder(tmp_path)
    views = [cells.load(name, tmp_path) for name in ("INV_1", "INV_4", "TAP")]
    netlists = tmp_path / "extracted"
    assert list(run.held_results(tmp_path, "tt_025C_1v80", views, netlists)) == ["INV_4"]
    assert run.held_results(tmp_path, "ss_125C_1v60", views, netlists) == {}

    # older than its netlist, or than its layout, it is stale
    os.utime(result, (1999, 1999))
    assert run.held_results(tmp_path, "tt_025C_1v80", views, netlists) == {}
    os.utime(result, (3000, 3000))
    os.utime(tmp_path / "gds" / "INV_4.gds", (3001, 3001))
    assert run.held_results(tmp_path, "tt_025C_1v80", views, netlists) == {}
    os.utime(tmp_path / "gds" / "INV_4.gds", (1000, 1000))
    assert list(run.held_results(tmp_path, "tt_025C_1v80", views, netlists)) == ["INV_4"]

    # another grid, another cell's figures or a garbled file are not held
    assert run.held_results(tmp_path, "tt_025C_1v80", views, netlists, slews=run.SLEWS[1:]) == {}
    assert run.held_results(tmp_path, "tt_025C_1v80", views, netlists, loads=run.LOADS[1:]) == {}
    text = result.read_text()
    result.write_text(text.replace('"INV_4"', '"INV_1"'))
    os.utime(result, (3000, 3000))
    assert run.held_results(tmp_path, "tt_025C_1v80", views, netlists) == {}
    result.write_text(text[:-40])
    os.utime(result, (3000, 3000))
    assert run.held_results(tmp_path, "tt_025C_1v80", views, netlists) == {}


def test_run_over_some_cells_keeps_the_others(tmp_path, monkeypatch):
    result = held_folder(tmp_path)
    monkeypatch.setattr(run, "job", fake_job)
    arguments = dict(jobs=1, verilog_mode="never", netlists=tmp_path / "extracted", stream=io.StringIO())
    run.characterise(tmp_path, ["tt_025C"], ["INV_1"], **arguments)
    path = tmp_path / "lib" / "ubchain__tt_025C_1v80.lib"
    assert library_cells(path) == ["INV_1", "INV_4", "TAP", "FILL_1"]
    lacking = ", ".join(name for name in build.CELLS if name not in ("INV_1", "INV_4", "TAP", "FILL_1"))
    assert path.read_text().splitlines()[1] == f"/* not the whole library: it lacks {lacking} */"
    assert "char: tt_025C_1v80: INV_4 kept from earlier sessions" in arguments["stream"].getvalue()

    # a stale session is left out, and the second line names its cell
    os.utime(result, (1500, 1500))
    run.characterise(tmp_path, ["tt_025C"], ["INV_1"], **arguments)
    assert library_cells(path) == ["INV_1", "TAP", "FILL_1"]
    lacking = ", ".join(name for name in build.CELLS if name not in ("INV_1", "TAP", "FILL_1"))
    assert path.read_text().splitlines()[1] == f"/* not the whole library: it lacks {lacking} */"


def test_no_verilog_without_the_typical_corner(tmp_path):
    assert run.verilog_source(["ss_125C_1v60"], tmp_path, "auto") is None
    assert run.verilog_source(["tt_025C_1v80", "ss_125C_1v60"], tmp_path, "never") is None
    assert run.verilog_source(["tt_025C_1v80"], tmp_path, "auto") == tmp_path / "lib" / "ubchain__tt_025C_1v80.lib"
    with pytest.raises(UbchainError, match="ubchain__tt_025C_1v80.lib is missing"):
        run.verilog_source(["ss_125C_1v60"], tmp_path, "always", repository=tmp_path / "repository")


def test_forced_verilog_reads_the_typical_liberty(tmp_path):
    repository = tmp_path / "repository"
    typical, views = write_library(repository, "tt_025C_1v80", 1)
    write_library(tmp_path / "lib", "ss_125C_1v60", 2)
    source = run.verilog_source(["ss_125C_1v60"], tmp_path, "always", repository=repository)
    assert source == typical
    written = verilog.write(tmp_path, views, source)
    assert [path.name for path in written] == ["INV_1.v", "TAP.v", "FILL_1.v"]

    text = (tmp_path / "verilog" / "INV_1.v").read_text()
    assert text.startswith("// written by ubchain char")
    assert "module INV_1 (A, Y, VPWR, VGND, VPB, VNB);" in text
    assert "assign Y = ~A;" in text and "inout VNB;" in text
    # entry (3, 3) of the typical tables is 43 ps; the slow library's is twice that
    assert specify(text) == [(0.043, 0.043)]
    assert "slew 0.1 ns and load 0.005 pF" in text
    tap = (tmp_path / "verilog" / "TAP.v").read_text()
    assert "module TAP (VPWR, VGND);" in tap and "specify" not in tap

    with pytest.raises(UbchainError, match="has no cell GPC_1"):
        verilog.write(tmp_path, [view("GPC_1")], source)
