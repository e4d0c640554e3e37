# Kit inverter figures against second sources

import os
from pathlib import Path

import numpy as np
import pytest

from advota import spice
from advota.characterise import decks, plan
from advota.characterise.__main__ import characterise
from advota.characterise.library import CORNERS, GRIDS
from tests import listed

REPOSITORY = Path(__file__).resolve().parents[2]
CELL = "sg13g2_inv_1"
NETLIST = REPOSITORY / "build" / "extracted" / f"{CELL}.spice"
COMMAND = f"signoff extract signoff/kitref.toml {CELL}"
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
PORTS = ["Y", "A", "VDD", "VSS"]
CORNER = CORNERS["typ_1p20V_25C"]
GRID = GRIDS["kit"]
WORKERS = 4

# Table points (slew index, load index): the middle of the table, and the fastest corner, where the time step
# matters most
POINTS = {"middle": (3, 3), "fastest": (0, 0)}
ENERGY_POINT = "middle"

# Relative tolerance of every comparison; energy also has an absolute floor (pJ), because the internal energy of a
# falling output is close to zero
TOLERANCE = 0.03
ENERGY_FLOOR = 1e-5

# Hand decks: one copy, 1 ps largest step
HAND_STEP_PS = 1
# Gear integration with tight tolerances is used, because trapezoidal integration holds the supply current tens of
# pA away from its DC value for as long as the run goes on after an edge.
HAND_OPTIONS = ".option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9"
DRIVE_RESISTANCE = 10e3
DRIVE_RAMP_NS = 0.01
CAPACITANCE_DECK_LOAD = 0.0234
CAPACITANCE_DECK_STOP = 3.0

# Gate estimate: oxide capacitance of the sg13_lv devices (fF/um2), and gate overlap on each side (fF per um of
# width), a usual figure for 130 nm gates
OXIDE = 8.5
OVERLAP = 0.3
ESTIMATE_FACTOR = 2.0

PICO = 1e12
NANO = 1e9
FEMTO = 1e15

# Cases that fail because the characteriser has that weakness; each is reported as a warning and fails once it holds
MISSES = ()


def record(case, held, detail):
    listed.record(case, held, detail, MISSES)


def close(value, reference, floor=0.0):
    return abs(value - reference) <= TOLERANCE * abs(reference) + floor


def relative(value, reference):
    return f"{(value - reference) / abs(reference) * 100:+.2f} %"


def other(edge):
    return "fall" if edge == "rise" else "rise"


def energy_window():
    """The characteriser's energy window of an arc copy (ns)."""
    stop = plan.EDGE_START + decks.ramp(GRID.slews[-1]) + decks.TAIL_NS
    return plan.window(plan.EDGE_START, stop)


def crossing(time, voltage, level, rising):
    """First time the waveform passes the level in the given direction, linearly interpolated."""
    above = voltage >= level
    steps = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    assert steps.size, f"waveform never {'rises' if rising else 'falls'} through {level:g} V"
    k = steps[0]
    return time[k] + (level - voltage[k]) * (time[k + 1] - time[k]) / (voltage[k + 1] - voltage[k])


