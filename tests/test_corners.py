import hashlib
import re
import shutil
import subprocess
import sys

import pytest
from spice import extracted

from ubchain import ROOT

OTHERS = ["ss_n40C", "ff_n40C", "ff_125C"]


def recipe(target):
    # every target taken as stale, since a built folder leaves make nothing to print
    done = subprocess.run(["make", "-n", "-B", "--no-print-directory", target], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if "ubchain.cli char" in line]
    assert len(lines) == 1, done.stdout
    return lines[0]


def test_make_corners_characterises_the_other_three_without_verilog():
    line = recipe("corners")
    assert re.findall(r"--corner (\S+)", line) == OTHERS
    assert "--no-verilog" in line


def test_make_char_writes_the_verilog_from_the_typical_corner():
    line = recipe("char")
    assert re.findall(r"--corner (\S+)", line) == ["tt_025C", "ss_125C"]
    assert "--no-verilog" not in line


def test_a_corners_run_leaves_the_verilog_alone(tmp_path):
    # INV_1 alone at the fastest corner, with the recipe's flags
    for folder in ("gds", "extracted", "verilog"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "build" / "gds" / "INV_1.gds", tmp_path / "gds")
    shutil.copy(extracted("INV_1"), tmp_path / "extracted")
    model = tmp_path / "verilog" / "INV_1.v"
    shutil.copy(ROOT / "cells" / "INV_1" / "INV_1.v", model)
    before = hashlib.sha256(model.read_bytes()).hexdigest()
    done = subprocess.run([sys.executable, "-m", "ubchain", "char", str(tmp_path), "--corner", "ff_125C",
                           "--no-verilog", "--jobs", "1"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "lib" / "ubchain__ff_125C_1v95.lib").is_file()
    assert hashlib.sha256(model.read_bytes()).hexdigest() == before
    assert sorted(path.name for path in (tmp_path / "verilog").iterdir()) == ["INV_1.v"]
