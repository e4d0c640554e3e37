# Review cases of the load sweeps

import re

import pytest

from advota import spice
from advota.characterise import plan
from advota.characterise.library import CELLS, CORNERS, GRIDS, Grid
from tests import listed

CORNER = CORNERS["typ_1p20V_25C"]
GRID = GRIDS["kit"]

# Cases that fail because the characteriser has that weakness; each is reported as a warning and fails once it holds
MISSES = ("unsettled_row_runs_again", "names_apart_on_twelve_by_eleven")

INVERTER_NETLIST = """* sg13g2_inv_1 ports only
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
"""

# what ngspice 45 prints for a control block whose second run has a measure past its data
CONTROL_OUTPUT = """No. of Data Rows : 265
d00                 =  1.743593e-09
f00                 =  1.174455e+00
No. of Data Rows : 265
 meas tran d01 when v(out)=1.3 cross=1 failed!

 meas tran f01 find v(out) at=6n failed!

ngspice-45 done
Error: measure  d01  when(WHEN) : out of interval

Error: measure  f01  find(AT) : out of interval
"""


def record(case, held, detail):
    listed.record(case, held, detail, MISSES)


def probe_table(tmp_path, grid=GRID):
    netlist = tmp_path / "sg13g2_inv_1.spice"
    netlist.write_text(INVERTER_NETLIST)
    planned = plan.cell_decks("sg13g2_inv_1", CELLS["sg13g2_inv_1"], CORNER, netlist, grid=grid)
    probe = next(deck for deck in planned if deck.table_name == "arc_Y_A_none_rise")
    return probe, probe.rows


def probe_values(grid, settle=0.5, slew=1e-10):
    values = {f"tp{j}": (plan.EDGE_START + settle) * 1e-9 for j in range(len(grid.loads))}
    values.update({f"fp{j}": 0.0 for j in range(len(grid.loads))})
    values.update({f"sp{j}": slew for j in range(len(grid.loads))})
    return values


def row_values(grid, stops, level=0.0):
    """Results of every row of a falling table whose points draw a steady leakage and end at the rail."""
    values = {}
    for i, row in enumerate(stops):
        for j in range(len(row)):
            key = f"{i}{j}"
            values.update({f"d{key}": 1e-10, f"s{key}": 5e-11, f"la{key}": -2e-9, f"lb{key}": -2e-9,
                           f"ma{key}": 0.0, f"mb{key}": -0.01, f"f{key}": level})
    return values


# slow row past its window

def slow_row_failure(tmp_path):
    probe, table = probe_table(tmp_path)
    table.rest(probe, probe_values(GRID))
    stops = probe.group[-1]
    values = row_values(GRID, stops)

    # the slowest row's largest load still 5 mV above its rail at the end of its window
    values[f"f{len(GRID.slews) - 1}{len(GRID.loads) - 1}"] = 0.005
    with pytest.raises(plan.FigureError) as caught:
        plan.arc_figures(GRID, values, CORNER.vdd, plan.EDGE_START, stops, False, "arc_Y_A_none_rise")
    return caught.value


def test_unsettled_slow_row_fails_loudly(tmp_path):
    error = slow_row_failure(tmp_path)
    print(f"slow row past its window: {error}")
    assert re.search(rf"deck arc_Y_A_none_rise_row{len(GRID.slews) - 1}: the copy with load {GRID.loads[-1]:g} pF "
                     r"ends at 0\.005 V, not within 0\.1% of VDD", str(error))


def test_settled_slow_row_passes(tmp_path):
    probe, table = probe_table(tmp_path)
    table.rest(probe, probe_values(GRID))
    stops = probe.group[-1]
    values = row_values(GRID, stops)

    # just inside the band at the end of the slowest window
    values[f"f{len(GRID.slews) - 1}{len(GRID.loads) - 1}"] = 0.00099 * CORNER.vdd
    found = plan.arc_figures(GRID, values, CORNER.vdd, plan.EDGE_START, stops, False, "arc_Y_A_none_rise")
    print(f"slowest point just inside the band: delay {found['delay'][-1][-1]:g} ns")


