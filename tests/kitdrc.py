# Kit DRC runs on test cells

import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk

from advota.cells import tap

DRC = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc"
TOP = "checked"
TIME_LIMIT = 600

# Run the decks as sign-off does: the front end in deep mode with the main rules, the back end flat,
# and the maximal deck, which alone holds rules such as Cnt.f and Act.c.
RUNS = {
    "front": ("ihp-sg13g2.drc", ["run_mode=deep", "no_recommended=false", "no_beol=true", "no_offgrid=true",
                                 "no_angle=true", "no_pin=true", "no_forbidden=true"]),
    "back": ("ihp-sg13g2.drc", ["run_mode=flat", "no_recommended=false", "no_feol=true"]),
    "extra": ("rule_decks/sg13g2_maximal.drc", ["run_mode=flat", "no_recommended=false"]),
}


class DrcError(Exception):
    pass


def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set, so the kit's DRC deck cannot be found")
    folder = Path(root) / DRC
    if not (folder / "ihp-sg13g2.drc").is_file():
        raise DrcError(f"{folder}: the kit's DRC deck is missing")
    return folder


def between_taps(cell, folder):
    """Write the cell flat between two adv_tap_1, as sign-off places a row cell, and return the GDS path."""
    left, right = tap.generate(), tap.generate()
    top = gdstk.Cell(TOP)
    x = 0.0
    for part in (left, cell, right):
        top.add(gdstk.Reference(part.gds, (x, 0)))
        x += part.width
    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    path = Path(folder) / f"{cell.name}_placed.gds"
    library.write_gds(str(path))
    return path


def read_report(path):
    """Every item of a KLayout report database, as {rule: count}; an unreadable report is an error."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DrcError(f"{path}: cannot read the DRC report ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise DrcError(f"{path}: not a KLayout report database")
    counts = {}
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip("'")
        if not category:
            raise DrcError(f"{path}: an item has no category")
        counts[category] = counts.get(category, 0) + 1
    return counts


def run(gds, folder, report=print):
    """Run every deck on the GDS and return {rule: count} over all of them."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DrcError("klayout is not on PATH")
    decks = deck_folder()
    found = {}
    for name, (deck, switches) in RUNS.items():
        out = Path(folder) / f"{name}.lyrdb"
        out.unlink(missing_ok=True)
        command = [klayout, "-b", "-r", str(decks / deck), "-rd", f"input={gds}", "-rd", f"report={out}",
                   "-rd", f"topcell={TOP}", "-rd", f"top_cell={TOP}", "-rd", "thr=1", "-rd", "threads=1",
                   "-rd", "log=/dev/null"]
        for switch in switches:
            command += ["-rd", switch]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
        if result.returncode != 0:
            raise DrcError(f"{deck} ended with {result.returncode}: {result.stderr.strip()[-400:]}")
        counts = read_report(out)
        report(f"kit DRC {name}: {sum(counts.values())} items {counts or ''}".rstrip())
        for rule, count in counts.items():
            found[rule] = found.get(rule, 0) + count
    return found


def check_cell(cell, folder, report=print):
    """Draw the cell between taps and run the kit's DRC on it."""
    return run(between_taps(cell, folder), folder, report)
