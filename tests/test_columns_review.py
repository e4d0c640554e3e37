# Column compiler review cases

from dataclasses import replace
from pathlib import Path

import pytest

from advota import cellroute, template
from advota.cells import celem, columns, dfrq, dmv, xmv
from advota.cells.columns import DIFFUSION_REACH, Plan, build, positions
from advota.checks import access
from advota.primitives import RING_COLUMN_WIDTH
from advota.views import lef
from tests import kitdrc, kitlvs, listed

snap = template.snap
SCHEMATICS = Path(__file__).resolve().parent.parent / "cells"

# Cases that fail because the compiler has that weakness; each is reported as a warning and fails once it holds
MISSES = (
    "strap_alone_on_its_net",
    "via_beside_a_strap",
    "ring_beside_its_devices",
    "shared_gate_pad_on_the_p_side",
    "gate_and_contact_on_one_side",
)

NMOS = "sg13_lv_nmos w=0.56u l=0.13u"
PMOS = "sg13_lv_pmos w=0.92u l=0.13u"


def record(case, held, detail):
    listed.record(case, held, detail, MISSES)


def nmos(name, drain, gate, source):
    return f"{name} {drain} {gate} {source} VSS {NMOS}"


def pmos(name, drain, gate, source):
    return f"{name} {drain} {gate} {source} VDD {PMOS}"


def inverter(gate="A", output="Y", index=0):
    return [nmos(f"MN{index}", output, gate, "VSS"), pmos(f"MP{index}", output, gate, "VDD")]


def drc(cell, folder):
    found = kitdrc.check_cell(cell, folder)
    print(f"{cell.name}: {cell.sites} sites, slots {cell.slots}, kit DRC {found or 'clean'}")
    return found


def judged(plan, ports, devices, folder):
    """Build the plan, and return the cell, its kit DRC counts and whether the kit's LVS matches."""
    cell = build(plan)
    return cell, drc(cell, folder), kitlvs.check_cell(cell, ports, devices, folder)


def attempt(plan, ports, devices, folder):
    """Judge a plan that may not build, as (held, detail): held when it builds clean and matches."""
    try:
        _, found, matched = judged(plan, ports, devices, folder)
    except (ValueError, cellroute.RouteError) as error:
        return False, f"refused: {error}"
    return found == {} and matched, f"kit DRC {found or 'clean'}, LVS {'match' if matched else 'differs'}"


def pad_rows_at(cell, slot):
    column = columns.Columns(cell.slots, cell.sites).slot[slot]
    return sorted(node[2] for node in cell.grid.pads if node[1] == column)


# series stacks

NAND3 = Plan(name="adv_review_nand3", nmos=[(1, 7)], pmos=[(1, 7)],
             contacts={1: ("VSS", "VDD"), 3: (None, "Y"), 5: (None, "VDD"), 7: ("Y", "Y")},
             bare={3: ("N1", None), 5: ("N2", None)}, gates={2: ("A", "A"), 4: ("B", "B"), 6: ("C", "C")},
             pins={"A": (2, 4), "B": (4, 4), "C": (6, 4), "Y": (7, 3)})
NAND3_DEVICES = [nmos("MN0", "N1", "A", "VSS"), nmos("MN1", "N2", "B", "N1"), nmos("MN2", "Y", "C", "N2"),
                 pmos("MP0", "Y", "A", "VDD"), pmos("MP1", "Y", "B", "VDD"), pmos("MP2", "Y", "C", "VDD")]

NOR3 = Plan(name="adv_review_nor3", nmos=[(1, 7)], pmos=[(1, 7)],
            contacts={1: ("VSS", "VDD"), 3: ("Y", None), 5: ("VSS", None), 7: ("Y", "Y")},
            bare={3: (None, "P1"), 5: (None, "P2")}, gates={2: ("A", "A"), 4: ("B", "B"), 6: ("C", "C")},
            pins={"A": (2, 4), "B": (4, 4), "C": (6, 4), "Y": (7, 3)})
NOR3_DEVICES = [pmos("MP0", "P1", "A", "VDD"), pmos("MP1", "P2", "B", "P1"), pmos("MP2", "Y", "C", "P2"),
                nmos("MN0", "Y", "A", "VSS"), nmos("MN1", "Y", "B", "VSS"), nmos("MN2", "Y", "C", "VSS")]

