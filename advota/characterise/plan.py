# Characterisation decks of a cell and the figures read from them

from dataclasses import dataclass, replace

from advota.characterise import boolean
from advota.characterise.decks import METER, METER_CAPACITANCE, Copy, Drive, ramp, render, render_sweep, names, TAIL_NS
from advota.characterise.library import (CAPACITANCE_SLEW_INDEX, ENERGY_LOAD, SET_UP_SLEW, SET_UP_STEP,
                                         CElement, Combinational, FlipFlop)

EDGE_START = 0.2
SEQUENCE_START = 5.0
LEAKAGE_STOP = 10000.0
FEMTO = 1e15
PICO = 1e12
NANO = 1e9
END_MARGIN = 0.005


def window(edge_time, stop):
    """Energy window of a copy: from just before its edge to just before the end of the run (ns)."""
    return edge_time - 0.001, stop - END_MARGIN


@dataclass
class Deck:
    name: str
    text: str
    measures: list
    group: tuple
    table: str = None
    rows: object = None

    @property
    def table_name(self):
        """The table whose results this deck holds: its own name, or the table that its slew row belongs to."""
        return self.table or self.name


class PlanError(Exception):
    pass


class FigureError(Exception):
    pass


class Unsettled(FigureError):
    pass


# An output has settled once it stays within this share of VDD of its rail. Each load's window runs its settling
# time in the probe, times the margin, past the end of the row's input ramp. The leakage sample at the window's end
# must lie past the output's tail, and a margin of 1.2 left enough of the tail there to lower the internal energy of
# the largest load by 3 % against a window twice as long.
SETTLED = 0.001
SETTLE_MARGIN = 1.5

# Largest time step of a load's run (ns): the output slew that the probe measured at that load over EDGE_STEPS,
# within SWEEP_FINEST_STEP and SWEEP_LARGEST_STEP. A slower input slows the output edge or leaves it nearly as it
# is (0.14 % faster at most in the slowest row of adv_dmv_1), so the probe's slew is about the fastest edge that the
# load sees. Against runs at 2 ps, an 80 ps output edge read its slew 4.6 % long at 20 ps
# steps and 0.3 % at 5 ps, and metered internal energies at 40 ps lay within 1.1 %, and within 0.5 % for output
# slews above 0.9 ns. The probe only times the settling and the edges, for which a coarser step will do.
EDGE_STEPS = 16
SWEEP_FINEST_STEP = 0.005
SWEEP_LARGEST_STEP = 0.04
PROBE_MAX_STEP = 0.1

# A probe whose copies have not settled runs again with its allowance doubled, at most this many times.
EXTENSIONS = 2


def row_measures(key, pin, edge_time, stop, output, output_edge, input_edge):
    """Delay, slew, energy, leakage and final level of one table point."""
    start, end = window(edge_time, stop)
    measures = [
        (f"d{key}", "delay", (pin, input_edge, output, output_edge, edge_time - 0.001)),
        (f"s{key}", "slew", (output, output_edge, edge_time - 0.001)),
        (f"ma{key}", "level", (METER, start)),
        (f"mb{key}", "level", (METER, end)),
        (f"la{key}", "current", ("vvdd", edge_time - 0.002)),
        (f"lb{key}", "current", ("vvdd", end)),
        (f"f{key}", "level", (output, end)),
    ]
    return measures


def row_drives(grid, row, pin, start, edge_time, side, sequence=None):
    drives = dict(side)
    edges = list(sequence or []) + [(edge_time, grid.slews[row], 1 - start)]
    drives[pin] = Drive(start, edges)
    return drives


