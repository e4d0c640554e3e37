# SET campaign tables of the build

import itertools
import math
import re
import struct
import tomllib

import pytest

from advota import spice
from advota.characterise.library import CORNERS
from advota.set import campaign, report
from advota.set.campaign import FALL, LIMIT, RISE, VOTERS
from advota.set.layout import P_PLUS
from tests import listed

SET = campaign.REPO / "build" / "set"
README = campaign.REPO / "README.md"
CONFIG = campaign.REPO / "signoff" / "advota.toml"

# Cases that fail because the design has that weakness; each is reported as a warning and fails once it holds
MISSES = ()

# The hand charge must lie within this factor of the campaign's, small enough to catch a factor of 2
HAND_FACTOR = 1.5
PROBE_FREQUENCY = 1e9

# S of adv_xmv_1 with A = B = 1 and C = 0 is held low by two NMOS in series and struck from VDD
HAND_CASE = ("adv_xmv_1", "S", "110", P_PLUS)


def record(case, held, detail):
    listed.record(case, held, detail, MISSES)


def bench_conditions(path=CONFIG):
    """Every condition at which sign-off runs a row of bench set_dmv: each corner, moved by each row's at."""
    config = tomllib.loads(path.read_text())
    included = tomllib.loads((campaign.REPO / config["include"]).read_text())
    corners = [(corner["name"].split("_")[0], corner["vdd"], corner["temp"]) for corner in included["corner"]]
    found = set()
    for row in included.get("spec", []) + config.get("spec", []):
        if not row["figure"].startswith("set_dmv."):
            continue
        at = row.get("at", {})
        for process, vdd, temp in corners:
            supplies = at.get("vdd", [vdd])
            temperatures = at.get("temp", [temp])
            for supply, degrees in itertools.product(supplies if isinstance(supplies, list) else [supplies],
                                                     temperatures if isinstance(temperatures, list) else [temperatures]):
                found.add(campaign.condition_name(process, supply, degrees))
    return sorted(found, key=campaign.condition_order)


DMV_CONDITIONS = bench_conditions()


def table(cell, corner):
    return report.read_csv(SET / f"{cell}_{corner}.csv")


def least(rows):
    charges = [report.csv_charge(row["critical_charge_fc"]) for row in rows]
    return min((charge for charge in charges if charge is not None), default=None)


@pytest.fixture(scope="module")
def targets(prepared):
    return {cell: ready.targets for cell, ready in prepared.items()}


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", list(VOTERS))
def test_table_holds_every_case(targets, cell, corner):
    rows = table(cell, corner)
    wanted = {(target.node, "".join(map(str, pattern)), junction) for target in targets[cell]
              for pattern in VOTERS[cell].patterns() for junction in target.junctions}
    found = {(row["node"], row["pattern_abc"], row["polarity"]) for row in rows}
    print(f"{cell} {corner}: {len(rows)} rows for {len(targets[cell])} targets, least {least(rows)}")
    assert len(rows) == len(found) == len(wanted)
    assert found == wanted
    spacings = {target.node: f"{target.spacing:g}" for target in targets[cell]}
    assert all(row["spacing_um"] == spacings[row["node"]] for row in rows)


def test_every_bench_condition_has_its_table():
    found = sorted(path.stem.removeprefix("adv_dmv_1_") for path in SET.glob("adv_dmv_1_*.csv"))
    print(f"sign-off runs set_dmv at {', '.join(DMV_CONDITIONS)}; build/set holds {', '.join(found)}")
    assert set(CORNERS) <= set(DMV_CONDITIONS)
    assert found == sorted(DMV_CONDITIONS)


def readme_rows(path=README):
    """The charge table of adv_dmv_1 in the README, one row per condition, as its cells."""
    rows = [line for line in path.read_text().splitlines() if re.match(r"^\| mos_\w+ \| \d", line)]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in rows]


def test_readme_gives_the_least_charge_at_each_condition(prepared):
    expected = []
    for condition in DMV_CONDITIONS:
        result = report.read_table(SET / f"adv_dmv_1_{condition}.csv", prepared["adv_dmv_1"])
        worst = result.worst
        _, section, supply, temperature = report.condition_text(condition).split(" | ")
        case = (["", "", ""] if worst.charge is None else
                [worst.target.node, campaign.pattern_text(worst.pattern),
                 f"{worst.polarity} ({campaign.STRIKE_PATHS[worst.polarity]})"])
        expected.append([section, supply, temperature, report.describe(worst), *case])
    found = readme_rows()
    for row in expected:
        print(" | ".join(row))
    key = lambda row: (row[0], row[1], row[2])
    assert sorted(found, key=key) == sorted(expected, key=key)


@pytest.mark.parametrize("corner", DMV_CONDITIONS)
def test_dmv_table_comes_from_the_bench(prepared, corner):
    result = report.read_table(SET / f"adv_dmv_1_{corner}.csv", prepared["adv_dmv_1"])
    print(f"adv_dmv_1 {corner}: from `{result.origin.command}` on {result.origin.source}, {result.runs} runs, "
          f"{result.seconds:.1f} s of ngspice time")
    assert result.origin.command == "python -m advota.set --bench adv_dmv_1"
    assert result.runs > 0 and result.seconds > 0


