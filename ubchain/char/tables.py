from ubchain import UbchainError
from ubchain.char.session import EXTENSIONS, STEP

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")

# a window closes once the supply current is this near the final state's static current, and every
# output is within SETTLED_SWING of the rail that state gives it; the current is per unit of drive,
# since a cell's stack nodes and their slow tails grow with its fingers
SETTLED_CURRENT = 1e-9
SETTLED_SHARE = 0.02
SETTLED_SWING = 0.02


def grid(slews, loads):
    return [[0.0] * len(loads) for _ in slews]


def slowest(tables):
    """The entry-wise largest of tables of one shape."""
    return [[max(table[row][column] for table in tables) for column in range(len(tables[0][0]))]
            for row in range(len(tables[0]))]


def mean(tables):
    return [[sum(table[row][column] for table in tables) / len(tables) for column in range(len(tables[0][0]))]
            for row in range(len(tables[0]))]


def window_end(rows, first, last, static, levels, vdd, drive=1):
    """The first row from first to last (inclusive) at which the supply current is within its bound of the static
    current and every output within SETTLED_SWING of its level; rows hold time, power, its integral and the
    outputs. None if no row settles."""
    bound = SETTLED_CURRENT * drive + SETTLED_SHARE * abs(static) / vdd
    for at in range(first, last + 1):
        power, outputs = rows[at][1], rows[at][3:]
        if abs(power - static) / vdd > bound:
            continue
        if all(abs(volts - vdd * level) <= SETTLED_SWING * vdd for volts, level in zip(outputs, levels)):
            return at
    return None


def results(deck, values, where, grids):
    """The cell's figures in SI units from the parsed measures and grids of its session."""
    cell, vdd = deck.cell, deck.corner["vdd"]
    slews, loads = deck.slews, deck.loads
    found = {measure.key: (measure, values[measure.name]) for measure in deck.measures}

    # leakage and logic levels, from the operating points
    leakage, static = [], {}
    for number, levels in enumerate(deck.input_states()):
        wanted = cell.output_levels(levels)
        for output in cell.outputs:
            measure, volts = found["level", number, output]
            if abs(volts - vdd * wanted[output]) > 0.1 * vdd:
                raise UbchainError(f"{where}, {measure.arc}: the operating point gives {output} = {volts:.3g} V, "
                                   f"and the function says {wanted[output]}")
        when = "&".join(port if level else f"!{port}" for port, level in levels.items())
        leakage.append({"when": when, "value": found["leakage", number][1]})
        static[tuple(levels.items())] = found["leakage", number][1]

    # tables of each vector, by output
    measured, windows = {}, []
    charges = {port: {"rise": [], "fall": []} for port in cell.inputs}
    for number, transient in enumerate(deck.transients):
        vector = deck.vectors[transient.vector]
        rows = grids[number]
        row, column, load = transient.slew, transient.load, loads[transient.load]
        for window, begin in enumerate(transient.times[:2]):
            edge = ("rise", "fall")[window]
            if ("charge", number, window) in found:
                charges[vector.input][edge].append(abs(found["charge", number, window][1]) / vdd)

            # the window ends on the static current of the state the edge leaves behind
            final = {port: vector.levels.get(port, int(port == vector.input and not window)) for port in cell.inputs}
            levels = [cell.output_levels(final)[output] for output in cell.outputs]
            opening = round(begin / STEP)
            at = window_end(rows, opening + transient.base, opening + transient.base + EXTENSIONS,
                            static[tuple(final.items())], levels, vdd, cell.drive)
            if at is None:
                raise UbchainError(f"{where}, {transient.arc}, {transient.point}: the supply current or an output "
                                   f"did not settle within {EXTENSIONS} steps of {STEP * 1e9:g} ns after "
                                   f"{vector.input} {edge}s")
            until = rows[at][0]
            windows.append({"arc": transient.arc, "point": transient.point, "edge": f"{vector.input} {edge}s",
                            "steps": at - opening - transient.base, "seconds": until - begin})
            energy = rows[at][2] - rows[opening][2]
            rising = [output for output in vector.toggled if vector.rising[output] != bool(window)]
            # the kit's convention: half the load's CV2 comes off every toggled output, rising or falling, so a
            # single edge compares with the kit's tables; outputs that switch together share what is left
            internal = (energy - static[tuple(final.items())] * (until - begin)
                        - len(vector.toggled) * load * vdd ** 2 / 2)
            for output in vector.toggled:
                up = output in rising
                tables = measured.setdefault((transient.vector, output), {
                    name: grid(slews, loads) for name in TIMING + POWER})
                way = "rise" if up else "fall"
                tables[f"cell_{way}"][row][column] = found["delay", number, window, output][1]
                tables[f"{way}_transition"][row][column] = found["slew", number, window, output][1]
                tables[f"{way}_power"][row][column] = internal / len(vector.toggled)

    states = [{"output": state.output, "input": state.input, "when": state.when, "sense": state.sense,
               "tables": measured[state.vector, state.output]} for state in deck.states]
    capacitance = {}
    for port, edges in charges.items():
        if edges["rise"] and edges["fall"]:
            capacitance[port] = {edge: sum(farads) / len(farads) for edge, farads in edges.items()}
    steps = [window["steps"] for window in windows]
    return {"cell": cell.name, "slews": slews, "loads": loads, "leakage": leakage,
            "capacitance": capacitance, "states": states,
            "windows": {"count": len(steps), "extended": sum(1 for count in steps if count),
                        "longest": max(steps, default=0), "each": windows}}


def arcs(result):
    """[(output, input, sense, default tables, [states])] in the order the states were found."""
    grouped = {}
    for state in result["states"]:
        grouped.setdefault((state["output"], state["input"]), []).append(state)
    found = []
    for (output, port), states in grouped.items():
        senses = {state["sense"] for state in states}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        default = {name: slowest([state["tables"][name] for state in states]) for name in TIMING}
        default |= {name: mean([state["tables"][name] for state in states]) for name in POWER}
        found.append((output, port, sense, default, states))
    return found