# three in series on both sides, the pads alternating between rows 3 and 5
STACK3 = Plan(name="adv_review_stack3", sites=5, nmos=[(1, 7)], pmos=[(1, 7)],
              contacts={1: ("VSS", "VDD"), 7: ("Y", "Y")}, bare={3: ("N1", "P1"), 5: ("N2", "P2")},
              gates={2: ("A", "A"), 4: ("B", "B"), 6: ("C", "C")},
              pad_rows={(2, "n"): 3, (4, "n"): 5, (6, "n"): 3},
              pins={"A": (2, 4), "B": (4, 4), "C": (6, 4), "Y": (7, 3)})
STACK3_DEVICES = [pmos("MP0", "P1", "A", "VDD"), pmos("MP1", "P2", "B", "P1"), pmos("MP2", "Y", "C", "P2"),
                  nmos("MN0", "N1", "A", "VSS"), nmos("MN1", "N2", "B", "N1"), nmos("MN2", "Y", "C", "N2")]

# three in series on both sides with the first series node contacted on one side and brought to a pin
TAPPED_N = Plan(name="adv_review_tapped_n", sites=6, nmos=[(1, 7)], pmos=[(1, 7)],
                contacts={1: ("VSS", "VDD"), 3: ("X", None), 7: ("Y", "Y")},
                bare={3: (None, "P1"), 5: ("N2", "P2")}, gates={2: ("A", "A"), 4: ("B", "B"), 6: ("C", "C")},
                pins={"A": (2, 4), "B": (4, 4), "C": (6, 4), "X": (3, 2), "Y": (7, 3)}, outputs=("X", "Y"))
TAPPED_N_DEVICES = [pmos("MP0", "P1", "A", "VDD"), pmos("MP1", "P2", "B", "P1"), pmos("MP2", "Y", "C", "P2"),
                    nmos("MN0", "X", "A", "VSS"), nmos("MN1", "N2", "B", "X"), nmos("MN2", "Y", "C", "N2")]
TAPPED_P = Plan(name="adv_review_tapped_p", sites=6, nmos=[(1, 7)], pmos=[(1, 7)],
                contacts={1: ("VSS", "VDD"), 3: (None, "X"), 7: ("Y", "Y")},
                bare={3: ("N1", None), 5: ("N2", "P2")}, gates={2: ("A", "A"), 4: ("B", "B"), 6: ("C", "C")},
                pins={"A": (2, 4), "B": (4, 4), "C": (6, 4), "X": (3, 4), "Y": (7, 3)}, outputs=("X", "Y"))
TAPPED_P_DEVICES = [pmos("MP0", "X", "A", "VDD"), pmos("MP1", "P2", "B", "X"), pmos("MP2", "Y", "C", "P2"),
                    nmos("MN0", "N1", "A", "VSS"), nmos("MN1", "N2", "B", "N1"), nmos("MN2", "Y", "C", "N2")]

PORTS3 = ("A", "B", "C", "Y", "VDD", "VSS")


@pytest.mark.parametrize("plan, ports, devices", [
    (NAND3, PORTS3, NAND3_DEVICES),
    (NOR3, PORTS3, NOR3_DEVICES),
    (STACK3, PORTS3, STACK3_DEVICES),
    (TAPPED_N, ("A", "B", "C", "X", "Y", "VDD", "VSS"), TAPPED_N_DEVICES),
    (TAPPED_P, ("A", "B", "C", "X", "Y", "VDD", "VSS"), TAPPED_P_DEVICES),
], ids=["nand3", "nor3", "stack3", "tapped_n", "tapped_p"])
def test_series_stack(plan, ports, devices, tmp_path):
    _, found, matched = judged(plan, ports, devices, tmp_path)
    assert found == {}
    assert matched


def test_series_stack_at_the_gate_spacing():
    xs, _ = positions(STACK3)
    pitch = snap(columns.POLY_PAD_HALF + columns.RULES["Gat.b"] + columns.GATE_HALF)
    gaps = [snap(xs[b] - xs[a]) for a, b in ((2, 4), (4, 6))]
    print(f"three in series: gates {gaps} um apart, the pad spacing gives {pitch}")
    assert gaps == [pytest.approx(pitch)] * 2