@dataclass
class Table:
    """An arc table as a settling probe and one load sweep for each slew row.

    The probe holds every load as its own copy at the fastest slew, in the window of the slowest ramp and the
    settling allowance, and measures how long each load takes to settle. Each slew row then runs one copy once
    for each load, in a window of its own ramp and that load's settling time with margin."""
    cell: str
    corner: object
    netlist: object
    grid: object
    name: str
    group: tuple
    pin: str
    start: int
    edge_time: float
    side: dict
    output: str
    output_edge: str
    input_edge: str
    sequence: list = None

    extension: int = 0

    def probe_stop(self):
        return self.edge_time + ramp(self.grid.slews[-1]) + TAIL_NS * 2 ** self.extension

    def probe(self):
        """The settling probe, whose copies give no figure of the table."""
        stop = self.probe_stop()
        copies = []
        for j, load in enumerate(self.grid.loads):
            key = f"p{j}"
            measures = [(f"t{key}", "settle", (self.output, SETTLED, self.output_edge == "rise", self.edge_time)),
                        (f"s{key}", "slew", (self.output, self.output_edge, self.edge_time - 0.001)),
                        (f"f{key}", "level", (self.output, window(self.edge_time, stop)[1]))]
            copies.append(Copy(key, row_drives(self.grid, 0, self.pin, self.start, self.edge_time, self.side,
                                               self.sequence), {self.output: load}, measures))
        name = f"{self.name}_probe"
        text = render(f"{self.cell} {self.corner.name} {name}", self.cell, self.netlist, self.corner, copies, stop,
                      max_step=PROBE_MAX_STEP)
        measured = [name for name in names(copies) if not name.startswith("t")]
        return Deck(name, text, measured, self.group, table=self.name, rows=self)

    def steps(self, values):
        """The largest step (ns) of each load's runs, from the probe's output slew at that load."""
        found = []
        for j, load in enumerate(self.grid.loads):
            slew = values[f"sp{j}"] * NANO
            if not slew > 0:
                raise FigureError(f"deck {self.name}_probe: the output slew at load {load:g} pF is {slew:g} ns")
            found.append(max(SWEEP_FINEST_STEP, min(SWEEP_LARGEST_STEP, slew / EDGE_STEPS)))
        return tuple(found)

    def sweep(self, row, stops, steps, group):
        """One slew row as one copy that runs once for each load, each in its own window and with its own step."""
        copy = Copy(f"{row}", row_drives(self.grid, row, self.pin, self.start, self.edge_time, self.side,
                                         self.sequence), {}, [])
        runs = []
        for j, load in enumerate(self.grid.loads):
            measures = row_measures(f"{row}{j}", self.pin, self.edge_time, stops[j], self.output, self.output_edge,
                                    self.input_edge)
            runs.append(({self.output: load}, stops[j], steps[j], measures))
        name = f"{self.name}_row{row}"
        text = render_sweep(f"{self.cell} {self.corner.name} {name}", self.cell, self.netlist, self.corner, copy, runs)
        measured = [measure for run in runs for measure, _, _ in run[3]]
        return Deck(name, text, measured, group, table=self.name)

    def settle_names(self):
        return [f"tp{j}" for j in range(len(self.grid.loads))]

    def longer(self):
        """The same table with the probe's settling allowance doubled, or None past the last extension."""
        if self.extension >= EXTENSIONS:
            return None
        return replace(self, extension=self.extension + 1)

    def settling(self, values):
        """The settling time (ns) of each of the probe's copies from its edge, or None if one has not settled."""
        rail = self.corner.vdd if self.output_edge == "rise" else 0.0
        times = []
        for j in range(len(self.grid.loads)):
            crossing = values.get(f"tp{j}")
            if crossing is None or abs(values[f"fp{j}"] - rail) > SETTLED * self.corner.vdd:
                return None
            times.append(crossing * NANO - self.edge_time)
        return times

    def rest(self, probe, values):
        """The rows' decks; the probe and every row get the group with each point's stop time."""
        settle = self.settling(values)
        if settle is None:
            raise Unsettled(f"deck {probe.name}: a copy has not settled within {SETTLED:.1%} of VDD of its rail by the end "
                            f"of its {self.probe_stop() - self.edge_time:g} ns window")
        stops = tuple(tuple(self.edge_time + ramp(slew) + SETTLE_MARGIN * time for time in settle)
                      for slew in self.grid.slews)
        group = self.group + (stops,)
        probe.group = group
        steps = self.steps(values)
        return [self.sweep(row, stops[row], steps, group) for row in range(len(self.grid.slews))]


def table_decks(cell, corner, netlist, grid, name, group, pin, start, edge_time, side, output, output_edge, input_edge,
                sequence=None):
    """The settling probe of an arc table; the rows follow from its results (Deck.rows)."""
    table = Table(cell, corner, netlist, grid, name, group, pin, start, edge_time, side, output, output_edge,
                  input_edge, sequence)
    return [table.probe()]


def metered(values, key):
    """The charge (C) that the supply delivered over a point's window, from its meter."""
    return -(values[f"mb{key}"] - values[f"ma{key}"]) * METER_CAPACITANCE / PICO


