# Batched ngspice decks

from dataclasses import dataclass, field
from pathlib import Path

from advota import spice

# node and capacitance (pF) of a load sweep's charge meter, whose voltage falls by the supply's charge over it
METER = "meter"
METER_CAPACITANCE = 1.0

# output step and largest internal step (ps), and the settling time after the last edge (ns)
TIME_STEP_PS = 10
MAX_STEP_PS = 20
TAIL_NS = 6.0
RAMP_PER_SLEW = 1 / 0.6


class DeckError(Exception):
    pass


def ramp(slew):
    """Full-swing time of a straight ramp whose 20 % to 80 % time is the slew."""
    return slew * RAMP_PER_SLEW


@dataclass
class Drive:
    """A pin's waveform: a start level, then edges (start time, slew, new level), all in ns."""
    start: int
    edges: list = field(default_factory=list)

    def points(self, vdd):
        if self.overlapping():
            return self.summed(vdd)
        level = self.start
        points = [(0.0, level * vdd)]
        for time, slew, new in self.edges:
            points.append((time, level * vdd))
            points.append((time + ramp(slew), new * vdd))
            level = new
        return points

    def overlapping(self):
        return any(later[0] < earlier[0] + ramp(earlier[1]) for earlier, later in zip(self.edges, self.edges[1:]))

    def summed(self, vdd):
        """Edges that overlap add up as ramps and are clipped to the rails, so a pulse shorter than its own edges
        is a triangle that stops short of the far rail."""
        times = sorted({0.0} | {time for time, _, _ in self.edges} | {time + ramp(slew) for time, slew, _ in self.edges})
        crossings = set()
        for first, second in zip(times, times[1:]):
            low, high = self.share(first), self.share(second)
            for bound in (0.0, 1.0):
                if min(low, high) < bound < max(low, high):
                    crossings.add(first + (bound - low) / (high - low) * (second - first))
        times = sorted(set(times) | crossings)
        return [(time, min(1.0, max(0.0, self.share(time))) * vdd) for time in times]

    def share(self, time):
        """The unclipped sum of the start level and every edge's ramp up to the time."""
        level, total = self.start, float(self.start)
        for start, slew, new in self.edges:
            total += (new - level) * min(1.0, max(0.0, (time - start) / ramp(slew)))
            level = new
        return total

    def end(self):
        return max((time + ramp(slew) for time, slew, _ in self.edges), default=0.0)


@dataclass
class Copy:
    key: str
    drives: dict
    loads: dict
    measures: list = field(default_factory=list)


def node(pin, key):
    return f"{pin.lower()}_{key}"


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise DeckError(f"netlist {path} is missing; `signoff extract` writes it")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise DeckError(f"netlist {path} has no .subckt {cell}")


def measure_lines(copy, vdd):
    """ngspice .meas lines of one copy; each measure is (name, kind, arguments)."""
    lines = []
    for name, kind, arguments in copy.measures:
        if kind == "delay":
            pin, edge, target, target_edge, after = arguments
            lines.append(f".meas tran {name} TRIG v({node(pin, copy.key)}) VAL={vdd / 2:g} TD={after:g}n {edge.upper()}=1 "
                         f"TARG v({node(target, copy.key)}) VAL={vdd / 2:g} TD={after:g}n {target_edge.upper()}=1")
        elif kind == "slew":
            target, edge, after = arguments
            low, high = 0.2 * vdd, 0.8 * vdd
            first, second = (low, high) if edge == "rise" else (high, low)
            lines.append(f".meas tran {name} TRIG v({node(target, copy.key)}) VAL={first:g} TD={after:g}n {edge.upper()}=1 "
                         f"TARG v({node(target, copy.key)}) VAL={second:g} TD={after:g}n {edge.upper()}=1")
        elif kind == "integral":
            source, start, stop = arguments
            lines.append(f".meas tran {name} INTEG i({source}_{copy.key}) FROM={start:g}n TO={stop:g}n")
        elif kind == "current":
            source, time = arguments
            lines.append(f".meas tran {name} FIND i({source}_{copy.key}) AT={time:g}n")
        elif kind == "crossing":
            target, edge, after = arguments
            lines.append(f".meas tran {name} WHEN v({node(target, copy.key)})={vdd / 2:g} {edge.upper()}=LAST TD={after:g}n")
        elif kind == "settle":
            target, share, rises, after = arguments
            value = vdd * (1 - share) if rises else vdd * share
            lines.append(f".meas tran {name} WHEN v({node(target, copy.key)})={value:g} CROSS=LAST TD={after:g}n")
        elif kind == "level":
            target, time = arguments
            lines.append(f".meas tran {name} FIND v({node(target, copy.key)}) AT={time:g}n")
        elif kind in ("max", "min"):
            target, start, stop = arguments
            lines.append(f".meas tran {name} {kind.upper()} v({node(target, copy.key)}) FROM={start:g}n TO={stop:g}n")
        else:
            raise DeckError(f"unknown measure kind {kind}")
    return lines


