# XOR-MUX voter function tests

import itertools
from pathlib import Path

import pytest

from advota import spice

REPO = Path(__file__).resolve().parent.parent
CDL = REPO / "cells" / "adv_xmv_1" / "adv_xmv_1.cdl"
SUPPLY = 1.2
MARGIN = 0.1 * SUPPLY
VECTORS = list(itertools.product((0, 1), repeat=3))
SWITCH = "100p"
SAMPLE = "1n"
WEAK_DRIVE = "100k"
Y_LOAD = "1meg"


def header(title, netlist):
    return [f"* {title}", spice.model_line("mos_tt"), f".include {netlist.name}", ".temp 25",
            f"VDD vdd 0 {SUPPLY}", "VSS vss 0 0"]


def tag(vector):
    return "".join(str(bit) for bit in vector)


def level(bit):
    return SUPPLY if bit else 0.0


def majority(vector):
    return int(sum(vector) >= 2)


def truth_table_deck(netlist):
    lines = header("adv_xmv_1 truth table from the hand-written CDL", netlist)
    for vector in VECTORS:
        name = tag(vector)

        # Start from the opposite vector so that Y has to move
        for pin, bit in zip("abc", vector):
            before, after = level(1 - bit), level(bit)
            lines.append(f"V{pin}{name} {pin}{name} 0 pwl(0 {before} {SWITCH} {before} 120p {after})")
        lines.append(f"XV{name} a{name} b{name} c{name} y{name} vdd vss adv_xmv_1")
    lines.append(f".tran 2p {SAMPLE}")
    for vector in VECTORS:
        name = tag(vector)
        lines.append(f".meas tran y{name} find v(y{name}) at={SAMPLE}")
        lines.append(f".meas tran s{name} find v(xv{name}.s) at={SAMPLE}")
    return "\n".join(lines + [".end"]) + "\n"


def weak_b_deck(netlist):
    lines = header("adv_xmv_1 with B driven through a large resistor", netlist)
    for name, bit in (("high", 1), ("low", 0)):
        rail = "vdd" if bit == 0 else "vss"

        # A equals B, C is the opposite and Y is loaded towards C's rail
        lines += [f"VA{name} a{name} 0 {level(bit)}",
                  f"VB{name} bsource{name} 0 {level(bit)}",
                  f"RB{name} bsource{name} b{name} {WEAK_DRIVE}",
                  f"VC{name} c{name} 0 {level(1 - bit)}",
                  f"XV{name} a{name} b{name} c{name} y{name} vdd vss adv_xmv_1",
                  f"RL{name} y{name} {rail} {Y_LOAD}"]
    lines.append(f".tran 5p {SAMPLE}")
    for name in ("high", "low"):
        lines += [f".meas tran b{name} find v(b{name}) at={SAMPLE}",
                  f".meas tran y{name} find v(y{name}) at={SAMPLE}",
                  f".meas tran s{name} find v(xv{name}.s) at={SAMPLE}"]
    return "\n".join(lines + [".end"]) + "\n"


@pytest.fixture(scope="module")
def truth_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xmv_truth_table")
    netlist = spice.cdl_netlist(CDL, folder)
    names = [f"{kind}{tag(vector)}" for vector in VECTORS for kind in "ys"]
    return spice.simulate(folder, "xmv_truth_table", truth_table_deck(netlist), names, report=print)


