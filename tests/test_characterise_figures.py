# Pin capacitance, dont_use and output limits of the characteriser

import math
import re
from pathlib import Path

import pytest

from advota import liberty
from advota.characterise import boolean, figures, plan, writer
from advota.characterise.decks import Drive
from advota.characterise.library import (CELLS, CORNERS, GRIDS, SET_UP_STEP, XMV_OUTPUT_LIMIT, Combinational,
                                         NoLogic, OutputLimit)

REPOSITORY = Path(__file__).resolve().parent.parent
CORNER = CORNERS["typ_1p20V_25C"]
GRID = GRIDS["kit"]
VOTER = CELLS["adv_xmv_1"]
COMMITTED = [REPOSITORY / "lib" / f"advota_{name}.lib" for name in CORNERS]
CAPACITANCE_MEASURE = re.compile(r"^q(\w+?)([rf])_s(\d+)$")

# charge (C) of every capacitance copy unless a test sets it, small enough to tell apart from the set values
BASE_CHARGE = 1.0e-15


def ports_netlist(folder, cell, spec):
    path = Path(folder) / f"{cell}.spice"
    ports = " ".join([*spec.inputs, *spec.outputs, "VDD", "VSS"])
    path.write_text(f"* {cell} ports only\n.subckt {cell} {ports}\n.ends {cell}\n")
    return path


def fake_values(deck, charges=None):
    """A value for every measure of a deck; capacitance charges have the sign of their edge."""
    charges = charges or {}
    values = {}
    for name in deck.measures:
        match = CAPACITANCE_MEASURE.match(name)
        if match:
            size = charges.get(name, BASE_CHARGE)
            values[name] = -size if match.group(2) == "r" else size
        elif name.startswith("i"):
            values[name] = -1e-9
        else:
            values[name] = 1e-11
    return values


def fake_results(cell, spec, folder, charges=None):
    """Results by table, with the slew rows of each arc table run after its settling probe, as the characteriser does."""
    found = {}
    for deck in plan.cell_decks(cell, spec, CORNER, ports_netlist(folder, cell, spec), GRID):
        values = fake_values(deck, charges if deck.name == "capacitance" else None)
        table = deck.rows
        if table is not None:
            values = settled(table, values)
            for row in table.rest(deck, values):
                values.update(settled(table, fake_values(row)))
        entry = found.setdefault(deck.table_name, {"deck": deck.table_name, "group": deck.group, "values": {}})
        entry["values"].update(values)
    return found


def settled(table, values):
    """Outputs at their rail at the end of each window, settled a nanosecond after the edge."""
    rail = CORNER.vdd if table.output_edge == "rise" else 0.0
    for name in values:
        if name.startswith("f"):
            values[name] = rail
    if "fp0" in values:
        values.update({name: (table.edge_time + 1.0) * 1e-9 for name in table.settle_names()})
    return values


def side_index(spec, pin, condition):
    for index, state in enumerate(plan.side_states(spec, pin)):
        if boolean.condition(state) == condition:
            return index
    raise AssertionError(f"{condition} is no side state of {pin}")


def charge_name(pin, edge, index):
    return f"q{plan.capacitance_key(pin, edge, index)}"


def femto(value):
    return value * CORNER.vdd * 1e-12


# the largest of unequal values

@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
def test_largest_in_both_orders(order):
    values = [("!B&C", 5.3e-3), ("B&C", 1.8e-3), ("!B&!C", 2.1e-3)]
    if order == "largest_last":
        values = values[::-1]
    side, value = figures.largest(values, "capacitance of A")
    print(f"{order}: {side} {value * 1e3:.2f} fF")
    assert (side, value) == ("!B&C", 5.3e-3)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "5.3e-3"])
def test_largest_refuses_garbled_value(garbled):
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.largest([("!B&C", 5.3e-3), ("B&C", garbled)], "capacitance of A")


def test_largest_of_nothing_fails():
    with pytest.raises(figures.FigureError, match="no side state"):
        figures.largest([], "capacitance of A")