def arc_figures(grid, values, vdd, edge_time, stops, output_rises, table="arc"):
    """Delay and slew tables (ns) and internal energy (pJ) of one arc table, from the decks of its slew rows."""
    delay, slew, energy = [], [], []
    rail = vdd if output_rises else 0.0
    for i in range(len(grid.slews)):
        for j in range(len(grid.loads)):
            level = values[f"f{i}{j}"]
            if abs(level - rail) > SETTLED * vdd:
                raise FigureError(f"deck {table}_row{i}: the copy with load {grid.loads[j]:g} pF ends at {level:.5g} V, "
                                  f"not within {SETTLED:.1%} of VDD of its rail, so it has not settled in its window")
        delay.append([values[f"d{i}{j}"] * NANO for j in range(len(grid.loads))])
        slew.append([values[f"s{i}{j}"] * NANO for j in range(len(grid.loads))])
        row = []
        for j, load in enumerate(grid.loads):
            start, stop = window(edge_time, stops[i][j])
            supplied = metered(values, f"{i}{j}") * vdd * PICO
            leakage = -(values[f"la{i}{j}"] + values[f"lb{i}{j}"]) / 2 * vdd * (stop - start) / NANO * PICO
            row.append(supplied - leakage - (load * vdd * vdd if output_rises else 0.0))
        energy.append(row)
    return {"delay": delay, "slew": slew, "energy": energy}


# combinational cells

def sensitising(spec, output, pin):
    """Side states of the other inputs under which the pin sets the output, with the output's value for pin = 1."""
    others = [name for name in spec.inputs if name != pin]
    found = []
    for side in boolean.states(others):
        low = spec.value(output, {**side, pin: 0})
        high = spec.value(output, {**side, pin: 1})
        if low != high:
            found.append((side, high))
    return found


def quiet(spec, pin):
    """A side state under which the pin changes no output, or None."""
    others = [name for name in spec.inputs if name != pin]
    for side in boolean.states(others):
        if all(spec.value(output, {**side, pin: 0}) == spec.value(output, {**side, pin: 1}) for output in spec.outputs):
            return side
    return None


def combinational_decks(cell, spec, corner, netlist, grid):
    decks = []
    for output in spec.outputs:
        for pin in spec.inputs:
            for side, high in sensitising(spec, output, pin):
                for input_edge in ("rise", "fall"):
                    start = 0 if input_edge == "rise" else 1
                    output_rises = bool(high) if input_edge == "rise" else not high
                    output_edge = "rise" if output_rises else "fall"
                    label = "".join(f"{name}{value}" for name, value in side.items()) or "none"
                    name = f"arc_{output}_{pin}_{label}_{input_edge}"
                    group = ("arc", output, pin, tuple(side.items()), input_edge, output_rises, EDGE_START)
                    decks += table_decks(cell, corner, netlist, grid, name, group, pin, start, EDGE_START, side, output,
                                         output_edge, input_edge)
    decks += pin_decks(cell, spec, corner, netlist, grid)
    decks.append(leakage_deck(cell, corner, netlist, [(boolean.condition(state), state, []) for state in boolean.states(list(spec.inputs))]))
    return decks


def pin_decks(cell, spec, corner, netlist, grid, set_ups=None):
    """Input energy with the outputs still, over the slew index, and the charge of each input edge in every
    side state of the other inputs, with the outputs unloaded.

    set_ups maps (pin, edge) to (start level, the pin's own set-up edges, drives of the other inputs). The
    capacitance copies have a deck of their own, so that they leave the time steps of the energy copies alone."""
    edge_time = SEQUENCE_START if set_ups else EDGE_START
    stops = tuple(edge_time + ramp(slew) + TAIL_NS for slew in grid.slews)
    decks = []

    # energy copies of the inputs that can switch with the outputs still, in one deck for each slew
    quiet_pins = [pin for pin in spec.inputs if set_ups or quiet(spec, pin) is not None]
    rows = []
    for i, stop in enumerate(stops):
        copies = []
        for pin in quiet_pins:
            for input_edge in ("rise", "fall"):
                if set_ups:
                    start, own, others = set_ups[(pin, input_edge)]
                else:
                    start, own, others = (0 if input_edge == "rise" else 1), [], quiet(spec, pin)
                key = f"{pin.lower()}{input_edge[0]}{i}"
                drives = dict(others)
                drives[pin] = Drive(start, list(own) + [(edge_time, grid.slews[i], 1 if input_edge == "rise" else 0)])
                measures = [
                    (f"e{key}", "integral", ("vvdd", *window(edge_time, stop))),
                    (f"la{key}", "current", ("vvdd", edge_time - 0.002)),
                    (f"lb{key}", "current", ("vvdd", window(edge_time, stop)[1])),
                ]
                copies.append(Copy(key, drives, {output: ENERGY_LOAD for output in spec.outputs}, measures))
        rows.append(copies)
    if quiet_pins:
        group = ("pins", tuple(quiet_pins), edge_time, stops)
        for i, copies in enumerate(rows):
            text = render(f"{cell} {corner.name} pins_row{i}", cell, netlist, corner, copies, stops[i])
            decks.append(Deck(f"pins_row{i}", text, names(copies), group, table="pins"))

    # capacitance copies, one for each side state and edge, at the capacitance slew
    stop = edge_time + ramp(grid.slews[CAPACITANCE_SLEW_INDEX]) + TAIL_NS
    copies, sides = [], []
    for pin in spec.inputs:
        states = side_states(spec, pin)
        sides.append((pin, tuple(boolean.condition(state) for state in states)))
        for index, state in enumerate(states):
            for input_edge in ("rise", "fall"):
                key = capacitance_key(pin, input_edge, index)
                drives = capacitance_drives(spec, pin, state, input_edge, edge_time, grid.slews[CAPACITANCE_SLEW_INDEX],
                                            sequential=bool(set_ups))
                measures = [(f"q{key}", "integral", (f"v{pin.lower()}", *window(edge_time, stop)))]
                copies.append(Copy(key, drives, {}, measures))
    text = render(f"{cell} {corner.name} capacitance", cell, netlist, corner, copies, stop)
    decks.append(Deck("capacitance", text, names(copies), ("capacitance", tuple(sides), edge_time, stop)))
    return decks


