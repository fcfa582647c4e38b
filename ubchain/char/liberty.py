import math
import re
from pathlib import Path

from ubchain import UbchainError
from ubchain.char.cells import BIAS, SUPPLIES
from ubchain.char.tables import POWER, TIMING, arcs

HEADER = "/* written by ubchain char from the extracted netlists; do not edit */"


def number(value, decimals):
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-0\.0*", text) else text


def row(values, decimals):
    return ", ".join(number(value, decimals) for value in values)


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def add(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, key, value):
        self.add(f"{key} : {value};")

    def open(self, kind, name=""):
        self.add(f"{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")

    def table(self, kind, template, slews, loads, values, decimals):
        self.open(kind, f'"{template}"')
        self.add(f'index_1 ("{row(slews, 4)}");')
        self.add(f'index_2 ("{row(loads, 5)}");')
        rows = [f'"{row(line, decimals)}"' for line in values]
        self.add("values (" + (", \\\n" + "    " * (self.depth + 1)).join(rows) + ");")
        self.close()


def write(path, corner, cells, results, slews, loads, lacking=()):
    """One library for one corner. results holds {cell: figures} for every cell with logic; slews and loads
    (seconds, farads) index the templates; lacking names the library cells left out."""
    vdd = corner["vdd"]
    slews, loads = [value * 1e9 for value in slews], [value * 1e12 for value in loads]
    out = Writer()
    out.lines.append(HEADER)
    if lacking:
        out.lines.append(f"/* not the whole library: it lacks {', '.join(lacking)} */")
    out.open("library", f'"ubchain__{corner["name"]}"')
    out.add('technology ("cmos");')
    for key, value in (("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
                       ("current_unit", '"1mA"'), ("pulling_resistance_unit", '"1kohm"'),
                       ("leakage_power_unit", '"1nW"')):
        out.attribute(key, value)
    out.add("capacitive_load_unit (1, pf);")
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", "50")
        out.attribute(f"output_threshold_pct_{edge}", "50")
        out.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        out.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    out.attribute("slew_derate_from_library", "1")
    out.attribute("default_cell_leakage_power", "0")
    out.attribute("default_fanout_load", "1")
    out.attribute("default_inout_pin_cap", "0")
    out.attribute("default_input_pin_cap", "0")
    out.attribute("default_output_pin_cap", "0")
    out.attribute("nom_process", "1")
    out.attribute("nom_voltage", f"{vdd:g}")
    out.attribute("nom_temperature", f"{corner['temp']:g}")
    out.open("operating_conditions", f'"{corner["name"]}"')
    out.attribute("process", "1")
    out.attribute("voltage", f"{vdd:g}")
    out.attribute("temperature", f"{corner['temp']:g}")
    out.close()
    out.attribute("default_operating_conditions", f'"{corner["name"]}"')
    for port in SUPPLIES:
        out.add(f"voltage_map ({port}, {vdd if SUPPLIES[port] in ('primary_power', 'nwell') else 0:g});")
    for kind, name, variable in (("lu_table_template", "delay", "input_net_transition"),
                                 ("power_lut_template", "energy", "input_transition_time")):
        out.open(kind, f'"{template(name, slews, loads)}"')
        out.attribute("variable_1", variable)
        out.attribute("variable_2", "total_output_net_capacitance")
        out.add(f'index_1 ("{row(slews, 4)}");')
        out.add(f'index_2 ("{row(loads, 5)}");')
        out.close()

    for cell in cells:
        out.lines.append("")
        cell_group(out, cell, results.get(cell.name))
    out.close()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out.lines) + "\n")


def cell_group(out, cell, found):
    out.open("cell", f'"{cell.name}"')
    out.attribute("area", f"{cell.area:.4f}")
    if not cell.logic:
        out.attribute("dont_touch", "true")
        out.attribute("dont_use", "true")
    if found:
        states = found["leakage"]
        out.attribute("cell_leakage_power", number(sum(state["value"] for state in states) / len(states) * 1e9, 7))
        for state in states if cell.inputs else []:
            out.open("leakage_power")
            out.attribute("when", f'"{state["when"]}"')
            out.attribute("value", number(state["value"] * 1e9, 7))
            out.close()
    for port in cell.supplies:
        out.open("pg_pin", f'"{port}"')
        out.attribute("pg_type", SUPPLIES[port])
        out.attribute("voltage_name", f'"{port}"')
        if SUPPLIES[port] in ("nwell", "pwell"):
            out.attribute("physical_connection", "device_layer")
        elif BIAS[port] in cell.ports:
            out.attribute("related_bias_pin", f'"{BIAS[port]}"')
        out.close()
    if not found:
        out.close()
        return

    slews, loads = [value * 1e9 for value in found["slews"]], [value * 1e12 for value in found["loads"]]
    for port in cell.inputs:
        capacitance = found["capacitance"][port]
        out.open("pin", f'"{port}"')
        out.attribute("direction", "input")
        out.attribute("capacitance", number((capacitance["rise"] + capacitance["fall"]) / 2 * 1e12, 6))
        out.attribute("rise_capacitance", number(capacitance["rise"] * 1e12, 6))
        out.attribute("fall_capacitance", number(capacitance["fall"] * 1e12, 6))
        out.attribute("max_transition", number(slews[-1], 4))
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')
        out.close()
    grouped = arcs(found)
    for port in cell.outputs:
        out.open("pin", f'"{port}"')
        out.attribute("direction", "output")
        out.attribute("function", f'"{cell.functions[port].text}"')
        if any(output == port for output, *_ in grouped):
            out.attribute("max_capacitance", number(loads[-1], 5))
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')
        for output, related, sense, default, states in grouped:
            if output != port:
                continue
            timing_group(out, related, sense, None, default, slews, loads)
            for state in states if len(states) > 1 else []:
                timing_group(out, related, state["sense"], state["when"], state["tables"], slews, loads)
        for output, related, sense, default, states in grouped:
            if output != port:
                continue
            power_group(out, related, None, default, slews, loads)
            for state in states if len(states) > 1 else []:
                power_group(out, related, state["when"], state["tables"], slews, loads)
        out.close()
    out.close()


