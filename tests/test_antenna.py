import re

import pytest
from spice import extracted

from ubchain import ROOT
from ubchain.build import build
from ubchain.layout import read_cdl

CELLS = ["INV_1", "CARRYN_1"]


@pytest.fixture(scope="module")
def lefs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    build(CELLS, folder)
    return {name: (folder / "lef" / f"{name}.lef").read_text() for name in CELLS}


def antenna(text, pin, kind):
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", text, re.M | re.S)
    assert block, f"no PIN {pin}"
    found = re.findall(rf"^\s*ANTENNA{kind}AREA ([\d.]+) ;$", block[1], re.M)
    assert len(found) == 1, f"PIN {pin} has {len(found)} ANTENNA{kind}AREA lines"
    return float(found[0])


@pytest.mark.parametrize("cell", CELLS)
def test_gate_area_against_the_schematic(cell, lefs):
    # W x L of every gate that the input drives, from the hand-written CDL
    schematic = read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    inputs = [port for port in schematic.ports if port not in ("VPWR", "VGND", "VPB", "VNB", "Y", "CON")]
    for port in inputs:
        hand = sum(device.width * device.length for device in schematic.devices.values() if device.gate == port)
        assert antenna(lefs[cell], port, "GATE") == pytest.approx(hand, rel=0.01, abs=0), port


@pytest.mark.parametrize("cell, output", [("INV_1", "Y"), ("CARRYN_1", "CON")])
def test_diffusion_area_against_the_extraction(cell, output, lefs):
    # Magic's ad and as of the device terminals on the output net, in the netlist that signoff extract writes
    total = 0.0
    for line in extracted(cell).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        drain, source = words[1], words[3]
        values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        total += float(values["ad"]) * (drain == output) + float(values["as"]) * (source == output)
    assert total > 0
    assert antenna(lefs[cell], output, "DIFF") == pytest.approx(total, rel=0.01, abs=0)
