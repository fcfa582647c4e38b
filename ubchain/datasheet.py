import csv
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ubchain import ROOT, UbchainError, cores, pending
from ubchain.build import CELLS
from ubchain.char import liberty
from ubchain.char.liberty import text
from ubchain.check import PROJECT_CONFIG, VERDICTS, from_root, project_config
from ubchain import compare
from ubchain.compare import LIMITS, TYPICAL, corners
from ubchain.functions import NO_LOGIC
from ubchain.layout import Template, load_rules

PAGES = ROOT / "doc" / "datasheets"
SPREAD_LIMIT = 0.25
HD = "sky130_fd_sc_hd"
HS = "sky130_fd_sc_hs"

# corners that make char writes, with the Verilog; make corners writes the others
CHAR_CORNERS = ("tt_025C_1v80", "ss_125C_1v60")

# table variables read as slew and as load
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# comparable kit cell and the pin each ubchain pin plays in it
KIT = {
    "INV_1": [("inv_1", {"A": "A", "Y": "Y"})],
    "CARRYN_1": [("maj3_1", {"A": "A", "B": "B", "CI": "C", "CON": "X"})],
    "INCB_1": [("ha_1", {"A": "A", "CI": "B", "S": "SUM", "CO": "COUT"})],
    "PRIOB_1": [("and2_1", {"REQ": "A", "EN_IN": "B", "GRANT": "X"}),
                ("and2b_1", {"REQ": "A_N", "EN_IN": "B", "EN_OUT": "X"})],
    "GPC_1": [("a21o_1", {"PH": "A1", "GL": "A2", "GH": "B1", "G": "X"})],
    "CARRYN_2": [("maj3_2", {"A": "A", "B": "B", "CI": "C", "CON": "X"})],
    "INV_4": [("inv_4", {"A": "A", "Y": "Y"})],
    "TIEHL": [("conb_1", {"HI": "HI", "LO": "LO"})],
    "BUF_2": [("buf_2", {"A": "A", "X": "X"})],
    "TAP": [("tapvpwrvgnd_1", {})],
    "FILL_1": [("fill_1", {})],
}

# the arc each plot draws: the one the cell's chain or block path runs through
PLOTTED = {"INV_1": ("A", "Y"), "CARRYN_1": ("CI", "CON"), "INCB_1": ("CI", "CO"), "PRIOB_1": ("EN_IN", "EN_OUT"),
           "GPC_1": ("GL", "G"), "CARRYN_2": ("CI", "CON"), "INV_4": ("A", "Y"), "BUF_2": ("A", "X")}

ROLE = {
    "INV_1": "an inverter",
    "CARRYN_1": "an inverting majority gate, the carry of a full adder in one stage",
    "INCB_1": "a half adder for incrementers: sum and carry of A and CI",
    "PRIOB_1": "one bit of a priority chain: GRANT to the first request, EN_OUT to the bits after it",
    "GPC_1": "a group generate and propagate cell for carry look-ahead",
    "CARRYN_2": "the inverting majority gate at twice CARRYN_1's drive",
    "INV_4": "an inverter at four times INV_1's drive",
    "TIEHL": "a tie cell with a high and a low output",
    "BUF_2": "a buffer at twice the unit drive",
    "TAP": "the well tap: it ties the n-well to VPWR and the substrate to VGND",
    "FILL_1": "a filler of one site",
}

UNITS = {"time": {"1ns": 1000.0, "1ps": 1.0}, "leakage": {"1nW": 1.0, "1uW": 1000.0, "1mW": 1e6, "1pW": 0.001},
         "capacitance": {"pf": 1000.0, "ff": 1.0}, "voltage": {"1V": 1.0}}


# liberty

def rises(axis):
    return len(axis) >= 2 and all(math.isfinite(value) for value in axis) and all(
        later > earlier for earlier, later in zip(axis, axis[1:]))


@dataclass
class Table:
    slews: list
    loads: list
    values: list
    where: str = "a table"

    def __post_init__(self):
        for axis, what, unit in ((self.slews, "slew", "ps"), (self.loads, "load", "fF")):
            if not rises(axis):
                raise UbchainError(f"datasheet: {self.where} has the {what} index "
                                   f"{', '.join(f'{value:g}' for value in axis) or '(none)'} {unit}, which must hold "
                                   "two or more finite values, each above the one before")
        if len(self.values) != len(self.slews) or any(len(line) != len(self.loads) for line in self.values):
            raise UbchainError(f"datasheet: {self.where} has {len(self.values)} rows of "
                               f"{'/'.join(str(len(line)) for line in self.values)} values for {len(self.slews)} "
                               f"slews by {len(self.loads)} loads")
        if not all(math.isfinite(value) for line in self.values for value in line):
            raise UbchainError(f"datasheet: {self.where} holds a value that is not finite")

    def bracket(self, axis, point, what):
        """The index below the point and the share of the step to the next one."""
        if not axis[0] <= point <= axis[-1]:
            raise UbchainError(f"datasheet: {self.where}: the {what} {point:g} lies outside the table's index "
                               f"{axis[0]:g} to {axis[-1]:g}")
        for index in range(len(axis) - 1):
            if axis[index] <= point <= axis[index + 1]:
                return index, (point - axis[index]) / (axis[index + 1] - axis[index])
        raise UbchainError(f"datasheet: {self.where}: no step of the {what} index holds {point:g}")

    def at(self, slew, load):
        """Bilinear interpolation inside the table, as a timer reads it."""
        row, s = self.bracket(self.slews, slew, "slew")
        column, c = self.bracket(self.loads, load, "load")
        values = self.values
        return ((1 - s) * (1 - c) * values[row][column] + s * (1 - c) * values[row + 1][column]
                + (1 - s) * c * values[row][column + 1] + s * c * values[row + 1][column + 1])


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    tables: dict = field(default_factory=dict)
    where: str = ""


