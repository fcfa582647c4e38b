"""S of INCB_1 with CO loaded apart from S, against the Liberty's entry at the load on S."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

from ubchain import UbchainError
from ubchain.char import liberty, session
from ubchain.char.liberty import text
from ubchain.datasheet import scales, table_of, templates_of

SLEW_PS = 100.0
# (load on the output, load on the other output or None for open), fF
CASES = [(1.0, 5.0), (5.0, 20.0), (1.0, None), (5.0, None)]
SHARE, FLOOR_PS = 0.05, 2.0
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def arc(spec):
    """'CI:A=1' as ('CI', {'A': 1})."""
    match = re.fullmatch(r"(\w+):((?:\w+=[01],?)+)", spec)
    if not match:
        raise UbchainError(f"arc {spec!r} is not INPUT:SIDE=LEVEL[,SIDE=LEVEL]")
    sides = dict(part.split("=") for part in match.group(2).rstrip(",").split(","))
    return match.group(1), {name: int(level) for name, level in sides.items()}


def ports(netlist, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", Path(netlist).read_text(), re.I | re.M)
    if not found:
        raise UbchainError(f"{netlist} holds no subcircuit {cell}")
    return found.group(1).split()


def error(simulated, table):
    return abs(table - simulated) / max(SHARE * abs(simulated), FLOOR_PS)


def worst(rows):
    """The row with the largest error; the first of equal ones."""
    if not rows:
        raise UbchainError("no case was measured")
    return max(rows, key=lambda row: row["error"])


# liberty

def state_tables(path, cell, output, arcs):
    """For each (input, side state) of arcs, the sense and the delay and slew tables (ps and fF) of the timing group
    whose when is exactly that side state, from one read of the Liberty."""
    library = liberty.read(path)
    time, farads, _, _ = scales(library, path)
    templates = templates_of(library)
    return [state_group(library, path, time, farads, templates, cell, output, related, sides)
            for related, sides in arcs]


def state_group(library, path, time, farads, templates, cell, output, related, sides):
    wanted = {name if level else f"!{name}" for name, level in sides.items()}
    for group in library.get_groups("cell"):
        if text(group.args[0]) != cell:
            continue
        for pin in group.get_groups("pin"):
            if text(pin.args[0]) != output:
                continue
            for timing in pin.get_groups("timing"):
                when = timing["when"]
                if text(timing["related_pin"]) != related or when is None:
                    continue
                if set(text(when).replace(" ", "").split("&")) != wanted:
                    continue
                where = f"{path}: {cell} {related} to {output} when {text(when)}"
                tables = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    found = timing.get_groups(kind)
                    if not found:
                        raise UbchainError(f"{where} has no {kind} table")
                    tables[kind] = table_of(found[0], templates, time, time, farads, f"{where} {kind}")
                return text(timing["timing_sense"]), tables
            raise UbchainError(f"{path}: {cell} has no timing group from {related} to {output} when "
                               f"{'&'.join(sorted(wanted))}")
        raise UbchainError(f"{path}: {cell} has no pin {output}")
    raise UbchainError(f"{path} holds no cell {cell}")


# simulation

def instances(cell, order, output, other, arcs, cases):
    """One copy of the cell per arc and case, and the measures on each: (input, sides, load, other load, tag,
    index of the arc)."""
    lines, measures = [], []
    for index, (input_name, sides) in enumerate(arcs):
        missing = [port for port in order if port not in SUPPLY and port not in (output, other, input_name, *sides)]
        if input_name not in order or missing or any(side not in order for side in sides):
            raise UbchainError(f"{cell} has ports {' '.join(order)}; the arc from {input_name} with "
                               f"{', '.join(sides) or 'no side input'} does not drive them all")
        for number, (load, other_load) in enumerate(cases):
            tag = f"{input_name.lower()}{index}{number}"
            nets = {input_name: f"in_{input_name.lower()}", output: f"out_{tag}", other: f"other_{tag}"}
            nets.update({side: "vdd" if level else "0" for side, level in sides.items()})
            lines.append(f"x{tag} " + " ".join(nets.get(port, SUPPLY.get(port)) for port in order) + f" {cell}")
            lines.append(f"cout_{tag} out_{tag} 0 {load:g}f")
            if other_load is not None:
                lines.append(f"cother_{tag} other_{tag} 0 {other_load:g}f")
            measures.append((input_name, sides, load, other_load, tag, index))
    return lines, measures


def deck(header, netlist, cell, order, output, other, arcs, cases, vdd, senses=None):
    """senses gives each arc's timing_sense in order (default negative_unate), which sets the output's edges."""
    ramp = SLEW_PS / 0.6 * 1e-12
    rise, fall, end = 0.5e-9, 5.5e-9, 10.5e-9
    lines = [f"* {output} of {cell} with {other} loaded apart", f".include {header}", f".include {netlist}",
             ".option method=gear reltol=1e-4", "vsupply vdd 0 {vdd}"]
    for input_name in dict.fromkeys(name for name, _ in arcs):
        lines.append(f"v{input_name.lower()} in_{input_name.lower()} 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {{vdd}} "
                     f"{fall:g} {{vdd}} {fall + ramp:g} 0)")
    body, measures = instances(cell, order, output, other, arcs, cases)
    lines += body + [".control", f"tran 1p {end:g} 0 5p"]
    low, half, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    senses = senses or ["negative_unate"] * len(arcs)
    for input_name, sides, load, other_load, tag, owner in measures:
        node, source = f"out_{tag}", f"in_{input_name.lower()}"
        positive = senses[owner] == "positive_unate"
        # output edges named by the input edge that causes them
        for edge, out in (("rise", "rise"), ("fall", "fall")) if positive else (("rise", "fall"), ("fall", "rise")):
            lines.append(f"meas tran delay_{edge}_{tag} trig v({source}) val={half:g} {edge}=1 "
                         f"targ v({node}) val={half:g} {out}=1")
            first, second = (low, high) if out == "rise" else (high, low)
            lines.append(f"meas tran slew_{edge}_{tag} trig v({node}) val={first:g} {out}=1 "
                         f"targ v({node}) val={second:g} {out}=1")
        for edge in ("rise", "fall"):
            lines += [f'echo "MEASURE delay_{edge}_{tag} $&delay_{edge}_{tag}"',
                      f'echo "MEASURE slew_{edge}_{tag} $&slew_{edge}_{tag}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), measures


def values(output):
    """The printed measures; a failed one prints no value and is left out, so that judge names it."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*MEASURE (\w+)(?: (.*))?$", line)
        if not match or not (match[2] or "").strip():
            continue
        value = match[2].strip()
        if not session.NUMBER.fullmatch(value):
            raise UbchainError(f"ngspice printed {match[1]} as {value!r}, which is not a number")
        found[match[1]] = float(value)
    return found


