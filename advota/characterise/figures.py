# Liberty figures from the deck results

import math

from advota.characterise import boolean
from advota.characterise.library import CElement, Combinational, FlipFlop
from advota.characterise.plan import NANO, PICO, FigureError, arc_figures, capacitance_key, window


def slowest(tables):
    """Point by point the greatest of equal-sized tables."""
    if not tables:
        raise FigureError("no table to take the slowest of")
    shape(tables)
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]


def mean(tables):
    if not tables:
        raise FigureError("no table to average")
    shape(tables)
    return [[sum(table[i][j] for table in tables) / len(tables) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]


def shape(tables):
    sizes = {(len(table), tuple(len(row) for row in table)) for table in tables}
    if len(sizes) != 1:
        raise FigureError(f"tables of different sizes: {sorted(sizes)}")


def sense(rises):
    """Timing sense from the output edges that each input edge gives: {input_edge: output_rises}."""
    senses = set()
    for input_edge, output_rises in rises:
        senses.add("positive_unate" if (input_edge == "rise") == output_rises else "negative_unate")
    return senses.pop() if len(senses) == 1 else "non_unate"


def timing_group(related, when, timing_type, parts):
    """A timing group from the arc figures it covers: parts are (input_edge, output_rises, figures)."""
    group = {"related_pin": related, "timing_type": timing_type, "when": when,
             "timing_sense": sense([(edge, rises) for edge, rises, _ in parts])}
    rising = [figures for _, rises, figures in parts if rises]
    falling = [figures for _, rises, figures in parts if not rises]
    if rising:
        group["cell_rise"] = slowest([figures["delay"] for figures in rising])
        group["rise_transition"] = slowest([figures["slew"] for figures in rising])
        group["rise_power"] = mean([figures["energy"] for figures in rising])
    if falling:
        group["cell_fall"] = slowest([figures["delay"] for figures in falling])
        group["fall_transition"] = slowest([figures["slew"] for figures in falling])
        group["fall_power"] = mean([figures["energy"] for figures in falling])
    return group


def largest(values, what):
    """The (side state, value) pair with the largest value; values are such pairs, in any order."""
    if not values:
        raise FigureError(f"{what}: no side state measured")
    for side, value in values:
        if not isinstance(value, float) or not math.isfinite(value):
            raise FigureError(f"{what}: the value under {side or 'no side state'} is {value!r}, not a number")
    return max(values, key=lambda item: item[1])


def edge_capacitance(results, vdd, pin, input_edge, index, side):
    """Capacitance (pF) from the charge that one input edge took in one side state."""
    name = f"q{capacitance_key(pin, input_edge, index)}"
    charge = results["values"].get(name)
    where = f"{results['deck']}: the {input_edge} edge of {pin} under {side or 'no side state'}"
    if charge is None:
        raise FigureError(f"{where} has no measurement {name}")
    if not isinstance(charge, float) or not math.isfinite(charge):
        raise FigureError(f"{where} gave {charge!r} for {name}, not a number")

    # the source delivers charge on a rising edge, so its current is negative then
    delivered = -charge if input_edge == "rise" else charge
    if delivered <= 0:
        raise FigureError(f"{where} takes no charge ({charge:g} C)")
    return delivered / vdd * PICO


def pin_figures(results, vdd, spec, grid):
    """Capacitance (pF) of each input, the largest over the side states of the other inputs, and its energy (pJ)
    with the outputs still; results are the cell's deck results by deck name."""
    if "capacitance" not in results:
        raise FigureError("no capacitance deck")
    capacitance = results["capacitance"]
    sides = dict(capacitance["group"][1])
    quiet_pins = results["pins"]["group"][1] if "pins" in results else ()
    pins = {}
    for pin in spec.inputs:
        if pin not in sides:
            raise FigureError(f"{capacitance['deck']}: no capacitance copies of {pin}")
        measured = {"rise": [], "fall": [], "mean": []}
        for index, side in enumerate(sides[pin]):
            rise = edge_capacitance(capacitance, vdd, pin, "rise", index, side)
            fall = edge_capacitance(capacitance, vdd, pin, "fall", index, side)
            measured["rise"].append((side, rise))
            measured["fall"].append((side, fall))
            measured["mean"].append((side, (rise + fall) / 2))
        figures = {
            "rise_capacitance": largest(measured["rise"], f"rise capacitance of {pin}")[1],
            "fall_capacitance": largest(measured["fall"], f"fall capacitance of {pin}")[1],
            "capacitance": largest(measured["mean"], f"capacitance of {pin}")[1],
        }
        if pin in quiet_pins:
            figures.update(input_energy(results["pins"], vdd, pin, grid))
        pins[pin] = figures
    return pins


def input_energy(results, vdd, pin, grid):
    """Energy (pJ) of each edge of an input over the slew index, with the outputs still."""
    _, _, edge_time, stops = results["group"]
    values = results["values"]
    figures = {}
    for input_edge in ("rise", "fall"):
        energies = []
        for i in range(len(grid.slews)):
            start, end = window(edge_time, stops[i])
            key = f"{pin.lower()}{input_edge[0]}{i}"
            supplied = -values[f"e{key}"] * vdd * PICO
            leakage = -(values[f"la{key}"] + values[f"lb{key}"]) / 2 * vdd * (end - start) / NANO * PICO
            energies.append(supplied - leakage)
        figures[f"{input_edge}_power"] = energies
    return figures


def leakage_figures(results, vdd):
    whens = results["group"][1]
    states = [{"when": when, "value": -results["values"][f"i{index}"] * vdd * PICO} for index, when in enumerate(whens)]
    return states, sum(state["value"] for state in states) / len(states)


def sequential_parts(results, grid, vdd, input_edge):
    """Arc figures of the sequential decks by (output, input pin); input_edge(pin, output_rises) names the edge."""
    parts = {}
    for result in results.values():
        group = result["group"]
        if group[0] != "sequential":
            continue
        _, _, pin, output, output_rises, edge_time, stops = group
        figures = arc_figures(grid, result["values"], vdd, edge_time, stops, output_rises, result["deck"])
        parts.setdefault((output, pin), []).append((input_edge(pin, output_rises), output_rises, figures))
    return parts


def cell_figures(cell, spec, corner, area, results, grid):
    """The Liberty content of one cell from its deck results, by deck name."""
    vdd = corner.vdd
    description = {"name": cell, "area": area, "inputs": list(spec.inputs), "outputs": {}, "pins": {},
                   "dont_use": spec.dont_use}
    if not spec.inputs:
        description["leakage"], description["cell_leakage"] = [], 0.0
        return description
    description["leakage"], description["cell_leakage"] = leakage_figures(results["leakage"], vdd)
    description["pins"] = pin_figures(results, vdd, spec, grid)

    if isinstance(spec, Combinational):
        arcs = {}
        for name, result in results.items():
            group = result["group"]
            if group[0] != "arc":
                continue
            _, output, pin, side, input_edge, output_rises, edge_time, stops = group
            figures = arc_figures(grid, result["values"], vdd, edge_time, stops, output_rises, result["deck"])
            arcs.setdefault((output, pin), {}).setdefault(side, []).append((input_edge, output_rises, figures))
        for output in spec.outputs:
            groups = []
            for pin in spec.inputs:
                sides = arcs.get((output, pin), {})
                if not sides:
                    continue
                every = [part for parts in sides.values() for part in parts]
                groups.append(timing_group(pin, None, "combinational", every))
                senses = {timing_group(pin, None, "combinational", parts)["timing_sense"] for parts in sides.values()}
                if len(sides) > 1 and (spec.conditional or len(senses) > 1):
                    for side, parts in sides.items():
                        groups.append(timing_group(pin, boolean.condition(dict(side)), "combinational", parts))
            description["outputs"][output] = {"function": spec.outputs[output], "timing": groups}
            if output in spec.limits:
                limit = spec.limits[output]
                if not limit.capacitance > 0:
                    raise FigureError(f"the stored max_capacitance of {output} is {limit.capacitance!r} pF")
                try:
                    note = limit.note(output, corner.name)
                except KeyError as error:
                    raise FigureError(error.args[0]) from None
                description["outputs"][output].update(max_capacitance=limit.capacitance, note=note)
        return description

    if isinstance(spec, FlipFlop):
        parts = sequential_parts(results, grid, vdd, lambda pin, output_rises: "rise" if pin == spec.clock else "fall")
        for output, function in spec.outputs.items():
            groups = [timing_group(spec.clock, None, "rising_edge", parts[(output, spec.clock)])]
            groups[0]["timing_sense"] = "non_unate"
            clear = timing_group(spec.clear, None, "clear" if output == spec.q else "preset", parts[(output, spec.clear)])
            groups.append(clear)
            description["outputs"][output] = {"function": function, "timing": groups}
        description["ff"] = {"clocked_on": spec.clock, "next_state": spec.data, "clear": f"!{spec.clear}"}
        description["clock"] = spec.clock
        return description

    if isinstance(spec, CElement):
        parts = sequential_parts(results, grid, vdd, lambda pin, output_rises: "fall" if output_rises else "rise")
        groups = [timing_group(pin, None, "combinational", parts[(spec.output, pin)]) for pin in spec.inputs]
        description["outputs"][spec.output] = {"function": None, "state": "IQ", "timing": groups}
        description["statetable"] = {"inputs": list(spec.inputs), "node": "IQ",
                                     "table": ["L L : - : H", "H H : - : L", "L H : - : N", "H L : - : N"]}
        return description

    raise FigureError(f"{cell}: no figures for a cell of kind {type(spec).__name__}")
