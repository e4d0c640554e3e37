# DMV layout and guard ring tests

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import networkx
import pytest

from advota import build, cellroute, primitives, template
from advota.cellroute import METAL1, METAL2, Grid, RouteError
from advota.cells import dmv
from advota.cells.base import Cell
from advota.layers import LAYERS
from advota.rules import RULES

REPOSITORY = Path(__file__).resolve().parent.parent
PRECISION = 1e-4
TOLERANCE = 1e-6
RING = (0.27, 9.33)
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@pytest.fixture(scope="module")
def voter():
    return dmv.generate()


@pytest.fixture(scope="module")
def ring():
    cell = Cell("adv_ring", 20)
    gaps = primitives.guard_ring(cell, *RING)
    primitives.wells(cell, gaps)
    return cell, gaps


def shapes(cell, name):
    layer, datatype = LAYERS[name]
    return cell.gds.get_polygons(layer=layer, datatype=datatype)


def box(rect):
    return gdstk.rectangle(tuple(rect[:2]), tuple(rect[2:]))


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def outside(pieces, cover):
    return area(gdstk.boolean(pieces, cover, "not", precision=PRECISION))


def joined(rects):
    """True when the rectangles form one piece, each touching the next along an edge."""
    graph = networkx.Graph()
    graph.add_nodes_from(range(len(rects)))
    for i, a in enumerate(rects):
        for k, b in enumerate(rects[:i]):
            across = min(a[2], b[2]) - max(a[0], b[0])
            along = min(a[3], b[3]) - max(a[1], b[1])
            if min(across, along) > -TOLERANCE and max(across, along) > TOLERANCE:
                graph.add_edge(i, k)
    return networkx.is_connected(graph)


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def flattened_devices(name, seen=()):
    """MOS models of a hand-written schematic with its subcircuit instances expanded."""
    models = []
    for line in (REPOSITORY / "cells" / name / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "MmXx":
            continue
        model = next(word for word in reversed(words) if "=" not in word)
        if words[0][0] in "Xx":
            assert model not in seen, f"{name} holds itself through {model}"
            models += flattened_devices(model, (*seen, name))
        else:
            models.append(model)
    return models


def test_ring_halves_are_closed(ring):
    cell, _ = ring
    vss = [piece["rect"] for piece in cell.activ if piece["net"] == "VSS"]
    vdd = [piece["rect"] for piece in cell.activ if piece["net"] == "VDD"]
    print(f"guard ring: {len(vss)} VSS and {len(vdd)} VDD Activ pieces")
    assert len(vss) == 3 and len(vdd) == 3

    # Check each half is one piece of Activ
    assert joined(vss), "the ptap strip and columns do not touch"
    assert joined(vdd), "the ntap strip and columns do not touch"

    # Check the columns meet the well edge from both sides at both ends
    for end in (RING[0], RING[1] - primitives.RING_COLUMN_WIDTH):
        lower = [rect for rect in vss if rect[0] == pytest.approx(end) and rect[3] > template.VSS_RAIL_Y + 0.5]
        upper = [rect for rect in vdd if rect[0] == pytest.approx(end) and rect[1] < template.VDD_RAIL_Y - 0.5]
        assert len(lower) == 1 and len(upper) == 1, f"no pair of tap columns at x={end}"
        assert lower[0][2] == pytest.approx(upper[0][2])
        assert lower[0][3] <= template.NWELL_BOTTOM - RULES["NW.f"] + TOLERANCE
        assert upper[0][1] >= template.NWELL_BOTTOM + RULES["NW.e"] - TOLERANCE
        print(f"guard ring: columns at x={end}, ptap to y={lower[0][3]}, ntap from y={upper[0][1]}")


def test_ring_taps_carry_their_supply(ring):
    cell, gaps = ring
    nwell, psd, cont = shapes(cell, "NWell"), shapes(cell, "pSD"), shapes(cell, "Cont")
    vss = [box(piece["rect"]) for piece in cell.activ if piece["net"] == "VSS"]
    vdd = [box(piece["rect"]) for piece in cell.activ if piece["net"] == "VDD"]
    print(f"guard ring: {len(cont)} contacts, pSD gaps {gaps}")

    # Check the ptap is p+ in the p-well and the ntap n+ in the NWell
    assert outside(vss, psd) < TOLERANCE
    assert area(gdstk.boolean(vss, nwell, "and", precision=PRECISION)) < TOLERANCE
    assert outside(vdd, nwell) < TOLERANCE
    assert area(gdstk.boolean(vdd, psd, "and", precision=PRECISION)) < TOLERANCE

    # Check VSS and VDD Activ never touch, which would short the rails through the silicide
    assert gdstk.boolean(vss, vdd, "and", precision=PRECISION) == []
    assert min(gap(a.bounding_box()[0] + a.bounding_box()[1], b.bounding_box()[0] + b.bounding_box()[1])
               for a in vss for b in vdd) >= RULES["NW.e"] + RULES["NW.f"] - TOLERANCE

    # Check both strips are contacted to their rails
    for pieces, y in ((vss, template.VSS_RAIL_Y), (vdd, template.VDD_RAIL_Y)):
        on_rail = [c for c in cont if abs((c.bounding_box()[0][1] + c.bounding_box()[1][1]) / 2 - y) < TOLERANCE]
        assert on_rail and outside(on_rail, pieces) < TOLERANCE

    # Check the pSD band leaves each ntap column open
    assert len(gaps) == 2
    columns = [piece["rect"] for piece in cell.activ
               if piece["net"] == "VDD" and piece["rect"][2] - piece["rect"][0] < 1]
    for (x0, x1), column in zip(sorted(gaps), sorted(columns)):
        assert (x0, x1) == pytest.approx((column[0] - RULES["pSD.d1"], column[2] + RULES["pSD.d1"]))


def test_band_keeps_pmos_covered():
    cell = Cell("adv_band", 12)
    primitives.mos(cell, "pmos", 2.0, 3.5, 2.32, 3.24, [(2.75, "A")], ["Y", "VDD"])
    primitives.wells(cell, [(0.8, 1.2), (4.4, 4.8)])
    psd = [piece for piece in shapes(cell, "pSD") if piece.bounding_box()[0][1] >= template.PSD_BOTTOM]
    print(f"band: {len(psd)} pSD pieces over the pMOS band")

    # Expect one piece, the one over the pMOS, between the gaps
    assert len(psd) == 1
    (x0, _), (x1, _) = psd[0].bounding_box()
    assert (x0, x1) == pytest.approx((1.2, 4.4))


def test_width_and_spacings(voter):
    print(f"adv_dmv_1: {voter.sites} sites, {voter.width} um, {voter.figures}")

    # Check the width is on sites, and report it against the tapless limit
    assert voter.width == pytest.approx(voter.sites * template.SITE_WIDTH)
    if voter.sites > template.TAPLESS_MAX_SITES:
        print(f"adv_dmv_1 is {voter.sites} sites, over the {template.TAPLESS_MAX_SITES}-site tapless limit; "
              "it carries its own taps")

    # Recompute both spacings from the sidecar
    copies = [[piece["rect"] for piece in voter.activ if piece.get("copy") == index] for index in (0, 1)]
    outputs = [[piece["rect"] for piece in voter.activ if "side" in piece and piece["net"] == net]
               for net in ("N2", "N3")]
    assert all(copies) and all(outputs)
    assert voter.figures["copy_spacing_um"] == pytest.approx(min(gap(a, b) for a in copies[0] for b in copies[1]))
    assert voter.figures["n2_n3_spacing_um"] == pytest.approx(min(gap(a, b) for a in outputs[0] for b in outputs[1]))
    assert voter.figures["copy_spacing_um"] > 0


def test_each_copy_lies_in_its_ring(voter):
    for index in (0, 1):
        channels = [piece for piece in voter.activ if piece.get("copy") == index and piece["net"] is None]
        nets = {piece["net"] for piece in voter.activ if piece.get("copy") == index and piece["net"]}
        print(f"copy {index}: {len(channels)} channels, nets {sorted(nets)}")

        # Expect the voter and its inverter, 14 devices, and no other copy's nets
        assert len(channels) == 14
        assert f"N{index + 2}" in nets and f"N{1 - index + 2}" not in nets
        assert not any(net.startswith(f"XV{1 - index}/") for net in nets)

    # Expect the C-element outside both rings
    middle = [piece for piece in voter.activ if "side" in piece and "copy" not in piece]
    assert len([piece for piece in middle if piece["net"] is None]) == 12


def test_every_activ_names_its_net(voter):
    taps = [piece for piece in voter.activ if "side" not in piece]
    diffusion = [piece for piece in voter.activ if "side" in piece and piece["net"] is not None]
    channels = [piece for piece in voter.activ if "side" in piece and piece["net"] is None]
    print(f"adv_dmv_1: {len(taps)} tap, {len(diffusion)} diffusion and {len(channels)} channel pieces")
    assert {piece["net"] for piece in taps} == {"VSS", "VDD"}
    assert all(piece["gate"] for piece in channels)
    assert len(channels) == 40

    # Check the names follow the schematic's hierarchy
    for piece in diffusion:
        assert re.fullmatch(r"[ABCY]|N[0-3]|VDD|VSS|XV[01]/(S|SN|AN)|XC/(YB|N1|N2|P1|P2)", piece["net"]), piece


def test_schematic_flattens_to_forty():
    models = flattened_devices("adv_dmv_1")
    print(f"adv_dmv_1.cdl: {len(models)} MOS after expansion")
    assert len(models) == 40
    assert models.count(MODELS[0]) == 20 and models.count(MODELS[1]) == 20


def test_build_prints_the_spacings(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "adv_dmv_1"]) == 0
    line = capsys.readouterr().out
    print(line.strip())
    assert "copy_spacing_um" in line and "n2_n3_spacing_um" in line
    assert '"copy_spacing_um"' in (tmp_path / "adv_dmv_1.json").read_text()


