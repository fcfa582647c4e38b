import re
import subprocess
import sys

import pytest
from project import ROOT, copy_project, last_line, make_environment

from ubchain.build import CELLS
from ubchain.char import liberty

BUILT = ["CARRYN_1", "PRIOB_1"]
HELD = ["CARRYN_1", "PRIOB_1", "TAP", "FILL_1"]
LACKING = [name for name in CELLS if name not in HELD]
CORNERS = ["tt_025C_1v80", "ss_125C_1v60", "ss_n40C_1v60", "ff_n40C_1v95", "ff_125C_1v95"]

# the README's commands for one's own folder, in its order; the test runs all but the first and the last,
# since the copy runs its own package with python3 -m ubchain and CI runs the kit flows in make test
COMMANDS = [
    "pip install -e .",
    "ubchain rules load rules/sky130_cells.csv --list",
    "ubchain build CARRYN_1 PRIOB_1 --out build/",
    "ubchain check build/ --magic --klayout --netgen",
    "ubchain char build/ --corner tt_025C --corner ss_125C",
    "ubchain block inc16_arb8",
    "ubchain margins build/",
    "make corners",
    "ubchain datasheet build/",
    "python3 -m ubchain pins",
    "make compare",
]
RUN = COMMANDS[1:-1]


def readme_commands():
    lines = (ROOT / "README.md").read_text().splitlines()
    start = lines.index("    pip install -e .")
    commands = []
    for line in lines[start:]:
        if not line.startswith("    "):
            break
        commands.append(line.split("#")[0].strip())
    return commands


def arguments(command):
    words = command.split()
    if words[0] == "ubchain":
        return [sys.executable, "-m", "ubchain", *words[1:]]
    if words[:3] == ["python3", "-m", "ubchain"]:
        return [sys.executable, *words[1:]]
    if words[0] == "make":
        return ["make", "--no-print-directory", *words[1:], f"PYTHON={sys.executable}"]
    raise ValueError(f"no way to run {command!r} in the copy")


def modified(folder):
    return {path: path.stat().st_mtime_ns for path in sorted(folder.glob("*")) if path.is_file()}


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    """The README's commands for one's own folder, run in order in a fresh copy of the project."""
    project = copy_project(tmp_path_factory.mktemp("user") / "project")
    committed = {path.name: path.read_text() for path in (project / "lib").glob("*.lib")}
    pages = {path.name: path.read_text() for path in (project / "doc" / "datasheets").iterdir()}
    results, before_corners = {}, {}
    for command in RUN:
        if command == "make corners":
            before_corners = {folder: modified(project / "build" / folder) for folder in ("gds", "extracted")}
        done = subprocess.run(arguments(command), cwd=project, capture_output=True, text=True, timeout=40 * 60,
                              env=make_environment())
        results[command] = done.returncode, done.stdout, done.stderr
        if done.returncode:
            break
    return project, committed, pages, results, before_corners


def step(session, command):
    results = session[3]
    if command not in results:
        pytest.fail(f"{command} never ran, since an earlier command failed")
    status, output, error = results[command]
    assert status == 0, f"{command} exited with {status}\n{output[-3000:]}\n{error[-3000:]}"
    return output


def library_cells(path):
    return [liberty.name(group) for group in liberty.read(path).get_groups("cell")]


def test_readme_lists_these_commands():
    assert readme_commands() == COMMANDS


def test_rules_load(session):
    output = step(session, "ubchain rules load rules/sky130_cells.csv --list")
    assert re.fullmatch(r"\d+ rules from rules/sky130_cells.csv", last_line(output))


def test_build_names_the_cells_built(session):
    output = step(session, "ubchain build CARRYN_1 PRIOB_1 --out build/")
    built = re.findall(r"^build: (\S+)", output, re.MULTILINE)
    assert built == HELD


def test_check_judges_the_cells_built(session):
    output = step(session, "ubchain check build/ --magic --klayout --netgen")
    assert f"check: build lacks {', '.join(LACKING)}" in output.splitlines()
    assert "check: own rules: no violation" in output.splitlines()
    assert last_line(output).startswith("SIGNOFF PARTIAL")


