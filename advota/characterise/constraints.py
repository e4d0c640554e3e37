# Flip-flop constraint searches

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from advota import spice
from advota.characterise.decks import Copy, Drive, ramp, render
from advota.characterise.library import CONSTRAINT_SLEWS, SET_UP_SLEW, FlipFlop

# Secant steps after the first run, which tries both ends of every bracket, at most. A bracket no wider than the
# resolution takes no further step, and its copy leaves the later runs. Seven steps had left brackets of adv_dfrq_1
# up to 27 ps wide; with 14 every bracket of its typical corner closed within 0.5 ps.
ITERATIONS = 14
RESOLUTION_NS = 0.0005

# At a safe offset the delay to Q is at most 10 % above its value at the generous offset, and a Q that must stand
# moves by at most 10 % of VDD more than it does there.
LIMIT = 0.1

# A generous offset leaves this many clock-to-Q delays between the two edges' ramps. Q is given this many of its
# slowest delays after the measured edge, and as many of its fastest after the last ramp, to settle.
GENEROUS_DELAYS = 3
SETTLE_DELAYS = 2

# Q must end within this share of the swing from its rail
END_BAND = 0.2

# set-up sequence (ns): reset released, a level clocked in, D moved on, and the earliest start of a race edge.
# The set-up clock pulse is 1 ns wide, as an ordinary clock pulse is.
RELEASE = 0.1
STORE_RISE = 0.5
STORE_FALL = 1.5
DATA_MOVE = 1.8
RACE_START = 2.1
END_MARGIN = 0.005

# The nodes of a flip-flop hold a few fC, and ngspice's default charge tolerance of 10 fC let its time step run
# over the push-out of a Q near the limit (hold of a falling D at 0.516 ns slews, typical corner: 21.5 ps against
# 46.5 ps). With the charge tolerance at 1e-18 C the limits lay within 0.3 ps of runs whose largest step was
# 1.25 ps, at a third of their time, so the search decks keep a 0.1 ns largest step.
MAX_STEP_NS = 0.1
OPTIONS = ".option method=gear klu reltol=1e-3 trtol=1 chgtol=1e-18"

# a secant step keeps this share of the bracket clear of each end, so that a score of exactly zero cannot stall it
GUARD = 0.05

ELAPSED = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.]+)")


class ConstraintError(Exception):
    pass


@dataclass
class Outcome:
    """One trial: whether the offset is safe, and a score in [-1, 1] that is 0 at the limit and negative when unsafe."""
    passes: bool
    score: float
    detail: str


def score(excess):
    """Score of a push-out or excursion (share of the delay or of VDD) against the limit."""
    excess = max(0.0, excess)
    return (LIMIT - excess) / (LIMIT + excess)


def failed(detail):
    return Outcome(False, -1.0, detail)


# Regula falsi with the Illinois correction

@dataclass
class Bracket:
    """Steps are taken on the scale asinh((offset - centre) / stretch), which is linear within a stretch of the
    centre and logarithmic beyond it. The first steps from a wide bracket then probe near its centre, where the
    limits lie, and the secant acts on the last few steps near the limit."""
    safe: float
    unsafe: float
    safe_score: float
    unsafe_score: float
    centre: float = 0.0
    stretch: float = math.inf
    side: int = 0

    def scaled(self, offset):
        return offset if math.isinf(self.stretch) else math.asinh((offset - self.centre) / self.stretch)

    def offset(self, value):
        return value if math.isinf(self.stretch) else self.centre + self.stretch * math.sinh(value)

    def next(self):
        high, low = self.scaled(self.safe), self.scaled(self.unsafe)
        width = high - low
        step = self.safe_score * width / (self.safe_score - self.unsafe_score)
        return self.offset(high - min(max(step, GUARD * width), (1 - GUARD) * width))

    def update(self, offset, outcome):
        if outcome.passes:
            self.safe, self.safe_score = offset, max(outcome.score, 0.0)
            if self.side == 1:
                self.unsafe_score /= 2
            self.side = 1
        else:
            self.unsafe, self.unsafe_score = offset, min(outcome.score, -1e-9)
            if self.side == -1:
                self.safe_score /= 2
            self.side = -1

    @property
    def width(self):
        return self.safe - self.unsafe