@pytest.mark.parametrize("row", [5, 8])
def test_pmos_contact_rows_off_the_band(row, tmp_path):
    plan = Plan(name="adv_review_prow", nmos=[(1, 3)], pmos=[(1, 3)], contacts={1: ("VSS", "VDD"), 3: ("Y", "Y")},
                gates={2: ("A", "A")}, pmos_rows={3: (row,)}, pins={"A": (2, 4), "Y": (3, 2)})
    try:
        cell = build(plan)
    except ValueError as error:
        record(f"pmos_contact_row_{row}", True, f"refused: {error}")
        return
    except cellroute.RouteError as error:
        record(f"pmos_contact_row_{row}", False, f"left to the router, which stopped with: {error}")
        return
    found = drc(cell, tmp_path)
    record(f"pmos_contact_row_{row}", False, f"a pMOS contact on row {row} was drawn, kit DRC {found or 'clean'}")


# strapped nodes

STRAP_DEVICES = [nmos("MN0", "X", "A", "VSS"), pmos("MP0", "X", "A", "VDD"),
                 nmos("MN1", "Y", "B", "X"), pmos("MP1", "Y", "B", "X")]


def test_strap_alone_on_its_net(tmp_path):
    # X joins its nMOS and pMOS by the strap and reaches nothing else
    plan = Plan(name="adv_review_strap", sites=5, nmos=[(1, 5)], pmos=[(1, 5)],
                contacts={1: ("VSS", "VDD"), 3: ("X", "X"), 5: ("Y", "Y")}, gates={2: ("A", "A"), 4: ("B", "B")},
                straps=(3,), pmos_rows={3: (6,)}, anchors={3: "track"}, pins={"A": (2, 4), "B": (4, 4), "Y": (5, 3)})
    held, detail = attempt(plan, ("A", "B", "Y", "VDD", "VSS"), STRAP_DEVICES, tmp_path)
    record("strap_alone_on_its_net", held, detail)


# split gates

SPLIT = Plan(name="adv_review_split", nmos=[(1, 3)], pmos=[(3, 5)],
             contacts={1: ("VSS", None), 3: ("Y", "Y"), 5: (None, "VDD")}, gates={2: ("A", None), 4: (None, "A")},
             pad_rows={(2, "n"): 4, (4, "p"): 4}, pins={"A": (2, 4), "Y": (3, 2)})
STAGGERED = Plan(name="adv_review_staggered", nmos=[(1, 3)], pmos=[(2, 4)],
                 contacts={1: ("VSS", None), 2: (None, "VDD"), 3: ("Y", None), 4: (None, "Y")},
                 gates={2: ("A", None), 3: (None, "A")}, pins={"A": (2, 4), "Y": (4, 3)})
FINGERS = Plan(name="adv_review_fingers", nmos=[(1, 5)], pmos=[(1, 5)],
               contacts={1: ("VSS", "VDD"), 3: ("Y", "Y"), 5: ("VSS", "VDD")}, gates={2: ("A", "A"), 4: ("A", "A")},
               pins={"A": (2, 4), "Y": (3, 2)})


@pytest.mark.parametrize("plan, devices", [
    (SPLIT, inverter()),
    (STAGGERED, inverter()),
    (replace(SPLIT, name="adv_review_split_bridged", pad_rows={}, bridges={(4, "p"): (2, "n")}), inverter()),
    (FINGERS, inverter() + inverter(index=1)),
    (replace(FINGERS, name="adv_review_fingers_bridged", bridges={(4, "n"): (2, "n")}), inverter() + inverter(index=1)),
], ids=["columns", "staggered", "columns_bridged", "fingers", "fingers_bridged"])
def test_split_gate(plan, devices, tmp_path):
    _, found, matched = judged(plan, ("A", "Y", "VDD", "VSS"), devices, tmp_path)
    assert found == {}
    assert matched


def test_gate_on_one_side_over_a_running_diffusion(tmp_path):
    # B drives an nMOS only, and the pMOS diffusion P1 runs on under its column
    plan = Plan(name="adv_review_half", sites=5, nmos=[(1, 7)], pmos=[(1, 7)],
                contacts={1: ("VSS", "VDD"), 7: ("Y", "Y")}, bare={3: ("N1", "P1"), 5: ("N2", "P1")},
                gates={2: ("A", "A"), 4: ("B", None), 6: ("C", "C")},
                pad_rows={(2, "n"): 5, (4, "n"): 3, (6, "n"): 5},
                pins={"A": (2, 4), "B": (4, 4), "C": (6, 4), "Y": (7, 3)})
    devices = [nmos("MN0", "N1", "A", "VSS"), nmos("MN1", "N2", "B", "N1"), nmos("MN2", "Y", "C", "N2"),
               pmos("MP0", "P1", "A", "VDD"), pmos("MP1", "Y", "C", "P1")]
    _, found, matched = judged(plan, PORTS3, devices, tmp_path)
    assert found == {}
    assert matched


