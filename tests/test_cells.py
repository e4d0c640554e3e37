# Cell layout tests

import json
import math
import os
import re
from pathlib import Path

import gdstk
import pytest

from advota import build, template
from advota.layers import LAYERS
from advota.rules import RULES

REPOSITORY = Path(__file__).resolve().parent.parent
SITES = {"adv_xmv_1": 10, "adv_tap_1": 2, "adv_celem_1": 9, "adv_dmv_1": 44, "adv_dfrq_1": 25}
PINS = {"adv_xmv_1": {"A", "B", "C", "Y", "VDD", "VSS"}, "adv_tap_1": {"VDD", "VSS"},
        "adv_celem_1": {"A", "B", "Y", "VDD", "VSS"}, "adv_dmv_1": {"A", "B", "C", "Y", "VDD", "VSS"},
        "adv_dfrq_1": {"CLK", "D", "RESET_B", "Q", "VDD", "VSS"}}
TRANSISTORS = {"adv_xmv_1": 12, "adv_celem_1": 12, "adv_dmv_1": 40, "adv_dfrq_1": 32}
SUPPLIES = {"VDD", "VSS"}

# Width targets in sites; adv_dfrq_1 must be smaller than the kit's flip-flop of the same function.
TARGET_SITES = {"adv_xmv_1": 12, "adv_celem_1": 10, "adv_dmv_1": 44}
KIT_FLOP = {"adv_dfrq_1": "sg13g2_dfrbpq_1"}
SELF_TAPPED = {"adv_dmv_1"}
PENDING = REPOSITORY / "signoff" / "pending"
KIT_GDS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
NMOS_WIDTH = 0.56
PMOS_WIDTH = 0.92
PRECISION = 1e-4
TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert build.main(["--out", str(out)]) == 0
    return out


class Drawn:
    """One built cell: its flattened GDS shapes and labels and its sidecar."""

    def __init__(self, folder, name):
        library = gdstk.read_gds(str(folder / f"{name}.gds"), unit=1e-6)
        tops = library.top_level()
        assert [cell.name for cell in tops] == [name]
        self.cell = tops[0]
        self.sidecar = json.loads((folder / f"{name}.json").read_text())

    def shapes(self, layer_name):
        layer, datatype = LAYERS[layer_name]
        return self.cell.get_polygons(layer=layer, datatype=datatype)

    def labels(self, layer_name):
        layer, texttype = LAYERS[layer_name]
        return self.cell.get_labels(layer=layer, texttype=texttype)


def box(rect):
    return gdstk.rectangle(tuple(rect[:2]), tuple(rect[2:]))


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def outside(shapes, cover):
    """Area of the shapes that the cover leaves bare."""
    return area(gdstk.boolean(shapes, cover, "not", precision=PRECISION))


def overlap(shapes, other):
    return area(gdstk.boolean(shapes, other, "and", precision=PRECISION))


def extent(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0, x1, y1)


def channels(drawn):
    return [piece for piece in drawn.sidecar["activ"] if piece["net"] is None]


def crossings(drawn):
    """Every piece where GatPoly lies over Activ, as a rectangle."""
    pieces = gdstk.boolean(drawn.shapes("GatPoly"), drawn.shapes("Activ"), "and", precision=PRECISION)
    rects = [extent(piece) for piece in pieces]
    for piece, rect in zip(pieces, rects):
        assert piece.area() == pytest.approx((rect[2] - rect[0]) * (rect[3] - rect[1]), abs=TOLERANCE), \
            f"GatPoly over Activ at {rect} is not a rectangle"
    return sorted(rects)