def search(evaluate, safe, unsafe, iterations, labels, stretches=None, resolution=RESOLUTION_NS):
    """Find the least safe offset of every slot, each from its own bracket, in at most 1 + iterations calls of evaluate.

    evaluate(run, trials) takes (slot, offset) pairs and returns an Outcome for each. In run 0 every slot is tried
    at its safe end and then at its unsafe end, and the safe end is the slot's reference. Each bracket is stepped
    on a scale stretched about its first centre by its own stretch, or linearly without one. A bracket no wider
    than the resolution is not stepped again, and the search ends early when none is wider."""
    count = len(safe)
    stretches = [math.inf] * count if stretches is None else list(stretches)
    if not (len(unsafe) == len(labels) == len(stretches) == count):
        raise ConstraintError("the safe ends, unsafe ends, labels and stretches differ in number")
    for slot in range(count):
        if not safe[slot] > unsafe[slot]:
            raise ConstraintError(f"{labels[slot]}: the safe end {safe[slot]:.4g} ns is not above the unsafe end {unsafe[slot]:.4g} ns")

    # try both ends
    outcomes = checked(evaluate(0, list(enumerate(safe)) + list(enumerate(unsafe))), 2 * count, 0)
    brackets = []
    for slot in range(count):
        high, low = outcomes[slot], outcomes[count + slot]
        if not high.passes:
            raise ConstraintError(f"{labels[slot]}: the cell fails at the safe end {safe[slot]:.4g} ns ({high.detail})")
        if low.passes:
            raise ConstraintError(f"{labels[slot]}: the cell works at the unsafe end {unsafe[slot]:.4g} ns ({low.detail}), "
                                  "so the bracket holds no limit")
        brackets.append(Bracket(safe[slot], unsafe[slot], max(high.score, 0.0), min(low.score, -1e-9),
                                (safe[slot] + unsafe[slot]) / 2, stretches[slot]))

    # step every bracket that is still wider than the resolution once a run
    for run in range(1, iterations + 1):
        trials = [(slot, bracket.next()) for slot, bracket in enumerate(brackets) if bracket.width > resolution]
        if not trials:
            break
        outcomes = checked(evaluate(run, trials), len(trials), run)
        for (slot, offset), outcome in zip(trials, outcomes):
            brackets[slot].update(offset, outcome)
    return brackets


def checked(outcomes, count, run):
    outcomes = list(outcomes)
    if len(outcomes) != count or not all(isinstance(outcome, Outcome) for outcome in outcomes):
        raise ConstraintError(f"run {run} returned {len(outcomes)} outcomes for {count} trials")
    for outcome in outcomes:
        if not (math.isfinite(outcome.score) and -1.0 <= outcome.score <= 1.0) or outcome.passes != (outcome.score >= 0):
            raise ConstraintError(f"run {run}: an outcome holds a score of {outcome.score!r} that does not fit its verdict")
    return outcomes


def worst(values):
    """The largest of the figures of one table point over its cases."""
    if not values:
        raise ConstraintError("no case to take the worst of")
    return max(values)


# Tables and races

@dataclass
class Race:
    """One case of one table point: set-up drives and the two race edges, timed from the measured edge."""
    prep: dict
    edges: list
    watch: str
    level: int

    def lead(self):
        return min(time - ramp(slew) / 2 for _, time, slew, _ in self.edges)

    def tail(self):
        return max(time + ramp(slew) / 2 for _, time, slew, _ in self.edges)


@dataclass
class Table:
    name: str
    pin: str
    related: str
    timing_type: str
    edge: str
    watch: str
    races: object
    cases: list = field(default_factory=lambda: [None])
    one_axis: bool = False

    def points(self):
        if self.one_axis:
            return [(i,) for i in range(len(CONSTRAINT_SLEWS))]
        return [(i, j) for i in range(len(CONSTRAINT_SLEWS)) for j in range(len(CONSTRAINT_SLEWS))]

    def slews(self, point):
        constrained = CONSTRAINT_SLEWS[point[0]]
        return constrained, (CONSTRAINT_SLEWS[point[1]] if len(point) > 1 else constrained)

    def ends(self, point, margin):
        """Safe and unsafe offsets: each edge's ramp clear of the other's by the margin, or a pulse of no width."""
        constrained, related = self.slews(point)
        if self.one_axis:
            return ramp(constrained) + margin, 0.0
        reach = ramp(constrained) / 2 + ramp(related) / 2 + margin
        return reach, -reach


