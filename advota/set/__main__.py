# SET campaign command line

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from advota import spice
from advota.characterise.library import CORNERS
from advota.set import campaign, report
from advota.set.campaign import DRIVER, VOTERS, CampaignError, Setting

COMMAND = "python -m advota.set"
OUT = campaign.REPO / "build" / "set"
BENCH_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(campaign.REPO) if path.is_relative_to(campaign.REPO) else path


def commit():
    """The commit of the tree, marked when the sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=campaign.REPO, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=campaign.REPO,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def command_line(arguments):
    words = [COMMAND]
    if arguments.cells != list(VOTERS):
        words += arguments.cells
    if arguments.corner != list(CORNERS):
        words += [f"--corner {name}" for name in arguments.corner]
    if arguments.report != str(relative(OUT / "set_campaign.md")):
        words.append(f"--report {arguments.report}")
    return " ".join(words)


def bench(arguments):
    """Run one cell at the corner that signoff names, and print the figures of its specification rows."""
    missing = [name for name in BENCH_VARIABLES if not os.environ.get(name)]
    if missing:
        raise CampaignError(f"--bench runs under signoff, and {', '.join(missing)} {'is' if len(missing) == 1 else 'are'} "
                            "not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, temperature = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise CampaignError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    print(f"set: {arguments.bench} at {corner} ({vdd:g} V, {temperature} C) on {os.environ['SIGNOFF_NETLIST']}")
    voter = VOTERS[arguments.bench]
    setting = Setting(corner, vdd, (f".include {os.environ['SIGNOFF_HEADER']}",))
    prepared = campaign.prepare(voter, [os.environ["SIGNOFF_NETLIST"]], arguments.gds, arguments.schematics)
    result, = campaign.run([(prepared, setting)], folder / "runs", arguments.workers)
    (folder / f"{result.cell}_{corner}.csv").write_text(report.csv_text(result, f"{COMMAND} --bench {result.cell}"))
    worst = result.worst
    print(f"set: least critical charge {report.describe(worst)} at {report.case_text(worst)}")
    for name, value in report.figures(result).items():
        print(f"{name} = {value:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Strike every inner node of the extracted voters.")
    parser.add_argument("cells", nargs="*", default=list(VOTERS), help=f"voters (default {' '.join(VOTERS)})")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="corner (default both)")
    parser.add_argument("--netlists", default=str(relative(campaign.EXTRACTED)), help="folder of extracted netlists")
    parser.add_argument("--gds", default=str(relative(campaign.GDS)), help="folder of the GDS and sidecars")
    parser.add_argument("--schematics", default=str(relative(campaign.SCHEMATICS)), help="folder of the CDL")
    parser.add_argument("--out", default=str(relative(OUT)), help="folder of the tables, pictures and run folders")
    parser.add_argument("--report", default=str(relative(OUT / "set_campaign.md")), help="Markdown page to write")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the CPU affinity)")
    parser.add_argument("--bench", choices=list(VOTERS), help="run one voter as a signoff bench command")
    arguments = parser.parse_args(argv)
    arguments.corner = arguments.corner or list(CORNERS)
    unknown = [cell for cell in arguments.cells if cell not in VOTERS]
    if unknown:
        parser.error(f"no campaign for {', '.join(unknown)}; the voters are {', '.join(VOTERS)}")

    try:
        spice.check_kit()
        if arguments.bench:
            bench(arguments)
            return 0

        # Prepare each voter once, then run every corner on one pool
        started = time.monotonic()
        netlists = Path(arguments.netlists)
        prepared = [campaign.prepare(VOTERS[cell], [netlists / f"{cell}.spice", netlists / f"{DRIVER}.spice"],
                                     arguments.gds, arguments.schematics) for cell in arguments.cells]
        jobs = [(ready, campaign.standalone_setting(CORNERS[name])) for name in arguments.corner for ready in prepared]
        workers = arguments.workers or spice.cores()
        results = campaign.run(jobs, Path(arguments.out) / "runs", workers)
        wall = time.monotonic() - started
    except (CampaignError, spice.SpiceError) as error:
        print(f"set: error: {error}", file=sys.stderr)
        return 1

    # Write the tables, pictures and page
    command = command_line(arguments)
    for path in report.write_tables(results, arguments.out, command):
        print(f"set: wrote {path}")
    for result in results:
        worst = result.worst
        print(f"set: {result.cell} {result.corner}: least critical charge {report.describe(worst)} at "
              f"{report.case_text(worst)}, {len(result.upsets)} upsets at or below {campaign.fc(campaign.LIMIT)}, "
              f"{result.runs} runs, {result.seconds:.1f} s of ngspice time")
    note = (f"The figures come from `{command}` on {commit()}, with {workers} ngspice runs side by side, "
            f"in {wall:.0f} s of wall time.")
    page = Path(arguments.report)
    page.parent.mkdir(parents=True, exist_ok=True)
    page.write_text(report.markdown(results, command, note))
    print(f"set: wrote {page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
