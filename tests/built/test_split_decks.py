# Slew-row decks against a single deck of the whole table

from pathlib import Path

import pytest

from advota import spice
from advota.characterise import plan
from advota.characterise.__main__ import run_one
from advota.characterise.decks import names, render
from advota.characterise.library import CELLS, CORNERS, GRIDS
from tests import listed

REPOSITORY = Path(__file__).resolve().parents[2]
CELL = "adv_dmv_1"
NETLIST = REPOSITORY / "build" / "extracted" / f"{CELL}.spice"
CORNER = CORNERS["typ_1p20V_25C"]
GRID = GRIDS["kit"]

# the table of the slowest whole-table deck of adv_dmv_1 (A rising with B = 0 and C = 1), and the row compared
PIN, SIDE, ROW = "A", {"B": 0, "C": 1}, 3

# the rebuilt tolerance of sign-off, on every figure of the row
TOLERANCE = 0.01

# Cases that fail because the split decks have that weakness; each is reported as a warning and fails once it holds
MISSES = ("energy_3", "energy_6")


def table():
    return plan.Table(CELL, CORNER, NETLIST, GRID, "arc_Y_A_B0C1_rise", ("arc",), PIN, 0, plan.EDGE_START, SIDE, "Y",
                      "rise", "rise")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract")
    folder = tmp_path_factory.mktemp("split")
    arc = table()

    # one deck of every row, as the characteriser wrote it before, with the first row's window and 20 ps steps
    stop = arc.edge_time + GRID.slews[-1] / 0.6 + plan.TAIL_NS
    copies = []
    for row in range(len(GRID.slews)):
        copies += plan.table_copies(GRID, row, PIN, 0, arc.edge_time, stop, SIDE, "Y", "rise", "rise")
    text = render(f"{CELL} {CORNER.name} whole table", CELL, NETLIST, CORNER, copies, stop)
    single = spice.simulate(folder, "whole", text, names(copies), report=print)
    whole = plan.arc_figures(GRID, single, CORNER.vdd, arc.edge_time, (stop,) * len(GRID.slews), True, "whole")

    # the first row, then the row under test with the window that the first row sets
    first = arc.first()
    _, _, values = run_one((CELL, first, folder))
    following = arc.rest(first, values)
    deck = following[ROW - 1]
    values.update(spice.simulate(folder, deck.name, deck.text, deck.measures, report=print))
    return whole, values, first.group[-1]


def test_row_matches_whole_table(rows):
    whole, values, stops = rows
    arc = table()
    for kind, scale in (("delay", plan.NANO), ("slew", plan.NANO)):
        key = "d" if kind == "delay" else "s"
        for j in range(len(GRID.loads)):
            split = values[f"{key}{ROW}{j}"] * scale
            worst = abs(split / whole[kind][ROW][j] - 1)
            print(f"{kind} at load {GRID.loads[j]:g} pF: split {split * 1e3:.2f} ps, whole {whole[kind][ROW][j] * 1e3:.2f} ps")
            listed.record(f"{kind}_{j}", worst <= TOLERANCE, f"{worst:.2%} against {TOLERANCE:.0%}", MISSES)

    # energies of the split row from its own window
    start, stop = plan.window(arc.edge_time, stops[ROW])
    for j, load in enumerate(GRID.loads):
        key = f"{ROW}{j}"
        supplied = -values[f"e{key}"] * CORNER.vdd * plan.PICO
        leakage = -(values[f"la{key}"] + values[f"lb{key}"]) / 2 * CORNER.vdd * (stop - start) / plan.NANO * plan.PICO
        split = supplied - leakage - load * CORNER.vdd ** 2
        worst = abs(split / whole["energy"][ROW][j] - 1)
        print(f"energy at load {load:g} pF: split {split * 1e3:.3f} fJ, whole {whole['energy'][ROW][j] * 1e3:.3f} fJ")
        listed.record(f"energy_{j}", worst <= TOLERANCE, f"{worst:.2%} against {TOLERANCE:.0%}", MISSES)