def stored(spec, clock_stays_high=False, data=1):
    """Set-up drives that leave Q at 1: reset released, a 1 clocked in, D then moved to its level."""
    clocking = [(STORE_RISE, 1)] + ([] if clock_stays_high else [(STORE_FALL, 0)])
    return {spec.clear: (0, [(RELEASE, 1)]), spec.data: (1, [] if data else [(DATA_MOVE, 0)]), spec.clock: (0, clocking)}


def cleared(spec, data=0):
    """Set-up drives that leave Q at 0 after the reset is released, with no clock edge since."""
    return {spec.clear: (0, [(RELEASE, 1)]), spec.data: (data, []), spec.clock: (0, [])}


def clocked(spec, data=0):
    """Set-up drives that leave Q at 0 as in operation: reset released, a 0 clocked in, D then moved to its level."""
    return {spec.clear: (0, [(RELEASE, 1)]), spec.data: (0, [(DATA_MOVE, 1)] if data else []),
            spec.clock: (0, [(STORE_RISE, 1), (STORE_FALL, 0)])}


def held(spec, clocked_in_reset):
    """Set-up drives for a race of the reset's release: the reset held low, D high, and one clock pulse under the
    reset in the clocked case."""
    clocking = [(STORE_RISE, 1), (STORE_FALL, 0)] if clocked_in_reset else []
    return {spec.clear: (0, []), spec.data: (1, []), spec.clock: (0, clocking)}


# A race from a cleared flip-flop runs from two states, and a table takes the worse of the two at each point. For
# setup, hold and the clock pulse they are the reset released with no clock edge since ("reset") and a 0 clocked in
# after the release ("clocked"); for recovery and removal, the reset held since power-up with no clock edge
# ("reset") and with one clock pulse under it ("clocked").
STATES = ["reset", "clocked"]


def tables(spec):
    clock, data, clear = spec.clock, spec.data, spec.clear

    def low(state, data_level=0):
        return clocked(spec, data_level) if state == "clocked" else cleared(spec, data_level)

    def setup_rise(case, constrained, related, offset):
        return Race(low(case), [(data, -offset, constrained, 1), (clock, 0.0, related, 1)], "delay", 1)

    def setup_fall(case, constrained, related, offset):
        return Race(stored(spec), [(data, -offset, constrained, 0), (clock, 0.0, related, 1)], "delay", 0)

    def hold_rise(case, constrained, related, offset):
        return Race(stored(spec, data=0), [(clock, 0.0, related, 1), (data, offset, constrained, 1)], "delay", 0)

    def hold_fall(case, constrained, related, offset):
        return Race(low(case, 1), [(clock, 0.0, related, 1), (data, offset, constrained, 0)], "delay", 1)

    def recovery(case, constrained, related, offset):
        return Race(held(spec, case == "clocked"), [(clear, -offset, constrained, 1), (clock, 0.0, related, 1)], "delay", 1)

    # The clock edge comes while the reset is still asserted, so Q must stand at 0 through the release.
    def removal(case, constrained, related, offset):
        return Race(held(spec, case == "clocked"), [(clock, 0.0, related, 1), (clear, offset, constrained, 1)], "stand", 0)

    # A high clock pulse stores D, with Q at the other level before; the delay runs from the rising edge.
    def clock_high(case, constrained, related, offset):
        level, state = case
        prep = low(state, 1) if level else stored(spec, data=0)
        return Race(prep, [(clock, 0.0, constrained, 1), (clock, offset, constrained, 0)], "delay", level)

    # A low clock pulse opens the master after D has moved under a high clock; the delay runs from the rising edge.
    def clock_low(level, constrained, related, offset):
        prep = {clear: (0, [(RELEASE, 1)]), data: (1 - level, [(DATA_MOVE, level)]), clock: (0, [(STORE_RISE, 1)])}
        return Race(prep, [(clock, -offset, constrained, 0), (clock, 0.0, constrained, 1)], "delay", level)

    # A low reset pulse clears a stored 1 under each level of the clock and D; the delay runs from the falling edge.
    def clear_low(case, constrained, related, offset):
        clock_level, data_level = case
        prep = stored(spec, clock_stays_high=bool(clock_level), data=data_level)
        return Race(prep, [(clear, 0.0, constrained, 0), (clear, offset, constrained, 1)], "delay", 0)

    both = [(0, 0), (0, 1), (1, 0), (1, 1)]
    return [
        Table("setup_rise", data, clock, "setup_rising", "rise", spec.q, setup_rise, list(STATES)),
        Table("setup_fall", data, clock, "setup_rising", "fall", spec.q, setup_fall),
        Table("hold_rise", data, clock, "hold_rising", "rise", spec.q, hold_rise),
        Table("hold_fall", data, clock, "hold_rising", "fall", spec.q, hold_fall, list(STATES)),
        Table("recovery_rise", clear, clock, "recovery_rising", "rise", spec.q, recovery, list(STATES)),
        Table("removal_rise", clear, clock, "removal_rising", "rise", spec.q, removal, list(STATES)),
        Table("pulse_clock_high", clock, clock, "min_pulse_width", "rise", spec.q, clock_high,
              [(1, "reset"), (1, "clocked"), (0, "clocked")], True),
        Table("pulse_clock_low", clock, clock, "min_pulse_width", "fall", spec.q, clock_low, [1, 0], True),
        Table("pulse_clear_low", clear, clear, "min_pulse_width", "fall", spec.q, clear_low, both, True),
    ]