SCRIPT = """
from advota.cells import dmv
from advota.layers import LAYERS
cell = dmv.generate()
print(cell.route_order)
for name in ("Metal1", "Metal2", "Via1"):
    layer, datatype = LAYERS[name]
    for points in sorted(sorted((round(x, 4), round(y, 4)) for x, y in shape.points)
                         for shape in cell.gds.get_polygons(layer=layer, datatype=datatype)):
        print(name, points)
"""


def test_wires_do_not_depend_on_hash_seed():
    outputs = []

    # Draw the voter in two interpreters with different string hashing
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", SCRIPT], cwd=REPOSITORY, env=environment,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        outputs.append(result.stdout)
    print(f"adv_dmv_1: {outputs[0].splitlines()[0]} rounds, {len(outputs[0].splitlines()) - 1} shapes")
    assert outputs[0] == outputs[1]


def connected(grid, net, nodes):
    """True when the wires and vias of the net join all the nodes."""
    graph = networkx.Graph()
    graph.add_nodes_from(nodes)
    graph.add_edges_from(edge for edge in grid.edges if grid.owner[edge[0]] == net)
    graph.add_edges_from(((METAL1, k, j), (METAL2, k, j)) for (k, j), owner in grid.vias.items() if owner == net)
    return all(networkx.has_path(graph, nodes[0], node) for node in nodes[1:])


