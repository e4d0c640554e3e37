# Settling before the strike

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from advota import spice
from advota.characterise.library import CORNERS
from advota.set import campaign
from advota.set.campaign import DRIVER, VOTERS, CampaignError

COMMAND = "python -m advota.set.settling"
OUT = campaign.REPO / "build" / "set" / "settling"

# a node has settled once it stays within this share of VDD of its level at the strike
TOLERANCE = 0.01

HEADER_END = b"Binary:\n"


@dataclass(frozen=True)
class Settled:
    """When one node last lay outside the band around its level at the strike."""
    node: str
    time: float
    pattern: tuple = ()

    def text(self):
        where = f", ABC = {campaign.pattern_text(self.pattern)}" if self.pattern else ""
        return f"{self.node} at {self.time * 1e9:.3f} ns{where}"


def read_raw(path):
    """The vector names and the values (one row a time point) of a real ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise CampaignError(f"waveform {path} is missing")
    data = path.read_bytes()
    head, found, body = data.partition(HEADER_END)
    if not found:
        raise CampaignError(f"{path}: no binary section, so it is not an ngspice raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").split() != ["real"]:
        raise CampaignError(f"{path}: flags {fields.get('Flags', '').strip()!r}, not one real transient")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise CampaignError(f"{path}: the header does not list its variables and points") from None
    if names[0] != "time" or count < 2 or points < 2:
        raise CampaignError(f"{path}: not a transient with time and a node")
    if len(body) != 8 * count * points:
        raise CampaignError(f"{path}: {len(body)} bytes of values, not {8 * count * points} for {points} points")
    return names, numpy.frombuffer(body, dtype="<f8").reshape(points, count)


def node_names(names):
    """The node voltages of a raw file by column: v(x_0.n0) is x_0.n0."""
    return {index: match.group(1) for index, name in enumerate(names)
            if (match := re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE))}


def settling(names, values, at, band):
    """For each node, the time of the last point before at where it lies more than band from its level at at."""
    times = values[:, 0]
    if not times[0] <= at <= times[-1]:
        raise CampaignError(f"the strike at {at * 1e9:g} ns lies outside the run of {times[-1] * 1e9:g} ns")
    before = times <= at
    found = []
    for index, node in node_names(names).items():
        level = numpy.interp(at, times, values[:, index])
        outside = numpy.nonzero(numpy.abs(values[before, index] - level) > band)[0]
        found.append(Settled(node, float(times[outside[-1]]) if len(outside) else 0.0))
    if not found:
        raise CampaignError("the waveform holds no node voltage")
    return found


def latest(found):
    """The node that settled last; among equal times, the first."""
    if not found:
        raise CampaignError("no node to pick the latest settling from")
    return max(found, key=lambda settled: settled.time)


def of_voter(node):
    """Whether a node belongs to the voter of copy 0 or to its pins, rather than to a flip-flop or the sources."""
    name = node.lower().removeprefix("n.")
    return name.split(".")[0] == "x_0" or name in ("a_0", "b_0", "c_0", "y_0")


@dataclass
class Corner:
    cell: str
    corner: str
    every: Settled
    voter: Settled


def measure(prepared, corner, folder, at, workers, report=print):
    """Run each input pattern once with no charge, and find when every node and the voter's own nodes settled."""
    setting = campaign.standalone_setting(corner)
    voter = prepared.voter
    target = prepared.targets[0]
    if not 0 < at <= campaign.STRIKE + campaign.WINDOW:
        raise CampaignError(f"the strike at {at:g} ns lies outside the campaign's run")

    def run(pattern):
        name = f"abc{campaign.pattern_text(pattern)}"
        title = f"{voter.name} settling at {corner.name}, ABC={campaign.pattern_text(pattern)}, no strike"
        text = campaign.render(title, setting, prepared, pattern, campaign.N_PLUS, [(target, 0.0)])
        # Read the levels from the waveform, because ngspice in batch mode measures nothing once it writes one
        try:
            spice.simulate(folder, name, text, [], raw=f"{name}.raw")
        except spice.SpiceError as error:
            raise CampaignError(str(error)) from None
        names, values = read_raw(Path(folder) / f"{name}.raw")
        found = [Settled(one.node, one.time, pattern)
                 for one in settling(names, values, at * 1e-9, TOLERANCE * corner.vdd)]
        report(f"settling: {voter.name} {corner.name} {name}: {latest(found).text()}")
        return found

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        found = [settled for part in pool.map(run, voter.patterns()) for settled in part]
    mine = [settled for settled in found if of_voter(settled.node)]
    return Corner(voter.name, corner.name, latest(found), latest(mine))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Find when every node of a campaign copy settles.")
    parser.add_argument("cells", nargs="*", default=list(VOTERS), help=f"voters (default {' '.join(VOTERS)})")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="corner (default both)")
    parser.add_argument("--at", type=float, default=campaign.STRIKE,
                        help=f"strike time in ns whose levels the nodes settle to (default {campaign.STRIKE:g})")
    parser.add_argument("--netlists", default=str(campaign.EXTRACTED), help="folder of extracted netlists")
    parser.add_argument("--gds", default=str(campaign.GDS), help="folder of the GDS and sidecars")
    parser.add_argument("--schematics", default=str(campaign.SCHEMATICS), help="folder of the CDL")
    parser.add_argument("--out", default=str(OUT), help="folder of the run folders and waveforms")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the CPU affinity)")
    arguments = parser.parse_args(argv)
    unknown = [cell for cell in arguments.cells if cell not in VOTERS]
    if unknown:
        parser.error(f"no campaign for {', '.join(unknown)}; the voters are {', '.join(VOTERS)}")

    # Measure each voter at each corner
    results = []
    try:
        spice.check_kit()
        netlists = Path(arguments.netlists)
        for cell in arguments.cells:
            paths = [netlists / f"{cell}.spice", netlists / f"{DRIVER}.spice"]
            prepared = campaign.prepare(VOTERS[cell], paths, arguments.gds, arguments.schematics)
            for name in arguments.corner or list(CORNERS):
                folder = Path(arguments.out) / cell / name
                results.append(measure(prepared, CORNERS[name], folder, arguments.at,
                                       arguments.workers or spice.cores()))
    except (CampaignError, spice.SpiceError) as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1

    # Print the latest node of each
    for result in results:
        print(f"settling: {result.cell} {result.corner}: every node within {TOLERANCE * 100:g} % of VDD of its "
              f"level at {arguments.at:g} ns from {result.every.text()}, the voter's own nodes from "
              f"{result.voter.text()}")
    last = max(results, key=lambda result: result.every.time)
    print(f"settling: latest of all: {last.cell} {last.corner}, {last.every.text()}, "
          f"{arguments.at - last.every.time * 1e9:.3f} ns before the strike")
    return 0


if __name__ == "__main__":
    sys.exit(main())
