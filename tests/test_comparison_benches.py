import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from spice import extracted, kit_library, measured, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VDD = 1.8
LOADS = {"5f": 5e-15, "15f": 15e-15}

CELLS = {
    "inc_sum.sp": "INCB_1",
    "inc_energy.sp": "INCB_1",
    "prio_grant.sp": "PRIOB_1",
    "prio_request.sp": "PRIOB_1",
    "prio_energy.sp": "PRIOB_1",
    "gpc_generate.sp": "GPC_1",
    "gpc_propagate.sp": "GPC_1",
    "gpc_energy.sp": "GPC_1",
    "carry2_delay.sp": "CARRYN_2",
    "carry2_energy.sp": "CARRYN_2",
    "inv4_delay.sp": "INV_4",
    "inv4_energy.sp": "INV_4",
}
DELAY_BENCHES = ["inc_sum.sp", "prio_grant.sp", "prio_request.sp", "gpc_generate.sp",
                 "gpc_propagate.sp", "carry2_delay.sp", "inv4_delay.sp"]

# outputs that toggle in one input cycle, the cell's and the kit's
TOGGLING = {"inc_energy.sp": (2, 2), "prio_energy.sp": (1, 1), "gpc_energy.sp": (2, 2),
            "carry2_energy.sp": (1, 1), "inv4_energy.sp": (1, 1)}

# the strong cells' benches run at four times the load, and are stepped there too: at 5 fF the
# Miller charge through a large driver's gate-drain overlap adds about 4% to the slope
LOAD_SCALE = {"carry2_energy.sp": 4, "inv4_energy.sp": 4}


def bench_loads(bench):
    scale = LOAD_SCALE.get(bench, 1)
    return {name: (f"{value * scale * 1e15:g}f", value * scale) for name, value in LOADS.items()}


def runnable(bench, folder, name=None, load=None):
    """The bench with the kit models, the supply voltage and its extracted cells in front of it."""
    text = (BENCHES / bench).read_text()
    for cell in re.findall(r"^\.include \$ROOT/build/extracted/(\S+)\.spice", text, re.MULTILINE):
        extracted(cell)
    title, *body = text.replace("$ROOT", str(ROOT)).splitlines()
    header = [f'.lib "{kit_library()}" tt', ".temp 25", f".param vdd={VDD}",
              f".include {extracted(CELLS[bench])}"]
    deck = folder / (name or bench)
    text = "\n".join([title, *header, *body, ""])
    if load is not None:
        text, count = re.subn(r"^\.param load\s*=.*$", f".param load = {load}", text,
                              flags=re.MULTILINE)
        if count != 1:
            pytest.fail(f"{bench} has no single .param load line")
    deck.write_text(text)
    return deck


def run_all(decks):
    with ThreadPoolExecutor(len(decks)) as pool:
        return list(pool.map(run_deck, decks))


# worst-case picks

def measures(path):
    return re.findall(r"^\s*meas\s+tran\s+(\w+)", Path(path).read_text(), re.MULTILINE)


def pick_lines(path, figure):
    """The let line that picks the figure, after the compose lines of any vector it uses."""
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines()]
    pick = [line for line in lines if re.match(rf"let\s+{figure}\s*=", line)]
    if len(pick) != 1:
        pytest.fail(f"{path.name} has no single 'let {figure} = ...' line")
    built = []
    for vector in re.findall(r"\b[a-z_]\w*", pick[0]):
        compose = [line for line in lines if re.match(rf"compose\s+{vector}\s+values\s", line)]
        if len(compose) > 1 or not compose and re.search(rf"vec\w+\({vector}\)", pick[0]):
            pytest.fail(f"{path.name} builds no single vector {vector} for {figure}")
        built += compose
    return [*built, pick[0]]


def picked(path, figure, values, folder):
    path = Path(path)
    deck = folder / f"{path.stem}_{figure}.sp"
    deck.write_text("\n".join([
        f"* {figure} of {path.name}",
        "vbias bias 0 1",
        "rbias bias 0 1k",
        ".control",
        "op",
        *(f"let {name} = {value}" for name, value in values.items()),
        *pick_lines(path, figure),
        f"print {figure}",
        ".endc",
        ".end",
        "",
    ]))
    label = f"{path.name} ({figure} pick)"
    return measured(run_deck(deck, label), figure, label)


def side(path, figure):
    names = measures(path)
    if figure.startswith("kit_"):
        return [name for name in names if name.startswith("kit_")]
    return [name for name in names if not name.startswith("kit_")]


def placements(count):
    """Where the largest value goes: first, in the middle (given three or more), last."""
    places = {"first": 0, "last": count - 1}
    if count > 2:
        places["middle"] = count // 2
    return places


@pytest.mark.parametrize("figure", ["delay_ps", "kit_delay_ps"])
@pytest.mark.parametrize("bench", DELAY_BENCHES)
def test_pick_covers_every_edge(bench, figure):
    path = BENCHES / bench
    names = side(path, figure)
    lifted = " ".join(pick_lines(path, figure))
    used = [name for name in names if re.search(rf"\b{name}\b", lifted)]
    assert used == names, f"{bench}: {figure} leaves out {sorted(set(names) - set(used))}"
    others = [name for name in measures(path) if name not in names]
    strays = [name for name in others if re.search(rf"\b{name}\b", lifted)]
    assert not strays, f"{bench}: {figure} takes {strays} of the other cell"


