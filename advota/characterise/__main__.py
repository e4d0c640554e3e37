# Characteriser command line

import argparse
import os
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from advota import spice
from advota.characterise import constraints, figures, plan, writer
from advota.characterise.decks import DeckError
from advota.characterise.library import CELLS, CORNERS, GRIDS

GENERATOR = "python -m advota.characterise"
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


class CharacteriseError(Exception):
    pass


def areas(lef_files):
    """Cell areas (um2) from the SIZE of each MACRO."""
    found = {}
    for path in lef_files:
        path = Path(os.path.expandvars(str(path)))
        if not path.is_file():
            raise CharacteriseError(f"LEF {path} is missing")
        try:
            text = path.read_bytes().decode("utf-8")
        except UnicodeDecodeError as error:
            line = error.object[:error.start].count(b"\n") + 1
            raise CharacteriseError(f"LEF {path}:{line}: not UTF-8 text (byte 0x{error.object[error.start]:02x})") from None
        for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.MULTILINE | re.DOTALL):
            size = SIZE.search(match.group(2))
            if not size:
                raise CharacteriseError(f"LEF {path}: MACRO {match.group(1)} has no SIZE")
            found[match.group(1)] = round(float(size.group(1)) * float(size.group(2)), 6)
    return found


def run_one(job):
    """Run one deck; a settling probe also reports its settling times, each None where the output never settled."""
    cell, deck, folder = job
    values = spice.simulate(folder, deck.name, deck.text, deck.measures)
    if deck.rows is not None:
        output = (Path(folder) / f"{deck.name}.log").read_text(errors="replace")
        names = deck.rows.settle_names()
        try:
            values.update(constraints.read_measures(output, f"{folder}/{deck.name}.sp", names, optional=names))
        except constraints.ConstraintError as error:
            raise spice.SpiceError(str(error)) from None
    return cell, deck, values


def characterise(names, corner, netlists, lef_files, runs, workers, grid, report=print):
    # Find the kit before any run folder is made, because every deck would fail on its own without it
    try:
        spice.check_kit()
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None

    sizes = areas(lef_files)
    jobs, specs = [], {}
    for cell in names:
        if cell not in CELLS:
            raise CharacteriseError(f"no characterisation plan for cell {cell}")
        if cell not in sizes:
            raise CharacteriseError(f"cell {cell} is in none of the LEF files {', '.join(map(str, lef_files))}")
        specs[cell] = CELLS[cell]
        netlist = Path(netlists) / f"{cell}.spice"
        try:
            decks = plan.cell_decks(cell, CELLS[cell], corner, netlist, grid)
        except DeckError as error:
            raise CharacteriseError(f"{cell}: {error}") from None
        jobs += [(cell, deck, Path(runs) / corner.name / cell / deck.name) for deck in decks]

    # Run every deck, one ngspice thread each. A table's settling probe sets the windows of its rows, so those are
    # queued as it finishes.
    start = time.monotonic()
    report(f"characterise: {corner.name}: {len(jobs)} first ngspice runs on {workers} workers")
    finished, failures = [], []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(run_one, job): job for job in jobs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                cell, deck, folder = pending.pop(future)
                try:
                    _, _, values = future.result()
                except spice.SpiceError as error:
                    failures.append(f"{cell}: {error}")
                    continue
                finished.append((cell, deck, values))
                if deck.rows is None:
                    continue
                try:
                    following = deck.rows.rest(deck, values)
                except plan.Unsettled as error:
                    # run the probe again with a longer window, a fixed count of times
                    longer = deck.rows.longer()
                    if longer is None:
                        failures.append(f"{cell}: {error}")
                        continue
                    finished.pop()
                    retry = longer.probe()
                    report(f"characterise: {error}; running it again with {longer.probe_stop() - longer.edge_time:g} ns")
                    job = (cell, retry, folder.parent / f"{retry.name}_long{longer.extension}")
                    pending[pool.submit(run_one, job)] = job
                    continue
                except (KeyError, plan.FigureError) as error:
                    failures.append(f"{cell}: deck {deck.name}: cannot set the windows of the other rows ({error})")
                    continue
                for row in following:
                    job = (cell, row, folder.parent / row.name)
                    pending[pool.submit(run_one, job)] = job
    report(f"characterise: {corner.name}: {len(finished)} ngspice runs in {time.monotonic() - start:.1f} s")
    if failures:
        raise CharacteriseError("; ".join(failures))

    # Gather the slew rows of each table into one result, in the planned order of the tables and rows, because the
    # runs finish in any order and the Liberty groups follow this order.
    planned = {(cell, deck.table_name): index for index, (cell, deck, _) in enumerate(jobs)}
    finished.sort(key=lambda item: (planned[(item[0], item[1].table_name)], item[1].name))
    results = {cell: {} for cell in names}
    for cell, deck, values in finished:
        entry = results[cell].setdefault(deck.table_name, {"deck": deck.table_name, "group": deck.group, "values": {}})
        if entry["group"] != deck.group or set(entry["values"]) & set(values):
            raise CharacteriseError(f"{cell}: deck {deck.name} does not fit the other rows of {deck.table_name}")
        entry["values"].update(values)

    # read the figures
    described = []
    for cell in names:
        try:
            described.append(figures.cell_figures(cell, specs[cell], corner, sizes[cell], results[cell], grid))
        except (KeyError, figures.FigureError) as error:
            raise CharacteriseError(f"{cell}: cannot read its figures ({error})") from None

    # search the flip-flops' constraints, scaled by their delays to Q
    searches = []
    try:
        for cell, description in zip(names, described):
            loads = {output: grid.loads[0] for output in specs[cell].outputs}
            searches += constraints.cell_searches(cell, specs[cell], corner, Path(netlists) / f"{cell}.spice",
                                                  description, runs, loads)
        if searches:
            found = constraints.stage(searches, workers, corner.name, report)
            for description in described:
                own = [(search, result) for search, result in found if search.cell == description["name"]]
                if own:
                    description["constraints"] = constraints.describe(own)
    except constraints.ConstraintError as error:
        raise CharacteriseError(f"constraints: {error}") from None
    return described


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Characterise cells into a Liberty file.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--library", required=True, help="library name stem; the corner name is appended")
    parser.add_argument("--netlists", default="build/extracted", help="folder of NAME.spice from signoff extract")
    parser.add_argument("--lef", action="append", required=True, help="LEF files that give the cell sizes")
    parser.add_argument("--runs", default="build/characterise", help="folder for the run folders")
    parser.add_argument("--grid", default="kit", choices=sorted(GRIDS), help="index values of the tables")
    parser.add_argument("--workers", type=int, default=spice.cores())
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)
    corner = CORNERS[arguments.corner]
    name = f"{arguments.library}_{corner.name}"
    out = Path(arguments.out)
    try:
        described = characterise(arguments.cells, corner, arguments.netlists, arguments.lef, arguments.runs,
                                 max(1, arguments.workers), GRIDS[arguments.grid])
        text = writer.liberty(name, corner, described, f"{GENERATOR} from the netlists of signoff extract",
                              GRIDS[arguments.grid])
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".part")
        partial.write_text(text)
        os.replace(partial, out)
    except (CharacteriseError, OSError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        print(f"characterise: no Liberty written for {corner.name}", file=sys.stderr)
        return 1
    print(f"characterise: wrote {out} ({len(described)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
