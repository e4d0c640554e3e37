# Column compiler tests

import math

import gdstk
import pytest

from advota import cellroute, template
from advota.cells import columns
from advota.cells.columns import Plan, Shape, build, positions
from advota.layers import LAYERS
from advota.rules import RULES
from tests import kitdrc

GRID = template.GRID


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


# a series pair on both sides, pads on rows 3 and 5
SERIES = Plan(name="adv_series_1", sites=4, nmos=[(1, 5)], pmos=[(1, 5)],
              contacts={1: ("VSS", "VDD"), 5: ("Y", "Y")}, bare={3: ("N1", "P1")},
              gates={2: ("A", "A"), 4: ("B", "B")}, pad_rows={(2, "n"): 3, (4, "n"): 5},
              pins={"A": (2, 4), "B": (4, 5), "Y": (5, 3)})

# a gate between two nets strapped from nMOS to pMOS on Metal1; the gate leaves on row 7
STRAPPED = Plan(name="adv_strap_1", sites=4, nmos=[(1, 3)], pmos=[(1, 3)],
                contacts={1: ("X", "X"), 3: ("Z", "Z")}, gates={2: ("G", "G")}, straps=(1, 3),
                pmos_rows={1: (6,), 3: (6,)}, anchors={1: "track"},
                pins={"X": (1, 3), "G": (2, 7), "Z": (3, 3)}, outputs=("Z",))

# Z between two gates of G, whose wire crosses Z's column on the pad row, so that Z's nMOS and pMOS can
# only meet through Z's own pin
PIN_JOINED = Plan(name="adv_join_1", nmos=[(1, 5)], pmos=[(1, 5)],
                  contacts={1: ("X", "X"), 3: ("Z", "Z"), 5: ("VSS", "VDD")}, gates={2: ("G", "G"), 4: ("G", "G")},
                  straps=(1,), pmos_rows={1: (6,), 3: (6,)}, anchors={1: "track"},
                  pins={"X": (1, 3), "G": (2, 4), "Z": (3, 3)}, outputs=("Z",))

SERIES_PITCH = up(columns.POLY_PAD_HALF + RULES["Gat.b"] + columns.GATE_HALF)
STRAP_PITCH = up(columns.CONTACT_METAL[0] + RULES["M1.b"] + columns.pad_metal(columns.SHARED_PAD_ROW)[0])
CONTACTED_PITCH = up(columns.GATE_HALF + RULES["Cnt.f"] + columns.CUT_HALF)


def judged(plan, folder):
    cell = build(plan)
    found = kitdrc.check_cell(cell, folder)
    print(f"{plan.name}: {cell.sites} sites, slots {cell.slots}, kit DRC {found or 'clean'}")
    return cell, found


def test_series_pair_at_the_pad_spacing(tmp_path):
    xs, _ = positions(SERIES)
    print(f"series pair: gates {xs[4] - xs[2]:.3f} um apart, Gat.b from the pad gives {SERIES_PITCH}")
    assert xs[4] - xs[2] == pytest.approx(SERIES_PITCH)
    assert SERIES_PITCH == pytest.approx(0.395)
    _, found = judged(SERIES, tmp_path)
    assert found == {}


def test_series_pair_one_step_closer_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(RULES, "Gat.b", RULES["Gat.b"] - GRID)
    _, found = judged(SERIES, tmp_path)
    assert found.get("Gat.b", 0) > 0


def test_gate_between_straps(tmp_path):
    xs, _ = positions(STRAPPED)
    print(f"strapped: straps {xs[3] - xs[1]:.3f} um apart, M1.b from the pad to each strap gives {2 * STRAP_PITCH}")
    assert xs[2] - xs[1] == pytest.approx(STRAP_PITCH)
    assert xs[3] - xs[2] == pytest.approx(STRAP_PITCH)
    assert 2 * STRAP_PITCH == pytest.approx(0.68)
    _, found = judged(STRAPPED, tmp_path)
    assert found == {}


def test_gate_between_straps_one_step_closer_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(RULES, "M1.b", RULES["M1.b"] - GRID)

    # Expect the router to refuse the pads, which it spaces by its own copy of the rule
    with pytest.raises(cellroute.RouteError, match="terminals of"):
        build(STRAPPED)

    # Expect the kit's deck to refuse the cell when the router is given the same rule
    monkeypatch.setitem(cellroute.SPACE, cellroute.METAL1, RULES["M1.b"])
    _, found = judged(STRAPPED, tmp_path)
    assert found.get("M1.b", 0) > 0