@pytest.fixture(scope="module")
def weak_b(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xmv_weak_b")
    netlist = spice.cdl_netlist(CDL, folder)
    names = [f"{kind}{name}" for name in ("high", "low") for kind in "bys"]
    return spice.simulate(folder, "xmv_weak_b", weak_b_deck(netlist), names, report=print)


def test_cdl_has_twelve_transistors():
    devices = [line for line in CDL.read_text().splitlines() if line.startswith(("M", "m"))]
    converted = spice.spice_from_cdl(CDL.read_text()).splitlines()
    print(f"{CDL.name}: {len(devices)} transistors")
    assert len(devices) == 12
    assert sum(line.startswith("XM") for line in converted) == 12
    assert not any(line.startswith(("M", "m")) for line in converted)


@pytest.mark.parametrize("vector", VECTORS, ids=tag)
def test_y_settles_to_majority(truth_table, vector):
    name = tag(vector)
    y, select = truth_table[f"y{name}"], truth_table[f"s{name}"]
    expected = level(majority(vector))
    print(f"ABC={name}: Y={y:.4f} V (expected {expected} V), S={select:.4f} V")

    # Check Y against the majority and S against A xor B
    assert abs(y - expected) <= MARGIN, f"ABC={name}: Y={y:.3f} V is not within {MARGIN:.2f} V of {expected} V"
    expected_select = level(vector[0] ^ vector[1])
    assert abs(select - expected_select) <= MARGIN, f"ABC={name}: S={select:.3f} V, expected {expected_select} V"


@pytest.mark.parametrize("vector", [(0, 0, 1), (1, 1, 0)], ids=tag)
def test_mux_passes_b_while_select_low(truth_table, vector):
    name = tag(vector)
    y, select = truth_table[f"y{name}"], truth_table[f"s{name}"]
    print(f"ABC={name}: S={select:.4f} V, Y={y:.4f} V, B={level(vector[1])} V, C={level(vector[2])} V")
    assert select <= MARGIN
    assert abs(y - level(vector[1])) <= MARGIN, f"ABC={name}: Y={y:.3f} V does not follow B"


@pytest.mark.parametrize("name, bit", [("high", 1), ("low", 0)])
def test_y_follows_weakly_driven_b(weak_b, name, bit):
    b, y, select = weak_b[f"b{name}"], weak_b[f"y{name}"], weak_b[f"s{name}"]
    pulled = abs(b - level(bit))
    print(f"A=B={bit} with B through {WEAK_DRIVE}: B node {b:.4f} V, Y {y:.4f} V, S {select:.4f} V")

    # S sits at B's node while A is low, so allow it a quarter of the supply
    assert select <= SUPPLY / 4

    # Y's load current must flow through B's resistor, and Y must sit at B's node
    assert pulled >= 0.05, f"B node moved {pulled * 1000:.1f} mV, so Y's load is not fed from B"
    assert abs(y - b) <= 0.01, f"Y={y:.4f} V is {abs(y - b) * 1000:.1f} mV away from B's node"
    assert abs(y - level(bit)) >= 0.05, f"Y={y:.4f} V stays at A's level"


# Runner errors

RC_DECK = """* RC step
VIN in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 100f
.tran 1p 1n
.meas tran tcross when v(out)=0.5 rise=1
.meas tran tlate when v(out)=0.5 rise=2
.end
"""


def test_garbled_output_fails():
    garbled = "Measurements for Transient Analysis\n\ntcross = 6.9e-1#0 at= 1.0e-10\n"
    with pytest.raises(spice.SpiceError, match=r"garbled\.sp.*cannot read the result line"):
        spice.parse_measures(garbled, "garbled.sp", ["tcross"])
    with pytest.raises(spice.SpiceError, match=r"garbled\.sp.*tcross failed"):
        spice.parse_measures("tcross              =  failed\n", "garbled.sp", ["tcross"])
    with pytest.raises(spice.SpiceError, match=r"garbled\.sp.*no result for measurement tcross"):
        spice.parse_measures("\x00\x17ngspice#@!\n", "garbled.sp", ["tcross"])
    print("garbled, failed and empty results each raise")


def test_rc_deck_runs(tmp_path):
    values = spice.simulate(tmp_path, "rc", RC_DECK, ["tcross"], report=print)
    print(f"tcross = {values['tcross']:.4e} s")
    assert values["tcross"] == pytest.approx(5e-12 + 0.69e-10, rel=0.05)


def test_missing_measurement_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"rc\.sp.*no result for measurement tnothere"):
        spice.simulate(tmp_path, "rc", RC_DECK, ["tcross", "tnothere"], report=print)


def test_failed_measurement_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"rc\.sp.*measurement tlate failed"):
        spice.simulate(tmp_path, "rc", RC_DECK, ["tlate"], report=print)


def test_missing_netlist_fails(tmp_path):
    deck = RC_DECK.replace("* RC step\n", "* RC step\n.include nothere.spice\n")
    with pytest.raises(spice.SpiceError, match=r"rc\.sp.*nothere\.spice"):
        spice.simulate(tmp_path, "rc", deck, ["tcross"], report=print)


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"nothere\.cdl is missing"):
        spice.cdl_netlist(tmp_path / "nothere.cdl", tmp_path)


def test_missing_model_library_fails(tmp_path):
    deck = RC_DECK.replace("* RC step\n", "* RC step\n.lib nokit.lib mos_tt\n")
    with pytest.raises(spice.SpiceError, match=r"rc\.sp.*nokit\.lib"):
        spice.simulate(tmp_path, "rc", deck, ["tcross"], report=print)


def test_kit_without_models_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit" / spice.KIT / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match=r"model library .*nokit.*cornerMOSlv\.lib is missing"):
        spice.simulate(tmp_path / "run", "rc", RC_DECK, ["tcross"], report=print)


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.simulate(tmp_path, "rc", RC_DECK, ["tcross"], report=print)
