import dataclasses
import itertools
import re
from pathlib import Path

from ubchain import ROOT, UbchainError
from ubchain.functions import FUNCTIONS, NO_LOGIC, Expression

SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS = {"VPWR": "VPB", "VGND": "VNB"}


@dataclasses.dataclass
class State:
    """One side state of an arc: the levels of the output's other inputs, and the simulated vector."""

    output: str
    input: str
    side: dict
    sense: str
    vector: int

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side.items())


@dataclasses.dataclass
class Vector:
    """An input that rises and then falls while the other inputs hold their levels."""

    input: str
    levels: dict
    toggled: list
    rising: dict

    def describe(self):
        levels = " ".join(f"{name}={level}" for name, level in self.levels.items())
        return f"{self.input} to {', '.join(self.toggled)}" + (f" with {levels}" if levels else "")


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    letters: dict
    functions: dict
    area: float
    drive: int

    @property
    def inputs(self):
        return [port for port in self.ports if self.letters[port] == "I"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.letters[port] == "O"]

    @property
    def supplies(self):
        return [port for port in self.ports if self.letters[port] in "PG"]

    @property
    def logic(self):
        return self.name not in NO_LOGIC

    def output_levels(self, levels):
        return {output: self.functions[output].value(levels) for output in self.outputs}

    def states(self):
        """Every (output, input, side state) under which the input moves the output."""
        found = []
        for output in self.outputs:
            support = [port for port in self.inputs if port in self.functions[output].names()]
            for moved in support:
                others = [port for port in support if port != moved]
                for side in itertools.product((0, 1), repeat=len(others)):
                    levels = dict.fromkeys(self.inputs, 0) | dict(zip(others, side))
                    low = self.functions[output].value(levels | {moved: 0})
                    high = self.functions[output].value(levels | {moved: 1})
                    if low != high:
                        sense = "positive_unate" if high else "negative_unate"
                        found.append(State(output, moved, dict(zip(others, side)), sense, -1))
        return found

    def plan(self):
        """(vectors, states): one vector for each distinct input and side, shared by the outputs it moves."""
        vectors, keys, states = [], {}, self.states()
        for state in states:
            levels = {port: state.side.get(port, 0) for port in self.inputs if port != state.input}
            key = (state.input, tuple(levels.items()))
            if key not in keys:
                low = self.output_levels(levels | {state.input: 0})
                high = self.output_levels(levels | {state.input: 1})
                toggled = [output for output in self.outputs if low[output] != high[output]]
                keys[key] = len(vectors)
                vectors.append(Vector(state.input, levels, toggled, {output: bool(high[output]) for output in toggled}))
            state.vector = keys[key]
        return vectors, states


def read_cdl(path):
    """(ports in .SUBCKT order, {port: direction letter} from *.PININFO)."""
    ports, letters = None, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            ports = words[2:]
        elif words and words[0].upper() == "*.PININFO":
            letters = {name: letter.upper() for name, _, letter in (word.partition(":") for word in words[1:])}
    if ports is None or not letters:
        raise UbchainError(f"{path}: no .SUBCKT line or no *.PININFO line")
    if set(ports) != set(letters):
        raise UbchainError(f"{path}: .SUBCKT ports {' '.join(ports)} differ from *.PININFO {' '.join(letters)}")
    return ports, letters


def lef_area(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.M)
    if not match:
        raise UbchainError(f"{path}: no SIZE line")
    return float(match[1]) * float(match[2])


def gds_area(path):
    import klayout.db as db

    from ubchain.layout import LAYERS, read_top

    layout, top = read_top(path)
    outline = db.Region(top.shapes(layout.layer(*LAYERS["prBndry"]))).bbox()
    if outline.empty():
        raise UbchainError(f"{path}: no prBndry outline")
    return outline.width() * layout.dbu * outline.height() * layout.dbu


def area(folder, name):
    lef, gds = Path(folder) / "lef" / f"{name}.lef", Path(folder) / "gds" / f"{name}.gds"
    if lef.is_file():
        return round(lef_area(lef), 4)
    if gds.is_file():
        return round(gds_area(gds), 4)
    raise UbchainError(f"char: {name}: neither {lef} nor {gds} exists; run ubchain build --all --out {folder}")


def drive(name):
    match = re.search(r"_(\d+)$", name)
    return int(match[1]) if match else 1


def load(name, folder):
    ports, letters = read_cdl(ROOT / "cells" / name / f"{name}.cdl")
    functions = {output: Expression(text) for output, text in FUNCTIONS.get(name, {}).items()}
    outputs = [port for port in ports if letters[port] == "O"]
    if name not in NO_LOGIC and set(functions) != set(outputs):
        raise UbchainError(f"{name}: ubchain/functions.py gives {' '.join(functions) or 'no output'}, "
                           f"the CDL has {' '.join(outputs)}")
    for output, expression in functions.items():
        strangers = [pin for pin in expression.names() if letters.get(pin) != "I"]
        if strangers:
            raise UbchainError(f"{name}: the function of {output} names {' '.join(strangers)}, which is no input")
    return Cell(name, ports, letters, functions, area(folder, name), drive(name))
