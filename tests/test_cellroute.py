# Cell router tests

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import networkx
import pytest

from advota import cellroute, template
from advota.cellroute import METAL1, METAL2, Grid, RouteError
from advota.cells import columns
from advota.cells.base import Cell
from advota.layers import LAYERS
from advota.rules import RULES

REPOSITORY = Path(__file__).resolve().parent.parent
SITES = 4


def connected(grid, net, nodes):
    """True when the wires and vias of the net join all the nodes."""
    graph = networkx.Graph()
    graph.add_nodes_from(nodes)
    graph.add_edges_from(edge for edge in grid.edges if grid.owner[edge[0]] == net)
    graph.add_edges_from(((METAL1, k, j), (METAL2, k, j)) for (k, j), owner in grid.vias.items() if owner == net)
    return all(networkx.has_path(graph, nodes[0], node) for node in nodes[1:])


def wall(grid, centre, how):
    """Shut in a node on Metal1 by blocking its neighbours or giving them to another net."""
    for step, _ in grid.neighbours(centre):
        if not grid.exists(step):
            continue
        if how == "blocked":
            grid.blocked.add(step)
        else:
            grid.claim(step, "VSS")


def metal1_area(grid):
    cell = Cell("adv_stub", SITES)
    columns.draw_routes(cell, grid)
    layer, datatype = LAYERS["Metal1"]
    shapes = cell.gds.get_polygons(layer=layer, datatype=datatype)
    return sum(shape.area() for shape in gdstk.boolean(shapes, [], "or", precision=1e-4))


def test_open_net_is_routed():
    first, second = (METAL1, 1, 3), (METAL1, 3, 5)
    routed, order = cellroute.route(Grid(SITES), {"S": [{first}, {second}]})
    print(f"S: {len(routed.edges)} wires, {len(routed.vias)} vias")

    # Check the terminals are joined by wires of their own net
    assert order == ("S",)
    assert routed.edges
    assert connected(routed, "S", [first, second])
    assert all(routed.owner[node] == "S" for edge in routed.edges for node in edge)


def test_two_nets_share_the_grid():
    nets = {"S": [{(METAL1, 1, 3)}, {(METAL1, 3, 3)}], "SN": [{(METAL1, 2, 2)}, {(METAL1, 2, 6)}]}
    routed, order = cellroute.route(Grid(SITES), nets)
    print(f"order {order}, {len(routed.edges)} wires, {len(routed.vias)} vias")

    # Check both nets are joined
    for net, groups in nets.items():
        assert connected(routed, net, [node for group in groups for node in group])
    assert set(order) == set(nets)


@pytest.mark.parametrize("how", ["blocked", "held"])
def test_walled_net_fails_by_name(how):
    grid = Grid(SITES)
    locked = (METAL1, 2, 5)
    wall(grid, locked, how)
    nets = {"S": [{(METAL1, 1, 2)}, {(METAL1, 3, 2)}], "SN": [{locked}, {(METAL1, 3, 7)}]}

    # Expect the shut-in net to be named
    with pytest.raises(RouteError, match="SN") as failure:
        cellroute.route(grid, nets)
    print(f"{how}: {failure.value}")
    assert "no path for SN" in str(failure.value)


@pytest.mark.parametrize("blocked, direction", [((), "x"), (((METAL1, 1, 4), (METAL1, 3, 4)), "y")])
def test_lonely_terminal_gets_a_stub(blocked, direction):
    grid = Grid(SITES)
    grid.blocked.update(blocked)
    terminal = (METAL1, 2, 4)
    routed, _ = cellroute.route(grid, {"A": [{terminal}]})

    # Check the one stub and its direction
    stubs = [edge for edge in routed.edges if terminal in edge]
    assert len(stubs) == 1
    other = next(node for node in stubs[0] if node != terminal)
    assert other[0] == METAL1
    assert (other[1] != terminal[1]) == (direction == "x")

    # Measure the drawn stub against the minimum area
    drawn = metal1_area(routed)
    print(f"stub along {direction}: {drawn:.4f} um2, M1.d {RULES['M1.d']} um2")
    assert drawn >= RULES["M1.d"]


def test_stub_without_room_fails_by_name():
    grid = Grid(SITES)
    terminal = (METAL1, 2, 4)
    grid.blocked.update({(METAL1, 1, 4), (METAL1, 3, 4)})
    grid.owner.update({(METAL1, 2, 3): "VSS", (METAL1, 2, 5): "VSS"})

    # Expect the net and node to be named, with no room to stub or to grow the pad
    with pytest.raises(RouteError, match="stub of A") as failure:
        cellroute.route(grid, {"A": [{terminal}]}, fed=("VSS",))
    print(failure.value)
    assert grid.grown == {}


def test_pad_grows_where_no_stub_fits():
    grid = Grid(SITES)
    terminal = (METAL1, 2, 4)
    grid.blocked.update(step for step, _ in grid.neighbours(terminal) if step[0] == METAL1)
    routed, _ = cellroute.route(grid, {"A": [{terminal}]})

    # Expect a taller pad of the least area and no stub
    area = cellroute.piece_area(routed, METAL1, {terminal})
    print(f"grown pad {routed.grown}, {area:.4f} um2")
    assert terminal in routed.grown and not routed.edges
    assert RULES["M1.d"] <= area < RULES["M1.d"] + 2 * template.GRID * RULES["M1.a"] + 1e-6


def test_route_is_repeatable():
    nets = {
        "S": [{(METAL1, 1, 3)}, {(METAL1, 3, 5)}],
        "SN": [{(METAL1, 1, 5)}, {(METAL1, 3, 3)}],
        "Y": [{(METAL1, 2, 7)}],
    }

    # Route the same nets twice
    runs = []
    for _ in range(2):
        routed, order = cellroute.route(Grid(SITES), nets)
        runs.append((order, sorted(routed.edges), sorted(routed.vias.items())))
    print(f"order {runs[0][0]}, {len(runs[0][1])} wires")
    assert runs[0] == runs[1]