def simulate(folder, text):
    deck = Path(folder) / "inc_sum_load.sp"
    deck.write_text(text)
    output, status, _ = session.run(deck)
    (deck.parent / "inc_sum_load.out").write_text(output)
    said = next((line.strip() for line in output.splitlines() if session.FATAL.search(line)), None)
    if status or said:
        raise UbchainError(f"ngspice failed on {deck}: {said or f'exit status {status}'}")
    return values(output)


def judge(measures, found, states, cell, output):
    """Each measure against its arc's entry of states (from state_tables)."""
    rows = []
    for input_name, sides, load, other_load, tag, owner in measures:
        sense, tables = states[owner]
        if sense not in ("positive_unate", "negative_unate"):
            raise UbchainError(f"{cell} {input_name} to {output} is {sense} in its side state")
        for edge in ("rise", "fall"):
            out = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            for what, kind in (("delay", f"cell_{out}"), ("slew", f"{out}_transition")):
                name = f"{what}_{edge}_{tag}"
                simulated = found.get(name)
                if simulated is None or not math.isfinite(simulated) or simulated <= 0:
                    raise UbchainError(f"ngspice gave no {what} of {output} as {input_name} {edge}s with "
                                       f"{output} at {load:g} fF ({name})")
                simulated *= 1e12
                table = tables[kind].at(SLEW_PS, load)
                rows.append({"input": input_name, "edge": edge, "kind": kind, "load": load, "other": other_load,
                             "simulated": simulated, "table": table, "error": error(simulated, table)})
    return rows


def describe(row, output, other):
    other_load = "open" if row["other"] is None else f"{row['other']:g} fF"
    return (f"{row['input']} {row['edge']}, {output} {row['load']:g} fF, {other} {other_load}: {row['kind']} "
            f"ngspice {row['simulated']:.1f} ps, table {row['table']:.1f} ps, {row['error']:.2f} tolerances")


def run(cell, output, other, arcs, liberty_path, header, netlist, folder, vdd, cases=CASES):
    order = ports(netlist, cell)
    for name in (output, other):
        if name not in order:
            raise UbchainError(f"{cell} has no port {name}")
    # every table is read before the run, so a missing one stops it at once
    states = state_tables(liberty_path, cell, output, arcs)
    text_of_deck, measures = deck(header, netlist, cell, order, output, other, arcs, cases, vdd,
                                  [sense for sense, _ in states])
    return judge(measures, simulate(folder, text_of_deck), states, cell, output)


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", nargs="?", default="INCB_1")
    parser.add_argument("output", nargs="?", default="S")
    parser.add_argument("other", nargs="?", default="CO")
    parser.add_argument("--arc", action="append", type=arc, help="INPUT:SIDE=LEVEL (default CI:A=1 and A:CI=1)")
    parser.add_argument("--liberty", default="lib/ubchain__{corner}.lib")
    args = parser.parse_args(argv)
    try:
        settings = {key: environment.get(f"SIGNOFF_{key}") for key in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR")}
        unset = [f"SIGNOFF_{key}" for key, value in settings.items() if not value]
        if unset:
            raise UbchainError(f"{', '.join(unset)} unset; signoff runs this bench")
        try:
            vdd = float(settings["VDD"])
        except ValueError:
            raise UbchainError(f"SIGNOFF_VDD is {settings['VDD']!r}, not a number") from None
        arcs = args.arc or [("CI", {"A": 1}), ("A", {"CI": 1})]
        liberty_path = args.liberty.format(corner=settings["CORNER"])
        rows = run(args.cell, args.output, args.other, arcs, liberty_path, settings["HEADER"],
                   settings["NETLIST"], settings["DIR"], vdd)
    except (UbchainError, OSError) as problem:
        print(f"inc_sum_load: {problem}", file=sys.stderr)
        return 1
    for row in rows:
        print(describe(row, args.output, args.other))
    print(f"worst: {describe(worst(rows), args.output, args.other)}")
    print(f"error = {worst(rows)['error']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
