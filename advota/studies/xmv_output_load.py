# Output load study of adv_xmv_1

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from advota import spice
from advota.characterise.decks import OPTIONS, DeckError, subckt_ports
from advota.characterise.library import CORNERS

REPO = spice.REPO
CELL = "adv_xmv_1"
BENCH = REPO / "benches" / "xmv_output_load.sp"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
DRIVER = "sg13g2_inv_1"
DRIVER_NETLIST = REPO / "build" / "extracted" / f"{DRIVER}.spice"
FOLDER = REPO / "build" / "studies" / "xmv_output_load"
REPORT = FOLDER / "xmv_output_load.md"
COMMAND = "python -m advota.studies.xmv_output_load"
EXTRACT = f"signoff extract signoff/advota.toml {CELL}"
DRIVER_EXTRACT = f"signoff extract signoff/kitref.toml {DRIVER}"
CASES = ("ideal", "resistor", "inverter")
MEASURES = ["select_delay"] + [f"{kind}_{case}" for kind in ("c_min", "delay") for case in CASES]
PORTS = {CELL: ["A", "B", "C", "Y", "VDD", "VSS"], DRIVER: ["Y", "A", "VDD", "VSS"]}

# Allowed error of the hand delay, small enough to catch a factor of 2
HAND_TOLERANCE = 0.25
LN2 = 0.69

# A driven input must stay within this share of VDD of its rail while Y switches
SHARE = 0.2
SWEEP_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
INPUTS = ("A", "B", "C")
DRIVEN = ("B", "C")
SELECT = ("s", "sn")

# Loads on Y (fF): the coarse sweep, then a fine one across the bracket of each pattern near the least limit
SWEEP_LOADS = (0.0, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0, 64.0, 96.0, 128.0, 192.0)
FINE_POINTS = 13
NEAR_LEAST = 1.2

# Timing of the sweep decks: input edge (ns), run length (ns), output and largest internal step (ps)
EDGE_NS = 0.1
STOP_NS = 5.0
STEP_PS = 1
MAX_STEP_PS = 5
RAMP_PER_SLEW = 1 / 0.6

# Allowed errors of the hand limit and the hand added delay, small enough to catch a factor of 2
LIMIT_TOLERANCE = 0.35
ADDED_TOLERANCE = 0.30


class StudyError(spice.SpiceError):
    pass


@dataclass
class Case:
    name: str
    driver: str
    c_min: float
    delay: float


@dataclass
class Study:
    supply: float
    corner: str
    temperature: float
    drive: float
    load: float
    ramp: float
    select_delay: float
    cases: dict
    gate_start: float
    gate_half: float
    c_static: float
    sweeps: dict = None

    @property
    def max_capacitance(self):
        """The least of the corners' limits (fF)."""
        return min(sweep.limit for sweep in self.sweeps.values())

    @property
    def gate(self):
        return (self.gate_start + self.gate_half) / 2

    @property
    def hand_delay(self):
        return self.select_delay + LN2 * (self.drive + self.gate) * self.load

    @property
    def hand_ratio(self):
        return self.hand_delay / self.cases["resistor"].delay

    @property
    def hand_holds(self):
        return abs(self.hand_ratio - 1) <= HAND_TOLERANCE


def bench_setting(text, pattern, what):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"{BENCH.name}: no {what}")
    return match.group(1)


def drivers(text, values):
    """Describe the three drivers of C from the bench."""
    instance = bench_setting(text, r"^XINV\s+(.*)$", "instance XINV").split()
    if instance[-1] != DRIVER:
        raise spice.SpiceError(f"{BENCH.name}: XINV is a {instance[-1]}, where the study drives C from {DRIVER}")
    return {
        "ideal": "ideal source",
        "resistor": f"{values['rdrive'] / 1e3:g} kohm from VDD",
        "inverter": f"extracted {DRIVER}",
    }


