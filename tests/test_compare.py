from pathlib import Path

import pytest

from ubchain import UbchainError, compare

CASES = Path(__file__).resolve().parent / "cases" / "compare"


def parsed(name, edit=None):
    text = (CASES / name).read_text()
    if edit:
        text = edit(text)
    return compare.parse_report(text, "compare: case")


# the report

def test_report_of_ubchain_cells():
    figures = parsed("ubchain.txt")
    assert (figures["cells"], figures["start"], figures["end"]) == (42, "A[2]", "S[12]")
    assert figures["area"] == pytest.approx(642.5568, abs=1e-3)
    # arrival 1.3677 ns less the 0.3 ns input delay
    assert figures["delay"] == pytest.approx(1.0677, abs=1e-9)
    assert figures["power"] == pytest.approx(56.77241, rel=1e-6)
    assert figures["counts"]["INCB_1"] == 17 and figures["counts"]["CARRYN_2"] == 1


def test_report_of_the_kit():
    figures = parsed("sky130hs_abc.txt")
    assert (figures["cells"], figures["start"], figures["end"]) == (50, "CI", "S[12]")
    assert figures["delay"] == pytest.approx(0.7438, abs=1e-9)
    assert figures["area"] == pytest.approx(521.0784, abs=1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("LOGIC_AREA", "AREA"), "0 lines of logic area"),
    (lambda text: text.replace("LOGIC_AREA 642.5567880000001", "LOGIC_AREA 642,55"), "not a number"),
    (lambda text: text.replace("LOGIC_CELL TIEHL\n", ""), "lists 41 logic cells but counts 42"),
    (lambda text: text + "Startpoint: EN (input port clocked by virtual_clock)\n", "2 lines of startpoint"),
    (lambda text: text.replace("input external delay", "external delay"), "0 lines of input external delay"),
    (lambda text: text.replace("Total   ", "Sum     "), "0 lines of total power"),
    (lambda text: "", "0 lines of logic cells"),
])
def test_garbled_report_fails(edit, message):
    with pytest.raises(UbchainError, match=message):
        parsed("ubchain.txt", edit)


# the targets

def row(run, delay, area):
    return compare.Figures(run, 10, area, delay, "A[1]", "S[1]", 50.0, {"INCB_1": 10})


@pytest.mark.parametrize("delay, met", [(0.7438 * 1.0001, False), (0.7438 * 0.9999, True), (0.7438, True)])
def test_delay_target_just_past_and_just_inside(delay, met):
    rows = [row("ubchain", delay, 500.0), row("sky130hs-abc", 0.7438, 521.1)]
    lines, errors = compare.judge(rows, set())
    assert ("delay" in " ".join(errors)) == (not met)
    lines, errors = compare.judge(rows, {"brief:block:delay_ratio"})
    assert ("delay" in " ".join(errors)) == met


@pytest.mark.parametrize("area, met", [(521.1 * 1.1501, False), (521.1 * 1.1499, True)])
def test_area_target_just_past_and_just_inside(area, met):
    rows = [row("sky130hs-abc", 0.7438, 521.1), row("ubchain", 0.5, area)]
    lines, errors = compare.judge(rows, set())
    assert ("area" in " ".join(errors)) == (not met)
    assert any(line.startswith("area ratio") and ("missed" in line) == (not met) for line in lines)


def test_targets_need_both_runs():
    with pytest.raises(UbchainError, match="need the runs"):
        compare.judge([row("ubchain", 1.0, 600.0), row("sky130hd-abc", 0.9, 390.0)], set())


# the kit runs' inputs

def test_kit_sdc_takes_the_platform_buffer():
    text = compare.kit_sdc("sky130hd")
    assert "-lib_cell sky130_fd_sc_hd__buf_2 -pin X" in text and "BUF_2" not in text


def test_sdc_without_its_driver_fails(tmp_path, monkeypatch):
    sdc = tmp_path / "inc16_arb8.sdc"
    sdc.write_text("create_clock -name virtual_clock -period 3.0\n")
    monkeypatch.setattr(compare, "SDC", sdc)
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    with pytest.raises(UbchainError, match="no single driving cell"):
        compare.kit_sdc("sky130hs")


def test_adder_mapping_of_each_run(tmp_path):
    assert "export ADDER_MAP_FILE :=" in compare.kit_config("sky130hs-abc", tmp_path)
    assert "ADDER_MAP_FILE" not in compare.kit_config("sky130hs-adders", tmp_path)
    for run in compare.RUNS:
        text = compare.kit_config(run, tmp_path)
        assert "export DONT_BUFFER_PORTS = 1" in text and f"export DIE_AREA = {compare.DIE_AREA}" in text


def test_unknown_run():
    with pytest.raises(UbchainError, match="nokit-abc is not a run"):
        compare.compare(["nokit-abc"], "build")


@pytest.mark.parametrize("runs", [["sky130hd-abc"], ["sky130hs-adders", "sky130hd-adders"]])
def test_runs_without_the_reference_fail_before_any_flow(tmp_path, monkeypatch, runs):
    def refused(*arguments, **options):
        raise AssertionError("a flow or report ran before the run list was judged")
    for step in ("check_tools", "ours", "run_kit", "report"):
        monkeypatch.setattr(compare, step, refused)
    with pytest.raises(UbchainError, match="ratios to the run sky130hs-abc, so --runs must include it"):
        compare.compare(runs, tmp_path)
    assert not (tmp_path / "compare").exists()


