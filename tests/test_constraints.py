# Constraint search unit tests

import pytest

from advota.characterise import constraints, decks, writer
from advota.characterise.constraints import ConstraintError, Outcome
from advota.characterise.library import CELLS, CONSTRAINT_SLEWS, CORNERS, GRIDS, SET_UP_SLEW
from tests import listed

CORNER = CORNERS["typ_1p20V_25C"]
FLIP_FLOP = CELLS["sg13g2_dfrbp_1"]
Q_ONLY = CELLS["adv_dfrq_1"]
VDD = CORNER.vdd
SCALE = (0.16, 0.5)

# a limit (ns) that a step function puts inside a bracket of +-1 ns
LIMIT_NS = 0.3183
ITERATIONS = 5

# Cases that fail because the search has that weakness; each is reported as a warning and fails once it holds
MISSES = ()


def record(case, held, detail):
    listed.record(case, held, detail, MISSES)


def step_outcome(offset, limit):
    """A cell that works at and above the limit, and gives no hint of how near it is."""
    return Outcome(True, 1.0, "works") if offset >= limit else Outcome(False, -1.0, "fails")


def sloped_outcome(offset, limit, width=0.05):
    """A score that falls through zero at the limit and saturates a width away."""
    value = max(-1.0, min(1.0, (offset - limit) / width))
    return Outcome(offset >= limit, value if offset >= limit else min(value, -1e-6), "sloped")


class Recorder:
    def __init__(self, limits, outcome=step_outcome):
        self.limits, self.outcome, self.runs, self.offsets, self.trial_runs = limits, outcome, [], [], []

    def __call__(self, run, trials):
        self.runs.append(run)
        self.offsets += [(slot, offset) for slot, offset in trials]
        self.trial_runs += [run for _ in trials]
        return [self.outcome(offset, self.limits[slot]) for slot, offset in trials]


def run_search(limits, iterations, outcome=step_outcome, safe=1.0, unsafe=-1.0):
    recorder = Recorder(limits, outcome)
    count = len(limits)
    brackets = constraints.search(recorder, [safe] * count, [unsafe] * count, iterations, [f"point {k}" for k in range(count)])
    return brackets, recorder


# search

def test_search_stops_at_its_count_and_returns_its_safe_end():
    tolerance = 0.02

    # Find the count that first brings the bracket within the tolerance
    needed = next(count for count in range(1, 30) if run_search([LIMIT_NS], count)[0][0].width <= tolerance)
    print(f"the step function needs {needed} secant steps for a {tolerance * 1e3:.0f} ps bracket")

    # Stop one step short
    brackets, recorder = run_search([LIMIT_NS], needed - 1)
    bracket = brackets[0]
    assert recorder.runs == list(range(needed)), f"runs {recorder.runs} for {needed - 1} secant steps"
    passing = [offset for _, offset in recorder.offsets if offset >= LIMIT_NS]
    assert bracket.safe == min(passing), "the figure is not the least offset that worked"
    assert bracket.safe >= LIMIT_NS
    assert bracket.width > tolerance, "the search went past its count"
    print(f"stopped after {needed - 1} steps at {bracket.safe:.4f} ns, {bracket.width * 1e3:.1f} ps above {bracket.unsafe:.4f} ns")


def test_search_converges_on_a_sloped_score():
    brackets, _ = run_search([0.1234, -0.4321], 6, sloped_outcome)
    for bracket, limit in zip(brackets, (0.1234, -0.4321)):
        assert limit <= bracket.safe < limit + 0.005, f"safe end {bracket.safe} for a limit of {limit}"
        print(f"limit {limit:+.4f} ns: safe end {bracket.safe:+.5f} ns after 6 steps")


def test_search_keeps_every_bracket_apart():
    limits = [0.7, -0.2, 0.05]
    brackets, recorder = run_search(limits, 4)
    for slot, (bracket, limit) in enumerate(zip(brackets, limits)):
        tried = [offset for index, offset in recorder.offsets if index == slot]
        assert bracket.safe == min(offset for offset in tried if offset >= limit)
        assert bracket.unsafe == max(offset for offset in tried if offset < limit)
    print("each point keeps its own bracket")


def test_narrow_bracket_leaves_the_later_runs():
    brackets, recorder = run_search([LIMIT_NS, 0.0123], 20, outcome=sloped_outcome)
    per_run = {run: recorder.trial_runs.count(run) for run in recorder.runs}
    assert all(bracket.width <= constraints.RESOLUTION_NS for bracket in brackets)
    assert recorder.runs[-1] < 20, "the search ran its whole count with every bracket closed"
    assert per_run[0] == 4 and per_run[1] == 2, "the first runs must try both ends, then step both brackets"
    assert min(per_run.values()) == 1, "no run left out the bracket that had closed"
    print(f"trials per run {per_run}")


