# SET campaign layout and net name tests

import json

import gdstk
import pytest

from advota.set import layout, netlist
from advota.set.layout import N_PLUS, P_PLUS

SCHEMATIC = """.SUBCKT adv_xmv_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP0 AN A VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MN1 S AN B VSS sg13_lv_nmos w=560.00n l=130.00n
MN4 Y S C VSS sg13_lv_nmos w=560.00n l=130.00n
MN9 G G G VSS sg13_lv_nmos w=560.00n l=130.00n
.ENDS
"""

# Activ pieces of the small layout: the NWell and pSD cover y >= 2
PIECES = [
    {"net": "AN", "rect": [0.0, 0.5, 1.0, 1.0], "side": "n"},
    {"net": "AN", "rect": [0.0, 2.5, 1.0, 3.0], "side": "p"},
    {"net": "S", "rect": [3.0, 0.5, 4.0, 1.0], "side": "n"},
    {"net": None, "gate": "S", "rect": [4.0, 0.5, 4.2, 1.0], "side": "n"},
    {"net": "Y", "rect": [4.2, 0.5, 5.0, 1.0], "side": "n"},
    {"net": "VSS", "rect": [0.0, -0.15, 6.0, 0.15]},
]


def small_layout(folder, pieces=PIECES, well=(-1.0, 2.0, 7.0, 4.0), implant=(-1.0, 2.0, 7.0, 4.0)):
    library = gdstk.Library()
    cell = library.new_cell("adv_xmv_1")
    if well:
        cell.add(gdstk.rectangle(well[:2], well[2:], layer=31, datatype=0))
    if implant:
        cell.add(gdstk.rectangle(implant[:2], implant[2:], layer=14, datatype=0))
    for piece in pieces:
        cell.add(gdstk.rectangle(piece["rect"][:2], piece["rect"][2:], layer=1, datatype=0))
    library.write_gds(str(folder / "adv_xmv_1.gds"))
    (folder / "adv_xmv_1.json").write_text(json.dumps({"cell": "adv_xmv_1", "activ": pieces}))
    return folder


def test_junctions_from_the_well_and_implant(tmp_path):
    drawn = layout.read_layout("adv_xmv_1", small_layout(tmp_path))
    print({net: drawn.junctions(net) for net in ("AN", "S", "Y")})
    assert drawn.junctions("AN") == (N_PLUS, P_PLUS)
    assert drawn.junctions("S") == (N_PLUS,)
    assert drawn.junctions("G") == ()


@pytest.mark.parametrize("case, change, reason", [
    ("half_in_well", {"well": (-1.0, 2.75, 7.0, 4.0), "implant": (-1.0, 2.75, 7.0, 4.0)}, "NWell covers 50%"),
    ("well_tap", {"implant": None}, "well tap"),
    ("substrate_tap", {"implant": (-1.0, 0.0, 7.0, 4.0)}, "substrate tap"),
    ("side_disagrees", {"pieces": [dict(PIECES[0], side="p")] + PIECES[1:]}, "the layers give n+"),
])
def test_unclear_junction_fails(tmp_path, case, change, reason):
    with pytest.raises(layout.LayoutError, match=reason) as caught:
        layout.read_layout("adv_xmv_1", small_layout(tmp_path, **change))
    print(f"{case}: {caught.value}")


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="missing"):
        layout.read_layout("adv_xmv_1", tmp_path)
    small_layout(tmp_path)
    (tmp_path / "adv_xmv_1.json").write_text("{not json")
    with pytest.raises(layout.LayoutError, match="not a sidecar"):
        layout.read_layout("adv_xmv_1", tmp_path)
    print("a missing GDS and a garbled sidecar stop the campaign")


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_spacing_takes_the_least_distance(tmp_path, order):
    near = {"net": "Y", "rect": [4.5, 0.5, 5.0, 1.0], "side": "n"}
    far = {"net": "C", "rect": [7.0, 0.5, 8.0, 1.0], "side": "n"}
    others = [near, far] if order == "near_first" else [far, near]
    pieces = [{"net": "S", "rect": [3.0, 0.5, 4.0, 1.0], "side": "n"},
              {"net": "VSS", "rect": [3.0, 0.2, 4.0, 0.45], "side": "n"}, *others]
    drawn = layout.Layout("adv_xmv_1", [layout.Piece(piece["net"], tuple(piece["rect"]), N_PLUS)
                                        for piece in pieces])
    found = layout.spacing(drawn, "S", copies=False)
    print(f"{order}: spacing of S {found} um, the supply 0.05 um away left aside")
    assert found == 0.5


def test_spacing_of_a_copy_reaches_only_the_other_copy():
    pieces = [layout.Piece("N0", (0.0, 0.0, 1.0, 1.0), N_PLUS, 0),
              layout.Piece("XV0/S", (1.2, 0.0, 2.0, 1.0), N_PLUS, 0),
              layout.Piece("XC/N1", (3.0, 0.0, 4.0, 1.0), N_PLUS, None),
              layout.Piece("N1", (9.0, 0.0, 10.0, 1.0), N_PLUS, 1),
              layout.Piece("N3", (6.0, 0.0, 7.0, 1.0), N_PLUS, 1)]
    drawn = layout.Layout("adv_dmv_1", pieces)
    spacings = {net: layout.spacing(drawn, net, copies=True) for net in ("N0", "N1", "XC/N1")}
    print(spacings)
    assert spacings == {"N0": 5.0, "N1": 7.0, "XC/N1": 1.0}


# Net names

def test_extracted_names_map_through_the_schematic(tmp_path):
    (tmp_path / "adv_dmv_1").mkdir()
    (tmp_path / "adv_xmv_1").mkdir()
    (tmp_path / "adv_xmv_1" / "adv_xmv_1.cdl").write_text(SCHEMATIC)
    (tmp_path / "adv_dmv_1" / "adv_dmv_1.cdl").write_text(
        ".SUBCKT adv_dmv_1 A B C Y VDD VSS\nXV0 A B C N0 VDD VSS adv_xmv_1\nMN0 Y N0 VSS VSS sg13_lv_nmos\n.ENDS\n")
    names = netlist.schematic_nets("adv_dmv_1", tmp_path)
    mapped = netlist.map_nets(["n0", "xv0_s", "xv0_an"], names, "adv_dmv_1")
    print(f"schematic nets {sorted(names)}; mapped {mapped}")
    assert mapped == {"n0": "N0", "xv0_s": "XV0/S", "xv0_an": "XV0/AN"}
    with pytest.raises(netlist.NetlistError, match="a_12_34# of adv_dmv_1 maps to no schematic net"):
        netlist.map_nets(["a_12_34#"], names, "adv_dmv_1")
    with pytest.raises(netlist.NetlistError, match="maps to the schematic nets"):
        netlist.map_nets(["x_s"], {"X/S", "X_S"}, "adv_dmv_1")
