import importlib.util

import pytest
from spice import extracted, kit_library

from ubchain import ROOT, UbchainError

CASES = ROOT / "tests" / "cases" / "inc_sum_load"
SPEC = importlib.util.spec_from_file_location("inc_sum_load", ROOT / "benches" / "inc_sum_load.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# tolerance

@pytest.mark.parametrize("simulated, table, over", [
    (200.0, 210.2, True), (200.0, 209.8, False), (200.0, 189.8, True), (200.0, 190.2, False),
    (20.0, 22.1, True), (20.0, 21.9, False), (20.0, 17.9, True), (20.0, 18.1, False),
])
def test_five_percent_or_two_ps(simulated, table, over):
    assert (bench.error(simulated, table) > 1) == over


@pytest.mark.parametrize("errors, picked", [((0.5, 2.0), 2.0), ((2.0, 0.5), 2.0), ((3.0, 3.0), 3.0)])
def test_worst_case_in_either_order(errors, picked):
    rows = [{"error": value, "name": index} for index, value in enumerate(errors)]
    found = bench.worst(rows)
    assert found["error"] == picked
    assert found["name"] == errors.index(picked)


def test_no_case_measured_fails():
    with pytest.raises(UbchainError, match="no case"):
        bench.worst([])


# liberty

def test_table_of_the_side_state():
    (sense, tables), (other, _) = bench.state_tables(CASES / "two_states.lib", "INCB_1", "S",
                                                      [("CI", {"A": 1}), ("CI", {"A": 0})])
    assert sense == "negative_unate"
    # by hand: the when A group, 1 ns units to ps, between the two slews 50 and 200 ps at 5 fF
    assert tables["cell_fall"].at(100.0, 5.0) == pytest.approx(20 + (40 - 20) / 3)
    assert tables["rise_transition"].at(50.0, 1.0) == pytest.approx(50.0)
    assert other == "positive_unate"


@pytest.mark.parametrize("case, cell, says", [
    ("no_state.lib", "INCB_1", "no timing group from CI to S when A"),
    ("cut.lib", "INCB_1", "cut short"),
    ("missing.lib", "INCB_1", "missing"),
    ("two_states.lib", "INV_1", "no cell INV_1"),
])
def test_liberty_without_the_state_table_fails(case, cell, says):
    with pytest.raises(UbchainError, match=says):
        bench.state_tables(CASES / case, cell, "S", [("CI", {"A": 1})])


def states(case):
    return bench.state_tables(CASES / case, "INCB_1", "S", [("CI", {"A": 1})])


def test_non_unate_side_state_fails():
    measures = [("CI", {"A": 1}, 5.0, None, "ci0", 0)]
    found = {f"{what}_{edge}_ci0": 1e-10 for what in ("delay", "slew") for edge in ("rise", "fall")}
    with pytest.raises(UbchainError, match="non_unate"):
        bench.judge(measures, found, states("non_unate_state.lib"), "INCB_1", "S")


# simulation output

def test_rising_input_is_judged_against_the_falling_table():
    # by hand, at 100 ps and 5 fF of the when A group: cell_fall 26.67, fall_transition 6.67, cell_rise 266.7 and
    # rise_transition 66.67 ps, each a tenth or ten times what the swapped edge would read
    measures = [("CI", {"A": 1}, 5.0, None, "ci0", 0)]
    found = {"delay_rise_ci0": 80e-12 / 3, "slew_rise_ci0": 20e-12 / 3, "delay_fall_ci0": 800e-12 / 3,
             "slew_fall_ci0": 200e-12 / 3}
    rows = bench.judge(measures, found, states("two_states.lib"), "INCB_1", "S")
    assert {(row["edge"], row["kind"]): round(row["error"], 6) for row in rows} == {
        ("rise", "cell_fall"): 0.0, ("rise", "fall_transition"): 0.0,
        ("fall", "cell_rise"): 0.0, ("fall", "rise_transition"): 0.0}


@pytest.mark.parametrize("found, says", [
    ({"delay_rise_ci0": 40e-12, "slew_rise_ci0": 8e-12, "delay_fall_ci0": 400e-12}, "slew_fall_ci0"),
    ({"delay_rise_ci0": 40e-12, "slew_rise_ci0": 8e-12, "delay_fall_ci0": 400e-12, "slew_fall_ci0": float("nan")},
     "slew_fall_ci0"),
    ({"delay_rise_ci0": -1e-12, "slew_rise_ci0": 8e-12, "delay_fall_ci0": 400e-12, "slew_fall_ci0": 80e-12},
     "delay_rise_ci0"),
])
def test_missing_or_failed_measure_fails(found, says):
    measures = [("CI", {"A": 1}, 5.0, None, "ci0", 0)]
    with pytest.raises(UbchainError, match=says):
        bench.judge(measures, found, states("two_states.lib"), "INCB_1", "S")


def test_garbled_measure_fails():
    with pytest.raises(UbchainError, match="not a number"):
        bench.values("MEASURE delay_rise_ci0 1.2e-1x\n")
    with pytest.raises(UbchainError, match="not a number"):
        bench.values("MEASURE delay_rise_ci0 nan\n")
    # a failed measure prints no value, and judge then names it as missing
    assert bench.values("MEASURE delay_rise_ci0 1.5e-10\nMEASURE slew_rise_ci0 \nother line\n") == {
        "delay_rise_ci0": 1.5e-10}


def test_an_error_line_fails_the_run(tmp_path):
    deck = "* garbled\n.include nowhere.spice\nvbias bias 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(UbchainError, match="ngspice failed"):
        bench.simulate(tmp_path, deck)


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt INV_1 A Y VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(UbchainError, match="no subcircuit INCB_1"):
        bench.ports(netlist, "INCB_1")


def test_arc_that_leaves_an_input_undriven_fails():
    order = ["A", "CI", "S", "CO", "VPWR", "VGND", "VPB", "VNB"]
    with pytest.raises(UbchainError, match="does not drive them all"):
        bench.instances("INCB_1", order, "S", "CO", [("CI", {})], bench.CASES)
    with pytest.raises(UbchainError, match="not INPUT:SIDE=LEVEL"):
        bench.arc("CI:A=2")


@pytest.mark.parametrize("environment, says", [
    ({}, "SIGNOFF_CORNER"),
    ({"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8x", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
      "SIGNOFF_DIR": "d"}, "not a number"),
])
def test_run_outside_signoff_fails(environment, says, capsys):
    assert bench.main([], environment) == 1
    assert says in capsys.readouterr().err


# against the characteriser

def test_same_load_on_both_outputs_reproduces_the_liberty(tmp_path):
    """With CO on the same capacitor as S, as the characteriser loads them, the bench's delays and slews are those
    of lib/ at tt_025C_1v80 within the arcs check's tolerance, on both edges and both arcs."""
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{kit_library()}" tt\n.temp 25\n.param vdd=1.8\n')
    rows = bench.run("INCB_1", "S", "CO", [("CI", {"A": 1}), ("A", {"CI": 1})],
                     ROOT / "lib" / "ubchain__tt_025C_1v80.lib", header, extracted("INCB_1"), tmp_path, 1.8,
                     cases=[(5.0, 5.0), (1.0, 1.0)])
    assert len(rows) == 16
    assert {row["kind"] for row in rows} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert all(row["error"] < 1 for row in rows), [bench.describe(row, "S", "CO") for row in rows]


@pytest.mark.parametrize("sense, edges", [("negative_unate", ("fall", "rise")), ("positive_unate", ("rise", "fall"))])
def test_sense_sets_the_edges_measured(sense, edges):
    order = ["A", "CI", "S", "CO", "VPWR", "VGND", "VPB", "VNB"]
    text, measures = bench.deck("header.spice", "cells.spice", "INCB_1", order, "S", "CO", [("CI", {"A": 1})],
                                [(5.0, None)], 1.8, [sense])
    rising = next(line for line in text.splitlines() if line.startswith("meas tran delay_rise_"))
    falling = next(line for line in text.splitlines() if line.startswith("meas tran delay_fall_"))
    assert rising.endswith(f"{edges[0]}=1") and " rise=1 targ" in rising
    assert falling.endswith(f"{edges[1]}=1") and " fall=1 targ" in falling
    assert "cother" not in text
