# Constraint tables of adv_dfrq_1 against a second simulation

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from advota import liberty, spice
from advota.characterise.library import CORNERS
from advota.set import netlist

COMMAND = "python -m advota.checks.constraints"
CELL = "adv_dfrq_1"
REPO = spice.REPO
EXTRACTED = REPO / "build" / "extracted"
LIBRARIES = REPO / "lib"
FOLDER = REPO / "build" / "checks" / "constraints"
BENCH_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD")

# tables and (D or RESET_B slew, CLK slew) points that are simulated again (ns)
TABLES = (("setup_rising", "rise", "D"), ("setup_rising", "fall", "D"), ("hold_rising", "rise", "D"),
          ("hold_rising", "fall", "D"), ("recovery_rising", "rise", "RESET_B"))
SLEWS = ((0.0186, 0.0186), (0.51636, 0.51636), (1.263, 0.0186))

# A point holds when Liberty lies within 5 % or 2 ps of the simulation, as sign-off holds delay tables.
SHARE = 0.05
ABSOLUTE_NS = 0.002

# The limit is the least offset at which the delay to Q is at most 10 % above its delay at a generous offset.
PUSH_OUT = 0.1
GENEROUS_NS = 0.6

# Q is loaded with the lightest load of the tables, and must end within 20 % of VDD of its rail.
LOAD_F = 1e-15
END_BAND = 0.2

# Run with a 2 ps largest step and reltol 1e-4. ngspice 45 stops at the last time point of these decks with
# "timestep too small" when the largest step is 1 ps.
MAX_STEP_PS = 2
OPTIONS = ".option method=gear klu reltol=1e-4 trtol=1"

# set-up (ns): reset released, one clock pulse that stores the first level, D or the reset moved, the clock
# pulse under a reset asserted again, and the measured clock edge, whose middle lies at EDGE. Every set-up clock
# pulse is 1 ns wide, as an ordinary clock pulse is.
RELEASE = 0.1
PULSE = (0.5, 1.5)
MOVE = 1.8
PULSE_UNDER_RESET = (2.1, 3.1)
EDGE = 6.0
SET_UP_SLEW = 0.0186
SETTLE_NS = 1.5

# the states that a recovery race starts from
RECOVERY_STATES = {
    "reasserted": "reset asserted again after a stored 1, clock idle",
    "pulsed": "reset asserted again after a stored 1, clock pulsed once under it",
    "held": "reset held since power-up, clock pulsed once under it",
}

# bisection steps after the run at both ends
STEPS = 12

ELAPSED = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")


class CheckError(Exception):
    pass


def ramp(slew):
    """Full-swing time of a straight ramp whose 20 % to 80 % time is the slew."""
    return slew / 0.6


@dataclass(frozen=True)
class Point:
    timing_type: str
    edge: str
    pin: str
    slew: float
    clock_slew: float
    state: str = None

    @property
    def name(self):
        text = f"{self.timing_type}_{self.edge}_{self.slew:g}_{self.clock_slew:g}".replace(".", "p")
        return text + (f"_{self.state}" if self.state else "")

    @property
    def label(self):
        text = f"{self.timing_type} {self.edge}_constraint at {self.pin} {self.slew:g} ns, CLK {self.clock_slew:g} ns"
        return text + (f", {RECOVERY_STATES.get(self.state, self.state)}" if self.state else "")

    @property
    def table_point(self):
        """The point of the Liberty table, whatever the state that the flip-flop starts from."""
        return Point(self.timing_type, self.edge, self.pin, self.slew, self.clock_slew)

    @property
    def reach(self):
        """The offset at which the two edges' ramps just meet (ns)."""
        return ramp(self.slew) / 2 + ramp(self.clock_slew) / 2

    def plan(self, offset):
        """The start level and edges (middle time, slew, new level) of each pin, and Q's new level."""
        edge = (EDGE, self.clock_slew, 1)
        clock = (0, [(PULSE[0], SET_UP_SLEW, 1), (PULSE[1], SET_UP_SLEW, 0), edge])
        release = (RELEASE, SET_UP_SLEW, 1)
        if self.timing_type == "setup_rising":
            level = 1 if self.edge == "rise" else 0
            data = (1 - level, [(EDGE - offset, self.slew, level)])
            return {"CLK": clock, "D": data, "RESET_B": (0, [release])}, level
        if self.timing_type == "hold_rising":
            level = 0 if self.edge == "rise" else 1
            data = (1 - level, [(MOVE, SET_UP_SLEW, level), (EDGE + offset, self.slew, 1 - level)])
            return {"CLK": clock, "D": data, "RESET_B": (0, [release])}, level
        if self.timing_type == "recovery_rising":
            if self.state not in RECOVERY_STATES:
                raise CheckError(f"{self.label}: no recovery state {self.state!r}")
            race = (EDGE - offset, self.slew, 1)
            if self.state == "held":
                return {"CLK": clock, "D": (1, []), "RESET_B": (0, [race])}, 1
            reset = (0, [release, (MOVE, SET_UP_SLEW, 0), race])
            if self.state == "pulsed":
                clock = (0, clock[1][:2] + [(PULSE_UNDER_RESET[0], SET_UP_SLEW, 1),
                                            (PULSE_UNDER_RESET[1], SET_UP_SLEW, 0), edge])
            return {"CLK": clock, "D": (1, []), "RESET_B": reset}, 1
        raise CheckError(f"no race for {self.timing_type}")