# Decks

@dataclass
class Slot:
    point: tuple
    case: object
    label: str


class TableSearch:
    """The search of one table: one deck a run, with one copy of the cell for each trial."""

    def __init__(self, cell, spec, corner, netlist, table, scale, folder, loads, row=None, iterations=ITERATIONS):
        self.cell, self.spec, self.corner, self.netlist, self.table = cell, spec, corner, netlist, table
        self.loads, self.row, self.iterations = loads, row, iterations
        self.first, self.last = scale
        self.folder = Path(folder) / self.name
        points = [point for point in table.points() if row is None or point[0] == row]
        self.slots = [Slot(point, case, self.label(point, case)) for point in points for case in table.cases]
        self.references = {}
        self.runs, self.seconds = 0, 0.0

    def label(self, point, case):
        constrained, related = self.table.slews(point)
        text = f"{self.cell} {self.corner.name} {self.table.name} at {self.table.pin} {constrained:g} ns"
        if not self.table.one_axis:
            text += f", {self.table.related} {related:g} ns"
        return text + (f", case {case}" if case is not None else "")

    def race(self, slot, offset):
        constrained, related = self.table.slews(slot.point)
        return self.table.races(slot.case, constrained, related, offset)

    def run(self):
        margin = GENEROUS_DELAYS * self.first
        ends = [self.table.ends(slot.point, margin) for slot in self.slots]
        brackets = search(self.evaluate, [end[0] for end in ends], [end[1] for end in ends], self.iterations,
                          [f"{slot.label} (deck {self.deck_name(0)} in {self.folder})" for slot in self.slots],
                          [self.first] * len(self.slots))
        return self.figures(brackets)

    def figures(self, brackets):
        """The worst figure over the cases at each point of the search, and the widest final bracket."""
        found, widths = {}, {}
        for slot, bracket in zip(self.slots, brackets):
            found.setdefault(slot.point, []).append(bracket.safe)
            widths[slot.point] = max(widths.get(slot.point, 0.0), bracket.width)
        return {"values": {point: worst(cases) for point, cases in found.items()}, "widths": widths,
                "resolution": max(widths.values())}

    @property
    def name(self):
        return self.table.name if self.row is None else f"{self.table.name}_row{self.row}"

    def deck_name(self, run):
        return f"{self.name}_{run}"

    def copies(self, trials):
        """Copies of the cell with their measured edge at one time, and the deck's stop time (ns)."""
        races = [(slot, offset, self.race(self.slots[slot], offset)) for slot, offset in trials]
        edge_time = RACE_START - min(race.lead() for _, _, race in races)
        stop = edge_time + max(SETTLE_DELAYS * self.last, max(race.tail() for _, _, race in races) + SETTLE_DELAYS * self.first)
        copies = []
        for index, (slot, offset, race) in enumerate(races):
            key = f"t{index}"
            drives = {}
            for pin in self.spec.inputs:
                start, set_up = race.prep[pin]
                edges = [(time, SET_UP_SLEW, level) for time, level in set_up]
                edges += [(edge_time + at - ramp(slew) / 2, slew, level) for name, at, slew, level in race.edges if name == pin]
                drives[pin] = Drive(start, sorted(edges, key=lambda edge: edge[0])) if edges else start
            if race.watch == "delay":
                measures = [(f"c{key}", "crossing", (self.table.watch, "rise" if race.level else "fall", RACE_START))]
            else:
                measures = [(f"p{key}", "min" if race.level else "max", (self.table.watch, RACE_START, stop - END_MARGIN))]
            measures.append((f"l{key}", "level", (self.table.watch, stop - END_MARGIN)))
            copies.append(Copy(key, drives, dict(self.loads), measures))
        return races, copies, edge_time, stop

    def evaluate(self, run, trials):
        races, copies, edge_time, stop = self.copies(trials)
        name = self.deck_name(run)
        text = render(f"{self.cell} {self.corner.name} {name}", self.cell, self.netlist, self.corner, copies, stop,
                      max_step=MAX_STEP_NS, options=OPTIONS)
        wanted = [measure for copy in copies for measure, _, _ in copy.measures]
        optional = {measure for copy in copies for measure, kind, _ in copy.measures if kind == "crossing"}
        try:
            spice.simulate(self.folder, name, text, [])
        except spice.SpiceError as error:
            raise ConstraintError(str(error)) from None
        self.runs += 1
        output = (self.folder / f"{name}.log").read_text(errors="replace")
        elapsed = ELAPSED.search(output)
        if not elapsed:
            raise ConstraintError(f"{self.folder / name}.sp: ngspice reported no elapsed time")
        self.seconds += float(elapsed.group(1))
        values = read_measures(output, f"{self.folder / name}.sp", wanted, optional)

        # The first trial of a slot is at its generous offset and becomes its reference.
        outcomes = []
        for index, (slot, _, race) in enumerate(races):
            key = f"t{index}"
            if slot not in self.references:
                outcome, self.references[slot] = judge(race, values, key, edge_time, None, self.corner.vdd)
            elif self.references[slot] is None:
                outcome = failed("the generous offset gave no reference")
            else:
                outcome, _ = judge(race, values, key, edge_time, self.references[slot], self.corner.vdd)
            outcomes.append(outcome)
        return outcomes


