import dataclasses
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ubchain import UbchainError

OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# energy window: the grid on which it is judged, and how often it may grow by one step
STEP = 2e-9
EXTENSIONS = 100
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|singular matrix|gmin stepping failed|"
                   r"source stepping failed|no such command|unable to open|could not find|"
                   r"^\s*error on line|^\s*fatal|too (few|many) parameters|unknown subckt", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclasses.dataclass
class Measure:
    """One figure that the deck prints: where it comes from and what it is for."""

    name: str
    key: tuple
    what: str
    arc: str
    point: str
    transient: int = -1


@dataclasses.dataclass
class Transient:
    """One transient: the input rises at times[0] and falls at times[1]; times[2] ends it. Each window is
    base steps of STEP long and may grow by up to EXTENSIONS steps."""

    vector: int
    slew: int
    load: int
    times: tuple
    base: int
    arc: str = ""
    point: str = ""


class Deck:
    def __init__(self, cell, corner, netlist, models, slews, loads):
        self.cell, self.corner, self.netlist, self.models = cell, corner, Path(netlist), Path(models)
        self.slews, self.loads = slews, loads
        self.vectors, self.states = cell.plan()
        self.measures, self.transients, self.lines = [], [], []

    def node(self, port):
        return port.lower()

    def measure(self, command, key, what, arc, point):
        """A meas or let command that sets {name}, and the line that prints it."""
        name = f"m{len(self.measures)}"
        self.measures.append(Measure(name, key, what, arc, point, len(self.transients) - 1))
        self.lines += [command.format(name=name), f'echo "MEASURE {name} $&{name}"']

    def pwl(self, port, points):
        text = " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points)
        return f"alter @v{self.node(port)}[pwl] = [ {text} ]"

    def hold(self, levels):
        vdd = self.corner["vdd"]
        return [self.pwl(port, [(0, vdd * level), (1e-6, vdd * level)]) for port, level in levels.items()]

    def timing(self, slew, load):
        """(ramp, settle, longest step) of a transient, from its slew and a generous estimate of the delay."""
        ramp = slew / 0.6
        # the weakest single-drive pull-up is about 13 kohm at ss_125C_1v60, so 60 kohm leaves room for colder corners
        settle = 1.2e-9 + 2 * ramp + 60e3 * load / self.cell.drive
        # the step is free in the long flat windows; the edges are held by the ramp's breakpoints and trtol
        return ramp, settle, STEP

    def text(self, title):
        cell, vdd = self.cell, self.corner["vdd"]
        self.measures, self.transients, self.lines = [], [], []
        head = circuit(title, cell, self.corner, self.netlist, self.models, 1e-15) + [
            ".control",
            "rusage netloadtime",
            # one table a transient, with no page breaks
            "set width=1000",
            "set nobreak",
        ]
        powered = [f"i(v{self.node(port)})" for port in ("VPWR", "VPB") if port in cell.ports]
        draw = f"-({' + '.join(powered)}) * {vdd}"

        # leakage and logic in every input state
        for number, levels in enumerate(self.input_states()):
            state = " ".join(f"{port}={level}" for port, level in levels.items()) or "no input"
            self.lines += self.hold(levels) + ["op"]
            self.measure(f"let {{name}} = {draw}", ("leakage", number), "leakage", f"state {state}", "operating point")
            for output in cell.outputs:
                self.measure(f"let {{name}} = v({self.node(output)})", ("level", number, output), f"level of {output}",
                             f"state {state}", "operating point")

        # one transient for each vector and grid point
        capacitance = self.capacitance_point()
        for number, vector in enumerate(self.vectors):
            self.lines += self.hold(vector.levels)
            for slew_at, slew in enumerate(self.slews):
                for load_at, load in enumerate(self.loads):
                    self.transient(number, vector, slew_at, load_at, draw, (slew_at, load_at) == capacitance)
        self.lines += ["quit", ".endc", ".end", ""]
        return "\n".join(head + self.lines)

    def input_states(self):
        inputs = self.cell.inputs
        for index in range(2 ** len(inputs)):
            yield {port: (index >> (len(inputs) - 1 - at)) & 1 for at, port in enumerate(inputs)}

    def capacitance_point(self):
        """The grid point nearest 50 ps and the lightest load."""
        slew_at = min(range(len(self.slews)), key=lambda at: abs(math.log(self.slews[at] / 50e-12)))
        return slew_at, 0

    def transient(self, number, vector, slew_at, load_at, draw, capacitance):
        vdd, half = self.corner["vdd"], self.corner["vdd"] / 2
        slew, load = self.slews[slew_at], self.loads[load_at]
        ramp, settle, longest = self.timing(slew, load)
        base = math.ceil((ramp + settle) / STEP - 1e-9)
        window = (base + EXTENSIONS) * STEP
        start = STEP
        fall = start + window
        end = fall + window
        arc, point = vector.describe(), f"slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
        self.transients.append(Transient(number, slew_at, load_at, (start, fall, end), base, arc, point))
        here = len(self.transients) - 1
        inward = self.node(vector.input)
        self.lines.append(f'echo "TRAN {here}"')
        ramps = [(0, 0), (start, 0), (start + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
        self.lines.append(self.pwl(vector.input, ramps))
        self.lines += [f"alter cload_{self.node(port)} = {load:.6g}" for port in self.cell.outputs]
        self.lines.append(f"tran {STEP:.6g} {end:.6g} 0 {longest:.4g}")
        self.lines.append(f"let isup = {draw}")
        self.lines.append("let drawn = integ(isup)")
        for window, begin in enumerate((start, fall)):
            edge = ("rise", "fall")[window]
            if capacitance:
                self.measure(f"meas tran {{name}} integ i(v{inward}) from={begin:.6g} to={begin + ramp + settle:.6g}",
                             ("charge", here, window), f"charge into {vector.input} as it {edge}s", arc, point)
            for output in vector.toggled:
                rising = vector.rising[output] != bool(window)
                way = "rise" if rising else "fall"
                low, high = 0.2 * vdd, 0.8 * vdd
                after = f" td={begin:.6g}" if window else ""
                target = self.node(output)
                self.measure(f"meas tran {{name}} trig v({inward}) val={half:.6g}{after} {edge}=1 "
                             f"targ v({target}) val={half:.6g}{after} {way}=1", ("delay", here, window, output),
                             f"delay of {output} {way}", arc, point)
                first, second = (low, high) if rising else (high, low)
                self.measure(f"meas tran {{name}} trig v({target}) val={first:.6g}{after} {way}=1 "
                             f"targ v({target}) val={second:.6g}{after} {way}=1", ("slew", here, window, output),
                             f"slew of {output} {way}", arc, point)

        # supply power, its running integral and the outputs on the STEP grid, for the energy windows
        columns = " ".join(self.columns())
        self.lines += [f"linearize {columns}", f'echo "TABLE {here}"', f"print {columns}",
                       f'echo "END TABLE {here}"', "destroy all"]

    def columns(self):
        return ["time", "isup", "drawn"] + [f"v({self.node(port)})" for port in self.cell.outputs]


def circuit(title, cell, corner, netlist, models, load):
    """A deck up to its control block: models, netlist, supplies, an idle source on each input, the cell and a
    load on each output, with every node named as its port in lower case."""
    vdd = corner["vdd"]
    supplies = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    node = str.lower
    return [
        f"* {title}",
        f'.lib "{models}" {corner["process"]}',
        f".temp {corner['temp']}",
        ".option seed=1",
        f'.include "{netlist}"',
        *(f"v{node(port)} {node(port)} 0 {volts}" for port, volts in supplies.items() if port in cell.ports),
        *(f"v{node(port)} {node(port)} 0 pwl(0 0 1 0)" for port in cell.inputs),
        f"xdut {' '.join(map(node, cell.ports))} {cell.name}",
        *(f"cload_{node(port)} {node(port)} 0 {load:.6g}" for port in cell.outputs),
        OPTIONS,
    ]


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UbchainError("PDK_ROOT is not set, so the sky130A device models cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise UbchainError(f"the device models {path} are missing")
    return path


def run(deck_path):
    """(ngspice's output with stderr in place, exit status, seconds)."""
    if shutil.which("ngspice") is None:
        raise UbchainError("ngspice is not on PATH")
    folder = deck_path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    command = ["ngspice", "-b", deck_path.name]
    # line-buffered, so that an error on stderr lands next to the measure it spoils
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    begin = time.monotonic()
    done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    return done.stdout, done.returncode, time.monotonic() - begin


def parse(text, status, deck, where):
    """({measure name: value}, {transient: rows of the STEP grid}), or an error that names the cell, corner, arc
    and point of the first bad figure."""
    values, said, grids, transient, table = {}, {}, {}, -1, None
    for line in text.splitlines():
        marker = re.match(r"\s*TRAN (\d+)\s*$", line)
        found = re.match(r"\s*MEASURE (\S+)(?: (.*))?$", line)
        opened = re.match(r"\s*TABLE (\d+)\s*$", line)
        closed = re.match(r"\s*END TABLE (\d+)\s*$", line)
        if marker:
            transient, table = int(marker[1]), None
        elif found:
            values[found[1]] = (found[2] or "").strip()
        elif opened:
            table = grids.setdefault(int(opened[1]), {"rows": [], "header": None, "closed": False})
        elif closed and table is not None and int(closed[1]) == transient:
            table["closed"], table = True, None
        elif FATAL.search(line):
            said.setdefault(transient, line.strip())
        elif table is not None:
            if line.strip().startswith("Index"):
                table["header"] = line.split()[1:]
            elif re.match(r"\d+\t", line):
                table["rows"].append(line.split())

    for measure in deck.measures:
        place = f"{where}, {measure.arc}, {measure.point}"
        if measure.transient in said:
            during = f"in transient {measure.transient}" if measure.transient >= 0 else "before the first transient"
            raise UbchainError(f"{place}: ngspice failed {during} ({said[measure.transient]})")
        raw = values.get(measure.name)
        if raw is None:
            reason = f"ngspice stopped with status {status}" if status else "ngspice never printed it"
            raise UbchainError(f"{place}: the {measure.what} ({measure.name}) is missing; {reason}")
        if not raw:
            raise UbchainError(f"{place}: the {measure.what} ({measure.name}) failed in ngspice")
        if not NUMBER.fullmatch(raw) or not math.isfinite(float(raw)):
            raise UbchainError(f"{place}: the {measure.what} ({measure.name}) is {raw!r}, which is not a number")
        values[measure.name] = float(raw)

    rows = {}
    for number, transient in enumerate(deck.transients):
        place = f"{where}, {transient.arc}, {transient.point}"
        if number in said:
            raise UbchainError(f"{place}: ngspice failed in transient {number} ({said[number]})")
        rows[number] = grid_rows(grids.get(number), deck, transient, status, place)
    if status:
        raise UbchainError(f"{where}: ngspice stopped with status {status} after its last measure")
    return {measure.name: values[measure.name] for measure in deck.measures}, rows


def grid_rows(table, deck, transient, status, place):
    """The printed STEP grid of one transient as rows of floats, checked against the columns and times asked for."""
    if table is None or not table["closed"]:
        reason = f"ngspice stopped with status {status}" if status else "ngspice never printed it whole"
        raise UbchainError(f"{place}: the table of supply power and outputs is missing; {reason}")
    return table_rows(table, deck.columns(), round(transient.times[2] / STEP) + 1, STEP, place)


def table_rows(table, columns, count, step, place):
    """A whole printed table as rows of floats, checked against its columns, its count and its time step."""
    if table["header"] != columns:
        raise UbchainError(f"{place}: the table's columns are {table['header']}, not {columns}")
    rows = []
    for at, words in enumerate(table["rows"]):
        numbers = words[1:]
        if words[0] != str(at) or len(numbers) != len(columns) or not all(NUMBER.fullmatch(word) for word in numbers):
            raise UbchainError(f"{place}: row {at} of the table is garbled: {' '.join(words)!r}")
        row = [float(word) for word in numbers]
        if not all(map(math.isfinite, row)) or abs(row[0] - at * step) > 1e-3 * step:
            raise UbchainError(f"{place}: row {at} of the table is garbled: {' '.join(words)!r}")
        rows.append(row)
    if len(rows) != count:
        raise UbchainError(f"{place}: the table has {len(rows)} rows, not {count}")
    return rows


def load_time(text):
    found = re.search(r"Netlist loading time\s*=\s*(\S+)", text)
    return float(found[1]) if found else math.nan
