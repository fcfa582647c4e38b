import io
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ubchain import ROOT
from ubchain.build import build
from ubchain.char import liberty, run

NETLIST = ROOT / "build" / "extracted" / "INV_1.spice"
VDD = 1.8
SLEWS = [0.05e-9, 0.2e-9]
LOADS = [0.002e-12, 0.01e-12]
# the grid point that the second simulation repeats
SLEW, LOAD = SLEWS[0], LOADS[1]


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be found")
    return Path(pdk) / "sky130A" / "libs.tech" / "combined"


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """INV_1 at tt_025C_1v80 on a two by two grid, read back from the Liberty written."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail("build/extracted/INV_1.spice is missing; make extract writes it")
    kit_models()
    folder = tmp_path_factory.mktemp("char")
    build(["INV_1"], folder)
    run.characterise(folder, ["tt_025C"], ["INV_1"], jobs=1, verilog_mode="never", netlists=NETLIST.parent,
                     slews=SLEWS, loads=LOADS, stream=io.StringIO())
    library = liberty.read(folder / "lib" / "ubchain__tt_025C_1v80.lib")
    cell = next(group for group in library.all("cell") if group.name == "INV_1")
    return folder, cell


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """A plain transient of INV_1 at the grid point SLEW, LOAD: A rises, then falls."""
    folder = tmp_path_factory.mktemp("reference")
    ramp = SLEW / 0.6
    rise_at, fall_at, end = 0.1e-9, 2.1e-9, 4.1e-9
    deck = folder / "reference.sp"
    deck.write_text("\n".join([
        "* reference transient of INV_1 for test_char",
        f'.lib "{kit_models() / "sky130.lib.spice"}" tt',
        ".temp 25",
        f'.include "{NETLIST}"',
        f"vvpwr vpwr 0 {VDD}",
        f"vvpb vpb 0 {VDD}",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"va a 0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {VDD} {fall_at} {VDD} {fall_at + ramp} 0)",
        "xdut a y vpwr vgnd vpb vnb INV_1",
        f"cload y 0 {LOAD}",
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09",
        f".meas tran fall_delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f".meas tran rise_delay trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        f".meas tran fall_slew trig v(y) val={0.8 * VDD} fall=1 targ v(y) val={0.2 * VDD} fall=1",
        f".meas tran rise_slew trig v(y) val={0.2 * VDD} rise=1 targ v(y) val={0.8 * VDD} rise=1",
        f".meas tran rise_charge_vpwr integ i(vvpwr) from={fall_at} to={end}",
        f".meas tran rise_charge_vpb integ i(vvpb) from={fall_at} to={end}",
        f".meas tran standing_vpwr find i(vvpwr) at={end - 1e-12}",
        f".meas tran standing_vpb find i(vvpb) at={end - 1e-12}",
        ".control",
        "op",
        "let leakage = -(i(vvpwr) + i(vvpb)) * " + str(VDD),
        "print leakage",
        f"tran 0.1p {end} 0 1p",
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^\s*Error|failed", output):
        pytest.fail(f"the reference deck failed with status {done.returncode}\n{output[-3000:]}")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output)
              if re.fullmatch(r"[-+.\deE]+", value)}
    wanted = ["fall_delay", "rise_delay", "fall_slew", "rise_slew", "rise_charge_vpwr", "rise_charge_vpb",
              "standing_vpwr", "standing_vpb", "leakage"]
    if missing := [name for name in wanted if name not in values]:
        pytest.fail(f"the reference deck printed no {', '.join(missing)}")
    return values | {"window": end - fall_at}


def pin(cell, name):
    return next(group for group in cell.all("pin") if group.name == name)


def entry(cell, kind, slew=SLEW, load=LOAD):
    """One entry of the when-less table of Y, in SI units."""
    timing = pin(cell, "Y").all("internal_power" if kind.endswith("power") else "timing")[0]
    table = timing.all(kind)[0]
    slews, loads, values = (table.numbers(key) for key in ("index_1", "index_2", "values"))
    row = min(range(len(slews)), key=lambda at: abs(slews[at] - slew * 1e9))
    column = min(range(len(loads)), key=lambda at: abs(loads[at] - load * 1e12))
    scale = 1e-12 if kind.endswith("power") else 1e-9
    return values[row * len(loads) + column] * scale


def test_input_capacitance_against_gate_oxide(characterised):
    _, cell = characterised
    # toxe of sky130_fd_pr__nfet_01v8 from the kit's model cards, and its epsrox of 3.9
    cards = (kit_models() / "continuous" / "models_fet.spice").read_text()
    section = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", cards)
    if not section:
        pytest.fail("the kit's models_fet.spice has no .subckt sky130_fd_pr__nfet_01v8")
    thicknesses = set(re.findall(r"toxe\s*=\s*([\d.eE+-]+)", section[0]))
    assert len(thicknesses) == 1, f"the bins of nfet_01v8 give several toxe: {thicknesses}"
    oxide = 3.9 * 8.854e-12 / float(thicknesses.pop())

    # W x L of MN1 and MP1 in cells/INV_1/INV_1.cdl
    devices = re.findall(r"(?m)^M\S+ .* w=([\d.]+) l=([\d.]+)", (ROOT / "cells" / "INV_1" / "INV_1.cdl").read_text())
    assert len(devices) == 2
    gate = sum(float(width) * float(length) for width, length in devices) * 1e-12 * oxide

    # over a full swing the channel gives somewhat less than its oxide figure, since none of it forms below
    # threshold, while the overlaps (with the drain side's Miller charge) and the extracted wiring on A add
    # 1 to 1.5 fF, so the pin lies within 0.9 to 1.5 times the oxide figure
    pin_a = pin(cell, "A")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        farads = float(pin_a.attributes[key]) * 1e-12
        assert 0.9 * gate <= farads <= 1.5 * gate, f"{key} is {farads * 1e15:.3f} fF, the oxide {gate * 1e15:.3f} fF"


def test_delay_and_slew_against_a_plain_transient(characterised, reference):
    _, cell = characterised
    for kind, name in (("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
                       ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")):
        assert entry(cell, kind) == pytest.approx(reference[name], rel=0.02), kind

    # the edges differ by more than the tolerance, so a swapped pair would show
    assert abs(reference["rise_delay"] / reference["fall_delay"] - 1) > 0.1
    assert entry(cell, "cell_rise") != pytest.approx(reference["fall_delay"], rel=0.02)


def test_rise_energy_against_supply_charge(characterised, reference):
    _, cell = characterised
    # as A falls, Y rises and the supplies charge the load as well
    drawn = -VDD * (reference["rise_charge_vpwr"] + reference["rise_charge_vpb"])
    standing = -VDD * (reference["standing_vpwr"] + reference["standing_vpb"])
    internal = drawn - standing * reference["window"] - LOAD * VDD ** 2
    assert internal > 0
    assert entry(cell, "rise_power") == pytest.approx(internal, rel=0.05)


def test_leakage_against_operating_point(characterised, reference):
    _, cell = characterised
    states = {group.attributes["when"]: float(group.attributes["value"]) * 1e-9 for group in cell.all("leakage_power")}
    assert set(states) == {"!A", "A"}
    # the operating point of the reference deck has A low
    assert states["!A"] == pytest.approx(reference["leakage"], rel=0.05)
    assert float(cell.attributes["cell_leakage_power"]) * 1e-9 == pytest.approx(sum(states.values()) / 2, rel=1e-3)
