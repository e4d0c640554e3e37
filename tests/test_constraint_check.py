# Constraint table check with a fake ngspice

import json
import math
import re
import sys

import pytest

from advota import liberty
from advota.checks import constraints
from advota.checks.constraints import CheckError, Point
from tests.fakes import on_path

LIBERTY = constraints.LIBRARIES / "advota_typ_1p20V_25C.lib"
POINT = Point("setup_rising", "rise", "D", 0.0186, 0.0186)

NETLIST = """* adv_dfrq_1, extracted by Magic
.subckt adv_dfrq_1 CLK D Q RESET_B VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.56u l=0.13u
.ends
"""

# Q crosses 100 ps after the clock edge, pushed out by 50 % below the limit of its point, and takes the wrong level
# 50 ps below it
FAKE_NGSPICE = r'''#!{python}
import json, os, re, sys
text = open(sys.argv[-1]).read()
limits = json.loads(os.environ["FAKE_LIMITS"])
if os.environ.get("FAKE_MODE") == "garbled":
    print("c0 = 4.3e-9.5")
    print("Total elapsed time (seconds) = 0.125")
    sys.exit(0)
vdd = float(re.search(r"^vvdd0 vdd0 0 (\S+)", text, re.M).group(1))
for key, label, offset in re.findall(r"^\* copy (\d+): (.+), offset (\S+) ps$", text, re.M):
    limit, offset = limits[label], float(offset) / 1e3
    level = re.search(rf"^\.meas tran c{{key}} when v\(q{{key}}\)=\S+ (rise|fall)=1", text, re.M).group(1)
    right = vdd if level == "rise" else 0.0
    if offset < limit - 0.05:
        print(f"l{{key}} = {{vdd - right:e}}")
        print(f".meas tran c{{key}} when v(q{{key}})=0.6 {{level}}=1 td=4n failed")
        continue
    delay = 0.1 if offset >= limit else 0.15
    print(f"c{{key}} = {{({edge} + delay) * 1e-9:e}}")
    print(f"l{{key}} = {{right:e}}")
print("Total elapsed time (seconds) = 0.125")
'''


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    on_path(tmp_path, monkeypatch, "ngspice", FAKE_NGSPICE.format(python=sys.executable, edge=constraints.EDGE))

    def configure(limits, mode=""):
        monkeypatch.setenv("FAKE_LIMITS", json.dumps(limits))
        monkeypatch.setenv("FAKE_MODE", mode)

    return configure


def committed_limits():
    """The committed typical Liberty at every checked point, by table."""
    library = liberty.read(LIBERTY)
    return {point: constraints.liberty_value(library, point) for point in constraints.POINTS}


def limits_on_liberty():
    """Simulated limits of every run, each on its table point's committed value, by the run's label."""
    committed = committed_limits()
    return {point.label: committed[point.table_point] for point in constraints.RUNS}


def run(tmp_path):
    netlist = tmp_path / "adv_dfrq_1.spice"
    netlist.write_text(NETLIST)
    return constraints.check((), [netlist], LIBERTY, 1.2, tmp_path / "runs", 2, report=print)


# Tolerance

@pytest.mark.parametrize("committed, simulated, held", [
    (0.105, 0.1, True), (0.1051, 0.1, False), (0.095, 0.1, True), (0.0949, 0.1, False),
    (0.012, 0.01, True), (0.0121, 0.01, False), (0.008, 0.01, True), (0.0079, 0.01, False),
    (-0.011, -0.01, True), (-0.0121, -0.01, False),
])
def test_tolerance_is_five_percent_or_two_ps(committed, simulated, held):
    print(f"Liberty {committed} ns against {simulated} ns: {'within' if held else 'outside'}")
    assert constraints.within(committed, simulated) == held


