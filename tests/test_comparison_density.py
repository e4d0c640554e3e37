# Density figures of the comparison page

import pytest

from advota.studies import comparison

NETLIST = """* two cells
.SUBCKT inner A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos m=2 w=1u l=0.13u
.ENDS
.SUBCKT outer A Y VDD VSS
X0 A N VDD VSS inner
X1 N Y VDD VSS inner
MN1 Y VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
"""


def written(tmp_path, text=NETLIST):
    path = tmp_path / "cells.cdl"
    path.write_text(text)
    return path


def test_devices_of_instances_and_their_multipliers(tmp_path):
    netlists = comparison.subcircuits(written(tmp_path))
    print(f"inner {comparison.transistors(netlists, 'inner')}, outer {comparison.transistors(netlists, 'outer')}")
    assert comparison.transistors(netlists, "inner") == 3
    assert comparison.transistors(netlists, "outer") == 7


def test_missing_subcircuit_fails(tmp_path):
    netlists = comparison.subcircuits(written(tmp_path, NETLIST.replace("inner\n", "absent\n", 1)))
    with pytest.raises(comparison.ComparisonError, match="has no subcircuit absent"):
        comparison.transistors(netlists, "outer")


def test_garbled_multiplier_fails(tmp_path):
    netlists = comparison.subcircuits(written(tmp_path, NETLIST.replace("m=2", "m=two")))
    with pytest.raises(comparison.ComparisonError, match="m=two"):
        comparison.transistors(netlists, "inner")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(comparison.ComparisonError, match="is missing"):
        comparison.subcircuits(tmp_path / "nothere.cdl")


def test_missing_kit_cell_fails(tmp_path):
    import gdstk

    library = gdstk.Library()
    library.new_cell("other")
    path = tmp_path / "kit.gds"
    library.write_gds(str(path))
    with pytest.raises(comparison.ComparisonError, match="has no cell sg13g2_inv_1"):
        comparison.kit_layout(path, "sg13g2_inv_1")
    with pytest.raises(comparison.ComparisonError, match="is missing"):
        comparison.kit_layout(tmp_path / "nothere.gds", "sg13g2_inv_1")