# Recovery runs from each of its states, and the table point takes the worst (largest) of their limits.
POINTS = tuple(Point(timing_type, edge, pin, slew, clock_slew)
               for timing_type, edge, pin in TABLES for slew, clock_slew in SLEWS)
RUNS = tuple(point for point in POINTS if point.timing_type != "recovery_rising") + tuple(
    replace(point, state=state) for state in RECOVERY_STATES for point in POINTS if point.timing_type == "recovery_rising")


def pwl(start, edges, vdd):
    """A PWL source text from a start level and edges given by their middle time (ns)."""
    points, level = [(0.0, start)], start
    for middle, slew, new in sorted(edges):
        begin = middle - ramp(slew) / 2
        if begin < points[-1][0]:
            raise CheckError(f"an edge at {middle:g} ns starts before the edge before it ends")
        points += [(begin, level), (begin + ramp(slew), new)]
        level = new
    return "pwl(" + " ".join(f"{at:.6g}n {value * vdd:.6g}" for at, value in points) + ")"


def render(title, head, ports, trials, vdd):
    """One deck with one copy of the flip-flop for each (point, offset) trial."""
    lines = [f"* {title}", *head, OPTIONS]
    stop = max(EDGE + max(offset, 0.0) + ramp(point.slew) + SETTLE_NS for point, offset in trials)
    for key, (point, offset) in enumerate(trials):
        drives, level = point.plan(offset)
        nodes = {"VDD": f"vdd{key}", "VSS": "0", "Q": f"q{key}"}
        lines.append(f"* copy {key}: {point.label}, offset {offset * 1e3:.2f} ps")
        lines.append(f"vvdd{key} vdd{key} 0 {vdd:g}")
        for pin, (start, edges) in drives.items():
            nodes[pin] = f"{pin.lower()}{key}"
            lines.append(f"v{pin.lower()}{key} {pin.lower()}{key} 0 {pwl(start, edges, vdd)}")
        missing = [port for port in ports if port.upper() not in nodes]
        if missing:
            raise CheckError(f"{CELL} has the ports {' '.join(missing)}, which the bench does not drive")
        lines.append(f"x{key} {' '.join(nodes[port.upper()] for port in ports)} {CELL}")
        lines.append(f"cq{key} q{key} 0 {LOAD_F * 1e15:g}f")
        direction = "rise" if level else "fall"
        lines.append(f".meas tran c{key} when v(q{key})={vdd / 2:g} {direction}=1 td={EDGE - 0.2:g}n")
        lines.append(f".meas tran l{key} find v(q{key}) at={stop - 0.01:.6g}n")
    lines += [f".tran {MAX_STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p", ".end"]
    return "\n".join(lines) + "\n", stop


def read(output, deck, count):
    """Crossing time (None where Q never crossed) and end level of each copy."""
    found = {}
    for line in output.splitlines():
        failed = spice.FAILED_MEASURE.match(line) or spice.MEASURE_ERROR.match(line)
        if failed:
            name = failed.group(1).lower()
            if not re.fullmatch(r"c\d+", name):
                raise CheckError(f"{deck}: measurement {name} failed")
            found.setdefault(name, None)
            continue
        match = spice.RESULT.match(line)
        if not match or not re.fullmatch(r"[cl]\d+", match.group(1).lower()):
            continue
        name, value = match.group(1).lower(), match.group(2)
        if value.lower() == "failed" and name.startswith("c"):
            found[name] = None
            continue
        if not spice.FLOAT.match(value):
            raise CheckError(f"{deck}: cannot read the result line {line.strip()!r}")
        if found.get(name) is not None:
            raise CheckError(f"{deck}: measurement {name} is reported twice")
        found[name] = float(value)
    missing = [name for key in range(count) for name in (f"c{key}", f"l{key}") if name not in found]
    if missing or any(found[f"l{key}"] is None for key in range(count)):
        raise CheckError(f"{deck}: no result for measurement {', '.join(missing) or 'l'}")
    return [(found[f"c{key}"], found[f"l{key}"]) for key in range(count)]


