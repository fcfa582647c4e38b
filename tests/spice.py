import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be found")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"kit models {path} are missing")
    return path


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"build/extracted/{cell}.spice is missing; make extract writes it")
    return path


def one_thread(folder):
    """The environment of an ngspice run on one thread. ngspice starts two OpenMP threads unless its init file
    says otherwise, and their busy waiting stalls every run once there are more runs than cores."""
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    return {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}


def run_deck(path, label=None):
    label = label or path.name
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True,
                            text=True, env=one_thread(path.parent))
    output = result.stdout + result.stderr
    if result.returncode or "Error" in output or "failed" in output:
        pytest.fail(f"{label}: ngspice failed with exit status {result.returncode}\n"
                    f"{output[-3000:]}")

    # print gives "name = value", meas pads the name and adds targ= and trig=
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def measured(values, name, deck):
    if name not in values:
        pytest.fail(f"{deck}: ngspice printed no {name}")
    return values[name]