# capacitance copies

def test_capacitance_copies_cover_every_side_state_unloaded(tmp_path):
    planned = plan.cell_decks("adv_xmv_1", VOTER, CORNER, ports_netlist(tmp_path, "adv_xmv_1", VOTER), GRID)
    deck = next(deck for deck in planned if deck.name == "capacitance")
    sides = dict(deck.group[1])
    for pin in VOTER.inputs:
        assert len(sides[pin]) == 4
        for index in range(4):
            for edge in ("rise", "fall"):
                key = plan.capacitance_key(pin, edge, index)
                assert f"q{key}" in deck.measures
                assert not re.search(rf"^c\w+_{key} ", deck.text, re.MULTILINE), f"copy {key} has a load"
    print(f"adv_xmv_1: {sum(len(labels) for labels in sides.values()) * 2} capacitance copies, none loaded")

    # Check that the energy copies keep decks of their own, one for each slew
    energy = [deck for deck in planned if deck.table_name == "pins"]
    assert len(energy) == len(GRID.slews)
    assert not any(name.startswith("q") for deck in energy for name in deck.measures)
    assert sum(len(deck.measures) for deck in energy) == len(VOTER.inputs) * 2 * len(GRID.slews) * 3


def test_gate_of_c_conducts_in_some_side_state():
    states = plan.side_states(VOTER, "C")
    selecting = [state for state in states if state["A"] != state["B"]]
    print(f"C reaches Y under {selecting}")
    assert len(selecting) == 2 and len(states) == 4


def test_combinational_drives_hold_the_side_levels():
    drives = plan.capacitance_drives(VOTER, "C", {"A": 1, "B": 0}, "fall", 0.2, 0.174, sequential=False)
    assert drives["A"] == 1 and drives["B"] == 0
    assert drives["C"] == Drive(1, [(0.2, 0.174, 0)])


def test_flip_flop_drives_reach_the_state_in_order():
    spec = CELLS["adv_dfrq_1"]
    drives = plan.capacitance_drives(spec, "D", {"CLK": 1, "RESET_B": 1}, "fall", 5.0, 0.174, sequential=True)
    print(drives)

    # Release the clear, raise D, then clock it in, then let D fall
    assert drives["RESET_B"].edges[0][0] < drives["D"].edges[0][0] < drives["CLK"].edges[0][0] < 5.0
    assert drives["D"].edges[-1] == (5.0, 0.174, 0)
    assert all(drive.start == 0 for drive in drives.values())
    assert drives["CLK"].edges[0][0] == pytest.approx(3 * SET_UP_STEP)


def test_flip_flop_drives_keep_low_inputs_low():
    spec = CELLS["adv_dfrq_1"]
    drives = plan.capacitance_drives(spec, "CLK", {"D": 0, "RESET_B": 0}, "rise", 5.0, 0.174, sequential=True)
    assert drives["D"] == 0 and drives["RESET_B"] == 0
    assert drives["CLK"] == Drive(0, [(5.0, 0.174, 1)])


def test_c_element_drives_start_from_both_low():
    spec = CELLS["adv_celem_1"]
    drives = plan.capacitance_drives(spec, "A", {"B": 1}, "fall", 5.0, 0.174, sequential=True)
    assert drives["A"].start == 0 and drives["B"].start == 0
    assert drives["A"].edges[0][0] < drives["B"].edges[0][0] < 5.0


# published capacitance

