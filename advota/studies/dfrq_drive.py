# Output stage of adv_dfrq_1 against the DMV's input coupling

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from advota import spice
from advota.cells import dfrq, tap
from advota.studies.r1_coupling import CORNERS, Search, fc, relative

REPO = spice.REPO
CELL = "adv_dfrq_1"
VOTER = "adv_dmv_1"
BENCH = REPO / "benches" / "dmv_dfrq_drive.sp"
SCHEMATIC = REPO / "cells" / CELL / f"{CELL}.cdl"
TAP = "adv_tap_1"
TAP_SCHEMATIC = REPO / "cells" / TAP / f"{TAP}.cdl"
VOTER_NETLIST = REPO / "build" / "extracted" / f"{VOTER}.spice"
FOLDER = REPO / "build" / "studies" / "dfrq_drive"
REPORT = FOLDER / "dfrq_drive.md"
COMMAND = "python -m advota.studies.dfrq_drive"
FINGERS = (1, 2, 3, 4)
LIMIT = 100e-15

# One output finger of the schematic, and the device widths of a finger (um)
FINGER = re.compile(r"^(M[NP])\d+\s+Q\s+S\s+(VSS|VDD)\s+\2\s+(sg13_lv_nmos|sg13_lv_pmos)\s.*$", re.MULTILINE)
NMOS_WIDTH, PMOS_WIDTH = 0.56, 0.92

CASES = ("low", "high")
CASE_LABELS = {"low": "A = B = 1, C = 0, N0 to VSS", "high": "A = B = 0, C = 1, VDD into N0"}
MEASURES = [f"{name}_{kind}" for name in ("ylow", "blow", "yhigh", "bhigh") for kind in ("before",)]
MEASURES += ["ylow_min", "blow_min", "yhigh_max", "bhigh_max"]


@dataclass
class Result:
    fingers: int
    corner: object
    searches: dict
    trials: list


# Variants of the flip-flop

def variant_schematic(text, fingers):
    """The flip-flop's schematic with its Q stage given this count of fingers."""
    found = FINGER.findall(text)
    if not found:
        raise spice.SpiceError(f"{relative(SCHEMATIC)}: no output stage devices (M.. Q S VSS or VDD)")
    body = FINGER.sub("", text)
    stage = []
    for index in range(fingers):
        stage.append(f"MN{20 + index} Q S VSS VSS sg13_lv_nmos w={NMOS_WIDTH * 1000:.2f}n l=130.00n")
        stage.append(f"MP{20 + index} Q S VDD VDD sg13_lv_pmos w={PMOS_WIDTH * 1000:.2f}n l=130.00n")
    if ".ENDS" not in body:
        raise spice.SpiceError(f"{relative(SCHEMATIC)}: no .ENDS")
    body = re.sub(r"\n{2,}(?=\S)", "\n", body)
    return body.replace(".ENDS", "\n".join(stage) + "\n.ENDS")


