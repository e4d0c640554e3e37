#!/usr/bin/env python3
# Characterisation and study budget from the ngspice logs

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.]+)")
COPY = re.compile(r"^\* copy ", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.MULTILINE | re.IGNORECASE)
TRAN = re.compile(r"^\.?tran\s+\S+\s+([0-9.eE+-]+)(n|p|u)?", re.MULTILINE | re.IGNORECASE)
DEVICE = re.compile(r"^[XM]\S*\s.*\bsg13_(lv|hv)_(n|p)mos\b", re.IGNORECASE)
UNITS = {"n": 1.0, "p": 1e-3, "u": 1e3, None: 1e9}
TWO_CORES = 2
LIMIT_MINUTES = 60

# run folders of the flip-flops' constraint searches, named after their tables
CONSTRAINT = re.compile(r"^(setup|hold|recovery|removal|pulse)_")


class BudgetError(Exception):
    pass


@dataclass
class Run:
    corner: str
    cell: str
    part: str
    deck: str
    copies: int
    transistors: int
    stop_ns: float
    seconds: float

    @property
    def work(self):
        """Copies times transistors times simulated nanoseconds, the size that a run's time is scaled by."""
        return self.copies * self.transistors * self.stop_ns


@dataclass
class Planned:
    """A planned cell or structure, projected either from a measured reference times a factor, or from its work
    (copies times transistors times simulated nanoseconds, over both corners) at the largest measured rate."""
    name: str
    basis: str
    reference: str = None
    factor: float = 0.0
    work: float = 0.0
    remedy: str = ""


def transistors(netlist, cache):
    """MOS devices in an included netlist."""
    path = Path(netlist)
    if path not in cache:
        if not path.is_file():
            raise BudgetError(f"{netlist} is included by a deck but is missing")
        cache[path] = sum(1 for line in path.read_text(errors="replace").splitlines() if DEVICE.match(line))
    return cache[path]


def read_run(log, corner, cell, part, cache):
    deck = log.with_suffix(".sp")
    match = ELAPSED.search(log.read_text(errors="replace"))
    if not match or not deck.is_file():
        raise BudgetError(f"{log} has no elapsed time or no deck beside it")
    text = deck.read_text(errors="replace")

    # add up the transients of a load sweep, which runs one after another in its control block
    trans = TRAN.findall(text)
    if not trans:
        raise BudgetError(f"{deck} has no .tran line")
    stop = sum(float(value) * UNITS[unit.lower() or None] for value, unit in trans)
    devices = sum(transistors(path, cache) for path in INCLUDE.findall(text))
    return Run(corner, cell, part, log.stem, max(1, len(COPY.findall(text))), devices, stop, float(match.group(1)))


def gather(runs):
    """Characteriser runs from every run folder under runs/CORNER/CELL/DECK."""
    found, cache = [], {}
    for log in sorted(Path(runs).glob("*/*/*/*.log")):
        corner, cell = log.parent.parent.parent.name, log.parent.parent.name
        part = "constraints" if CONSTRAINT.match(log.parent.name) else "tables"
        found.append(read_run(log, corner, cell, part, cache))
    if not found:
        raise BudgetError(f"no ngspice logs under {runs}")
    return found


def gather_studies(studies):
    """Transient runs of every study under studies/NAME, at any depth."""
    found, cache = [], {}
    for log in sorted(Path(studies).glob("*/**/*.log")):
        # Take only ngspice logs, each beside its deck; a study also keeps the logs of the extractions it runs.
        if not log.with_suffix(".sp").is_file():
            continue
        name = log.relative_to(studies).parts[0]
        try:
            found.append(read_run(log, "both", name, "study", cache))
        except BudgetError as error:
            if "no .tran line" not in str(error):
                raise

    if not found:
        raise BudgetError(f"no study logs under {studies}")
    return found


def gather_campaign(campaign):
    """Runs of the SET campaign under campaign/CELL/CORNER/DECK, named set:CELL."""
    found, cache = [], {}
    for log in sorted(Path(campaign).glob("*/*/*/*.log")):
        cell, corner = log.parent.parent.parent.name, log.parent.parent.name
        found.append(read_run(log, corner, f"set:{cell}", "campaign", cache))
    if not found:
        raise BudgetError(f"no campaign logs under {campaign}")
    return found


def totals(runs):
    """(corner, cell, part) -> (runs, copies, seconds, longest run)."""
    table = {}
    for run in runs:
        count, copies, seconds, longest = table.get((run.corner, run.cell, run.part), (0, 0, 0.0, 0.0))
        table[(run.corner, run.cell, run.part)] = (count + 1, copies + run.copies, seconds + run.seconds,
                                                   max(longest, run.seconds))
    return table