@pytest.mark.parametrize("rows", [
    [(POINT, 0.03, 0.01, False), (POINT, 0.02, 0.021, True)],
    [(POINT, 0.02, 0.021, True), (POINT, 0.03, 0.01, False)],
])
def test_worst_point_in_both_orders(rows):
    farthest = constraints.worst(rows)
    print(f"farthest: Liberty {farthest[1]} against {farthest[2]}")
    assert farthest[1] == 0.03


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError, match="no point"):
        constraints.worst([])


# Races

@pytest.mark.parametrize("point", constraints.RUNS)
def test_race_moves_its_pin_about_the_clock_edge(point):
    drives, level = point.plan(0.05)
    clock_edges = drives["CLK"][1]
    print(f"{point.label}: Q to {level}, CLK {clock_edges}, {point.pin} {drives[point.pin]}")
    assert clock_edges[0][0] < clock_edges[1][0] < constraints.MOVE < clock_edges[-1][0] == constraints.EDGE
    assert len(clock_edges) == (5 if point.state == "pulsed" else 3)
    reset_edges = drives["RESET_B"][1]
    if point.state == "pulsed":
        reset_low = [edge for edge in reset_edges if edge[2] == 0][0][0]
        assert reset_low < clock_edges[2][0] < clock_edges[3][0] < reset_edges[-1][0] - point.reach
    if point.state == "held":
        assert drives["RESET_B"][0] == 0 and len(reset_edges) == 1
    race = drives[point.pin][1][-1]
    sign = 1 if point.timing_type == "hold_rising" else -1
    assert math.isclose(race[0], constraints.EDGE + sign * 0.05) and race[1] == point.slew
    assert constraints.pwl(*drives[point.pin], 1.2).startswith("pwl(0n ")


@pytest.mark.parametrize("point", constraints.RUNS)
def test_set_up_clock_pulses_are_a_nanosecond_wide(point):
    # every clock pulse before the measured edge, at the generous offset
    drives, _ = point.plan(point.reach + constraints.GENEROUS_NS)
    clock_edges = drives["CLK"][1]
    widths = [fall[0] - rise[0] for rise, fall in zip(clock_edges[:-1:2], clock_edges[1:-1:2])]
    print(f"{point.label}: set-up clock pulses {widths} ns wide")
    assert widths and all(width >= 1.0 - 1e-9 for width in widths)
    # the race edge of the reset starts after the last set-up clock pulse has ended
    if point.timing_type == "recovery_rising":
        race = drives["RESET_B"][1][-1]
        assert race[0] - constraints.ramp(race[1]) / 2 > clock_edges[-2][0] + constraints.ramp(constraints.SET_UP_SLEW) / 2


def test_unknown_recovery_state_fails():
    point = Point("recovery_rising", "rise", "RESET_B", 0.0186, 0.0186, "nokit")
    with pytest.raises(CheckError, match="no recovery state"):
        point.plan(0.05)


def test_overlapping_edges_fail():
    with pytest.raises(CheckError, match="starts before"):
        constraints.pwl(0, [(1.0, 0.6, 1), (1.2, 0.6, 0)], 1.2)


def test_wrong_end_level_is_no_delay():
    crossing = (constraints.EDGE + 0.1) * 1e-9
    assert constraints.delay_of(POINT, crossing, 0.1, 1.2) is None
    assert constraints.delay_of(POINT, None, 1.2, 1.2) is None
    assert math.isclose(constraints.delay_of(POINT, crossing, 1.2, 1.2), 0.1)


def test_garbled_result_fails():
    with pytest.raises(CheckError, match="cannot read"):
        constraints.read("c0 = 4.3e-9.5\nl0 = 1.2\n", "deck.sp", 1)


def test_missing_result_fails():
    with pytest.raises(CheckError, match="no result"):
        constraints.read("c0 = 4.3e-9\n", "deck.sp", 1)


def test_failed_crossing_reads_as_none():
    values = constraints.read(".meas tran c0 when v(q0)=0.6 rise=1 td=4n failed\nl0 = 0.0\n", "deck.sp", 1)
    print(values)
    assert values == [(None, 0.0)]


# Liberty

