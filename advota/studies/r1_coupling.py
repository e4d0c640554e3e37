# Input coupling study of adv_dmv_1

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from advota import spice

REPO = spice.REPO
CELL = "adv_dmv_1"
BENCH = REPO / "benches" / "dmv_r1_coupling.sp"
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = tuple(REPO / "cells" / name / f"{name}.cdl" for name in ("adv_xmv_1", "adv_celem_1", CELL))
FOLDER = REPO / "build" / "studies" / "r1_coupling"
REPORT = FOLDER / "r1_coupling.md"
PAGE = REPO / "doc" / "studies" / "r1_coupling.md"
COMMAND = "python -m advota.studies.r1_coupling"
EXTRACT = f"signoff extract signoff/advota.toml {CELL}"
PORTS = ("a", "b", "c", "y", "vdd", "vss")

# Copy outputs by their schematic name, then by the names that flat extraction can give them
COPY_NETS = {"n0": ("n0", "xv0_y", "xv0/y"), "n1": ("n1", "xv1_y", "xv1/y")}

# Charge search limits, fixed by count
FLOOR = 0.1e-15
CEILING = 1e-12
STEPS = 10

CASES = ("driven", "ideal", "node")
CASE_LABELS = {"driven": "Y, inputs from the drivers", "ideal": "Y, inputs from ideal sources",
               "node": "N0 alone, inputs from ideal sources"}
MEASURES = [f"{name}_{kind}" for name in ("ydriven", "yideal", "n0node") for kind in ("before", "min")]
MEASURES += ["bdriven_min", "n1driven_min"]
WATCHED = {"driven": "ydriven", "ideal": "yideal", "node": "n0node"}

# Hand estimate of the N0 crossing must lie within this factor of the simulated one
HAND_FACTOR = 2.0
PROBE_FREQUENCY = 1e9


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    supply: float
    temperature: float

    def __str__(self):
        return f"{self.name} ({self.section}, {self.supply:g} V, {self.temperature:g} C)"


CORNERS = {corner.name: corner for corner in (Corner("typ", "mos_tt", 1.2, 25), Corner("slow", "mos_ss", 1.08, 125))}


@dataclass
class Netlist:
    path: Path
    label: str
    ports: tuple
    nets: dict


class Search:
    """Bisection for the least charge that upsets, on a logarithmic scale with the ceiling tried first."""

    def __init__(self, floor=FLOOR, ceiling=CEILING, steps=STEPS):
        if not 0 < floor < ceiling:
            raise ValueError(f"charge range {floor:g} to {ceiling:g} is empty")
        self.floor, self.ceiling, self.steps = floor, ceiling, steps
        self.low, self.high = floor, ceiling
        self.trials = []

    @property
    def done(self):
        if self.trials and not self.trials[0][1]:
            return True
        return len(self.trials) > self.steps

    @property
    def resolution(self):
        return (self.ceiling / self.floor) ** (1 / 2 ** self.steps)

    def next_charge(self):
        if self.done:
            return None
        if not self.trials:
            return self.ceiling
        return math.sqrt(self.low * self.high)

    def record(self, charge, upset):
        if self.done:
            raise ValueError("the search is already finished")
        if self.trials:
            if upset:
                self.high = charge
            else:
                self.low = charge
        self.trials.append((charge, bool(upset)))

    @property
    def charge(self):
        """The least charge that upset, or None when the ceiling held."""
        upsets = [charge for charge, upset in self.trials if upset]
        return min(upsets) if upsets else None

    @property
    def held(self):
        """The greatest charge that held, or None when every charge upset."""
        holds = [charge for charge, upset in self.trials if not upset]
        return max(holds) if holds else None

    def describe(self):
        if self.charge is None:
            return f"above {fc(self.ceiling)}"
        if self.held is None:
            return f"at most {fc(self.charge)}"
        return fc(self.charge)


def least_charge(upset, floor=FLOOR, ceiling=CEILING, steps=STEPS):
    search = Search(floor, ceiling, steps)
    while not search.done:
        charge = search.next_charge()
        search.record(charge, upset(charge))
    return search


def fc(charge):
    if charge >= 1e-12:
        return f"{charge * 1e12:.3g} pC"
    return f"{charge * 1e15:.3g} fC"


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(REPO) if path.is_relative_to(REPO) else path


# Netlists