def is_transistor(drawn, rect):
    """A gate of at least Gat.a that crosses the whole Activ strip with diffusion on both sides."""
    x0, y0, x1, y1 = rect
    activ, poly = drawn.shapes("Activ"), drawn.shapes("GatPoly")
    step = template.GRID
    sides = [box((x0 - step, y0, x0, y1)), box((x1, y0, x1 + step, y1))]
    ends = [box((x0, y0 - step, x1, y0)), box((x0, y1, x1, y1 + step))]
    endcaps = box((x0, y0 - RULES["Gat.c"], x1, y1 + RULES["Gat.c"]))
    return ((x1 - x0) > RULES["Gat.a"] - TOLERANCE
            and outside(sides, activ) < TOLERANCE
            and overlap(ends, activ) < TOLERANCE
            and outside([endcaps], poly) < TOLERANCE)


def device_side(drawn, rect):
    """n below the NWell and outside pSD, p inside both, None for anything else."""
    piece = [box(rect)]
    nwell, psd = drawn.shapes("NWell"), drawn.shapes("pSD")
    if overlap(piece, nwell) < TOLERANCE and overlap(piece, psd) < TOLERANCE and rect[3] < template.NWELL_BOTTOM:
        return "n"
    if outside(piece, nwell) < TOLERANCE and outside(piece, psd) < TOLERANCE:
        return "p"
    return None


def micrometres(text):
    """A CDL length such as 560.00n in micrometres."""
    found = re.fullmatch(r"([0-9.]+)([nu])", text)
    assert found, f"cannot read the length {text}"
    return float(found.group(1)) * (1e-3 if found.group(2) == "n" else 1.0)


def cdl_devices(path):
    """Every MOS line of the CDL as (name, model, parameters, text)."""
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "MmXx":
            continue
        model = next(word for word in reversed(words) if "=" not in word)
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        devices.append((words[0], model, parameters, line))
    return devices


@pytest.mark.parametrize("name", list(SITES))
def test_sidecar_activ_is_drawn(folder, name):
    drawn = Drawn(folder, name)
    activ = drawn.shapes("Activ")
    pieces = drawn.sidecar["activ"]
    print(f"{name}: {len(pieces)} sidecar Activ pieces, {len(activ)} Activ shapes")
    assert pieces and activ

    # Check each listed rectangle lies on drawn Activ
    for piece in pieces:
        bare = outside([box(piece["rect"])], activ)
        assert bare < TOLERANCE, f"{name}: sidecar Activ {piece} is not drawn ({bare:.6f} um2 bare)"

    # Check the list covers every drawn Activ
    missed = gdstk.boolean(activ, [box(piece["rect"]) for piece in pieces], "not", precision=PRECISION)
    assert area(missed) < TOLERANCE, f"{name}: Activ not in the sidecar at {[extent(p) for p in missed]}"


@pytest.mark.parametrize("name", list(SITES))
def test_outline(folder, name):
    drawn = Drawn(folder, name)
    sidecar = drawn.sidecar
    print(f"{name}: {sidecar['sites']} sites, {sidecar['width']} x {sidecar['height']} um")

    # Check the sidecar size
    assert sidecar["sites"] == SITES[name]
    assert sidecar["width"] == pytest.approx(SITES[name] * 0.48, abs=TOLERANCE)
    assert sidecar["height"] == pytest.approx(3.78, abs=TOLERANCE)

    # Check the drawn boundary
    boundary = drawn.shapes("prBoundary")
    assert len(boundary) == 1
    assert extent(boundary[0]) == pytest.approx((0, 0, sidecar["width"], sidecar["height"]), abs=TOLERANCE)


