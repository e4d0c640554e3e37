# C-element inverter layout

import gdstk
import pytest

from advota import template
from advota.build import GENERATORS
from advota.layers import LAYERS


@pytest.fixture(scope="module")
def celem(tmp_path_factory):
    folder = tmp_path_factory.mktemp("celem")
    cell = GENERATORS["adv_celem_1"]()
    path = cell.write(folder)
    return cell, gdstk.read_gds(str(path)).top_level()[0]


def region(top, name):
    layer, datatype = LAYERS[name]
    return [polygon for polygon in top.polygons if polygon.layer == layer and polygon.datatype == datatype]


def test_size_on_sites(celem):
    cell, _ = celem
    print(f"adv_celem_1: {cell.sites} sites, {cell.width} um wide")
    assert cell.width == pytest.approx(cell.sites * template.SITE_WIDTH)
    assert cell.height == pytest.approx(template.ROW_HEIGHT)


def test_twelve_gates_over_activ(celem):
    _, top = celem
    channels = gdstk.boolean(region(top, "GatPoly"), region(top, "Activ"), "and")
    wells = region(top, "NWell")
    inside = [channel for channel in channels if gdstk.inside(channel.points, wells).count(True) == len(channel.points)]
    print(f"adv_celem_1: {len(channels)} channels, {len(inside)} in the NWell")
    assert len(channels) == 12
    assert len(inside) == 6


def test_sidecar_activ_is_drawn(celem):
    cell, top = celem
    activ = region(top, "Activ")
    for piece in cell.activ:
        x0, y0, x1, y1 = piece["rect"]
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        assert any(polygon.contain(centre) for polygon in activ), piece


def test_pins(celem):
    cell, _ = celem
    names = {pin["name"] for pin in cell.pins}
    assert {"A", "B", "Y"} <= names