@dataclass
class CellData:
    name: str
    area: float
    leakage: float
    pins: dict
    arcs: dict


def numbers(values, where, what):
    try:
        return [float(value) for value in values]
    except (TypeError, ValueError):
        raise UbchainError(f"datasheet: {where} has a {what} that is not a number") from None


def table_of(group, templates, scale, time, farads, where):
    """A table in ps and fF, whatever the library's units and the order of its template's variables."""
    name = text(group.args[0]) if group.args else ""
    if name not in templates:
        raise UbchainError(f"datasheet: {where} names the template {name or '(none)'}, which the library does not "
                           "define, so its slew and load cannot be told apart")
    template = templates[name]
    variables = [None if template[key] is None else text(template[key]) for key in ("variable_1", "variable_2")]
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        transposed = False
    elif variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        transposed = True
    else:
        named = " and ".join(variable for variable in variables if variable)
        raise UbchainError(f"datasheet: {where} uses the template {name}, whose variables are {named}; only a table "
                           "of input slew and output load is read")
    axes = []
    for index in ("index_1", "index_2"):
        if group[index] is not None:
            axes.append(numbers(group.get_array(index)[0], where, index))
        elif template[index] is not None:
            axes.append(numbers(template.get_array(index)[0], f"{where}'s template {name}", index))
        else:
            raise UbchainError(f"datasheet: {where} and its template {name} give no {index}")
    if group["values"] is None:
        raise UbchainError(f"datasheet: {where} has no values")
    values = [numbers(line, where, "value") for line in group.get_array("values")]
    first, second = axes
    if transposed:
        first, second = second, first
        if not all(len(line) == len(values) for line in values):
            raise UbchainError(f"datasheet: {where} has rows of unequal length")
        values = [list(line) for line in zip(*values)]
    return Table([value * time for value in first], [value * farads for value in second],
                 [[value * scale for value in line] for line in values], where)


def combined(groups, kind, templates, scale, time, farads, where):
    """The when-less table of an arc, or the worst of its state tables where it has none."""
    tables = [(group, child) for group in groups for child in group.get_groups(kind)]
    if not tables:
        return None
    plain = [child for group, child in tables if group["when"] is None]
    if plain:
        return table_of(plain[0], templates, scale, time, farads, f"{where} {kind}")
    found = [table_of(child, templates, scale, time, farads, f"{where} {kind} when {text(group['when'])}")
             for group, child in tables]
    first = found[0]
    if any(table.slews != first.slews or table.loads != first.loads for table in found):
        raise UbchainError(f"datasheet: the state tables of {where} {kind} have different indices")
    values = [[max(table.values[i][j] for table in found) for j in range(len(first.loads))]
              for i in range(len(first.slews))]
    return Table(first.slews, first.loads, values, f"{where} {kind}")


def scales(library, path):
    """(time, load, leakage, energy) of a library's units in ps, fF, nW and fJ."""
    def unit(kind, value):
        key = text(value)
        if key not in UNITS[kind]:
            raise UbchainError(f"datasheet: {path} gives the {kind} unit {key}, which is not read")
        return UNITS[kind][key]

    capacitance = library["capacitive_load_unit"]
    if not isinstance(capacitance, list) or len(capacitance) != 2:
        raise UbchainError(f"datasheet: {path} has no capacitive_load_unit")
    farads = float(capacitance[0]) * unit("capacitance", capacitance[1])
    time = unit("time", library["time_unit"])
    leakage = unit("leakage", library["leakage_power_unit"])
    volts = unit("voltage", library["voltage_unit"])
    # internal energy tables are in the load unit times the voltage unit squared: fF V^2 is fJ
    return time, farads, leakage, farads * volts * volts


def templates_of(library):
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            templates[text(group.args[0])] = group
    return templates