@pytest.mark.parametrize("figure", ["delay_ps", "kit_delay_ps"])
@pytest.mark.parametrize("bench", DELAY_BENCHES)
def test_pick_takes_largest(bench, figure, tmp_path):
    path = BENCHES / bench
    names = side(path, figure)
    if len(names) < 2:
        pytest.fail(f"{bench}: {figure} has fewer than two edges to pick from")

    for place, index in placements(len(names)).items():
        values = {name: (1 + 0.25 * number) * 1e-10 for number, name in enumerate(names)}
        values[names[index]] = 9e-10
        delay = picked(path, figure, values, tmp_path)
        assert delay == pytest.approx(900, rel=1e-6), f"{bench}: {figure} with the largest {place}"

    delay = picked(path, figure, dict.fromkeys(names, 2.5e-10), tmp_path)
    assert delay == pytest.approx(250, rel=1e-6), f"{bench}: {figure} with equal edges"


def test_missing_pick_line(tmp_path):
    garbled = tmp_path / "inc_sum.sp"
    lines = (BENCHES / "inc_sum.sp").read_text().splitlines()
    garbled.write_text("\n".join(line for line in lines if "delay_ps =" not in line))
    with pytest.raises(pytest.fail.Exception, match="inc_sum.sp has no single 'let delay_ps"):
        picked(garbled, "delay_ps", {}, tmp_path)


def test_missing_vector(tmp_path):
    garbled = tmp_path / "gpc_generate.sp"
    lines = (BENCHES / "gpc_generate.sp").read_text().splitlines()
    garbled.write_text("\n".join(line for line in lines if not line.startswith("compose ours")))
    with pytest.raises(pytest.fail.Exception, match="gpc_generate.sp builds no single vector"):
        picked(garbled, "delay_ps", {}, tmp_path)


def test_failed_run_names_deck(tmp_path):
    deck = tmp_path / "prio_grant.sp"
    deck.write_text("* prio_grant\n.include nowhere.spice\nvbias bias 0 1\n.end\n")
    with pytest.raises(pytest.fail.Exception, match="prio_grant.sp: ngspice failed"):
        run_deck(deck)


def test_unbound_edge_names_deck(tmp_path):
    names = side(BENCHES / "prio_request.sp", "delay_ps")
    failure = r"^prio_request\.sp \(delay_ps pick\): ngspice failed"
    with pytest.raises(pytest.fail.Exception, match=failure):
        picked(BENCHES / "prio_request.sp", "delay_ps", {names[0]: 1e-10}, tmp_path)


# one edge against a cell alone

def lone_edge(folder):
    """CI falling with A = 0 into INCB_1 alone, timed from the two crossings."""
    deck = folder / "inc_sum_edge.sp"
    deck.write_text("\n".join([
        "* INCB_1 alone, CI falling with A = 0",
        f'.lib "{kit_library()}" tt',
        ".temp 25",
        f".param vdd={VDD}",
        f".include {extracted('INCB_1')}",
        "vsupply vdd 0 {vdd}",
        "vcarry ci 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        "xcell 0 ci s co vdd 0 vdd 0 INCB_1",
        "cs s 0 5f",
        "cco co 0 5f",
        ".control",
        "tran 1p 3n",
        f"meas tran input_crossing when v(ci)={VDD / 2} fall=1",
        f"meas tran output_crossing when v(s)={VDD / 2} fall=1",
        "let edge_ps = 1e12 * (output_crossing - input_crossing)",
        "print edge_ps",
        ".endc",
        ".end",
        "",
    ]))
    return deck


def test_inc_sum_edge_matches_lone_cell(tmp_path):
    bench = runnable("inc_sum.sp", tmp_path)
    alone = lone_edge(tmp_path)
    values, lone = run_all([bench, alone])

    edge = 1e12 * measured(values, "a0_fall", bench.name)
    reference = measured(lone, "edge_ps", alone.name)
    assert edge == pytest.approx(reference, rel=0.02), \
        f"{bench.name}: CI to S falling with A = 0 is {edge:.1f} ps, alone {reference:.1f} ps"

    delay, kit, ratio = (measured(values, name, bench.name)
                         for name in ("delay_ps", "kit_delay_ps", "ratio"))
    assert delay >= edge * (1 - 1e-6), f"{bench.name}: delay_ps is below one of its edges"
    assert ratio == pytest.approx(delay / kit, rel=1e-5), f"{bench.name}: ratio is not ours / kit"


# energy against C * vdd^2

@pytest.fixture(scope="module")
def energy_runs(tmp_path_factory):
    """Every energy deck at both loads, started together because each run takes about 10 s."""
    folder = tmp_path_factory.mktemp("energy")

    def run(bench, load):
        text = bench_loads(bench)[load][0]
        deck = runnable(bench, folder, f"{bench.removesuffix('.sp')}_{text}.sp", text)
        return deck.name, run_deck(deck)

    with ThreadPoolExecutor(len(TOGGLING) * len(LOADS)) as pool:
        yield {(bench, load): pool.submit(run, bench, load)
               for bench in TOGGLING for load in LOADS}


@pytest.mark.parametrize("bench", sorted(TOGGLING))
def test_energy_follows_load(bench, energy_runs):
    results = {}
    for load in LOADS:
        deck, values = energy_runs[bench, load].result()
        ours, kit, ratio = (measured(values, name, deck)
                            for name in ("energy_fj", "kit_energy_fj", "ratio"))
        assert ratio == pytest.approx(ours / kit, rel=1e-5), f"{deck}: ratio is not ours / kit"
        results[load] = ours, kit

    loads = bench_loads(bench)
    step = (loads["15f"][1] - loads["5f"][1]) * VDD**2 * 1e15
    for index, name in enumerate(("energy_fj", "kit_energy_fj")):
        expected = step * TOGGLING[bench][index]
        rise = results["15f"][index] - results["5f"][index]
        assert rise == pytest.approx(expected, rel=0.03), \
            f"{bench}: {name} rises by {rise:.2f} fJ from {loads['5f'][0]} to {loads['15f'][0]}, " \
            f"expected {expected:.2f} fJ"
