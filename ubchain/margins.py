import dataclasses
import math
import multiprocessing
import re
import sys
import time
from pathlib import Path

from ubchain import UbchainError, check, cores
from ubchain.char import cells as cell_views
from ubchain.char import run as char_run
from ubchain.char import session

CORNERS = ["ss_n40C", "ss_125C"]
START = 0.1e-9
# full swing in 100 ps, as the comparison benches drive
RAMP = 0.1e-9
WINDOW = 4e-9
GRID = 1e-12
BAND = 0.1
LOAD = 5e-15
# corners closer than these share the rank
TIE_SECONDS = 1e-12
TIE_VOLTS = 1e-9


class SimulationFailed(UbchainError):
    """ngspice stopped, reported an error or printed less than the deck asks for, so the cell is not judged."""


@dataclasses.dataclass
class Failure:
    text: str
    crashed: bool

    def describe(self):
        return f"the simulation failed to run: {self.text}" if self.crashed else f"functional failure: {self.text}"


@dataclasses.dataclass
class Transition:
    number: int
    levels: dict
    input: str
    final: dict
    targets: dict

    def describe(self):
        side = " ".join(f"{name}={level}" for name, level in self.levels.items() if name != self.input)
        edge = f"{self.input} {self.levels[self.input]}->{self.final[self.input]}"
        return edge + (f" with {side}" if side else "")


@dataclasses.dataclass
class Figures:
    """A cell's figures at one corner: the longest settling time and the largest settled distance from the rail."""

    settling: float
    settling_at: str
    distance: float
    distance_at: str


def vectors(inputs):
    for index in range(2 ** len(inputs)):
        yield {port: (index >> (len(inputs) - 1 - at)) & 1 for at, port in enumerate(inputs)}


def describe(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items()) or "no input"


def plan(cell):
    """(every input vector, every single-input transition from each of them)."""
    states = list(vectors(cell.inputs))
    moves = []
    for levels in states:
        for port in cell.inputs:
            final = levels | {port: 1 - levels[port]}
            moves.append(Transition(len(moves), levels, port, final, cell.output_levels(final)))
    return states, moves


