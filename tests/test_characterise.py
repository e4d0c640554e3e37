# Characteriser unit tests

import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from advota import spice
from advota.characterise import boolean, decks, figures, plan
from advota.characterise.__main__ import CharacteriseError, characterise, main
from advota.characterise.library import CELLS, CORNERS, GRIDS, LOADS, SLEWS, Combinational
from tests import listed
from tests.fakes import on_path

REPOSITORY = Path(__file__).resolve().parent.parent
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
CORNER = CORNERS["typ_1p20V_25C"]
GRID = GRIDS["kit"]
VOTER = CELLS["adv_xmv_1"]

# Cases that fail because the characteriser has that weakness; each is reported as a warning and fails once it holds
MISSES = ()

INVERTER_NETLIST = """* sg13g2_inv_1 ports only
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
"""
VOTER_NETLIST = """* adv_xmv_1 ports only
.subckt adv_xmv_1 A B C Y VDD VSS
.ends adv_xmv_1
"""
SMALL_LEF = """VERSION 5.8 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
END LIBRARY
"""

# Garbled functions with the reason each must be refused
GARBLED = {
    "A &": "ends early",
    "(A+B": "lacks ')'",
    "A+B)": "unexpected ')'",
    "A # B": "cannot read '#'",
    "A**B": "unexpected '*'",
    "": "ends early",
}


def record(case, held, detail):
    listed.record(case, held, detail, MISSES)


