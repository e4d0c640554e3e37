# SET campaign tests with a fake ngspice

import json
import math
import re
import struct
import sys
import zlib

import pytest

from advota.set import __main__ as command
from advota.set import campaign, picture, report
from advota.set.campaign import CEILING, FLOOR, LIMIT, STEPS, CampaignError, Case, Origin, Setting, Target
from advota.set.layout import N_PLUS, P_PLUS
from advota.studies.r1_coupling import Search
from tests.fakes import on_path
from tests.test_set_layout import SCHEMATIC, small_layout

VOTER = campaign.VOTERS["adv_xmv_1"]
SETTING = Setting("typ_1p20V_25C", 1.2, ())
RESOLUTION = (CEILING / FLOOR) ** (1 / 2 ** STEPS)
ORIGIN = Origin("python -m advota.set adv_xmv_1", "commit 0123abc", 2, 12.5)

VOTER_NETLIST = """* adv_xmv_1, extracted by Magic
.subckt adv_xmv_1 A B C Y VDD VSS
X0 an A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
X1 an A VDD VDD sg13_lv_pmos w=0.92u l=0.13u
X2 s an B VSS sg13_lv_nmos w=0.56u l=0.13u
X3 Y s C VSS sg13_lv_nmos w=0.56u l=0.13u
C0 s g 1f
.ends
"""

DRIVER_NETLIST = """* adv_dfrq_1, extracted by Magic
.subckt adv_dfrq_1 CLK D Q RESET_B VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.56u l=0.13u
.ends
"""

FAKE_NGSPICE = r'''#!{python}
import json, os, re, sys
text = open(sys.argv[-1]).read()
mode = os.environ.get("FAKE_NGSPICE_MODE", "")
if mode == "fail":
    print("Error: unknown subckt: x_0 adv_xmv_1")
    sys.exit(1)
if mode == "garbled":
    print("y_before_0 = 1.2.0")
    sys.exit(0)
thresholds = json.loads(os.environ.get("FAKE_NGSPICE_THRESHOLDS", "{{}}"))
title = text.splitlines()[0]
pattern = re.search(r"ABC=(\d+)", title).group(1)
polarity = re.search(r"(n\+|p\+) strikes", title).group(1)
vdd = float(re.search(r"^vvdd_0 vdd_0 0 (\S+)", text, re.M).group(1))
expected = int(pattern.count("1") >= 2)
with open(os.environ["FAKE_NGSPICE_LOG"], "a") as log:
    log.write(title + "\n")
for key, node in re.findall(r"^\* copy (\d+): (\S+),", text, re.M):
    amplitude = float(re.search(rf"^is_{{key}} .*exp\(0 (\S+) ", text, re.M).group(1))
    charge = amplitude * (150e-12 - 25e-12) * 1e15
    limit = thresholds.get(f"{{node}} {{pattern}} {{polarity}}", thresholds.get(node))
    upset = limit is not None and charge >= limit * (1 - 1e-9)
    for pin, bit in zip("abc", pattern):
        print(f"{{pin}}_before_{{key}} = {{int(bit) * vdd:e}}")
    level = expected * vdd
    if mode == "unsettled":
        level = vdd / 2
    print(f"y_before_{{key}} = {{level:e}}")
    print(f"y_extreme_{{key}} = {{(1 - expected if upset else expected) * vdd:e}} at= 2.1e-09")
if mode != "no_time":
    print("Total elapsed time (seconds) = 0.250")
'''


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    on_path(tmp_path, monkeypatch, "ngspice", FAKE_NGSPICE.format(python=sys.executable))
    log = tmp_path / "ngspice_runs.log"
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(log))

    def configure(thresholds=None, mode=""):
        monkeypatch.setenv("FAKE_NGSPICE_THRESHOLDS", json.dumps(thresholds or {}))
        monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
        return log

    return configure


def prepared(tmp_path, targets):
    paths = (tmp_path / "adv_xmv_1.spice", tmp_path / "adv_dfrq_1.spice")
    paths[0].write_text(VOTER_NETLIST)
    paths[1].write_text(DRIVER_NETLIST)
    return campaign.Prepared(VOTER, paths, targets, [], ("A", "B", "C", "Y", "VDD", "VSS"),
                             ("CLK", "D", "Q", "RESET_B", "VDD", "VSS"))


def both_ways(node, spacing=1.0):
    return Target(node.lower(), node, (N_PLUS, P_PLUS), spacing)


def run_one(tmp_path, targets):
    result, = campaign.run([(prepared(tmp_path, targets), SETTING)], tmp_path / "runs", workers=2)
    result.origin = ORIGIN
    return result


def by_case(result):
    return {(case.target.node, campaign.pattern_text(case.pattern), case.polarity): case for case in result.cases}


# Bisection through decks

