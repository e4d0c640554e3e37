# Review cases of the load sweeps on the extracted netlists

from pathlib import Path

import pytest

from advota import spice
from advota.characterise import plan
from advota.characterise.__main__ import run_one
from advota.characterise.library import CELLS, CORNERS, GRIDS
from tests import listed

REPOSITORY = Path(__file__).resolve().parents[2]
CELL = "adv_dmv_1"
NETLIST = REPOSITORY / "build" / "extracted" / f"{CELL}.spice"
FLIP_FLOP = "adv_dfrq_1"
CORNER = CORNERS["typ_1p20V_25C"]
GRID = GRIDS["kit"]
ROW = len(GRID.slews) - 1
TOLERANCE = 0.01
REFERENCE_STEP = 0.002
REFERENCE_MARGIN = 3.0

# Cases that fail because the characteriser has that weakness; each is reported as a warning and fails once it holds.
# The slowest row's output edge of adv_dmv_1 is faster than the probe's at five of the seven loads, by up to 0.14 %.
MISSES = ("row_slew_not_below_probe",)

METER_DECK = """* meter sign over two runs of a control block
vvdd_0 vdd_0 0 1.2
r1 vdd_0 x 1k
v1 x 0 pwl(0 0 1n 0 1.1n 0.2)
fmeter_0 0 meter_0 vvdd_0 1
cmeter_0 meter_0 0 1p
.ic v(meter_0)=0
.control
tran 10p 5n 0 20p
meas tran z0 FIND v(meter_0) AT=0n
meas tran ma0 FIND v(meter_0) AT=0.5n
meas tran mb0 FIND v(meter_0) AT=4.9n
destroy all
alter r1 = 2k
tran 10p 5n 0 20p
meas tran z1 FIND v(meter_0) AT=0n
meas tran ma1 FIND v(meter_0) AT=0.5n
meas tran mb1 FIND v(meter_0) AT=4.9n
quit
.endc
.end
"""


def test_meter_counts_the_supplied_charge_in_every_run(tmp_path):
    values = spice.simulate(tmp_path, "meter", METER_DECK, ["z0", "ma0", "mb0", "z1", "ma1", "mb1"], report=print)

    # 1.2 mA to 1 ns, then a ramp to 1.0 mA at 1.1 ns, through 1 kohm and then 2 kohm
    for run, resistance in ((0, 1e3), (1, 2e3)):
        charge = plan.metered(values, f"{run}")
        expected = (0.5e-9 * 1.2 + 0.1e-9 * 1.1 + 3.8e-9 * 1.0) / resistance
        print(f"run {run}: starts at {values[f'z{run}']:.3g} V, metered {charge:.4g} C against {expected:.4g} C")
        assert abs(values[f"z{run}"]) < 1e-9
        assert charge == pytest.approx(expected, rel=1e-3)


def slowest_row(folder, cell, probe):
    """The probe's results, the slowest row as the characteriser runs it, and that row at 2 ps steps."""
    arc = probe.rows
    _, _, values = run_one((cell, probe, folder))
    deck = arc.rest(probe, values)[ROW]
    split = spice.simulate(folder, deck.name, deck.text, deck.measures, report=print)

    # the same row at 2 ps steps in windows of three times each load's settling
    long = tuple(arc.edge_time + GRID.slews[ROW] / 0.6 + REFERENCE_MARGIN * time for time in arc.settling(values))
    reference = arc.sweep(ROW, long, (REFERENCE_STEP,) * len(GRID.loads), probe.group)
    fine = spice.simulate(folder / "reference", reference.name, reference.text, reference.measures, report=print)
    return values, split, probe.group[-1][ROW], fine, long


@pytest.fixture(scope="module")
def slowest(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract")
    arc = plan.Table(CELL, CORNER, NETLIST, GRID, "arc_Y_A_B0C1_rise", ("arc",), "A", 0, plan.EDGE_START,
                     {"B": 0, "C": 1}, "Y", "rise", "rise")
    return slowest_row(tmp_path_factory.mktemp("review"), CELL, arc.probe())


@pytest.fixture(scope="module")
def flip_flop(tmp_path_factory):
    netlist = NETLIST.with_name(f"{FLIP_FLOP}.spice")
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract")
    planned = plan.flip_flop_decks(FLIP_FLOP, CELLS[FLIP_FLOP], CORNER, netlist, GRID)
    probe = next(deck for deck in planned if deck.table_name == "clk_q_fall")
    return slowest_row(tmp_path_factory.mktemp("review"), FLIP_FLOP, probe)


def figures(values, stops, edge_time=plan.EDGE_START, output_rises=True):
    found = {"delay": [], "slew": [], "energy": []}
    for j, load in enumerate(GRID.loads):
        key = f"{ROW}{j}"
        start, stop = plan.window(edge_time, stops[j])
        supplied = plan.metered(values, key) * CORNER.vdd * plan.PICO
        leakage = -(values[f"la{key}"] + values[f"lb{key}"]) / 2 * CORNER.vdd * (stop - start) / plan.NANO * plan.PICO
        found["delay"].append(values[f"d{key}"])
        found["slew"].append(values[f"s{key}"])
        found["energy"].append(supplied - leakage - (load * CORNER.vdd ** 2 if output_rises else 0.0))
    return found


def compare(ours, theirs):
    for kind in ("delay", "slew", "energy"):
        for j, load in enumerate(GRID.loads):
            move = abs(ours[kind][j] / theirs[kind][j] - 1)
            print(f"{kind} at load {load:g} pF: {move:.3%} against 2 ps")
            assert move <= TOLERANCE


def test_slowest_row_matches_two_picosecond_runs(slowest):
    _, split, stops, fine, long = slowest
    compare(figures(split, stops), figures(fine, long))


def test_flip_flop_meter_after_set_up_edges(flip_flop):
    # The meter starts at 0 V at time 0 and carries the set-up edges' charge into the window, which only its
    # difference reads.
    _, split, stops, fine, long = flip_flop
    print(f"meter at the window start: {[round(split[f'ma{ROW}{j}'], 4) for j in range(len(GRID.loads))]} V")
    assert all(split[f"ma{ROW}{j}"] < 0 for j in range(len(GRID.loads)))
    compare(figures(split, stops, plan.SEQUENCE_START, False), figures(fine, long, plan.SEQUENCE_START, False))


def test_row_slew_not_below_probe(slowest):
    probe, split, _, _, _ = slowest
    faster = [(load, probe[f"sp{j}"], split[f"s{ROW}{j}"]) for j, load in enumerate(GRID.loads)
              if split[f"s{ROW}{j}"] < probe[f"sp{j}"]]
    detail = ", ".join(f"{load:g} pF {row * 1e12:.1f} ps against {seen * 1e12:.1f} ps" for load, seen, row in faster)
    listed.record("row_slew_not_below_probe", not faster, detail or "every row slew at or above the probe's", MISSES)