SCRIPT = """
from advota.cells import xmv
from advota.layers import LAYERS
cell = xmv.generate()
print(cell.route_order)
for name in ("Metal1", "Metal2", "Via1"):
    layer, datatype = LAYERS[name]
    shapes = cell.gds.get_polygons(layer=layer, datatype=datatype)
    for points in sorted(sorted((round(x, 4), round(y, 4)) for x, y in shape.points) for shape in shapes):
        print(name, points)
"""


def test_voter_wires_do_not_depend_on_hash_seed():
    outputs = []

    # Draw the voter in two interpreters with different string hashing
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", SCRIPT], cwd=REPOSITORY, env=environment,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        outputs.append(result.stdout)
    print(f"adv_xmv_1: route order {outputs[0].splitlines()[0]}, {len(outputs[0].splitlines()) - 1} shapes")
    assert outputs[0] == outputs[1]


# columns at any x, as the column compiler places them

def footprints_apart(grid):
    """Pairs of nodes of different nets whose metal comes within the layer's spacing."""
    near = []
    for node, net in sorted(grid.owner.items()):
        for other in grid.around(node):
            held = grid.owner.get(other)
            if held not in (None, net) and node < other and not grid.apart(node, other):
                near.append((node, other))
    return near


@pytest.mark.parametrize("gap, apart", [(0.34, True), (0.335, False)])
def test_wires_on_close_columns(gap, apart):
    grid = cellroute.Grid(4, xs={1: 0.5, 2: 0.5 + gap})
    a, b = (METAL1, 1, 4), (METAL1, 2, 4)
    print(f"wires {gap} um apart: {'apart' if grid.apart(a, b) else 'too close'}")
    assert grid.apart(a, b) == apart
    assert grid.apart(b, a) == apart


def test_crossing_nets_on_close_columns_keep_their_spacing():
    grid = cellroute.Grid(6, xs={1: 0.3, 2: 0.55, 3: 0.8, 4: 1.3, 5: 1.8})
    nets = {"A": [{(METAL1, 1, 4)}, {(METAL1, 5, 4)}], "B": [{(METAL1, 3, 3)}, {(METAL1, 3, 5)}]}
    routed, rounds = cellroute.negotiate(grid, nets, fed=())
    print(f"negotiated in {rounds} rounds, {len(routed.edges)} wires, {len(routed.vias)} vias")
    for net, groups in nets.items():
        assert connected(routed, net, [node for group in groups for node in group])
    assert footprints_apart(routed) == []


def test_notch_between_pieces_of_one_net_is_bridged():
    grid = cellroute.Grid(4, xs={1: 0.5, 2: 0.75, 3: 1.5})
    for a, b in (((METAL1, 1, 4), (METAL1, 1, 5)), ((METAL1, 1, 5), (METAL1, 2, 5)), ((METAL1, 2, 5), (METAL1, 2, 4))):
        grid.join(a, b, "A")
    cellroute.bridge(grid)
    print(f"edges after bridging: {sorted(grid.edges)}")
    assert ((METAL1, 1, 4), (METAL1, 2, 4)) in grid.edges


def test_pieces_far_apart_are_left_alone():
    grid = cellroute.Grid(4, xs={1: 0.5, 2: 0.84, 3: 1.5})
    grid.join((METAL1, 1, 4), (METAL1, 1, 5), "A")
    grid.join((METAL1, 2, 4), (METAL1, 2, 5), "A")
    before = set(grid.edges)
    cellroute.bridge(grid)
    assert grid.edges == before


def test_stub_on_close_columns_reaches_the_least_area():
    grid = cellroute.Grid(4, xs={1: 0.5, 2: 0.7, 3: 0.9, 4: 1.1})
    grid.owner[(METAL1, 2, 4)] = "A"
    grid.pads[(METAL1, 2, 4)] = (0.13, 0.08)
    grid.blocked.update({(METAL1, 2, 3), (METAL1, 2, 5)})
    cellroute.add_stubs(grid)
    nodes = {node for node, net in grid.owner.items() if net == "A"}
    area = cellroute.piece_area(grid, METAL1, nodes)
    print(f"stub over {len(nodes)} nodes: {area:.4f} um2, M1.d {RULES['M1.d']} um2")
    assert area >= RULES["M1.d"]
    assert len(nodes) > 2


@pytest.mark.parametrize("detour", [True, False])
def test_polish_keeps_the_cheaper_tree(detour):
    grid = Grid(SITES)
    first, second = (METAL1, 1, 3), (METAL1, 3, 3)
    nets = {"A": [{first}, {second}]}
    grid.owner.update({first: "A", second: "A"})

    # Lay the net either over Metal2 or straight along its row
    if detour:
        path = [(METAL2, 1, 3), (METAL2, 2, 3), (METAL2, 3, 3)]
        edges = list(zip(path, path[1:]))
        vias = [(1, 3), (3, 3)]
    else:
        path = [first, (METAL1, 2, 3), second]
        edges = list(zip(path, path[1:]))
        vias = []
    for a, b in edges:
        grid.join(a, b, "A")
    grid.vias.update((place, "A") for place in vias)
    routes = {"A": (set(path) | {first, second}, [tuple(sorted(edge)) for edge in edges], vias)}
    cellroute.polish(grid, nets, routes)
    layers = {node[0] for edge in grid.edges for node in edge}
    print(f"detour {detour}: layers {layers}, vias {grid.vias}")
    assert layers == {METAL1} and grid.vias == {}
    assert connected(grid, "A", [first, second])