def test_gate_and_contact_on_one_side():
    plan = Plan(name="adv_review_gate_contact", nmos=[(1, 3)], pmos=[(1, 3)],
                contacts={1: ("VSS", "VDD"), 2: ("Y", None), 3: ("Y", "Y")}, gates={2: ("A", "A")},
                pins={"A": (2, 4), "Y": (3, 2)})
    try:
        cell = build(plan)
    except ValueError as error:
        record("gate_and_contact_on_one_side", True, f"refused: {error}")
        return
    record("gate_and_contact_on_one_side", False,
           f"built with the nMOS contact of slot 2 left out under its gate and slots at {cell.slots}")


def test_shared_gate_pad_on_the_p_side():
    cell = build(replace(FINGERS, name="adv_review_pad_p", pad_rows={(2, "p"): columns.PMOS_PAD_ROW}))
    rows = pad_rows_at(cell, 2)
    record("shared_gate_pad_on_the_p_side", rows == [columns.PMOS_PAD_ROW], f"the pad of slot 2 is on rows {rows}")


def test_shared_gate_bridge_keeps_its_pad():
    try:
        cell = build(replace(FINGERS, name="adv_review_bridge_pad", bridges={(4, "n"): (2, "n")}))
    except ValueError as error:
        record("shared_gate_bridge_keeps_its_pad", True, f"refused: {error}")
        return
    rows = pad_rows_at(cell, 4)
    record("shared_gate_bridge_keeps_its_pad", rows == [], f"the gate that the bridge starts from has pads on rows {rows}")


# pins between columns

PIN_BETWEEN = Plan(name="adv_review_pin", sites=5, nmos=[(1, 5)], pmos=[(1, 5)],
                   contacts={1: ("VSS", "VDD"), 3: ("X", "X"), 5: ("Y", "Y")}, gates={2: ("A", "A"), 4: ("B", "B")},
                   pmos_rows={3: (6,)}, pins={"A": (2, 4), "B": (4, 4), "Y": (5, 3)})


def test_pin_between_gates(tmp_path):
    cell, found, matched = judged(PIN_BETWEEN, ("A", "B", "Y", "VDD", "VSS"), STRAP_DEVICES, tmp_path)
    assert found == {}
    assert matched

    # Check that B's track lies between the X contact and B's own gate
    pin = next(pin for pin in cell.pins if pin["name"] == "B")
    track = snap((pin["rect"][0] + pin["rect"][2]) / 2)
    print(f"B on the track at x={track}, between X at {cell.slots[3]} and its gate at {cell.slots[4]}")
    assert cell.slots[3] < track < cell.slots[4]

    # Check every pin keeps its access points
    cell.write(tmp_path)
    lef.write_lef(tmp_path, [cell.name], tmp_path / "review.lef")
    results = access.check(tmp_path / "review.lef", tmp_path, [cell.name], report=print)
    assert results and all(result.passed for result in results)


@pytest.mark.parametrize("gate_x", [0.955, 0.965])
def test_pin_track_a_grid_step_off_its_gate(gate_x, tmp_path):
    # The track at x = 0.96 um and the gate become two router columns 5 nm apart
    plan = Plan(name="adv_review_near", nmos=[(1, 3)], pmos=[(1, 3)], contacts={1: ("VSS", "VDD"), 3: ("Y", "Y")},
                gates={2: ("A", "A")}, anchors={1: 0.7, 2: gate_x}, pins={"A": (2, 4), "Y": (3, 2)})
    cell, found, matched = judged(plan, ("A", "Y", "VDD", "VSS"), inverter(), tmp_path)
    assert cell.slots[2] == pytest.approx(gate_x)
    assert found == {}
    assert matched