def test_pin_joined_side_at_the_contacted_pitch(tmp_path):
    xs, _ = positions(PIN_JOINED)
    print(f"pin-joined: strap side {xs[2] - xs[1]:.3f} um, pin side {xs[3] - xs[2]:.3f} um")
    assert xs[2] - xs[1] == pytest.approx(STRAP_PITCH)
    assert xs[3] - xs[2] == pytest.approx(CONTACTED_PITCH)
    assert xs[4] - xs[3] == pytest.approx(CONTACTED_PITCH)
    assert CONTACTED_PITCH == pytest.approx(0.255)
    cell, found = judged(PIN_JOINED, tmp_path)
    assert found == {}

    # Check that Z's nMOS and pMOS meet only through its pin, with no Metal1 of Z on the pad row
    grid = cell.grid
    metal1 = [node for node, owner in grid.owner.items() if owner == "Z" and node[0] == cellroute.METAL1]
    vias = sorted(row for (_, row), owner in grid.vias.items() if owner == "Z")
    print(f"Z: vias on rows {vias}, Metal1 on rows {sorted({node[2] for node in metal1})}")
    assert columns.SHARED_PAD_ROW not in {node[2] for node in metal1}
    assert len(vias) == 2 and vias[0] < columns.SHARED_PAD_ROW < vias[1]


def test_contact_one_step_closer_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(RULES, "Cnt.f", RULES["Cnt.f"] - GRID)
    _, found = judged(PIN_JOINED, tmp_path)
    assert found.get("Cnt.f", 0) > 0


def test_neighbours_on_one_net_share_a_slot():
    plan = Plan(name="adv_pair_1", nmos=[(1, 5)], pmos=[(1, 5)],
                contacts={1: ("Y", "Y"), 3: ("VSS", "VDD"), 5: ("Z", "Z")}, gates={2: ("A", "A"), 4: ("B", "B")},
                pins={"A": (2, 4), "B": (4, 4)})
    xs, sites = positions(plan)
    print(f"two inverters on one supply slot: {xs}, {sites} sites")
    assert xs[4] - xs[2] == pytest.approx(2 * CONTACTED_PITCH)
    assert sites == math.ceil((xs[5] + columns.DIFFUSION_REACH + RULES["Act.b"] / 2) / template.SITE_WIDTH)


# compaction picks the greatest of the needed distances

def test_needed_takes_the_greatest_in_both_orders():
    poly = [Shape("GatPoly", -0.065, 0.3, 0.065, 3.4, 2)]
    pad = [Shape("GatPoly", -0.15, 1.11, 0.15, 1.41, 4)]
    metal = [Shape("Metal1", -0.08, 0.84, 0.08, 2.52, "X")]
    left = poly + metal
    for right in ([*pad, Shape("Metal1", -0.08, 1.55, 0.08, 1.81, "G")],
                  [Shape("Metal1", -0.08, 1.55, 0.08, 1.81, "G"), *pad]):
        for order in (left, left[::-1]):
            distance = columns.needed(order, right, {})
            print(f"needed {distance:.3f} um")
            assert distance == pytest.approx(max(0.065 + RULES["Gat.b"] + 0.15, 0.08 + RULES["M1.b"] + 0.08))


def test_shapes_apart_in_y_need_no_spacing():
    low = [Shape("Metal1", -0.08, 0.71, 0.08, 0.97, "X")]
    high = [Shape("Metal1", -0.13, 0.97 + RULES["M1.b"], 0.13, 1.34, "Y")]
    closer = [Shape("Metal1", -0.13, 0.97 + RULES["M1.b"] - GRID, 0.13, 1.34, "Y")]
    assert columns.needed(low, high, {}) == 0.0
    assert columns.needed(low, closer, {}) == pytest.approx(0.08 + RULES["M1.b"] + 0.13)


@pytest.mark.parametrize("x, expected", [(0.70, 1), (0.73, 2), (0.72, 1)])
def test_nearest_track(x, expected):
    found = columns.Columns({1: 0.3}, 4)
    print(f"x={x}: track {found.nearest_track(x)}")
    assert found.nearest_track(x) == expected
    assert found.nearest_track(x, taken={expected}) != expected


def test_no_free_track_fails():
    with pytest.raises(ValueError, match="every track"):
        columns.Columns({1: 0.3}, 2).nearest_track(0.3, taken={1})


# plans that cannot be drawn

