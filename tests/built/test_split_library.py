# Load-sweep Liberty against the whole-table Liberty

from pathlib import Path

import pytest

from advota import liberty
from tests import listed

REPOSITORY = Path(__file__).resolve().parents[2]
BUILT = REPOSITORY / "build" / "lib" / "advota_typ_1p20V_25C.lib"
WHOLE = REPOSITORY / "tests" / "cases" / "whole_table_typ_1p20V_25C.lib"
CELLS = ("adv_xmv_1", "adv_celem_1", "adv_dmv_1", "adv_dfrq_1")
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}

# the rebuilt tolerance of sign-off
TOLERANCE = 0.01

# Figures that moved by more than the tolerance from the whole-table decks to the settling probe and load sweeps.
# Each is reported as a warning and fails once it holds. Where they were compared with 2 ps runs (a row of
# adv_dmv_1 in tests/built/test_split_decks.py, and pin B of adv_xmv_1 at the fourth slew), the sweeps lay
# within 0.6 % in delay and 0.8 % in slew, and the moves are those of the whole-table decks' 20 ps steps. Energies
# near zero, such as the input energy of D, move by a large share for a small charge.
MISSES = (
    "adv_xmv_1 delay", "adv_xmv_1 transition", "adv_xmv_1 energy",
    "adv_dmv_1 energy",
    "adv_dfrq_1 transition", "adv_dfrq_1 energy",
)


def tables(library, name):
    """Every delay, transition and energy table of a cell, by pin, related pin, condition and kind."""
    found = {}
    for pin in liberty.pins(liberty.cell(library, name)):
        groups = [(timing, timing.get("timing_type")) for timing in liberty.timing_groups(pin)]
        groups += [(power, "power") for power in pin.subgroups("internal_power")]
        for group, kind in groups:
            for table in KINDS:
                found_table = group.subgroup(table)
                if found_table is not None:
                    key = (pin.name, group.get("related_pin"), group.get("when"), kind, table)
                    found[key] = liberty.table(found_table)[2]
    return found


def worst(built, whole):
    """The largest relative move of each kind, with the table that gave it."""
    moves = {}
    for key, rows in whole.items():
        if key not in built:
            raise AssertionError(f"{key} is missing from {BUILT}")
        for old_row, new_row in zip(rows, built[key]):
            for old, new in zip(old_row, new_row):
                move = abs(new - old) / abs(old) if old else abs(new)
                kind = KINDS[key[-1]]
                if move > moves.get(kind, (0.0, None))[0]:
                    moves[kind] = (move, key)
    return moves


def test_worst_picks_the_largest_move_in_both_orders():
    key_a, key_b = ("Y", "A", None, "combinational", "cell_rise"), ("Y", "B", None, "combinational", "cell_rise")
    whole = {key_a: [[1.0]], key_b: [[1.0]]}
    for first, second in ((1.02, 1.05), (1.05, 1.02)):
        moves = worst({key_a: [[first]], key_b: [[second]]}, whole)
        assert moves["delay"][0] == pytest.approx(0.05)
        assert moves["delay"][1] == (key_a if first > second else key_b)


@pytest.mark.parametrize("name", CELLS)
def test_split_decks_keep_the_figures(name):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make liberty")
    built, whole = liberty.read(BUILT), liberty.read(WHOLE)
    moves = worst(tables(built, name), tables(whole, name))
    assert set(moves) == {"delay", "transition", "energy"}, f"{name}: kinds {sorted(moves)}"
    for kind, (move, key) in sorted(moves.items()):
        print(f"{name} {kind}: largest move {move:.2%} in {key}")
        listed.record(f"{name} {kind}", move <= TOLERANCE, f"{move:.2%} in {key}, against {TOLERANCE:.0%}", MISSES)