def test_target_upsets_one_step_above_the_floor(tmp_path, fake_ngspice):
    fake_ngspice({"S": FLOOR * 1.001 * 1e15})
    result = run_one(tmp_path, [Target("s", "S", (N_PLUS,), 1.0)])
    case = by_case(result)[("S", "000", N_PLUS)]
    print(f"S upsets just above the floor: {report.charge_text(case)} fC after {len(case.search.trials)} runs")
    assert len(case.search.trials) == STEPS + 1
    assert case.search.held is None
    assert math.isclose(case.charge, FLOOR * RESOLUTION, rel_tol=1e-9)
    assert report.charge_text(case).startswith("at most 0.1009")
    assert case.within_limit


def test_target_that_holds_at_the_ceiling_costs_one_run(tmp_path, fake_ngspice):
    log = fake_ngspice({})
    result = run_one(tmp_path, [Target("s", "S", (N_PLUS,), 1.0)])
    runs = log.read_text().splitlines()
    print(f"{len(result.cases)} cases held at the ceiling in {result.runs} runs, {result.seconds:.2f} s")
    assert result.runs == len(runs) == 8
    assert all(case.charge is None and case.search.trials == [(CEILING, False)] for case in result.cases)
    assert all(report.charge_text(case) == "above 1000" for case in result.cases)
    assert math.isclose(result.seconds, 8 * 0.25)


def test_held_target_leaves_the_deck(tmp_path, fake_ngspice):
    log = fake_ngspice({"S 110 n+": 40.0})
    result = run_one(tmp_path, [Target("an", "AN", (N_PLUS,), 1.0), Target("s", "S", (N_PLUS,), 1.0)])
    deck = [line for line in log.read_text().splitlines() if "ABC=110" in line]
    folder = tmp_path / "runs" / "adv_xmv_1" / "typ_1p20V_25C" / "abc110_n"
    steps = sorted(path.name for path in folder.glob("*.sp"))
    copies = [len(re.findall(r"^\* copy ", (folder / name).read_text(), re.M)) for name in steps]
    print(f"deck abc110_n: {len(deck)} runs with {copies} copies")
    assert copies == [2] + [1] * STEPS
    assert all((folder / name).with_suffix(".log").is_file() for name in steps)
    assert 40e-15 <= by_case(result)[("S", "110", N_PLUS)].charge <= 40e-15 * RESOLUTION
    assert by_case(result)[("AN", "110", N_PLUS)].charge is None


def test_node_with_both_junctions_is_struck_both_ways(tmp_path, fake_ngspice):
    fake_ngspice({"S 011 n+": 50.0, "S 011 p+": 300.0})
    result = run_one(tmp_path, [both_ways("S")])
    cases = by_case(result)
    low, high = cases[("S", "011", N_PLUS)], cases[("S", "011", P_PLUS)]
    print(f"S at ABC=011: n+ {report.describe(low)}, p+ {report.describe(high)}; {len(result.cases)} cases")
    assert len(result.cases) == 16
    assert 50e-15 <= low.charge <= 50e-15 * RESOLUTION
    assert 300e-15 <= high.charge <= 300e-15 * RESOLUTION
    deck = (tmp_path / "runs" / "adv_xmv_1" / "typ_1p20V_25C" / "abc011_p" / "abc011_p_step00.sp").read_text()
    assert "is_0 vdd_0 x_0.s exp(" in deck
    deck = (tmp_path / "runs" / "adv_xmv_1" / "typ_1p20V_25C" / "abc011_n" / "abc011_n_step00.sp").read_text()
    assert "is_0 x_0.s 0 exp(" in deck


def test_upset_count_takes_the_limit_itself(tmp_path, fake_ngspice):
    fake_ngspice({"S 110 n+": 100.0, "AN 110 n+": 100.5})
    result = run_one(tmp_path, [Target("an", "AN", (N_PLUS,), 1.0), Target("s", "S", (N_PLUS,), 1.0)])
    cases = by_case(result)
    values = report.figures(result)
    print(f"S at 100 fC: {report.describe(cases[('S', '110', N_PLUS)])}, AN at 100.5 fC: "
          f"{report.describe(cases[('AN', '110', N_PLUS)])}; figures {values}")
    assert cases[("S", "110", N_PLUS)].within_limit
    assert not cases[("AN", "110", N_PLUS)].within_limit
    assert values["upsets"] == 1
    assert math.isclose(values["min_qcrit_fc"], 100.0, rel_tol=1e-6)


# Least critical charge

def case_with(node, charge):
    search = Search(FLOOR, CEILING, STEPS)
    search.record(CEILING, charge is not None)
    if charge is not None:
        search.trials.append((charge, True))
    return Case("adv_xmv_1", "typ_1p20V_25C", Target(node.lower(), node, (N_PLUS,), 1.0), (1, 1, 0), N_PLUS, search)