def subcircuit(text, name):
    """The ports and the body of a .subckt, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for index, line in enumerate(joined):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = tuple(field.lower() for field in fields[2:] if "=" not in field)
            body = []
            for inner in joined[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            break
    return None, None


def read_netlist(path, label):
    path = Path(path)
    ports, body = subcircuit(path.read_text(errors="replace"), CELL)
    if ports is None:
        raise spice.SpiceError(f"{path}: no complete .subckt {CELL}")
    if sorted(ports) != sorted(PORTS):
        raise spice.SpiceError(f"{path}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    # Find the copy outputs among the nets of the body
    names = {field.lower() for line in body if line.strip() and not line.lstrip().startswith("*")
             for field in line.split()[1:] if "=" not in field}
    nets = {}
    for net, candidates in COPY_NETS.items():
        found = [candidate for candidate in candidates if candidate in names]
        if not found:
            raise spice.SpiceError(f"{path}: no net for {net.upper()} in {CELL} (looked for {', '.join(candidates)})")
        nets[net] = found[0]
    return Netlist(path=path, label=label, ports=ports, nets=nets)


def prepare_netlist(folder, schematic=False, netlist=None):
    """The extracted netlist, or the three hand-written CDL files joined into one simulable netlist."""
    if not schematic:
        path = Path(netlist) if netlist else NETLIST
        if not path.is_file():
            raise spice.SpiceError(f"extracted netlist {path} is missing; `{EXTRACT}` makes it "
                                   "(or run the schematic with --schematic)")
        return read_netlist(path, f"{relative(path)} (extracted)")

    # Join the schematics into the run folder
    parts = []
    for cdl in SCHEMATIC:
        if not cdl.is_file():
            raise spice.SpiceError(f"netlist {cdl} is missing")
        parts.append(spice.spice_from_cdl(cdl.read_text()))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}_schematic.spice"
    path.write_text("".join(parts))
    return read_netlist(path, f"{relative(SCHEMATIC[-1])} (schematic)")


def derive(text, netlist, values=None, corner=None):
    """A deck from a bench: its netlist, parameter values, corner and the copy nets' names swapped in."""
    values = {name.lower(): value for name, value in (values or {}).items()}
    if corner:
        values["vsupply"] = corner.supply
    found = set()
    order = [PORTS.index(port) for port in netlist.ports]
    lines = []
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".include":
            line = f".include {netlist.path}"
        elif keyword == ".lib" and corner:
            line = spice.model_line(corner.section)
        elif keyword == ".temp" and corner:
            line = f".temp {corner.temperature:g}"
        elif keyword == ".param":
            def swap(match):
                name = match.group(1).lower()
                if name not in values:
                    return match.group(0)
                found.add(name)
                return f"{match.group(1)}={values[name]:.6g}"
            line = re.sub(r"(\w+)\s*=\s*(\S+)", swap, line)
        elif keyword.startswith("x") and fields[-1].lower() == CELL and len(fields) == len(PORTS) + 2:
            line = " ".join([fields[0], *(fields[1 + index] for index in order), fields[-1]])
        line = re.sub(r"\b(x\w+)\.(n[01])\b", lambda match: f"{match.group(1)}.{netlist.nets[match.group(2).lower()]}",
                      line, flags=re.IGNORECASE)
        lines.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise spice.SpiceError(f"bench has no .param {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# Bench

def bench_corner(text, name):
    section = re.search(r"^\.lib\s+\S+\s+(\w+)", text, re.IGNORECASE | re.MULTILINE)
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    supply = spice.parameters(text).get("vsupply")
    if not (section and temperature and supply):
        raise spice.SpiceError(f"{name}: no model section, temperature or vsupply")
    known = [corner.name for corner in CORNERS.values() if corner.section == section.group(1).lower()]
    return Corner(known[0] if known else section.group(1), section.group(1), supply,
                  spice.spice_number(temperature.group(1)))


def device_size(text, instance, name):
    match = re.search(rf"^{instance}\s.*$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"{name}: no device {instance} in the input driver")
    sizes = dict((key.lower(), value) for key, value in re.findall(r"\b([wl])=(\S+)", match.group(0), re.IGNORECASE))
    return spice.spice_number(sizes["w"]) * 1e6, spice.spice_number(sizes["l"]) * 1e6


def driver(text, name):
    """Describe the input driver of a bench from its devices and wire."""
    nmos, pmos = device_size(text, "XN", name), device_size(text, "XP", name)
    return f"inverter with NMOS W/L {nmos[0]:g}/{nmos[1]:g} um and PMOS W/L {pmos[0]:g}/{pmos[1]:g} um"


# Study

@dataclass
class Trial:
    step: int
    charges: dict
    measured: dict
    upsets: dict


@dataclass
class Node:
    capacitance: float
    conductance: float
    hold: float


def strike_times(values):
    """The rise and fall time constants of the strike current, which must satisfy 0 < tr < tf."""
    missing = [name for name in ("tr", "tf") if name not in values]
    if missing:
        raise spice.SpiceError(f"the bench has no .param {', '.join(missing)} for the strike current")
    rise, fall = values["tr"], values["tf"]
    if not 0 < rise < fall:
        raise spice.SpiceError(f"the strike current needs 0 < tr < tf, the bench gives tr = {rise:g} s and "
                               f"tf = {fall:g} s")
    return rise, fall


@dataclass
class Study:
    corner: Corner
    netlist: str
    command: str
    driver: str
    values: dict
    searches: dict
    trials: list
    node: Node

    @property
    def peak_time(self):
        rise, fall = strike_times(self.values)
        return rise * fall * math.log(fall / rise) / (fall - rise)

    @property
    def peak(self):
        """Peak of exp(-t/tf) - exp(-t/tr)."""
        return math.exp(-self.peak_time / self.values["tf"]) - math.exp(-self.peak_time / self.values["tr"])

    @property
    def capacitance_charge(self):
        return self.node.capacitance * self.corner.supply / 2

    @property
    def hand_charge(self):
        return self.node.hold * (self.values["tf"] - self.values["tr"]) / self.peak

    @property
    def time_constant(self):
        return self.node.capacitance / self.node.conductance

    @property
    def hand_ratio(self):
        crossing = self.searches["node"].charge
        return self.hand_charge / crossing if crossing else math.nan

    @property
    def hand_holds(self):
        return 1 / HAND_FACTOR <= self.hand_ratio <= HAND_FACTOR

    @property
    def driven_not_above_ideal(self):
        driven, ideal = self.searches["driven"].charge, self.searches["ideal"].charge
        return ideal is None or (driven is not None and driven <= ideal)

    def at_least_upset(self, case):
        charge = self.searches[case].charge
        return next((trial for trial in self.trials if trial.charges[case] == charge and trial.upsets[case]), None)


def run_trial(folder, step, text, netlist, charges, supply, report):
    name = f"dmv_r1_coupling_{step:02d}"
    deck = derive(text, netlist, {f"q{case}": charges[case] for case in CASES})
    measured = spice.simulate(folder, name, deck, MEASURES, report=report)

    # Check that every watched node sat at VDD before the strike
    for case, watched in WATCHED.items():
        before = measured[f"{watched}_before"]
        if before < 0.9 * supply:
            raise spice.SpiceError(f"{Path(folder) / name}.sp: {watched} is at {before:.3f} V before the strike, "
                                   f"not at {supply:g} V")
    upsets = {case: measured[f"{watched}_min"] < supply / 2 for case, watched in WATCHED.items()}
    return Trial(step, dict(charges), measured, upsets)


def node_decks(netlist, corner):
    """AC and DC decks of N0 with ideal inputs, for its capacitance and the current that holds it at VDD."""
    supply = corner.supply
    head = [spice.model_line(corner.section), f".include {netlist.path}", f".temp {corner.temperature:g}",
            f"VDD vdd 0 {supply:g}", "VSS vss 0 0", f"VA a 0 {supply:g}", f"VB b 0 {supply:g}", "VC c 0 0",
            f"XDMV {' '.join(netlist.ports)} {CELL}"]
    node = f"xdmv.{netlist.nets['n0']}"
    ac = ["* adv_dmv_1 N0 admittance with A = B = 1 and C = 0", *head,
          f"IPROBE vss {node} dc 0 ac 1",
          f".save v({node})",
          f".ac lin 3 {PROBE_FREQUENCY / 2:g} {PROBE_FREQUENCY * 1.5:g}",
          f".meas ac node_real find vr({node}) at={PROBE_FREQUENCY:g}",
          f".meas ac node_imaginary find vi({node}) at={PROBE_FREQUENCY:g}",
          ".end"]
    dc = ["* adv_dmv_1 current into N0 held at VDD/2 with A = B = 1 and C = 0", *head,
          f"VHOLD {node} 0 {supply:g}",
          f".dc VHOLD {supply / 2:g} {supply:g} {supply / 2:g}",
          f".meas dc node_hold find i(vhold) at={supply / 2:g}",
          ".end"]
    return "\n".join(ac) + "\n", "\n".join(dc) + "\n"


def measure_node(folder, netlist, corner, report):
    ac, dc = node_decks(netlist, corner)
    impedance = spice.simulate(folder, "dmv_n0_admittance", ac, ["node_real", "node_imaginary"], report=report)
    hold = spice.simulate(folder, "dmv_n0_hold", dc, ["node_hold"], report=report)
    admittance = 1 / complex(impedance["node_real"], impedance["node_imaginary"])
    return Node(capacitance=admittance.imag / (2 * math.pi * PROBE_FREQUENCY), conductance=admittance.real,
                hold=hold["node_hold"])


def command_line(schematic=False, netlist=None, command=COMMAND):
    if schematic:
        return f"{command} --schematic"
    if netlist:
        return f"{command} --netlist {relative(netlist)}"
    return command


def run(folder=FOLDER, netlist=None, schematic=False, bench=BENCH, report=print):
    """Search the least charge on N0 that upsets Y with driven and ideal inputs, and N0's own crossing."""
    folder, bench = Path(folder), Path(bench)
    if not bench.is_file():
        raise spice.SpiceError(f"bench {bench} is missing")
    dmv = prepare_netlist(folder, schematic, netlist)
    text = bench.read_text()
    values = spice.parameters(text)
    strike_times(values)
    corner = bench_corner(text, bench.name)
    report(f"r1_coupling: {relative(bench)} on {dmv.label} at {corner}")

    # Bisect the three cases in step, one deck a step
    searches = {case: Search() for case in CASES}
    trials = []
    step = 0
    while not all(search.done for search in searches.values()):
        charges = {case: search.next_charge() or 0.0 for case, search in searches.items()}
        trial = run_trial(folder / "trials", step, text, dmv, charges, corner.supply, report)
        for case, search in searches.items():
            if not search.done:
                search.record(charges[case], trial.upsets[case])
        trials.append(trial)
        report(f"r1_coupling: step {step}: " + ", ".join(
            f"{case} {fc(charges[case])} {'upset' if trial.upsets[case] else 'held'}"
            for case in CASES if charges[case]))
        step += 1

    # Measure N0 for the hand estimate
    node = measure_node(folder / "node", dmv, corner, report)
    study = Study(corner=corner, netlist=dmv.label, command=command_line(schematic, netlist),
                  driver=driver(text, bench.name), values=values, searches=searches, trials=trials, node=node)
    for case in CASES:
        report(f"r1_coupling: least charge that upsets {CASE_LABELS[case]}: {searches[case].describe()}")
    report(f"r1_coupling: N0 {node.capacitance * 1e15:.2f} fF, {1 / node.conductance / 1e3:.2f} kohm, "
           f"{node.hold * 1e6:.1f} uA at VDD/2; hand estimate {fc(study.hand_charge)}, "
           f"{study.hand_ratio:.2f} of the simulated crossing")
    return study


# Report

def markdown(study):
    values = study.values
    search = study.searches["driven"]
    half = study.corner.supply / 2
    corner = f"{study.corner.name}, {study.corner.supply:g} V, {study.corner.temperature:g} C"
    wire = f"{values['wire'] * 1e15:g} fF"
    labels = {"driven": f"{study.driver}, {wire} of wire", "ideal": "ideal sources"}
    rows = [f"| {label} | {study.searches[case].describe()} | {corner} | {study.netlist} | `{study.command}` |"
            for case, label in labels.items()]
    if study.driven_not_above_ideal:
        finding = ("The driven inputs lower the charge that upsets Y, because the strike pulls B down through "
                   "the conducting gate of copy 0 and copy 1 then passes C.")
        if study.searches["driven"].charge == study.searches["ideal"].charge:
            finding = "The driven inputs leave the charge that upsets Y unchanged."
    else:
        finding = "Note that the driven inputs need more charge to upset Y than the ideal sources."
    trial = study.at_least_upset("driven")
    if trial:
        finding += (f" At {fc(trial.charges['driven'])} with the drivers, B falls to "
                    f"{trial.measured['bdriven_min']:.3f} V and N1 to {trial.measured['n1driven_min']:.3f} V.")
    crossing = study.searches["node"]
    lines = [
        f"<!-- Generated by {study.command} from {relative(BENCH)}. Do not edit. -->",
        "",
        "# Input coupling of adv_dmv_1",
        "",
        f"Every figure on this page comes from one run of `{study.command}` on {spice.source_commit()}.",
        "",
        "adv_dmv_1 votes with two XOR-MUX copies, copy 1 with A and B swapped, and a C-element inverter that "
        "holds Y while the copies disagree. With A = B = 1 and C = 0 both copies have S low, so copy 0 joins N0 "
        "to B through a conducting transmission gate. A strike that pulls N0 down therefore also pulls on B. "
        "If the driver of B gives way, S rises in copy 1, copy 1 passes C = 0 and both C-element inputs turn, "
        "so Y falls.",
        "",
        f"The bench `{relative(BENCH)}` drives A, B and C each from an {study.driver} through {wire} of wire. "
        "This inverter has the size of the output stage of the kit's sg13g2_dfrbp_1. The same cell with ideal "
        "sources on its inputs is simulated beside it. A current "
        "I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)) flows from N0 to VSS, as from an n+ diffusion, with "
        f"tr = {values['tr'] * 1e12:g} ps and tf = {values['tf'] * 1e12:g} ps, "
        f"{values['tstrike'] * 1e12:g} ps after the start, when the cell has settled. Y is upset when it "
        f"crosses VDD/2 within {values['window'] * 1e9:g} ns of the strike.",
        "",
        f"The least charge is found by bisection on a logarithmic scale between {fc(search.floor)} and "
        f"{fc(search.ceiling)}. The ceiling is tried first, and a ceiling that holds ends the search. "
        f"Otherwise {search.steps} further runs narrow the charge to within "
        f"{(search.resolution - 1) * 100:.1f} % of the least charge that upsets.",
        "",
        "## Results",
        "",
        "| driver of A, B and C | least charge that upsets Y | corner | netlist | command |",
        "| --- | --- | --- | --- | --- |",
        *rows,
        "",
        finding,
        "",
        "## Hand estimate",
        "",
        f"With ideal inputs the least charge that takes N0 alone across VDD/2 is {crossing.describe()}. "
        f"Two small decks give the admittance of N0 at {PROBE_FREQUENCY / 1e9:g} GHz and the current that B "
        "supplies through the gate while N0 is held at VDD/2. The time constant of N0 is short next to the "
        f"{study.peak_time * 1e12:.0f} ps that the strike current takes to peak, so N0 roughly follows the "
        "current, and N0 crosses VDD/2 when the peak of the strike current reaches the holding current. "
        f"The peak of exp(-t/tf) - exp(-t/tr) is {study.peak:.3f}, so the hand estimate "
        f"is Ihold (tf - tr) / {study.peak:.3f}. It must lie within a factor of {HAND_FACTOR:g} of the "
        "simulated charge. C VDD/2 alone is far lower, because the gate restores N0 during the strike.",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| N0 capacitance | {study.node.capacitance * 1e15:.2f} fF |",
        f"| N0 resistance to B | {1 / study.node.conductance / 1e3:.2f} kohm |",
        f"| N0 time constant | {study.time_constant * 1e12:.1f} ps |",
        f"| holding current at {half:g} V | {study.node.hold * 1e6:.1f} uA |",
        f"| C VDD/2 | {fc(study.capacitance_charge)} |",
        f"| hand estimate | {fc(study.hand_charge)} |",
        f"| simulated N0 crossing | {crossing.describe()} |",
        f"| hand over simulated | {study.hand_ratio:.2f} |",
        "",
        "## Command",
        "",
        f"Run this from the repository root. The command reads the extracted netlist, which `{EXTRACT}` writes. "
        "You can add --schematic to simulate the hand-written CDL instead, or --netlist PATH to name another "
        f"extracted netlist. The report goes to {relative(REPORT)} unless you name another with --report, "
        f"such as --report {relative(PAGE)} to update this page.",
        "",
        "```",
        study.command,
        "```",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the input coupling study of adv_dmv_1.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", help=f"extracted netlist (default {relative(NETLIST)})")
    source.add_argument("--schematic", action="store_true", help="simulate the hand-written CDL instead")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder for the decks and logs")
    parser.add_argument("--report", default=str(REPORT), help="Markdown report to write")
    arguments = parser.parse_args(argv)
    try:
        study = run(arguments.folder, netlist=arguments.netlist, schematic=arguments.schematic)
    except spice.SpiceError as error:
        print(f"r1_coupling: error: {error}", file=sys.stderr)
        return 1

    # Write the report
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(study))
    print(f"r1_coupling: wrote {report}")
    if not study.hand_holds:
        print(f"r1_coupling: error: hand estimate is {study.hand_ratio:.2f} of the simulated N0 crossing",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