@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
def test_published_capacitance_is_largest_side_state(tmp_path, order):
    states = ["!A&!B", "!A&B", "A&!B", "A&B"]
    largest, smallest = (states[0], states[-1]) if order == "largest_first" else (states[-1], states[0])
    charges = {
        charge_name("C", "rise", side_index(VOTER, "C", largest)): femto(6.0e-3),
        charge_name("C", "fall", side_index(VOTER, "C", largest)): femto(5.0e-3),
        charge_name("C", "rise", side_index(VOTER, "C", smallest)): femto(2.0e-3),
        charge_name("C", "fall", side_index(VOTER, "C", smallest)): femto(5.5e-3),
    }
    results = fake_results("adv_xmv_1", VOTER, tmp_path, charges)
    pin = figures.pin_figures(results, CORNER.vdd, VOTER, GRID)["C"]
    print(f"{order}: rise {pin['rise_capacitance'] * 1e3:.2f} fF, fall {pin['fall_capacitance'] * 1e3:.2f} fF, "
          f"capacitance {pin['capacitance'] * 1e3:.2f} fF")

    # Take each figure's own largest side state: the rise and the mean under one state, the fall under the other
    assert pin["rise_capacitance"] == pytest.approx(6.0e-3)
    assert pin["fall_capacitance"] == pytest.approx(5.5e-3)
    assert pin["capacitance"] == pytest.approx(5.5e-3)
    assert pin["capacitance"] > (2.0e-3 + 5.5e-3) / 2


def test_missing_charge_fails(tmp_path):
    results = fake_results("adv_xmv_1", VOTER, tmp_path)
    missing = charge_name("C", "fall", 2)
    del results["capacitance"]["values"][missing]
    with pytest.raises(figures.FigureError, match=f"has no measurement {missing}"):
        figures.pin_figures(results, CORNER.vdd, VOTER, GRID)


def test_missing_capacitance_deck_fails(tmp_path):
    results = fake_results("adv_xmv_1", VOTER, tmp_path)
    del results["capacitance"]
    with pytest.raises(figures.FigureError, match="no capacitance deck"):
        figures.pin_figures(results, CORNER.vdd, VOTER, GRID)


@pytest.mark.parametrize("garbled", [float("nan"), "1.2.0e-15", None])
def test_garbled_charge_fails(tmp_path, garbled):
    results = fake_results("adv_xmv_1", VOTER, tmp_path)
    results["capacitance"]["values"][charge_name("B", "rise", 1)] = garbled
    with pytest.raises(figures.FigureError, match="not a number|has no measurement"):
        figures.pin_figures(results, CORNER.vdd, VOTER, GRID)


def test_charge_of_wrong_sign_fails(tmp_path):
    results = fake_results("adv_xmv_1", VOTER, tmp_path)
    name = charge_name("A", "rise", 3)
    results["capacitance"]["values"][name] = -results["capacitance"]["values"][name]
    with pytest.raises(figures.FigureError, match="takes no charge"):
        figures.pin_figures(results, CORNER.vdd, VOTER, GRID)


def test_side_states_missing_from_deck_fail(tmp_path):
    results = fake_results("adv_xmv_1", VOTER, tmp_path)
    group = results["capacitance"]["group"]
    results["capacitance"]["group"] = (group[0], tuple(side for side in group[1] if side[0] != "B"), *group[2:])
    with pytest.raises(figures.FigureError, match="no capacitance copies of B"):
        figures.pin_figures(results, CORNER.vdd, VOTER, GRID)


def test_cell_without_quiet_input_has_capacitance_alone(tmp_path):
    spec = CELLS["sg13g2_inv_1"]
    results = fake_results("sg13g2_inv_1", spec, tmp_path, {charge_name("A", "rise", 0): femto(3.0e-3)})
    assert "pins" not in results and "capacitance" in results
    pin = figures.pin_figures(results, CORNER.vdd, spec, GRID)["A"]
    print(pin)
    assert pin["rise_capacitance"] == pytest.approx(3.0e-3) and "rise_power" not in pin


# dont_use

def described(tmp_path, names):
    found = []
    for name in names:
        spec = CELLS[name]
        if isinstance(spec, NoLogic):
            found.append(figures.cell_figures(name, spec, CORNER, 1.0, {}, GRID))
        else:
            found.append(figures.cell_figures(name, spec, CORNER, 1.0, fake_results(name, spec, tmp_path), GRID))
    return found