def test_negotiation_parts_crossing_nets():
    grid = Grid(4)
    nets = {"S": [{(METAL1, 1, 4)}, {(METAL1, 3, 4)}], "SN": [{(METAL1, 2, 2)}, {(METAL1, 2, 6)}]}

    # Expect both nets joined, with no via beside a via of the other net
    routed, rounds = cellroute.negotiate(grid, nets)
    print(f"negotiated in {rounds} rounds, {len(routed.edges)} wires, {len(routed.vias)} vias")
    for net, groups in nets.items():
        assert connected(routed, net, [node for group in groups for node in group])
    beside = [(k, j) for (k, j), net in routed.vias.items()
              if any(routed.vias.get((k + side, j), net) != net for side in (-1, 1))]
    assert beside == []


def test_negotiation_names_a_walled_net():
    grid = Grid(4)
    locked = (METAL1, 2, 5)
    for step, _ in grid.neighbours(locked):
        if grid.exists(step):
            grid.blocked.add(step)

    # Expect the failure to name the net
    with pytest.raises(RouteError, match="no path for SN") as failure:
        cellroute.negotiate(grid, {"SN": [{locked}, {(METAL1, 3, 7)}]})
    print(failure.value)


def test_copies_keep_the_campaign_spacing(voter):
    print(f"adv_dmv_1: copies {voter.figures['copy_spacing_um']} um apart, at least {dmv.COPY_SPACING} um asked")
    assert voter.figures["copy_spacing_um"] >= dmv.COPY_SPACING - TOLERANCE


def test_wider_spacing_takes_another_site():
    sites = dmv.plan().sites
    wider = dmv.plan(dmv.COPY_SPACING + template.GRID).sites
    print(f"adv_dmv_1: {sites} sites at {dmv.COPY_SPACING} um, {wider} sites one grid step wider")
    assert wider == sites + 1


def test_ring_column_too_close_fails():
    layout = dmv.plan()
    xs, sites = dmv.positions(layout)
    with pytest.raises(ValueError, match="ring column stands"):
        dmv.rings(xs, template.cell_width(sites - 1))
