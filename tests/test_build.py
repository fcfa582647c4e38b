from pathlib import Path

import pytest

from ubchain import cli

ROOT = Path(__file__).resolve().parent.parent
KIT_RULES = ROOT / "rules" / "sky130_cells.csv"
TEMPLATE_RULES = ROOT / "rules" / "ubchain_template.csv"
CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/*.py")
               if path.stem == path.parent.name)


def build(capsys, *arguments):
    status = cli.main(["build", *map(str, arguments)])
    return status, capsys.readouterr().err


def files(folder):
    return sorted(path.relative_to(folder).as_posix()
                  for path in Path(folder).rglob("*") if path.is_file())


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folders = [tmp_path_factory.mktemp("build"), tmp_path_factory.mktemp("build")]
    for folder in folders:
        assert cli.main(["build", "--all", "--out", str(folder)]) == 0
    return folders


# errors

def test_unknown_cell(tmp_path, capsys):
    status, error = build(capsys, "NOCELL_7", "--out", tmp_path)
    assert status == 1
    assert error.startswith("ubchain: ")
    assert "NOCELL_7" in error


def test_missing_rule(tmp_path, capsys):
    lines = KIT_RULES.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("licon.11a,")]
    assert len(kept) == len(lines) - 1, "licon.11a is not a single row of the kit table"
    copy = tmp_path / "sky130_cells.csv"
    copy.write_text("".join(kept))

    status, error = build(capsys, "INV_1", "--out", tmp_path / "out", "--rules", copy)
    assert status == 1
    assert "licon.11a" in error


def test_kit_rules_alone_keep_the_template(tmp_path, capsys):
    status, error = build(capsys, "INV_1", "--out", tmp_path, "--rules", KIT_RULES)
    assert status == 0, error
    assert (tmp_path / "gds" / "INV_1.gds").is_file()


def test_missing_template_rule(tmp_path, capsys):
    lines = TEMPLATE_RULES.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("row.height,")]
    assert len(kept) == len(lines) - 1, "row.height is not a single row of the template table"
    copy = tmp_path / "template.csv"
    copy.write_text("".join(kept))

    status, error = build(capsys, "INV_1", "--out", tmp_path / "out", "--template", copy)
    assert status == 1
    assert error.startswith("ubchain: rule row.height is not in ")
    assert str(copy) in error


# outputs

def test_one_cell_brings_tap_and_fill(tmp_path, capsys):
    status, error = build(capsys, "CARRYN_1", "--out", tmp_path)
    assert status == 0, error
    assert files(tmp_path) == sorted([
        "gds/CARRYN_1.gds", "gds/TAP.gds", "gds/FILL_1.gds",
        "lef/CARRYN_1.lef", "lef/TAP.lef", "lef/FILL_1.lef",
        "site/ubchain_site.lef",
    ])


def test_builds_are_reproducible(builds):
    first, second = builds
    assert files(first) == files(second)
    assert f"gds/{CELLS[0]}.gds" in files(first)
    differ = [name for name in files(first)
              if (first / name).read_bytes() != (second / name).read_bytes()]
    assert not differ, f"two builds differ in {', '.join(differ)}"


def test_committed_views_are_current(builds):
    fresh = builds[0]
    pairs = [(ROOT / "cells" / cell / f"{cell}.lef", fresh / "lef" / f"{cell}.lef")
             for cell in CELLS]
    pairs.append((ROOT / "lef" / "ubchain_site.lef", fresh / "site" / "ubchain_site.lef"))
    assert sorted(path.name for path in (fresh / "lef").iterdir()) == \
        sorted(f"{cell}.lef" for cell in CELLS)

    stale = [committed.relative_to(ROOT).as_posix() for committed, built in pairs
             if not committed.is_file() or committed.read_bytes() != built.read_bytes()]
    assert not stale, f"{', '.join(stale)} differ from a fresh build (make views copies them)"