def flagged_cells(text):
    library = liberty.parse(text)
    return {group.name for group in liberty.cells(library) if group.get("dont_use") == "true"}


def test_writer_puts_dont_use_on_exactly_the_flagged_cells(tmp_path):
    names = [name for name in CELLS if name.startswith("adv_")] + ["sg13g2_inv_1"]
    text = writer.liberty("probe_typ", CORNER, described(tmp_path, names), "a test", GRID)
    expected = {name for name in names if CELLS[name].dont_use}
    found = flagged_cells(text)
    print(f"dont_use on {sorted(found)}")
    assert found == expected
    assert {"adv_xmv_1", "adv_celem_1", "adv_dmv_1"} <= found
    assert "adv_dfrq_1" not in found and "sg13g2_inv_1" not in found
    assert text.count("dont_use : true;") == len(expected)


def test_voters_and_c_element_are_flagged():
    flagged = {name for name, spec in CELLS.items() if spec.dont_use and not isinstance(spec, NoLogic)}
    assert flagged == {"adv_xmv_1", "adv_celem_1", "adv_dmv_1"}


def test_committed_liberty_has_dont_use_on_exactly_the_flagged_cells():
    for path in COMMITTED:
        library = liberty.read(path)
        names = {group.name for group in liberty.cells(library)}
        found = {group.name for group in liberty.cells(library) if group.get("dont_use") == "true"}
        print(f"{path.name}: dont_use on {sorted(found)}")
        assert found == {name for name in names if CELLS[name].dont_use}


# output limits

def test_output_limit_is_written_with_its_note(tmp_path):
    xmv, celem = described(tmp_path, ["adv_xmv_1", "adv_celem_1"])
    text = writer.liberty("probe_typ", CORNER, [xmv, celem], "a test", GRID)
    limits = re.findall(r"^ *max_capacitance : (\S+);(.*)$", text, re.MULTILINE)
    print(limits)
    assert [float(value) for value, _ in limits] == [XMV_OUTPUT_LIMIT.capacitance, 0.3]
    note = limits[0][1]
    assert XMV_OUTPUT_LIMIT.driver in note and CORNER.name in note
    assert f"{XMV_OUTPUT_LIMIT.added_delay[CORNER.name]:.2f} ps per fF" in note
    assert limits[1][1] == ""

    # Check that the comment leaves the attribute readable
    pin = liberty.cell(liberty.parse(text), "adv_xmv_1").subgroup("pin", "Y")
    assert float(pin.get("max_capacitance")) == XMV_OUTPUT_LIMIT.capacitance


def test_output_limit_without_the_corner_fails(tmp_path):
    spec = Combinational(("A", "B", "C"), VOTER.outputs, conditional=True,
                         limits={"Y": OutputLimit(0.01, "B and C", "sg13g2_inv_1", {"slow_1p08V_125C": 1.0})})
    with pytest.raises(figures.FigureError, match="limit of Y gives no added delay at typ_1p20V_25C"):
        figures.cell_figures("adv_xmv_1", spec, CORNER, 1.0, fake_results("adv_xmv_1", spec, tmp_path), GRID)


@pytest.mark.parametrize("capacitance", [0.0, -0.01, math.nan])
def test_output_limit_that_is_no_load_fails(tmp_path, capacitance):
    spec = Combinational(("A", "B", "C"), VOTER.outputs, conditional=True,
                         limits={"Y": OutputLimit(capacitance, "B and C", "sg13g2_inv_1", {CORNER.name: 1.0})})
    with pytest.raises(figures.FigureError, match="stored max_capacitance"):
        figures.cell_figures("adv_xmv_1", spec, CORNER, 1.0, fake_results("adv_xmv_1", spec, tmp_path), GRID)


def test_output_limit_on_no_output_fails():
    with pytest.raises(Exception, match="no output"):
        Combinational(("A",), {"Y": "!A"}, limits={"Z": XMV_OUTPUT_LIMIT})