def read_measures(output, deck, wanted, optional=()):
    """The named .meas results of an ngspice log, with None for an optional one that found no crossing."""
    wanted = [name.lower() for name in wanted]
    optional = {name.lower() for name in optional}
    values = {}
    for line in output.splitlines():
        failure = spice.FAILED_MEASURE.match(line) or spice.MEASURE_ERROR.match(line)
        if failure and failure.group(1).lower() in wanted:
            name = failure.group(1).lower()
            if name not in optional:
                raise ConstraintError(f"{deck}: measurement {name} failed: {line.strip()}")
            if values.get(name) is not None:
                raise ConstraintError(f"{deck}: measurement {name} is reported and failed")
            values[name] = None
            continue
        match = spice.RESULT.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in values:
            raise ConstraintError(f"{deck}: measurement {name} is reported {'and failed' if values[name] is None else 'twice'}")
        if value.lower() == "failed" and name in optional:
            values[name] = None
            continue
        if not spice.FLOAT.match(value) or not math.isfinite(float(value)):
            raise ConstraintError(f"{deck}: cannot read the result line {line.strip()!r}")
        values[name] = float(value)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ConstraintError(f"{deck}: no result for measurement {', '.join(missing)}")
    return values


def judge(race, values, key, edge_time, reference, vdd):
    """The outcome of one copy and what it measured; with no reference the copy is its own reference."""
    level = values[f"l{key}"]
    rail = race.level * vdd
    ends_right = abs(level - rail) <= END_BAND * vdd
    if race.watch == "delay":
        crossing = values[f"c{key}"]
        if crossing is None:
            return failed(f"Q never crosses VDD/2 to {race.level}"), None
        delay = crossing * 1e9 - edge_time
        if not ends_right:
            return failed(f"Q ends at {level:.3g} V after crossing {delay * 1e3:.1f} ps after the edge"), None
        if reference is None:
            if delay <= 0:
                return failed(f"Q crosses {-delay * 1e3:.1f} ps before the edge at the generous offset"), None
            reference = delay
        excess = delay / reference - 1
        detail = f"delay {delay * 1e3:.1f} ps against {reference * 1e3:.1f} ps"
        return Outcome(excess <= LIMIT, score(excess), detail), delay
    peak = values[f"p{key}"]
    excursion = abs(peak - rail) / vdd
    if not ends_right:
        return failed(f"Q ends at {level:.3g} V"), None
    if reference is None:
        reference = excursion
    excess = excursion - reference
    detail = f"Q moves by {excursion * 100:.1f} % of VDD against {reference * 100:.1f} %"
    return Outcome(excess <= LIMIT, score(excess), detail), excursion