def test_unsettled_row_runs_again(tmp_path):
    # A row point past its window raises a plain FigureError, which the characteriser reports as a failure of the
    # cell, where an unsettled probe is run again with a longer window.
    error = slow_row_failure(tmp_path)
    record("unsettled_row_runs_again", isinstance(error, plan.Unsettled), f"{type(error).__name__}: {error}")


# control block output

def test_failed_control_measure_is_refused():
    with pytest.raises(spice.SpiceError, match=r"measurement d01 failed") as caught:
        spice.parse_measures(CONTROL_OUTPUT, "arc_Y_A_none_rise_row6.sp", ["d00", "f00", "d01", "f01"])
    print(f"failed measure in the second run: {caught.value}")


def test_failed_control_measure_without_its_error_line_is_refused():
    # the failure line of a control block has no leading dot, so only the missing result refuses it
    output = CONTROL_OUTPUT.split("ngspice-45 done")[0]
    with pytest.raises(spice.SpiceError, match=r"no result for measurement d01, f01") as caught:
        spice.parse_measures(output, "arc_Y_A_none_rise_row6.sp", ["d00", "f00", "d01", "f01"])
    print(f"failed measure without its error line: {caught.value}")


def sweep_output(deck, runs):
    """ngspice's results of the first runs of a sweep, as its control block prints them."""
    names = [name for name in deck.measures if int(re.search(r"\d+$", name).group()[1:]) < runs]
    return "\n".join(f"{name:<20}=  1.000000e-10" for name in names) + "\n"


@pytest.mark.parametrize("runs", [0, 3, len(GRID.loads) - 1])
def test_sweep_stopped_part_way_is_refused(tmp_path, runs):
    probe, table = probe_table(tmp_path)
    deck = table.rest(probe, probe_values(GRID))[len(GRID.slews) - 1]
    with pytest.raises(spice.SpiceError, match=r"no result for measurement") as caught:
        spice.parse_measures(sweep_output(deck, runs), deck.name, deck.measures)
    print(f"stopped after {runs} runs: {caught.value}")
    missing = str(caught.value).split("measurement ")[1].split(", ")
    assert f"d{len(GRID.slews) - 1}{runs}" in missing and len(missing) == 7 * (len(GRID.loads) - runs)


def test_whole_sweep_is_read_by_load(tmp_path):
    probe, table = probe_table(tmp_path)
    deck = table.rest(probe, probe_values(GRID))[len(GRID.slews) - 1]
    values = spice.parse_measures(sweep_output(deck, len(GRID.loads)), deck.name, deck.measures)
    print(f"{len(values)} results of {deck.name}")
    assert len(values) == 7 * len(GRID.loads)

    # each run's measures follow its own tran and name its own load
    runs = deck.text.split(".control")[1].split("\ntran ")[1:]
    for j, run in enumerate(runs):
        assert re.findall(r"^meas tran (\w+)", run, re.MULTILINE) == [
            f"{kind}{len(GRID.slews) - 1}{j}" for kind in ("d", "s", "ma", "mb", "la", "lb", "f")]
        alter = deck.text.split(".control")[1].split("\ntran ")[j].splitlines()[-1]
        assert alter == f"alter cy_{len(GRID.slews) - 1} = {GRID.loads[j]:g}p"


# measure names of large grids

def test_names_apart_on_kit_grids(tmp_path):
    for name, grid in GRIDS.items():
        probe, table = probe_table(tmp_path, grid)
        measures = [measure for deck in table.rest(probe, probe_values(grid)) for measure in deck.measures]
        print(f"grid {name}: {len(measures)} row measures")
        assert len(set(measures)) == len(measures)


def test_names_apart_on_twelve_by_eleven(tmp_path):
    # keys join the row and load index, so row 1 at load 10 and row 11 at load 0 are both 110
    grid = Grid(tuple(0.02 * (k + 1) for k in range(12)), tuple(0.01 * (k + 1) for k in range(11)))
    probe, table = probe_table(tmp_path, grid)
    measures = [measure for deck in table.rest(probe, probe_values(grid)) for measure in deck.measures]
    shared = sorted({measure for measure in measures if measures.count(measure) > 1})
    record("names_apart_on_twelve_by_eleven", not shared, f"{len(shared)} names in two rows, such as {shared[:3]}")
