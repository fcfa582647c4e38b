import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(folder):
    """The checkout's tracked and untracked files, as a fresh clone with the working tree's changes would hold."""
    listing = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                             capture_output=True, check=True).stdout.decode()
    for name in filter(None, listing.split("\0")):
        source = ROOT / name
        if source.is_file() or source.is_symlink():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name, follow_symlinks=False)
    return folder


def ubchain(project, *arguments, minutes=10):
    """(status, stdout, stderr) of python3 -m ubchain run in the copy, so that the copy's own package answers."""
    result = subprocess.run([sys.executable, "-m", "ubchain", *map(str, arguments)], cwd=project,
                            capture_output=True, text=True, timeout=minutes * 60)
    return result.returncode, result.stdout, result.stderr


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def make_environment(**changes):
    """The environment for make, without what a make that runs pytest passes down (its level, flags and OUT)."""
    inherited = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
    return {name: value for name, value in os.environ.items() if name not in inherited} | changes
