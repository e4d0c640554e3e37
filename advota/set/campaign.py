# SET campaign over the extracted voters

import itertools
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from advota import spice
from advota.set import layout, netlist
from advota.set.layout import JUNCTIONS, N_PLUS, P_PLUS
from advota.studies.r1_coupling import CEILING, FLOOR, STEPS, Search, fc

REPO = spice.REPO
DRIVER = "adv_dfrq_1"
EXTRACTED = REPO / "build" / "extracted"
GDS = REPO / "build" / "gds"
SCHEMATICS = REPO / "cells"

# strike current I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr))
RISE = 25e-12
FALL = 150e-12

# bench timing (ns): reset released, one clock edge, then the strike once the cell has settled
RESET_RELEASE = 0.1
CLOCK_EDGE = 0.3
EDGE = 0.03

# Strike at 1.8 ns, because every node of a copy, the flip-flops' own included, lies within 1 % of VDD of its
# level at 2 ns from 1.71 ns on at both corners (python -m advota.set.settling --at 2), and every critical charge
# of the campaign is the same as with the strike at 2 ns.
STRIKE = 1.8
WINDOW = 2.0
SETTLE_READ = 0.01
WIRE = 5e-15

# output and largest time step (ps)
STEP_PS = 5

# Allow steps of 10 ps, because 5 ps moved 9 of the 512 critical charges by one bisection step and no worst case,
# for 39 % more ngspice time.
MAX_STEP_PS = 10

# levels before the strike must lie this share of VDD from their rail
SETTLED = 0.1

# a case that upsets at or below this charge counts against the specification
LIMIT = 100e-15

ELAPSED = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")
POLARITY_NAMES = {N_PLUS: "n", P_PLUS: "p"}
STRIKE_PATHS = {N_PLUS: "node to VSS", P_PLUS: "VDD into the node"}


# conditions named as the kit names its Liberty corners, such as slow_1p08V_m40C
CONDITION = re.compile(r"^(?P<process>[a-z]+)_(?P<volts>\d+)p(?P<hundredths>\d\d)V_(?P<minus>m?)(?P<degrees>\d+)C$")


class CampaignError(Exception):
    pass


def condition_name(process, vdd, temp):
    """The name of a campaign's conditions: process corner, supply and temperature (typ_1p08V_m40C)."""
    if not re.fullmatch(r"[a-z]+", process) or round(temp) != temp or not 0 < vdd < 10:
        raise CampaignError(f"cannot name the conditions {process}, {vdd:g} V, {temp:g} C")
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-round(temp)}" if temp < 0 else f"{round(temp)}"
    name = f"{process}_{volts}V_{degrees}C"
    if abs(parse_condition(name)[1] - vdd) > 1e-9:
        raise CampaignError(f"{vdd:g} V does not fit the name {name}, which gives the supply in hundredths")
    return name


def parse_condition(name):
    """Process corner, supply (V) and temperature (C) from a name such as slow_1p08V_m40C."""
    match = CONDITION.match(name)
    if not match:
        raise CampaignError(f"{name!r} names no process corner, supply and temperature, as typ_1p20V_25C does")
    vdd = int(match.group("volts")) + int(match.group("hundredths")) / 100
    degrees = int(match.group("degrees"))
    return match.group("process"), round(vdd, 2), -degrees if match.group("minus") else degrees


def condition_order(name, processes=("typ", "slow")):
    """Sort key of a condition: process corner as listed, then the higher supply and the lower temperature first."""
    process, vdd, temp = parse_condition(name)
    rank = processes.index(process) if process in processes else len(processes)
    return rank, process, -vdd, temp