# the kit energy study's figures

def test_kit_energy_ratios_of_the_study():
    ratios = compare.kit_energy_ratios()
    assert ratios["sky130_fd_sc_hs__inv_1"] > 1.5 > ratios["sky130_fd_sc_hd__inv_1"]
    for library in ("sky130_fd_sc_hd", "sky130_fd_sc_hs"):
        for cell in ("inv_1", "inv_4", "maj3_1", "maj3_2", "ha_1", "and2_1", "and2b_1", "a21o_1", "buf_2"):
            assert ratios[f"{library}__{cell}"] > 0


def test_kit_energy_ratios_of_a_case():
    ratios = compare.kit_energy_ratios(CASES / "kit_energy.txt")
    assert ratios == {"sky130_fd_sc_hd__inv_1": 0.91, "sky130_fd_sc_hs__inv_1": 2.05}
    note = compare.hs_power_note(ratios)
    assert "2.05 to 2.05 times" in note and "0.91 to 0.91 for sky130_fd_sc_hd" in note


def study_case(tmp_path, edit):
    path = tmp_path / "figures.txt"
    path.write_text(edit((CASES / "kit_energy.txt").read_text()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("energy of a cycle (fJ)", "energy of an edge"), "has no section"),
    (lambda text: text.replace("liberty/sim (supply)", "ratio"), "lacks its header line"),
    (lambda text: text.replace(" 2.05 ", " 2,05 "), "is not a positive number"),
    (lambda text: text.replace(" 0.91 ", " -0.91 "), "is not a positive number"),
    (lambda text: text.replace(" 0.91 ", " nan "), "is not a positive number"),
    (lambda text: text.replace(" 0.98\n", " 0.98 more\n"), "cannot read"),
    (lambda text: text.replace("sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hd__inv_1"), "is given twice"),
    (lambda text: text.split("energy of a cycle")[0] + "energy of a cycle (fJ)\n" + text.splitlines()[3] + "\n",
     "holds no cell"),
])
def test_garbled_kit_energy_figures_fail(tmp_path, edit, message):
    with pytest.raises(UbchainError, match=message):
        compare.kit_energy_ratios(study_case(tmp_path, edit))


def test_missing_kit_energy_figures_fail(tmp_path):
    with pytest.raises(UbchainError, match="cannot read .*study/kit_energy/run.sh writes it"):
        compare.kit_energy_ratios(tmp_path / "figures.txt")


def test_kit_cell_missing_from_the_study_fails():
    ratios = compare.kit_energy_ratios(CASES / "kit_energy.txt")
    with pytest.raises(UbchainError, match="gives no figure of sky130_fd_sc_hs__ha_1"):
        compare.kit_energy_ratio(ratios, "sky130_fd_sc_hs__ha_1")
    with pytest.raises(UbchainError, match="no figure of an hs or hd cell"):
        compare.hs_power_note({"sky130_fd_sc_hd__inv_1": 0.91})


# corners the block is timed at

def test_every_corner_of_the_specification_typical_first(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_125C_1v60"\n\n[[corner]]\nname = "tt_025C_1v80"\n\n'
                      '[[corner]]\nname = "ff_n40C_1v95"\n')
    assert compare.corners(limits) == ["tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"]


def test_a_specification_without_the_typical_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_125C_1v60"\n')
    with pytest.raises(UbchainError, match="no corner tt_025C_1v80"):
        compare.corners(limits)


def test_the_committed_specification_times_five_corners():
    assert len(compare.corners()) == 5


# the block is timed on its own folder's Liberty

def test_block_is_timed_on_the_folder_liberty(tmp_path, monkeypatch):
    out = Path("folder")
    monkeypatch.chdir(tmp_path)
    work = out / "block" / "inc16_arb8"
    work.mkdir(parents=True)
    (work / "6_final.v").write_text("module inc16_arb8; endmodule\n")
    seen = {}
    monkeypatch.setattr(compare, "report", lambda run, netlist, sdc, spef, libraries, folder, name: seen.update(
        libraries=libraries, folder=folder))
    with pytest.raises(UbchainError, match="folder/lib/ubchain__ss_n40C_1v60.lib is missing, so the block cannot be "
                                           "timed at ss_n40C_1v60; ubchain char folder --corner ss_n40C_1v60 writes it"):
        compare.ours(out, "ss_n40C_1v60")

    (out / "lib").mkdir()
    (out / "lib" / "ubchain__ss_n40C_1v60.lib").write_text("library (ubchain__ss_n40C_1v60) {}\n")
    compare.ours(out, "ss_n40C_1v60")
    # OpenSTA runs in the block's folder, so the Liberty goes to it by its whole path
    assert seen["libraries"] == [tmp_path / "folder" / "lib" / "ubchain__ss_n40C_1v60.lib"]
    assert seen["folder"] == tmp_path / "folder" / "block" / "inc16_arb8"