def test_search_at_zero_resolution_runs_its_whole_count():
    recorder = Recorder([LIMIT_NS], sloped_outcome)
    constraints.search(recorder, [1.0], [-1.0], 30, ["point 0"], resolution=0.0)
    assert recorder.runs == list(range(31))


def test_constraint_that_never_passes_fails():
    with pytest.raises(ConstraintError, match="point 0: the cell fails at the safe end"):
        run_search([5.0], ITERATIONS)
    print("a limit beyond the safe end fails the search")


def test_unsafe_end_that_passes_fails():
    with pytest.raises(ConstraintError, match="point 1: the cell works at the unsafe end"):
        run_search([0.0, -5.0], ITERATIONS)
    print("a limit beyond the unsafe end fails the search")


def test_reversed_bracket_fails():
    with pytest.raises(ConstraintError, match="not above the unsafe end"):
        run_search([0.0], ITERATIONS, safe=-1.0, unsafe=1.0)


@pytest.mark.parametrize("returned", [
    lambda trials: [Outcome(True, 1.0, "")] * (len(trials) - 1),
    lambda trials: [Outcome(True, -0.5, "")] * len(trials),
    lambda trials: [Outcome(False, float("nan"), "")] * len(trials),
    lambda trials: [None] * len(trials),
], ids=["short", "verdict_against_score", "nan", "not_an_outcome"])
def test_garbled_outcomes_fail(returned):
    with pytest.raises(ConstraintError):
        constraints.search(lambda run, trials: returned(trials), [1.0], [-1.0], ITERATIONS, ["point 0"])


def test_worst_of_two():
    assert constraints.worst([0.1, 0.3]) == constraints.worst([0.3, 0.1]) == 0.3
    with pytest.raises(ConstraintError):
        constraints.worst([])


# worst case over the cases of a table

def two_case_table(cases):
    table = next(table for table in constraints.tables(FLIP_FLOP) if table.name == "setup_rise")
    table.cases = list(cases)
    return table


@pytest.mark.parametrize("cases", [("early", "late"), ("late", "early")])
def test_setup_takes_worst_case_in_both_orders(cases, tmp_path):
    limits = {"early": 0.12, "late": 0.21}
    search = constraints.TableSearch("sg13g2_dfrbp_1", FLIP_FLOP, CORNER, tmp_path / "none.spice", two_case_table(cases),
                                     SCALE, tmp_path, {"Q": 0.001}, row=0, iterations=8)

    # Replace ngspice with the two limits
    def evaluate(run, trials):
        search.runs += 1
        return [sloped_outcome(offset, limits[search.slots[slot].case]) for slot, offset in trials]
    search.evaluate = evaluate

    figures = search.run()
    for point in [(0, j) for j in range(len(CONSTRAINT_SLEWS))]:
        value = figures["values"][point]
        assert limits["late"] <= value < limits["late"] + 0.005, f"{point}: {value} is not the worse case's limit"
        assert value > limits["early"] + 0.05
    print(f"cases in the order {cases}: row 0 gives {figures['values'][(0, 0)]:.4f} ns, the later case's limit")


# measurements

LOG = """
ct0                 =   3.65950e-09
lt0                 =   1.19990e+00
Error: measure  ct1  when(WHEN) : out of interval
 .meas tran ct1 when v(q_t1)=0.6 rise=  last                        td=1.4n failed!
lt1                 =   2.10000e-04
"""


def test_measures_read():
    values = constraints.read_measures(LOG, "deck", ["ct0", "lt0", "ct1", "lt1"], {"ct0", "ct1"})
    assert values == {"ct0": 3.6595e-09, "lt0": 1.1999, "ct1": None, "lt1": 2.1e-04}
    print(f"read {values}")


@pytest.mark.parametrize("output, wanted, optional, reason", [
    (LOG, ["ct0", "lt0", "ct1", "lt1", "lt2"], {"ct0", "ct1"}, "no result for measurement lt2"),
    (LOG, ["ct0", "lt0", "ct1", "lt1"], {"ct0"}, "measurement ct1 failed"),
    (LOG.replace("1.19990e+00", "1.2v0"), ["lt0"], set(), "cannot read the result line"),
    (LOG.replace("1.19990e+00", "nan"), ["lt0"], set(), "cannot read the result line"),
    (LOG + "lt0 = 1.0\n", ["lt0"], set(), "reported twice"),
    (LOG + "ct1 = 1.0e-09\n", ["ct1"], {"ct1"}, "reported and failed"),
    ("", ["ct0"], {"ct0"}, "no result for measurement ct0"),
], ids=["missing", "failed_not_optional", "garbled", "not_a_number", "twice", "reported_and_failed", "empty"])
def test_missing_or_garbled_measures_fail(output, wanted, optional, reason):
    with pytest.raises(ConstraintError, match=reason):
        constraints.read_measures(output, "deck", wanted, optional)
    print(f"refused: {reason}")