def delay_of(point, crossing, level, vdd):
    """The delay from the clock edge to Q (ns), or None when Q did not take its new level."""
    _, wanted = point.plan(0.0)
    if crossing is None or abs(level - wanted * vdd) > END_BAND * vdd:
        return None
    return crossing * 1e9 - EDGE


@dataclass
class Search:
    point: Point
    safe: float
    unsafe: float
    reference: float = None

    def passes(self, delay):
        return delay is not None and delay <= self.reference * (1 + PUSH_OUT)


def run_table(points, head, ports, vdd, folder, report=print):
    """Bisect the points of one table together, one ngspice run a step; returns the searches and the seconds."""
    searches = [Search(point, point.reach + GENEROUS_NS, -point.reach) for point in points]
    seconds, name = 0.0, points[0].name

    def simulate(step, trials):
        nonlocal seconds
        text, _ = render(f"{CELL} constraint check, {name} step {step}", head, ports, trials, vdd)
        deck = Path(folder) / f"{name}_step{step:02d}.sp"
        try:
            spice.simulate(folder, deck.stem, text, [])
        except spice.SpiceError as error:
            raise CheckError(str(error)) from None
        output = (Path(folder) / f"{deck.stem}.log").read_text(errors="replace")
        elapsed = ELAPSED.search(output)
        if not elapsed:
            raise CheckError(f"{deck}: ngspice reported no elapsed time")
        seconds += float(elapsed.group(1))
        return [delay_of(point, *values, vdd) for (point, _), values in zip(trials, read(output, deck, len(trials)))]

    # try the generous and the unsafe end of every point
    delays = simulate(0, [(search.point, search.safe) for search in searches]
                      + [(search.point, search.unsafe) for search in searches])
    for search, generous, unsafe in zip(searches, delays, delays[len(searches):]):
        if generous is None or generous <= 0:
            raise CheckError(f"{search.point.label}: Q does not take its level at the generous offset "
                             f"{search.safe * 1e3:.1f} ps")
        search.reference = generous
        if search.passes(unsafe):
            raise CheckError(f"{search.point.label}: Q still takes its level in time at {search.unsafe * 1e3:.1f} ps")

    # halve every bracket once a run
    for step in range(1, STEPS + 1):
        middles = [(search.safe + search.unsafe) / 2 for search in searches]
        delays = simulate(step, [(search.point, middle) for search, middle in zip(searches, middles)])
        for search, middle, delay in zip(searches, middles, delays):
            if search.passes(delay):
                search.safe = middle
            else:
                search.unsafe = middle
    report(f"constraints: {name} and the rest of its table: {STEPS + 1} runs, {seconds:.1f} s of ngspice time")
    return searches, seconds


# Liberty

def liberty_value(library, point):
    """The committed constraint at a table point (ns); the point must be an index point of the table."""
    pin = next((group for group in liberty.pins(liberty.cell(library, CELL)) if group.name == point.pin), None)
    if pin is None:
        raise CheckError(f"{library.source}: {CELL} has no pin {point.pin}")
    groups = [group for group in liberty.timing_groups(pin)
              if group.get("timing_type") == point.timing_type and group.get("related_pin") == "CLK"]
    tables = [table for group in groups for table in group.subgroups(f"{point.edge}_constraint")]
    if len(tables) != 1:
        raise CheckError(f"{library.source}: {len(tables)} {point.edge}_constraint tables of {point.timing_type} "
                         f"on {point.pin}, not one")
    index_1, index_2, rows = liberty.table(tables[0])
    for wanted, index, axis in ((point.slew, index_1, "index_1"), (point.clock_slew, index_2, "index_2")):
        if not any(math.isclose(wanted, value, abs_tol=1e-6) for value in index):
            raise CheckError(f"{library.source}: {point.label} is not an index point ({axis} {index})")
    row = next(i for i, value in enumerate(index_1) if math.isclose(point.slew, value, abs_tol=1e-6))
    column = next(j for j, value in enumerate(index_2) if math.isclose(point.clock_slew, value, abs_tol=1e-6))
    return rows[row][column]


def within(committed, simulated):
    """True when Liberty lies within 5 % or 2 ps of the simulation."""
    return abs(committed - simulated) <= max(SHARE * abs(simulated), ABSOLUTE_NS) * (1 + 1e-9)


