from ubchain import UbchainError

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def grid(slews, loads):
    return [[0.0] * len(loads) for _ in slews]


def slowest(tables):
    """The entry-wise largest of tables of one shape."""
    return [[max(table[row][column] for table in tables) for column in range(len(tables[0][0]))]
            for row in range(len(tables[0]))]


def mean(tables):
    return [[sum(table[row][column] for table in tables) / len(tables) for column in range(len(tables[0][0]))]
            for row in range(len(tables[0]))]


def results(deck, values, where):
    """The cell's figures in SI units from the parsed measures of its session."""
    cell, vdd = deck.cell, deck.corner["vdd"]
    slews, loads = deck.slews, deck.loads
    found = {measure.key: (measure, values[measure.name]) for measure in deck.measures}

    # leakage and logic levels, from the operating points
    leakage = []
    for number, levels in enumerate(deck.input_states()):
        wanted = cell.output_levels(levels)
        for output in cell.outputs:
            measure, volts = found["level", number, output]
            if abs(volts - vdd * wanted[output]) > 0.1 * vdd:
                raise UbchainError(f"{where}, {measure.arc}: the operating point gives {output} = {volts:.3g} V, "
                                   f"and the function says {wanted[output]}")
        when = "&".join(port if level else f"!{port}" for port, level in levels.items())
        leakage.append({"when": when, "value": found["leakage", number][1]})

    # tables of each vector, by output
    measured = {}
    charges = {port: {"rise": [], "fall": []} for port in cell.inputs}
    for number, transient in enumerate(deck.transients):
        vector = deck.vectors[transient.vector]
        start, fall, end = transient.times
        row, column, load = transient.slew, transient.load, loads[transient.load]
        for window, (begin, until) in enumerate(((start, fall), (fall, end))):
            edge = ("rise", "fall")[window]
            if ("charge", number, window) in found:
                charges[vector.input][edge].append(abs(found["charge", number, window][1]) / vdd)
            rising = [output for output in vector.toggled if vector.rising[output] != bool(window)]
            energy, standing = found["energy", number, window][1], found["standing", number, window][1]
            # outputs that switch together share what is left once leakage and the loads they charge are taken out
            internal = energy - standing * (until - begin) - len(rising) * load * vdd ** 2
            for output in vector.toggled:
                up = output in rising
                measure, level = found["settled", number, window, output]
                if abs(level - (vdd if up else 0.0)) > 0.02 * vdd:
                    raise UbchainError(f"{where}, {measure.arc}, {measure.point}: {output} did not settle "
                                       f"({level:.3g} V at {until * 1e9:.4g} ns); lengthen the transient")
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
    return {"cell": cell.name, "slews": slews, "loads": loads, "leakage": leakage,
            "capacitance": capacitance, "states": states}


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
