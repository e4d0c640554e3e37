# Reset flip-flop layout and schematic

import re
from pathlib import Path

import pytest

from advota import spice, template
from advota.cells import dfrq
from advota.studies import dfrq_drive

REPOSITORY = Path(__file__).resolve().parent.parent
SCHEMATIC = REPOSITORY / "cells" / "adv_dfrq_1" / "adv_dfrq_1.cdl"


def output_fingers(text):
    return len(dfrq_drive.FINGER.findall(text)) // 2


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_tapless_width(fingers):
    cell = dfrq.generate(fingers)
    print(f"adv_dfrq_1 with {fingers} output fingers: {cell.sites} sites")
    assert cell.sites <= template.TAPLESS_MAX_SITES


def test_schematic_has_the_drawn_output_stage():
    fingers = output_fingers(SCHEMATIC.read_text())
    print(f"{SCHEMATIC.name}: {fingers} output fingers, generator draws {dfrq.OUTPUT_FINGERS}")
    assert fingers == dfrq.OUTPUT_FINGERS


@pytest.mark.parametrize("fingers", [1, 2, 3, 5])
def test_variant_schematic(fingers):
    text = dfrq_drive.variant_schematic(SCHEMATIC.read_text(), fingers)
    devices = [line for line in text.splitlines() if re.match(r"^M[NP]\d+\s", line)]
    names = [line.split()[0] for line in devices]
    print(f"variant with {fingers} fingers: {len(devices)} devices")
    assert output_fingers(text) == fingers
    assert len(devices) == 24 + 2 * fingers
    assert len(set(names)) == len(names)


def test_variant_schematic_without_stage_fails():
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not re.match(r"^M[NP]\d+ Q S ", line))
    with pytest.raises(spice.SpiceError, match="no output stage"):
        dfrq_drive.variant_schematic(text, 2)


# the held charge decides, not the least upset, because the true threshold lies between the two

def search(trials):
    found = dfrq_drive.Search()
    for charge, upset in trials:
        found.record(charge, upset)
    return found


def test_holds_when_the_ceiling_holds():
    assert dfrq_drive.holds(search([(1e-12, False)]))


def test_holds_just_past_the_limit():
    assert dfrq_drive.holds(search([(1e-12, True), (100.5e-15, False), (101e-15, True)]))


def test_fails_when_held_just_below_the_limit():
    assert not dfrq_drive.holds(search([(1e-12, True), (99.5e-15, False), (101e-15, True)]))


def test_fails_when_nothing_held():
    assert not dfrq_drive.holds(search([(1e-12, True), (10e-15, True)]))


def test_worst_in_both_orders():
    corners = list(dfrq_drive.CORNERS.values())
    low = dfrq_drive.Result(3, corners[0], {"low": search([(1e-12, True), (150e-15, True)]),
                                            "high": search([(1e-12, False)])}, [])
    high = dfrq_drive.Result(3, corners[1], {"low": search([(1e-12, True), (120e-15, True)]),
                                             "high": search([(1e-12, False)])}, [])
    for order in ([low, high], [high, low]):
        charge, corner, case = dfrq_drive.worst(order, 3)
        print(f"worst {charge:g} C at {corner} {case}")
        assert (charge, corner, case) == (120e-15, corners[1].name, "low")


# bench guards

MEASURED = {"ylow_before": 1.2, "blow_before": 1.2, "yhigh_before": 0.0, "bhigh_before": 0.0,
            "ylow_min": 1.1, "blow_min": 0.3, "yhigh_max": 0.1, "bhigh_max": 0.9}


def test_upsets_read_both_cases():
    assert dfrq_drive.upsets(MEASURED, 1.2, "deck") == {"low": False, "high": False}
    assert dfrq_drive.upsets({**MEASURED, "ylow_min": 0.59, "yhigh_max": 0.61}, 1.2, "deck") == {"low": True, "high": True}


@pytest.mark.parametrize("name,level", [("ylow_before", 1.07), ("blow_before", 1.07), ("yhigh_before", 0.13),
                                        ("bhigh_before", 0.13)])
def test_unsettled_level_fails(name, level):
    with pytest.raises(spice.SpiceError, match="before the strike"):
        dfrq_drive.upsets({**MEASURED, name: level}, 1.2, "deck")


def test_bench_with_a_foreign_include_fails():
    text = dfrq_drive.BENCH.read_text().replace("adv_dfrq_1.spice", "nokit_dff.spice")
    corner = dfrq_drive.CORNERS["typ"]
    with pytest.raises(spice.SpiceError, match="nokit_dff"):
        dfrq_drive.derive(text, "a.spice", "b.spice", corner, {"low": 1e-15, "high": 1e-15})


def test_bench_derives_both_netlists_and_charges():
    corner = dfrq_drive.CORNERS["typ"]
    deck = dfrq_drive.derive(dfrq_drive.BENCH.read_text(), "voter.spice", "driver.spice", corner,
                             {"low": 2e-15, "high": 3e-15})
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert "qlow=2e-15" in deck and "qhigh=3e-15" in deck and "vsupply=1.2" in deck
    assert len(re.findall(r"^\.include .*voter\.spice$", deck, re.MULTILINE)) == 1
    assert len(re.findall(r"^\.include .*driver\.spice$", deck, re.MULTILINE)) == 1
