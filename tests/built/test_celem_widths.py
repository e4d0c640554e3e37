# C-element width benches on the extracted adv_dmv_1

import pytest

from advota import liberty, spice
from advota.studies import celem_widths
from advota.studies.celem_widths import CORNERS, LEAST, Variant

LIBERTY = {corner: celem_widths.REPO / "lib" / f"advota_{corner}.lib" for corner in CORNERS}
DELAY_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The drawn widths and the widest stacks with the least keeper, written from the extracted netlist."""
    path = celem_widths.EXTRACTED / f"{celem_widths.VOTER}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make extract` to make it")
    folder = tmp_path_factory.mktemp("celem_widths")
    devices, drawn = celem_widths.celem_devices(), celem_widths.drawn_sizes()
    for variant in (Variant(1, 1, 1), Variant(2, LEAST, LEAST)):
        celem_widths.write_netlists(folder, variant, celem_widths.EXTRACTED, devices, drawn)
        print(f"wrote {variant.name}")
    return folder


def liberty_delays(corner):
    """cell_rise and cell_fall of A->Y with B = 1 and C = 0 at the bench's slew and load."""
    pin = liberty.cell(liberty.read(LIBERTY[corner]), celem_widths.VOTER).subgroup("pin", "Y")
    timing = next(group for group in liberty.timing_groups(pin)
                  if group.get("related_pin", "").strip('"') == "A" and group.get("when", "").strip('"') == "B&!C")
    found = {}
    for edge in ("rise", "fall"):
        slews, loads, rows = liberty.table(timing.subgroup(f"cell_{edge}"))
        found[edge] = rows[slews.index(round(celem_widths.SLEW * 1e9, 4))][loads.index(round(celem_widths.LOAD * 1e12, 4))]
    return {edge: value * 1e-9 for edge, value in found.items()}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_drawn_delay_matches_liberty(netlists, corner):
    variant = Variant(1, 1, 1)
    path = netlists / variant.name / "netlists" / f"{celem_widths.VOTER}.spice"
    ports = celem_widths.netlist.read_subcircuit([path], celem_widths.VOTER).ports
    text, names = celem_widths.delay_deck(path, ports, CORNERS[corner])
    measured = spice.simulate(netlists / variant.name / "delay" / corner, "delay", text, names)
    found = celem_widths.delays(measured, CORNERS[corner], corner)
    stored = liberty_delays(corner)
    for edge in ("rise", "fall"):
        print(f"{corner} {edge}: bench {found[edge] * 1e12:.1f} ps, Liberty {stored[edge] * 1e12:.1f} ps")
        assert abs(found[edge] / stored[edge] - 1) <= DELAY_TOLERANCE


def test_least_keeper_holds(netlists):
    variant, corner = Variant(2, LEAST, LEAST), CORNERS[celem_widths.SLOW]
    path = netlists / variant.name / "netlists" / f"{celem_widths.VOTER}.spice"
    ports = celem_widths.netlist.read_subcircuit([path], celem_widths.VOTER).ports
    text, names = celem_widths.hold_deck(path, ports, corner)
    measured = spice.simulate(netlists / variant.name / "hold", "hold", text, names)
    for case, found in celem_widths.holds(measured, corner, "hold").items():
        print(f"{case}: departs {found['departure'] * 1e3:.1f} mV, drifts {found['drift'] * 1e6:+.1f} uV")
        assert found["departure"] <= celem_widths.HOLD_LIMIT * corner.vdd