def delay_race(level=1):
    return constraints.Race({}, [("CLK", 0.0, 0.0186, 1)], "delay", level)


def delay_values(delay_ns, edge_time=5.0, level=VDD):
    return {"ct0": (edge_time + delay_ns) * 1e-9, "lt0": level}


@pytest.mark.parametrize("push, passes", [(0.0, True), (0.099, True), (0.101, False), (0.5, False)])
def test_delay_push_out_limit(push, passes):
    reference = 0.16
    outcome, delay = constraints.judge(delay_race(), delay_values(reference * (1 + push)), "t0", 5.0, reference, VDD)
    assert outcome.passes == passes and (outcome.score >= 0) == passes
    assert delay == pytest.approx(reference * (1 + push))
    print(f"push-out {push * 100:.1f} %: {'safe' if passes else 'unsafe'}, score {outcome.score:+.3f}")


def test_delay_without_crossing_or_wrong_end_fails():
    outcome, _ = constraints.judge(delay_race(), {"ct0": None, "lt0": VDD}, "t0", 5.0, 0.16, VDD)
    assert not outcome.passes and outcome.score == -1.0
    outcome, _ = constraints.judge(delay_race(), delay_values(0.16, level=0.3 * VDD), "t0", 5.0, 0.16, VDD)
    assert not outcome.passes and "ends at" in outcome.detail
    outcome, measured = constraints.judge(delay_race(), delay_values(-0.01), "t0", 5.0, None, VDD)
    assert not outcome.passes and measured is None


@pytest.mark.parametrize("peak, passes", [(0.05, True), (0.149, True), (0.151, False), (0.9, False)])
def test_standing_q_excursion_limit(peak, passes):
    race = constraints.Race({}, [("CLK", 0.0, 0.0186, 1)], "stand", 0)
    values = {"pt0": peak * VDD, "lt0": 0.001}
    outcome, _ = constraints.judge(race, values, "t0", 5.0, 0.05, VDD)
    assert outcome.passes == passes
    print(f"Q peak at {peak * 100:.1f} % of VDD against 5 %: {'safe' if passes else 'unsafe'}")


# decks and tables

def test_pulse_shorter_than_its_edges_is_a_triangle():
    slew = 0.6
    full = decks.ramp(slew)
    drive = decks.Drive(0, [(1.0, slew, 1), (1.0 + full / 2, slew, 0)])
    points = drive.points(VDD)
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert max(value for _, value in points) == pytest.approx(0.5 * VDD)
    assert points[-1][1] == pytest.approx(0.0)
    print(f"half-width pulse: {points}")


def test_separate_edges_keep_their_points():
    drive = decks.Drive(0, [(1.0, 0.0186, 1), (2.0, 0.0186, 0)])
    assert drive.points(VDD) == [(0.0, 0.0), (1.0, 0.0), (1.0 + decks.ramp(0.0186), VDD), (2.0, VDD),
                                 (2.0 + decks.ramp(0.0186), 0.0)]


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "adv_dfrq_1"])
def test_tables_of_a_flip_flop(cell):
    spec = CELLS[cell]
    found = {table.name: table for table in constraints.tables(spec)}
    assert {(table.pin, table.timing_type, table.edge) for table in found.values()} == {
        ("D", "setup_rising", "rise"), ("D", "setup_rising", "fall"), ("D", "hold_rising", "rise"),
        ("D", "hold_rising", "fall"), ("RESET_B", "recovery_rising", "rise"), ("RESET_B", "removal_rising", "rise"),
        ("CLK", "min_pulse_width", "rise"), ("CLK", "min_pulse_width", "fall"), ("RESET_B", "min_pulse_width", "fall")}
    for table in found.values():
        assert all(table.races(case, 0.0186, 0.0186, 0.1).watch in ("delay", "stand") for case in table.cases)
    print(f"{cell}: {len(found)} tables")