class Deck:
    def __init__(self, cell, corner, netlist, models):
        self.cell, self.corner, self.netlist, self.models = cell, corner, Path(netlist), Path(models)
        self.states, self.transitions = plan(cell)

    def node(self, port):
        return port.lower()

    def pwl(self, port, points):
        text = " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points)
        return f"alter @v{self.node(port)}[pwl] = [ {text} ]"

    def end(self):
        return START + RAMP / 2 + WINDOW

    def columns(self):
        return ["time"] + [f"v({self.node(port)})" for port in self.cell.outputs]

    def text(self, title):
        cell, vdd = self.cell, self.corner["vdd"]
        lines = session.circuit(title, cell, self.corner, self.netlist, self.models, LOAD * cell.drive) + [
            ".control",
            "set width=1000",
            "set nobreak",
        ]

        def hold(port, level):
            return self.pwl(port, [(0, vdd * level), (1e-6, vdd * level)])

        # every vector at rest
        for number, levels in enumerate(self.states):
            lines += [hold(port, level) for port, level in levels.items()] + ["op"]
            for port in cell.outputs:
                lines += [f"let level = v({self.node(port)})", f'echo "LEVEL {number} {port} $&level"']

        # every single-input transition, from the operating point of its first vector
        columns = " ".join(self.columns())
        for move in self.transitions:
            lines += [hold(port, level) for port, level in move.levels.items() if port != move.input]
            first, last = vdd * move.levels[move.input], vdd * move.final[move.input]
            lines.append(self.pwl(move.input, [(0, first), (START, first), (START + RAMP, last), (1e-6, last)]))
            lines += [f"tran {GRID:.6g} {self.end():.6g} 0 {10 * GRID:.6g}", f"linearize {columns}",
                      f'echo "TABLE {move.number}"', f"print {columns}", f'echo "END TABLE {move.number}"',
                      "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)


def parse(text, status, deck, where):
    """({vector: {output: volts}}, {transition: rows of the GRID}), or an error that names what is missing."""
    levels, tables, said, table, current = {}, {}, {}, None, None
    for line in text.splitlines():
        level = re.match(r"\s*LEVEL (\d+) (\S+)(?: (.*))?$", line)
        opened = re.match(r"\s*TABLE (\d+)\s*$", line)
        closed = re.match(r"\s*END TABLE (\d+)\s*$", line)
        if level:
            levels.setdefault(int(level[1]), {})[level[2]] = (level[3] or "").strip()
        elif opened:
            table = tables.setdefault(int(opened[1]), {"rows": [], "header": None, "closed": False})
            current = int(opened[1])
        elif closed and table is not None and int(closed[1]) == current:
            table["closed"], table = True, None
        elif session.FATAL.search(line):
            said.setdefault(current if table is not None else None, line.strip())
        elif table is not None:
            if line.strip().startswith("Index"):
                table["header"] = line.split()[1:]
            elif re.match(r"\d+\t", line):
                table["rows"].append(line.split())
    if status:
        first = next(iter(said.values()), "no error line")
        raise SimulationFailed(f"{where}: ngspice stopped with status {status} ({first})")
    if said:
        raise SimulationFailed(f"{where}: ngspice failed ({next(iter(said.values()))})")

    at_rest = {}
    for number, state in enumerate(deck.states):
        found = levels.get(number, {})
        at_rest[number] = {}
        for port in deck.cell.outputs:
            raw = found.get(port)
            if raw is None or not session.NUMBER.fullmatch(raw or "") or not math.isfinite(float(raw)):
                raise SimulationFailed(f"{where}, {describe(state)}: the level of {port} is "
                                       f"{'missing' if raw is None else repr(raw)}")
            at_rest[number][port] = float(raw)

    rows = {}
    columns = deck.columns()
    count = round(deck.end() / GRID) + 1
    for move in deck.transitions:
        place = f"{where}, {move.describe()}"
        table = tables.get(move.number)
        if table is None or not table["closed"]:
            raise SimulationFailed(f"{place}: the table of the outputs is missing")
        try:
            rows[move.number] = session.table_rows(table, columns, count, GRID, place)
        except UbchainError as error:
            raise SimulationFailed(str(error)) from None
    return at_rest, rows


def settle(rows, outputs, targets, vdd, crossing, place):
    """(settling time from the input's crossing, largest distance of an output from its rail at the window's end).

    An output outside its band at the end of the window has either settled at the wrong rail or not settled,
    and both are functional failures."""
    band = BAND * vdd
    latest, distance = 0.0, 0.0
    for column, port in enumerate(outputs, 1):
        rail = vdd * targets[port]
        final = rows[-1][column]
        if abs(final - rail) > band:
            if abs(final - (vdd - rail)) <= band:
                raise UbchainError(f"{place}: {port} settles at {final:.4g} V, the wrong rail")
            raise UbchainError(f"{place}: {port} is at {final:.4g} V at the end of the window, "
                               f"{WINDOW * 1e9:.4g} ns after the input's crossing: it never settles")
        distance = max(distance, abs(final - rail))
        outside = [at for at, row in enumerate(rows) if abs(row[column] - rail) > band]
        if not outside:
            continue
        at = outside[-1]
        (t0, v0), (t1, v1) = (rows[at][0], rows[at][column]), (rows[at + 1][0], rows[at + 1][column])
        edge = rail + band if v0 > rail else rail - band
        entered = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
        latest = max(latest, entered - crossing)
    return latest, distance


def worst(figures):
    """The worst corners of one cell: the longer settling time, then the larger distance; a full tie names both."""
    if len(figures) != 2:
        raise UbchainError(f"margins: expected two corners, found {len(figures)}")
    (first, one), (second, other) = figures.items()
    # a hair of slack, so that times a whole picosecond apart still decide
    if abs(one.settling - other.settling) >= TIE_SECONDS * (1 - 1e-6):
        return [first] if one.settling > other.settling else [second]
    if abs(one.distance - other.distance) > TIE_VOLTS:
        return [first] if one.distance > other.distance else [second]
    return [first, second]


def judge(deck, at_rest, rows, where):
    cell, vdd = deck.cell, deck.corner["vdd"]
    distance, distance_at = 0.0, "none"
    for number, state in enumerate(deck.states):
        targets = cell.output_levels(state)
        for port in cell.outputs:
            level, rail = at_rest[number][port], vdd * targets[port]
            if abs(level - rail) > BAND * vdd:
                raise UbchainError(f"{where}, {describe(state)}: {port} rests at {level:.4g} V, not at its rail")
            if abs(level - rail) > distance:
                distance, distance_at = abs(level - rail), f"{describe(state)} at rest"
    settling, settling_at = 0.0, "no input"
    for move in deck.transitions:
        place = f"{where}, {move.describe()}"
        seconds, volts = settle(rows[move.number], cell.outputs, move.targets, vdd, START + RAMP / 2, place)
        if seconds > settling or settling_at == "no input":
            settling, settling_at = seconds, move.describe()
        if volts > distance:
            distance, distance_at = volts, f"after {move.describe()}"
    return Figures(settling, settling_at, distance, distance_at)


def job(task):
    cell, corner, folder, netlist = task
    where = f"margins: {cell.name} at {corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(cell, corner, netlist.resolve(), session.models())
    path = folder / "margins.sp"
    path.write_text(deck.text(f"written by ubchain margins: {cell.name} at {corner['name']}"))
    text, status, seconds = session.run(path)
    (folder / "margins.log").write_text(text)
    return cell.name, corner["name"], outcome(text, status, deck, where), seconds


def outcome(text, status, deck, where):
    """The cell's figures at one corner, or the Failure that stands in for them."""
    try:
        at_rest, rows = parse(text, status, deck, where)
    except SimulationFailed as error:
        return Failure(str(error), crashed=True)
    try:
        return judge(deck, at_rest, rows, where)
    except UbchainError as error:
        return Failure(str(error), crashed=False)


def report_lines(results, corners):
    lines = []
    for name, found in results.items():
        values = {corner: corner_result(found, name, corner) for corner in corners}
        for corner, figures in values.items():
            if isinstance(figures, Failure):
                lines.append(f"{name:<9} {corner:<13} FAIL {figures.describe()}")
                continue
            lines.append(f"{name:<9} {corner:<13} settling {figures.settling * 1e12:8.1f} ps ({figures.settling_at})"
                         f"  distance {figures.distance * 1e6:9.3f} uV ({figures.distance_at})")
        failures = [value for value in values.values() if isinstance(value, Failure)]
        if not failures:
            lines.append(f"{name:<9} worst corner {' and '.join(worst(values))}")
        elif any(failure.crashed for failure in failures):
            lines.append(f"{name:<9} worst corner not named: the simulation failed to run")
        else:
            lines.append(f"{name:<9} worst corner not named: a functional failure")
    return lines


def corner_result(found, name, corner):
    value = found.get(corner)
    if isinstance(value, (Figures, Failure)):
        return value
    return Failure(f"margins: {name} at {corner}: no result came back", crashed=True)


def closing(results, corners):
    """The command's last lines: cells whose simulation failed to run, then cells that failed functionally."""
    crashed, failed = [], []
    for name, found in results.items():
        for corner in corners:
            value = corner_result(found, name, corner)
            if isinstance(value, Failure):
                (crashed if value.crashed else failed).append(f"{name} at {corner}")
    lines = []
    if crashed:
        lines.append(f"margins: the simulation failed to run for {', '.join(crashed)}, so these are not judged")
    if failed:
        lines.append(f"margins: functional failure in {', '.join(failed)}")
    return lines


def margins(folder, jobs=None, stream=sys.stdout):
    folder = Path(folder)
    if not folder.is_dir():
        raise UbchainError(f"margins: {folder} is not a folder")
    chosen = char_run.corners(CORNERS)
    held, _ = check.survey(folder)
    names = char_run.chosen(None, held, folder)
    views = [cell_views.load(name, folder) for name in names]
    logic = [cell for cell in views if cell.logic]
    netlists = char_run.netlist_folder(folder, [cell.name for cell in logic], held, None, stream)
    session.models()
    tasks = [(cell, corner, folder / "margins" / corner["name"] / cell.name, netlists / f"{cell.name}.spice")
             for corner in chosen for cell in logic]
    for cell, corner, _, netlist in tasks:
        if not netlist.is_file():
            raise UbchainError(f"margins: {cell.name} at {corner['name']}: the extracted netlist {netlist} is missing")

    workers = max(1, min(jobs or cores(), len(tasks)))
    print(f"margins: {len(tasks)} sessions on {workers} workers", file=stream, flush=True)
    results = {cell.name: {} for cell in logic}
    begin = time.monotonic()
    with multiprocessing.get_context("fork").Pool(workers, initializer=char_run.worker_start) as pool:
        for name, corner_name, found, seconds in pool.imap_unordered(job, tasks):
            results[name][corner_name] = found
            verdict = ""
            if isinstance(found, Failure):
                verdict = "  SIMULATION FAILED" if found.crashed else "  FUNCTIONAL FAILURE"
            print(f"margins: {name:<9} {corner_name:<13} {seconds:5.1f} s{verdict}", file=stream, flush=True)
        pool.close()
        pool.join()

    corners = [corner["name"] for corner in chosen]
    lines = report_lines(results, corners)
    path = folder / "margins" / "report.txt"
    path.write_text("# written by ubchain margins: settling to within "
                    f"{BAND:.0%} of VDD of the rail, {LOAD * 1e15:.0f} fF a unit of drive, "
                    f"{RAMP * 1e12:.0f} ps input ramp, {WINDOW * 1e9:.0f} ns window\n" + "\n".join(lines) + "\n")
    for line in lines:
        print(f"margins: {line}", file=stream)
    print(f"margins: {time.monotonic() - begin:.0f} s on {workers} workers; wrote {path}", file=stream)
    ending = closing(results, corners)
    for line in ending:
        print(line, file=stream)
    return 1 if ending else 0