@pytest.mark.parametrize("corner", DMV_CONDITIONS)
def test_dmv_holds_the_limit(corner):
    rows = table("adv_dmv_1", corner)
    charge = least(rows)
    upsets = [row for row in rows if (value := report.csv_charge(row["critical_charge_fc"])) is not None
              and value <= LIMIT * (1 + 1e-9)]
    record(f"dmv_limit_{corner}", not upsets and (charge is None or charge > LIMIT),
           f"least critical charge {charge} C, {len(upsets)} cases at or below {LIMIT} C")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_dmv_needs_more_charge_than_the_unhardened_voter(corner):
    hardened, plain = least(table("adv_dmv_1", corner)), least(table("adv_xmv_1", corner))
    print(f"{corner}: adv_dmv_1 {hardened}, adv_xmv_1 {plain}")
    assert plain is not None
    assert hardened is None or hardened > plain


@pytest.mark.parametrize("cell", list(VOTERS))
@pytest.mark.parametrize("corner", list(CORNERS))
def test_picture_is_written(cell, corner):
    data = (SET / f"{cell}_{corner}.png").read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    print(f"{cell}_{corner}.png: {width} x {height}")
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and width > 400 and height > 100


# Hand charge of one case

def node_decks(corner):
    """DC and AC decks of S in adv_xmv_1 with ideal inputs at A = B = 1 and C = 0."""
    head = [spice.model_line(corner.section), f".include {campaign.EXTRACTED / 'adv_xmv_1.spice'}",
            f".temp {corner.temp:g}", f"VDD vdd 0 {corner.vdd:g}", f"VA a 0 {corner.vdd:g}",
            f"VB b 0 {corner.vdd:g}", "VC c 0 0", "X1 a b c y vdd 0 adv_xmv_1"]
    half = corner.vdd / 2
    hold = ["* adv_xmv_1 current that holds S at VDD/2", *head, f"VHOLD x1.s 0 {corner.vdd:g}",
            f".dc VHOLD {half:g} {corner.vdd:g} {half:g}", f".meas dc node_hold find i(vhold) at={half:g}", ".end"]
    admittance = ["* adv_xmv_1 admittance of S", *head, "IPROBE 0 x1.s dc 0 ac 1", ".save v(x1.s)",
                  f".ac lin 3 {PROBE_FREQUENCY / 2:g} {PROBE_FREQUENCY * 1.5:g}",
                  f".meas ac node_real find vr(x1.s) at={PROBE_FREQUENCY:g}",
                  f".meas ac node_imaginary find vi(x1.s) at={PROBE_FREQUENCY:g}", ".end"]
    return "\n".join(hold) + "\n", "\n".join(admittance) + "\n"


def balance_charge(hold, capacitance, swing):
    """The least strike charge whose current, less a constant holding current, puts capacitance * swing on the node."""

    def excess(charge):
        amplitude, step, stored, best = charge / (FALL - RISE), 0.1e-12, 0.0, 0.0
        for index in range(20000):
            time = index * step
            current = amplitude * (math.exp(-time / FALL) - math.exp(-time / RISE))
            stored = max(0.0, stored + (current - hold) * step)
            best = max(best, stored)
        return best

    low, high = 1e-17, 1e-11
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if excess(middle) >= capacitance * swing else (middle, high)
    return high


def test_balance_charge_of_an_ideal_capacitor():
    charge = balance_charge(0.0, 5e-15, 0.6)
    print(f"no holding current: {charge * 1e15:.3f} fC against C V = 3 fC")
    assert math.isclose(charge, 3e-15, rel_tol=1e-3)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_hand_charge_of_s_in_the_unhardened_voter(tmp_path, corner):
    cell, node, pattern, polarity = HAND_CASE
    setting = CORNERS[corner]
    row = next(row for row in table(cell, corner)
               if (row["node"], row["pattern_abc"], row["polarity"]) == (node, pattern, polarity))
    simulated = report.csv_charge(row["critical_charge_fc"])
    assert simulated is not None, f"{cell} {node} held at the ceiling in ABC={pattern} {polarity}"

    # Measure the holding current and the capacitance of S
    hold_deck, admittance_deck = node_decks(setting)
    hold = -spice.simulate(tmp_path, "s_hold", hold_deck, ["node_hold"])["node_hold"]
    probed = spice.simulate(tmp_path, "s_admittance", admittance_deck, ["node_real", "node_imaginary"])
    admittance = 1 / complex(probed["node_real"], probed["node_imaginary"])
    capacitance = admittance.imag / (2 * math.pi * PROBE_FREQUENCY)

    # The charge on S grows by the strike current less the holding current until S reaches VDD/2
    hand = balance_charge(hold, capacitance, setting.vdd / 2)
    ratio = hand / simulated
    print(f"{cell} {node} ABC={pattern} {polarity} at {corner}: {hold * 1e6:.1f} uA at VDD/2, "
          f"{capacitance * 1e15:.2f} fF; hand {hand * 1e15:.1f} fC, campaign {simulated * 1e15:.1f} fC, "
          f"ratio {ratio:.2f}")
    assert hold > 0 and capacitance > 0
    assert 1 / HAND_FACTOR <= ratio <= HAND_FACTOR
