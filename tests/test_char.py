import io
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from spice import one_thread

from ubchain import ROOT, pending
from ubchain.build import build
from ubchain.char import liberty, run

NETLIST = ROOT / "build" / "extracted" / "INV_1.spice"
VDD = 1.8
SLEWS = [0.05e-9, 0.2e-9]
LOADS = [0.002e-12, 0.01e-12]
# the grid point that the second simulation repeats
SLEW, LOAD = SLEWS[0], LOADS[1]

LISTED = pending.keys()


def listed_miss(key):
    """A case that fails today stays in and is expected to fail while signoff/pending lists it."""
    return pytest.mark.xfail(key in LISTED, strict=True, reason=f"a listed miss: {key} in signoff/pending")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be found")
    return Path(pdk) / "sky130A" / "libs.tech" / "combined"


def simulate(deck, label):
    """{name: value} of every 'name = value' line that ngspice prints for the deck."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=one_thread(deck.parent))
    output = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^\s*Error|failed", output):
        pytest.fail(f"{label} failed with status {done.returncode}\n{output[-3000:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output)
            if re.fullmatch(r"[-+.\deE]+", value)}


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
    cell = next(group for group in library.get_groups("cell") if liberty.name(group) == "INV_1")
    return folder, cell


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """A plain transient of INV_1 at the grid point SLEW, LOAD: A rises, then falls. A second copy, on its own
    supplies, is held with A high for the static power of that state."""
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
        f"vhigh_pwr high_pwr 0 {VDD}",
        f"vhigh_pb high_pb 0 {VDD}",
        f"vhigh_a high_a 0 {VDD}",
        "xhigh high_a high_y high_pwr vgnd high_pb vnb INV_1",
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09",
        f".meas tran fall_delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f".meas tran rise_delay trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        f".meas tran fall_slew trig v(y) val={0.8 * VDD} fall=1 targ v(y) val={0.2 * VDD} fall=1",
        f".meas tran rise_slew trig v(y) val={0.2 * VDD} rise=1 targ v(y) val={0.8 * VDD} rise=1",
        f".meas tran fall_charge_vpwr integ i(vvpwr) from={rise_at} to={fall_at}",
        f".meas tran fall_charge_vpb integ i(vvpb) from={rise_at} to={fall_at}",
        f".meas tran rise_charge_vpwr integ i(vvpwr) from={fall_at} to={end}",
        f".meas tran rise_charge_vpb integ i(vvpb) from={fall_at} to={end}",
        ".control",
        "op",
        "let leakage = -(i(vvpwr) + i(vvpb)) * " + str(VDD),
        "print leakage",
        "let high_leakage = -(i(vhigh_pwr) + i(vhigh_pb)) * " + str(VDD),
        "print high_leakage",
        f"tran 0.1p {end} 0 1p",
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    values = simulate(deck, "the reference deck")
    wanted = ["fall_delay", "rise_delay", "fall_slew", "rise_slew", "fall_charge_vpwr", "fall_charge_vpb",
              "rise_charge_vpwr", "rise_charge_vpb", "leakage", "high_leakage"]
    if missing := [name for name in wanted if name not in values]:
        pytest.fail(f"the reference deck printed no {', '.join(missing)}")
    return values | {"rise_window": end - fall_at, "fall_window": fall_at - rise_at}


def pin(cell, name):
    return next(group for group in cell.get_groups("pin") if liberty.name(group) == name)


def entry(cell, kind, slew=SLEW, load=LOAD):
    """One entry of the when-less table of Y, in SI units."""
    timing = pin(cell, "Y").get_groups("internal_power" if kind.endswith("power") else "timing")[0]
    table = timing.get_groups(kind)[0]
    slews, loads, values = (liberty.numbers(table, key) for key in ("index_1", "index_2", "values"))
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
        farads = float(pin_a[key]) * 1e-12
        assert 0.9 * gate <= farads <= 1.5 * gate, f"{key} is {farads * 1e15:.3f} fF, the oxide {gate * 1e15:.3f} fF"


def test_delay_and_slew_against_a_plain_transient(characterised, reference):
    _, cell = characterised
    for kind, name in (("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
                       ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")):
        assert entry(cell, kind) == pytest.approx(reference[name], rel=0.02, abs=0), kind

    # the edges differ by more than the tolerance, so a swapped pair would show
    assert abs(reference["rise_delay"] / reference["fall_delay"] - 1) > 0.1
    assert entry(cell, "cell_rise") != pytest.approx(reference["fall_delay"], rel=0.02, abs=0)


def edge_energy(reference, edge, static):
    """(the entry that the kit's convention gives for one output edge, the energy the cell spends beyond its
    load's charge) from the plain deck's supply charge."""
    drawn = -VDD * (reference[f"{edge}_charge_vpwr"] + reference[f"{edge}_charge_vpb"])
    spent = drawn - reference[static] * reference[f"{edge}_window"]
    # only a rising Y takes its load's CV2 from the supplies
    own = spent - LOAD * VDD ** 2 if edge == "rise" else spent
    return spent - LOAD * VDD ** 2 / 2, own


def test_rise_energy_against_supply_charge(characterised, reference):
    _, cell = characterised
    # as A falls, Y rises and the supplies charge the load as well; A low is the final state
    expected, own = edge_energy(reference, "rise", "leakage")
    assert own > 0
    # 5% of the cell's own energy is far below CV2/2, by which taking the whole CV2 off the rising edge
    # alone would move either entry
    tolerance = 0.05 * own
    assert tolerance < 0.1 * LOAD * VDD ** 2 / 2
    assert entry(cell, "rise_power") == pytest.approx(expected, rel=0, abs=tolerance)


def test_fall_energy_against_supply_charge(characterised, reference):
    _, cell = characterised
    # as A rises, Y falls and its load discharges into VGND, so the supplies give only the cell's own energy;
    # the entry is that less half the load's CV2, and A high is the final state
    expected, own = edge_energy(reference, "fall", "high_leakage")
    # on this edge VPWR takes back about 1.1 fC through the cell's capacitance to it and VPB gives 0.45 fC, so the
    # own energy is below zero and its size sets the tolerance
    assert own != 0
    tolerance = 0.05 * abs(own)
    assert tolerance < 0.1 * LOAD * VDD ** 2 / 2
    assert entry(cell, "fall_power") == pytest.approx(expected, rel=0, abs=tolerance)


def test_leakage_against_operating_point(characterised, reference):
    _, cell = characterised
    states = {liberty.text(group["when"]): float(group["value"]) * 1e-9 for group in cell.get_groups("leakage_power")}
    assert set(states) == {"!A", "A"}
    # the operating point of the reference deck has A low
    assert states["!A"] == pytest.approx(reference["leakage"], rel=0.05, abs=0)
    mean = sum(states.values()) / 2
    assert float(cell["cell_leakage_power"]) * 1e-9 == pytest.approx(mean, rel=1e-3, abs=0)


# PRIOB_1: stack nodes that charge for tens of nanoseconds, and one that never settles

PRIORITY_SLEW, PRIORITY_LOAD = 0.1e-9, 0.005e-12
PRIORITY_NETLIST = ROOT / "build" / "extracted" / "PRIOB_1.spice"


@pytest.fixture(scope="module")
def priority(tmp_path_factory):
    """PRIOB_1 at tt_025C_1v80 on one grid point, with its Liberty cell and the session's energy windows."""
    if not PRIORITY_NETLIST.is_file():
        pytest.fail("build/extracted/PRIOB_1.spice is missing; make extract writes it")
    kit_models()
    folder = tmp_path_factory.mktemp("priority")
    build(["PRIOB_1"], folder)
    results = run.characterise(folder, ["tt_025C"], ["PRIOB_1"], jobs=1, verilog_mode="never",
                               netlists=PRIORITY_NETLIST.parent, slews=[PRIORITY_SLEW], loads=[PRIORITY_LOAD],
                               stream=io.StringIO())
    library = liberty.read(folder / "lib" / "ubchain__tt_025C_1v80.lib")
    cell = next(group for group in library.get_groups("cell") if liberty.name(group) == "PRIOB_1")
    return cell, results["tt_025C_1v80"]["PRIOB_1"]["windows"]["each"]


def plain_deck(folder, name, stimulus, control):
    """A deck of PRIOB_1 with a 5 fF load on each output, and a second copy held with both inputs at stimulus[2]."""
    request, enable, final = stimulus
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}: plain transient of PRIOB_1 for test_char",
        f'.lib "{kit_models() / "sky130.lib.spice"}" tt',
        ".temp 25",
        f'.include "{PRIORITY_NETLIST}"',
        f"vvpwr vpwr 0 {VDD}",
        f"vvpb vpb 0 {VDD}",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"vreq req 0 {request}",
        f"ven en_in 0 {enable}",
        "xdut req en_in grant en_out vpwr vgnd vpb vnb PRIOB_1",
        f"cgrant grant 0 {PRIORITY_LOAD}",
        f"cenable en_out 0 {PRIORITY_LOAD}",
        f"vfinal_pwr final_pwr 0 {VDD}",
        f"vfinal_pb final_pb 0 {VDD}",
        f"vfinal_req final_req 0 {final[0]}",
        f"vfinal_en final_en 0 {final[1]}",
        "xfinal final_req final_en final_grant final_en_out final_pwr vgnd final_pb vnb PRIOB_1",
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09",
        ".control",
        "op",
        f"let static = -(i(vfinal_pwr) + i(vfinal_pb)) * {VDD}",
        "print static",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    return simulate(deck, name)