# Stage

def scale(description, spec):
    """Clock-to-Q and clear-to-Q delays (ns) at the lightest load: at the fastest edge, and the slowest over the slews."""
    first, last = [], []
    for group in description["outputs"][spec.q]["timing"]:
        for name in ("cell_rise", "cell_fall"):
            if name in group:
                first.append(group[name][0][0])
                last += [row[0] for row in group[name]]
    if not first or min(first) <= 0:
        raise ConstraintError(f"{description['name']}: no positive delay to {spec.q} to scale the searches from")
    return max(first), max(last)


def cell_searches(cell, spec, corner, netlist, description, runs, loads, iterations=ITERATIONS):
    """One search for each slew row of every table, so that each deck's window fits its own slews."""
    if not isinstance(spec, FlipFlop):
        return []
    delays = scale(description, spec)
    folder = Path(runs) / corner.name / cell
    return [TableSearch(cell, spec, corner, netlist, table, delays, folder, loads, row, iterations)
            for table in tables(spec) for row in range(len(CONSTRAINT_SLEWS))]


def assemble(table, values):
    """A table's Liberty values from the figures of its points."""
    missing = [point for point in table.points() if point not in values]
    if missing:
        raise ConstraintError(f"{table.name}: no figure for the points {missing}")
    if table.one_axis:
        return [values[(i,)] for i in range(len(CONSTRAINT_SLEWS))]
    return [[values[(i, j)] for j in range(len(CONSTRAINT_SLEWS))] for i in range(len(CONSTRAINT_SLEWS))]


def describe(results):
    """Constraint groups of one cell by pin, from (search, figures) pairs."""
    merged, tables_by_name = {}, {}
    for search, figures in results:
        merged.setdefault(search.table.name, {}).update(figures["values"])
        tables_by_name[search.table.name] = search.table
    groups = {}
    for name, table in tables_by_name.items():
        key = (table.related, table.timing_type)
        group = groups.setdefault(table.pin, {}).setdefault(key, {"related_pin": table.related, "timing_type": table.timing_type})
        group[f"{table.edge}_constraint"] = assemble(table, merged[name])
    return {pin: list(found.values()) for pin, found in groups.items()}


def stage(searches, workers, label, report=print):
    """Run every search on the workers; each search makes its runs one after another. Returns (search, figures) pairs."""
    start = time.monotonic()
    iterations = max((search.iterations for search in searches), default=0)
    report(f"constraints: {label}: {len(searches)} searches of {iterations} secant steps after a first run, on {workers} workers")
    ordered = sorted(searches, key=lambda search: -len(search.slots))
    results, errors = [], []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(search.run) for search in ordered]
        for search, future in zip(ordered, futures):
            try:
                results.append((search, future.result()))
            except ConstraintError as error:
                errors.append(str(error))
    runs = sum(search.runs for search in searches)
    seconds = sum(search.seconds for search in searches)
    report(f"constraints: {label}: {runs} ngspice runs, {seconds:.1f} s in ngspice, {time.monotonic() - start:.1f} s")
    if errors:
        raise ConstraintError("; ".join(errors))
    for search, figures in results:
        report(f"constraints: {search.cell} {search.name}: {search.runs} runs, {search.seconds:.1f} s in ngspice, "
               f"widest final bracket {figures['resolution'] * 1e3:.1f} ps")
    return results
