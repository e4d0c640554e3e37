# Single input change study of adv_dmv_1

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from advota import spice
from advota.studies import r1_coupling
from advota.studies.r1_coupling import CORNERS, EXTRACT, REPO, relative

BENCH = REPO / "benches" / "dmv_single_input_change.sp"
FOLDER = REPO / "build" / "studies" / "single_input_change"
REPORT = FOLDER / "single_input_change.md"
PAGE = REPO / "doc" / "studies" / "single_input_change.md"
COMMAND = "python -m advota.studies.single_input_change"
STARTS = {"low": 0, "high": 1}
INPUTS = "abc"
NODES = ("y", "n0", "n1")


@dataclass
class Change:
    corner: str
    supply: float
    start: int
    input: str
    y_before: float
    input_after: float
    far: dict

    @property
    def rail(self):
        return self.supply * self.start

    def excursion(self, node):
        return abs(self.far[node] - self.rail)

    @property
    def held(self):
        return self.excursion("y") < self.supply / 2

    @property
    def copies_crossed(self):
        return [node for node in ("n0", "n1") if self.excursion(node) >= self.supply / 2]

    @property
    def name(self):
        return f"{self.corner}_{'low' if self.start == 0 else 'high'}_{self.input}"

    def describe(self):
        start = "".join(str(self.start) for _ in INPUTS)
        return f"{self.corner}, from ABC={start}, {self.input.upper()} flips"


@dataclass
class Study:
    netlist: str
    command: str
    driver: str
    values: dict
    corners: list
    changes: list

    @property
    def held(self):
        return all(change.held for change in self.changes)


def measure_names():
    names = []
    for start in STARTS:
        for pin in INPUTS:
            case = f"{start}{pin}"
            names += [f"{case}_y_before", f"{case}_input_after"] + [f"{case}_{node}_far" for node in NODES]
    return names


def run_corner(folder, text, netlist, corner, report):
    deck = r1_coupling.derive(text, netlist, corner=corner)
    measured = spice.simulate(Path(folder) / corner.name, f"dmv_single_input_change_{corner.name}", deck,
                              measure_names(), report=report)
    changes = []
    for start, bit in STARTS.items():
        for pin in INPUTS:
            case = f"{start}{pin}"
            change = Change(corner=corner.name, supply=corner.supply, start=bit, input=pin,
                            y_before=measured[f"{case}_y_before"], input_after=measured[f"{case}_input_after"],
                            far={node: measured[f"{case}_{node}_far"] for node in NODES})

            # Check that the input really flipped
            if abs(change.input_after - corner.supply * (1 - bit)) > 0.1 * corner.supply:
                raise spice.SpiceError(f"dmv_single_input_change_{corner.name}.sp: input {pin.upper()} of "
                                       f"{change.describe()} ends at {change.input_after:.3f} V")
            changes.append(change)
    return changes


def run(folder=FOLDER, netlist=None, schematic=False, corners=tuple(CORNERS), bench=BENCH, report=print):
    """Flip each input alone from ABC=000 and ABC=111 at each corner and record how far Y and the copies move."""
    folder, bench = Path(folder), Path(bench)
    if not bench.is_file():
        raise spice.SpiceError(f"bench {bench} is missing")
    dmv = r1_coupling.prepare_netlist(folder, schematic, netlist)
    text = bench.read_text()
    report(f"single_input_change: {relative(bench)} on {dmv.label} at {', '.join(map(str, corners))}")

    # Run the corners side by side, one thread each
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = [pool.submit(run_corner, folder, text, dmv, CORNERS[name], report) for name in corners]
        changes = [change for job in jobs for change in job.result()]
    for change in changes:
        report(f"single_input_change: {change.describe()}: Y moves {change.excursion('y') * 1e3:.0f} mV, "
               f"N0 {change.excursion('n0') * 1e3:.0f} mV, N1 {change.excursion('n1') * 1e3:.0f} mV, "
               f"{'held' if change.held else 'crossed VDD/2'}")
    command = r1_coupling.command_line(schematic, netlist, COMMAND)
    return Study(netlist=dmv.label, command=command, driver=r1_coupling.driver(text, bench.name),
                 values=spice.parameters(text), corners=[CORNERS[name] for name in corners], changes=changes)