@pytest.mark.parametrize("name, edges", [
    ("setup_rise", [("D", -0.2, 1), ("CLK", 0.0, 1)]),
    ("hold_fall", [("CLK", 0.0, 1), ("D", 0.2, 0)]),
    ("recovery_rise", [("RESET_B", -0.2, 1), ("CLK", 0.0, 1)]),
    ("removal_rise", [("CLK", 0.0, 1), ("RESET_B", 0.2, 1)]),
    ("pulse_clock_high", [("CLK", 0.0, 1), ("CLK", 0.2, 0)]),
    ("pulse_clock_low", [("CLK", -0.2, 0), ("CLK", 0.0, 1)]),
])
def test_race_edges_follow_the_offset(name, edges):
    table = next(table for table in constraints.tables(FLIP_FLOP) if table.name == name)
    race = table.races(table.cases[0], 0.0186, 0.0186, 0.2)
    assert [(pin, time, level) for pin, time, _, level in race.edges] == edges


@pytest.mark.parametrize("name, data", [("setup_rise", (0, [])), ("hold_fall", (0, [(constraints.DATA_MOVE, 1)])),
                                         ("recovery_rise", (1, [])), ("removal_rise", (1, []))])
def test_races_from_the_reset_also_run_from_a_clocked_flip_flop(name, data):
    table = next(table for table in constraints.tables(FLIP_FLOP) if table.name == name)
    assert table.cases == ["reset", "clocked"]
    preps = {case: table.races(case, 0.0186, 0.0186, 0.2).prep for case in table.cases}
    assert preps["reset"]["CLK"] == (0, [])
    assert preps["clocked"]["CLK"] == (0, [(constraints.STORE_RISE, 1), (constraints.STORE_FALL, 0)])
    assert preps["clocked"]["D"] == data
    assert all(time < constraints.RACE_START for _, set_up in preps["clocked"].values() for time, _ in set_up)


def test_set_up_clock_pulses_are_a_nanosecond_wide():
    # every clock pulse of a set-up sequence, and every set-up edge ended before the earliest race edge
    widths = []
    for table in constraints.tables(FLIP_FLOP):
        for case in table.cases:
            prep = table.races(case, 0.0186, 0.0186, 0.2).prep
            clock = prep["CLK"][1]
            widths += [fall - rise for (rise, high), (fall, low) in zip(clock[::2], clock[1::2]) if high and not low]
            for pin, (_, set_up) in prep.items():
                assert all(time + decks.ramp(SET_UP_SLEW) < constraints.RACE_START for time, _ in set_up), (table.name, case, pin)
    print(f"set-up clock pulses: {sorted(set(widths))} ns wide")
    assert widths and min(widths) >= 1.0


def test_clock_pulse_that_stores_a_one_runs_from_both_states():
    table = next(table for table in constraints.tables(FLIP_FLOP) if table.name == "pulse_clock_high")
    preps = {case: table.races(case, 0.0186, 0.0186, 0.2).prep["CLK"] for case in table.cases}
    assert preps == {(1, "reset"): (0, []), (1, "clocked"): (0, [(constraints.STORE_RISE, 1), (constraints.STORE_FALL, 0)]),
                     (0, "clocked"): (0, [(constraints.STORE_RISE, 1), (constraints.STORE_FALL, 0)])}


def test_search_deck_has_one_copy_a_trial(tmp_path):
    netlist = tmp_path / "sg13g2_dfrbp_1.spice"
    netlist.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n")
    table = next(table for table in constraints.tables(FLIP_FLOP) if table.name == "hold_rise")
    search = constraints.TableSearch("sg13g2_dfrbp_1", FLIP_FLOP, CORNER, netlist, table, SCALE, tmp_path,
                                     {"Q": 0.001, "Q_N": 0.001}, row=1)
    races, copies, edge_time, stop = search.copies([(0, 0.3), (1, -0.4), (2, 0.0)])
    assert len(copies) == 3 and edge_time >= constraints.RACE_START
    for race, copy in zip(races, copies):
        data = copy.drives["D"]
        assert [level for _, _, level in data.edges] == [0, 1], "D must fall in the set-up and rise in the race"
        assert data.edges[1][0] >= constraints.RACE_START
        assert stop > edge_time + max(time for _, time, _, _ in race[2].edges)
    print(f"3 copies, measured edge at {edge_time:.3f} ns, stop {stop:.3f} ns")