def test_char_characterises_the_cells_built(session):
    project, committed = session[:2]
    output = step(session, "ubchain char build/ --corner tt_025C --corner ss_125C")
    assert f"char: build lacks {', '.join(LACKING)}" in output.splitlines()
    for corner in CORNERS[:2]:
        assert f"char: wrote build/lib/ubchain__{corner}.lib" in output.splitlines()
    verilog = [line.split("/")[-1] for line in output.splitlines() if re.fullmatch(r"char: wrote build/verilog/\S+", line)]
    assert verilog == [f"{name}.v" for name in HELD]
    # the committed views stay as a full build wrote them
    assert {path.name: path.read_text() for path in (project / "lib").glob("*.lib")} == committed


def test_block_builds_and_characterises_what_it_lacks(session):
    project = session[0]
    output = step(session, "ubchain block inc16_arb8").splitlines()
    assert f"block: build lacks {', '.join(LACKING)}, so they are built first" in output
    for corner in CORNERS[:2]:
        assert f"block: build/lib lacks {', '.join(LACKING)} at {corner}, so ubchain char characterises them" in output
    work = project / "build" / "block" / "inc16_arb8"
    assert f"block: inc16_arb8 results in {work.relative_to(project)}: 6_final.gds, 6_final.odb, 6_final.v, " \
           "6_final.spef, flow.log" in output
    for name in ("6_final.odb", "6_final.gds", "6_final.v"):
        assert (work / name).is_file()

    # the platform holds the folder's own views
    platform = project / "build" / "platform" / "ubchain"
    for corner in CORNERS[:2]:
        assert (platform / "lib" / f"ubchain__{corner}.lib").read_bytes() == \
            (project / "build" / "lib" / f"ubchain__{corner}.lib").read_bytes()
    cells = (platform / "lef" / "ubchain_cells.lef").read_text()
    for name in CELLS:
        macro = (project / "build" / "lef" / f"{name}.lef").read_text()
        assert macro[macro.index("MACRO "):macro.index("END LIBRARY")].rstrip() in cells


def test_margins_names_a_worst_corner_for_every_logic_cell(session):
    project = session[0]
    output = step(session, "ubchain margins build/")
    logic = [name for name in CELLS if name not in ("TAP", "FILL_1")]
    named = re.findall(r"^margins: (\S+) +worst corner (\S+)", output, re.MULTILINE)
    assert [name for name, _ in named] == logic
    assert (project / "build" / "margins" / "report.txt").is_file()


def test_corners_characterise_without_drawing_or_extracting(session):
    project, before = session[0], session[4]
    output = step(session, "make corners").splitlines()
    assert [line.split(":")[0] for line in output if line.startswith("stage ")] == ["stage corners"]
    assert not [line for line in output if line.startswith(("build: ", "char: signoff extract"))]
    for folder, times in before.items():
        assert modified(project / "build" / folder) == times, f"make corners wrote build/{folder} again"


def test_every_corner_holds_every_cell(session):
    project = session[0]
    step(session, "make corners")
    for corner in CORNERS:
        path = project / "build" / "lib" / f"ubchain__{corner}.lib"
        assert library_cells(path) == CELLS, corner
        assert "not the whole library" not in path.read_text().splitlines()[1]


def test_datasheet_writes_a_page_for_every_cell(session):
    pages = session[2]
    output = step(session, "ubchain datasheet build/")
    written = re.findall(r"^datasheet: (\S+)/(\w+)\.rst", output, re.MULTILINE)
    assert [name for _, name in written] == CELLS
    folders = {folder for folder, _ in written}
    assert len(folders) == 1, folders
    folder = session[0] / folders.pop()
    assert folder == session[0] / "build" / "datasheets"
    for name in CELLS:
        assert (folder / f"{name}.rst").read_text() == pages[f"{name}.rst"], f"{name}.rst differs from doc/datasheets"


def test_pins_judges_every_signal_pin(session):
    output = step(session, "python3 -m ubchain pins")
    judged = {line.split()[1] for line in output.splitlines() if re.match(r"pins: \S+ +\S+ +(pass|FAIL) ", line)}
    assert judged == set(CELLS) - {"TAP", "FILL_1"}
