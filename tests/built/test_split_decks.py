# Load sweeps against a single deck of the whole table and against 2 ps runs

from pathlib import Path

import pytest

from advota import spice
from advota.characterise import plan
from advota.characterise.__main__ import run_one
from advota.characterise.decks import Copy, names, render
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

# the reference runs every load at this step, in a window of three times each load's settling
REFERENCE_STEP = 0.002
REFERENCE_MARGIN = 3.0

# Cases that fail because that method has that weakness; each is reported as a warning and fails once it holds.
# None is listed: on the C-element of commit 18ae9d7 every figure of the row, the whole-table deck's energies summed
# with INTEG at 20 ps steps included, lies within the tolerance of the 2 ps runs.
MISSES = ()


def table():
    return plan.Table(CELL, CORNER, NETLIST, GRID, "arc_Y_A_B0C1_rise", ("arc",), PIN, 0, plan.EDGE_START, SIDE, "Y",
                      "rise", "rise")


def energies(values, arc, stops, row):
    """Internal energy (pJ) of each load of a row, from its own windows, by the meter or by INTEG."""
    found = []
    for j, load in enumerate(GRID.loads):
        key = f"{row}{j}"
        start, stop = plan.window(arc.edge_time, stops[j])
        charge = plan.metered(values, key) if f"ma{key}" in values else -values[f"e{key}"]
        supplied = charge * CORNER.vdd * plan.PICO
        leakage = -(values[f"la{key}"] + values[f"lb{key}"]) / 2 * CORNER.vdd * (stop - start) / plan.NANO * plan.PICO
        found.append(supplied - leakage - load * CORNER.vdd ** 2)
    return found


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract")
    folder = tmp_path_factory.mktemp("split")
    arc = table()

    # one deck of every point, as the characteriser wrote it before the slew rows, with 20 ps steps and INTEG
    stop = arc.edge_time + GRID.slews[-1] / 0.6 + plan.TAIL_NS
    copies = []
    for row in range(len(GRID.slews)):
        drives = plan.row_drives(GRID, row, PIN, 0, arc.edge_time, SIDE)
        for j, load in enumerate(GRID.loads):
            key = f"{row}{j}"
            measures = [measure for measure in plan.row_measures(key, PIN, arc.edge_time, stop, "Y", "rise", "rise")
                        if not measure[0].startswith("m")]
            measures.append((f"e{key}", "integral", ("vvdd", *plan.window(arc.edge_time, stop))))
            copies.append(Copy(key, drives, {"Y": load}, measures))
    text = render(f"{CELL} {CORNER.name} whole table", CELL, NETLIST, CORNER, copies, stop)
    single = spice.simulate(folder, "whole", text, names(copies), report=print)
    whole = figures(single, arc, (stop,) * len(GRID.loads))

    # the probe, then the row under test with the windows and steps that the probe sets
    probe = arc.probe()
    _, _, values = run_one((CELL, probe, folder))
    sweeps = arc.rest(probe, values)
    deck = sweeps[ROW]
    split = spice.simulate(folder, deck.name, deck.text, deck.measures, report=print)

    # the same row at 2 ps steps in long windows
    settle = arc.settling(values)
    long = tuple(arc.edge_time + GRID.slews[ROW] / 0.6 + REFERENCE_MARGIN * time for time in settle)
    reference = arc.sweep(ROW, long, (REFERENCE_STEP,) * len(GRID.loads), probe.group)
    fine = spice.simulate(folder / "reference", reference.name, reference.text, reference.measures, report=print)
    return whole, split, probe.group[-1][ROW], fine, long


def compare(name, split, other, what):
    for kind in ("delay", "slew", "energy"):
        for j, load in enumerate(GRID.loads):
            move = abs(split[kind][j] / other[kind][j] - 1)
            print(f"{kind} at load {load:g} pF: sweep {split[kind][j] * 1e3:.3f}, {what} {other[kind][j] * 1e3:.3f}")
            listed.record(f"{name}_{kind}_{j}", move <= TOLERANCE, f"{move:.2%} against {TOLERANCE:.0%}", MISSES)


def figures(values, arc, stops):
    return {"delay": [values[f"d{ROW}{j}"] * plan.NANO for j in range(len(GRID.loads))],
            "slew": [values[f"s{ROW}{j}"] * plan.NANO for j in range(len(GRID.loads))],
            "energy": energies(values, arc, stops, ROW)}


def test_row_matches_whole_table(rows):
    whole, split, stops, _, _ = rows
    arc = table()
    compare("whole", figures(split, arc, stops), whole, "whole table")


def test_row_matches_two_picosecond_runs(rows):
    _, split, stops, fine, long = rows
    arc = table()
    compare("fine", figures(split, arc, stops), figures(fine, arc, long), "2 ps")