def test_strip_ending_without_contact_fails():
    plan = Plan(name="adv_bad_1", nmos=[(1, 3)], pmos=[(1, 3)], contacts={1: ("VSS", "VDD")},
                bare={3: ("Y", "Y")}, gates={2: ("A", "A")}, pins={"A": (2, 4)})
    with pytest.raises(ValueError, match="must end on a contact"):
        positions(plan)


def test_too_few_sites_fails():
    with pytest.raises(ValueError, match="need 3 sites, the plan gives 2"):
        positions(Plan(**{**SERIES.__dict__, "sites": 2}))


def test_pad_off_the_pad_rows_fails():
    with pytest.raises(ValueError, match="row 6"):
        positions(Plan(**{**SERIES.__dict__, "pad_rows": {(2, "n"): 6}}))


def test_strap_across_two_nets_fails():
    plan = Plan(**{**SERIES.__dict__, "contacts": {1: ("VSS", "VDD"), 5: ("Y", "Z")}, "straps": (5,)})
    with pytest.raises(ValueError, match="strapped across nets Y and Z"):
        build(plan)


def test_clashing_terminals_fail_before_routing():
    grid = cellroute.Grid(4, xs={1: 0.5, 2: 0.7, 3: 1.44})
    nets = {"A": [{(cellroute.METAL1, 1, 4)}, {(cellroute.METAL1, 3, 4)}], "B": [{(cellroute.METAL1, 2, 4)}]}
    with pytest.raises(cellroute.RouteError, match="terminals of A and B stand too close"):
        cellroute.negotiate(grid, nets)


# notches within one net

def metal1(cell):
    layer, datatype = LAYERS["Metal1"]
    return [polygon for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def test_notch_of_one_net_is_closed():
    cell = columns.Cell("adv_notch", 4)
    grid = cellroute.Grid(4)
    grid.owner[(cellroute.METAL1, 1, 2)] = "Y"

    # Draw a tall pad and a wire that turns up 0.035 um beside it
    x, y = grid.xy((cellroute.METAL1, 1, 2))
    cell.rect("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)
    cell.rect("Metal1", x - 0.08, y - 0.08, x + 0.355, y + 0.08)
    cell.rect("Metal1", x + 0.195, y - 0.08, x + 0.355, y + 0.5)
    columns.close_notches(cell, grid)
    shapes = metal1(cell)
    filled = gdstk.rectangle((x + 0.08, y + 0.08), (x + 0.195, y + 0.13))
    print(f"closed: {len(shapes)} polygons, {sum(shape.area() for shape in shapes):.4f} um2")
    assert len(shapes) == 1
    assert gdstk.boolean([filled], shapes, "not", precision=1e-4) == []


def test_metal1_joining_two_nets_fails():
    cell = columns.Cell("adv_short", 4)
    grid = cellroute.Grid(4)
    grid.owner[(cellroute.METAL1, 1, 3)] = "A"
    grid.owner[(cellroute.METAL1, 2, 3)] = "B"
    cell.rect("Metal1", 0.4, 1.18, 1.0, 1.34)
    with pytest.raises(ValueError, match="joins A, B"):
        columns.close_notches(cell, grid)


# the kit DRC runner

def test_garbled_report_fails(tmp_path):
    report = tmp_path / "front.lyrdb"
    report.write_text("<report-database><items><item>")
    with pytest.raises(kitdrc.DrcError, match="cannot read"):
        kitdrc.read_report(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(kitdrc.DrcError, match="cannot read"):
        kitdrc.read_report(tmp_path / "absent.lyrdb")


def test_report_without_items_fails(tmp_path):
    report = tmp_path / "front.lyrdb"
    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(kitdrc.DrcError, match="not a KLayout report"):
        kitdrc.read_report(report)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitdrc.DrcError, match="deck is missing"):
        kitdrc.deck_folder()


# a multiplexer whose S and SN change sides: S is bridged in poly from the pMOS gate of slot 2 to the
# nMOS gate of slot 4, and SN crosses the bridge on Metal1
BRIDGED = Plan(name="adv_bridge_1", nmos=[(1, 5)], pmos=[(1, 5)],
               contacts={1: ("B", "B"), 3: ("Y", "Y"), 5: ("C", "C")}, gates={2: ("SN", "S"), 4: ("S", "SN")},
               bridges={(4, "n"): (2, "p")}, pmos_rows={1: (7,), 3: (7,), 5: (7,)},
               anchors={1: "track", 3: "track", 5: "track"},
               pins={"B": (1, 2), "Y": (3, 2), "C": (5, 2), "S": (2, 6), "SN": (4, 6)})


def test_poly_bridge(tmp_path):
    cell, found = judged(BRIDGED, tmp_path)
    assert found == {}

    # Check the bridge lies on row 4 between the two gates, and the bridged gate has no pad
    layer, datatype = LAYERS["GatPoly"]
    y = columns.y_of(columns.BRIDGE_ROW)
    bridges = [polygon for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)
               and abs(polygon.bounding_box()[0][1] - (y - columns.GATE_HALF)) < 1e-6
               and polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] > 0.3]
    print(f"bridges: {[polygon.bounding_box() for polygon in bridges]}")
    assert len(bridges) == 1
    (x0, _), (x1, _) = bridges[0].bounding_box()
    assert (x0, x1) == pytest.approx((cell.slots[2] - columns.GATE_HALF, cell.slots[4] + columns.GATE_HALF))
    pads = {node for node in cell.grid.pads if node[1] == columns.Columns(cell.slots, cell.sites).slot[4]}
    assert {node[2] for node in pads} == {columns.PMOS_PAD_ROW}