@pytest.mark.parametrize("first, second", [(200e-15, 150e-15), (150e-15, 200e-15), (None, 150e-15),
                                           (150e-15, None)])
def test_least_critical_charge_in_both_orders(first, second):
    cases = [case_with("AN", first), case_with("S", second)]
    worst = campaign.least(cases)
    print(f"{report.describe(cases[0])} and {report.describe(cases[1])}: least {report.describe(worst)}")
    assert worst.charge == 150e-15


def test_least_of_nothing_fails():
    with pytest.raises(CampaignError, match="no case"):
        campaign.least([])


def test_figures_when_every_case_held(tmp_path, fake_ngspice):
    fake_ngspice({})
    result = run_one(tmp_path, [Target("s", "S", (N_PLUS,), 1.0)])
    values = report.figures(result)
    print(f"every case held: {values}")
    assert values == {"upsets": 0, "min_qcrit_fc": 1000.0, "cases": 8, "held": 8}


# Failures

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CampaignError, match="adv_dfrq_1.spice is missing"):
        campaign.prepare(VOTER, [tmp_path / "adv_dfrq_1.spice"])
    print("a missing netlist stops the campaign")


@pytest.mark.parametrize("case, text, reason", [
    ("no_ends", VOTER_NETLIST.replace(".ends", ""), "has no .ends"),
    ("no_port", VOTER_NETLIST.replace("C Y VDD", "Y VDD"), "has no port C"),
    ("empty", ".subckt adv_xmv_1 A B C Y VDD VSS\n.ends\n", "is empty"),
    ("other_cell", VOTER_NETLIST.replace("adv_xmv_1", "adv_xmv_2"), "no complete .subckt adv_xmv_1"),
])
def test_garbled_netlist_fails(tmp_path, case, text, reason):
    (tmp_path / "voter.spice").write_text(text)
    (tmp_path / "driver.spice").write_text(DRIVER_NETLIST)
    with pytest.raises(CampaignError, match=re.escape(reason)) as caught:
        campaign.prepare(VOTER, [tmp_path / "voter.spice", tmp_path / "driver.spice"], tmp_path, tmp_path)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("mode, reason", [
    ("fail", "ngspice failed"),
    ("garbled", "cannot read the result line"),
    ("unsettled", "not settled"),
    ("no_time", "no elapsed time"),
])
def test_failed_ngspice_run_fails(tmp_path, fake_ngspice, mode, reason):
    fake_ngspice({}, mode)
    with pytest.raises(CampaignError, match=reason) as caught:
        run_one(tmp_path, [Target("s", "S", (N_PLUS,), 1.0)])
    print(f"{mode}: {caught.value}")


def test_command_with_missing_netlist_exits_non_zero(tmp_path, capsys):
    status = command.main(["adv_xmv_1", "--netlists", str(tmp_path), "--out", str(tmp_path / "out"),
                           "--report", str(tmp_path / "out" / "page.md")])
    error = capsys.readouterr().err
    print(f"exit status {status}: {error.strip()}")
    assert status != 0 and "adv_xmv_1.spice is missing" in error
    assert not (tmp_path / "out" / "page.md").exists()