def markdown(study):
    values = study.values
    rows = []
    for change in study.changes:
        start = "".join(str(change.start) for _ in INPUTS)
        rows.append(f"| {change.corner} | {start} | {change.input.upper()} | "
                    f"{change.excursion('y') * 1e3:.0f} mV | {change.excursion('n0') * 1e3:.0f} mV | "
                    f"{change.excursion('n1') * 1e3:.0f} mV | {'yes' if change.held else 'no'} |")
    crossed = [change for change in study.changes if not change.held]
    if crossed:
        finding = "Y crosses VDD/2 in these cases: " + "; ".join(change.describe() for change in crossed) + "."
    else:
        worst = max(study.changes, key=lambda change: change.excursion("y"))
        finding = (f"Y stays at its rail in every case. The largest excursion of Y is "
                   f"{worst.excursion('y') * 1e3:.0f} mV ({worst.describe()}).")
    both = [change for change in study.changes if len(change.copies_crossed) == 2]
    if both:
        finding += " Both copies cross VDD/2 in: " + "; ".join(change.describe() for change in both) + "."
    corners = " and ".join(f"{corner.name} ({corner.section}, {corner.supply:g} V, {corner.temperature:g} C)"
                        for corner in study.corners)
    lines = [
        f"<!-- Generated by {study.command} from {relative(BENCH)}. Do not edit. -->",
        "",
        "# Single input change of adv_dmv_1",
        "",
        f"Every figure on this page comes from one run of `{study.command}` on {spice.source_commit()}.",
        "",
        "adv_dmv_1 feeds its two XOR-MUX copies from the same inputs, copy 1 with A and B swapped, and its "
        "C-element inverter holds Y while the copies disagree. While S = A xor B is low, copy 0 passes B and "
        "copy 1 passes A, so a change of B from A = B = C = 1 can glitch N0 but not N1, and a change of A can "
        "glitch N1 but not N0. Y must then stay at its rail.",
        "",
        f"The bench `{relative(BENCH)}` starts from A = B = C = 0 and from A = B = C = 1 and flips one input "
        f"at a time, {values['tflip'] * 1e12:g} ps after the start. Each input is driven through "
        f"{values['wire'] * 1e15:g} fF of wire by an {study.driver}, which has the size of the output stage of "
        f"the kit's sg13g2_dfrbp_1. The input of the flipping driver ramps in {values['ramp'] * 1e12:g} ps. "
        f"The excursion is the farthest that a node moves from "
        f"its starting rail within {values['window'] * 1e9:g} ns of the change. Y holds when its excursion "
        f"stays below VDD/2.",
        "",
        f"The netlist is {study.netlist}, simulated at {corners}.",
        "",
        "## Results",
        "",
        "| corner | from ABC | input flipped | Y excursion | N0 excursion | N1 excursion | Y holds |",
        "| --- | --- | --- | --- | --- | --- | --- |",
        *rows,
        "",
        finding,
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
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the single input change study of adv_dmv_1.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", help=f"extracted netlist (default {relative(r1_coupling.NETLIST)})")
    source.add_argument("--schematic", action="store_true", help="simulate the hand-written CDL instead")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder for the decks and logs")
    parser.add_argument("--report", default=str(REPORT), help="Markdown report to write")
    arguments = parser.parse_args(argv)
    try:
        study = run(arguments.folder, netlist=arguments.netlist, schematic=arguments.schematic)
    except spice.SpiceError as error:
        print(f"single_input_change: error: {error}", file=sys.stderr)
        return 1

    # Write the report
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(study))
    print(f"single_input_change: wrote {report}")
    if not study.held:
        print("single_input_change: error: Y crossed VDD/2 after a single input change", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