@pytest.mark.parametrize("name", list(TRANSISTORS))
def test_every_gate_crossing_is_a_transistor(folder, name):
    drawn = Drawn(folder, name)
    found = crossings(drawn)
    listed = sorted(tuple(piece["rect"]) for piece in channels(drawn))
    print(f"{name}: {len(found)} GatPoly crossings of Activ, {len(listed)} sidecar channels")

    # Match the crossings to the sidecar channels
    assert len(found) == len(listed)
    for rect, channel in zip(found, listed):
        assert rect == pytest.approx(channel, abs=TOLERANCE), f"crossing {rect} differs from channel {channel}"

    # Check each crossing is a device
    sides = []
    for rect in found:
        assert is_transistor(drawn, rect), f"GatPoly over Activ at {rect} is not a transistor"
        side = device_side(drawn, rect)
        assert side is not None, f"transistor at {rect} is neither NMOS below the NWell nor PMOS inside it"
        sides.append(side)
    print(f"{name}: {sides.count('n')} NMOS, {sides.count('p')} PMOS")
    assert len(found) == TRANSISTORS[name]
    assert sides.count("n") == TRANSISTORS[name] // 2
    assert sides.count("p") == TRANSISTORS[name] // 2

    # Check the sidecar sides agree
    for rect, side in zip(found, sides):
        channel = next(piece for piece in channels(drawn) if tuple(piece["rect"]) == pytest.approx(rect))
        assert channel["side"] == side


@pytest.mark.parametrize("name", list(SITES))
def test_pins(folder, name):
    drawn = Drawn(folder, name)
    pins = {pin["name"]: pin for pin in drawn.sidecar["pins"]}
    print(f"{name}: pins {sorted(pins)}")
    assert len(pins) == len(drawn.sidecar["pins"])
    assert set(pins) == PINS[name]

    # Check each pin shape, label and metal
    for pin_name, pin in pins.items():
        layer_name = "Metal1" if pin_name in SUPPLIES else "Metal2"
        assert pin["layer"] == layer_name, f"{name}: pin {pin_name} is on {pin['layer']}"
        rect = tuple(pin["rect"])
        shapes = [extent(shape) for shape in drawn.shapes(layer_name + ".pin")]
        assert any(shape == pytest.approx(rect, abs=TOLERANCE) for shape in shapes), \
            f"{name}: no {layer_name}.pin shape at {rect} for {pin_name}"
        labels = [label.origin for label in drawn.labels(layer_name + ".text") if label.text == pin_name]
        assert any(rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3] for x, y in labels), \
            f"{name}: no {layer_name}.text label {pin_name} on its pin"
        assert outside([box(rect)], drawn.shapes(layer_name)) < TOLERANCE, \
            f"{name}: pin {pin_name} is not on drawn {layer_name}"


def test_tap_has_no_gates(folder):
    drawn = Drawn(folder, "adv_tap_1")
    print(f"adv_tap_1: {len(drawn.shapes('GatPoly'))} GatPoly shapes")
    assert drawn.shapes("GatPoly") == []
    assert channels(drawn) == []


def schematic(name):
    return REPOSITORY / "cells" / name / f"{name}.cdl"


def flat_devices(name):
    """Every MOS line of a cell's CDL and of the project's cells that it instantiates, as (side, w, l) in um."""
    found = []
    for _, model, parameters, line in cdl_devices(schematic(name)):
        assert "m" not in parameters, line
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append(("n" if model == "sg13_lv_nmos" else "p", round(micrometres(parameters["w"]), 4),
                          round(micrometres(parameters["l"]), 4)))
        else:
            assert schematic(model).is_file(), f"{name}: {line} names no cell of the project"
            found += flat_devices(model)
    return sorted(found)


# Sizes of the C-element: the devices next to Y (MN1, MN3, MP1) are narrow and the YB inverter is long
CELEM_SIZES = sorted([("n", 0.56, 0.13)] * 3 + [("n", 0.36, 0.13)] * 2 + [("n", 0.56, 0.5)]
                     + [("p", 0.92, 0.13)] * 4 + [("p", 0.6, 0.13)] + [("p", 0.92, 0.5)])


@pytest.mark.parametrize("name, sizes", [
    ("adv_xmv_1", sorted([("n", 0.56, 0.13)] * 6 + [("p", 0.92, 0.13)] * 6)),
    ("adv_celem_1", CELEM_SIZES),
])
def test_schematic_devices(name, sizes):
    devices = flat_devices(name)
    print(f"{name}.cdl: {len(devices)} MOS lines, {sorted(set(devices))}")
    assert devices == sizes