def template(kind, slews, loads):
    return f"{kind}_{len(slews)}x{len(loads)}"


def timing_group(out, related, sense, when, tables, slews, loads):
    out.open("timing")
    out.attribute("related_pin", f'"{related}"')
    out.attribute("timing_sense", sense)
    out.attribute("timing_type", "combinational")
    if when:
        out.attribute("when", f'"{when}"')
    for kind in TIMING:
        values = [[value * 1e9 for value in line] for line in tables[kind]]
        out.table(kind, template("delay", slews, loads), slews, loads, values, 5)
    out.close()


def power_group(out, related, when, tables, slews, loads):
    out.open("internal_power")
    out.attribute("related_pin", f'"{related}"')
    if when:
        out.attribute("when", f'"{when}"')
    for kind in POWER:
        values = [[value * 1e12 for value in line] for line in tables[kind]]
        out.table(kind, template("energy", slews, loads), slews, loads, values, 7)
    out.close()


# reading

def read(path):
    """The library group of a Liberty file, as liberty-parser reads it."""
    # imported here, since the parser pulls in sympy, which takes a second or two to load
    from liberty.parser import ExceptionWithLineNum, parse_multi_liberty
    from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken

    path = Path(path)
    try:
        source = path.read_text()
    except FileNotFoundError:
        raise UbchainError(f"the Liberty {path} is missing") from None
    except UnicodeDecodeError as error:
        raise UbchainError(f"the Liberty {path} is garbled: byte {error.start} is not text") from None
    except OSError as error:
        raise UbchainError(f"cannot read the Liberty {path}: {error.strerror}") from None
    if not source.strip():
        raise UbchainError(f"the Liberty {path} is empty")

    try:
        groups = parse_multi_liberty(source)
    except ExceptionWithLineNum as error:
        cause, line = error.e, error.line_num + 1
        if isinstance(cause, UnexpectedEndOfFile) or isinstance(cause, UnexpectedToken) and cause.actual is None:
            raise UbchainError(f"the Liberty {path} ends after line {len(source.splitlines())} with a group "
                               "still open, so it is cut short") from None
        if isinstance(cause, UnexpectedToken):
            found = "".join(cause.actual) if isinstance(cause.actual, list) else str(cause.actual)
            expected = repr("".join(cause.expected)) if isinstance(cause.expected, list) else str(cause.expected)
            raise UbchainError(f"the Liberty {path} is garbled at line {line}: {found[:40]!r} "
                               f"where {expected} should be") from None
        reason = str(cause).splitlines()[0] if str(cause) else type(cause).__name__
        raise UbchainError(f"the Liberty {path} is garbled at line {line}: {reason}") from None
    if len(groups) != 1 or groups[0].group_name != "library":
        kinds = ", ".join(group.group_name for group in groups)
        raise UbchainError(f"the Liberty {path} holds {kinds}, not one library group")
    return groups[0]


def text(value):
    """An attribute or argument as plain text, without the quotes that the parser may keep."""
    return str(getattr(value, "value", value)).strip().strip('"')


def name(group):
    return text(group.args[0]) if group.args else ""


def numbers(group, key):
    """The numbers of a complex attribute such as index_1 or values, row after row."""
    rows = group.get(key)
    if not isinstance(rows, list):
        raise UbchainError(f"a {group.group_name} group ({name(group)}) has no {key}")
    found = []
    for row in rows:
        for word in text(row).split(","):
            try:
                found.append(float(word))
            except ValueError:
                found.append(math.nan)
            if not math.isfinite(found[-1]):
                raise UbchainError(f"the {key} of a {group.group_name} group ({name(group)}) holds {word.strip()!r}, "
                                   "which is not a number")
    return found
