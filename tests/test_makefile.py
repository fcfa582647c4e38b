import os
import shutil
import subprocess
from pathlib import Path

import pytest
from project import make_environment

from ubchain import cli
from ubchain.build import CELLS

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ["sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__maj3_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__ha_1",
             "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__a21o_1"]


def make(*arguments, environment=None):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    done = subprocess.run(["make", "--no-print-directory", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=environment or make_environment())
    assert done.returncode == 0, done.stdout + done.stderr
    return [line for line in done.stdout.splitlines() if line.strip()]


@pytest.fixture
def built(tmp_path):
    """Every cell drawn from copies of the rule tables, as a user's folder built with other tables would be."""
    kit, template = tmp_path / "kit.csv", tmp_path / "template.csv"
    shutil.copy(ROOT / "rules" / "sky130_cells.csv", kit)
    shutil.copy(ROOT / "rules" / "ubchain_template.csv", template)
    folder = tmp_path / "out"
    assert cli.main(["build", "--all", "--out", str(folder), "--rules", str(kit), "--template", str(template)]) == 0
    return folder


def test_corners_of_a_built_folder_only_characterise(built):
    lines = make("-n", "corners", f"OUT={built}")
    assert len(lines) == 1, "\n".join(lines)
    assert f"-m ubchain.cli char {built} --corner ss_n40C --corner ff_n40C --corner ff_125C --no-verilog" in lines[0]


def test_a_built_folder_is_not_drawn_again(built):
    assert make("-n", "layout", f"OUT={built}") == ["make: Nothing to be done for 'layout'."]


def test_only_stale_cells_are_drawn_again(built):
    for path in (built / "gds" / "INV_1.gds", built / "lef" / "GPC_1.lef"):
        os.utime(path, (1000, 1000))
    lines = make("layout", f"OUT={built}")
    assert [line.split()[1] for line in lines if line.startswith("build: ")] == ["INV_1", "GPC_1", "TAP", "FILL_1"]
    assert lines[-1].startswith("stage layout: ")


def test_only_stale_netlists_are_extracted_again(built, tmp_path):
    # a stand-in for signoff that logs the cells it is asked to extract
    tools = tmp_path / "tools"
    tools.mkdir()
    log = tmp_path / "signoff.log"
    stand_in = tools / "signoff"
    stand_in.write_text(f'#!/bin/sh\necho "$@" >> {log}\n')
    stand_in.chmod(0o755)
    netlists = built / "extracted"
    netlists.mkdir()
    for name in CELLS + KIT_CELLS:
        (netlists / f"{name}.spice").write_text(f"* {name}\n")
    os.utime(netlists / "CARRYN_1.spice", (1000, 1000))
    (netlists / "sky130_fd_sc_hd__ha_1.spice").unlink()

    environment = make_environment(PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    lines = make("extract", f"OUT={built}", environment=environment)
    assert lines[-1].startswith("stage extract: ")
    words = log.read_text().split()
    assert words[:2] == ["extract", "signoff/ubchain.toml"]
    assert words[-2:] == ["CARRYN_1", "sky130_fd_sc_hd__ha_1"]


def test_signoff_brings_what_its_faults_run():
    lines = make("-n", "signoff")
    assert any("import liberty.parser, pytest" in line and 'pip install' in line and '".[test]"' in line
               for line in lines), "\n".join(lines)
    assert "signoff run signoff/ubchain.toml" in lines[-1]