@pytest.mark.parametrize("name", list(TRANSISTORS))
def test_schematic_matches_drawn_widths(folder, name):
    drawn = Drawn(folder, name)

    # Collect the drawn channel sizes
    sizes = []
    for piece in channels(drawn):
        x0, y0, x1, y1 = piece["rect"]
        sizes.append((piece["side"], round(y1 - y0, 4), round(x1 - x0, 4)))
    print(f"{name}: drawn sizes {sorted(set(sizes))}")
    assert all(width <= (NMOS_WIDTH if side == "n" else PMOS_WIDTH) for side, width, _ in sizes)

    # Compare with the schematic, device for device
    assert sorted(sizes) == flat_devices(name)


def pending_rows(path=PENDING):
    """The rows of the pending list as {key: reason}."""
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def kit_sites(name):
    """Width of a kit cell in sites, from the prBoundary of the kit's GDS."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's cells cannot be read"
    library = gdstk.read_gds(str(Path(root) / KIT_GDS), unit=1e-6)
    cell = next((cell for cell in library.cells if cell.name == name), None)
    assert cell is not None, f"{name} is not in the kit's GDS"
    layer, datatype = LAYERS["prBoundary"]
    (x0, _), (x1, _) = cell.get_polygons(layer=layer, datatype=datatype)[0].bounding_box()
    return (x1 - x0) / template.SITE_WIDTH


def target(name):
    if name in KIT_FLOP:
        return math.ceil(kit_sites(KIT_FLOP[name]) - TOLERANCE) - 1
    return TARGET_SITES[name]


@pytest.mark.parametrize("name", [*TARGET_SITES, *KIT_FLOP])
def test_width_meets_its_target(folder, name):
    sites = Drawn(folder, name).sidecar["sites"]
    most = target(name)
    row = pending_rows().get(f"target:sites:{name}")
    print(f"{name}: {sites} sites, target at most {most}, pending row: {row or 'none'}")

    # Hold the cell to its target, or to a pending row that names the sites reached
    if sites <= most:
        assert row is None, f"{name} meets its target, so its pending row must come off"
    else:
        assert row is not None, f"{name} is {sites} sites against a target of {most} and has no pending row"
        assert re.search(rf"\b{sites} sites\b", row), f"the pending row of {name} does not name {sites} sites"

    # Keep a cell without taps between two tap cells
    if name not in SELF_TAPPED:
        assert sites <= template.TAPLESS_MAX_SITES


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\ntarget:sites:adv_x_1   13 sites against 12: a reason\n")
    assert pending_rows(path) == {"target:sites:adv_x_1": "13 sites against 12: a reason"}


def test_kit_flop_target_is_below_the_kit():
    sites = kit_sites(KIT_FLOP["adv_dfrq_1"])
    print(f"{KIT_FLOP['adv_dfrq_1']}: {sites} sites, {sites * template.SITE_WIDTH * template.ROW_HEIGHT:.2f} um2")
    assert target("adv_dfrq_1") < sites
    assert target("adv_dfrq_1") * template.SITE_WIDTH * template.ROW_HEIGHT < 48.99


@pytest.mark.parametrize("name", list(SITES))
def test_vss_strip_of_psd(folder, name):
    drawn = Drawn(folder, name)
    side, reach = template.PSD_SIDE_OVERHANG, template.TAP_PSD_REACH
    strip = box((-side, template.VSS_RAIL_Y - reach, drawn.sidecar["width"] + side, template.VSS_RAIL_Y + reach))
    bare = outside([strip], drawn.shapes("pSD"))
    print(f"{name}: {bare:.6f} um2 of the VSS pSD strip uncovered")
    assert bare < TOLERANCE