def table(value):
    return [[value(i, j) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def arc(delay, slew=None, energy=None):
    return {"delay": delay, "slew": slew or delay, "energy": energy or delay}


def python_value(text, values):
    """Evaluate a Liberty function with Python's bitwise operators, whose precedence matches Liberty's."""
    expression, previous = [], None
    for item in re.findall(r"[A-Za-z_]\w*|[01]|\S", text):
        operand_start = item == "(" or item == "!" or re.fullmatch(r"\w+", item)
        if operand_start and previous is not None and (previous == ")" or re.fullmatch(r"\w+", previous)):
            expression.append("&")
        if re.fullmatch(r"[A-Za-z_]\w*", item):
            expression.append(f"values[{item!r}]")
        else:
            expression.append({"!": "~", "*": "&", "+": "|"}.get(item, item))
        previous = item
    return bool(eval("".join(expression), {}, {"values": values}) & 1)


def kit_functions():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty cannot be read"
    path = Path(root) / KIT_LIBERTY
    assert path.is_file(), f"{path} is missing"
    found = sorted(set(re.findall(r'^\s*function\s*:\s*"([^"]*)"', path.read_text(), re.MULTILINE)))
    assert found, f"{path} holds no function attributes"
    return found


def write_netlist(folder, cell, text):
    path = Path(folder) / f"{cell}.spice"
    path.write_text(text)
    return path


# slowest side state

def test_slowest_point_by_point_in_both_orders():
    first = table(lambda i, j: 1.0 + i + (5.0 if (i + j) % 2 else 0.0))
    second = table(lambda i, j: 3.0 + j + (5.0 if (i + j) % 2 == 0 else 0.0))
    expected = table(lambda i, j: max(first[i][j], second[i][j]))

    # Check that each table holds the greater value somewhere
    assert any(first[i][j] > second[i][j] for i in range(len(SLEWS)) for j in range(len(LOADS)))
    assert any(second[i][j] > first[i][j] for i in range(len(SLEWS)) for j in range(len(LOADS)))

    for order in ((first, second), (second, first)):
        assert figures.slowest(list(order)) == expected
    print(f"slowest of two {len(SLEWS)}x{len(LOADS)} tables taken point by point in both orders")


def test_timing_group_takes_slowest_side_state():
    fast = table(lambda i, j: 0.1 * (i + 1) + (0.5 if j % 2 else 0.0))
    slow = table(lambda i, j: 0.1 * (j + 1) + (0.5 if j % 2 == 0 else 0.0))
    rising = table(lambda i, j: 9.0)
    expected = table(lambda i, j: max(fast[i][j], slow[i][j]))
    parts = [("rise", False, arc(fast)), ("rise", False, arc(slow)), ("fall", True, arc(rising))]

    # Build the group from both orders of the falling parts
    for order in (parts, [parts[1], parts[0], parts[2]]):
        group = figures.timing_group("A", None, "combinational", order)
        assert group["cell_fall"] == expected
        assert group["fall_transition"] == expected
        assert group["cell_rise"] == rising
        assert group["fall_power"] == table(lambda i, j: (fast[i][j] + slow[i][j]) / 2)
    print("timing group: cell_fall is the slowest side state at every point")


def test_single_edge_group_has_one_direction():
    group = figures.timing_group("A", None, "combinational", [("rise", True, arc(table(lambda i, j: 1.0)))])
    assert "cell_rise" in group and "rise_power" in group
    assert "cell_fall" not in group and "fall_power" not in group


def test_no_table_fails():
    with pytest.raises(figures.FigureError, match="no table"):
        figures.slowest([])


def test_tables_of_different_sizes_fail():
    short = table(lambda i, j: 1.0)[:-1]
    with pytest.raises(figures.FigureError, match="different sizes"):
        figures.slowest([table(lambda i, j: 1.0), short])


# timing sense

@pytest.mark.parametrize("edges, expected", [
    ([("rise", True), ("fall", False)], "positive_unate"),
    ([("rise", False), ("fall", True)], "negative_unate"),
    ([("fall", True), ("rise", False)], "negative_unate"),
    ([("rise", True), ("fall", False), ("rise", False), ("fall", True)], "non_unate"),
    ([("rise", True), ("rise", False)], "non_unate"),
])
def test_timing_sense(edges, expected):
    assert figures.sense(edges) == expected

    # Check the sense that a timing group reports
    parts = [(edge, rises, arc(table(lambda i, j: 1.0))) for edge, rises in edges]
    assert figures.timing_group("A", None, "combinational", parts)["timing_sense"] == expected
    print(f"{edges}: {expected}")


# voter side states

@pytest.mark.parametrize("pin", VOTER.inputs)
def test_voter_sensitising_states(pin):
    others = [name for name in VOTER.inputs if name != pin]
    found = plan.sensitising(VOTER, "Y", pin)
    sides = [tuple(side[name] for name in others) for side, _ in found]
    print(f"{pin}: sensitised by {others[0]}{others[1]} in {sides}")

    # Check that exactly the unequal other inputs sensitise, each with Y following the pin
    assert sorted(sides) == [(0, 1), (1, 0)]
    assert all(high for _, high in found)


@pytest.mark.parametrize("pin", VOTER.inputs)
def test_voter_quiet_state(pin):
    others = [name for name in VOTER.inputs if name != pin]
    side = plan.quiet(VOTER, pin)
    print(f"{pin}: quiet under {side}")
    assert side is not None and set(side) == set(others)
    assert side[others[0]] == side[others[1]]

    # Check that both equal states hold Y whatever the pin does
    for level in (0, 1):
        state = dict.fromkeys(others, level)
        assert VOTER.value("Y", {**state, pin: 0}) == VOTER.value("Y", {**state, pin: 1}) == bool(level)


def test_inverter_has_no_quiet_state():
    assert plan.quiet(CELLS["sg13g2_inv_1"], "A") is None


def test_voter_decks(tmp_path):
    netlist = write_netlist(tmp_path, "adv_xmv_1", VOTER_NETLIST)
    planned = plan.cell_decks("adv_xmv_1", VOTER, CORNER, netlist, grid=GRID)
    names = sorted(deck.name for deck in planned)
    print(f"adv_xmv_1: {len(planned)} decks")

    # Check one settling probe for each sensitising state and edge, then the pins and leakage decks
    expected = []
    for pin in VOTER.inputs:
        first, second = [name for name in VOTER.inputs if name != pin]
        for left, right in ((0, 1), (1, 0)):
            for edge in ("rise", "fall"):
                expected.append(f"arc_Y_{pin}_{first}{left}{second}{right}_{edge}_probe")
    assert names == sorted(expected + ["capacitance", "leakage"] + [f"pins_row{i}" for i in range(len(SLEWS))])
    assert all(deck.rows is not None for deck in planned if deck.name.startswith("arc_"))

    # Check that the pins decks measure every input with Y still, one deck for each slew
    pins = [deck for deck in planned if deck.table_name == "pins"]
    assert all(deck.group == pins[0].group for deck in pins) and pins[0].group[1] == VOTER.inputs


def test_arc_deck_copies(tmp_path):
    netlist = write_netlist(tmp_path, "sg13g2_inv_1", INVERTER_NETLIST)
    planned = plan.cell_decks("sg13g2_inv_1", CELLS["sg13g2_inv_1"], CORNER, netlist, grid=GRID)
    probe = next(deck for deck in planned if deck.table_name == "arc_Y_A_none_rise")
    assert probe.name == "arc_Y_A_none_rise_probe"
    supplies = re.findall(r"^vvdd_(\w+) vdd_\1 0 ", probe.text, re.MULTILINE)
    print(f"{probe.name}: {len(supplies)} copies")
    assert len(supplies) == len(set(supplies)) == len(LOADS)

    # Check the full swing of the fastest ramp against its 20 % to 80 % slew
    ramp = re.search(r"^va_p0 a_p0 0 pwl\(0n 0 ([\d.]+)n 0 ([\d.]+)n ([\d.]+)\)", probe.text, re.MULTILINE)
    assert ramp, "copy p0 has no input ramp"
    assert float(ramp.group(2)) - float(ramp.group(1)) == pytest.approx(SLEWS[0] / 0.6, rel=1e-4)
    assert float(ramp.group(3)) == pytest.approx(CORNER.vdd)

    # The probe runs as long as the slowest ramp with the full allowance, measures each copy's settling and slew,
    # and gives no figure of the table
    assert run_stop(probe) == pytest.approx(plan.EDGE_START + SLEWS[-1] / 0.6 + decks.TAIL_NS, rel=1e-6)
    assert len(re.findall(r"^\.meas tran tp\d WHEN v\(y_p\d\)=0\.0012 CROSS=LAST", probe.text, re.MULTILINE)) == len(LOADS)
    assert not any(name.startswith("t") for name in probe.measures)
    assert not any(re.fullmatch(r"[dse]\d\d", name) for name in probe.measures)

    # Settling of 0.2 to 0.8 ns and slews of 0.04 to 1.6 ns set each load's window after each row's ramp, and its step
    settles = [0.2 + 0.1 * j for j in range(len(LOADS))]
    slews = [0.04 * 2 ** j for j in range(len(LOADS))]
    values = {f"tp{j}": (plan.EDGE_START + settles[j]) * 1e-9 for j in range(len(LOADS))}
    values.update({f"fp{j}": 0.0 for j in range(len(LOADS))})
    values.update({f"sp{j}": slews[j] * 1e-9 for j in range(len(LOADS))})
    rows = probe.rows.rest(probe, values)
    assert [deck.name for deck in rows] == [f"arc_Y_A_none_rise_row{row}" for row in range(len(SLEWS))]
    for row, deck in enumerate(rows):
        assert deck.group == probe.group and deck.rows is None
        runs = re.findall(r"^alter cy_(\w+) = ([\d.e-]+)p\ntran \S+ ([\d.]+)n 0 ([\d.e-]+)n", deck.text, re.MULTILINE)
        assert len(runs) == len(LOADS), deck.name
        assert len(re.findall(r"^x_", deck.text, re.MULTILINE)) == 1, f"{deck.name} holds more than one copy"
        for j, (_, load, stop, step) in enumerate(runs):
            expected = plan.EDGE_START + SLEWS[row] / 0.6 + plan.SETTLE_MARGIN * settles[j]
            assert float(load) == pytest.approx(LOADS[j])
            assert float(stop) == pytest.approx(expected, rel=1e-5), deck.name
            assert deck.group[-1][row][j] == pytest.approx(expected)
            bound = min(plan.SWEEP_LARGEST_STEP, max(plan.SWEEP_FINEST_STEP, slews[j] / plan.EDGE_STEPS))
            assert float(step) == pytest.approx(bound, rel=1e-5), f"{deck.name} load {j}"
        assert re.search(r"^rusage all\nquit\n\.endc\n\.end$", deck.text, re.MULTILINE)
    print(f"rows 0 to {len(SLEWS) - 1}: one copy, {len(LOADS)} runs each, windows from settling of "
          f"{settles[0]:.1f} to {settles[-1]:.1f} ns")


def test_step_of_each_load_stays_within_its_bounds(tmp_path):
    probe = first_row(tmp_path)
    values = {f"sp{j}": 1e-9 for j in range(len(LOADS))}

    # just inside and past each bound, and one slew in between
    fine = plan.SWEEP_FINEST_STEP * plan.EDGE_STEPS
    coarse = plan.SWEEP_LARGEST_STEP * plan.EDGE_STEPS
    cases = [(fine * 0.99, plan.SWEEP_FINEST_STEP), (fine * 1.01, fine * 1.01 / plan.EDGE_STEPS),
             (coarse * 0.99, coarse * 0.99 / plan.EDGE_STEPS), (coarse * 1.01, plan.SWEEP_LARGEST_STEP)]
    for j, (slew, _) in enumerate(cases):
        values[f"sp{j}"] = slew * 1e-9
    steps = probe.rows.steps(values)
    for j, (slew, expected) in enumerate(cases):
        print(f"slew {slew:.4g} ns: step {steps[j] * 1000:.3g} ps")
        assert steps[j] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slew", [0.0, -1e-11])
def test_probe_slew_that_is_no_edge_fails(tmp_path, slew):
    probe = first_row(tmp_path)
    values = {f"sp{j}": 1e-10 for j in range(len(LOADS))}
    values["sp2"] = slew
    with pytest.raises(plan.FigureError, match="arc_Y_A_none_fall_probe: the output slew at load"):
        probe.rows.steps(values)


def run_stop(deck):
    return float(re.search(r"^\.tran \S+ ([\d.]+)n", deck.text, re.MULTILINE).group(1))


# boolean functions

def test_kit_functions_parse():
    functions = [text for text in kit_functions() if not re.fullmatch(r"\s*[01]\s*", text)]
    for text in functions:
        tree = boolean.parse(text)
        names = sorted(boolean.pins(tree))
        for bits in itertools.product((0, 1), repeat=len(names)):
            values = dict(zip(names, bits))
            assert boolean.evaluate(tree, values) == python_value(text, values), f"{text} at {values}"
    print(f"{len(functions)} kit functions parsed and evaluated over every state")


def test_kit_constant_functions():
    constants = [text for text in kit_functions() if re.fullmatch(r"\s*[01]\s*", text)]
    assert constants, "the kit's Liberty has no constant function"
    refused = []
    for text in constants:
        try:
            tree = boolean.parse(text)
            assert boolean.evaluate(tree, {}) == (text.strip() == "1")
        except boolean.FunctionError as error:
            refused.append(f"{text!r} ({error})")
    record("constant_functions", not refused, f"refused {', '.join(refused)}")


def test_juxtaposition_and_postfix():
    for text, expected in (("A B", lambda a, b: a and b), ("A'+B", lambda a, b: (not a) or b),
                           ("!A^B", lambda a, b: (not a) != b), ("A+B*!A", lambda a, b: a or b)):
        tree = boolean.parse(text)
        for a, b in itertools.product((0, 1), repeat=2):
            assert boolean.evaluate(tree, {"A": a, "B": b}) == expected(a, b), f"{text} at A={a} B={b}"


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_function_fails(text):
    with pytest.raises(boolean.FunctionError, match=re.escape(GARBLED[text])):
        boolean.parse(text)
    print(f"{text!r}: refused")


def test_function_of_no_input_fails():
    with pytest.raises(boolean.FunctionError, match="D, which are no inputs"):
        Combinational(("A", "B"), {"Y": "A&D"})


# missing netlist

def test_missing_netlist_in_ports(tmp_path):
    absent = tmp_path / "nothere.spice"
    with pytest.raises(decks.DeckError, match=r"nothere\.spice is missing"):
        decks.subckt_ports(absent, "sg13g2_inv_1")


def test_netlist_without_cell(tmp_path):
    netlist = write_netlist(tmp_path, "other", VOTER_NETLIST)
    with pytest.raises(decks.DeckError, match=r"other\.spice has no \.subckt sg13g2_inv_1"):
        decks.subckt_ports(netlist, "sg13g2_inv_1")


def test_missing_netlist_in_plan(tmp_path):
    absent = tmp_path / "sg13g2_inv_1.spice"
    with pytest.raises(decks.DeckError, match=r"sg13g2_inv_1\.spice is missing"):
        plan.cell_decks("sg13g2_inv_1", CELLS["sg13g2_inv_1"], CORNER, absent, grid=GRID)


# garbled ngspice output

OUTPUT = """  Measurements for Transient Analysis
d00                 =  3.000000e-11 targ=  2.300000e-10 trig=  2.000000e-10
s00                 =  1.200000e-11 targ=  2.500000e-10 trig=  2.380000e-10
"""


def test_measures_read():
    values = spice.parse_measures(OUTPUT, "arc.sp", ["d00", "s00"])
    assert values == {"d00": pytest.approx(3e-11), "s00": pytest.approx(1.2e-11)}


@pytest.mark.parametrize("case, output, reason", [
    ("non_number", OUTPUT.replace("1.200000e-11", "1.2.0e-11"), "cannot read the result line"),
    ("word", OUTPUT.replace("1.200000e-11", "nan"), "cannot read the result line"),
    ("failed", OUTPUT.replace("s00                 =  1.200000e-11 targ=  2.500000e-10 trig=  2.380000e-10",
                              "Error: measure  s00  trig(TARG) : out of interval\n"
                              " .meas tran s00 trig v(y_00) val=0.96 fall=1 targ v(y_00) val=0.24 fall=1 failed!"),
     "measurement s00 failed"),
    ("failed_value", OUTPUT.replace("1.200000e-11", "failed"), "measurement s00 failed"),
    ("missing", OUTPUT.split("s00")[0], "no result for measurement s00"),
])
def test_garbled_measures_fail(case, output, reason):
    with pytest.raises(spice.SpiceError, match=re.escape(reason)) as caught:
        spice.parse_measures(output, "arc_Y_A_none_rise.sp", ["d00", "s00"])
    print(f"{case}: {caught.value}")
    assert "arc_Y_A_none_rise.sp" in str(caught.value)


@pytest.fixture
def garbling_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints one unreadable result for whatever deck it is given."""
    return on_path(tmp_path, monkeypatch, "ngspice", "#!/bin/sh\necho 'sp0                 =  1.2.0e-11'\nexit 0\n")


@pytest.fixture
def inputs(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    write_netlist(netlists, "sg13g2_inv_1", INVERTER_NETLIST)
    lef = tmp_path / "small.lef"
    lef.write_text(SMALL_LEF)
    return netlists, lef


def test_characteriser_names_garbled_deck(garbling_ngspice, inputs, tmp_path):
    netlists, lef = inputs
    with pytest.raises(CharacteriseError) as caught:
        characterise(["sg13g2_inv_1"], CORNER, netlists, [lef], tmp_path / "runs", workers=2, grid=GRID)
    message = str(caught.value)
    print(message)
    assert re.search(r"arc_Y_A_none_rise_probe\.sp: cannot read the result line", message)
    assert re.search(r"leakage\.sp: no result for measurement i0", message)


def test_command_with_garbled_output_writes_nothing(garbling_ngspice, inputs, tmp_path, capsys):
    netlists, lef = inputs
    out = tmp_path / "lib" / "probe.lib"
    status = main(["--corner", CORNER.name, "--library", "probe", "--netlists", str(netlists), "--lef", str(lef),
                   "--runs", str(tmp_path / "runs"), "--workers", "2", "--out", str(out), "sg13g2_inv_1"])
    error = capsys.readouterr().err
    print(error)
    assert status != 0
    assert "arc_Y_A_none_fall_probe.sp" in error
    assert not out.exists() and not out.with_name(out.name + ".part").exists()


# command with a missing netlist

def test_command_with_missing_netlist(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    lef = tmp_path / "small.lef"
    lef.write_text(SMALL_LEF)
    out = tmp_path / "lib" / "probe_typ_1p20V_25C.lib"

    # Run the command as a user would
    command = [sys.executable, "-m", "advota.characterise", "--corner", CORNER.name, "--library", "probe",
               "--netlists", str(netlists), "--lef", str(lef), "--runs", str(tmp_path / "runs"),
               "--out", str(out), "sg13g2_inv_1"]
    finished = subprocess.run(command, cwd=REPOSITORY, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=120)
    print(f"exit status {finished.returncode}: {finished.stderr.strip()}")
    assert finished.returncode != 0
    assert str(netlists / "sg13g2_inv_1.spice") in finished.stderr
    assert not out.exists() and not out.with_name(out.name + ".part").exists()


# slew rows

def row_stops():
    return tuple(tuple(plan.EDGE_START + slew / 0.6 + 2.0 + 0.1 * j for j in range(len(LOADS))) for slew in SLEWS)


# capacitance (F) of a load sweep's charge meter
METER = decks.METER_CAPACITANCE / plan.PICO


def row_values(stops, edge_time, current=-2e-9, level=None):
    """Results of a table whose copies draw only a steady leakage and end at the rail."""
    values = {}
    for i, row in enumerate(stops):
        for j, stop in enumerate(row):
            start, end = plan.window(edge_time, stop)
            key = f"{i}{j}"
            values.update({f"d{key}": 1e-10, f"s{key}": 5e-11, f"la{key}": current, f"lb{key}": current,
                           f"ma{key}": 0.5, f"mb{key}": 0.5 + current * (end - start) / plan.NANO / METER,
                           f"f{key}": CORNER.vdd if level is None else level})
    return values


def test_energy_leakage_over_each_points_window():
    stops = row_stops()
    found = plan.arc_figures(GRID, row_values(stops, plan.EDGE_START, level=0.0), CORNER.vdd, plan.EDGE_START, stops, False)
    worst = max(abs(value) for row in found["energy"] for value in row)
    print(f"leakage-only copies: largest internal energy {worst:.3g} pJ")
    assert worst < 1e-9

    # the same results read with the slowest point's window everywhere leave a leakage error in the others
    wrong = plan.arc_figures(GRID, row_values(stops, plan.EDGE_START, level=0.0), CORNER.vdd, plan.EDGE_START,
                             ((stops[-1][-1],) * len(LOADS),) * len(stops), False)
    assert abs(wrong["energy"][0][0]) > 1e-6


@pytest.mark.parametrize("row", [0, len(SLEWS) - 1])
def test_unsettled_copy_names_its_deck(row):
    stops = row_stops()
    values = row_values(stops, plan.EDGE_START)

    # just inside and just outside 0.1 % of VDD from the rail
    values[f"f{row}3"] = CORNER.vdd * (1 - 0.00099)
    plan.arc_figures(GRID, values, CORNER.vdd, plan.EDGE_START, stops, True, "arc_Y_A_none_rise")
    values[f"f{row}3"] = CORNER.vdd * (1 - 0.00101)
    with pytest.raises(plan.FigureError, match=rf"deck arc_Y_A_none_rise_row{row}: the copy with load") as caught:
        plan.arc_figures(GRID, values, CORNER.vdd, plan.EDGE_START, stops, True, "arc_Y_A_none_rise")
    print(caught.value)


def test_missing_row_result_fails():
    stops = row_stops()
    values = row_values(stops, plan.EDGE_START, level=0.0)
    del values["d20"]
    with pytest.raises(KeyError):
        plan.arc_figures(GRID, values, CORNER.vdd, plan.EDGE_START, stops, False)


# settling probe

def first_row(tmp_path):
    netlist = write_netlist(tmp_path, "sg13g2_inv_1", INVERTER_NETLIST)
    planned = plan.cell_decks("sg13g2_inv_1", CELLS["sg13g2_inv_1"], CORNER, netlist, grid=GRID)
    return next(deck for deck in planned if deck.table_name == "arc_Y_A_none_fall")


def test_unsettled_probe_asks_for_a_longer_window(tmp_path):
    first = first_row(tmp_path)
    values = {f"fp{j}": CORNER.vdd for j in range(len(LOADS))}
    values.update({f"tp{j}": (plan.EDGE_START + 1.0) * 1e-9 for j in range(len(LOADS))})
    values.update({f"sp{j}": 1e-10 for j in range(len(LOADS))})

    # a copy that never crossed into the band, and one that ends just outside it
    for name, value in (("tp3", None), ("fp3", CORNER.vdd * (1 - 0.00101))):
        broken = dict(values, **{name: value})
        with pytest.raises(plan.Unsettled, match="arc_Y_A_none_fall_probe: a copy has not settled") as caught:
            first.rows.rest(first, broken)
        print(caught.value)
    first.rows.rest(first, dict(values, fp3=CORNER.vdd * (1 - 0.00099)))

    # the allowance doubles a fixed count of times, then the table gives up
    table, windows = first.rows, []
    while table is not None:
        windows.append(table.probe_stop() - table.edge_time)
        table = table.longer()
    print(f"probe windows {windows} ns")
    assert len(windows) == plan.EXTENSIONS + 1
    assert windows[1] - windows[0] == pytest.approx(decks.TAIL_NS) and windows[2] - windows[1] == pytest.approx(2 * decks.TAIL_NS)


def test_meter_reads_the_charge_that_the_supply_delivered():
    # the meter falls by 0.1 V on 1 pF while the supply delivers 0.1 pC
    values = {"ma00": 0.5, "mb00": 0.4}
    print(f"metered {plan.metered(values, '00'):.3g} C")
    assert plan.metered(values, "00") == pytest.approx(0.1 * METER)
    assert plan.metered({"ma00": 0.4, "mb00": 0.5}, "00") == pytest.approx(-0.1 * METER)
    with pytest.raises(KeyError):
        plan.metered({"ma00": 0.5}, "00")


def test_sweep_meters_its_own_supply(tmp_path):
    probe = first_row(tmp_path)
    values = {f"tp{j}": (plan.EDGE_START + 0.5) * 1e-9 for j in range(len(LOADS))}
    values.update({f"fp{j}": CORNER.vdd for j in range(len(LOADS))})
    values.update({f"sp{j}": 1e-10 for j in range(len(LOADS))})
    deck = probe.rows.rest(probe, values)[0]
    print(deck.text.split(".control")[0].splitlines()[-3:])
    assert re.search(r"^fmeter_0 0 meter_0 vvdd_0 1$", deck.text, re.MULTILINE)
    assert re.search(rf"^cmeter_0 meter_0 0 {decks.METER_CAPACITANCE:g}p$", deck.text, re.MULTILINE)
    assert re.search(r"^\.ic v\(meter_0\)=0$", deck.text, re.MULTILINE)
    assert len(re.findall(r"^meas tran m[ab]0\d FIND v\(meter_0\) AT=", deck.text, re.MULTILINE)) == 2 * len(LOADS)
