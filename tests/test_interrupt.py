import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ubchain import cli
from ubchain.build import build

ROOT = Path(__file__).resolve().parent.parent


def session_left(session):
    """The processes still in a session, as ps lists them."""
    listing = subprocess.run(["ps", "-o", "pid=,comm=", "-s", str(session)], capture_output=True, text=True).stdout
    return [line.strip() for line in listing.splitlines() if line.strip()]


def test_ctrl_c_during_char_gives_one_line(tmp_path):
    for tool in ("ngspice", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    build(["INV_1"], tmp_path)
    command = [sys.executable, "-m", "ubchain", "char", str(tmp_path), "--corner", "tt_025C", "--corner", "ss_125C"]
    # a session of its own stands in for the terminal, whose Ctrl-C reaches every process of the group
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    printed = []
    for line in process.stdout:
        printed.append(line)
        if " sessions on " in line:
            break
    else:
        process.wait()
        pytest.fail(f"char ended before its sessions started:\n{''.join(printed)}{process.stderr.read()}")

    os.killpg(process.pid, signal.SIGINT)
    _, error = process.communicate(timeout=120)
    assert process.returncode == 130
    assert error == "ubchain: interrupted\n"
    # the workers and their ngspice runs end with the command, within a hundred looks
    for _ in range(100):
        if not session_left(process.pid):
            break
        time.sleep(0.1)
    assert not session_left(process.pid)


def test_a_forked_worker_ignores_ctrl_c():
    handler = cli.interrupt_handler(os.getpid() + 1)
    assert handler(signal.SIGINT, None) is None
    with pytest.raises(KeyboardInterrupt):
        cli.interrupt_handler(os.getpid())(signal.SIGINT, None)
