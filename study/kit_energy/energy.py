import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

# the checkout's own package, whatever copy is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ubchain import UbchainError
from ubchain.functions import Expression

VDD = 1.8
TEMPERATURE = 25
SLEW = 100e-12
RAMP = SLEW / 0.6
LOAD = 5e-15
RISE_AT = 1e-9
WINDOW = 200e-9
FALL_AT = RISE_AT + WINDOW
END = FALL_AT + WINDOW
EARLY = 5e-9

# internal nodes of some cells settle through subthreshold current for microseconds, so every window is long
# and must end with the mean supply current over its last TAIL within SETTLED_CURRENT of the static current
TAIL = 100e-9
SETTLED_CURRENT = 1e-9

# the hand-calculated case may miss CV2 by no more than this share
CAPACITOR_TOLERANCE = 0.002

# Magic's and signoff's hd netlists must hold the same wiring to this share
EXTRACTION_TOLERANCE = 0.01

# the characteriser's simulator options with reltol at 1e-5: at its 1e-3 the switched 5 fF case integrates
# 0.4% short of CV2, while the cells' energies move by less than 0.05 fJ between the two
OPTIONS = ".option noinit klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15 abstol=1.8e-09"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|singular matrix|gmin stepping failed|"
                   r"source stepping failed|no such command|unable to open|could not find|no such vector|"
                   r"^\s*error|^\s*fatal|too (few|many) parameters|unknown subckt", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

KITS = {"hs": "sky130_fd_sc_hs", "hd": "sky130_fd_sc_hd"}
SUPPLIES = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
VOLTAGE_UNITS = {"1V": 1.0}


class StudyError(Exception):
    pass


@dataclasses.dataclass
class Arc:
    cell: str
    input: str
    outputs: list
    sides: dict
    bench: str


# the timed output comes first; every output carries the load and counts in the energy
ARCS = [
    Arc("inv_1", "A", ["Y"], {}, "no bench"),
    Arc("inv_4", "A", ["Y"], {}, "inv4_energy"),
    Arc("maj3_1", "C", ["X"], {"A": 1, "B": 0}, "carry_energy"),
    Arc("maj3_2", "C", ["X"], {"A": 1, "B": 0}, "carry2_energy"),
    Arc("ha_1", "B", ["COUT", "SUM"], {"A": 1}, "inc_energy"),
    Arc("and2_1", "A", ["X"], {"B": 1}, "gpc_energy"),
    Arc("and2b_1", "B", ["X"], {"A_N": 0}, "prio_energy"),
    Arc("a21o_1", "A1", ["X"], {"A2": 1, "B1": 0}, "gpc_energy"),
    Arc("buf_2", "A", ["X"], {}, "no bench"),
]


def kit_cell(kit, cell):
    return f"{KITS[kit]}__{cell}"


def environment_path(variable, *parts):
    root = os.environ.get(variable)
    if not root:
        raise StudyError(f"{variable} is not set")
    path = Path(root, *parts)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path


