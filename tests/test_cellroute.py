# Cell router tests

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import networkx
import pytest

from advota import cellroute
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
    grid.blocked.update(step for step, _ in grid.neighbours(terminal) if step[0] == METAL1)

    # Expect the net and node to be named
    with pytest.raises(RouteError, match="stub of A") as failure:
        cellroute.route(grid, {"A": [{terminal}]})
    print(failure.value)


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