def extract_variant(folder, fingers, report=print):
    """Draw, write and extract the flip-flop with the given Q stage; returns the extracted netlist."""
    folder = Path(folder).resolve() / f"fingers{fingers}"
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    dfrq.generate(fingers).write(folder / "gds")
    tap.generate().write(folder / "gds")
    for path in (SCHEMATIC, TAP_SCHEMATIC):
        if not path.is_file():
            raise spice.SpiceError(f"schematic {relative(path)} is missing")
    (folder / f"{CELL}.cdl").write_text(variant_schematic(SCHEMATIC.read_text(), fingers))
    (folder / TAP_SCHEMATIC.name).write_text(TAP_SCHEMATIC.read_text())

    # Extract with the tap cell, which ties the wells of a tapless cell
    config = folder / "variant.toml"
    config.write_text("\n".join([
        'kind = "cells"', 'kit = "ihp-sg13g2"', "[library]", f'cells = ["{CELL}", "{TAP}"]',
        f'layout = "{relative(folder / "gds")}/{{cell}}.gds"', f'schematic = "{relative(folder)}/{{cell}}.cdl"',
        f'tap = "{TAP}"', "[[cell]]", f'name = "{CELL}"', 'ports = "CLK D Q RESET_B VDD VSS"',
        "[[cell]]", f'name = "{TAP}"', 'ports = "VDD VSS"', ""]))
    command = ["signoff", "extract", str(relative(config)), "--to", str(relative(folder / "extracted")),
               "--out", str(relative(folder / "signoff")), CELL]
    try:
        finished = subprocess.run(command, cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise spice.SpiceError("signoff is not on PATH") from None
    netlist = folder / "extracted" / f"{CELL}.spice"
    if finished.returncode != 0 or not netlist.is_file():
        raise spice.SpiceError(f"{' '.join(command)} failed: {finished.stdout.strip()[-400:]}")
    report(f"dfrq_drive: extracted {fingers} fingers into {relative(netlist)}")
    return netlist


# Bench

def derive(text, voter, driver, corner, charges):
    """A deck from the bench with its netlists, corner and strike charges swapped in."""
    values = {"vsupply": corner.supply, "qlow": charges["low"], "qhigh": charges["high"]}
    found, includes, lines = set(), [], []
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".include":
            name = Path(fields[1]).name if len(fields) > 1 else ""
            paths = {f"{VOTER}.spice": voter, f"{CELL}.spice": driver}
            if name not in paths:
                raise spice.SpiceError(f"bench includes {name or 'nothing'}, expected {VOTER} and {CELL}")
            includes.append(name)
            line = f".include {Path(paths[name]).resolve()}"
        elif keyword == ".lib":
            line = spice.model_line(corner.section)
        elif keyword == ".temp":
            line = f".temp {corner.temperature:g}"
        elif keyword == ".param":
            def swap(match):
                name = match.group(1).lower()
                if name not in values:
                    return match.group(0)
                found.add(name)
                return f"{match.group(1)}={values[name]:.6g}"
            line = re.sub(r"(\w+)\s*=\s*(\S+)", swap, line)
        lines.append(line)
    missing = sorted(set(values) - found)
    if missing or sorted(includes) != sorted([f"{VOTER}.spice", f"{CELL}.spice"]):
        raise spice.SpiceError(f"bench lacks .param {', '.join(missing) or '-'} or an .include of each netlist")
    return "\n".join(lines) + "\n"


def upsets(measured, supply, deck):
    """Which cases upset Y, after checking that Y and B sat at their levels before the strike."""
    settled = {"ylow_before": True, "blow_before": True, "yhigh_before": False, "bhigh_before": False}
    for name, high in settled.items():
        level = measured[name]
        if (level < 0.9 * supply) if high else (level > 0.1 * supply):
            raise spice.SpiceError(f"{deck}: {name.replace('_before', '')} is at {level:.3f} V before the strike")
    return {"low": measured["ylow_min"] < supply / 2, "high": measured["yhigh_max"] > supply / 2}


def run_variant(folder, text, voter, driver, fingers, corner, report=print):
    """Bisect the least charge on N0 that upsets Y in both cases at one corner, one deck a step."""
    searches = {case: Search() for case in CASES}
    trials, step = [], 0
    while not all(search.done for search in searches.values()):
        charges = {case: search.next_charge() or 0.0 for case, search in searches.items()}
        name = f"dmv_dfrq_drive_f{fingers}_{corner.name}_{step:02d}"
        deck = derive(text, voter, driver, corner, charges)
        measured = spice.simulate(folder, name, deck, MEASURES)
        upset = upsets(measured, corner.supply, name)
        for case, search in searches.items():
            if not search.done:
                search.record(charges[case], upset[case])
        trials.append((dict(charges), measured, upset))
        step += 1
    report(f"dfrq_drive: {fingers} fingers at {corner.name}: " +
           ", ".join(f"{case} {searches[case].describe()}" for case in CASES) + f" ({step} runs)")
    return Result(fingers, corner, searches, trials)


def run(folder=FOLDER, fingers=FINGERS, voter=VOTER_NETLIST, bench=BENCH, workers=None, report=print):
    folder, bench, voter = Path(folder), Path(bench), Path(voter)
    for path, what in ((bench, "bench"), (voter, f"extracted netlist of {VOTER}")):
        if not path.is_file():
            raise spice.SpiceError(f"{what} {relative(path)} is missing")
    text = bench.read_text()
    drivers = {count: extract_variant(folder, count, report) for count in fingers}

    # bisect every variant at every corner, one ngspice thread each
    jobs = [(count, corner) for count in fingers for corner in CORNERS.values()]
    with ThreadPoolExecutor(max_workers=workers or min(len(jobs), spice.cores())) as pool:
        futures = [pool.submit(run_variant, folder / f"fingers{count}" / corner.name, text, voter, drivers[count],
                               count, corner, report) for count, corner in jobs]
        return [future.result() for future in futures]


def worst(results, fingers):
    """The least critical charge of a variant over its corners and cases, with the case that gave it."""
    found = []
    for result in results:
        if result.fingers != fingers:
            continue
        for case, search in result.searches.items():
            charge = search.charge if search.charge is not None else float("inf")
            found.append((charge, result.corner.name, case))
    if not found:
        raise ValueError(f"no result for {fingers} fingers")
    return min(found)


def holds(search, limit=LIMIT):
    """True when every charge up to the limit was shown to hold."""
    return search.charge is None or (search.held is not None and search.held >= limit)


# Report

def markdown(results, command=COMMAND):
    chosen = dfrq.OUTPUT_FINGERS
    counts = sorted({result.fingers for result in results})
    span = f"{counts[0]} to {counts[-1]}" if len(counts) > 1 else f"{counts[0]}"
    rows = []
    for result in sorted(results, key=lambda result: (result.fingers, result.corner.name)):
        widths = f"{result.fingers * NMOS_WIDTH:.2f} / {result.fingers * PMOS_WIDTH:.2f}"
        for case in CASES:
            rows.append(f"| {result.fingers} | {widths} | {result.corner} | {CASE_LABELS[case]} | "
                        f"{result.searches[case].describe()} |")
    charge, corner, case = worst(results, chosen)
    least = "above 1 pC" if charge == float("inf") else fc(charge)
    lines = [
        f"<!-- Generated by {command} from {relative(BENCH)}. Do not edit. -->",
        "",
        "# Output stage of adv_dfrq_1",
        "",
        f"Every figure on this page comes from one run of `{command}` on {spice.source_commit()}.",
        "",
        "The output stage of adv_dfrq_1 drives the inputs of adv_dmv_1 in a TMR register, and the DMV's "
        "copies are joined to those inputs through their transmission gates. A strike on a copy's output "
        "N0 therefore pulls on the net that drives it, and a weak driver lets the second copy follow. The "
        f"study draws the stage with {span} fingers of NMOS 0.56 um and PMOS 0.92 um at the 0.13 um length, "
        f"and the library draws it with {chosen} fingers.",
        "",
        f"The bench `{relative(BENCH)}` drives A, B and C of the extracted adv_dmv_1 from three extracted "
        "adv_dfrq_1, each loaded by 5 fF of wire, after one clock edge. A current "
        "I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)) with tr = 25 ps and tf = 150 ps is injected into "
        "N0 2 ns after the start. Y is upset when it crosses VDD/2 within 2 ns of the strike. The least "
        "charge that upsets Y is found by bisection on a logarithmic scale between 0.1 fC and 1 pC, "
        "ceiling first, in 10 further steps.",
        "",
        "| fingers | NMOS / PMOS width (um) | corner | case | least charge that upsets Y |",
        "| --- | --- | --- | --- | --- |",
        *rows,
        "",
        f"With {chosen} fingers the least charge over both corners and both cases is {least} "
        f"({corner}, {CASE_LABELS[case]}), against the {fc(LIMIT)} that the DMV must withstand. The least "
        "charge rises steeply with the stage, because the struck copy's gate can only pull B as far as the "
        "driver lets it. The dense layouts of adv_dmv_1 and adv_dfrq_1 carry less capacitance on N0, on the "
        f"inputs and on the copies' select nets than the earlier ones, and with {chosen - 1} fingers the SET "
        "campaign's least critical charge of adv_dmv_1 fell below that of the earlier layouts at both corners, "
        f"so the library draws {chosen}. Each variant "
        "was drawn by the cell generator and extracted by `signoff extract` with a schematic whose output "
        "stage has that count of fingers. The study covers N0 alone, so the SET campaign over every node "
        "and pattern still decides the DMV's figure.",
        "",
        "## Command",
        "",
        "Run this from the repository root after `make extract`, which writes the extracted adv_dmv_1.",
        "",
        "```",
        f"{command} --report doc/studies/dfrq_drive.md",
        "```",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size the output stage of adv_dfrq_1.")
    parser.add_argument("--fingers", type=int, nargs="+", default=list(FINGERS))
    parser.add_argument("--folder", default=str(relative(FOLDER)), help="run folder for the variants and decks")
    parser.add_argument("--report", default=str(relative(REPORT)), help="Markdown report to write")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    if dfrq.OUTPUT_FINGERS not in arguments.fingers:
        parser.error(f"--fingers must include the drawn stage, {dfrq.OUTPUT_FINGERS}")
    try:
        results = run(arguments.folder, arguments.fingers, workers=arguments.workers)
    except spice.SpiceError as error:
        print(f"dfrq_drive: error: {error}", file=sys.stderr)
        return 1

    # write the report
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(results))
    print(f"dfrq_drive: wrote {report}")
    failing = [f"{result.corner.name} {case}" for result in results if result.fingers == dfrq.OUTPUT_FINGERS
               for case, search in result.searches.items() if not holds(search)]
    if failing:
        print(f"dfrq_drive: error: {dfrq.OUTPUT_FINGERS} fingers do not hold {fc(LIMIT)} in {', '.join(failing)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