def test_pad_on_the_bridge_row_fails():
    plan = Plan(**{**BRIDGED.__dict__, "pad_rows": {(2, "n"): columns.BRIDGE_ROW}})
    with pytest.raises(ValueError, match="closer than Gat.b"):
        positions(plan)


@pytest.mark.parametrize("bridges, message", [
    ({(4, "n"): (2, "n")}, "do not qualify"),
    ({(4, "n"): (4, "p")}, "do not qualify"),
])
def test_bad_bridge_fails(bridges, message):
    with pytest.raises(ValueError, match=message):
        positions(Plan(**{**BRIDGED.__dict__, "bridges": bridges}))


def test_bridge_over_a_gate_fails():
    plan = Plan(**{**BRIDGED.__dict__, "gates": {2: ("SN", "S"), 3: ("Y", "Y"), 4: ("S", "SN")}, "contacts": {1: ("B", "B"), 5: ("C", "C")}})
    with pytest.raises(ValueError, match="do not qualify"):
        positions(plan)


# fixed wires, pin tracks and Metal2 on slot columns: X of two inverters joined on Metal2 row 2 over the
# shared VSS contact, and S of two split gates reached on Metal2 between the straps of X and Z
METAL1, METAL2 = cellroute.METAL1, cellroute.METAL2
WIRED = Plan(name="adv_wire_1", nmos=[(1, 5)], pmos=[(1, 5)],
             contacts={1: ("X", "X"), 3: ("VSS", "VDD"), 5: ("X", "X")}, gates={2: ("A", "A"), 4: ("B", "B")},
             straps=(1, 5), pmos_rows={1: (7,), 3: (7,), 5: (7,)},
             wires={"X": [[(METAL1, 1, 2), (METAL2, 1, 2), (METAL2, 5, 2), (METAL1, 5, 2)]]},
             pins={"A": (2, 4), "B": (4, 4)}, tracks={"A": 1, "B": 3}, metal2_anywhere=True, upright_vias=True)


def test_fixed_wire_joins_its_net(tmp_path):
    cell, found = judged(WIRED, tmp_path)
    assert found == {}

    # Check X is the fixed wire alone, on Metal2 between the two slot columns
    grid = cell.grid
    metal2 = sorted(node for node, owner in grid.owner.items() if owner == "X" and node[0] == METAL2)
    vias = sorted(place for place, owner in grid.vias.items() if owner == "X")
    print(f"X: Metal2 {metal2}, vias {vias}")
    assert {node[2] for node in metal2} == {2}
    assert [grid.xy(node)[0] for node in (metal2[0], metal2[-1])] == pytest.approx([cell.slots[1], cell.slots[5]])
    assert len(vias) == 2


def test_pins_take_their_given_tracks():
    cell = build(WIRED)
    centres = {pin["name"]: (pin["rect"][0] + pin["rect"][2]) / 2 for pin in cell.pins if pin["layer"] == "Metal2"}
    print(f"pin centres {centres}")
    assert centres == pytest.approx({"A": template.SITE_WIDTH, "B": 3 * template.SITE_WIDTH})


@pytest.mark.parametrize("tracks", [{"A": 1, "B": 1}, {"A": 1, "B": 9}])
def test_pin_on_a_taken_or_missing_track_fails(tracks):
    with pytest.raises(ValueError, match="not a free track"):
        build(Plan(**{**WIRED.__dict__, "tracks": tracks}))


