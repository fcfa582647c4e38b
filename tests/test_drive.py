import pytest
from spice import extracted, kit_library, measured, run_deck

from ubchain import ROOT
from ubchain.char import liberty

LIBRARY = ROOT / "lib" / "ubchain__tt_025C_1v80.lib"
VDD = 1.8
SLEW = 0.1

# (cell, input, output, load in pF), each beside the single-drive cell at a quarter or half its load
DRIVES = [
    (("CARRYN_2", "CI", "CON", 0.02), ("CARRYN_1", "CI", "CON", 0.01)),
    (("INV_4", "A", "Y", 0.02), ("INV_1", "A", "Y", 0.005)),
]

# the other inputs of each side state that the default table takes its worst entry from
SIDES = {"CARRYN_2": [{"A": 1, "B": 0}, {"A": 0, "B": 1}], "INV_4": [{}]}
PORTS = {"CARRYN_2": ["A", "B", "CI", "CON"], "INV_4": ["A", "Y"]}


@pytest.fixture(scope="module")
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; make views writes it")
    return {liberty.name(cell): cell for cell in liberty.read(LIBRARY).get_groups("cell")}


def entry(library, cell, related, output, kind, load):
    """One entry of the when-less timing table, in ns, at SLEW and load, which must be grid points."""
    if cell not in library:
        pytest.fail(f"{LIBRARY.name} has no cell {cell}")
    pin = next(pin for pin in library[cell].get_groups("pin") if liberty.name(pin) == output)
    timing = next(group for group in pin.get_groups("timing")
                  if liberty.text(group["related_pin"]) == related and group["when"] is None)
    table = timing.get_groups(kind)[0]
    slews, loads, values = (liberty.numbers(table, key) for key in ("index_1", "index_2", "values"))
    row = [at for at, value in enumerate(slews) if abs(value - SLEW) < 1e-9]
    column = [at for at, value in enumerate(loads) if abs(value - load) < 1e-9]
    if not row or not column:
        pytest.fail(f"{cell}: slew {SLEW} ns and load {load} pF are not points of its {kind} table")
    return values[row[0] * len(loads) + column[0]]


def slower(library, cell, related, output, load):
    return max(entry(library, cell, related, output, kind, load) for kind in ("cell_rise", "cell_fall"))


@pytest.mark.parametrize("strong, single", DRIVES, ids=[pair[0][0] for pair in DRIVES])
def test_drive_scales_with_the_load(library, strong, single):
    big, small = slower(library, *strong), slower(library, *single)
    # a finger too few or too many moves the ratio by about a half or a third
    assert big == pytest.approx(small, rel=0.10), f"{strong[0]} {big:.4f} ns against {single[0]} {small:.4f} ns"


@pytest.mark.parametrize("cell, related, output, load", [pair[0] for pair in DRIVES], ids=[pair[0][0] for pair in DRIVES])
def test_liberty_against_a_plain_transient(library, tmp_path, cell, related, output, load):
    ramp = SLEW * 1e-9 / 0.6
    start, fall, end = 1e-9, 4e-9, 7e-9
    worst = {"rise": 0.0, "fall": 0.0}
    for number, side in enumerate(SIDES[cell]):
        nodes = {port: ("high" if side.get(port) else "0") for port in PORTS[cell]}
        nodes[related], nodes[output] = "in", "out"
        deck = tmp_path / f"{cell.lower()}_{number}.sp"
        deck.write_text("\n".join([
            f"* plain transient of {cell}, {related} to {output}, for test_drive",
            f'.lib "{kit_library()}" tt',
            ".temp 25",
            f".include {extracted(cell)}",
            f"vsupply vpwr 0 {VDD}",
            f"vhigh high 0 {VDD}",
            f"vin in 0 pwl(0 0 {start} 0 {start + ramp} {VDD} {fall} {VDD} {fall + ramp} 0)",
            f"xdut {' '.join(nodes[port] for port in PORTS[cell])} vpwr 0 vpwr 0 {cell}",
            f"cload out 0 {load}p",
            ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09",
            f".meas tran fall_delay trig v(in) val={VDD / 2} rise=1 targ v(out) val={VDD / 2} fall=1",
            f".meas tran rise_delay trig v(in) val={VDD / 2} fall=1 targ v(out) val={VDD / 2} rise=1",
            ".control",
            f"tran 1p {end}",
            "quit",
            ".endc",
            ".end",
            "",
        ]))
        values = run_deck(deck)
        for edge in worst:
            worst[edge] = max(worst[edge], measured(values, f"{edge}_delay", deck.name) * 1e9)
    for edge, delay in worst.items():
        table = entry(library, cell, related, output, f"cell_{edge}", load)
        assert table == pytest.approx(delay, rel=0.03, abs=0), f"{cell} cell_{edge}"
