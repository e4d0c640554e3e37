# LEF antenna figure tests

import json
import re
from pathlib import Path

import gdstk
import pytest

from advota import template
from advota.build import GENERATORS
from advota.cells.base import Cell
from advota.layers import LAYERS
from advota.views import lef
from tests import devices

REPOSITORY = Path(__file__).resolve().parent.parent
NAME = "adv_probe"
PIN_A = (0.38, 0.275, 0.58, 1.405)
PIN_Y = (0.86, 1.955, 1.06, 3.305)
SUPPLY_USES = ("POWER", "GROUND")

# Hand figures of adv_xmv_1 from its CDL and its drawn slots. A drives the gates of MN0 (W 0.56 um),
# MP0 and MP1 (W 0.92 um each), all at L 0.13 um. The diffusion of Y lies between the gates of slots 10
# and 12, whose centres stand twice the contacted pitch (0.065 + 0.11 + 0.08 = 0.255 um) apart, so it is
# 0.51 - 0.13 = 0.38 um wide over the NMOS band (0.48 to 1.04 um) and the PMOS band (2.32 to 3.24 um).
VOTER_A_GATE = 0.13 * (0.56 + 0.92 + 0.92)
VOTER_Y_DIFFUSION = (0.51 - 0.13) * ((1.04 - 0.48) + (3.24 - 2.32))


def pin_figures(text, cell, pin):
    """The ANTENNA statements of one pin as {keyword: [(value, layer)]}."""
    lines = text.splitlines()
    start = lines.index(f"MACRO {cell}")
    first = lines.index(f"  PIN {pin}", start)
    found = {}
    for line in lines[first:lines.index(f"  END {pin}", first)]:
        words = line.split()
        if words[0].startswith("ANTENNA") and words[0] != "ANTENNAMODEL":
            layer = words[3] if len(words) > 3 and words[2] == "LAYER" else None
            found.setdefault(words[0], []).append((float(words[1]), layer))
    return found


def figure(found, keyword):
    values = [value for value, _ in found.get(keyword, [])]
    assert len(values) <= 1, f"{keyword} is written {len(values)} times"
    return values[0] if values else 0.0


def cdl_gates(cell, net, seen=()):
    """Gate area (um2) on one port net of a hand-written CDL, with its subcircuits flattened."""
    assert cell not in seen, f"{cell} instantiates itself"
    path = REPOSITORY / "cells" / cell / f"{cell}.cdl"
    text = path.read_text()
    body = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*?)$(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, f"{path} holds no .SUBCKT {cell}"
    total = 0.0
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "mM":
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)n", line))
            if fields[2] == net:
                total += float(sizes["w"]) * float(sizes["l"]) / 1e6
        elif fields[0][0] in "xX":
            child, nets = fields[-1], fields[1:-1]
            ports = re.search(rf"^\.SUBCKT\s+{child}\s+(.*)$", (REPOSITORY / "cells" / child / f"{child}.cdl").read_text(),
                              re.MULTILINE | re.IGNORECASE).group(1).split()
            total += sum(cdl_gates(child, port, seen + (cell,)) for port, outer in zip(ports, nets) if outer == net)
    return total


def sidecar_diffusion(sidecar, net):
    return sum((piece["rect"][2] - piece["rect"][0]) * (piece["rect"][3] - piece["rect"][1])
               for piece in sidecar["activ"] if piece.get("net") == net)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """Every cell of the library drawn and written into one LEF."""
    folder = tmp_path_factory.mktemp("library")
    for name, generate in GENERATORS.items():
        generate().write(folder)
    out = lef.write_lef(folder, list(GENERATORS), folder / "advota.lef", report=print)
    return folder, out.read_text()


def test_voter_input_gate_area_by_hand(library):
    folder, text = library
    found = pin_figures(text, "adv_xmv_1", "A")
    written = figure(found, "ANTENNAGATEAREA")
    print(f"adv_xmv_1/A: ANTENNAGATEAREA {written} um2, hand {VOTER_A_GATE:.4f} um2, "
          f"CDL {cdl_gates('adv_xmv_1', 'A'):.4f} um2")

    # Compare with the hand figure and the CDL
    assert written == pytest.approx(VOTER_A_GATE, abs=1e-6)
    assert cdl_gates("adv_xmv_1", "A") == pytest.approx(VOTER_A_GATE, abs=1e-6)
    assert found["ANTENNAGATEAREA"][0][1] == "Metal2"


def test_voter_output_diffusion_area_by_hand(library):
    folder, text = library
    found = pin_figures(text, "adv_xmv_1", "Y")
    written = figure(found, "ANTENNADIFFAREA")
    print(f"adv_xmv_1/Y: ANTENNADIFFAREA {written} um2, hand {VOTER_Y_DIFFUSION:.4f} um2")
    assert written == pytest.approx(VOTER_Y_DIFFUSION, abs=1e-6)
    assert found["ANTENNADIFFAREA"][0][1] == "Metal2"
    assert "ANTENNAGATEAREA" not in found


