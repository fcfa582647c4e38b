import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from ubchain import ROOT, UbchainError, own_rules
from ubchain.build import CELLS

PROJECT_CONFIG = ROOT / "signoff" / "ubchain.toml"
LIMITS = "signoff/ubchain.limits.toml"
NAME = "ubchain-check"
SITE_LEF = "ubchain_site.lef"
VERDICTS = ("SIGNOFF PASS", "SIGNOFF OPEN", "SIGNOFF PARTIAL")

# signoff runs both the KLayout and the Magic deck in drc and abutment
TOOL_CHECKS = {"magic": ["drc", "abutment"], "klayout": ["drc", "abutment"], "netgen": ["lvs"]}


def selected(own=False, magic=False, klayout=False, netgen=False):
    """signoff's checks to run after the own rule deck: none with --own, all with no flag."""
    chosen = {"magic": magic, "klayout": klayout, "netgen": netgen}
    if own:
        if any(chosen.values()):
            raise UbchainError("check: --own runs the own rule deck alone, so it takes no tool flag")
        return []
    if not any(chosen.values()):
        chosen = dict.fromkeys(chosen, True)
    checks = []
    for tool, wanted in chosen.items():
        if wanted:
            checks += [check for check in TOOL_CHECKS[tool] if check not in checks]
    return checks


def command(config, checks):
    # logs beside the configuration, so that two folders can be checked at once; a folder of its own,
    # since signoff refuses to empty one that holds another run's files
    logs = Path(config).parent / "signoff" / "ubchain-check"
    return ["signoff", "run", str(config), "--only", ",".join(checks), "--out", str(logs)]


def survey(folder):
    gds = folder / "gds"
    found = [name for name in CELLS if (gds / f"{name}.gds").is_file()]
    if not gds.is_dir():
        return found, []
    library = {f"{name}.gds" for name in found}
    others = sorted(path.name for path in gds.iterdir() if path.name not in library)
    return found, others


def from_root(path):
    """A path as signoff reads it, relative to the root where it lies inside."""
    path = path.resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise UbchainError(f"check: cannot write {value!r} to a configuration")


def project_config():
    """The project's configuration, whose schematics, tap and [[cell]] entries the check reuses."""
    try:
        return tomllib.loads(PROJECT_CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UbchainError(f"check: cannot read {PROJECT_CONFIG.relative_to(ROOT)}: {error}")


def write_config(folder, cells, writer="ubchain check"):
    config = project_config()
    library = config.get("library", {})
    if "schematic" not in library or "tap" not in library:
        raise UbchainError(f"check: {PROJECT_CONFIG.relative_to(ROOT)} gives no schematic or tap")
    lines = [
        f"# {writer} wrote this file, and writes it again on every run",
        f"include = {toml_value(LIMITS)}",
        f"name = {toml_value(NAME)}",
        "",
        "[vars]",
        f"dir = {toml_value(from_root(folder))}",
        "",
        "[library]",
        f"cells = {toml_value(cells)}",
        'layout = "$dir/gds/{cell}.gds"',
        f"schematic = {toml_value(library['schematic'])}",
        f'lef = ["$dir/lef/{{cell}}.lef", "$dir/site/{SITE_LEF}"]',
        f"tap = {toml_value(library['tap'])}",
    ]
    for entry in [entry for entry in config.get("cell", []) if entry.get("name") in cells]:
        lines += ["", "[[cell]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    path = folder / "check.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_signoff(arguments):
    """Streams signoff's output, and returns its exit status and last line."""
    last = ""
    with subprocess.Popen(arguments, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, bufsize=1) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            if line.strip():
                last = line.strip()
    return process.returncode, last


def own_deck(folder, given, block):
    results, summary, report = own_rules.deck(folder, block=block)
    for result in results:
        if result.status == "FAIL":
            print(f"check: {result.line()}")
    for line in summary:
        print(f"check: {line}")
    print(f"check: own rule deck report in {given}/{report.relative_to(folder).as_posix()}", flush=True)
    return 1 if any(result.status == "FAIL" for result in results) else 0


def check(folder, own=False, magic=False, klayout=False, netgen=False, block=None):
    checks = selected(own, magic, klayout, netgen)
    given = Path(folder)
    folder = given.resolve()
    if not folder.is_dir():
        raise UbchainError(f"check: {given} is not a folder")

    found, others = survey(folder)
    for name in others:
        print(f"check: {given}/gds/{name} is not a library cell, so it is not judged")
    if not found:
        raise UbchainError(f"check: {given} holds no library cell (no gds/NAME.gds for "
                           f"NAME in {' '.join(CELLS)})")
    missing = [name for name in CELLS if name not in found]
    print(f"check: {given} lacks {', '.join(missing) if missing else 'no library cell'}")
    if block is None:
        print("check: own rule deck: no --block given, so no routed block is judged")
    own_status = own_deck(folder, given, block)
    if not checks:
        return own_status

    if shutil.which("signoff") is None:
        raise UbchainError("check: the signoff command is not on PATH")
    config = write_config(folder, found)
    arguments = command(from_root(config), checks)
    print(f"check: {' '.join(arguments)}", flush=True)

    status, last = run_signoff(arguments)
    if status < 0:
        return 1
    if status == 0 and not last.startswith(VERDICTS):
        # a clean exit with no verdict is still no pass
        print("check: signoff ended without a verdict")
        return 1
    return status or own_status