def measured_seconds(runs, name):
    """Seconds of a cell or study over both corners."""
    seconds = sum(run.seconds for run in runs if run.cell == name)
    if not seconds:
        raise BudgetError(f"no measured runs of {name} to project from")
    return seconds


# decks that are not switching transients: the long leakage hold, and the pins and capacitance decks, whose small copies make their
# fixed start-up cost dominate
NOT_TRANSIENT = ("capacitance", "leakage", "pins")


def worst_rate(runs):
    """The largest seconds per copy, transistor and simulated nanosecond over the characteriser's arc runs."""
    rated = [(run.seconds / run.work, run) for run in runs
             if run.part == "tables" and run.work > 0 and not run.deck.startswith(NOT_TRANSIENT)]
    if not rated:
        raise BudgetError("no table run to take a rate from")
    return max(rated, key=lambda pair: pair[0])


def project(plans, runs):
    """Projected ngspice seconds, over both corners, of each planned item."""
    rate, _ = worst_rate(runs)
    found = []
    for plan in plans:
        if plan.reference:
            found.append((plan, measured_seconds(runs, plan.reference) * plan.factor))
        else:
            found.append((plan, rate * plan.work))
    return found


def ring_work(stages, transistors, window_ns=20.0, corners=2):
    return corners * stages * transistors * window_ns


# Planned items. A campaign is scaled from a measured one by its copies' transistors and its targets (the
# voter's inner nets). A ring has 11 stages.
CAMPAIGN_REMEDY = ("check the committed critical charges in CI with two runs of each deck, just below and just above "
                   "each figure, and run the full search only when the campaign is updated")
PLANNED = (
    Planned("adv_nmv_1", "the arcs of adv_xmv_1 (three inputs, majority), 18 transistors against 12", "adv_xmv_1", 18 / 12),
    Planned("adv_inv_1", "the arcs and size of sg13g2_inv_1", "sg13g2_inv_1", 1.0),
    Planned("adv_inv_2", "the arcs of sg13g2_inv_1, 4 transistors against 2", "sg13g2_inv_1", 2.0),
    Planned("adv_buf_2", "the arcs of sg13g2_inv_1, 6 transistors against 2", "sg13g2_inv_1", 3.0),
    Planned("sg13g2_inv_2 and sg13g2_buf_2 (kit reference)", "the arcs of sg13g2_inv_1, 4 and 6 transistors against 2",
            "sg13g2_inv_1", 5.0),
    Planned("adv_tmr_1", "the tables and constraint searches of adv_dfrq_1, 124 transistors against 30", "adv_dfrq_1",
            124 / 30, remedy="search the constraints of adv_tmr_1 with the brackets of adv_dfrq_1's tables as their "
            "starting ends, which takes about half of the secant steps"),
    Planned("SET campaign on adv_nmv_1", "the measured campaign of adv_xmv_1, copies of 36 transistors against 30 "
            "and 6 targets against 3", "set:adv_xmv_1", 36 / 30 * 6 / 3, remedy=CAMPAIGN_REMEDY),
    Planned("SET campaign on adv_tmr_1", "the measured campaign of adv_dmv_1, copies of 142 transistors against 58 "
            "and 45 targets against 15", "set:adv_dmv_1", 142 / 58 * 45 / 15, remedy=CAMPAIGN_REMEDY),
    Planned("rings of adv_xmv_1, adv_nmv_1 and adv_dmv_1", "one transient of 20 ns at each corner, 11 stages of 12, 18 "
            "and 40 transistors", work=ring_work(11, 12) + ring_work(11, 18) + ring_work(11, 40)),
    Planned("shift chain", "no ngspice run, because the chain is timed by OpenSTA on its extraction", work=0.0),
)