def read_library(path, names):
    """The figures of the named cells in one Liberty file, in ps, fF, fJ and nW."""
    try:
        library = liberty.read(path)
    except UbchainError as error:
        raise UbchainError(f"datasheet: {error}") from None
    time, farads, leakage, energy = scales(library, path)
    templates = templates_of(library)

    cells = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        if name not in names:
            continue
        pins, arcs = {}, {}
        for pin in cell.get_groups("pin"):
            pin_name = text(pin.args[0])
            direction = text(pin["direction"])
            load = pin["capacitance"]
            function = pin["function"]
            pins[pin_name] = (direction, None if load is None else float(load) * farads,
                              None if function is None else text(function))
            if direction != "output":
                continue
            related = {}
            for kind in ("timing", "internal_power"):
                for group in pin.get_groups(kind):
                    if group["related_pin"] is None:
                        raise UbchainError(f"datasheet: {path}: {name} pin {pin_name} has a {kind} group with no "
                                           "related_pin")
                    related.setdefault((kind, text(group["related_pin"])), []).append(group)
            for (kind, source), groups in sorted(related.items()):
                where = f"{path}: {name} {source} to {pin_name}"
                arc = arcs.setdefault((source, pin_name), Arc(source, pin_name, "", where=where))
                if kind == "timing":
                    arc.sense = text(groups[0]["timing_sense"])
                    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        arc.tables[table] = combined(groups, table, templates, time, time, farads, where)
                else:
                    for table in ("rise_power", "fall_power"):
                        arc.tables[table] = combined(groups, table, templates, energy, time, farads, where)
        area = cell["area"]
        leak = cell["cell_leakage_power"]
        if area is None:
            raise UbchainError(f"datasheet: {path} gives {name} no area")
        # a cell without logic may state no leakage
        cells[name] = CellData(name, float(area), None if leak is None else float(leak) * leakage, pins, arcs)
    return cells


# figures

def middle(cell):
    """The middle point of the cell's first delay table: the slew and load every figure is read at."""
    for arc in cell.arcs.values():
        table = arc.tables.get("cell_rise")
        if table:
            return table.slews[len(table.slews) // 2], table.loads[len(table.loads) // 2]
    return None


def figure(arc, kind, point):
    table = arc.tables.get(kind)
    if table is None:
        raise UbchainError(f"datasheet: {arc.where or f'{arc.related} to {arc.output}'} has no {kind} table")
    return table.at(*point)


def input_edge(sense, output_edge):
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    return None


def kit_edge(arc, kit_arc, edge):
    """The kit's output edge for the same input edge, or the same output edge for a non-unate arc."""
    given = input_edge(arc.sense, edge)
    if given is None or kit_arc.sense not in ("positive_unate", "negative_unate"):
        return edge
    return given if kit_arc.sense == "positive_unate" else ("fall" if given == "rise" else "rise")


def arc_figures(arc, beside, point):
    """Delays and slews in the order rise, fall of beside's output (of arc's own without it), and the cycle energy."""
    edges = [kit_edge(beside, arc, edge) for edge in ("rise", "fall")] if beside else ["rise", "fall"]
    return {"delay": [figure(arc, f"cell_{edge}", point) for edge in edges],
            "slew": [figure(arc, f"{edge}_transition", point) for edge in edges],
            "energy": sum(figure(arc, f"{edge}_power", point) for edge in ("rise", "fall"))}


def pair(values):
    return " / ".join(number(value) for value in values)


def spread(name, rise, fall):
    """|rise - fall| over the larger delay."""
    if rise is None or fall is None:
        raise UbchainError(f"datasheet: {name} lacks its {'rise' if rise is None else 'fall'} delay")
    larger = max(rise, fall)
    if larger <= 0:
        raise UbchainError(f"datasheet: {name} has no positive delay")
    return abs(rise - fall) / larger


def spread_misses(arcs, limit=SPREAD_LIMIT):
    """Arcs whose rise and fall delays differ by more than the limit of the larger: (arc, rise, fall, spread)."""
    misses = []
    for name, rise, fall in arcs:
        share = spread(name, rise, fall)
        if share > limit:
            misses.append((name, rise, fall, share))
    return misses


def number(value, digits=3):
    if value is None or not math.isfinite(value):
        raise UbchainError(f"datasheet: a figure to print is {value}")
    if value == 0:
        return "0"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{places}f}"


def ratio(ours, theirs):
    if not theirs:
        raise UbchainError(f"datasheet: a ratio to {theirs} cannot be printed")
    return number(ours / theirs)


