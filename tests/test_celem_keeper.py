# Keeper of the C-element inverter

import re
from pathlib import Path

import pytest

from advota import spice

REPOSITORY = Path(__file__).resolve().parent.parent
CDL = REPOSITORY / "cells" / "adv_celem_1" / "adv_celem_1.cdl"
KEEPER = ("MP3", "MP4", "MP5", "MN3", "MN4", "MN5")
SLOW = ("mos_ss", 1.08, 125)


def netlist(folder, keeper=True):
    """The schematic as simulable SPICE, optionally without the keeper's six devices."""
    text = spice.spice_from_cdl(CDL.read_text())
    if not keeper:
        text = "\n".join(line for line in text.splitlines() if not re.match(rf"^X({'|'.join(KEEPER)})\b", line)) + "\n"
    path = Path(folder) / ("celem.spice" if keeper else "celem_bare.spice")
    path.write_text(text)
    return path


def deck(path, body, corner=SLOW):
    section, vdd, temp = corner
    return "\n".join([
        "* adv_celem_1 keeper bench",
        spice.model_line(section),
        f".include {path}",
        f".temp {temp}",
        ".option method=gear",
        f"vdd vdd 0 {vdd}",
        body,
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("held, first, second", [(1, "0", "pwl(0 0 0.5n 0 0.52n 1.08)"),
                                                  (0, "pwl(0 1.08 0.5n 1.08 0.52n 0)", "1.08")])
def test_keeper_holds_at_the_slow_corner(tmp_path, held, first, second):
    body = "\n".join([
        f"va a 0 {first}",
        f"vb b 0 {second}",
        "x1 a b y vdd 0 adv_celem_1",
        ".tran 1n 10u 0 100n",
        ".meas tran yend FIND v(y) AT=9.9u",
        ".meas tran ylow MIN v(y) FROM=1n TO=9.9u",
        ".meas tran yhigh MAX v(y) FROM=1n TO=9.9u",
    ])
    values = spice.simulate(tmp_path, "hold", deck(netlist(tmp_path), body), ["yend", "ylow", "yhigh"])
    print(f"held {held}: Y from {values['ylow']:.4f} V to {values['yhigh']:.4f} V over 10 us")
    if held:
        assert values["ylow"] > 0.9 * 1.08
    else:
        assert values["yhigh"] < 0.1 * 1.08


def fall_delay(folder, keeper):
    body = "\n".join([
        "va a 0 pwl(0 0 2n 0 2.03n 1.08)",
        "vb b 0 pwl(0 0 0.5n 0 0.52n 1.08)",
        "x1 a b y vdd 0 adv_celem_1",
        "cy y 0 10f",
        ".tran 1p 4n 0 5p",
        ".meas tran delay TRIG v(a) VAL=0.54 RISE=1 TARG v(y) VAL=0.54 FALL=1",
    ])
    text = deck(netlist(folder, keeper), body)
    return spice.simulate(Path(folder) / ("keeper" if keeper else "bare"), "fall", text, ["delay"])["delay"]


def test_keeper_does_not_fight_a_transition(tmp_path):
    with_keeper, bare = fall_delay(tmp_path, True), fall_delay(tmp_path, False)
    print(f"fall delay at the slow corner: {with_keeper * 1e12:.1f} ps with the keeper, {bare * 1e12:.1f} ps without")
    assert with_keeper < 1.25 * bare


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit.spice"):
        spice.run_deck(tmp_path / "nokit.spice", tmp_path, ["delay"])
