import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from spice import extracted, kit_library, measured, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VDD = 1.8
LOADS = {"5f": 5e-15, "15f": 15e-15}


def runnable(bench, cells, folder, name=None):
    """The bench with the kit models, a supply and the extracted cells in front of it."""
    title, *body = (BENCHES / bench).read_text().replace("$ROOT", str(ROOT)).splitlines()
    header = [f'.lib "{kit_library()}" tt', ".temp 25", f".param vdd={VDD}"]
    header += [f".include {extracted(cell)}" for cell in cells]
    deck = folder / (name or bench)
    deck.write_text("\n".join([title, *header, *body, ""]))
    return deck


# carry8 delay expression

def delay_line(path):
    for line in Path(path).read_text().splitlines():
        if re.match(r"\s*let\s+delay_ps\s*=", line):
            return line.strip()
    raise ValueError(f"{Path(path).name} has no 'let delay_ps = ...' line")


def slower_edge(rise, fall, bench, folder):
    deck = folder / "delay.sp"
    deck.write_text("\n".join([
        "* delay_ps expression of carry8",
        "vbias bias 0 1",
        "rbias bias 0 1k",
        ".control",
        "op",
        f"let rise = {rise}",
        f"let fall = {fall}",
        delay_line(bench),
        "print delay_ps",
        ".endc",
        ".end",
        "",
    ]))
    return measured(run_deck(deck), "delay_ps", deck.name)


@pytest.mark.parametrize("rise, fall, expected", [
    (1e-9, 2e-9, 2000),
    (2e-9, 1e-9, 2000),
    (1.5e-9, 1.5e-9, 1500),
])
def test_carry8_takes_slower_edge(rise, fall, expected, tmp_path):
    delay = slower_edge(rise, fall, BENCHES / "carry8.sp", tmp_path)
    assert delay == pytest.approx(expected, rel=1e-6)


def test_carry8_without_delay_line(tmp_path):
    garbled = tmp_path / "carry8.sp"
    lines = (BENCHES / "carry8.sp").read_text().splitlines()
    garbled.write_text("\n".join(line for line in lines if "delay_ps =" not in line))
    with pytest.raises(ValueError, match="carry8.sp has no 'let delay_ps"):
        slower_edge(1e-9, 2e-9, garbled, tmp_path)


# carry_energy against C * vdd^2

def energy_deck(folder, load):
    deck = runnable("carry_energy.sp", ["CARRYN_1"], folder, f"carry_energy_{load}.sp")
    text, count = re.subn(r"^\.param load\s*=.*$", f".param load = {load}",
                          deck.read_text(), flags=re.MULTILINE)
    assert count == 1, "carry_energy.sp has no single .param load line"
    deck.write_text(text)
    return deck


def test_carry_energy_follows_load(tmp_path):
    extracted("sky130_fd_sc_hd__maj3_1")
    decks = [energy_deck(tmp_path, load) for load in LOADS]

    # the two loads run side by side because each deck takes about 13 s
    with ThreadPoolExecutor(len(decks)) as pool:
        runs = dict(zip(LOADS, pool.map(run_deck, decks)))

    results = {}
    for deck, (load, values) in zip(decks, runs.items()):
        ours, kit, ratio = (measured(values, name, deck.name)
                            for name in ("energy_fj", "kit_energy_fj", "ratio"))
        assert ratio == pytest.approx(ours / kit, rel=1e-5), f"{deck.name}: ratio is not ours / kit"
        results[load] = ours, kit

    expected = (LOADS["15f"] - LOADS["5f"]) * VDD**2 * 1e15
    for index, name in enumerate(("energy_fj", "kit_energy_fj")):
        rise = results["15f"][index] - results["5f"][index]
        assert rise == pytest.approx(expected, rel=0.03), \
            f"{name} rises by {rise:.2f} fJ from 5f to 15f, expected {expected:.2f} fJ"


# leakage of the cells without devices

@pytest.mark.parametrize("bench, cell", [("tap.sp", "TAP"), ("fill.sp", "FILL_1")])
def test_supply_current(bench, cell, tmp_path):
    deck = runnable(bench, [cell], tmp_path)
    current = measured(run_deck(deck), "supply_current_pa", deck.name)
    assert current < 1, f"{deck.name}: {current:.3g} pA from VPWR to VGND"
