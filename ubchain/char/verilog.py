from pathlib import Path

from ubchain import UbchainError
from ubchain.char import liberty
from ubchain.functions import Expression

TYPICAL = "tt_025C_1v80"
# specify delays come from this entry of each when-less table
INDEX = (3, 3)


def delays(group, index=INDEX):
    """[(input, output, rise, fall, slew, load)] from the when-less timing groups of a Liberty cell."""
    found = []
    cell = liberty.name(group)
    for pin in group.get_groups("pin"):
        output = liberty.name(pin)
        for timing in pin.get_groups("timing"):
            if timing.get("when") is not None:
                continue
            related = liberty.text(timing.get("related_pin", ""))
            figures = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(kind)
                if not tables:
                    raise UbchainError(f"{cell}: the timing of {output} from {related} has no {kind}")
                slews, loads, values = (liberty.numbers(tables[0], key) for key in ("index_1", "index_2", "values"))
                if len(values) != len(slews) * len(loads) or index[0] >= len(slews) or index[1] >= len(loads):
                    raise UbchainError(f"{cell}: the {kind} of {output} is not a table of slews by loads "
                                       f"that reaches index {index[0]}, {index[1]}")
                figures[kind] = values[index[0] * len(loads) + index[1]]
                point = slews[index[0]], loads[index[1]]
            found.append((related, output, figures["cell_rise"], figures["cell_fall"], *point))
    return found


def module(cell, group):
    lines = ["// written by ubchain char from the Liberty of tt_025C_1v80; do not edit",
             "`timescale 1ns / 1ps", "", f"module {cell.name} ({', '.join(cell.ports)});"]
    kinds = {"I": "input", "O": "output", "P": "inout", "G": "inout"}
    lines += [f"    {kinds[cell.letters[port]]} {port};" for port in cell.ports]
    if group is None:
        return "\n".join(lines + ["endmodule", ""])

    pins = {liberty.name(pin): pin for pin in group.get_groups("pin")}
    assigns = []
    for port in cell.outputs:
        if port not in pins or pins[port].get("function") is None:
            raise UbchainError(f"{cell.name}: the Liberty of {TYPICAL} has no function for {port}")
        assigns.append(f"    assign {port} = {Expression(liberty.text(pins[port]['function'])).verilog()};")
    lines += [""] + assigns
    paths = delays(group)
    if paths:
        slew, load = paths[0][4], paths[0][5]
        lines += ["", f"    // delays of the when-less tables at slew {slew:g} ns and load {load:g} pF "
                      f"(index {INDEX[0]} of each axis)", "    specify"]
        lines += [f"        ({related} => {output}) = ({rise:.5f}, {fall:.5f});"
                  for related, output, rise, fall, _, _ in paths]
        lines += ["    endspecify"]
    return "\n".join(lines + ["endmodule", ""])


def write(folder, cells, path):
    """DIR/verilog/NAME.v for each cell, from the tt_025C_1v80 Liberty at path."""
    path = Path(path)
    if not path.is_file():
        raise UbchainError(f"the Verilog needs the Liberty of {TYPICAL}, and {path} is missing")
    library = liberty.read(path)
    groups = {liberty.name(group): group for group in library.get_groups("cell")}
    written = []
    for cell in cells:
        if cell.name not in groups:
            raise UbchainError(f"{path} has no cell {cell.name}, so its Verilog cannot be written")
        target = Path(folder) / "verilog" / f"{cell.name}.v"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(module(cell, groups[cell.name] if cell.logic else None))
        written.append(target)
    return written