def power_entry(cell, output, related, kind):
    pin = next(pin for pin in cell.get_groups("pin") if liberty.name(pin) == output)
    group = next(timing for timing in pin.get_groups("internal_power")
                 if liberty.text(timing["related_pin"]) == related and timing["when"] is None)
    values, = (liberty.numbers(table, "values") for table in group.get_groups(kind))
    return values[0] * 1e-12


@listed_miss("brief:test:grant_energy_window")
def test_grant_energy_against_a_long_window(priority, tmp_path):
    cell, _ = priority
    # EN_IN rises with REQ high: GRANT rises, and enable_stack charges through MN2 for tens of nanoseconds
    ramp, start, long_window, old_window = PRIORITY_SLEW / 0.6, 1e-9, 200e-9, 2e-9
    values = plain_deck(tmp_path, "grant_rise", (VDD, f"pwl(0 0 {start} 0 {start + ramp} {VDD})", (VDD, VDD)), [
        f"tran 0.1n {start + long_window + 1e-9} 0 1n",
        f"let draw = -(i(vvpwr) + i(vvpb)) * {VDD}",
        f"meas tran long integ draw from={start} to={start + long_window}",
        f"meas tran short integ draw from={start} to={start + old_window}",
        f"meas tran standing find draw at={start + old_window}",
    ])
    # the cell's own energy beyond its load's charge, over the long window and over the first window (2 ns, less
    # the supply power at its end as if it were leakage)
    charged = PRIORITY_LOAD * VDD ** 2
    settled = values["long"] - values["static"] * long_window - charged
    cut_short = values["short"] - values["standing"] * old_window - charged
    assert cut_short < 0.9 * settled, "the long window sees no tail, so this test cannot tell the windows apart"
    # the kit's convention leaves half the load's charge in the rising entry; the tolerance stays 5% of the cell's
    # own energy, well under that half
    tolerance = 0.05 * settled
    assert tolerance < 0.1 * charged / 2
    assert power_entry(cell, "GRANT", "EN_IN", "rise_power") == pytest.approx(settled + charged / 2, rel=0,
                                                                               abs=tolerance)


@listed_miss("brief:test:window_drift")
def test_window_closes_while_a_node_still_drifts(priority, tmp_path):
    _, windows = priority
    # REQ low, EN_IN falls: EN_OUT falls, and grant_stack is left between MN5 and MN6, both off
    window, = [window for window in windows if window["arc"] == "EN_IN to EN_OUT with REQ=0"
               and window["edge"] == "EN_IN falls"]
    assert window["steps"] < 10, window
    closed = window["seconds"]

    ramp, start, later = PRIORITY_SLEW / 0.6, 1e-9, 2e-6
    values = plain_deck(tmp_path, "stack_drift", (0, f"pwl(0 {VDD} {start} {VDD} {start + ramp} 0)", (0, 0)), [
        "let resting = v(xfinal.grant_stack)",
        "print resting",
        f"tran 1n {start + closed + later + 1e-9} 0 10n",
        f"meas tran closing find v(xdut.grant_stack) at={start + closed}",
        f"meas tran drifted find v(xdut.grant_stack) at={start + closed + later}",
    ])
    # still far from where it rests, and moving by millivolts a microsecond
    assert abs(values["closing"] - values["resting"]) > 0.3
    assert abs(values["closing"] - values["drifted"]) > 2e-3
