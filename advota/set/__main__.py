# SET campaign command line

import argparse
import os
import sys
import time
from pathlib import Path

from advota import spice
from advota.characterise.library import CORNERS
from advota.set import campaign, report
from advota.set.campaign import DRIVER, VOTERS, CampaignError, Origin, Setting

COMMAND = "python -m advota.set"
OUT = campaign.REPO / "build" / "set"
BENCH_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(campaign.REPO) if path.is_relative_to(campaign.REPO) else path


def command_line(arguments):
    words = [COMMAND]
    if arguments.tables or arguments.cells != list(VOTERS):
        words += arguments.cells
    if arguments.cells and arguments.corner != list(CORNERS):
        words += [f"--corner {name}" for name in arguments.corner]
    words += [f"--from {relative(path)}" for path in arguments.tables]
    if arguments.report != str(relative(OUT / "set_campaign.md")):
        words.append(f"--report {arguments.report}")
    return " ".join(words)


class Voters:
    """Each voter prepared once, from the netlists, layouts and schematics that the command names."""

    def __init__(self, arguments):
        self.arguments, self.prepared = arguments, {}

    def __call__(self, cell):
        if cell not in self.prepared:
            netlists = Path(self.arguments.netlists)
            paths = [netlists / f"{cell}.spice", netlists / f"{DRIVER}.spice"]
            self.prepared[cell] = campaign.prepare(VOTERS[cell], paths, self.arguments.gds, self.arguments.schematics)
        return self.prepared[cell]


def read_table(path, voters):
    """A campaign table that another run wrote, checked against the targets of its cell."""
    cell = report.read_csv(path)[0]["cell"]
    if cell not in VOTERS:
        raise CampaignError(f"{path}: {cell} is not a voter of the campaign")
    return report.read_table(path, voters(cell))


def bench(arguments):
    """Run one cell at the conditions that signoff names, and print the figures of its specification rows."""
    missing = [name for name in BENCH_VARIABLES if not os.environ.get(name)]
    if missing:
        raise CampaignError(f"--bench runs under signoff, and {', '.join(missing)} {'is' if len(missing) == 1 else 'are'} "
                            "not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(os.environ[name])
        except ValueError:
            raise CampaignError(f"{name} is {os.environ[name]!r}, not a number") from None
    vdd, temperature = numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"]

    # Name the table after the supply and temperature of this run, which a row's at = {...} can move away from the
    # corner's own, so that a cold run never reads as one at the corner's temperature.
    process, _, _ = campaign.parse_condition(os.environ["SIGNOFF_CORNER"])
    corner = campaign.condition_name(process, vdd, temperature)

    # Take the whole affinity for the conditions. In a fault's copy signoff runs them one after the other, and a
    # share of the cores left one of 2 cores idle for 19 minutes; in a normal run all conditions share the cores.
    workers = arguments.workers or spice.cores()
    print(f"set: {arguments.bench} at {corner} ({vdd:g} V, {temperature:g} C) on {os.environ['SIGNOFF_NETLIST']}, "
          f"{workers} ngspice {'run' if workers == 1 else 'runs'} side by side")
    started, source = time.monotonic(), spice.source_commit()
    voter = VOTERS[arguments.bench]
    setting = Setting(corner, vdd, (f".include {os.environ['SIGNOFF_HEADER']}",))
    prepared = campaign.prepare(voter, [os.environ["SIGNOFF_NETLIST"]], arguments.gds, arguments.schematics)
    result, = campaign.run([(prepared, setting)], folder / "runs", workers)
    result.origin = Origin(f"{COMMAND} --bench {result.cell}", source, workers, round(time.monotonic() - started, 1))
    path = folder / f"{result.cell}_{corner}.csv"
    path.write_text(report.csv_text(result))
    print(f"set: wrote {path}")
    worst = result.worst
    print(f"set: least critical charge {report.describe(worst)} at {report.case_text(worst)}")
    for name, value in report.figures(result).items():
        print(f"{name} = {value:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Strike every inner node of the extracted voters.")
    parser.add_argument("cells", nargs="*", help=f"voters to run (default {' '.join(VOTERS)}, or none with --from)")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="corner of the runs (default both)")
    parser.add_argument("--from", dest="tables", action="append", default=[], metavar="CSV",
                        help="campaign table NAME_CORNER.csv of another run to report with the rest (repeat for more)")
    parser.add_argument("--netlists", default=str(relative(campaign.EXTRACTED)), help="folder of extracted netlists")
    parser.add_argument("--gds", default=str(relative(campaign.GDS)), help="folder of the GDS and sidecars")
    parser.add_argument("--schematics", default=str(relative(campaign.SCHEMATICS)), help="folder of the CDL")
    parser.add_argument("--out", default=str(relative(OUT)), help="folder of the tables, pictures and run folders")
    parser.add_argument("--report", default=str(relative(OUT / "set_campaign.md")), help="Markdown page to write")
    parser.add_argument("--workers", type=int, default=None,
                        help="parallel ngspice runs (default: the CPU affinity)")
    parser.add_argument("--bench", choices=list(VOTERS), help="run one voter as a signoff bench command")
    arguments = parser.parse_args(argv)
    arguments.corner = arguments.corner or list(CORNERS)
    arguments.cells = arguments.cells or ([] if arguments.tables else list(VOTERS))
    unknown = [cell for cell in arguments.cells if cell not in VOTERS]
    if unknown:
        parser.error(f"no campaign for {', '.join(unknown)}; the voters are {', '.join(VOTERS)}")
    if arguments.bench and arguments.tables:
        parser.error("--bench runs one voter under signoff and reads no table")

    try:
        if arguments.bench:
            spice.check_kit()
            bench(arguments)
            return 0

        # Read the tables of other runs first, so that a bad one stops the command before any run
        voters = Voters(arguments)
        results = [read_table(path, voters) for path in arguments.tables]
        given = [(result.cell, result.corner) for result in results]
        for cell, corner in given:
            if given.count((cell, corner)) > 1 or (cell in arguments.cells and corner in arguments.corner):
                raise CampaignError(f"{cell} at {corner} is given twice, by the tables or by the runs")

        # Run every voter at every corner on one pool
        command = command_line(arguments)
        jobs = [(voters(cell), campaign.standalone_setting(CORNERS[name]))
                for name in arguments.corner for cell in arguments.cells]
        if jobs:
            spice.check_kit()
            started, source = time.monotonic(), spice.source_commit()
            workers = arguments.workers or spice.cores()
            ran = campaign.run(jobs, Path(arguments.out) / "runs", workers)
            origin = Origin(command, source, workers, round(time.monotonic() - started, 1))
            for result in ran:
                result.origin = origin
            results += ran
    except (CampaignError, spice.SpiceError) as error:
        print(f"set: error: {error}", file=sys.stderr)
        return 1

    # Write the tables, pictures and page
    cells = list(VOTERS)
    results.sort(key=lambda result: (campaign.condition_order(result.corner), cells.index(result.cell)))
    for path in report.write_tables(results, arguments.out):
        print(f"set: wrote {path}")
    for result in results:
        worst = result.worst
        print(f"set: {result.cell} {result.corner}: least critical charge {report.describe(worst)} at "
              f"{report.case_text(worst)}, {len(result.upsets)} upsets at or below {campaign.fc(campaign.LIMIT)}, "
              f"{result.runs} runs, {result.seconds:.1f} s of ngspice time, from `{result.origin.command}`")
    page = Path(arguments.report)
    page.parent.mkdir(parents=True, exist_ok=True)
    page.write_text(report.markdown(results, command, report.run_note(results)))
    print(f"set: wrote {page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