def test_via_beside_a_strap(tmp_path):
    # A's track lies 0.375 um from the X strap, where only a Via1 with its Metal1 endcap along y fits
    plan = Plan(name="adv_review_via", sites=5, nmos=[(1, 5)], pmos=[(1, 5)],
                contacts={1: ("VSS", "VDD"), 3: ("X", "X"), 5: ("Y", "Y")}, gates={2: ("A", "A"), 4: ("B", "B")},
                straps=(3,), pmos_rows={3: (6,)}, pins={"A": (2, 4), "B": (5, 4), "Y": (5, 3), "X": (3, 7)},
                outputs=("X", "Y"))
    held, detail = attempt(plan, ("A", "B", "X", "Y", "VDD", "VSS"), STRAP_DEVICES, tmp_path)
    record("via_beside_a_strap", held, detail)


# guard rings

def ringed(name, sites, space):
    """An inverter in a guard ring whose tap columns are centred in the room on each side, as in the DMV."""
    plan = Plan(name=name, sites=sites, nmos=[(1, 3)], pmos=[(1, 3)], contacts={1: ("VSS", "VDD"), 3: ("Y", "Y")},
                gates={2: ("A", "A")}, pins={"A": (2, 4), "Y": (3, 2)}, space={1: space})
    xs, _ = positions(plan)
    width = template.cell_width(sites)
    left, right = snap(xs[1] - DIFFUSION_REACH), snap(xs[3] + DIFFUSION_REACH)
    outer = snap((0 + left) / 2 - RING_COLUMN_WIDTH / 2)
    inner = snap((right + width) / 2 + RING_COLUMN_WIDTH / 2)
    print(f"{name}: Activ from {left} to {right}, ring from {outer} to {inner}")
    return replace(plan, rings=[(outer, inner, 0, width)])


def test_ring_with_room(tmp_path):
    _, found, matched = judged(ringed("adv_review_ring", 6, 0.9), ("A", "Y", "VDD", "VSS"), inverter(), tmp_path)
    assert found == {}
    assert matched


def test_ring_beside_its_devices(tmp_path):
    # The left column stands 0.205 um from the inverter's Activ, under Act.b
    plan = ringed("adv_review_ring_tight", 5, 0.6)
    try:
        cell = build(plan)
    except ValueError as error:
        record("ring_beside_its_devices", True, f"refused: {error}")
        return
    found = drc(cell, tmp_path)
    record("ring_beside_its_devices", found == {}, f"kit DRC {found or 'clean'}")


def test_dmv_rings_pass_the_kit_deck(tmp_path):
    cell = dmv.generate()
    print(f"adv_dmv_1: rings {dmv.plan().rings}")
    assert drc(cell, tmp_path) == {}


# the re-laid cells

@pytest.mark.parametrize("module", [celem, xmv, dfrq], ids=["adv_celem_1", "adv_xmv_1", "adv_dfrq_1"])
def test_relaid_cell_matches_in_the_kit_deck(module, tmp_path):
    cell = module.generate()
    lines = (SCHEMATICS / cell.name / f"{cell.name}.cdl").read_text().splitlines()
    ports = next(line for line in lines if line.startswith(".SUBCKT")).split()[2:]
    devices = [line for line in lines if line[:1] in ("M", "+")]
    print(f"{cell.name}: {len(devices)} device lines, ports {' '.join(ports)}")
    assert kitlvs.check_cell(cell, ports, devices, tmp_path)


# the kit LVS runner

def test_lvs_finds_a_swapped_stack(tmp_path):
    swapped = [line.replace(" A ", " T ").replace(" C ", " A ").replace(" T ", " C ") if line.startswith("MN") else line
               for line in NAND3_DEVICES]
    assert not kitlvs.check_cell(build(NAND3), PORTS3, swapped, tmp_path)


def test_lvs_missing_log_fails(tmp_path):
    with pytest.raises(kitlvs.LvsError, match="cannot read"):
        kitlvs.read_log(tmp_path / "absent.log")


def test_lvs_log_without_verdict_fails(tmp_path):
    log = tmp_path / "cut.log"
    log.write_text("Starting SG13G2 LVS Comparison in strict port mode.\n")
    with pytest.raises(kitlvs.LvsError, match="neither a match nor a mismatch"):
        kitlvs.read_log(log)


def test_lvs_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitlvs.LvsError, match="deck is missing"):
        kitlvs.deck()
