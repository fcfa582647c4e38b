import fnmatch
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ubchain import UbchainError, block, pending
from ubchain.build import CELLS, build
from ubchain.char import cells as cell_views
from ubchain.char import run as char_run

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
    monkeypatch.setattr(block, "characterise", lambda folder: None)
    monkeypatch.setattr(block, "write_platform", lambda folder: seen.setdefault("gds", sorted(
        path.stem for path in (folder / "gds").glob("*.gds"))))
    monkeypatch.setattr(block, "run_flow", lambda name, folder, platform: folder)
    monkeypatch.setattr(block, "antennas", lambda work: (0, 0))
    block.block("inc16_arb8", out)
    assert seen["gds"] == sorted(CELLS)
    assert (out / "gds" / "CARRYN_1.gds").read_bytes() == b"kept as it is"
    lacking = ", ".join(name for name in CELLS if name != "CARRYN_1")
    assert f"block: {out} lacks {lacking}, so they are built first" in capsys.readouterr().out


# the block on its folder's own views

def built_folder(folder):
    """Every cell built into the folder, with Liberty at the block's corners holding the named cells."""
    build(CELLS, folder)
    return folder


def liberty_text(names):
    groups = "".join(f'  cell ("{name}") {{\n    area : 1.0;\n  }}\n' for name in names)
    return f'library ("ubchain") {{\n{groups}}}\n'


def test_platform_takes_the_folder_views(tmp_path):
    out = built_folder(tmp_path / "out")
    lef = out / "lef" / "INV_1.lef"
    lef.write_text(lef.read_text().replace("MACRO INV_1\n", "MACRO INV_1\n  # drawn in this folder\n", 1))
    site = out / "site" / "ubchain_site.lef"
    site.write_text(site.read_text().replace("SITE ubchain_site\n", "SITE ubchain_site\n  # this folder's site\n", 1))
    (out / "lib").mkdir()
    for corner in block.CORNERS:
        (out / "lib" / f"ubchain__{corner}.lib").write_text(f"/* {corner} of this folder */\n")

    platform = block.write_platform(out)
    assert "# drawn in this folder" in (platform / "lef" / "ubchain_cells.lef").read_text()
    assert "# this folder's site" in (platform / "lef" / "ubchain.tlef").read_text()
    for corner in block.CORNERS:
        assert (platform / "lib" / f"ubchain__{corner}.lib").read_text() == f"/* {corner} of this folder */\n"


def test_platform_names_a_missing_view(tmp_path):
    out = built_folder(tmp_path / "out")
    with pytest.raises(UbchainError, match=r"ubchain__tt_025C_1v80.lib is missing; ubchain char .* --corner tt_025C"):
        block.write_platform(out)
    (out / "lef" / "GPC_1.lef").unlink()
    with pytest.raises(UbchainError, match=r"GPC_1.lef is missing; ubchain build --all"):
        block.write_platform(out)


def session_result(out, corner, name, when, slews=char_run.SLEWS):
    """A session's figures in out/char, written at when; the layout and netlist are from 1000 and 2000."""
    netlist = out / "extracted" / f"{name}.spice"
    netlist.parent.mkdir(exist_ok=True)
    netlist.write_text(f"* {name}\n")
    path = out / "char" / corner / name / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    drive = cell_views.drive(name)
    path.write_text(json.dumps({"cell": name, "slews": slews, "loads": [load * drive for load in char_run.LOADS]}))
    os.utime(out / "gds" / f"{name}.gds", (1000, 1000))
    os.utime(netlist, (2000, 2000))
    os.utime(path, (when, when))


def test_lacking_cells_of_the_folder_liberty(tmp_path):
    out = built_folder(tmp_path / "out")
    corner = "tt_025C_1v80"
    assert block.lacking_cells(out, corner) == CELLS

    (out / "lib").mkdir()
    listed = ["INV_1", "CARRYN_1", "INCB_1", "PRIOB_1", "TAP", "FILL_1"]
    (out / "lib" / f"ubchain__{corner}.lib").write_text(liberty_text(listed))
    session_result(out, corner, "INV_1", 3000)
    session_result(out, corner, "CARRYN_1", 1500)
    session_result(out, corner, "GPC_1", 3000)
    session_result(out, corner, "PRIOB_1", 3000, slews=char_run.SLEWS[1:])
    # INV_1 is listed and current; CARRYN_1 is older than its netlist, PRIOB_1 on another grid, INCB_1 without
    # figures, and GPC_1 current but not listed
    assert block.lacking_cells(out, corner) == [name for name in CELLS if name not in ("INV_1", "TAP", "FILL_1")]


def test_lacking_cells_are_characterised_first(monkeypatch, tmp_path, capsys):
    answers = {"tt_025C_1v80": [["INV_1", "GPC_1"], []], "ss_125C_1v60": [["INV_1", "GPC_1"], []]}
    calls = []
    monkeypatch.setattr(block, "lacking_cells", lambda out, corner: answers[corner].pop(0))
    monkeypatch.setattr(char_run, "characterise", lambda out, corners, names: calls.append((corners, names)))
    block.characterise(tmp_path)
    assert calls == [(["tt_025C_1v80", "ss_125C_1v60"], ["INV_1", "GPC_1"])]
    assert f"block: {tmp_path}/lib lacks INV_1, GPC_1 at ss_125C_1v60, so ubchain char characterises them" in \
        capsys.readouterr().out.splitlines()

    # corners that lack different cells are characterised apart
    answers = {"tt_025C_1v80": [["INV_1"], []], "ss_125C_1v60": [["INV_1", "GPC_1"], []]}
    calls.clear()
    block.characterise(tmp_path)
    assert sorted(calls) == [(["ss_125C_1v60"], ["INV_1", "GPC_1"]), (["tt_025C_1v80"], ["INV_1"])]

    answers = {"tt_025C_1v80": [[], []], "ss_125C_1v60": [["GPC_1"], ["GPC_1"]]}
    with pytest.raises(UbchainError, match="ubchain__ss_125C_1v60.lib still lacks GPC_1"):
        block.characterise(tmp_path)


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