def measured(figures, key, run):
    """One figure of a signoff run, which must be a number."""
    value = figures.get(key)
    if value is None:
        raise UbchainError(f"datasheet: {run} gives no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UbchainError(f"datasheet: {run} gives {key} as {value!r}, which is not a number")
    return float(value)


# pages

def rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def kit_arc_for(name, arc, kit_cells, library):
    """The comparable kit cell and its arc, or (None, None) where the kit cell has no pin for the arc."""
    for kit_name, pins in KIT[name]:
        if arc.related in pins and arc.output in pins:
            kit = kit_cells.get(kit_name)
            if kit is None:
                raise UbchainError(f"datasheet: {library} has no cell {kit_name}")
            kit_arc = kit.arcs.get((pins[arc.related], pins[arc.output]))
            if kit_arc is None:
                raise UbchainError(f"datasheet: {kit_name} of {library} has no arc "
                                   f"{pins[arc.related]} to {pins[arc.output]}")
            return kit_name, kit_arc
    return None, None


def beside(kit_name, kit_arc, arc, ours, point):
    """The kit's columns of an arc row: cell, delays, slower-edge ratio, energy and its ratio."""
    if kit_arc is None:
        return ("no comparable arc", "", "", "", "")
    theirs = arc_figures(kit_arc, arc, point)
    return (kit_name, pair(theirs["delay"]), ratio(max(ours["delay"]), max(theirs["delay"])),
            number(theirs["energy"]), ratio(ours["energy"], theirs["energy"]))


def kit_spread(name, arc, kit_cells, library, point):
    kit_name, kit_arc = kit_arc_for(name, arc, kit_cells, library)
    if kit_arc is None:
        return "no comparable arc"
    share = spread(f"{kit_name} of {library}, {kit_arc.related} to {kit_arc.output}",
                   figure(kit_arc, "cell_rise", point), figure(kit_arc, "cell_fall", point))
    return f"{share:.1%} ({kit_name})"


def bench_key(row, corner):
    return f"spec.{row}.{corner}"


def bench_rows():
    """Each cell that a bench stands in for: its bench, and the rows of the specification that read that bench."""
    config = project_config()
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UbchainError(f"datasheet: cannot read {LIMITS.relative_to(ROOT)}: {error}") from None
    rows = limits.get("spec", []) + config.get("spec", [])
    benches = {}
    for entry in config.get("cell", []):
        if "bench" not in entry:
            continue
        bench = entry["bench"]
        judged = [row for row in rows if str(row.get("figure", "")).startswith(f"{bench}.")]
        if not judged:
            raise UbchainError(f"datasheet: no row of the specification reads {entry['name']}'s bench {bench}")
        benches[entry["name"]] = (bench, judged)
    lacking = [name for name in NO_LOGIC if name not in benches]
    if lacking:
        raise UbchainError(f"datasheet: {PROJECT_CONFIG.relative_to(ROOT)} gives {', '.join(lacking)} no bench")
    return benches


def bench_command(benches):
    names = list(dict.fromkeys(bench for bench, rows in benches.values()))
    return ["signoff", "sim", from_root(PROJECT_CONFIG), *names]


def page(name, ours, hd, hs, signoff_figures, corner_names, plot, kit_energy=None):
    """ours: {corner: CellData}; hd: {corner: {kit name: CellData}} at the corners the kit ships; hs: {kit: CellData};
    signoff_figures: area and wiring from signoff's lvs and pex, and each bench row at each corner from signoff sim;
    kit_energy: study/kit_energy's ratios, read from its figures where not given."""
    typical = ours[TYPICAL]
    point = middle(typical)
    kit_names = [kit_name for kit_name, pins in KIT[name]]
    lines = [f".. written by ubchain datasheet from ubchain's Liberty, signoff's lvs, pex and bench runs and the "
             "kit's Liberty; do not edit", "", name, "=" * len(name), ""]

    area = measured(signoff_figures, f"{name}.area_um2", "signoff's lvs report")
    wiring = measured(signoff_figures, f"{name}.wiring_fF", "signoff's pex report")
    template = Template(load_rules())
    sites = round(area / template.height / template.site)
    functions = [f"{pin} = {function}" for pin, (direction, load, function) in typical.pins.items()
                 if direction == "output" and function]
    lines += [f"{name} is {ROLE[name]}." + (f" Its function is {', '.join(functions)}." if functions else ""),
              "", f"It is {sites} site{'s' if sites != 1 else ''} wide, {area:.4f} um² (signoff lvs), with "
              f"{number(wiring)} fF of extracted wiring (signoff pex)."]
    kit_line = []
    for kit_name in kit_names:
        kit = hd.get(TYPICAL, {}).get(kit_name)
        if kit is None:
            kit_line.append(f"{HD}__{kit_name} has no Liberty entry, so it is compared by name only")
        else:
            kit_line.append(f"{HD}__{kit_name} is {kit.area:.4f} um², and {name} is {ratio(area, kit.area)} of it")
    lines += ["The comparable kit cell " + "; ".join(kit_line) + ".", ""]

    pins = []
    for pin, (direction, load, function) in typical.pins.items():
        if direction == "input" and load is None:
            raise UbchainError(f"datasheet: the {TYPICAL} Liberty gives {name}'s input {pin} no capacitance")
        pins.append([pin, direction, "" if load is None else number(load), function or ""])
    if pins:
        lines += rst_table("Pins at tt_025C_1v80", ["Pin", "Direction", "Capacitance (fF)", "Function"], pins)

    arcs = [arc for arc in typical.arcs.values() if arc.tables.get("cell_rise")]
    if point and arcs:
        slew, load = point
        lines += [f"Every figure below comes from the Liberty of ubchain char and of the kit, read at the middle "
                  f"point of the tables, {number(slew)} ps input slew "
                  f"(20 to 80%) and {number(load)} fF load. Energy is the internal energy of a rising and a "
                  "falling output together, from the Liberty's internal_power tables. The kit's delays are those "
                  "of the same input edges, and a delay ratio compares the slower edges.", ""]
        rows = []
        for corner in corner_names:
            for arc in arcs:
                mine = ours[corner].arcs.get((arc.related, arc.output))
                if mine is None:
                    raise UbchainError(f"datasheet: the {corner} Liberty gives {name} no arc {arc.related} to "
                                       f"{arc.output}")
                ours_figures = arc_figures(mine, None, point)
                if corner in hd:
                    kit_name, kit_arc = kit_arc_for(name, arc, hd[corner], f"{HD} at {corner}")
                    kit = beside(kit_name, kit_arc, mine, ours_figures, point)
                else:
                    kit = ("no kit Liberty", "", "", "", "")
                rows.append([corner, f"{arc.related} to {arc.output}", pair(ours_figures["delay"]),
                             pair(ours_figures["slew"]), number(ours_figures["energy"]), *kit])
        lines += rst_table(f"Arcs beside {HD} (ratio: ubchain over the kit)",
                           ["Corner", "Arc", "Delay rise / fall (ps)", "Slew rise / fall (ps)", "Energy (fJ)",
                            "Kit cell", "Kit delay (ps)", "Delay ratio", "Kit energy (fJ)", "Energy ratio"], rows)
        missing = [corner for corner in corner_names if corner not in hd]
        if missing:
            lines += [f"The kit ships no Liberty of {HD} at {' and '.join(missing)}, so those rows have no kit "
                      "figure.", ""]

        rows = []
        for arc in arcs:
            ours_figures = arc_figures(arc, None, point)
            kit_name, kit_arc = kit_arc_for(name, arc, hs, HS)
            kit = beside(kit_name, kit_arc, arc, ours_figures, point)
            rows.append([f"{arc.related} to {arc.output}", pair(ours_figures["delay"]), number(ours_figures["energy"]),
                         *kit])
        lines += rst_table(f"Arcs beside {HS} at tt_025C_1v80, its only full-voltage corner",
                           ["Arc", "Delay rise / fall (ps)", "Energy (fJ)", "Kit cell", "Kit delay (ps)",
                            "Delay ratio", "Kit energy (fJ)", "Energy ratio"], rows)
        ratios = compare.kit_energy_ratios() if kit_energy is None else kit_energy
        rows = [[kit_name] + [f"{compare.kit_energy_ratio(ratios, f'{library}__{kit_name}'):.2f}"
                              for library in (HD, HS)] for kit_name, pins in KIT[name] if pins]
        lines += [f"The kit's Liberty energies are not all reproduced by simulation of the kit's own cells, "
                  f"extracted from its layout, at {TYPICAL}, 100 ps and 5 fF (study/kit_energy). The table gives "
                  "each kit Liberty's internal energy a cycle over the simulated one. An energy ratio above is "
                  "set against the kit's Liberty, so it is only as true as that Liberty. Energy is judged by "
                  "signoff's benches, which simulate the kit's extracted circuits.", ""]
        lines += rst_table("Kit Liberty energy over simulation, a cycle", ["Kit cell", HD, HS], rows)

    if name in NO_LOGIC:
        benches = bench_rows()
        bench, rows = benches[name]
        lines += [f"{name} has no logic, so the Liberty states no leakage for it. In its place, signoff's bench "
                  f"{bench} is run on the extracted layout at every corner ({' '.join(bench_command(benches))}).", ""]
        for row in rows:
            unit = f" ({row['unit']})" if row.get("unit") else ""
            values = [[corner, number(measured(signoff_figures, bench_key(row["name"], corner),
                                               f"signoff sim's bench {bench}"))] for corner in corner_names]
            lines += rst_table(row.get("about", row["name"]), ["Corner", f"{row['name']}{unit}"], values)
    else:
        rows = []
        for corner in corner_names:
            leak = ours[corner].leakage
            if leak is None:
                raise UbchainError(f"datasheet: the {corner} Liberty gives {name} no cell_leakage_power")
            for kit_name in kit_names:
                kit_figures = ["no kit Liberty", ""]
                if corner in hd:
                    kit = hd[corner].get(kit_name)
                    if kit is None or kit.leakage is None:
                        raise UbchainError(f"datasheet: {HD} at {corner} gives no leakage of {kit_name}")
                    kit_figures = [number(kit.leakage), ratio(leak, kit.leakage)]
                hs_figures = ["", ""]
                if corner == TYPICAL:
                    kit = hs.get(kit_name)
                    if kit is None or kit.leakage is None:
                        raise UbchainError(f"datasheet: {HS} gives no leakage of {kit_name}")
                    hs_figures = [number(kit.leakage), ratio(leak, kit.leakage)]
                rows.append([corner, number(leak), kit_name, *kit_figures, *hs_figures])
        lines += rst_table("Leakage, the Liberty's cell_leakage_power",
                           ["Corner", "Leakage (nW)", "Kit cell", f"{HD} (nW)", "Ratio", f"{HS} (nW)", "Ratio"], rows)
        lines += [f"The pull-up devices of {HD} are pfet_01v8_hvt, while {HS} and ubchain use pfet_01v8, so "
                  f"leakage and pull-up speed compare like for like only with {HS}. The kit's sky130hs "
                  f"platform holds a Liberty of {HS} at tt_025C_1v80 alone, so the other corners have no {HS} "
                  "figure.", ""]

    if plot:
        lines += [f".. image:: {name}.svg", f"   :alt: delay of {plot} against load at tt_025C_1v80", ""]

    lines += ["Spread", "------", ""]
    if not arcs:
        lines += [f"{name} has no timing arc, so it has no spread.", ""]
        return "\n".join(lines).rstrip() + "\n", []
    lines += [f"The rise and fall delays of every arc must not differ by more than {SPREAD_LIMIT:.0%} of the "
              "larger one at the middle table point at tt_025C_1v80. The limit is the project's own, and holds "
              "for ubchain's arcs only. The comparable kit cells are read at the same point.", ""]

    rows, own = [], []
    for arc in arcs:
        label = f"{arc.related} to {arc.output}"
        rise, fall = figure(arc, "cell_rise", point), figure(arc, "cell_fall", point)
        own.append((label, rise, fall))
        rows.append([label, number(rise), number(fall), f"{spread(label, rise, fall):.1%}",
                     kit_spread(name, arc, hd[TYPICAL], f"{HD} at {TYPICAL}", point),
                     kit_spread(name, arc, hs, HS, point)])
    lines += rst_table(f"Spread at tt_025C_1v80, {number(point[0])} ps and {number(point[1])} fF",
                       ["Arc", "Rise (ps)", "Fall (ps)", "Spread", HD, HS], rows)
    misses = spread_misses(own)
    if not misses:
        lines += ["No arc misses the limit.", ""]
    else:
        lines += rst_table("Misses", ["Arc", "Rise (ps)", "Fall (ps)", "Spread"],
                           [[arc, number(rise), number(fall), f"{share:.1%}"] for arc, rise, fall, share in misses])
    return "\n".join(lines).rstrip() + "\n", misses


# plots

def svg_plot(name, series, loads):
    """Delay (ps) against load (fF, log scale) for each named series."""
    width, height, left, right, top, bottom = 480, 300, 60, 150, 20, 50
    low, high = math.log10(loads[0]), math.log10(loads[-1])
    peak = max(value for _, values in series for value in values)
    step = 10 ** math.floor(math.log10(peak / 4))
    step *= 2 if peak / step > 8 else 1
    ceiling = math.ceil(peak / step) * step
    x = lambda load: left + (math.log10(load) - low) / (high - low) * (width - left - right)
    y = lambda value: height - bottom - value / ceiling * (height - top - bottom)
    out = [f"<!-- written by ubchain datasheet: {name}, delay against load at tt_025C_1v80 -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
           f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
           f'<line x1="{left}" y1="{height - bottom}" x2="{width - right}" y2="{height - bottom}" stroke="black"/>',
           f'<line x1="{left}" y1="{top}" x2="{left}" y2="{height - bottom}" stroke="black"/>']
    for load in loads:
        out.append(f'<line x1="{x(load):.1f}" y1="{height - bottom}" x2="{x(load):.1f}" y2="{height - bottom + 4}" '
                   'stroke="black"/>')
        out.append(f'<text x="{x(load):.1f}" y="{height - bottom + 16}" text-anchor="middle">{number(load, 2)}</text>')
    value = 0.0
    while value <= ceiling + step / 2:
        out.append(f'<line x1="{left - 4}" y1="{y(value):.1f}" x2="{left}" y2="{y(value):.1f}" stroke="black"/>')
        out.append(f'<text x="{left - 6}" y="{y(value) + 4:.1f}" text-anchor="end">{value:g}</text>')
        value += step
    out.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 12}" text-anchor="middle">load (fF)</text>')
    out.append(f'<text x="14" y="{(top + height - bottom) / 2:.1f}" text-anchor="middle" '
               f'transform="rotate(-90 14 {(top + height - bottom) / 2:.1f})">delay, slower edge (ps)</text>')
    dashes = ["", ' stroke-dasharray="6 3"', ' stroke-dasharray="2 3"']
    colours = ["black", "#1f5fa8", "#b0401a"]
    for index, (label, values) in enumerate(series):
        points = " ".join(f"{x(load):.1f},{y(value):.1f}" for load, value in zip(loads, values))
        out.append(f'<polyline points="{points}" fill="none" stroke="{colours[index]}" stroke-width="1.5"'
                   f'{dashes[index]}/>')
        legend = top + 14 + 18 * index
        out.append(f'<line x1="{width - right + 10}" y1="{legend}" x2="{width - right + 34}" y2="{legend}" '
                   f'stroke="{colours[index]}" stroke-width="1.5"{dashes[index]}/>')
        out.append(f'<text x="{width - right + 38}" y="{legend + 4}">{label}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def plot_series(name, ours, hd_cells, hs_cells):
    related, output = PLOTTED[name]
    arc = ours.arcs.get((related, output))
    if arc is None:
        raise UbchainError(f"datasheet: {name} has no arc {related} to {output}")
    point = middle(ours)
    loads = arc.tables["cell_rise"].loads

    def slower(candidate):
        return [max(figure(candidate, "cell_rise", (point[0], load)), figure(candidate, "cell_fall", (point[0], load)))
                for load in loads]

    series = [(name, slower(arc))]
    for library, cells in ((f"{HD} at {TYPICAL}", hd_cells), (HS, hs_cells)):
        kit_name, kit_arc = kit_arc_for(name, arc, cells, library)
        if kit_arc is not None:
            series.append((f"{library.split()[0].split('_')[-1]} {kit_name}", slower(kit_arc)))
    return series, loads, f"{related} to {output}"


# command

def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    flow = os.environ.get("FLOW_HOME")
    if not pdk or not (Path(pdk) / "sky130A").is_dir():
        raise UbchainError("datasheet: PDK_ROOT does not hold sky130A")
    if not flow or not (Path(flow) / "platforms" / "sky130hs").is_dir():
        raise UbchainError("datasheet: FLOW_HOME does not hold the sky130hs platform")
    hd = Path(pdk) / "sky130A" / "libs.ref" / HD / "lib"
    hs = Path(flow) / "platforms" / "sky130hs" / "lib" / f"{HS}__{TYPICAL}.lib"
    return hd, hs


def short(corner):
    """A corner as ubchain char takes it: tt_025C for tt_025C_1v80."""
    return corner.rsplit("_", 1)[0]


def char_commands(folder, corner_names):
    """The ubchain char lines that write the given corners, as make char and make corners run them."""
    groups = [([corner for corner in corner_names if corner in CHAR_CORNERS], ""),
              ([corner for corner in corner_names if corner not in CHAR_CORNERS], " --no-verilog")]
    return [f"ubchain char {folder} " + " ".join(f"--corner {short(corner)}" for corner in group) + flags
            for group, flags in groups if group]


def refuse_partial(folder, out, libs, ours):
    """Every library cell at every corner, before any run; doc/datasheets only from such a folder."""
    lacking = {corner: [name for name in CELLS if name not in ours.get(corner, {})] for corner in libs}
    lacking = {corner: names for corner, names in lacking.items() if names}
    if not lacking:
        return
    described = []
    for corner, names in lacking.items():
        if corner not in ours:
            described.append(f"every cell at {corner} ({libs[corner].name} is missing)")
        else:
            described.append(f"{'every cell' if len(names) == len(CELLS) else ', '.join(names)} at {corner}")
    commands = char_commands(folder, list(lacking))
    reason = (f"{folder / 'lib'} lacks {'; '.join(described)}; {' and '.join(commands)} "
              f"write{'s' if len(commands) == 1 else ''} them")
    if out.resolve() == PAGES.resolve():
        raise UbchainError(f"datasheet: {PAGES.relative_to(ROOT)} holds the committed pages, which only a folder "
                           f"with every cell at every corner may write, and {reason}")
    raise UbchainError(f"datasheet: {reason}")


def destination(folder, out):
    """The pages' folder: DIR/datasheets unless another is given."""
    return Path(folder) / "datasheets" if out is None else Path(out)


def pool_size(jobs, files):
    """Liberty files read at a time: as asked, else one a core this process may use, and never more than the files."""
    return max(1, min(jobs or cores(), files))


def signoff_figures(folder):
    """Area (lvs) and wiring (pex) of every cell, from a signoff run on DIR's build."""
    if shutil.which("signoff") is None:
        raise UbchainError("datasheet: the signoff command is not on PATH")
    logs = folder / "signoff" / "ubchain-datasheet"
    arguments = ["signoff", "run", from_root(PROJECT_CONFIG), "--only", "lvs,pex", "-D", f"out={from_root(folder)}",
                 "--out", from_root(logs)]
    print(f"datasheet: {' '.join(arguments)}", flush=True)
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    if done.returncode or not lines or not lines[-1].startswith(VERDICTS):
        raise UbchainError(f"datasheet: signoff's lvs and pex did not pass on {folder}: "
                           f"{lines[-1] if lines else done.stderr.strip()[-300:]}")
    try:
        report = json.loads((logs / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise UbchainError(f"datasheet: cannot read signoff's {logs / 'report.json'}: {error}") from None
    for check in ("lvs", "pex"):
        if report.get("checks", {}).get(check, {}).get("status") != "pass":
            raise UbchainError(f"datasheet: signoff's {check} did not pass on {folder}")
    return report.get("figures", {})


def bench_values(path, benches, corner_names):
    """Each bench row at each corner from the values.csv that signoff sim writes, on the extracted layout."""
    wanted = {row["name"]: row for bench, rows in benches.values() for row in rows}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            header = reader.fieldnames or []
            lines = list(reader)
    except OSError as error:
        raise UbchainError(f"datasheet: cannot read signoff sim's {path}: {error.strerror}") from None
    absent = [column for column in ("row", "where", "value", "unit", "netlist") if column not in header]
    if absent:
        raise UbchainError(f"datasheet: {path} has no column {', '.join(absent)}")
    values = {}
    for line_number, line in enumerate(lines, start=2):
        name, corner = line["row"], line["where"]
        if name not in wanted or corner not in corner_names:
            continue
        where = f"{path} line {line_number}, {name} at {corner}"
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", line["value"] or ""):
            raise UbchainError(f"datasheet: {where}: the value {line['value']!r} is not a number")
        if line["netlist"] != "layout":
            raise UbchainError(f"datasheet: {where} was simulated on the {line['netlist'] or 'unnamed'} netlist, "
                               "not the extracted layout")
        unit = wanted[name].get("unit")
        if unit and line["unit"] != unit:
            raise UbchainError(f"datasheet: {where} is in {line['unit'] or 'no unit'}, not {unit}")
        key = bench_key(name, corner)
        if key in values:
            raise UbchainError(f"datasheet: {where} is given twice")
        values[key] = float(line["value"])
    for name in wanted:
        lacking = [corner for corner in corner_names if bench_key(name, corner) not in values]
        if lacking:
            raise UbchainError(f"datasheet: {path} gives no {name} at {', '.join(lacking)}")
    return values


def bench_figures(folder, benches, corner_names):
    """The rows of the benches that stand in for the cells without logic, from signoff sim on DIR's layouts."""
    if shutil.which("signoff") is None:
        raise UbchainError("datasheet: the signoff command is not on PATH")
    logs = folder / "signoff" / "ubchain-datasheet-benches"
    arguments = [*bench_command(benches), "-D", f"out={from_root(folder)}", "--out", from_root(logs)]
    print(f"datasheet: {' '.join(arguments)}", flush=True)
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise UbchainError(f"datasheet: signoff sim stopped with status {done.returncode} on {folder}: "
                           f"{lines[-1] if lines else 'no output'}")
    return bench_values(logs / "spec" / "values.csv", benches, corner_names)


def datasheet(folder, out=None, jobs=None, figures=None):
    folder = Path(folder)
    out = destination(folder, out)
    corner_names = corners()
    absent = [name for name in CELLS if not (folder / "gds" / f"{name}.gds").is_file()]
    if absent:
        raise UbchainError(f"datasheet: {folder} lacks {', '.join(absent)}, and every cell has a page; "
                           f"ubchain build {' '.join(absent)} --out {folder} draws them")
    libs = {corner: folder / "lib" / f"ubchain__{corner}.lib" for corner in corner_names}
    hd_folder, hs_path = kit_paths()
    if not hs_path.is_file():
        raise UbchainError(f"datasheet: {hs_path} is missing")
    hd_libs = {corner: hd_folder / f"{HD}__{corner}.lib" for corner in corner_names
               if (hd_folder / f"{HD}__{corner}.lib").is_file()}
    if TYPICAL not in hd_libs:
        raise UbchainError(f"datasheet: {hd_folder / f'{HD}__{TYPICAL}.lib'} is missing")
    benches = bench_rows()
    kit_energy = compare.kit_energy_ratios()

    # the kit cells that have pins must be in every kit Liberty; the tap and the filler have no entry
    kit_names = sorted({kit_name for entries in KIT.values() for kit_name, pins in entries})
    logic_names = sorted({kit_name for entries in KIT.values() for kit_name, pins in entries if pins})
    present = {corner: path for corner, path in libs.items() if path.is_file()}
    workers = pool_size(jobs, len(present) + len(hd_libs) + 1)
    print(f"datasheet: reading {len(present)} ubchain, {len(hd_libs)} {HD} and 1 {HS} Liberty files "
          f"({workers} at a time)", flush=True)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        ours_jobs = {corner: pool.submit(read_library, path, set(CELLS)) for corner, path in present.items()}
        ours = {corner: job.result() for corner, job in ours_jobs.items()}
        refuse_partial(folder, out, libs, ours)

        if figures is None:
            figures = {**bench_figures(folder, benches, corner_names), **signoff_figures(folder)}

        hd_jobs = {corner: pool.submit(read_library, path, {f"{HD}__{kit}" for kit in kit_names})
                   for corner, path in hd_libs.items()}
        hs_job = pool.submit(read_library, hs_path, {f"{HS}__{kit}" for kit in kit_names})
        strip = lambda cells, prefix: {name.removeprefix(f"{prefix}__"): cell for name, cell in cells.items()}
        hd = {corner: strip(job.result(), HD) for corner, job in hd_jobs.items()}
        hs = strip(hs_job.result(), HS)
    for library, path, cells in [*((f"{HD} at {corner}", hd_libs[corner], hd[corner]) for corner in hd),
                                 (HS, hs_path, hs)]:
        lacking = [kit_name for kit_name in logic_names if kit_name not in cells]
        if lacking:
            raise UbchainError(f"datasheet: {path} has no cell {', '.join(lacking)}")

    out.mkdir(parents=True, exist_ok=True)
    all_misses = {}
    for name in CELLS:
        cells = {corner: ours[corner][name] for corner in corner_names}
        plot = None
        if name in PLOTTED:
            series, loads, plot = plot_series(name, cells[TYPICAL], hd[TYPICAL], hs)
            (out / f"{name}.svg").write_text(svg_plot(name, series, loads))
        text_page, misses = page(name, cells, hd, hs, figures, corner_names, plot, kit_energy)
        (out / f"{name}.rst").write_text(text_page)
        all_misses[name] = misses
        written = f"{out / name}.rst" + (" and .svg" if plot else "")
        print(f"datasheet: {written}, {len(misses)} spread misses", flush=True)
    # every cell that misses the spread limit stands in signoff/pending, and no other
    listed = pending.keys()
    errors = [error for name in CELLS
              if (error := pending.disagreement(f"brief:spread:{name}", bool(all_misses[name]), listed,
                                                f"spread: {name}"))]
    if errors:
        raise UbchainError("datasheet: " + "; ".join(errors))
    return all_misses