def gate_deck(values, corner, temperature):
    """DC run of the C to Y gate with S high, C through the drive resistor and Y held at 0 and VDD/2."""
    supply, half = values["vsupply"], values["vsupply"] / 2
    lines = [
        "* adv_xmv_1 C to Y gate on-resistance with C through the drive resistor",
        spice.model_line(corner),
        f".include {NETLIST}",
        f".temp {temperature:g}",
        f"VDD vdd 0 {supply:g}",
        "VSS vss 0 0",
        f"VA a 0 {supply:g}",
        "VB b 0 0",
        f"RDRIVE vdd c {values['rdrive']:g}",
        "VY y 0 0",
        "XCELL a b c y vdd vss adv_xmv_1",
        f".dc VY 0 {half:g} {half:g}",
        ".meas dc c_start find v(c) at=0",
        f".meas dc c_half find v(c) at={half:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Patterns of the sweep

@dataclass(frozen=True)
class Pattern:
    """One input switching while the other two differ, so that Y follows it."""
    pin: str
    rises: bool
    side: tuple

    @property
    def before(self):
        return {**dict(self.side), self.pin: 0 if self.rises else 1}

    @property
    def after(self):
        return {**dict(self.side), self.pin: 1 if self.rises else 0}

    @property
    def y_rises(self):
        return majority(self.after) > majority(self.before)

    @property
    def static(self):
        """Driven inputs that hold their level through the pattern."""
        return tuple(name for name in DRIVEN if name != self.pin)

    @property
    def feeding(self):
        """The input that Y is joined to after the edge."""
        return "C" if select(self.after) else "B"

    @property
    def name(self):
        levels = ", ".join(f"{pin} = {level}" for pin, level in self.side)
        return f"{self.pin} {'rises' if self.rises else 'falls'}, {levels}"

    @property
    def key(self):
        return f"{self.pin.lower()}{'r' if self.rises else 'f'}_" + "".join(f"{pin.lower()}{level}"
                                                                            for pin, level in self.side)


def majority(state):
    return int(sum(state[name] for name in INPUTS) >= 2)


def select(state):
    return state["A"] ^ state["B"]


def patterns():
    """Every single input change that switches Y: the other two inputs differ."""
    found = []
    for pin in INPUTS:
        others = [name for name in INPUTS if name != pin]
        for levels in ((0, 1), (1, 0)):
            for rises in (True, False):
                found.append(Pattern(pin, rises, tuple(zip(others, levels))))
    return found


# Sweep decks

def node(name, key):
    return f"{name.lower()}_{key}"


def source_line(name, start, end, vdd, ramp):
    if start == end:
        return f"v{name} {name} 0 {start * vdd:g}"
    return (f"v{name} {name} 0 pwl(0 {start * vdd:g} {EDGE_NS:g}n {start * vdd:g} "
            f"{EDGE_NS + ramp * 1e9:g}n {end * vdd:g})")


def copy_lines(pattern, key, load, driven, vdd, ramp, timing=False):
    """One copy of the voter with its sources, or with B and C from the driver, and its load and measures."""
    lines, measures = [f"* copy {key}: {pattern.name}, {load:g} fF, {'driver' if driven else 'ideal sources'}"], []
    trigger = None
    for name in INPUTS:
        net = node(name, key)
        start, end = pattern.before[name], pattern.after[name]
        source = net
        if driven and name in DRIVEN:
            source = node(f"{name}in", key)
            lines.append(f"xdrive{name.lower()}_{key} {net} {source} vdd 0 {DRIVER}")
            start, end = 1 - start, 1 - end
        lines.append(source_line(source, start, end, vdd, ramp))
        if name == pattern.pin:
            trigger = (source, "RISE" if end > start else "FALL")
    y = node("Y", key)
    lines.append(f"x_{key} {node('A', key)} {node('B', key)} {node('C', key)} {y} vdd 0 {CELL}")
    if load > 0:
        lines.append(f"cy_{key} {y} 0 {load:g}f")

    # Measure the delay to Y and the move of each static driven input
    half = vdd / 2
    y_edge = "RISE" if pattern.y_rises else "FALL"
    lines.append(f".meas tran d_{key} TRIG v({trigger[0]}) VAL={half:g} {trigger[1]}=1 "
                 f"TARG v({y}) VAL={half:g} {y_edge}=1")
    measures.append(f"d_{key}")
    if driven:
        for name in pattern.static:
            kind = "MIN" if pattern.before[name] else "MAX"
            lines.append(f".meas tran x{name.lower()}_{key} {kind} v({node(name, key)}) FROM={EDGE_NS:g}n TO={STOP_NS:g}n")
            measures.append(f"x{name.lower()}_{key}")
    if timing:
        lines_timing, names_timing = select_measures(pattern, key, vdd)
        lines += lines_timing
        measures += names_timing
    return lines, measures


def select_measures(pattern, key, vdd):
    """Crossing times and slews of S and SN, the gate signals of both transmission gates."""
    if select(pattern.before) == select(pattern.after):
        raise StudyError(f"{pattern.name}: S does not switch, so the gate to Y does not open")
    rising = {"s": select(pattern.after) == 1, "sn": select(pattern.after) == 0}
    lines, names = [], []
    for signal in SELECT:
        edge = "RISE" if rising[signal] else "FALL"
        first, second = (0.2 * vdd, 0.8 * vdd) if rising[signal] else (0.8 * vdd, 0.2 * vdd)
        lines.append(f".meas tran t{signal}_{key} WHEN v(x_{key}.{signal})={vdd / 2:g} {edge}=1")
        lines.append(f".meas tran r{signal}_{key} TRIG v(x_{key}.{signal}) VAL={first:g} {edge}=1 "
                     f"TARG v(x_{key}.{signal}) VAL={second:g} {edge}=1")
        names += [f"t{signal}_{key}", f"r{signal}_{key}"]
    return lines, names


def deck_text(title, corner, body):
    return "\n".join([
        f"* {title}",
        spice.model_line(corner.section),
        f".include {NETLIST}",
        f".include {DRIVER_NETLIST}",
        f".temp {corner.temp:g}",
        OPTIONS,
        f"vdd vdd 0 {corner.vdd:g}",
        *body,
        f".tran {STEP_PS}p {STOP_NS:g}n 0 {MAX_STEP_PS}p",
        ".end",
    ]) + "\n"


def sweep_job(corner, pattern, loads, ramp, stage, drivers=(False, True), timing_key=None):
    """A deck of one pattern over loads, with ideal sources and with the driver; returns (name, text, measures)."""
    body, measures = [], []
    for driven in drivers:
        for index, load in enumerate(loads):
            key = f"{'d' if driven else 'i'}{index}"
            lines, names = copy_lines(pattern, key, load, driven, corner.vdd, ramp, timing=driven and key == timing_key)
            body += lines
            measures += names
    name = f"{stage}_{pattern.key}"
    return corner.name, name, deck_text(f"{CELL} {corner.name} {stage} {pattern.name}", corner, body), measures


def run_jobs(jobs, folder, workers, report):
    """Run the decks in parallel, one ngspice thread each; returns their measures by (corner, deck)."""
    def one(job):
        corner, name, text, measures = job
        return (corner, name), spice.simulate(Path(folder) / corner / name, name, text, measures)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        found = dict(pool.map(one, jobs))
    report(f"xmv_output_load: {len(jobs)} decks run")
    return found


# Figures of the sweep

def measured(values, name):
    value = values.get(name)
    if value is None:
        raise StudyError(f"no measurement {name}")
    if not isinstance(value, float) or not math.isfinite(value):
        raise StudyError(f"measurement {name} is {value!r}, not a number")
    return value


def move(pattern, values, key, vdd):
    """The largest move of a static driven input away from its rail, as a share of VDD."""
    moves = []
    for name in pattern.static:
        value = measured(values, f"x{name.lower()}_{key}")
        moves.append((vdd - value) / vdd if pattern.before[name] else value / vdd)
    return max(moves)


def first_crossing(loads, moves, share=SHARE):
    """The load where the move first passes the share, by linear interpolation, with its bracket; None if never."""
    if len(loads) != len(moves) or len(loads) < 2:
        raise StudyError(f"{len(loads)} loads against {len(moves)} moves")
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise StudyError("the loads do not rise")
    for value in moves:
        if not isinstance(value, float) or not math.isfinite(value):
            raise StudyError(f"a move of {value!r}, not a number")
    if moves[0] > share:
        raise StudyError(f"the input moves by {moves[0]:.3f} VDD already at {loads[0]:g} fF")
    for index in range(1, len(loads)):
        if moves[index] > share:
            low, high = loads[index - 1], loads[index]
            share_across = (share - moves[index - 1]) / (moves[index] - moves[index - 1])
            return low + share_across * (high - low), (low, high)
    return None


def least(limits):
    """The (name, limit) pair with the least limit; None stands for no limit within the sweep."""
    found = [(name, value) for name, value in limits if value is not None]
    for name, value in found:
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{name}: limit {value!r} is no load")
    if not found:
        raise StudyError("no pattern limits the load within the sweep")
    return min(found, key=lambda item: item[1])


def greatest(values):
    """The (name, value) pair with the greatest value."""
    if not values:
        raise StudyError("no value to take the greatest of")
    for name, value in values:
        if not isinstance(value, float) or not math.isfinite(value):
            raise StudyError(f"{name}: {value!r} is not a number")
    return max(values, key=lambda item: item[1])


def added_per_femto(low, high, ideal, driven):
    """The rise of the delay that the driver adds (ps per fF), from the low load to the high one (fF).

    ideal and driven are the delays (s) at (low, high)."""
    if not high > low:
        raise StudyError(f"loads {low:g} fF and {high:g} fF do not rise")
    return ((driven[1] - ideal[1]) - (driven[0] - ideal[0])) * 1e12 / (high - low)


def hand_limit(drive, gate, opening, internal, share=SHARE):
    """Load (fF) at which the driven input moves by the share of VDD, or None if it never does.

    While the gate opens, over the time opening, Y takes opening / (2 tau) of its swing, with tau = (Rdrv + Rtg)
    (Cload + Cint). Once it is open, the driven input sits at the divider share k = Rdrv / (Rdrv + Rtg) of what is
    left, so its move is k exp(-opening / (2 tau)), which is the share when tau = opening / (2 ln(k / share))."""
    share_of_divider = drive / (drive + gate)
    if share_of_divider <= share:
        return None
    total = opening / (2 * (drive + gate) * math.log(share_of_divider / share))
    return total * 1e15 - internal


def hand_added(resistance):
    """Added delay (ps per fF) of a driver whose mean resistance is given (ohm)."""
    return LN2 * resistance * 1e-3


@dataclass
class PatternSweep:
    pattern: Pattern
    loads: list
    moves: list
    limit: float = None
    bracket: tuple = None
    added: float = None
    delays: dict = None


@dataclass
class Hand:
    drive: float
    gate: float
    opening: float
    internal: float
    switching: float
    limit: float
    added: float


@dataclass
class CornerSweep:
    corner: object
    patterns: dict
    limit: float = None
    limit_pattern: Pattern = None
    added: float = None
    added_pattern: Pattern = None
    hand: Hand = None

    @property
    def limit_ratio(self):
        return self.hand.limit / self.limit if self.hand.limit is not None else math.inf

    @property
    def added_ratio(self):
        return self.hand.added / self.added

    @property
    def hand_holds(self):
        return abs(self.limit_ratio - 1) <= LIMIT_TOLERANCE and abs(self.added_ratio - 1) <= ADDED_TOLERANCE


def coarse_limits(sweeps, results):
    for (corner_name, name), values in results.items():
        sweep = sweeps[corner_name]
        entry = next(entry for entry in sweep.patterns.values() if f"coarse_{entry.pattern.key}" == name)
        entry.loads = list(SWEEP_LOADS)
        entry.moves = [move(entry.pattern, values, f"d{index}", sweep.corner.vdd) for index in range(len(SWEEP_LOADS))]
        found = first_crossing(entry.loads, entry.moves)
        entry.limit, entry.bracket = found if found else (None, None)


def resistance_deck(corner, limit_pattern, added_pattern):
    """DC run of the driver and the gate: the driver held a share of VDD off its rail, the gate from the feeding
    input to Y in the limiting pattern, and the switching driver with its output at the far rail and at VDD/2."""
    vdd, share = corner.vdd, SHARE
    lines = [f"* {CELL} {corner.name} driver and gate resistances", spice.model_line(corner.section),
             f".include {NETLIST}", f".include {DRIVER_NETLIST}", f".temp {corner.temp:g}", f"vdd vdd 0 {vdd:g}",
             "vsweep sweep 0 0"]

    # driver near the rail of the feeding input
    high = limit_pattern.before[limit_pattern.feeding] == 1
    rail_input = 0 if high else vdd
    lines += [f"vnearin nearin 0 {rail_input:g}", f"xnear near nearin vdd 0 {DRIVER}",
              f"vnear near 0 {(1 - share) * vdd if high else share * vdd:g}"]

    # gate from the feeding input to Y, which is held at its start rail
    gate = {name: limit_pattern.after[name] * vdd for name in INPUTS}
    gate[limit_pattern.feeding] = (1 - share) * vdd if high else share * vdd
    y_start = majority(limit_pattern.before) * vdd
    lines += [f"vgate{name.lower()} gate{name.lower()} 0 {gate[name]:g}" for name in INPUTS]
    lines += [f"vgatey gatey 0 {y_start:g}", f"xgate gatea gateb gatec gatey vdd 0 {CELL}"]

    # switching driver, pulling the way Y moves in the pattern of the greatest added delay
    rising = added_pattern.y_rises
    far, switching_input = (0.0, 0.0) if rising else (vdd, vdd)
    for name, level in (("far", far), ("half", vdd / 2)):
        lines += [f"v{name}in {name}in 0 {switching_input:g}", f"x{name} {name} {name}in vdd 0 {DRIVER}",
                  f"v{name} {name} 0 {level:g}"]
    lines.append(".dc vsweep 0 1 1")
    names = []
    for name in ("near", "gatey", "far", "half"):
        lines.append(f".meas dc i{name} find i(v{name}) at=0")
        names.append(f"i{name}")
    lines.append(".end")
    return "\n".join(lines) + "\n", names, abs(gate[limit_pattern.feeding] - y_start)


def internal_deck(corner, ramp):
    """Charge of a C edge with the gate from C to Y on and off, Y unloaded: their difference is Y's own node."""
    vdd = corner.vdd
    lines = [f"* {CELL} {corner.name} capacitance of Y through the gate", spice.model_line(corner.section),
             f".include {NETLIST}", f".temp {corner.temp:g}", OPTIONS, f"vdd vdd 0 {vdd:g}"]
    for name, a_level in (("on", 1), ("off", 0)):
        lines += [f"va{name} a{name} 0 {a_level * vdd:g}", f"vb{name} b{name} 0 0",
                  source_line(f"c{name}", 0, 1, vdd, ramp), f"x{name} a{name} b{name} c{name} y{name} vdd 0 {CELL}",
                  f".meas tran q{name} INTEG i(vc{name}) FROM={EDGE_NS:g}n TO={STOP_NS:g}n"]
    lines += [f".tran {STEP_PS}p {STOP_NS:g}n 0 {MAX_STEP_PS}p", ".end"]
    return "\n".join(lines) + "\n", ["qon", "qoff"]


def check_ports():
    for cell, netlist in ((CELL, NETLIST), (DRIVER, DRIVER_NETLIST)):
        try:
            ports = subckt_ports(netlist, cell)
        except DeckError as error:
            raise StudyError(str(error)) from None
        if [port.upper() for port in ports] != PORTS[cell]:
            raise StudyError(f"{netlist.name}: {cell} has ports {' '.join(ports)}, where the study expects "
                             f"{' '.join(PORTS[cell])}")
    text = NETLIST.read_text().lower()
    for signal in SELECT:
        if not re.search(rf"\s{signal}\s", text):
            raise StudyError(f"{NETLIST.name}: no net {signal}, whose timing the hand limit reads")


def run_sweep(folder, ramp, workers, report=print):
    """The load limit and the added delay of the driver at both corners."""
    check_ports()
    sweeps = {name: CornerSweep(CORNERS[name], {pattern.key: PatternSweep(pattern, [], []) for pattern in patterns()})
              for name in SWEEP_CORNERS}

    # Run the coarse sweep of every pattern
    jobs = [sweep_job(sweep.corner, entry.pattern, SWEEP_LOADS, ramp, "coarse")
            for sweep in sweeps.values() for entry in sweep.patterns.values()]
    coarse_limits(sweeps, run_jobs(jobs, folder, workers, report))

    # Refine the patterns near each corner's least limit
    jobs = []
    for sweep in sweeps.values():
        _, coarse = least([(key, entry.limit) for key, entry in sweep.patterns.items()])
        for entry in sweep.patterns.values():
            if entry.limit is not None and entry.limit <= NEAR_LEAST * coarse:
                low, high = entry.bracket
                loads = [low + (high - low) * index / (FINE_POINTS - 1) for index in range(FINE_POINTS)]
                jobs.append(sweep_job(sweep.corner, entry.pattern, loads, ramp, "fine", drivers=(True,)))
    for (corner_name, name), values in run_jobs(jobs, folder, workers, report).items():
        sweep = sweeps[corner_name]
        entry = next(entry for entry in sweep.patterns.values() if f"fine_{entry.pattern.key}" == name)
        low, high = entry.bracket
        loads = [low + (high - low) * index / (FINE_POINTS - 1) for index in range(FINE_POINTS)]
        moves = [move(entry.pattern, values, f"d{index}", sweep.corner.vdd) for index in range(FINE_POINTS)]
        found = first_crossing(loads, moves)
        if found is None:
            raise StudyError(f"{corner_name}: {entry.pattern.name}: the fine sweep from {low:g} fF to {high:g} fF "
                             "stays in the band, against the coarse sweep")
        entry.limit = found[0]
    for sweep in sweeps.values():
        key, sweep.limit = least([(key, entry.limit) for key, entry in sweep.patterns.items()])
        sweep.limit_pattern = sweep.patterns[key].pattern
        report(f"xmv_output_load: {sweep.corner.name}: limit {sweep.limit:.2f} fF ({sweep.limit_pattern.name})")
    limit = min(sweep.limit for sweep in sweeps.values())

    # Delays at half the limit and at the limit, with the gate timing of the limiting pattern
    loads = (limit / 2, limit)
    jobs = [sweep_job(sweep.corner, entry.pattern, loads, ramp, "delay",
                      timing_key="d1" if entry.pattern == sweep.limit_pattern else None)
            for sweep in sweeps.values() for entry in sweep.patterns.values()]
    timing = {}
    for (corner_name, name), values in run_jobs(jobs, folder, workers, report).items():
        sweep = sweeps[corner_name]
        entry = next(entry for entry in sweep.patterns.values() if f"delay_{entry.pattern.key}" == name)
        ideal = (measured(values, "d_i0"), measured(values, "d_i1"))
        driven = (measured(values, "d_d0"), measured(values, "d_d1"))
        entry.delays = {"loads": loads, "ideal": ideal, "driven": driven}
        entry.added = added_per_femto(loads[0], loads[1], ideal, driven)
        if entry.pattern == sweep.limit_pattern:
            timing[corner_name] = values
    for sweep in sweeps.values():
        key, sweep.added = greatest([(key, entry.added) for key, entry in sweep.patterns.items()])
        sweep.added_pattern = sweep.patterns[key].pattern
        report(f"xmv_output_load: {sweep.corner.name}: the driver adds {sweep.added:.2f} ps/fF "
               f"({sweep.added_pattern.name})")

    # Hand figures from DC runs and the gate timing
    for sweep in sweeps.values():
        corner = sweep.corner
        text, names, gate_voltage = resistance_deck(corner, sweep.limit_pattern, sweep.added_pattern)
        dc = spice.simulate(Path(folder) / corner.name / "resistances", "resistances", text, names)
        currents = {name: abs(measured(dc, f"i{name}")) for name in ("near", "gatey", "far", "half")}
        if min(currents.values()) <= 0:
            raise StudyError(f"{corner.name}: a DC current of zero in {currents}")
        text, names = internal_deck(corner, ramp)
        charges = spice.simulate(Path(folder) / corner.name / "internal", "internal", text, names)
        internal = (measured(charges, "qoff") - measured(charges, "qon")) / corner.vdd * 1e15
        values = timing[corner.name]
        times = {signal: measured(values, f"t{signal}_d1") for signal in SELECT}
        ramps = {signal: measured(values, f"r{signal}_d1") * RAMP_PER_SLEW for signal in SELECT}
        opening = abs(times["sn"] - times["s"]) + (ramps["s"] + ramps["sn"]) / 2
        drive = SHARE * corner.vdd / currents["near"]
        gate = gate_voltage / currents["gatey"]
        switching = (corner.vdd / currents["far"] + corner.vdd / 2 / currents["half"]) / 2
        sweep.hand = Hand(drive=drive, gate=gate, opening=opening, internal=internal, switching=switching,
                          limit=hand_limit(drive, gate, opening, internal), added=hand_added(switching))
        report(f"xmv_output_load: {corner.name}: hand limit {femto(sweep.hand.limit)} "
               f"(ratio {sweep.limit_ratio:.2f}), hand added delay {sweep.hand.added:.2f} ps/fF "
               f"(ratio {sweep.added_ratio:.2f})")
    return sweeps


def moves_at(corner_name, pattern, loads, ramp, folder):
    """The move of the static driven inputs at given loads, for checks just inside and past a limit."""
    corner = CORNERS[corner_name]
    _, name, text, measures = sweep_job(corner, pattern, loads, ramp, "check", drivers=(True,))
    values = spice.simulate(Path(folder) / corner_name / name, name, text, measures)
    return [move(pattern, values, f"d{index}", corner.vdd) for index in range(len(loads))]


def run(folder=FOLDER, report=print, workers=None):
    """Run the bench and the DC run of the gate, and return the figures."""
    if not NETLIST.is_file():
        raise spice.SpiceError(f"extracted netlist {NETLIST} is missing (run {EXTRACT} first)")
    if not DRIVER_NETLIST.is_file():
        raise spice.SpiceError(f"extracted netlist {DRIVER_NETLIST} is missing (run {DRIVER_EXTRACT} first)")
    text = BENCH.read_text()
    values = spice.parameters(text)
    corner = bench_setting(text, r"^\.lib\s+\S+\s+(\w+)", "model section")
    temperature = float(bench_setting(text, r"^\.temp\s+(\S+)", "temperature"))

    # Transient of the three drivers of C
    report(f"xmv_output_load: {BENCH.relative_to(REPO)} at {corner}, {values['vsupply']:g} V, {temperature:g} C")
    transient = spice.run_deck(BENCH, Path(folder) / "bench", MEASURES, report=report)
    labels = drivers(text, values)
    cases = {name: Case(name, labels[name], transient[f"c_min_{name}"], transient[f"delay_{name}"]) for name in CASES}
    for case in cases.values():
        report(f"xmv_output_load: {case.driver}: C down to {case.c_min:.3f} V, A to Y {case.delay * 1e12:.0f} ps")

    # DC run of the gate's on-resistance
    dc = spice.simulate(Path(folder) / "gate", "xmv_gate_resistance", gate_deck(values, corner, temperature),
                        ["c_start", "c_half"], report=report)
    supply, drive = values["vsupply"], values["rdrive"]
    currents = [(supply - dc[name]) / drive for name in ("c_start", "c_half")]
    study = Study(supply=supply, corner=corner, temperature=temperature, drive=drive, load=values["cload"],
                  ramp=values["ramp"], select_delay=transient["select_delay"], cases=cases,
                  gate_start=dc["c_start"] / currents[0], gate_half=(dc["c_half"] - supply / 2) / currents[1],
                  c_static=dc["c_start"])
    report(f"xmv_output_load: gate {study.gate_start / 1e3:.2f} kohm with Y at 0 V, "
           f"{study.gate_half / 1e3:.2f} kohm with Y at {supply / 2:g} V")
    report(f"xmv_output_load: hand delay {study.hand_delay * 1e12:.0f} ps against "
           f"{cases['resistor'].delay * 1e12:.0f} ps simulated (ratio {study.hand_ratio:.2f})")

    # Sweep the load on Y with B and C from the driver, at both corners
    workers = workers or len(os.sched_getaffinity(0))
    study.sweeps = run_sweep(Path(folder) / "sweep", values["ramp"], workers, report=report)
    report(f"xmv_output_load: max_capacitance {study.max_capacitance:.2f} fF")
    return study


def kohm(value):
    return f"{value / 1e3:.2f} kohm"


def ps(value):
    return f"{value * 1e12:.0f} ps"


def femto(value):
    if value is None:
        return f"above {SWEEP_LOADS[-1]:g} fF"
    return f"{value:.1f} fF"


def corner_label(corner):
    return f"{corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C)"


def sweep_sections(study):
    """The load limit, the added delay and their hand figures."""
    sweeps = list(study.sweeps.values())
    limit = study.max_capacitance
    keys = list(sweeps[0].patterns)
    lines = [
        "## Load limit",
        "",
        f"The sweep drives B and C each from the extracted {DRIVER} (`{DRIVER_NETLIST.relative_to(REPO)}`) and A "
        f"from an ideal source, with edges of {ps(study.ramp)}. It runs every single input change that switches Y, "
        "which is one input switching while the other two differ, so 12 patterns at each corner. A driven input "
        f"that holds its level must stay within {SHARE:g} VDD of its rail while Y switches, that is above "
        f"{1 - SHARE:g} VDD when high and below {SHARE:g} VDD when low. The limit of a pattern is the load on Y "
        f"at which that input first leaves the band. It is found on loads from {SWEEP_LOADS[0]:g} fF to "
        f"{SWEEP_LOADS[-1]:g} fF and then on {FINE_POINTS} loads across the bracket of every pattern within "
        f"{NEAR_LEAST:g} times the least, by linear interpolation. An input that switches in the pattern itself "
        "is judged by its delay alone.",
        "",
        "| corner | limit on Y | limiting case |",
        "| --- | --- | --- |",
        *[f"| {corner_label(sweep.corner)} | {femto(sweep.limit)} | {sweep.limit_pattern.name} |" for sweep in sweeps],
        "",
        f"max_capacitance of Y is the smaller limit, {limit:.1f} fF, in both Liberty files, with a comment that "
        "names the driver and the added delay at that file's corner. A stronger driver on B and C allows more "
        "load, and a weaker one is not allowed by the datasheet.",
        "",
        "## Added delay",
        "",
        "The added delay is the delay from the switching input to Y with B and C from the driver, less the delay "
        "with ideal sources. The figure is its rise per fF on Y from half the limit "
        f"({limit / 2:.1f} fF) to the limit ({limit:.1f} fF), so the driver's own delay into its input is left "
        "out. The Liberty tables are measured with ideal sources, so you add this figure times the load on Y "
        "when B or C is driven by a gate of this size. The figure is stated and not bounded.",
        "",
        f"| corner | case | ideal sources at {limit / 2:.1f} fF | ideal sources at {limit:.1f} fF | "
        f"{DRIVER} at {limit / 2:.1f} fF | {DRIVER} at {limit:.1f} fF | added delay |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for sweep in sweeps:
        entry = next(entry for entry in sweep.patterns.values() if entry.pattern == sweep.added_pattern)
        ideal, driven = entry.delays["ideal"], entry.delays["driven"]
        lines.append(f"| {sweep.corner.name} | {sweep.added_pattern.name} | {ps(ideal[0])} | {ps(ideal[1])} | "
                     f"{ps(driven[0])} | {ps(driven[1])} | {sweep.added:.2f} ps/fF |")
    lines += [
        "",
        "Every pattern at both corners is listed below, with the limit found for it and the delay that the "
        "driver adds.",
        "",
        "| case | " + " | ".join(f"limit at {sweep.corner.name}" for sweep in sweeps) + " | "
        + " | ".join(f"added delay at {sweep.corner.name}" for sweep in sweeps) + " |",
        "| --- |" + " --- |" * (2 * len(sweeps)),
    ]
    for key in keys:
        entries = [sweep.patterns[key] for sweep in sweeps]
        lines.append(f"| {entries[0].pattern.name} | " + " | ".join(femto(entry.limit) for entry in entries) + " | "
                     + " | ".join(f"{entry.added:.2f} ps/fF" for entry in entries) + " |")
    lines += [
        "",
        "## Where the limit applies",
        "",
        "The limit holds wherever B and C are driven by gates. Inside adv_dmv_1 and in a ring stage, B and C are "
        "tied to the rails, so the limit does not apply there.",
        "",
    ]
    return lines


def hand_sections(study):
    sweeps = list(study.sweeps.values())
    lines = [
        "### Load limit",
        "",
        "While the gate from the driven input to Y opens, over a time Topen, Y takes Topen / (2 tau) of its swing, "
        "with tau = (Rdrv + Rtg) (Cload + Cint). Once the gate is open, the driven input sits at the divider share "
        "k = Rdrv / (Rdrv + Rtg) of what is left on Y, so it moves by k exp(-Topen / (2 tau)) of VDD. The hand "
        f"limit is the load at which this is {SHARE:g}, Cload = Topen / (2 (Rdrv + Rtg) ln(k / {SHARE:g})) - Cint.",
        "",
        f"Rdrv is the resistance of {DRIVER} with its output held {SHARE:g} VDD off its rail, and Rtg that of the "
        "gate from the driven input, held at the same level, to Y at its start rail, both from DC runs with the "
        "inputs of the limiting case. Topen is the time between the VDD/2 crossings of S and SN plus half the sum "
        "of their full ramps (the 20 % to 80 % time over 0.6), in the limiting case at the limit. Cint is the "
        "charge of a C edge with the gate from C to Y on, less that with it off, over VDD, with Y unloaded. The "
        f"hand limit must lie within {LIMIT_TOLERANCE * 100:.0f} % of the simulated one.",
        "",
        "| figure | " + " | ".join(sweep.corner.name for sweep in sweeps) + " |",
        "| --- |" + " --- |" * len(sweeps),
        "| Rdrv | " + " | ".join(kohm(sweep.hand.drive) for sweep in sweeps) + " |",
        "| Rtg | " + " | ".join(kohm(sweep.hand.gate) for sweep in sweeps) + " |",
        "| k | " + " | ".join(f"{sweep.hand.drive / (sweep.hand.drive + sweep.hand.gate):.3f}" for sweep in sweeps)
        + " |",
        "| Topen | " + " | ".join(ps(sweep.hand.opening) for sweep in sweeps) + " |",
        "| Cint | " + " | ".join(f"{sweep.hand.internal:.2f} fF" for sweep in sweeps) + " |",
        "| hand limit | " + " | ".join(femto(sweep.hand.limit) for sweep in sweeps) + " |",
        "| simulated limit | " + " | ".join(femto(sweep.limit) for sweep in sweeps) + " |",
        "| hand over simulated | " + " | ".join(f"{sweep.limit_ratio:.2f}" for sweep in sweeps) + " |",
        "",
        "### Added delay",
        "",
        f"The hand figure is {LN2} Rsw per fF, with Rsw the mean resistance of {DRIVER} pulling the way Y moves "
        "in the case of the greatest added delay, with its output held at the far rail and at VDD/2. It must lie "
        f"within {ADDED_TOLERANCE * 100:.0f} % of the simulated figure.",
        "",
        "| figure | " + " | ".join(sweep.corner.name for sweep in sweeps) + " |",
        "| --- |" + " --- |" * len(sweeps),
        "| Rsw | " + " | ".join(kohm(sweep.hand.switching) for sweep in sweeps) + " |",
        "| hand added delay | " + " | ".join(f"{sweep.hand.added:.2f} ps/fF" for sweep in sweeps) + " |",
        "| simulated added delay | " + " | ".join(f"{sweep.added:.2f} ps/fF" for sweep in sweeps) + " |",
        "| hand over simulated | " + " | ".join(f"{sweep.added_ratio:.2f}" for sweep in sweeps) + " |",
        "",
    ]
    return lines


def markdown(study):
    half = study.supply / 2
    drive = f"{study.drive / 1e3:g} kohm"
    load = f"{study.load * 1e15:.0f} fF"
    resistor = study.cases["resistor"]
    rows = [f"| {case.driver} | {case.c_min:.3f} V | {'yes' if case.c_min >= half else 'no'} | {ps(case.delay)} |"
            for case in study.cases.values()]
    if resistor.c_min < half:
        finding = (f"With C driven through {drive}, C falls to {resistor.c_min:.3f} V, below VDD/2, "
                   "so another gate that reads C can take it as a 0 for a moment.")
    else:
        finding = f"With C driven through {drive}, C stays above VDD/2 (it falls to {resistor.c_min:.3f} V)."
    lines = [
        f"<!-- Generated by {COMMAND} from {BENCH.relative_to(REPO)} and its sweep decks. Do not edit. -->",
        "",
        "# Output load of adv_xmv_1",
        "",
        "adv_xmv_1 drives Y through a transmission gate from B or C, so the driver of B or C also charges the "
        "load on Y. Its Liberty tables are measured with ideal sources on B and C, and they hold only as far as "
        f"the real drivers are strong. The weakest driver that the datasheet allows on B and C is {DRIVER}, "
        "until adv_inv_1 exists. This study sets max_capacitance of Y for that driver and gives the delay that "
        "it adds to Y.",
        "",
        f"Every figure on this page comes from one run of `{COMMAND}` on {spice.source_commit()}, on the extracted "
        "netlists "
        f"`{NETLIST.relative_to(REPO)}` and `{DRIVER_NETLIST.relative_to(REPO)}`.",
        "",
        *sweep_sections(study),
        f"## Fixed case at {load}",
        "",
        f"The bench holds A = B = 0 and C = 1 with {load} on Y, so Y starts at 0 V. When A rises, S rises and the "
        "gate joins Y to C. "
        f"The bench `{BENCH.relative_to(REPO)}` runs at {study.corner}, {study.supply:g} V and "
        f"{study.temperature:g} C. A rises from 0 V to "
        f"{study.supply:g} V in {ps(study.ramp)}, and each delay runs from A at 50 % to Y at 50 %.",
        "",
        "| driver of C | least voltage on C | C above VDD/2 | delay A to Y |",
        "| --- | --- | --- | --- |",
        *rows,
        "",
        finding,
        "",
        "## Hand calculations",
        "",
        *hand_sections(study),
        "### Delay of the fixed case",
        "",
        f"The on-resistance Rtg of the gate from C to Y is taken from a DC run with S high, C driven through "
        f"{drive} from VDD (Rdrv), and Y held at 0 V and at VDD/2. The hand delay is the select delay plus "
        f"{LN2} (Rdrv + Rtg) Cload, with Rtg the mean of the two values and Cload the {load} on Y. "
        f"It must lie within {HAND_TOLERANCE * 100:.0f} % of the simulated delay.",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| Rtg with Y at 0 V | {kohm(study.gate_start)} |",
        f"| Rtg with Y at {half:g} V | {kohm(study.gate_half)} |",
        f"| C with Y held at 0 V | {study.c_static:.3f} V |",
        f"| select delay, A to S | {ps(study.select_delay)} |",
        f"| hand delay | {ps(study.hand_delay)} |",
        f"| simulated delay | {ps(resistor.delay)} |",
        f"| hand over simulated | {study.hand_ratio:.2f} |",
        "",
        f"The dip of C in the transient is shallower than the {study.c_static:.3f} V of the DC run, "
        "because Y has started to charge by the time S has finished rising.",
        "",
        "## Command",
        "",
        "Run these from the repository root. The first two write the extracted netlists.",
        "",
        "```",
        EXTRACT,
        DRIVER_EXTRACT,
        COMMAND,
        "```",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the output load study of adv_xmv_1.")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder for the decks and logs")
    parser.add_argument("--report", default=str(REPORT), help="Markdown report to write")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    try:
        study = run(arguments.folder, workers=arguments.workers)
    except spice.SpiceError as error:
        print(f"xmv_output_load: error: {error}", file=sys.stderr)
        return 1

    # Write the report
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(study))
    print(f"xmv_output_load: wrote {report}")
    status = 0
    if not study.hand_holds:
        print(f"xmv_output_load: error: hand delay is {study.hand_ratio:.2f} of the simulated delay", file=sys.stderr)
        status = 1
    for sweep_figures in study.sweeps.values():
        if not sweep_figures.hand_holds:
            print(f"xmv_output_load: error: {sweep_figures.corner.name}: hand limit is "
                  f"{sweep_figures.limit_ratio:.2f} and hand added delay {sweep_figures.added_ratio:.2f} of the "
                  "simulated figures", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
