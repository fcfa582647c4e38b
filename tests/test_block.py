import fnmatch
import shutil
import subprocess
from pathlib import Path

import pytest

from ubchain import UbchainError, block, pending
from ubchain.build import CELLS

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "block" / "inc16_arb8"
RESULTS = ROOT / "build" / "block" / "inc16_arb8"
MODELS = sorted((ROOT / "cells").glob("*/*.v"))


def netlist(name):
    path = RESULTS / name
    if not path.is_file():
        pytest.fail(f"build/block/inc16_arb8/{name} is missing; make block writes it")
    return path


def run_testbench(design, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    binary = folder / "testbench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(DESIGN / "inc16_arb8_tb.v"),
                               str(design), *map(str, MODELS)], capture_output=True, text=True)
    if compiled.returncode:
        pytest.fail(f"iverilog failed on {design.name}:\n{compiled.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


# the testbench on every view of the block

@pytest.mark.parametrize("design", ["model", "rtl", "1_2_yosys.v", "6_final.v"])
def test_testbench_passes(design, tmp_path):
    sources = {"model": DESIGN / "inc16_arb8_model.v", "rtl": DESIGN / "inc16_arb8.v"}
    path = sources.get(design) or netlist(design)
    output = run_testbench(path, tmp_path)
    assert "TESTBENCH PASS: 262656 vectors" in output, output[-2000:]


# a look-ahead that reads the wrong group, and a model that grants more than the lowest request
@pytest.mark.parametrize("source, right, wrong", [
    ("inc16_arb8.v", ".GL(propagate_upper), .PL(group_propagate[1])", ".GL(propagate_upper), .PL(group_propagate[2])"),
    ("inc16_arb8_model.v", "(REQ & (~REQ + 8'd1))", "(REQ & ~(REQ >> 1))"),
])
def test_testbench_catches_a_wrong_design(source, right, wrong, tmp_path):
    text = (DESIGN / source).read_text()
    assert text.count(right) == 1
    path = tmp_path / f"wrong_{source}"
    path.write_text(text.replace(right, wrong))
    output = run_testbench(path, tmp_path)
    assert "TESTBENCH FAIL" in output, output[-2000:]


# the routed block keeps every row cell

def listed_as_unused(name, keys):
    """Whether signoff/pending holds signoff's routed item uses/NAME, whose key may hold * in NAME and ITEM."""
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "routed" and fnmatch.fnmatchcase("ubchain", parts[0]) \
                and fnmatch.fnmatchcase(f"uses/{name}", parts[2]):
            return True
    return False


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """{master: count} of the instances in 6_final.odb."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    script = tmp_path_factory.mktemp("count") / "count.tcl"
    script.write_text(f"""read_db {netlist('6_final.odb')}
foreach inst [[ord::get_db_block] getInsts] {{ puts "master [[$inst getMaster] getName]" }}
exit
""")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    if result.returncode:
        pytest.fail(f"openroad could not read 6_final.odb:\n{result.stderr[-2000:]}")
    counts = {}
    for line in result.stdout.splitlines():
        if line.startswith("master "):
            name = line.split()[1]
            counts[name] = counts.get(name, 0) + 1
    if not counts:
        pytest.fail("openroad listed no instance of 6_final.odb")
    return counts


# a cell under ubchain:routed:uses/NAME in signoff/pending must really be absent, so that a stale row fails too
@pytest.mark.parametrize("name", CELLS)
def test_row_cell_is_placed(name, placed):
    if listed_as_unused(name, pending.keys()):
        assert not placed.get(name), (f"6_final.odb holds {placed[name]} instances of {name}, yet a row of "
                                      f"signoff/pending lists ubchain:routed:uses/{name}")
    else:
        assert placed.get(name), f"6_final.odb does not use {name}; it holds {placed}"


@pytest.mark.parametrize("key, listed", [
    ("ubchain:routed:uses/INV_4", ["INV_4"]),
    ("ubchain:routed:uses/CARRYN_*", ["CARRYN_1", "CARRYN_2"]),
    ("*:routed:uses/TIEHL", ["TIEHL"]),
    ("ubchain:routed:drc/Magic", []),
    ("ubchain:routed", []),
    ("nokit:routed:uses/INV_4", []),
    ("brief:test:uses/INV_4", []),
])
def test_rows_that_list_a_cell_as_unused(key, listed):
    assert [name for name in CELLS if listed_as_unused(name, {key})] == listed


def test_only_library_cells_are_placed(placed):
    foreign = sorted(set(placed) - set(CELLS))
    assert not foreign, f"6_final.odb holds cells that are not ubchain's: {foreign}"


# the flow command's failures

def test_unknown_block():
    with pytest.raises(UbchainError, match="nokit_block"):
        block.block("nokit_block", "build")


def test_missing_flow_tool(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(UbchainError, match="make"):
        block.check_tools()


def test_missing_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(UbchainError, match="FLOW_HOME"):
        block.flow_home()


def test_failed_step_is_named(monkeypatch, tmp_path):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("synth:\n\t@echo synthesis broke; exit 1\n")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    with pytest.raises(UbchainError, match="block: inc16_arb8: flow step synth failed"):
        block.run_flow("inc16_arb8", tmp_path / "out", tmp_path / "platform")


def test_missing_netlist_is_named(monkeypatch, tmp_path):
    flow = tmp_path / "flow"
    flow.mkdir()
    stages = "".join(f"{stage}:\n\t@true\n" for stage in block.STAGES)
    (flow / "Makefile").write_text(stages)
    monkeypatch.setenv("FLOW_HOME", str(flow))
    with pytest.raises(UbchainError, match="wrote no 1_2_yosys.v"):
        block.run_flow("inc16_arb8", tmp_path / "out", tmp_path / "platform")


def test_lacking_cells_are_built_first(monkeypatch, tmp_path, capsys):
    out = tmp_path / "out"
    (out / "gds").mkdir(parents=True)
    (out / "gds" / "CARRYN_1.gds").write_bytes(b"kept as it is")
    seen = {}
    monkeypatch.setattr(block, "check_tools", lambda: None)
    monkeypatch.setattr(block, "write_platform", lambda folder: seen.setdefault("gds", sorted(
        path.stem for path in (folder / "gds").glob("*.gds"))))
    monkeypatch.setattr(block, "run_flow", lambda name, folder, platform: folder)
    monkeypatch.setattr(block, "antennas", lambda work: (0, 0))
    block.block("inc16_arb8", out)
    assert seen["gds"] == sorted(CELLS)
    assert (out / "gds" / "CARRYN_1.gds").read_bytes() == b"kept as it is"
    lacking = ", ".join(name for name in CELLS if name != "CARRYN_1")
    assert f"block: {out} lacks {lacking}, so they are built first" in capsys.readouterr().out


# the routed block's antenna check

REPORT = "[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n"


def test_antenna_counts_are_read():
    assert block.parse_antennas(REPORT.format(nets=2, pins=5), 0, "report") == (2, 5)
    assert block.parse_antennas(REPORT.format(nets=0, pins=0), 0, "report") == (0, 0)


@pytest.mark.parametrize("text, status", [
    (REPORT.format(nets=0, pins=0), 1),
    ("[INFO ANT-0002] Found 0 net violations.\n", 0),
    (REPORT.format(nets="x", pins=0), 0),
    (REPORT.format(nets=0, pins=0) * 2, 0),
    ("", 0),
])
def test_unreadable_antenna_check_fails(text, status):
    with pytest.raises(UbchainError, match="no single count"):
        block.parse_antennas(text, status, "report")

