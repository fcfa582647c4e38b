import re
import tomllib
from pathlib import Path

import pytest
from project import copy_project, last_line, ubchain

from ubchain import build, check, cli

BUILT = ("CARRYN_1", "PRIOB_1")


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("check") / "project")


# errors

def test_unknown_folder(tmp_path, capsys):
    folder = tmp_path / "nowhere"
    assert cli.main(["check", str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ubchain: ")
    assert str(folder) in error


def test_empty_folder(tmp_path, capsys):
    assert cli.main(["check", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ubchain: ")
    assert "no library cell" in error


@pytest.mark.parametrize("flags, checks", [
    ([], ["drc", "abutment", "lvs"]),
    (["--own"], []),
    (["--magic"], ["drc", "abutment"]),
    (["--klayout"], ["drc", "abutment"]),
    (["--netgen"], ["lvs"]),
    (["--magic", "--klayout", "--netgen"], ["drc", "abutment", "lvs"]),
])
def test_flags_select_checks(flags, checks):
    args = cli.parser().parse_args(["check", "other", *flags])
    chosen = check.selected(own=args.own, magic=args.magic, klayout=args.klayout, netgen=args.netgen)
    assert chosen == checks
    if not chosen:
        return
    arguments = check.command("other/check.toml", chosen)
    assert arguments[:3] == ["signoff", "run", "other/check.toml"]
    assert arguments[3:] == ["--only", ",".join(checks), "--out", "other/signoff/ubchain-check"]


def test_own_takes_no_tool_flag(tmp_path, capsys):
    assert cli.main(["check", str(tmp_path), "--own", "--netgen"]) == 1
    assert "--own" in capsys.readouterr().err


# sign-off runs

def test_build_then_check(project):
    status, output, error = ubchain(project, "build", *BUILT, "--out", "other")
    assert status == 0, error

    # the logs of another signoff run in the same folder, as make leaves them in build/
    stray = project / "other" / "signoff" / "ubchain" / "report.json"
    stray.parent.mkdir(parents=True)
    stray.write_text("{}\n")

    status, output, error = ubchain(project, "check", "other", "--magic", "--klayout", "--netgen")
    assert status == 0, output + error
    assert stray.read_text() == "{}\n"

    present = [*BUILT, *build.ALWAYS]
    lacking = [name for name in build.CELLS if name not in present]
    assert f"check: other lacks {', '.join(lacking)}" in output.splitlines()
    assert "check: own rules: no violation" in output.splitlines()
    assert (project / "other" / "own_rules" / "report.txt").is_file()

    config = (project / "other" / "check.toml").read_text()
    assert "ubchain check" in config.splitlines()[0]
    values = tomllib.loads(config)
    assert values["name"] == "ubchain-check"
    assert values["include"] == "signoff/ubchain.limits.toml"
    library = values["library"]
    assert sorted(library["cells"]) == sorted(present)
    folder = project / values["vars"]["dir"]
    assert folder.resolve() == (project / "other").resolve()
    for name in present:
        layout = library["layout"].replace("$dir", str(folder)).format(cell=name)
        assert Path(layout) == folder / "gds" / f"{name}.gds"
        lefs = [Path(path.replace("$dir", str(folder)).format(cell=name)) for path in library["lef"]]
        assert lefs == [folder / "lef" / f"{name}.lef", folder / "site" / "ubchain_site.lef"]

    for name in ("drc", "abutment", "lvs"):
        assert re.search(rf"^PASS\s+{name}\b", output, re.MULTILINE), output
    assert last_line(output).startswith("SIGNOFF PARTIAL"), output


def test_damaged_layout_fails(project, tmp_path):
    folder = tmp_path / "damaged"
    status, output, error = ubchain(project, "build", BUILT[0], "--out", folder)
    assert status == 0, error
    layout = folder / "gds" / f"{BUILT[0]}.gds"
    layout.write_bytes(b"")

    # the own rule deck reads it first
    status, output, error = ubchain(project, "check", folder, "--netgen")
    assert status != 0
    assert error.startswith("ubchain: own rules: cannot read") and layout.name in error, output + error

    # a readable layout of another cell passes the deck and fails lvs
    status, output, error = ubchain(project, "build", "INV_1", "--out", tmp_path / "other")
    assert status == 0, error
    layout.write_bytes((tmp_path / "other" / "gds" / "INV_1.gds").read_bytes())
    status, output, error = ubchain(project, "check", folder, "--netgen")
    assert status != 0
    assert "check: own rules: no violation" in output.splitlines()
    assert last_line(output).startswith(("SIGNOFF FAIL", "SIGNOFF ERROR")), output + error