def integral(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(current[inside], time[inside])


def waveforms(folder, name, text):
    """Run a hand deck that writes its waveforms with wrdata and read them back as columns."""
    spice.simulate(folder, name, text, [])
    rows = (Path(folder) / f"{name}.txt").read_text().splitlines()[1:]
    data = np.loadtxt(rows)
    assert data.ndim == 2 and len(data) > 100, f"{name}: too few time points written"
    return data.T


def deck_head(name):
    return "\n".join([
        f"* {CELL} {CORNER.name} {name}",
        spice.model_line(CORNER.section),
        f".include {NETLIST}",
        f".temp {CORNER.temp:g}",
        HAND_OPTIONS,
        f"vsupply vdd 0 {CORNER.vdd:g}",
    ])


def wrdata_control(name, stop, vectors):
    return "\n".join([
        f".tran {HAND_STEP_PS}p {stop:g}n 0 {HAND_STEP_PS}p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def edge_deck(name, slew, load, input_edge, stop):
    """One inverter, its input a straight ramp whose 20 % to 80 % time is the slew."""
    start, end = (0.0, CORNER.vdd) if input_edge == "rise" else (CORNER.vdd, 0.0)
    ramp_end = plan.EDGE_START + slew / 0.6
    return "\n".join([
        deck_head(name),
        f"vin a 0 pwl(0n {start:g} {plan.EDGE_START:g}n {start:g} {ramp_end:.6g}n {end:g})",
        f"xcell y a vdd 0 {CELL}",
        f"cload y 0 {load:g}p",
        wrdata_control(name, stop, ["v(a)", "v(y)", "i(vsupply)"]),
    ])


def resistor_deck(name, input_edge):
    """One inverter whose input is charged through a resistor from a fast step."""
    start, end = (0.0, CORNER.vdd) if input_edge == "rise" else (CORNER.vdd, 0.0)
    return "\n".join([
        deck_head(name),
        f"vstep step 0 pwl(0n {start:g} {plan.EDGE_START:g}n {start:g} {plan.EDGE_START + DRIVE_RAMP_NS:g}n {end:g})",
        f"rdrive step a {DRIVE_RESISTANCE:g}",
        f"xcell y a vdd 0 {CELL}",
        f"cload y 0 {CAPACITANCE_DECK_LOAD:g}p",
        wrdata_control(name, CAPACITANCE_DECK_STOP, ["v(a)", "v(y)", "i(vstep)"]),
    ])


def leakage_deck():
    """Two inverters at their DC operating points, input low and input high, each with its own supply."""
    lines = [
        f"* {CELL} {CORNER.name} operating point leakage",
        spice.model_line(CORNER.section),
        f".include {NETLIST}",
        f".temp {CORNER.temp:g}",
    ]
    for state, level in (("low", 0.0), ("high", CORNER.vdd)):
        lines += [f"vsupply_{state} vdd_{state} 0 {CORNER.vdd:g}", f"vin_{state} a_{state} 0 {level:g}",
                  f"x_{state} y_{state} a_{state} vdd_{state} 0 {CELL}"]
    lines += [".control", "op"]
    for state in ("low", "high"):
        lines.append(f"let leak_{state} = -i(vsupply_{state}) * {CORNER.vdd:g}")
    lines += ["print leak_low leak_high", ".endc", ".end", ""]
    return "\n".join(lines)


# build outputs

@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run `{COMMAND}` from the repository root to make it")
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            assert words[2:] == PORTS, f"{NETLIST}: ports {words[2:]}, the hand decks expect {PORTS}"
            return NETLIST.read_text()
    pytest.fail(f"{NETLIST} has no .subckt {CELL}")


@pytest.fixture(scope="module")
def kit_lef():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's LEF cannot be read"
    path = Path(root) / KIT_LEF
    assert path.is_file(), f"{path} is missing"
    return path


@pytest.fixture(scope="module")
def cell(netlist, kit_lef, tmp_path_factory):
    runs = tmp_path_factory.mktemp("characterise")
    described = characterise([CELL], CORNER, NETLIST.parent, [kit_lef], runs, workers=WORKERS, grid=GRID,
                             report=print)
    assert [entry["name"] for entry in described] == [CELL]
    return described[0]


@pytest.fixture(scope="module")
def timing(cell):
    groups = cell["outputs"]["Y"]["timing"]
    assert len(groups) == 1 and groups[0]["related_pin"] == "A" and not groups[0]["when"]
    return groups[0]


@pytest.fixture(scope="module")
def edge_runs(netlist, tmp_path_factory):
    """Hand edge decks by (slew index, load index, input edge), each run once."""
    folder = tmp_path_factory.mktemp("edges")
    done = {}

    def run(i, j, input_edge):
        key = (i, j, input_edge)
        if key not in done:
            name = f"edge_{i}{j}_{input_edge}"
            stop = energy_window()[1] + 0.05
            print(f"hand deck {name}: slew {GRID.slews[i]:g} ns, load {GRID.loads[j]:g} pF, A {input_edge}s")
            done[key] = waveforms(folder, name, edge_deck(name, GRID.slews[i], GRID.loads[j], input_edge, stop))
        return done[key]

    return run


@pytest.fixture(scope="module")
def operating_leakage(netlist, tmp_path_factory):
    """Leakage (W) of the input-low and input-high states from a DC operating point."""
    folder = tmp_path_factory.mktemp("leakage")
    values = spice.simulate(folder, "leakage_op", leakage_deck(), ["leak_low", "leak_high"], report=print)
    return {"!A": values["leak_low"], "A": values["leak_high"]}


def hand_delay_and_slew(columns, input_edge):
    time, a, y, _ = columns
    output_rises = input_edge == "fall"
    half, low, high = CORNER.vdd / 2, 0.2 * CORNER.vdd, 0.8 * CORNER.vdd
    delay = crossing(time, y, half, output_rises) - crossing(time, a, half, input_edge == "rise")
    if output_rises:
        slew = crossing(time, y, high, True) - crossing(time, y, low, True)
    else:
        slew = crossing(time, y, low, False) - crossing(time, y, high, False)
    return delay * NANO, slew * NANO


# delay and slew

@pytest.mark.parametrize("place", POINTS)
def test_delay(timing, edge_runs, place):
    i, j = POINTS[place]
    held, details = True, []
    for input_edge, table in (("rise", "cell_fall"), ("fall", "cell_rise")):
        table_value = timing[table][i][j]
        hand, _ = hand_delay_and_slew(edge_runs(i, j, input_edge), input_edge)
        swapped, _ = hand_delay_and_slew(edge_runs(i, j, other(input_edge)), other(input_edge))
        print(f"{table}[{i}][{j}]: characteriser {table_value * 1e3:.3f} ps, hand deck {hand * 1e3:.3f} ps "
              f"({relative(table_value, hand)}); other edge {swapped * 1e3:.3f} ps")

        # Check that the other edge's delay would not pass
        assert not close(table_value, swapped), f"{table}[{i}][{j}] also matches the A {other(input_edge)} delay"
        held = held and close(table_value, hand)
        details.append(f"{table}[{i}][{j}] {table_value * 1e3:.3f} ps against {hand * 1e3:.3f} ps "
                       f"({relative(table_value, hand)})")
    record(f"delay_{place}", held, ", ".join(details) + f", tolerance {TOLERANCE:.0%}")


@pytest.mark.parametrize("place", POINTS)
def test_slew(timing, edge_runs, place):
    i, j = POINTS[place]
    held, details = True, []
    for input_edge, table in (("rise", "fall_transition"), ("fall", "rise_transition")):
        table_value = timing[table][i][j]
        _, hand = hand_delay_and_slew(edge_runs(i, j, input_edge), input_edge)
        _, swapped = hand_delay_and_slew(edge_runs(i, j, other(input_edge)), other(input_edge))
        print(f"{table}[{i}][{j}]: characteriser {table_value * 1e3:.3f} ps, hand deck {hand * 1e3:.3f} ps "
              f"({relative(table_value, hand)}); other edge {swapped * 1e3:.3f} ps")

        # Check that the other edge's slew would not pass
        assert not close(table_value, swapped), f"{table}[{i}][{j}] also matches the A {other(input_edge)} slew"
        held = held and close(table_value, hand)
        details.append(f"{table}[{i}][{j}] {table_value * 1e3:.3f} ps against {hand * 1e3:.3f} ps "
                       f"({relative(table_value, hand)})")
    record(f"slew_{place}", held, ", ".join(details) + f", tolerance {TOLERANCE:.0%}")


# pin capacitance

def test_capacitance_from_resistor_edge(cell, netlist, tmp_path):
    pin = cell["pins"]["A"]
    held, details = True, []
    for input_edge in ("rise", "fall"):
        name = f"resistor_{input_edge}"
        time, a, y, current = waveforms(tmp_path, name, resistor_deck(name, input_edge))

        # Check that the edge completed, then take the charge the step source gave
        assert abs(a[-1] - (CORNER.vdd if input_edge == "rise" else 0.0)) < 1e-3, f"{name}: A did not settle"
        assert abs(y[-1] - (0.0 if input_edge == "rise" else CORNER.vdd)) < 1e-3, f"{name}: Y did not settle"
        charge = -np.trapezoid(current, time)
        hand = abs(charge) / CORNER.vdd * PICO
        table_value = pin[f"{input_edge}_capacitance"]
        print(f"{input_edge}_capacitance: characteriser {table_value * 1e3:.4f} fF, "
              f"through {DRIVE_RESISTANCE / 1e3:g} kohm {hand * 1e3:.4f} fF ({relative(table_value, hand)})")
        held = held and close(table_value, hand)
        details.append(f"{input_edge} {table_value * 1e3:.4f} fF against {hand * 1e3:.4f} fF")
    record("capacitance_resistor_edge", held, ", ".join(details) + f", tolerance {TOLERANCE:.0%}")


def test_capacitance_against_gate_estimate(cell, netlist):
    gates, widths = 0.0, 0.0
    wiring = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and words[5].lower().startswith("sg13_lv_") and words[2] == "A":
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            width, length = spice.spice_number(sizes["w"]) * 1e6, spice.spice_number(sizes["l"]) * 1e6
            gates += width * length
            widths += width
        elif words[0][0] in "Cc" and "A" in words[1:3]:
            wiring += spice.spice_number(words[3]) * FEMTO
    assert gates > 0, f"{NETLIST}: no gate on A"

    # Add the oxide, both overlaps and the extracted wiring of A
    estimate = OXIDE * gates + 2 * OVERLAP * widths + wiring
    table_value = cell["pins"]["A"]["capacitance"] * 1e3
    ratio = table_value / estimate
    print(f"capacitance: characteriser {table_value:.4f} fF, estimate {estimate:.4f} fF "
          f"(gate {OXIDE:g} fF/um2 x {gates:.4f} um2, overlap {2 * OVERLAP * widths:.4f} fF, "
          f"wiring {wiring:.4f} fF), ratio {ratio:.2f}")
    record("capacitance_gate_estimate", 1 / ESTIMATE_FACTOR <= ratio <= ESTIMATE_FACTOR,
           f"{table_value:.4f} fF against an estimate of {estimate:.4f} fF, ratio {ratio:.2f}")


# leakage

def test_leakage_against_operating_point(cell, operating_leakage):
    states = {state["when"]: state["value"] for state in cell["leakage"]}
    assert sorted(states) == sorted(operating_leakage)
    held, details = True, []
    for when, value in states.items():
        hand = operating_leakage[when] * PICO
        swapped = operating_leakage["A" if when == "!A" else "!A"] * PICO
        print(f"leakage {when}: characteriser {value:.3f} pW, operating point {hand:.3f} pW "
              f"({relative(value, hand)}); other state {swapped:.3f} pW")

        # Check that the other state's leakage would not pass
        assert not close(value, swapped), f"leakage {when} also matches the other state"
        held = held and close(value, hand)
        details.append(f"{when} {value:.3f} pW against {hand:.3f} pW")
    mean = sum(states.values()) / len(states)
    assert cell["cell_leakage"] == pytest.approx(mean)
    record("leakage_operating_point", held, ", ".join(details) + f", tolerance {TOLERANCE:.0%}")


# internal energy

def test_internal_energy(timing, edge_runs, operating_leakage):
    i, j = POINTS[ENERGY_POINT]
    load = GRID.loads[j]
    start, stop = energy_window()
    swing = load * CORNER.vdd ** 2
    leakage = sum(operating_leakage.values()) / 2 * (stop - start) / NANO * PICO
    held, details = True, []
    for input_edge, table in (("fall", "rise_power"), ("rise", "fall_power")):
        time, _, _, current = edge_runs(i, j, input_edge)
        supplied = -integral(time, current, start / NANO, stop / NANO) * CORNER.vdd * PICO
        output_rises = input_edge == "fall"
        hand = supplied - leakage - (swing if output_rises else 0.0)
        table_value = timing[table][i][j]
        print(f"{table}[{i}][{j}]: characteriser {table_value:.4e} pJ, hand {hand:.4e} pJ "
              f"({relative(table_value, hand)}; supply {supplied:.4e} pJ, leakage {leakage:.3e} pJ, C VDD^2 {swing:.4e} pJ)")

        # Check that a sign or factor-2 error in the C VDD^2 term would not pass
        if output_rises:
            wrong = {"none": hand + swing, "half": hand + swing / 2, "double": hand - swing, "added": hand + 2 * swing}
        else:
            wrong = {"subtracted": hand - swing, "added": hand + swing, "half": hand - swing / 2}
        for error, value in wrong.items():
            assert not close(table_value, value, ENERGY_FLOOR), f"{table}[{i}][{j}] also matches with C VDD^2 {error}"
        held = held and close(table_value, hand, ENERGY_FLOOR)
        details.append(f"{table}[{i}][{j}] {table_value:.6f} pJ against {hand:.6f} pJ")
    record("internal_energy", held,
           ", ".join(details) + f", tolerance {TOLERANCE:.0%} plus {ENERGY_FLOOR:g} pJ")