def test_search_decks_hold_the_charge_tolerance(tmp_path, monkeypatch):
    netlist = tmp_path / "sg13g2_dfrbp_1.spice"
    netlist.write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n")
    table = next(table for table in constraints.tables(FLIP_FLOP) if table.name == "hold_fall")
    search = constraints.TableSearch("sg13g2_dfrbp_1", FLIP_FLOP, CORNER, netlist, table, SCALE, tmp_path,
                                     {"Q": 0.001, "Q_N": 0.001}, row=1)
    written = []

    def simulate(folder, name, text, arguments):
        written.append(text)
        raise constraints.spice.SpiceError("not run")
    monkeypatch.setattr(constraints.spice, "simulate", simulate)
    with pytest.raises(ConstraintError, match="not run"):
        search.evaluate(0, [(0, 0.3), (1, 0.3)])
    assert "chgtol=1e-18" in written[0] and "reltol=1e-3" in written[0]
    assert any(line.split()[:1] == [".tran"] and line.split()[-1] == "0.1n" for line in written[0].splitlines())


def test_q_only_flip_flop_has_no_qn():
    assert Q_ONLY.outputs == {"Q": "IQ"}
    assert FLIP_FLOP.outputs == {"Q": "IQ", "Q_N": "IQN"}


def test_q_only_decks_have_no_qn_arcs(tmp_path):
    from advota.characterise import plan
    netlist = tmp_path / "adv_dfrq_1.spice"
    netlist.write_text(".subckt adv_dfrq_1 D CLK RESET_B Q VDD VSS\n.ends\n")
    planned = plan.cell_decks("adv_dfrq_1", Q_ONLY, CORNER, netlist, GRIDS["kit"])
    assert not any("qn" in deck.name for deck in planned)
    assert all("q_n" not in deck.text.lower() for deck in planned)
    print(f"{len(planned)} decks, none for QN")


# Liberty

def constraint_groups():
    row = [0.1, 0.2, 0.3, 0.4]
    square = [[0.01 * (i + 1) + 0.001 * j for j in range(4)] for i in range(4)]
    return {
        "D": [{"related_pin": "CLK", "timing_type": "setup_rising", "rise_constraint": square, "fall_constraint": square}],
        "CLK": [{"related_pin": "CLK", "timing_type": "min_pulse_width", "rise_constraint": row, "fall_constraint": row}],
    }


def test_writer_writes_constraint_groups():
    cell = {"name": "adv_dfrq_1", "area": 10.0, "inputs": ["CLK", "D"], "outputs": {}, "cell_leakage": 0.0,
            "leakage": [], "constraints": constraint_groups(),
            "pins": {pin: {"capacitance": 0.001, "rise_capacitance": 0.001, "fall_capacitance": 0.001} for pin in ("CLK", "D")}}
    text = writer.liberty("test_typ", CORNER, [cell], "a test", GRIDS["kit"])
    assert "lu_table_template (CONSTRAINT_4x4)" in text and "lu_table_template (mpw_CONSTRAINT_4x4)" in text
    assert "variable_1 : constrained_pin_transition;" in text and "variable_2 : related_pin_transition;" in text
    assert text.count("timing_type : setup_rising;") == 1 and text.count("timing_type : min_pulse_width;") == 1
    assert text.count("rise_constraint (CONSTRAINT_4x4)") == 1 and text.count("fall_constraint (mpw_CONSTRAINT_4x4)") == 1
    assert '"0.01, 0.011, 0.012, 0.013", \\' in text, "rows must run over the constrained pin's slew"
    assert text.count("{") == text.count("}")
    print("constraint templates and groups written")


def test_writer_leaves_templates_out_without_constraints():
    cell = {"name": "x", "area": 1.0, "inputs": [], "outputs": {}, "cell_leakage": 0.0, "leakage": [], "pins": {}}
    assert "CONSTRAINT_4x4" not in writer.liberty("test_typ", CORNER, [cell], "a test", GRIDS["kit"])


def test_describe_groups_tables_by_pin():
    class Done:
        def __init__(self, table):
            self.table = table

    found = []
    for table in constraints.tables(FLIP_FLOP):
        values = {point: 0.1 * (1 + sum(point)) for point in table.points()}
        found.append((Done(table), {"values": values}))
    groups = constraints.describe(found)
    assert sorted(groups) == ["CLK", "D", "RESET_B"]
    assert [group["timing_type"] for group in groups["D"]] == ["setup_rising", "hold_rising"]
    assert set(groups["CLK"][0]) == {"related_pin", "timing_type", "rise_constraint", "fall_constraint"}
    assert groups["D"][0]["rise_constraint"][1][2] == pytest.approx(0.4)

    # Leave a point out
    found[0][1]["values"].pop((3, 3))
    with pytest.raises(ConstraintError, match="no figure for the points"):
        constraints.describe(found)
