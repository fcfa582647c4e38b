import re

import pytest
from project import copy_project, last_line, ubchain

from ubchain.build import CELLS
from ubchain.char import liberty

BUILT = ["CARRYN_1", "PRIOB_1"]
HELD = ["CARRYN_1", "PRIOB_1", "TAP", "FILL_1"]
LACKING = [name for name in CELLS if name not in HELD]


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    """The README's commands for one's own folder, run in order in a fresh copy of the project."""
    project = copy_project(tmp_path_factory.mktemp("user") / "project")
    committed = {path.name: path.read_text() for path in (project / "lib").glob("*.lib")}
    steps = [
        ("rules", ["rules", "load", "rules/sky130_cells.csv", "--list"]),
        ("build", ["build", *BUILT, "--out", "build/"]),
        ("check", ["check", "build/", "--magic", "--klayout", "--netgen"]),
        ("char", ["char", "build/", "--corner", "tt_025C", "--corner", "ss_125C"]),
        ("block", ["block", "inc16_arb8"]),
        ("margins", ["margins", "build/"]),
    ]
    results = {}
    for name, arguments in steps:
        results[name] = ubchain(project, *arguments, minutes=20)
        if results[name][0]:
            break
    return project, committed, results


def step(session, name):
    _, _, results = session
    if name not in results:
        pytest.fail(f"ubchain {name} never ran, since an earlier command failed")
    status, output, error = results[name]
    assert status == 0, f"ubchain {name} exited with {status}\n{output[-3000:]}\n{error[-3000:]}"
    return output


def test_rules_load(session):
    output = step(session, "rules")
    assert re.fullmatch(r"\d+ rules from rules/sky130_cells.csv", last_line(output))


def test_build_names_the_cells_built(session):
    output = step(session, "build")
    built = re.findall(r"^build: (\S+)", output, re.MULTILINE)
    assert built == HELD


def test_check_judges_the_cells_built(session):
    output = step(session, "check")
    assert f"check: build lacks {', '.join(LACKING)}" in output.splitlines()
    assert "check: own rules: no violation" in output.splitlines()
    assert last_line(output).startswith("SIGNOFF PARTIAL")


def test_char_characterises_the_cells_built(session):
    project, committed, _ = session
    output = step(session, "char")
    assert f"char: build lacks {', '.join(LACKING)}" in output.splitlines()
    for corner in ("tt_025C_1v80", "ss_125C_1v60"):
        path = project / "build" / "lib" / f"ubchain__{corner}.lib"
        assert [liberty.name(cell) for cell in liberty.read(path).get_groups("cell")] == HELD
        assert path.read_text().splitlines()[1] == f"/* not the whole library: it lacks {', '.join(LACKING)} */"
    written = sorted(path.stem for path in (project / "build" / "verilog").glob("*.v"))
    assert written == sorted(HELD)
    # the committed views stay as a full build wrote them
    assert {path.name: path.read_text() for path in (project / "lib").glob("*.lib")} == committed


def test_block_builds_what_it_lacks(session):
    project, _, _ = session
    output = step(session, "block")
    assert f"block: build lacks {', '.join(LACKING)}, so they are built first" in output.splitlines()
    for name in ("6_final.odb", "6_final.gds", "6_final.v"):
        assert (project / "build" / "block" / "inc16_arb8" / name).is_file()


def test_margins_names_a_worst_corner_for_every_logic_cell(session):
    project, _, _ = session
    output = step(session, "margins")
    logic = [name for name in CELLS if name not in ("TAP", "FILL_1")]
    named = re.findall(r"^margins: (\S+) +worst corner (\S+)", output, re.MULTILINE)
    assert [name for name, _ in named] == logic
    assert (project / "build" / "margins" / "report.txt").is_file()