def test_liberty_point_outside_the_index_fails():
    library = liberty.read(LIBERTY)
    with pytest.raises(CheckError, match="not an index point"):
        constraints.liberty_value(library, Point("setup_rising", "rise", "D", 0.1, 0.0186))


def test_liberty_pin_missing_fails():
    library = liberty.read(LIBERTY)
    with pytest.raises(CheckError, match="has no pin"):
        constraints.liberty_value(library, Point("setup_rising", "rise", "SET_B", 0.0186, 0.0186))


def test_missing_liberty_fails(tmp_path):
    netlist = tmp_path / "adv_dfrq_1.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(CheckError, match="not found"):
        constraints.check((), [netlist], tmp_path / "nokit.lib", 1.2, tmp_path / "runs", 1, report=print)


# Searches

def test_search_finds_each_limit_and_counts_the_misses(tmp_path, fake_ngspice):
    # put every simulated limit on its Liberty value but two: 20 ps off, and 1 ps off at the fastest slews
    far = Point("hold_rising", "fall", "D", 0.51636, 0.51636)
    near = Point("setup_rising", "fall", "D", 0.0186, 0.0186)
    limits = limits_on_liberty()
    limits[far.label] += 0.020
    limits[near.label] += 0.001
    fake_ngspice(limits)
    found = run(tmp_path)
    print(found)
    assert found["points"] == 15 and found["misses"] == 1
    assert 20 <= found["worst_ps"] <= 21


@pytest.mark.parametrize("late_state", constraints.RECOVERY_STATES)
def test_recovery_takes_the_worst_state_whichever_it_is(tmp_path, fake_ngspice, late_state):
    limits = limits_on_liberty()
    late = [point for point in constraints.RUNS if point.state == late_state]
    for point in late:
        limits[point.label] += 0.010
    fake_ngspice(limits)
    found = run(tmp_path)
    print(found)
    # the third recovery point, near 515 ps, lies within 5 % of a limit 10 ps later
    assert len(late) == 3 and found["points"] == 15 and found["misses"] == 2
    assert 10 <= found["worst_ps"] <= 11


def test_worst_state_of_nothing_fails():
    with pytest.raises(CheckError, match="no simulated limit"):
        constraints.worst_state([], POINT)


def test_search_of_one_table(tmp_path, fake_ngspice):
    points = [point for point in constraints.POINTS if point.timing_type == "setup_rising" and point.edge == "rise"]
    fake_ngspice({point.label: 0.0321 for point in points})
    searches, seconds = constraints.run_table(points, (), ("CLK", "D", "Q", "RESET_B", "VDD", "VSS"), 1.2,
                                              tmp_path / "runs", report=print)
    for search in searches:
        width = search.safe - search.unsafe
        print(f"{search.point.label}: {search.safe * 1e3:.2f} ps, bracket {width * 1e3:.3f} ps")
        assert search.unsafe < 0.0321 <= search.safe and width < 1e-3
    assert seconds == pytest.approx(0.125 * (constraints.STEPS + 1))


def test_cell_that_works_at_the_unsafe_end_fails(tmp_path, fake_ngspice):
    fake_ngspice({POINT.label: -5.0})
    points = [POINT]
    with pytest.raises(CheckError, match="still takes its level"):
        constraints.run_table(points, (), ("CLK", "D", "Q", "RESET_B", "VDD", "VSS"), 1.2, tmp_path, report=print)


def test_garbled_run_fails(tmp_path, fake_ngspice):
    fake_ngspice({POINT.label: 0.03}, mode="garbled")
    with pytest.raises(CheckError, match="cannot read"):
        constraints.run_table([POINT], (), ("CLK", "D", "Q", "RESET_B", "VDD", "VSS"), 1.2, tmp_path, report=print)


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in constraints.BENCH_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    status = constraints.main(["--bench"])
    error = capsys.readouterr().err
    print(f"exit status {status}: {error.strip()}")
    assert status != 0 and re.search("SIGNOFF_DIR", error)