def worst_state(limits, point):
    """The larger limit of a point over the states that it ran from."""
    if not limits:
        raise CheckError(f"{point.label}: no simulated limit")
    return max(limits)


def worst(rows):
    """The row whose Liberty lies farthest from the simulation, in ps."""
    if not rows:
        raise CheckError("no point to take the worst of")
    return max(rows, key=lambda row: abs(row[1] - row[2]))


def check(head, netlist_paths, library_path, vdd, folder, workers, report=print):
    """Simulate every point again and print each against Liberty; returns the figures."""
    try:
        library = liberty.read(library_path)
        ports = netlist.read_subcircuit(netlist_paths, CELL).ports
    except (liberty.LibertyError, netlist.NetlistError) as error:
        raise CheckError(str(error)) from None
    committed = {point: liberty_value(library, point) for point in POINTS}
    tables = {}
    for point in RUNS:
        tables.setdefault((point.timing_type, point.edge, point.state), []).append(point)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        finished = list(pool.map(lambda points: run_table(points, head, ports, vdd, folder, report),
                                 tables.values()))

    # compare every table point with the worse of its states
    simulated = {}
    for searches, _ in finished:
        for search in searches:
            report(f"constraints: {search.point.label}: simulated {search.safe * 1e3:.1f} ps")
            simulated.setdefault(search.point.table_point, []).append(search.safe)
    rows = []
    for point in POINTS:
        value, limit = committed[point], worst_state(simulated.get(point, []), point)
        rows.append((point, value, limit, within(value, limit)))
        report(f"constraints: {point.label}: Liberty {value * 1e3:.1f} ps, simulated {limit * 1e3:.1f} ps, "
               f"{'within' if rows[-1][3] else 'outside'} 5 % or 2 ps")
    farthest = worst(rows)
    report(f"constraints: farthest {farthest[0].label}, Liberty {farthest[1] * 1e3:.1f} ps against "
           f"{farthest[2] * 1e3:.1f} ps")
    return {"misses": sum(not row[3] for row in rows), "points": len(rows),
            "worst_ps": round(abs(farthest[1] - farthest[2]) * 1e3, 2),
            "seconds": round(sum(seconds for _, seconds in finished), 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Simulate points of the constraint tables of {CELL} "
                                     "again and compare them with the committed Liberty.")
    parser.add_argument("--bench", action="store_true", help="run under signoff at the corner that it names")
    parser.add_argument("--corner", choices=list(CORNERS), help="corner of a run outside signoff")
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder outside signoff")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the CPU affinity)")
    arguments = parser.parse_args(argv)
    if arguments.bench == bool(arguments.corner):
        parser.error("give either --bench or --corner")
    workers = arguments.workers or spice.cores()
    started = time.monotonic()
    try:
        spice.check_kit()
        if arguments.bench:
            missing = [name for name in BENCH_VARIABLES if not os.environ.get(name)]
            if missing:
                raise CheckError(f"--bench runs under signoff, and {', '.join(missing)} are not set")
            corner = os.environ["SIGNOFF_CORNER"]
            if corner not in CORNERS:
                raise CheckError(f"the Liberty corners are {', '.join(CORNERS)}, not {corner}")
            vdd = float(os.environ["SIGNOFF_VDD"])
            paths = [os.environ["SIGNOFF_NETLIST"]]
            head = (f".include {os.environ['SIGNOFF_HEADER']}", f".include {Path(paths[0]).resolve()}")
            folder = Path(os.environ["SIGNOFF_DIR"]) / "runs"
        else:
            corner, setting = arguments.corner, CORNERS[arguments.corner]
            vdd = setting.vdd
            paths = [Path(arguments.netlists) / f"{CELL}.spice"]
            head = (spice.model_line(setting.section), f".include {Path(paths[0]).resolve()}", f".temp {setting.temp:g}")
            folder = Path(arguments.folder) / corner
        folder.mkdir(parents=True, exist_ok=True)
        library = LIBRARIES / f"advota_{corner}.lib"
        print(f"constraints: {CELL} at {corner} against {library}, {workers} ngspice runs side by side")
        found = check(head, paths, library, vdd, folder, workers)
    except (CheckError, spice.SpiceError, ValueError) as error:
        print(f"constraints: error: {error}", file=sys.stderr)
        return 1
    print(f"constraints: {found['points']} points, {found['misses']} outside, in {time.monotonic() - started:.0f} s")
    for name in ("misses", "points", "worst_ps"):
        print(f"{name} = {found[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
