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

class Group:
    def __init__(self, kind, names, parent=None):
        self.kind, self.names, self.parent = kind, names, parent
        self.attributes, self.groups = {}, []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def numbers(self, key):
        text = self.attributes.get(key, "")
        return [float(word) for word in re.findall(r"[^\s,\"\\]+", text)]


LEXEME = re.compile(r'\s*(?:/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+))', re.S)


def read(path):
    """The library group of a Liberty file, with simple and complex attributes as text."""
    text = Path(path).read_text(errors="replace")
    words, at = [], 0
    while at < len(text):
        match = LEXEME.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise UbchainError(f"{path}: cannot read Liberty near {text[at:at + 40]!r}")
            break
        at = match.end()
        if match[1] is not None:
            words.append(("text", match[1]))
        elif match[2]:
            words.append(("symbol", match[2]))
        elif match[3]:
            words.append(("text", match[3]))
    top = Group("file", [])
    group, index = top, 0
    while index < len(words):
        kind, word = words[index]
        if word == "}" and kind == "symbol":
            group, index = group.parent, index + 1
            continue
        following = words[index + 1][1] if index + 1 < len(words) else ""
        if following == ":":
            value, index = [], index + 2
            while index < len(words) and words[index][1] != ";":
                value.append(words[index][1])
                index += 1
            group.attributes[word] = " ".join(value)
            index += 1
        elif following == "(":
            close = index + 2
            while words[close][1] != ")":
                close += 1
            arguments = [value for kind_, value in words[index + 2:close] if value != ","]
            after = words[close + 1][1] if close + 1 < len(words) else ";"
            if after == "{":
                child = Group(word, arguments, group)
                group.groups.append(child)
                group, index = child, close + 2
            else:
                group.attributes[word] = ", ".join(arguments)
                index = close + 2 if after == ";" else close + 1
        else:
            raise UbchainError(f"{path}: cannot read Liberty at {word!r}")
    libraries = top.all("library")
    if len(libraries) != 1:
        raise UbchainError(f"{path}: no single library group")
    return libraries[0]