def bench_folder(tmp_path, monkeypatch):
    """The files and variables that signoff gives a bench command, with the small layout of adv_xmv_1."""
    (tmp_path / "adv_xmv_1").mkdir()
    (tmp_path / "adv_xmv_1" / "adv_xmv_1.cdl").write_text(SCHEMATIC)
    small_layout(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench set_xmv\n" + VOTER_NETLIST + DRIVER_NETLIST)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    for name, value in (("DIR", tmp_path), ("NETLIST", cells), ("HEADER", header), ("CORNER", "typ_1p20V_25C"),
                        ("VDD", "1.2"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return ["--bench", "adv_xmv_1", "--gds", str(tmp_path), "--schematics", str(tmp_path)]


def test_bench_prints_only_its_figures(tmp_path, fake_ngspice, monkeypatch, capsys):
    fake_ngspice({"S 110 n+": 40.0, "AN 101 p+": 250.0})
    header = tmp_path / "header.spice"
    status = command.main([*bench_folder(tmp_path, monkeypatch), "--workers", "2"])
    output = capsys.readouterr().out
    printed = dict(re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", output, re.M))
    print(f"exit status {status}, figures {printed}")
    assert status == 0
    assert set(printed) == {"upsets", "min_qcrit_fc", "cases", "held"}
    assert printed["upsets"] == "1" and printed["cases"] == "24"
    assert 40 <= float(printed["min_qcrit_fc"]) <= 40 * RESOLUTION
    table = (tmp_path / "adv_xmv_1_typ_1p20V_25C.csv").read_text().splitlines()
    assert table[0] == "# Generated by python -m advota.set --bench adv_xmv_1. Do not edit."
    assert re.match(r"# Run on .*, 2 ngspice runs side by side, \d+\.\d s of wall time: \d+ ngspice runs, ", table[1])
    assert ".include " + str(header) in (tmp_path / "runs" / "adv_xmv_1" / "typ_1p20V_25C" / "abc110_n" /
                                         "abc110_n_step00.sp").read_text()


def test_bench_runs_the_affinity_by_default(tmp_path, fake_ngspice, monkeypatch, capsys):
    fake_ngspice({"S 110 n+": 40.0})
    monkeypatch.setattr(command.spice, "cores", lambda: 3)
    status = command.main(bench_folder(tmp_path, monkeypatch))
    output = capsys.readouterr().out
    run = (tmp_path / "adv_xmv_1_typ_1p20V_25C.csv").read_text().splitlines()[1]
    print(f"exit status {status}: {run}")
    assert status == 0 and "3 ngspice runs side by side" in output
    assert ", 3 ngspice runs side by side, " in run


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in command.BENCH_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    status = command.main(["--bench", "adv_dmv_1"])
    error = capsys.readouterr().err
    print(f"exit status {status}: {error.strip()}")
    assert status != 0 and "SIGNOFF_DIR" in error


# Decks

def test_strike_current_carries_the_charge():
    line = campaign.strike_line(3, "xv0_s", N_PLUS, 250e-15)
    amplitude = float(re.search(r"exp\(0 (\S+) ", line).group(1))
    print(line)
    assert line.startswith("is_3 x_3.xv0_s 0 exp(0 ")
    assert math.isclose(amplitude * (campaign.FALL - campaign.RISE), 250e-15, rel_tol=1e-5)
    assert campaign.strike_line(3, "xv0_s", P_PLUS, 250e-15).startswith("is_3 vdd_3 x_3.xv0_s exp(0 ")


def test_deck_drives_every_input_from_its_own_flip_flop(tmp_path):
    ready = prepared(tmp_path, [Target("s", "S", (N_PLUS,), 1.0)])
    text = campaign.render("title", SETTING, ready, (1, 0, 1), N_PLUS, [(ready.targets[0], 1e-13)])
    print(text)
    assert "xa_0 clk vdd_0 a_0 reset_b vdd_0 0 adv_dfrq_1" in text
    assert "xb_0 clk 0 b_0 reset_b vdd_0 0 adv_dfrq_1" in text
    assert "cwc_0 c_0 0 5f" in text
    assert "x_0 a_0 b_0 c_0 y_0 vdd_0 0 adv_xmv_1" in text
    strike, end = campaign.STRIKE, campaign.STRIKE + campaign.WINDOW
    assert f".meas tran y_extreme_0 min v(y_0) from={strike:g}n to={end:g}n" in text
    assert f".tran 5p {end:g}n 0 10p" in text
    assert not re.search(r"^x\S* .*\bm=", text, re.M)


def test_deck_refuses_a_driver_port_it_does_not_know(tmp_path):
    ready = prepared(tmp_path, [Target("s", "S", (N_PLUS,), 1.0)])
    ready.driver_ports = ("CLK", "D", "Q", "QN", "RESET_B", "VDD", "VSS")
    with pytest.raises(CampaignError, match="QN"):
        campaign.render("title", SETTING, ready, (1, 0, 1), N_PLUS, [(ready.targets[0], 1e-13)])
    print("an unknown port of the flip-flop stops the deck")


# Targets

def test_net_without_diffusion_is_left_out(tmp_path, capsys):
    (tmp_path / "adv_xmv_1").mkdir()
    (tmp_path / "adv_xmv_1" / "adv_xmv_1.cdl").write_text(SCHEMATIC)
    small_layout(tmp_path)
    (tmp_path / "adv_xmv_1.spice").write_text(VOTER_NETLIST)
    (tmp_path / "adv_dfrq_1.spice").write_text(DRIVER_NETLIST)
    ready = campaign.prepare(VOTER, [tmp_path / "adv_xmv_1.spice", tmp_path / "adv_dfrq_1.spice"], tmp_path,
                             tmp_path)
    print(f"targets {[target.node for target in ready.targets]}, left out {ready.left_out}")
    assert [target.node for target in ready.targets] == ["AN", "S"]
    assert ready.left_out == [("G", "no diffusion in the layout, so no junction can collect charge")]


# Reports

def test_csv_round_trip(tmp_path, fake_ngspice):
    fake_ngspice({"S 110 n+": 40.0})
    result = run_one(tmp_path, [Target("s", "S", (N_PLUS,), 0.13)])
    path = tmp_path / "table.csv"
    path.write_text(report.csv_text(result))
    rows = report.read_csv(path)
    row = next(row for row in rows if row["pattern_abc"] == "110")
    print(row)
    assert len(rows) == 8
    assert row["node"] == "S" and row["polarity"] == "n+" and row["spacing_um"] == "0.13"
    assert 40e-15 <= report.csv_charge(row["critical_charge_fc"]) <= 40e-15 * RESOLUTION
    assert report.csv_charge("above 1000") is None
    with pytest.raises(CampaignError, match="cannot read"):
        report.csv_charge("lots")
    path.write_text("cell,corner\n")
    with pytest.raises(CampaignError, match="no generated header"):
        report.read_csv(path)


# Tables of other runs

def table_of(tmp_path, fake_ngspice, name="adv_xmv_1_typ_1p20V_25C.csv"):
    fake_ngspice({"S 110 n+": 40.0, "S 011 p+": FLOOR * 1.001 * 1e15, "AN 101 n+": 1000.0})
    targets = [Target("an", "AN", (N_PLUS,), 0.5), both_ways("S", 0.13)]
    result = run_one(tmp_path, targets)
    path = tmp_path / name
    path.write_text(report.csv_text(result))
    return result, path


def test_table_reads_back_as_its_run(tmp_path, fake_ngspice):
    result, path = table_of(tmp_path, fake_ngspice)
    read = report.read_table(path, result.prepared)
    ran, back = by_case(result), by_case(read)
    print(f"{len(back)} cases, {read.runs} runs, {read.seconds:.2f} s, origin {read.origin}")
    assert set(back) == set(ran)
    for key, case in ran.items():
        assert report.charge_text(back[key]) == report.charge_text(case)
        assert (back[key].search.held is None) == (case.search.held is None)
        if case.charge is not None:
            assert math.isclose(back[key].charge, case.charge, rel_tol=1e-5)
    assert (read.runs, read.origin) == (result.runs, ORIGIN)
    assert math.isclose(read.seconds, result.seconds, rel_tol=1e-3)
    assert report.csv_text(read) == path.read_text()
    assert report.figures(read) == {**report.figures(result), "min_qcrit_fc": report.figures(read)["min_qcrit_fc"]}


def test_tabled_search_keeps_its_bounds():
    above, exact, floor = report.tabled("above 1000"), report.tabled("40.3"), report.tabled("at most 0.100904")
    print(f"above: {above.held}, 40.3 fC: held {exact.held}, at most: held {floor.held}")
    assert above.charge is None and above.held == CEILING
    assert math.isclose(exact.charge, 40.3e-15) and math.isclose(exact.held * RESOLUTION, 40.3e-15)
    assert floor.held is None
    assert math.isclose(report.tabled("1000").charge, CEILING)


@pytest.mark.parametrize("text", ["lots", "above 500", "0.0999", "1000.1", "-40", "40 fC", ""])
def test_charge_outside_the_search_fails(text):
    with pytest.raises(CampaignError) as caught:
        report.tabled(text)
    print(f"{text!r}: {caught.value}")


def garble(text, case):
    lines = text.splitlines(keepends=True)
    header, run, columns, rows = lines[0], lines[1], lines[2], lines[3:]
    changes = {
        "no_header": lambda: "".join(lines[1:]),
        "no_run_line": lambda: header + "".join(lines[2:]),
        "garbled_run_line": lambda: header + run.replace("ngspice time", "time") + "".join(lines[2:]),
        "two_run_lines": lambda: header + run + run + "".join(lines[2:]),
        "columns": lambda: header + run + columns.replace("spacing_um", "spacing") + "".join(rows),
        "short_row": lambda: header + run + columns + rows[0].rsplit(",", 1)[0] + "\n" + "".join(rows[1:]),
        "long_row": lambda: header + run + columns + rows[0].rstrip() + ",1\n" + "".join(rows[1:]),
        "missing_case": lambda: header + run + columns + "".join(rows[1:]),
        "twice": lambda: header + run + columns + rows[0] + "".join(rows),
        "unknown_node": lambda: header + run + columns + rows[0].replace(",AN,an,", ",XN,xn,") + "".join(rows[1:]),
        "no_such_junction": lambda: header + run + columns + rows[0].replace(",n+,node to VSS,", ",p+,VDD into the node,")
        + "".join(rows[1:]),
        "spacing": lambda: header + run + columns + rows[0].replace(",0.5\n", ",0.6\n") + "".join(rows[1:]),
        "other_cell": lambda: text.replace("adv_xmv_1,", "adv_dmv_1,"),
        "two_corners": lambda: header + run + columns + rows[0].replace("typ_1p20V_25C", "slow_1p08V_125C")
        + "".join(rows[1:]),
        "charge": lambda: header + run + columns + re.sub(r",[^,]*,0\.5\n$", ",lots,0.5\n", rows[0]) + "".join(rows[1:]),
        "empty": lambda: "",
    }
    return changes[case]()


@pytest.mark.parametrize("case, reason", [
    ("no_header", "no generated header"),
    ("no_run_line", "no run line"),
    ("garbled_run_line", "no run line"),
    ("two_run_lines", "no run line"),
    ("columns", "columns are not"),
    ("short_row", "more or fewer fields"),
    ("long_row", "more or fewer fields"),
    ("missing_case", "1 cases are missing, among them AN ABC=000 n+"),
    ("twice", "given twice"),
    ("unknown_node", "no target XN"),
    ("no_such_junction", "AN has no case ABC=000 p+"),
    ("spacing", "are not an, node to VSS, 0.5"),
    ("other_cell", "not of adv_xmv_1"),
    ("two_corners", "not of adv_xmv_1 at one corner"),
    ("charge", "cannot read the critical charge 'lots'"),
    ("empty", "no generated header"),
])
def test_garbled_table_fails(tmp_path, fake_ngspice, case, reason):
    result, path = table_of(tmp_path, fake_ngspice)
    path.write_text(garble(path.read_text(), case))
    with pytest.raises(CampaignError, match=re.escape(reason)) as caught:
        report.read_table(path, result.prepared)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("process, vdd, temp, name", [
    ("typ", 1.2, 25, "typ_1p20V_25C"),
    ("slow", 1.08, 125, "slow_1p08V_125C"),
    ("slow", 1.08, -40, "slow_1p08V_m40C"),
    ("typ", 1.08, 0, "typ_1p08V_0C"),
])
def test_conditions_are_named_as_the_kit_names_its_corners(process, vdd, temp, name):
    print(f"{process}, {vdd} V, {temp} C: {campaign.condition_name(process, vdd, temp)}")
    assert campaign.condition_name(process, vdd, temp) == name
    assert campaign.parse_condition(name) == (process, vdd, temp)


@pytest.mark.parametrize("name", ["typ_1p20V", "typ_1p20V_25", "typ_1.20V_25C", "typ_1p2V_25C", "typ_1p20V_-40C",
                                  "TYP_1p20V_25C", ""])
def test_condition_without_supply_or_temperature_fails(name):
    with pytest.raises(CampaignError, match="names no process corner, supply and temperature") as caught:
        campaign.parse_condition(name)
    print(caught.value)


@pytest.mark.parametrize("process, vdd, temp", [("typ", 1.2, 25.5), ("typ_x", 1.2, 25), ("typ", 1.205, 25)])
def test_conditions_that_a_name_cannot_hold_fail(process, vdd, temp):
    with pytest.raises(CampaignError) as caught:
        campaign.condition_name(process, vdd, temp)
    print(caught.value)


@pytest.mark.parametrize("first, second", [
    ("typ_1p20V_25C", "slow_1p08V_125C"),
    ("typ_1p20V_25C", "typ_1p08V_25C"),
    ("slow_1p08V_m40C", "slow_1p08V_25C"),
    ("slow_1p08V_25C", "slow_1p08V_125C"),
])
def test_condition_order_in_both_orders(first, second):
    ordered = sorted([second, first], key=campaign.condition_order)
    print(f"{first} before {second}: {ordered}")
    assert ordered == [first, second]
    assert sorted([first, second], key=campaign.condition_order) == [first, second]


def test_cold_bench_table_reads_apart_from_the_corner(tmp_path, fake_ngspice, monkeypatch, capsys):
    fake_ngspice({"S 110 n+": 40.0})
    options = bench_folder(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    status = command.main([*options, "--workers", "2"])
    output = capsys.readouterr().out
    cold = tmp_path / "adv_xmv_1_slow_1p08V_m40C.csv"
    print(f"exit status {status}: {sorted(path.name for path in tmp_path.glob('*.csv'))}")
    assert status == 0 and "at slow_1p08V_m40C (1.08 V, -40 C)" in output
    assert not (tmp_path / "adv_xmv_1_slow_1p08V_125C.csv").exists()
    assert {row["corner"] for row in report.read_csv(cold)} == {"slow_1p08V_m40C"}


def test_bench_at_another_supply_names_it(tmp_path, fake_ngspice, monkeypatch, capsys):
    fake_ngspice({"S 110 n+": 40.0})
    options = bench_folder(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    status = command.main([*options, "--workers", "2"])
    print(f"exit status {status}: {sorted(path.name for path in tmp_path.glob('*.csv'))}")
    assert status == 0 and (tmp_path / "adv_xmv_1_typ_1p08V_25C.csv").is_file()
    assert ".include" in (tmp_path / "runs" / "adv_xmv_1" / "typ_1p08V_25C" / "abc110_n" / "abc110_n_step00.sp").read_text()


@pytest.mark.parametrize("name, value", [("SIGNOFF_TEMP", "cold"), ("SIGNOFF_VDD", "1.2 V"),
                                         ("SIGNOFF_CORNER", "typical")])
def test_bench_with_garbled_conditions_fails(tmp_path, fake_ngspice, monkeypatch, capsys, name, value):
    fake_ngspice({"S 110 n+": 40.0})
    options = bench_folder(tmp_path, monkeypatch)
    monkeypatch.setenv(name, value)
    status = command.main(options)
    error = capsys.readouterr().err
    print(f"{name}={value}: exit status {status}: {error.strip()}")
    assert status != 0 and not list(tmp_path.glob("*.csv"))


def test_table_without_temperature_fails(tmp_path, fake_ngspice):
    result, path = table_of(tmp_path, fake_ngspice, "adv_xmv_1_typ_1p20V.csv")
    path.write_text(path.read_text().replace(",typ_1p20V_25C,", ",typ_1p20V,"))
    with pytest.raises(CampaignError, match="names no process corner, supply and temperature") as caught:
        report.read_table(path, result.prepared)
    print(caught.value)


def test_cold_table_is_not_read_as_the_corner(tmp_path, fake_ngspice):
    result, path = table_of(tmp_path, fake_ngspice, "adv_xmv_1_typ_1p20V_25C.csv")
    path.write_text(path.read_text().replace(",typ_1p20V_25C,", ",typ_1p20V_m40C,"))
    with pytest.raises(CampaignError, match="which its name does not say") as caught:
        report.read_table(path, result.prepared)
    print(caught.value)
    cold = path.rename(tmp_path / "adv_xmv_1_typ_1p20V_m40C.csv")
    assert report.read_table(cold, result.prepared).corner == "typ_1p20V_m40C"


def test_table_named_for_another_corner_fails(tmp_path, fake_ngspice):
    result, path = table_of(tmp_path, fake_ngspice, "adv_xmv_1_slow_1p08V_125C.csv")
    with pytest.raises(CampaignError, match="which its name does not say") as caught:
        report.read_table(path, result.prepared)
    print(caught.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CampaignError, match="is missing") as caught:
        report.read_table(tmp_path / "adv_xmv_1_typ_1p20V_25C.csv", prepared(tmp_path, [both_ways("S")]))
    print(caught.value)


def test_table_without_origin_cannot_be_written(tmp_path, fake_ngspice):
    result, _ = table_of(tmp_path, fake_ngspice)
    result.origin = None
    with pytest.raises(CampaignError, match="names no run"):
        report.csv_text(result)
    print("a result without its run writes no table")


def test_run_note_names_each_run(tmp_path, fake_ngspice):
    first, _ = table_of(tmp_path, fake_ngspice)
    second = campaign.Result("adv_dmv_1", "slow_1p08V_125C", first.prepared, first.decks,
                             Origin("python -m advota.set --bench adv_dmv_1", "commit 4567def", 1, 300.4))
    note = report.run_note([first, second])
    print(note)
    assert note == ("The figures of adv_xmv_1 at typ_1p20V_25C come from `python -m advota.set adv_xmv_1` on "
                    "commit 0123abc, with 2 ngspice runs side by side, in 12 s of wall time. The figures of adv_dmv_1 "
                    "at slow_1p08V_125C come from `python -m advota.set --bench adv_dmv_1` on commit 4567def, with 1 "
                    "ngspice run side by side, in 300 s of wall time.")


def voter_files(folder):
    (folder / "adv_xmv_1").mkdir(exist_ok=True)
    (folder / "adv_xmv_1" / "adv_xmv_1.cdl").write_text(SCHEMATIC)
    small_layout(folder)
    (folder / "adv_xmv_1.spice").write_text(VOTER_NETLIST)
    (folder / "adv_dfrq_1.spice").write_text(DRIVER_NETLIST)
    return ["--netlists", str(folder), "--gds", str(folder), "--schematics", str(folder)]


def test_page_from_tables_runs_nothing(tmp_path, fake_ngspice, capsys):
    options = voter_files(tmp_path)
    log = fake_ngspice({"S 110 n+": 40.0})
    first = tmp_path / "first"
    assert command.main(["adv_xmv_1", "--corner", "typ_1p20V_25C", "--out", str(first),
                         "--report", str(first / "page.md"), "--workers", "2", *options]) == 0
    runs = len(log.read_text().splitlines())
    table = first / "adv_xmv_1_typ_1p20V_25C.csv"
    second = tmp_path / "second"
    status = command.main(["--from", str(table), "--out", str(second), "--report", str(second / "page.md"), *options])
    output = capsys.readouterr().out
    page = (second / "page.md").read_text()
    print(f"exit status {status}; {runs} runs before, {len(log.read_text().splitlines())} after")
    assert status == 0 and len(log.read_text().splitlines()) == runs
    assert (second / "adv_xmv_1_typ_1p20V_25C.csv").read_text() == table.read_text()
    assert (second / "adv_xmv_1_typ_1p20V_25C.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert page.startswith(f"<!-- Generated by python -m advota.set --from {table} --report {second / 'page.md'}.")
    assert "come from `python -m advota.set adv_xmv_1 --corner typ_1p20V_25C --report" in page
    assert "from `python -m advota.set adv_xmv_1 --corner typ_1p20V_25C" in output
    body = page.split("\n# SET campaign\n")[1].split("## Command")[0]
    assert (first / "page.md").read_text().split("\n# SET campaign\n")[1].split("## Command")[0] == body


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_page_from_a_bad_table_fails(tmp_path, fake_ngspice, capsys, case):
    options = voter_files(tmp_path)
    table = tmp_path / "adv_xmv_1_typ_1p20V_25C.csv"
    if case == "garbled":
        table.write_text("# Generated by python -m advota.set. Do not edit.\ncell,corner\n")
    status = command.main(["--from", str(table), "--out", str(tmp_path / "out"), "--report",
                           str(tmp_path / "out" / "page.md"), *options])
    error = capsys.readouterr().err
    print(f"{case}: exit status {status}: {error.strip()}")
    assert status != 0 and ("is missing" if case == "missing" else "columns are not") in error
    assert not (tmp_path / "out" / "page.md").exists()


def test_table_and_run_of_one_case_fail(tmp_path, fake_ngspice, capsys):
    options = voter_files(tmp_path)
    fake_ngspice({})
    out = tmp_path / "out"
    assert command.main(["adv_xmv_1", "--corner", "typ_1p20V_25C", "--out", str(out), "--report",
                         str(out / "page.md"), *options]) == 0
    status = command.main(["adv_xmv_1", "--from", str(out / "adv_xmv_1_typ_1p20V_25C.csv"), "--out",
                           str(tmp_path / "again"), "--report", str(tmp_path / "again" / "page.md"), *options])
    error = capsys.readouterr().err
    print(f"exit status {status}: {error.strip()}")
    assert status != 0 and "given twice" in error


def test_picture_is_a_png(tmp_path):
    path = tmp_path / "map.png"
    charges = {("S", "000", N_PLUS): 40e-15, ("S", "000", P_PLUS): None, ("AN", "001", N_PLUS): 0.2e-15}
    width, height = picture.draw(path, "adv_xmv_1 map", ["AN", "S"], ["000", "001"], charges)
    data = path.read_bytes()
    size = struct.unpack(">II", data[16:24])
    start = data.index(b"IDAT")
    length = struct.unpack(">I", data[start - 4:start])[0]
    raw = zlib.decompress(data[start + 4:start + 4 + length])
    print(f"{path.name}: {size[0]} x {size[1]} pixels, {len(raw)} bytes of rows")
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert size == (width, height)
    assert len(raw) == height * (1 + 3 * width)


def test_picture_colours_sit_on_either_side_of_the_limit():
    below, above = picture.colour(LIMIT * 0.98), picture.colour(LIMIT * 1.02)
    print(f"98 fC {below}, 102 fC {above}, held {picture.colour(None)}")
    assert below[1] < 200 < above[1]
    assert picture.colour(None) == picture.HELD
    with pytest.raises(ValueError, match="no glyph"):
        picture.Canvas(10, 10).text(0, 0, "\u00b5")


def test_study_page_names_the_worst_case_and_the_run(tmp_path, fake_ngspice):
    fake_ngspice({"S 110 n+": 40.0, "S 101 n+": 60.0})
    result = run_one(tmp_path, [Target("an", "AN", (N_PLUS,), 0.5), Target("s", "S", (N_PLUS,), 0.13)])
    page = report.markdown([result], "python -m advota.set adv_xmv_1", "The figures come from a test run.")
    row = next(line for line in page.splitlines()
               if line.startswith("| adv_xmv_1 | typ_1p20V_25C | mos_tt | 1.20 V | 25 C | 40"))
    print(row)
    assert page.startswith("<!-- Generated by python -m advota.set adv_xmv_1. Do not edit. -->")
    assert "| S | 110 | n+ (node to VSS) | 0.13 |" in row
    assert "| adv_xmv_1 | typ_1p20V_25C | 16 | 2 | 14 | 28 | 7.0 |" in page
    assert "Only S upset the output below the ceiling" in page
    assert "none is left out" in page and "The figures come from a test run." in page


def test_page_names_no_case_where_every_case_held(tmp_path, fake_ngspice):
    fake_ngspice({})
    result = run_one(tmp_path, [Target("s", "S", (N_PLUS,), 1.0)])
    page = report.markdown([result], "python -m advota.set adv_xmv_1", "The figures come from a test run.")
    row = next(line for line in page.splitlines() if line.startswith("| adv_xmv_1 | typ_1p20V_25C | mos_tt"))
    print(row)
    assert row.endswith("| above 1 pC | | | | |")
    assert "overstates the processor time" in page