# tighter truncation error than the default, because the largest step is left free
OPTIONS = ".option method=gear klu reltol=1e-4 trtol=1"


def render(title, cell, netlist, corner, copies, stop, max_step=None, options=OPTIONS):
    """The text of one deck: every copy is its own instance with its own supply, sources and loads."""
    ports = subckt_ports(netlist, cell)
    lines = [
        f"* {title}",
        spice.model_line(corner.section),
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        options,
        f"vhi hi 0 {corner.vdd:g}",
        "vlo lo 0 0",
    ]
    for copy in copies:
        lines.append(f"* copy {copy.key}")
        lines.append(f"vvdd_{copy.key} vdd_{copy.key} 0 {corner.vdd:g}")
        connections = []
        for port in ports:
            if port.upper() == "VDD":
                connections.append(f"vdd_{copy.key}")
            elif port.upper() == "VSS":
                connections.append("0")
            elif port in copy.drives:
                drive = copy.drives[port]
                if isinstance(drive, Drive):
                    points = " ".join(f"{time:.6g}n {value:.6g}" for time, value in drive.points(corner.vdd))
                    lines.append(f"v{node(port, copy.key)} {node(port, copy.key)} 0 pwl({points})")
                    connections.append(node(port, copy.key))
                else:
                    connections.append("hi" if drive else "lo")
            else:
                connections.append(node(port, copy.key))
        lines.append(f"x_{copy.key} {' '.join(connections)} {cell}")
        for pin, load in copy.loads.items():
            lines.append(f"c{node(pin, copy.key)} {node(pin, copy.key)} 0 {load:g}p")
        lines += measure_lines(copy, corner.vdd)
    largest = f"{max_step:g}n" if max_step else f"{MAX_STEP_PS}p"
    lines.append(f".tran {TIME_STEP_PS}p {stop:g}n 0 {largest}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def render_sweep(title, cell, netlist, corner, copy, runs, options=OPTIONS):
    """The text of one deck that runs one copy once for each load, each run with its own window and largest step.

    runs are (loads, stop, max_step, measures). The loads are altered between the runs of a control block, so
    the netlist is read once and no run's time steps follow another run's edges."""
    head = render(title, cell, netlist, corner, [Copy(copy.key, copy.drives, runs[0][0], [])], runs[0][1],
                  options=options)
    lines = head.splitlines()[:-2]

    # Meter the supply's charge on a capacitor that the solver integrates with the circuit, because the
    # trapezoidal sum of the sampled current that INTEG takes erred by twice as much at 20 ps steps.
    meter = node(METER, copy.key)
    lines += [f"f{meter} 0 {meter} vvdd_{copy.key} 1", f"c{meter} {meter} 0 {METER_CAPACITANCE:g}p", f".ic v({meter})=0"]
    lines.append(".control")
    for loads, stop, max_step, measures in runs:
        for pin, load in loads.items():
            lines.append(f"alter c{node(pin, copy.key)} = {load:g}p")
        lines.append(f"tran {TIME_STEP_PS}p {stop:g}n 0 {max_step:g}n")
        lines += [line[1:] for line in measure_lines(Copy(copy.key, copy.drives, loads, measures), corner.vdd)]
        lines.append("destroy all")

    # print ngspice's time, which batch mode leaves out after a control block
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def names(copies):
    return [name for copy in copies for name, _, _ in copy.measures]