def side_states(spec, pin):
    """Every state of the other inputs, in a fixed order."""
    return list(boolean.states([name for name in spec.inputs if name != pin]))


def capacitance_key(pin, input_edge, index):
    return f"{pin.lower()}{input_edge[0]}_s{index}"


def capacitance_drives(spec, pin, state, input_edge, edge_time, slew, sequential):
    """Drives of one capacitance copy: the other inputs at their side levels, then the pin's edge.

    A sequential cell reaches the state from all inputs low, where it is cleared, by raising every input that
    is high before the edge one after another in the cell's set-up order, so its stored state is defined."""
    start = 0 if input_edge == "rise" else 1
    edge = (edge_time, slew, 1 - start)
    if not sequential:
        drives = dict(state)
        drives[pin] = Drive(start, [edge])
        return drives
    before = {**state, pin: start}
    drives = {}
    for slot, name in enumerate(spec.set_up_order, start=1):
        rising = [(slot * SET_UP_STEP, SET_UP_SLEW, 1)] if before[name] else []
        if name == pin:
            drives[name] = Drive(0, rising + [edge])
        else:
            drives[name] = Drive(0, rising) if rising else 0
    return drives


def leakage_deck(cell, corner, netlist, states):
    """One copy for each state; states are (when, constant drives, set-up drives)."""
    copies = []
    for index, (_, constants, set_up) in enumerate(states):
        drives = dict(constants)
        drives.update(dict(set_up))
        copies.append(Copy(f"k{index}", drives, {}, [(f"i{index}", "current", ("vvdd", LEAKAGE_STOP - 1.0))]))
    # a long run with coarse steps, because the nodes of a latch settle over microseconds
    text = render(f"{cell} {corner.name} leakage", cell, netlist, corner, copies, LEAKAGE_STOP, max_step=LEAKAGE_STOP / 100)
    return Deck("leakage", text, names(copies), ("leakage", tuple(when for when, _, _ in states)))


# flip-flops