@dataclass(frozen=True)
class Voter:
    """A voter of the campaign; copies says that its layout holds two voter copies, tagged in the sidecar."""
    name: str
    copies: bool
    inputs: tuple = ("A", "B", "C")
    output: str = "Y"

    def patterns(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def expected(self, pattern):
        return int(sum(pattern) * 2 > len(pattern))


VOTERS = {voter.name: voter for voter in (
    Voter("adv_xmv_1", copies=False),
    Voter("adv_dmv_1", copies=True),
)}


@dataclass(frozen=True)
class Target:
    net: str
    node: str
    junctions: tuple
    spacing: float


@dataclass
class Prepared:
    voter: Voter
    netlists: tuple
    targets: list
    left_out: list
    voter_ports: tuple
    driver_ports: tuple


@dataclass(frozen=True)
class Setting:
    """The corner of a run and how its decks load the models and the netlists."""
    corner: str
    vdd: float
    head: tuple


@dataclass
class Case:
    cell: str
    corner: str
    target: Target
    pattern: tuple
    polarity: str
    search: Search

    @property
    def charge(self):
        """The least charge that upset, or None when the ceiling held."""
        return self.search.charge

    @property
    def within_limit(self):
        return self.charge is not None and self.charge <= LIMIT * (1 + 1e-9)


@dataclass
class DeckResult:
    name: str
    cases: list
    runs: int = 0
    seconds: float = 0.0


@dataclass(frozen=True)
class Origin:
    """The run that made a result: its command, the tree it ran on, its pool and its wall time."""
    command: str
    source: str
    workers: int
    wall: float


@dataclass
class Result:
    cell: str
    corner: str
    prepared: Prepared
    decks: list = field(default_factory=list)
    origin: Origin = None

    @property
    def cases(self):
        return [case for deck in self.decks for case in deck.cases]

    @property
    def runs(self):
        return sum(deck.runs for deck in self.decks)

    @property
    def seconds(self):
        return sum(deck.seconds for deck in self.decks)

    @property
    def upsets(self):
        return [case for case in self.cases if case.within_limit]

    @property
    def worst(self):
        return least(self.cases)


def least(cases):
    """The case with the least critical charge; a case that held at the ceiling counts as above every other."""
    if not cases:
        raise CampaignError("no case to pick the least critical charge from")
    return min(cases, key=lambda case: float("inf") if case.charge is None else case.charge)


def pattern_text(pattern):
    return "".join(str(bit) for bit in pattern)


# Targets

def prepare(voter, netlists, gds=GDS, schematics=SCHEMATICS, report=print):
    """Read the voter and the driver from the netlists, and find the junctions and spacing of every target."""
    try:
        cell = netlist.read_subcircuit(netlists, voter.name)
        driver = netlist.read_subcircuit(netlists, DRIVER)
        for port in (*voter.inputs, voter.output, "VDD", "VSS"):
            if port.lower() not in [name.lower() for name in cell.ports]:
                raise CampaignError(f"{cell.path}: {voter.name} has no port {port}")
        mapped = netlist.map_nets(netlist.inner_nets(cell), netlist.schematic_nets(voter.name, schematics), voter.name)
        drawn = layout.read_layout(voter.name, gds)
    except (netlist.NetlistError, layout.LayoutError) as error:
        raise CampaignError(str(error)) from None

    # Strike every inner net that has diffusion, on each of its junctions
    targets, left_out = [], []
    for net, node in mapped.items():
        junctions = drawn.junctions(node)
        if not junctions:
            left_out.append((node, "no diffusion in the layout, so no junction can collect charge"))
            continue
        try:
            spacing = layout.spacing(drawn, node, voter.copies)
        except layout.LayoutError as error:
            raise CampaignError(str(error)) from None
        targets.append(Target(net, node, junctions, spacing))
    targets.sort(key=lambda target: target.node)
    if not targets:
        raise CampaignError(f"{voter.name} has no target: no inner net of {cell.path} has diffusion")
    report(f"set: {voter.name}: {len(targets)} targets, "
           f"{sum(len(target.junctions) for target in targets)} with their junctions, {len(left_out)} nets left out")
    return Prepared(voter, tuple(netlists), targets, left_out, cell.ports, driver.ports)


# Decks

def connect(ports, nodes, cell):
    missing = [port for port in ports if port.upper() not in nodes]
    if missing:
        raise CampaignError(f"{cell} has the ports {' '.join(missing)}, which the bench does not drive")
    return " ".join(nodes[port.upper()] for port in ports)


def strike_line(key, net, polarity, charge):
    amplitude = charge / (FALL - RISE)
    node = f"x_{key}.{net}"
    pins = f"{node} 0" if polarity == N_PLUS else f"vdd_{key} {node}"
    return f"is_{key} {pins} exp(0 {amplitude:.6g} {STRIKE:g}n {RISE * 1e12:g}p {STRIKE:g}n {FALL * 1e12:g}p)"


def render(title, setting, prepared, pattern, polarity, strikes):
    """The text of one deck: each target is its own copy of the voter with its own flip-flops and supply."""
    voter, vdd = prepared.voter, setting.vdd
    before = STRIKE - SETTLE_READ
    lines = [f"* {title}", *setting.head, *(f".include {Path(path).resolve()}" for path in prepared.netlists)]
    lines += [f"vclk clk 0 pwl(0 0 {CLOCK_EDGE:g}n 0 {CLOCK_EDGE + EDGE:g}n {vdd:g})",
              f"vreset reset_b 0 pwl(0 0 {RESET_RELEASE:g}n 0 {RESET_RELEASE + EDGE:g}n {vdd:g})"]
    extreme = "max" if voter.expected(pattern) == 0 else "min"
    for key, (target, charge) in enumerate(strikes):
        lines.append(f"* copy {key}: {target.node}, {polarity} diffusion, {STRIKE_PATHS[polarity]}, {fc(charge)}")
        lines.append(f"vvdd_{key} vdd_{key} 0 {vdd:g}")
        nodes = {"VDD": f"vdd_{key}", "VSS": "0", voter.output.upper(): f"{voter.output.lower()}_{key}"}
        for pin, bit in zip(voter.inputs, pattern):
            net = f"{pin.lower()}_{key}"
            nodes[pin.upper()] = net
            flop = {"CLK": "clk", "D": f"vdd_{key}" if bit else "0", "Q": net, "RESET_B": "reset_b",
                    "VDD": f"vdd_{key}", "VSS": "0"}
            lines.append(f"x{pin.lower()}_{key} {connect(prepared.driver_ports, flop, DRIVER)} {DRIVER}")
            lines.append(f"cw{pin.lower()}_{key} {net} 0 {WIRE * 1e15:g}f")
        lines.append(f"x_{key} {connect(prepared.voter_ports, nodes, voter.name)} {voter.name}")
        lines.append(strike_line(key, target.net, polarity, charge))
        for pin in (*voter.inputs, voter.output):
            lines.append(f".meas tran {pin.lower()}_before_{key} find v({pin.lower()}_{key}) at={before:g}n")
        lines.append(f".meas tran {voter.output.lower()}_extreme_{key} {extreme} v({voter.output.lower()}_{key}) "
                     f"from={STRIKE:g}n to={STRIKE + WINDOW:g}n")
    lines.append(f".tran {STEP_PS}p {STRIKE + WINDOW:g}n 0 {MAX_STEP_PS}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_names(voter, count):
    pins = [pin.lower() for pin in (*voter.inputs, voter.output)]
    return [f"{pin}_before_{key}" for key in range(count) for pin in pins] + \
           [f"{voter.output.lower()}_extreme_{key}" for key in range(count)]


def judge(measured, voter, pattern, vdd, strikes, deck):
    """Which copies upset, after checking that every input and the output sat at its rail before the strike."""
    upsets = []
    expected = voter.expected(pattern)
    for key, (target, _) in enumerate(strikes):
        for pin, bit in (*zip(voter.inputs, pattern), (voter.output, expected)):
            level = measured[f"{pin.lower()}_before_{key}"]
            if abs(level - bit * vdd) > SETTLED * vdd:
                raise CampaignError(f"{deck}: copy {key} ({target.node}) has {pin} at {level:.3f} V before the strike, "
                                    f"not settled at {bit * vdd:g} V")
        extreme = measured[f"{voter.output.lower()}_extreme_{key}"]
        upsets.append(extreme > vdd / 2 if expected == 0 else extreme < vdd / 2)
    return upsets


def elapsed(log):
    match = ELAPSED.search(Path(log).read_text(errors="replace")) if Path(log).is_file() else None
    if not match:
        raise CampaignError(f"{log}: ngspice reported no elapsed time")
    return float(match.group(1))


def deck_name(pattern, polarity):
    return f"abc{pattern_text(pattern)}_{POLARITY_NAMES[polarity]}"


def search_deck(folder, setting, prepared, pattern, polarity, report=print):
    """Bisect every target of one pattern and polarity together, one run a step; a target leaves once it is done."""
    voter = prepared.voter
    name = deck_name(pattern, polarity)
    cases = [Case(voter.name, setting.corner, target, pattern, polarity, Search(FLOOR, CEILING, STEPS))
             for target in prepared.targets if polarity in target.junctions]
    result = DeckResult(name, cases)
    step = 0
    while True:
        active = [case for case in cases if not case.search.done]
        if not active:
            return result
        strikes = [(case.target, case.search.next_charge()) for case in active]
        run = f"{name}_step{step:02d}"
        title = f"{voter.name} SET at {setting.corner}, ABC={pattern_text(pattern)}, {polarity} strikes, step {step}"
        text = render(title, setting, prepared, pattern, polarity, strikes)
        try:
            measured = spice.simulate(folder, run, text, measure_names(voter, len(strikes)))
        except spice.SpiceError as error:
            raise CampaignError(str(error)) from None
        result.seconds += elapsed(Path(folder) / f"{run}.log")
        result.runs += 1
        upsets = judge(measured, voter, pattern, setting.vdd, strikes, f"{folder}/{run}.sp")
        for case, (_, charge), upset in zip(active, strikes, upsets):
            case.search.record(charge, upset)
        report(f"set: {voter.name} {setting.corner} {name} step {step}: {len(active)} targets, "
               f"{sum(upsets)} upset")
        step += 1


# Campaign

def run(jobs, runs_folder, workers=None, report=print):
    """Run every deck of every (prepared voter, setting) job on a pool of workers; the first failure stops it."""
    results, tasks = [], []
    for prepared, setting in jobs:
        result = Result(prepared.voter.name, setting.corner, prepared)
        results.append(result)
        for pattern in prepared.voter.patterns():
            for polarity in JUNCTIONS:
                if any(polarity in target.junctions for target in prepared.targets):
                    folder = Path(runs_folder) / prepared.voter.name / setting.corner / deck_name(pattern, polarity)
                    tasks.append((result, folder, setting, prepared, pattern, polarity))

    # Start the decks with the most copies first, to keep the workers busy to the end
    tasks.sort(key=lambda task: -sum(task[5] in target.junctions for target in task[3].targets))
    lock, failures = threading.Lock(), []
    started = time.monotonic()

    def work(task):
        result, folder, setting, prepared, pattern, polarity = task
        if failures:
            return
        try:
            deck = search_deck(folder, setting, prepared, pattern, polarity, report)
        except (CampaignError, OSError) as error:
            failures.append(error)
            return
        with lock:
            result.decks.append(deck)

    with ThreadPoolExecutor(max_workers=max(1, workers or spice.cores())) as pool:
        list(pool.map(work, tasks))
    if failures:
        raise CampaignError(str(failures[0]))
    for result in results:
        result.decks.sort(key=lambda deck: deck.name)
        report(f"set: {result.cell} {result.corner}: {result.runs} ngspice runs, {result.seconds:.1f} s of ngspice time")
    report(f"set: {sum(result.runs for result in results)} runs in {time.monotonic() - started:.1f} s of wall time")
    return results


def standalone_setting(corner):
    return Setting(corner.name, corner.vdd, (spice.model_line(corner.section), f".temp {corner.temp:g}"))