@pytest.mark.parametrize("path, message", [
    ([(METAL1, 1, 2), (METAL2, 5, 2)], "moves"),
    ([(METAL2, 1, 2), (METAL2, 5, 3)], "not straight"),
    ([(METAL2, 1, 2), (METAL2, 7, 2)], "does not hold"),
    ([(METAL2, 1, 2), (METAL2, 1, 9)], "leaves the grid"),
])
def test_garbled_wire_fails(path, message):
    with pytest.raises(ValueError, match=message):
        build(Plan(**{**WIRED.__dict__, "wires": {"X": [path]}}))


def test_wire_over_another_net_fails():
    plan = Plan(**{**WIRED.__dict__, "wires": {"X": [[(METAL1, 1, 2), (METAL1, 5, 2)]]}})
    with pytest.raises(cellroute.RouteError, match="held by VSS"):
        build(plan)


def test_metal2_on_slot_columns_needs_the_option():
    with pytest.raises(ValueError, match="leaves the grid"):
        build(Plan(**{**WIRED.__dict__, "metal2_anywhere": False}))


# X strapped in three slots between two split gates, with S on the nMOS pads (row 3) and T on the pMOS
# pads (row 5), each joined on Metal2 over the middle strap, so that the slots stand at the pad's pitch
# from the straps and a via on a pad fits only with its Metal1 endcap along y
SPLIT = Plan(name="adv_split_1", nmos=[(1, 5)], pmos=[(1, 5)],
             contacts={1: ("X", "X"), 3: ("X", "X"), 5: ("X", "X")}, gates={2: ("S", "T"), 4: ("S", "T")},
             straps=(1, 3, 5), pmos_rows={1: (7,), 3: (7,), 5: (7,)},
             pad_rows={(2, "n"): 3, (2, "p"): 5, (4, "n"): 3, (4, "p"): 5},
             wires={"S": [[(METAL1, 2, 3), (METAL2, 2, 3), (METAL2, 4, 3), (METAL1, 4, 3)]],
                    "T": [[(METAL1, 2, 5), (METAL2, 2, 5), (METAL2, 4, 5), (METAL1, 4, 5)]],
                    "X": [[(METAL1, 1, 7), (METAL2, 1, 7), (METAL2, 5, 7), (METAL1, 5, 7)],
                          [(METAL2, 3, 7), (METAL1, 3, 7)]]},
             pins={}, metal2_anywhere=True, upright_vias=True)


def test_upright_via_between_straps(tmp_path):
    xs, _ = positions(SPLIT)
    pitch = up(columns.pad_metal(columns.NMOS_PAD_ROW)[0] + RULES["M1.b"] + columns.METAL1_HALF)
    print(f"split gate: straps {xs[2] - xs[1]:.3f} um from the gate, pad pitch {pitch}")
    assert xs[2] - xs[1] == pytest.approx(pitch)
    _, found = judged(SPLIT, tmp_path)
    assert found == {}


def test_via_along_x_between_straps_fails(tmp_path):
    _, found = judged(Plan(**{**SPLIT.__dict__, "upright_vias": False}), tmp_path)
    assert found.get("M1.b", 0) > 0


def test_upright_pads_turn_the_via():
    grid = cellroute.Grid(4)
    node = (METAL1, 2, 3)
    grid.pads[node] = columns.pad_metal(columns.NMOS_PAD_ROW)
    along = grid.footprint(node, via=True)
    grid.upright_pads = True
    upright = grid.footprint(node, via=True)
    print(f"via on a row-3 pad: {along} along x, {upright} along y")
    assert upright[0] < along[0] and upright[1] > along[1]
    assert upright[0] == pytest.approx(columns.pad_metal(columns.NMOS_PAD_ROW)[0])


def test_bridged_shared_gate_has_no_pad():
    plan = Plan(name="adv_chain_1", nmos=[(1, 5)], pmos=[(1, 5)],
                contacts={1: ("VSS", "VDD"), 3: ("Y", "Y"), 5: ("VSS", "VDD")}, gates={2: ("A", "A"), 4: ("A", "A")},
                bridges={(4, "n"): (2, "n")}, pins={"A": (2, 4), "Y": (3, 2)})
    pieces = columns.gate_pieces(plan, 4)
    print(f"bridged shared gate: {pieces}")
    assert [row for *_, row in pieces] == [None]
    assert [row for *_, row in columns.gate_pieces(plan, 2)] == [columns.SHARED_PAD_ROW]