@pytest.mark.parametrize("cell", list(GENERATORS))
def test_every_signal_pin_has_its_figures(library, cell):
    folder, text = library
    sidecar = json.loads((folder / f"{cell}.json").read_text())

    # Check each pin against the CDL's gates and the generator's diffusion
    for pin in sidecar["pins"]:
        found = pin_figures(text, cell, pin["name"])
        if pin["use"] in SUPPLY_USES:
            assert not found, f"{cell}/{pin['name']} is a supply pin with antenna figures"
            continue
        gate, diffusion = figure(found, "ANTENNAGATEAREA"), figure(found, "ANTENNADIFFAREA")
        print(f"{cell}/{pin['name']} {pin['direction']}: gate {gate} um2, diffusion {diffusion} um2")
        assert gate == pytest.approx(cdl_gates(cell, pin["name"]), abs=1e-6)
        assert diffusion == pytest.approx(sidecar_diffusion(sidecar, pin["name"]), abs=1e-6)
        if pin["direction"] == "INPUT":
            assert gate > 0 or diffusion > 0
        if pin["direction"] == "OUTPUT":
            assert diffusion > 0


def probe(folder, gate=True, diffusion=True, missing=None, extra=None):
    """Draw a cell whose input A has a gate and whose output Y has diffusion, less what is left out."""
    cell = Cell(NAME, 3)
    cell.boundary()
    for name, use, y in (("VDD", "POWER", template.VDD_RAIL_Y), ("VSS", "GROUND", template.VSS_RAIL_Y)):
        box = cell.rect("Metal1", 0, y - template.RAIL_WIDTH / 2, cell.width, y + template.RAIL_WIDTH / 2)
        cell.pin(name, "INOUT", "Metal1", box, use=use)
    for name, direction, box in (("A", "INPUT", PIN_A), ("Y", "OUTPUT", PIN_Y)):
        cell.rect("Metal2", *box)
        cell.pin(name, direction, "Metal2", box)
    if gate:
        devices.gate_below(cell, PIN_A)
    if diffusion:
        devices.diffusion_below(cell, PIN_Y)
    if extra:
        extra(cell)
    if missing:
        drop = [polygon for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == LAYERS[missing]]
        assert drop, f"nothing drawn on {missing}"
        cell.gds.remove(*drop)
    return cell.write(folder=folder)


def expect_one_line_error(tmp_path, capsys, fragment):
    """Write the probe's LEF through the command line and expect one plain error line that holds fragment."""
    out = tmp_path / "cells.lef"
    status = lef.main(["--gds", str(tmp_path), "--out", str(out), NAME])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    errors = [line for line in error.splitlines() if line.startswith("lef: error:")]
    assert status == 1
    assert "Traceback" not in error
    assert len(errors) == 1 and fragment in errors[0]
    assert not out.exists() and not out.with_name(out.name + ".part").exists()


def test_probe_figures(tmp_path):
    probe(tmp_path)
    text = lef.write_lef(tmp_path, [NAME], tmp_path / "cells.lef").read_text()
    gate = figure(pin_figures(text, NAME, "A"), "ANTENNAGATEAREA")
    diffusion = figure(pin_figures(text, NAME, "Y"), "ANTENNADIFFAREA")
    print(f"{NAME}: A gate {gate} um2, Y diffusion {diffusion} um2")
    assert gate == pytest.approx(devices.GATE_WIDTH * devices.GATE_LENGTH, abs=1e-6)
    assert diffusion == pytest.approx(devices.DIFFUSION_SIDE ** 2, abs=1e-6)


def test_input_that_reaches_nothing_fails(tmp_path, capsys):
    probe(tmp_path, gate=False)
    with pytest.raises(lef.LayoutError, match="input pin A reaches no gate") as caught:
        lef.write_lef(tmp_path, [NAME], tmp_path / "cells.lef")
    assert "\n" not in str(caught.value)
    expect_one_line_error(tmp_path, capsys, "input pin A reaches no gate")


def test_output_without_diffusion_fails(tmp_path, capsys):
    probe(tmp_path, diffusion=False)
    expect_one_line_error(tmp_path, capsys, "output pin Y reaches no diffusion")


@pytest.mark.parametrize("cut", ["Via1", "Cont"])
def test_missing_cut_breaks_the_net(tmp_path, capsys, cut):
    probe(tmp_path, missing=cut)
    expect_one_line_error(tmp_path, capsys, "input pin A reaches no gate")


def test_input_on_diffusion_only_has_no_gate_area(tmp_path):
    # Draw A as the input of a transmission gate, as C of adv_xmv_1 is
    probe(tmp_path, gate=False, extra=lambda cell: devices.diffusion_below(cell, PIN_A))
    text = lef.write_lef(tmp_path, [NAME], tmp_path / "cells.lef").read_text()
    found = pin_figures(text, NAME, "A")
    print(f"{NAME}/A: {found}")
    assert "ANTENNAGATEAREA" not in found
    assert figure(found, "ANTENNADIFFAREA") == pytest.approx(devices.DIFFUSION_SIDE ** 2, abs=1e-6)


def test_non_manhattan_poly_fails(tmp_path, capsys):
    def triangle(cell):
        layer, datatype = LAYERS["GatPoly"]
        cell.gds.add(gdstk.Polygon([(1.2, 2.0), (1.3, 2.0), (1.2, 2.1)], layer=layer, datatype=datatype))

    probe(tmp_path, extra=triangle)
    expect_one_line_error(tmp_path, capsys, "is not Manhattan")