def report(runs, studies, plans, ci_seconds, ci_cores, run):
    lines = [
        "<!-- Generated by tools/budget.py from the ngspice logs of one build. Do not edit. -->",
        "",
        "# Characterisation budget",
        "",
        "The characteriser runs a settling probe for each arc table, with every load as its own copy of the cell,",
        "and then one ngspice deck for each slew row, in which one copy of the cell runs once for each load in a",
        "window and with a step of that load's own. A flip-flop's constraints are found by a secant search in which",
        "every step of every table row is one run, with one copy for each table point and side state of the row. The",
        "table gives the runs of one build, their copies and the seconds that ngspice reported for each run.",
        "",
        "| corner | cell | part | ngspice runs | copies | seconds in all | seconds per run | longest run (s) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    table = totals(runs)
    for (corner, cell, part), (count, copies, seconds, longest) in sorted(table.items()):
        lines.append(f"| {corner} | {cell} | {part} | {count} | {copies} | {seconds:.1f} | {seconds / count:.1f} | "
                     f"{longest:.1f} |")
    cell_seconds = sum(run.seconds for run in runs)
    lines += [f"| all | | | {len(runs)} | | {cell_seconds:.1f} | {cell_seconds / len(runs):.1f} | |", ""]

    # campaign
    campaign = [run for run in studies if run.part == "campaign"]
    studies = [run for run in studies if run.part != "campaign"]
    lines += ["The SET campaign runs one deck for each pattern and polarity, one run for each step of its search.", "",
              "| corner | campaign | ngspice runs | seconds in all | longest run (s) |", "| --- | --- | --- | --- | --- |"]
    for (corner, cell, _), (count, _, seconds, longest) in sorted(totals(campaign).items()):
        lines.append(f"| {corner} | {cell} | {count} | {seconds:.1f} | {longest:.1f} |")
    campaign_seconds = sum(run.seconds for run in campaign)
    lines += [f"| all | | {len(campaign)} | {campaign_seconds:.1f} | |", ""]

    # studies
    lines += ["The studies run their benches on the extracted cells.", "",
              "| study | ngspice runs | seconds in all | longest run (s) |", "| --- | --- | --- | --- |"]
    study_table = {}
    for study in studies:
        count, seconds, longest = study_table.get(study.cell, (0, 0.0, 0.0))
        study_table[study.cell] = (count + 1, seconds + study.seconds, max(longest, study.seconds))
    for name, (count, seconds, longest) in sorted(study_table.items()):
        lines.append(f"| {name} | {count} | {seconds:.1f} | {longest:.1f} |")
    study_seconds = sum(study.seconds for study in studies)
    lines += [f"| all | {len(studies)} | {study_seconds:.1f} | |", ""]

    # projection
    rate, slowest = worst_rate(runs)
    projected = project(plans, runs + studies + campaign)
    added = sum(seconds for _, seconds in projected)
    finished = ci_seconds + added / TWO_CORES
    lines += [
        "## Projection of the finished library",
        "",
        f"A measured CI run took {ci_seconds:.0f} s on {ci_cores} cores. Each planned item below is projected either",
        "from the ngspice seconds of a measured reference in this build, over both corners, times a factor, or",
        "from its work (copies times transistors times simulated nanoseconds) at the largest rate of a table run",
        f"here, {rate * 1e3:.3f} ms per copy, transistor and simulated nanosecond ({slowest.corner} {slowest.cell}",
        f"{slowest.deck}). Both assume that a run's time grows with the transistors of its copies, as the measured",
        f"runs do. The added seconds are spread over {TWO_CORES} cores and added to the measured run.",
        "",
        "| item | projected from | projected ngspice (s) | basis |",
        "| --- | --- | --- | --- |",
    ]
    for plan, seconds in projected:
        source = f"{plan.reference} times {plan.factor:.3g}" if plan.reference else f"{plan.work:.4g} copy-transistor-ns"
        lines.append(f"| {plan.name} | {source} | {seconds:.0f} | {plan.basis} |")
    lines += [
        f"| all | | | {added:.0f} | |",
        "",
        f"The finished library is projected at {finished:.0f} s ({finished / 60:.1f} minutes) of CI on {TWO_CORES} cores,"
        f" against the limit of {LIMIT_MINUTES} minutes.",
    ]
    if finished > LIMIT_MINUTES * 60:
        lines += ["", f"That is {finished / 60 - LIMIT_MINUTES:.1f} minutes over. These steps bring it back, largest item first:", ""]
        for plan, seconds in sorted(projected, key=lambda pair: -pair[1]):
            if plan.remedy:
                lines.append(f"- {plan.name} ({seconds:.0f} s): {plan.remedy}.")
        lines += ["", "The gap stands as a pending row until these steps are built."]
    lines += ["", "## Run", "", run, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the characterisation budget from a build's ngspice logs.")
    parser.add_argument("--runs", default="build/characterise", help="run folders of the characteriser")
    parser.add_argument("--studies", default="build/studies", help="run folders of the studies")
    parser.add_argument("--campaign", action="append", help="run folders of the SET campaign, once for each folder "
                        "(default build/set/runs)")
    parser.add_argument("--ci-seconds", type=float, required=True, help="wall time of a measured CI run")
    parser.add_argument("--ci-cores", type=int, default=TWO_CORES, help="cores of that CI run")
    parser.add_argument("--run", required=True, help="sentence naming the build that made the logs")
    parser.add_argument("--out", default="build/budget.md", help="page to write (doc/budget.md to update the committed one)")
    arguments = parser.parse_args(argv)
    try:
        runs = gather(arguments.runs)
        studies = gather_studies(arguments.studies)
        for folder in arguments.campaign or ["build/set/runs"]:
            studies += gather_campaign(folder)
        text = report(runs, studies, PLANNED, arguments.ci_seconds, arguments.ci_cores, arguments.run)
    except BudgetError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"budget: {len(runs)} characteriser runs and {len(studies)} study runs, wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
