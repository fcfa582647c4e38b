import re
from pathlib import Path

import pytest

from ubchain import ROOT, UbchainError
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
    deck = session.Deck(view("INV_1"), CORNERS["tt_025C_1v80"], "INV_1.spice", "sky130.lib.spice",
                        [0.05e-9], [0.002e-12, 0.01e-12])
    deck.text("capture")
    return deck


def parsed(name, status=0):
    deck = captured_deck()
    return deck, session.parse((CASES / name).read_text(), status, deck.measures, WHERE)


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
    deck, values = parsed("inv_1.out")
    assert len(values) == len(deck.measures) == 26
    found = tables.results(deck, values, WHERE)
    state, = found["states"]
    assert state["tables"]["cell_fall"][0] == [pytest.approx(31.7842e-12), pytest.approx(57.878e-12)]
    assert state["tables"]["cell_rise"][0][1] == pytest.approx(81.5179e-12)
    assert found["capacitance"]["A"]["rise"] == pytest.approx(4.84824e-15 / 1.8)


def test_parser_names_a_missing_measure():
    with pytest.raises(UbchainError) as error:
        parsed("inv_1_missing.out")
    assert str(error.value) == (f"{WHERE}, A to Y, slew 0.05 ns, load 0.002 pF: the slew of Y rise (m14) is missing; "
                                "ngspice never printed it")


def test_parser_names_a_garbled_number():
    with pytest.raises(UbchainError) as error:
        parsed("inv_1_garbled.out")
    assert str(error.value) == (f"{WHERE}, A to Y, slew 0.05 ns, load 0.01 pF: the delay of Y fall (m18) is "
                                "'5.7878E-1Note: 1', which is not a number")


def test_parser_names_a_failed_measure():
    with pytest.raises(UbchainError, match=re.escape(
            f"{WHERE}, A to Y, slew 0.05 ns, load 0.01 pF: the slew of Y fall (m19) failed in ngspice")):
        parsed("inv_1_failed.out")


def test_parser_names_a_failed_run():
    with pytest.raises(UbchainError) as error:
        parsed("inv_1_aborted.out", status=1)
    assert str(error.value).startswith(f"{WHERE}, A to Y, slew 0.05 ns, load 0.01 pF: ngspice failed in transient 1 "
                                       "(doAnalyses: TRAN:  Timestep too small")
    deck = captured_deck()
    text = (CASES / "inv_1.out").read_text().split("TRAN 1")[0]
    with pytest.raises(UbchainError, match=re.escape(
            "load 0.01 pF: the supply energy as A rises (m16) is missing; ngspice stopped with status 139")):
        session.parse(text, 139, deck.measures, WHERE)


def test_unsettled_output_is_an_error():
    deck = captured_deck()
    text = (CASES / "inv_1.out").read_text().replace("MEASURE m25 1.8", "MEASURE m25 1.2")
    values = session.parse(text, 0, deck.measures, WHERE)
    with pytest.raises(UbchainError, match="load 0.01 pF: Y did not settle"):
        tables.results(deck, values, WHERE)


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
    assert library.name == "ubchain__tt_025C_1v80"
    assert [group.name for group in library.all("cell")] == ["INV_1", "TAP", "FILL_1"]
    inverter = library.all("cell")[0]
    timing = inverter.all("pin")[1].all("timing")[0]
    assert timing.all("cell_rise")[0].numbers("values")[3 * 7 + 3] == pytest.approx(0.043)
    liberty.write(path, CORNERS["tt_025C_1v80"], views, {"INV_1": fake_result(1)}, run.SLEWS, run.LOADS)
    assert path.read_text() == text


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