def flip_flop_decks(cell, spec, corner, netlist, grid):
    clock, data, clear, q, qn = spec.clock, spec.data, spec.clear, spec.q, spec.qn
    release = [(0.3, SET_UP_SLEW, 1)]
    pulse = [(0.6, SET_UP_SLEW, 1), (1.0, SET_UP_SLEW, 0)]
    t0 = SEQUENCE_START
    arcs = {
        # name: (input pin, input start, set-up edges of that pin, other drives, output, output rises, timing type)
        "clk_q_rise": (clock, 0, [], {clear: Drive(0, release), data: 1}, q, True),
        "clk_q_fall": (clock, 0, pulse, {clear: 1, data: Drive(1, [(1.2, SET_UP_SLEW, 0)])}, q, False),
    }
    if qn:
        arcs["clk_qn_fall"] = (clock, 0, [], {clear: Drive(0, release), data: 1}, qn, False)
        arcs["clk_qn_rise"] = (clock, 0, pulse, {clear: 1, data: Drive(1, [(1.2, SET_UP_SLEW, 0)])}, qn, True)

    # clear under each state of the clock and data, after a clock edge has stored a 1
    for clock_level in (0, 1):
        for data_level in (0, 1):
            clocking = Drive(0, pulse if clock_level == 0 else pulse[:1])
            data_drive = 1 if data_level else Drive(1, [(1.2, SET_UP_SLEW, 0)])
            side = {clock: clocking, data: data_drive}
            label = f"{clock}{clock_level}{data}{data_level}".lower()
            arcs[f"clear_q_fall_{label}"] = (clear, 1, [], side, q, False)
            if qn:
                arcs[f"clear_qn_rise_{label}"] = (clear, 1, [], side, qn, True)
    decks = []
    for name, (pin, start, set_up, side, output, output_rises) in arcs.items():
        input_edge = "rise" if start == 0 else "fall"
        output_edge = "rise" if output_rises else "fall"
        decks += table_decks(cell, corner, netlist, grid, name, ("sequential", name, pin, output, output_rises, t0), pin,
                             start, t0, side, output, output_edge, input_edge, sequence=set_up)

    # inputs with the outputs still: Q held at 0 by a reset at the start
    reset = Drive(0, release)
    set_ups = {
        (clock, "rise"): (0, [], {clear: reset, data: 0}),
        (clock, "fall"): (1, [], {clear: reset, data: 0}),
        (data, "rise"): (0, [], {clear: reset, clock: 0}),
        (data, "fall"): (1, [], {clear: reset, clock: 0}),
        (clear, "rise"): (0, [], {clock: 0, data: 0}),
        (clear, "fall"): (0, release, {clock: 0, data: 0}),
    }
    decks += pin_decks(cell, spec, corner, netlist, grid, set_ups)

    states = [
        (f"!{clock}&!{data}&!{clear}&!IQ&IQN", {clock: 0, data: 0, clear: 0}, []),
        (f"!{clock}&!{data}&{clear}&!IQ&IQN", {clock: 0, data: 0}, [(clear, Drive(0, release))]),
        (f"!{clock}&{data}&{clear}&IQ&!IQN", {data: 1, clear: 1}, [(clock, Drive(0, pulse))]),
        (f"{clock}&{data}&{clear}&IQ&!IQN", {data: 1, clear: 1}, [(clock, Drive(0, pulse[:1]))]),
    ]
    decks.append(leakage_deck(cell, corner, netlist, states))
    return decks


# C-elements

def c_element_decks(cell, spec, corner, netlist, grid):
    """Each input switches last, after the other has moved to its new level while the output held."""
    early = 0.6
    t0 = SEQUENCE_START
    decks = []
    for pin, other in ((spec.first, spec.second), (spec.second, spec.first)):
        for input_edge in ("rise", "fall"):
            start = 0 if input_edge == "rise" else 1
            side = {other: Drive(start, [(early, SET_UP_SLEW, 1 - start)])}
            output_rises = input_edge == "fall"
            output_edge = "rise" if output_rises else "fall"
            name = f"arc_{spec.output}_{pin}_{input_edge}"
            group = ("sequential", name, pin, spec.output, output_rises, t0)
            decks += table_decks(cell, corner, netlist, grid, name, group, pin, start, t0, side, spec.output, output_edge,
                                 input_edge)

    # inputs with the output held at 1, from both inputs low
    set_ups = {}
    for pin, other in ((spec.first, spec.second), (spec.second, spec.first)):
        set_ups[(pin, "rise")] = (0, [], {other: 0})
        set_ups[(pin, "fall")] = (0, [(early, SET_UP_SLEW, 1)], {other: 0})
    decks += pin_decks(cell, spec, corner, netlist, grid, set_ups)

    first, second, held = spec.first, spec.second, spec.output
    rising, falling = [(early, SET_UP_SLEW, 1)], [(early, SET_UP_SLEW, 0)]
    states = [
        (f"!{first}&!{second}", {first: 0, second: 0}, []),
        (f"{first}&{second}", {first: 1, second: 1}, []),
        (f"!{first}&{second}&{held}", {first: 0}, [(second, Drive(0, rising))]),
        (f"!{first}&{second}&!{held}", {second: 1}, [(first, Drive(1, falling))]),
        (f"{first}&!{second}&{held}", {second: 0}, [(first, Drive(0, rising))]),
        (f"{first}&!{second}&!{held}", {first: 1}, [(second, Drive(1, falling))]),
    ]
    decks.append(leakage_deck(cell, corner, netlist, states))
    return decks


def cell_decks(cell, spec, corner, netlist, grid):
    if isinstance(spec, CElement):
        return c_element_decks(cell, spec, corner, netlist, grid)
    if isinstance(spec, Combinational):
        return combinational_decks(cell, spec, corner, netlist, grid)
    if isinstance(spec, FlipFlop):
        return flip_flop_decks(cell, spec, corner, netlist, grid)
    return []
