# Free Metal2 tracks

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from advota import template
from advota.rules import RULES
from advota.views.lef import LayoutError, nm, number, outline, read_layout


@dataclass
class Tracks:
    cell: str
    sites: int
    free: list

    @property
    def total(self):
        return self.sites + 1

    def line(self):
        listed = " ".join(str(k) for k in self.free) or "none"
        return f"{self.cell}: {len(self.free)} of {self.total} Metal2 tracks free (k = {listed})"


def free_tracks(layout):
    """Tracks x = k * 0.48 um, edges included, where a minimum-width Metal2 wire crossing the whole row
    keeps M2.b from every Metal2 shape of the cell."""
    width = outline(layout)
    pitch = nm(template.SITE_WIDTH)
    if width <= 0 or width % pitch:
        raise LayoutError(f"{layout.path}: width {number(width)} is not a whole number of sites")
    metal2 = layout.region(template.PIN_LAYER)
    reach = nm(RULES["M2.a"]) // 2 + nm(RULES["M2.b"])
    height = nm(template.ROW_HEIGHT)
    sites = width // pitch
    free = [k for k in range(sites + 1) if not metal2.overlaps((k * pitch - reach, 0, k * pitch + reach, height))]
    return Tracks(layout.name, sites, free)


def measure(gds_folder, cells, report=None):
    if not cells:
        raise LayoutError("no cells to measure")
    results = []
    for name in cells:
        layout = read_layout(Path(gds_folder) / f"{name}.gds", name)
        try:
            result = free_tracks(layout)
        except ValueError as error:
            raise LayoutError(f"{layout.path}: {error}") from None
        results.append(result)
        if report:
            report(result.line())
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m advota.checks.metal2_tracks",
                                     description="Count the vertical Metal2 tracks that cross each cell free.")
    parser.add_argument("--gds", default="build/gds", help="folder holding NAME.gds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)
    try:
        measure(arguments.gds, arguments.cells, report=print)
    except LayoutError as error:
        print(f"metal2_tracks: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