def liberty_paths():
    return {"hs": environment_path("FLOW_HOME", "platforms", "sky130hs", "lib", "sky130_fd_sc_hs__tt_025C_1v80.lib"),
            "hd": environment_path("PDK_ROOT", "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                                   "sky130_fd_sc_hd__tt_025C_1v80.lib")}


# netlists

@dataclasses.dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    devices: int
    wiring: float


def read_netlist(path, name):
    if not path.is_file():
        raise StudyError(f"the netlist {path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, wiring, inside = None, 0, 0.0, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Xx" and any(word.startswith("sky130_fd_pr__") for word in words):
            devices += 1
        elif inside and words[0][0] in "Cc" and len(words) >= 4:
            wiring += spice_number(words[3], path)
    if ports is None:
        raise StudyError(f"{path} holds no .subckt {name}")
    if devices == 0:
        raise StudyError(f"{path} holds no transistor of {name}")
    return Netlist(path, name, ports, devices, wiring)


def spice_number(word, path):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", word)
    if not found:
        raise StudyError(f"{path}: the capacitance {word!r} is not a number")
    return float(found[1]) * scales.get(found[2], 1.0)


# liberty

def slice_cells(path, names):
    """The library's header and the named cells' groups, as one small library."""
    text = path.read_text(errors="replace")
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise StudyError(f"{path} holds no cell")
    parts = [text[:first.start()]]
    for name in names:
        found = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
        if not found:
            raise StudyError(f"{path} has no cell {name}")
        depth = 0
        for at in range(found.end() - 1, len(text)):
            if text[at] == "{":
                depth += 1
            elif text[at] == "}":
                depth -= 1
                if depth == 0:
                    parts.append(text[found.start():at + 1])
                    break
        else:
            raise StudyError(f"{path}: the group of cell {name} is not closed")
    return "\n".join(parts) + "\n}\n"


def plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


@dataclasses.dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, slew, load, where):
        """Bilinear interpolation between the neighbouring index points, as a timer reads a table."""
        row, across = bracket(self.slews, slew, where)
        if not self.loads:
            return self.values[row][0] * (1 - across) + self.values[row + 1][0] * across
        column, down = bracket(self.loads, load, where)
        value = lambda i, j: self.values[row + i][column + j]
        return ((1 - across) * (1 - down) * value(0, 0) + across * (1 - down) * value(1, 0)
                + (1 - across) * down * value(0, 1) + across * down * value(1, 1))


def bracket(axis, point, where):
    if not axis[0] <= point <= axis[-1]:
        raise StudyError(f"{where}: {point:.4g} lies outside the index {axis[0]:.4g} to {axis[-1]:.4g}")
    for index in range(len(axis) - 1):
        if axis[index] <= point <= axis[index + 1]:
            return index, (point - axis[index]) / (axis[index + 1] - axis[index])
    raise StudyError(f"{where}: the index {axis} is not ascending")


class Library:
    def __init__(self, path, cells):
        from liberty.parser import parse_liberty

        self.path = path
        try:
            library = parse_liberty(slice_cells(path, cells))
        except StudyError:
            raise
        except Exception as error:
            raise StudyError(f"{path} is not Liberty that the parser reads: {str(error).splitlines()[:1]}") from None

        def unit(table, key, value):
            if value not in table:
                raise StudyError(f"{path}: the {key} {value} is not one this study reads")
            return table[value]

        load_unit = library["capacitive_load_unit"]
        if not isinstance(load_unit, list) or len(load_unit) != 2:
            raise StudyError(f"{path} has no capacitive_load_unit")
        self.farad = float(load_unit[0]) * unit(CAPACITANCE_UNITS, "capacitive_load_unit", plain(load_unit[1]).lower())
        self.second = unit(TIME_UNITS, "time_unit", plain(library["time_unit"]))
        volt = unit(VOLTAGE_UNITS, "voltage_unit", plain(library["voltage_unit"]))
        # internal energy is the load unit times the voltage unit squared
        self.joule = self.farad * volt * volt
        for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                    "output_threshold_pct_rise", "output_threshold_pct_fall"):
            if library[key] is None or float(library[key]) != 50:
                raise StudyError(f"{path}: {key} is not 50")
        for key, wanted in (("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                            ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80)):
            if library[key] is None or float(library[key]) != wanted:
                raise StudyError(f"{path}: {key} is not {wanted}")
        derate = library["slew_derate_from_library"]
        if derate is not None and float(derate) != 1:
            raise StudyError(f"{path}: slew_derate_from_library is {plain(derate)}, not 1")

        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for group in library.get_groups(kind):
                variables = [plain(group[f"variable_{number}"]) for number in (1, 2) if group[f"variable_{number}"]]
                self.templates[plain(group.args[0])] = variables
        self.cells = {plain(cell.args[0]): cell for cell in library.get_groups("cell")}

    def pin(self, cell, name):
        for pin in self.cells[cell].get_groups("pin"):
            if plain(pin.args[0]) == name:
                return pin
        raise StudyError(f"{self.path}: {cell} has no pin {name}")

    def table(self, group, where):
        template = self.templates.get(plain(group.args[0]) if group.args else "")
        if template is None:
            raise StudyError(f"{where}: the template {group.args} is not in the library")
        axes = {}
        for number, variable in enumerate(template, 1):
            array = group.get_array(f"index_{number}")
            if array is None or len(array) == 0:
                raise StudyError(f"{where}: index_{number} is missing")
            scale = {"input_transition_time": self.second, "input_net_transition": self.second,
                     "total_output_net_capacitance": self.farad}.get(variable)
            if scale is None:
                raise StudyError(f"{where}: the table variable {variable} is not one this study reads")
            axes[variable] = [float(value) * scale for value in array[0]]
        values = [[float(value) for value in row] for row in group.get_array("values")]
        slews = axes.get("input_transition_time") or axes.get("input_net_transition")
        loads = axes.get("total_output_net_capacitance", [])
        if template[0] == "total_output_net_capacitance":
            values = [list(column) for column in zip(*values)]
        if not loads:
            values = [[value] for value in (values[0] if len(values) == 1 else [row[0] for row in values])]
        if len(values) != len(slews) or any(len(row) != max(len(loads), 1) for row in values):
            raise StudyError(f"{where}: the values do not fit the indices")
        return Table(slews, loads, values)

    def arc_group(self, cell, output, related, kind, levels):
        """The one group of the output pin for the related pin whose when holds in levels."""
        where = f"{self.path.name}: {cell} {related} to {output}"
        chosen = []
        for group in self.pin(cell, output).get_groups(kind):
            if plain(group["related_pin"]) != related:
                continue
            when = group["when"]
            if when is None or holds(plain(when), levels, where):
                chosen.append(group)
        if kind == "timing" and len(chosen) > 1:
            # several plain timing groups of one arc hold its two senses: keep the one that fits the function
            sense = self.sense(cell, output, related, levels)
            chosen = [group for group in chosen if plain(group["timing_sense"]) == sense]
        if len(chosen) != 1:
            raise StudyError(f"{where}: {len(chosen)} {kind} groups hold at {levels}, not one")
        return chosen[0], where

    def energy(self, cell, output, related, levels, edge):
        group, where = self.arc_group(cell, output, related, "internal_power", levels)
        tables = group.get_groups(f"{edge}_power")
        if len(tables) != 1:
            raise StudyError(f"{where}: no single {edge}_power table")
        return self.table(tables[0], where).at(SLEW, LOAD, where) * self.joule

    def delay(self, cell, output, related, levels, edge):
        group, where = self.arc_group(cell, output, related, "timing", levels)
        tables = group.get_groups(f"cell_{edge}")
        if len(tables) != 1:
            raise StudyError(f"{where}: no single cell_{edge} table")
        return self.table(tables[0], where).at(SLEW, LOAD, where) * self.second

    def input_energy(self, cell, related, edge):
        """The input pin's own table at the study's slew, or None where the pin has none."""
        groups = self.pin(cell, related).get_groups("internal_power")
        if not groups:
            return None
        where = f"{self.path.name}: {cell} pin {related}"
        tables = [table for group in groups for table in group.get_groups(f"{edge}_power")]
        if len(groups) != 1 or groups[0]["when"] is not None or len(tables) != 1:
            raise StudyError(f"{where}: the pin's internal_power is not one plain {edge}_power table")
        return self.table(tables[0], where).at(SLEW, LOAD, where) * self.joule

    def level(self, cell, output, levels):
        function = self.pin(cell, output)["function"]
        if function is None:
            raise StudyError(f"{self.path}: {cell} pin {output} has no function")
        return holds(plain(function), levels, f"{self.path.name}: {cell} {output}")

    def sense(self, cell, output, related, levels):
        low = self.level(cell, output, {**levels, related: 0})
        high = self.level(cell, output, {**levels, related: 1})
        if low == high:
            return "none"
        return "positive_unate" if high else "negative_unate"


def holds(expression, levels, where):
    """A Liberty boolean expression at the given pin levels, read by the characteriser's own parser."""
    try:
        parsed = Expression(expression)
    except UbchainError as error:
        raise StudyError(f"{where}: {error}") from None
    missing = [name for name in parsed.names() if name not in levels]
    if missing:
        raise StudyError(f"{where}: {expression!r} names {', '.join(missing)}, which has no level here")
    return parsed.value({name: int(level) for name, level in levels.items()})


# deck

@dataclasses.dataclass
class Instance:
    key: str
    kit: str
    arc: Arc
    netlist: Netlist
    levels: dict


def instance_lines(instance):
    arc, key = instance.arc, instance.key
    nodes = []
    for port in instance.netlist.ports:
        if port in SUPPLIES:
            nodes.append("0" if SUPPLIES[port] == "0" else f"supply_{key}")
        elif port == arc.input:
            nodes.append(f"input_{key}")
        elif port in arc.sides:
            nodes.append("high" if arc.sides[port] else "0")
        elif port in arc.outputs:
            nodes.append(f"{port.lower()}_{key}")
        else:
            raise StudyError(f"{instance.netlist.path}: port {port} of {instance.netlist.name} is not a supply, "
                             f"the toggled input, a side input or an output of the arc")
    missing = {"VPWR", "VGND", arc.input, *arc.sides, *arc.outputs} - set(instance.netlist.ports)
    if missing:
        raise StudyError(f"{instance.netlist.path}: {instance.netlist.name} lacks the ports {sorted(missing)}")
    return [f"vsupply_{key} supply_{key} 0 {VDD}",
            f"vinput_{key} input_{key} 0 pwl({ramps()})",
            f"x{key} {' '.join(nodes)} {instance.netlist.name}",
            *(f"cload_{output.lower()}_{key} {output.lower()}_{key} 0 {LOAD:.6g}" for output in arc.outputs)]


def ramps():
    points = [(0, 0), (RISE_AT, 0), (RISE_AT + RAMP, VDD), (FALL_AT, VDD), (FALL_AT + RAMP, 0)]
    return " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points)


def deck(instances, models):
    keys = [instance.key for instance in instances] + ["capacitor"]
    lines = [
        "* kit_energy: supply energy and delay of kit cells at tt_025C_1v80, 100 ps ramp from 20% to 80%, 5 fF",
        f'.lib "{models}" tt',
        f".temp {TEMPERATURE}",
        *(f'.include "{path}"' for path in sorted({str(instance.netlist.path) for instance in instances})),
        f"vhigh high 0 {VDD}",
    ]
    for instance in instances:
        lines += instance_lines(instance)

    # hand-calculated case: 5 fF charged from the supply and discharged to ground through switches
    lines += [
        f"vsupply_capacitor supply_capacitor 0 {VDD}",
        f"vinput_capacitor input_capacitor 0 pwl({ramps()})",
        "scharge supply_capacitor out_capacitor input_capacitor 0 closed_high",
        "sdischarge out_capacitor 0 input_capacitor 0 closed_low",
        f"cload_capacitor out_capacitor 0 {LOAD:.6g}",
        f".model closed_high sw vt={VDD / 2} vh=0 ron=1k roff=1e12",
        f".model closed_low sw vt={VDD / 2} vh=0 ron=1e12 roff=1k",
        OPTIONS,
        ".control",
        "set width=1000",
        "set nobreak",
    ]

    # static power and output levels in both input states
    control = []
    for state, level in (("low", 0), ("high", 1)):
        if level:
            control += [f"alter @vinput_{key}[pwl] = [ 0 {VDD} 1 {VDD} ]" for key in keys]
        control.append("op")
        for instance in instances:
            key = instance.key
            control += figure(f"static_{state}_{key}", f"-i(vsupply_{key}) * {VDD}")
            control += [line for output in instance.arc.outputs
                        for line in figure(f"level_{state}_{key}_{output.lower()}", f"v({output.lower()}_{key})")]
        control += figure(f"static_{state}_capacitor", f"-i(vsupply_capacitor) * {VDD}")
    control += [f"alter @vinput_{key}[pwl] = [ {ramps()} ]" for key in keys]

    # energy of each window and of its tail, and the delays
    control.append(f"tran 1p {END:.6g} 0 1n")
    for key in keys:
        for edge, begin in (("rise", RISE_AT), ("fall", FALL_AT)):
            for name, start, stop in (("charge", begin, begin + WINDOW), ("early", begin, begin + EARLY),
                                      ("tail", begin + WINDOW - TAIL, begin + WINDOW)):
                control += measured(f"{name}_{edge}_{key}", f"integ i(vsupply_{key}) from={start:.6g} to={stop:.6g}")
    for instance in instances:
        key, output = instance.key, instance.arc.outputs[0].lower()
        for edge, begin in (("rise", RISE_AT), ("fall", FALL_AT)):
            way = "rise" if instance.levels[output.upper()][edge] else "fall"
            control += measured(f"delay_{edge}_{key}",
                                f"trig v(input_{key}) val={VDD / 2} td={begin - RISE_AT / 2:.6g} {edge}=1 "
                                f"targ v({output}_{key}) val={VDD / 2} td={begin - RISE_AT / 2:.6g} {way}=1")
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


def figure(name, expression):
    return [f"let {name} = {expression}", f'echo "FIGURE {name} $&{name}"']


def measured(name, command):
    return [f"meas tran {name} {command}", f'echo "FIGURE {name} $&{name}"']


def simulate(folder, text):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    path = folder / "energy.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    begin = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    seconds = time.monotonic() - begin
    (folder / "energy.log").write_text(done.stdout)
    figures = {}
    for line in done.stdout.splitlines():
        found = re.match(r"\s*FIGURE (\S+)(?: (.*))?$", line)
        if found:
            figures[found[1]] = (found[2] or "").strip()
        elif FATAL.search(line):
            raise StudyError(f"ngspice failed: {line.strip()} (see {folder / 'energy.log'})")
    if done.returncode:
        raise StudyError(f"ngspice stopped with status {done.returncode} (see {folder / 'energy.log'})")
    return figures, seconds


def value(figures, name, folder):
    raw = figures.get(name)
    if raw is None:
        raise StudyError(f"ngspice never printed {name} (see {folder / 'energy.log'})")
    if not NUMBER.fullmatch(raw) or not math.isfinite(float(raw)):
        raise StudyError(f"ngspice printed {name} as {raw!r}, which is not a number (see {folder / 'energy.log'})")
    return float(raw)


# figures

@dataclasses.dataclass
class Edge:
    name: str
    supply: float
    early: float
    outputs: int
    liberty: float
    delay: float
    liberty_delay: float
    input_table: object
    by_output: dict

    @property
    def comparable(self):
        return self.supply - self.outputs * LOAD * VDD ** 2 / 2

    @property
    def liberty_supply(self):
        return self.liberty + self.outputs * LOAD * VDD ** 2 / 2


def window_energy(figures, edge, key, final, folder):
    """(supply energy of the window, of its first EARLY), each less static power, once the window's tail is
    found static."""
    static = value(figures, f"static_{final}_{key}", folder)
    energy = -value(figures, f"charge_{edge}_{key}", folder) * VDD - static * WINDOW
    early = -value(figures, f"early_{edge}_{key}", folder) * VDD - static * EARLY
    current = (-value(figures, f"tail_{edge}_{key}", folder) * VDD - static * TAIL) / TAIL / VDD
    if abs(current) > SETTLED_CURRENT:
        raise StudyError(f"{key}: over the last {TAIL * 1e9:g} ns of the {edge} window the supply current is "
                         f"{current * 1e9:.3g} nA from static, more than {SETTLED_CURRENT * 1e9:g} nA, "
                         f"so the window is too short")
    return energy, early


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    line = lambda row: "  ".join(str(cell).rjust(width) if column else str(cell).ljust(width)
                                 for column, (cell, width) in enumerate(zip(row, widths)))
    return [line(header)] + [line(row) for row in rows]


def fj(joules, places=2):
    femtojoules = joules * 1e15
    # a tail that rounds to zero from below prints without its sign
    if abs(femtojoules) < 0.5 * 10 ** -places:
        femtojoules = 0.0
    return f"{femtojoules:.{places}f}"


def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def ratio(top, bottom, what):
    if bottom <= 0:
        raise StudyError(f"{what}: the simulated energy is {fj(bottom)} fJ, so no ratio can be taken")
    return f"{top / bottom:.2f}"


def edge_ratio(edge):
    # an inverter's falling output hands the pull-up's gate charge back to VPWR, so there only the difference counts
    if edge.supply <= 0:
        return "sim below zero"
    return f"{edge.liberty_supply / edge.supply:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit Liberty energies against simulation")
    parser.add_argument("folder", type=Path, help="run folder, holding hs/, hd/ and hd_magic/ netlists")
    parser.add_argument("--cells", nargs="+", default=[arc.cell for arc in ARCS])
    parser.add_argument("--command", default="study/kit_energy/run.sh")
    options = parser.parse_args(argv)
    try:
        print("\n".join(study(options.folder, options.cells, options.command)))
    except StudyError as error:
        print(f"kit_energy: {error}", file=sys.stderr)
        return 1
    return 0


def study(folder, cells, command):
    folder = folder.resolve()
    arcs = [arc for arc in ARCS if arc.cell in cells]
    unknown = set(cells) - {arc.cell for arc in arcs}
    if unknown:
        raise StudyError(f"no arc is defined for {sorted(unknown)}")
    models = environment_path("PDK_ROOT", "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    paths = liberty_paths()
    libraries = {kit: Library(path, [kit_cell(kit, arc.cell) for arc in arcs]) for kit, path in paths.items()}

    # extraction: hs from the Magic script, hd from signoff extract, with the script's hd netlists beside them
    instances, extraction = [], []
    for arc in arcs:
        for kit in ("hd", "hs"):
            name = kit_cell(kit, arc.cell)
            netlist = read_netlist(folder / kit / f"{name}.spice", name)
            library = libraries[kit]
            levels = {}
            for output in arc.outputs:
                levels[output] = {edge: library.level(name, output, {**arc.sides, arc.input: int(edge == "rise")})
                                  for edge in ("rise", "fall")}
                if levels[output]["rise"] == levels[output]["fall"]:
                    raise StudyError(f"{name}: {output} does not toggle with {arc.input} at {arc.sides}")
            instances.append(Instance(f"{kit}_{arc.cell}", kit, arc, netlist, levels))
            if kit == "hd":
                script = read_netlist(folder / "hd_magic" / f"{name}.spice", name)
                apart = abs(script.wiring - netlist.wiring) > EXTRACTION_TOLERANCE * netlist.wiring
                if script.devices != netlist.devices or apart:
                    raise StudyError(f"{name}: the Magic script gives {script.devices} devices and "
                                     f"{script.wiring * 1e15:.4g} fF, signoff extract {netlist.devices} and "
                                     f"{netlist.wiring * 1e15:.4g} fF")
                extraction.append([name, str(netlist.devices), f"{netlist.wiring * 1e15:.3f}",
                                   str(script.devices), f"{script.wiring * 1e15:.3f}"])
            else:
                extraction.append([name, "", "", str(netlist.devices), f"{netlist.wiring * 1e15:.3f}"])

    figures, seconds = simulate(folder, deck(instances, models))

    # the logic of every instance at both operating points
    for instance in instances:
        for state, edge in (("low", "fall"), ("high", "rise")):
            for output in instance.arc.outputs:
                volts = value(figures, f"level_{state}_{instance.key}_{output.lower()}", folder)
                wanted = VDD * instance.levels[output][edge]
                if abs(volts - wanted) > 0.1 * VDD:
                    raise StudyError(f"{instance.netlist.name}: {output} sits at {volts:.3g} V with "
                                     f"{instance.arc.input} {state}, where the Liberty's function gives {wanted:g} V")

    # hand-calculated case
    capacitor = {}
    for edge, final in (("rise", "high"), ("fall", "low")):
        capacitor[edge], _ = window_energy(figures, edge, "capacitor", final, folder)
    expected = LOAD * VDD ** 2
    bound = CAPACITOR_TOLERANCE * expected
    if abs(capacitor["rise"] - expected) > bound or abs(capacitor["fall"]) > bound:
        raise StudyError(f"the 5 fF check gives {fj(capacitor['rise'])} fJ and {fj(capacitor['fall'])} fJ, "
                         f"not {fj(expected)} fJ and 0, so the energy integral is wrong")

    results = []
    for instance in instances:
        library, name, arc = libraries[instance.kit], instance.netlist.name, instance.arc
        edges = []
        for edge, final in (("rise", "high"), ("fall", "low")):
            supply, early = window_energy(figures, edge, instance.key, final, folder)
            levels = {**arc.sides, arc.input: int(edge == "rise")}
            by_output = {}
            for output in arc.outputs:
                way = "rise" if instance.levels[output][edge] else "fall"
                by_output[f"{output} {way}"] = library.energy(name, output, arc.input, levels, way)
            liberty = sum(by_output.values())
            timed = arc.outputs[0]
            way = "rise" if instance.levels[timed][edge] else "fall"
            edges.append(Edge(f"{arc.input} {edge}, {timed} {way}", supply, early, len(arc.outputs), liberty,
                              value(figures, f"delay_{edge}_{instance.key}", folder),
                              library.delay(name, timed, arc.input, levels, way),
                              library.input_energy(name, arc.input, edge), by_output))
        results.append((instance, edges))

    return report(command, results, extraction, capacitor, seconds)


def report(command, results, extraction, capacitor, seconds):
    arcs = []
    for instance, _ in results:
        if instance.arc not in arcs:
            arcs.append(instance.arc)
    out = [f"figures written by {command}, run from the repository's root",
           "",
           f"tt_025C_1v80: combined models (section tt), {VDD} V, {TEMPERATURE} C, one ngspice thread",
           f"input: straight ramp, {SLEW * 1e12:.0f} ps from 20% to 80% ({RAMP * 1e12:.1f} ps rail to rail), "
           f"rising at {RISE_AT * 1e9:g} ns and falling at {FALL_AT * 1e9:g} ns",
           f"load: {LOAD * 1e15:g} fF on every output; side inputs tied to the rails",
           f"energy: VPWR and VPB together, over {WINDOW * 1e9:g} ns from the start of each ramp, less the static "
           f"power of the state after the edge",
           f"window check: over the last {TAIL * 1e9:g} ns of every window the mean supply current is within "
           f"{SETTLED_CURRENT * 1e9:g} nA of the static current",
           f"comparable: supply energy less CV2/2 ({fj(LOAD * VDD ** 2 / 2)} fJ) for each output edge, as the kit's "
           f"internal_power tables are made",
           f"liberty: rise_power, fall_power, cell_rise and cell_fall at {SLEW * 1e12:.0f} ps and {LOAD * 1e15:g} fF, "
           f"interpolated bilinearly; the when that matches the side inputs",
           "",
           "check of the integral: 5 fF charged from 1.8 V and discharged to ground through a 1 kohm switch",
           f"  supply energy as it charges: {fj(capacitor['rise'], 3)} fJ (CV2 = {fj(LOAD * VDD ** 2, 3)} fJ)",
           f"  supply energy as it discharges: {fj(capacitor['fall'], 3)} fJ (expected 0)",
           "",
           "arcs: the toggled input, its outputs and the side inputs of the bench in benches/ that uses the cell",
           *table(["kit cell", "input", "outputs", "side inputs", "bench"],
                  [[arc.cell, arc.input, " ".join(arc.outputs),
                    " ".join(f"{pin}={level}" for pin, level in arc.sides.items()) or "none", arc.bench]
                   for arc in arcs]),
           "",
           "netlists: hd from signoff extract, hs from extract.tcl; the script's hd netlists agree with signoff's",
           *table(["kit cell", "devices (signoff)", "wiring fF (signoff)", "devices (extract.tcl)",
                   "wiring fF (extract.tcl)"], extraction),
           ""]

    rows = []
    for instance, edges in results:
        for edge in edges:
            rows.append([instance.netlist.name, edge.name, ps(edge.delay), ps(edge.liberty_delay),
                         f"{edge.liberty_delay / edge.delay:.2f}"])
    out += ["delays (ps)", *table(["kit cell", "edge", "simulated", "liberty", "liberty/sim"], rows), ""]

    rows = []
    for instance, edges in results:
        for edge in edges:
            rows.append([instance.netlist.name, edge.name, fj(edge.supply), fj(edge.supply - edge.early),
                         fj(edge.comparable), fj(edge.liberty),
                         fj(edge.liberty_supply), fj(edge.liberty - edge.comparable), edge_ratio(edge)])
    out += ["energy of each edge (fJ); ha_1 counts COUT and SUM, both loaded",
            *table(["kit cell", "edge", "supply", f"after {EARLY * 1e9:g} ns", "sim less CV2/2", "liberty",
                    "liberty plus CV2/2",
                    "liberty - sim", "liberty/sim (supply)"], rows), ""]

    rows = []
    for instance, edges in results:
        supply = sum(edge.supply for edge in edges)
        charge = edges[0].outputs * LOAD * VDD ** 2
        liberty = sum(edge.liberty for edge in edges)
        rows.append([instance.netlist.name, fj(supply), fj(supply - charge), fj(liberty), fj(liberty + charge),
                     ratio(liberty, supply - charge, instance.netlist.name),
                     ratio(liberty + charge, supply, instance.netlist.name)])
    out += ["energy of a cycle (fJ)",
            *table(["kit cell", "supply", "sim less CV2", "liberty", "liberty plus CV2", "liberty/sim",
                    "liberty/sim (supply)"], rows), ""]

    rows = []
    for instance, edges in results:
        if len(instance.arc.outputs) > 1:
            for edge in edges:
                rows.append([instance.netlist.name, edge.name,
                             *(f"{output} {fj(energy)}" for output, energy in edge.by_output.items())])
    if rows:
        out += ["the liberty column of cells with two outputs, by output (fJ)",
                *table(["kit cell", "edge", "first output", "second output"], rows), ""]

    rows = []
    for instance, edges in results:
        rise, fall = (edge.input_table for edge in edges)
        if rise is None:
            continue
        rows.append([instance.netlist.name, instance.arc.input, fj(rise), fj(fall), fj(rise + fall)])
    out += ["the toggled input pin's own internal_power at 100 ps (fJ), outside the comparison above",
            *table(["kit cell", "pin", "rise", "fall", "cycle"], rows), ""]

    out.append(f"ngspice: one session, {seconds:.1f} s")
    return out


if __name__ == "__main__":
    sys.exit(main())
