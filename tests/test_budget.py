# Characterisation budget report

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
TOOL = REPOSITORY / "tools" / "budget.py"

spec = importlib.util.spec_from_file_location("budget", TOOL)
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

NETLIST = """* extracted
.subckt cell_a A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u
C0 Y VSS 1f
.ends
"""


def make_run(root, corner, cell, deck, copies, seconds, stop="10n", folder=None):
    folder = root / corner / cell / (folder or deck)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = root.parent / "cell_a.spice"
    netlist.write_text(NETLIST)
    (folder / f"{deck}.sp").write_text(f"* deck\n.include {netlist}\n" + "".join(f"* copy {k}\n" for k in range(copies))
                                       + f".tran 10p {stop} 0 20p\n.end\n")
    log = "" if seconds is None else f"Total elapsed time (seconds) = {seconds}\n"
    (folder / f"{deck}.log").write_text("ngspice output\n" + log)


def make_study(root, name, seconds):
    make_run(root, name, "slow", "trial_0", 2, seconds)


def run(runs, studies, out, ci_seconds="1000"):
    return subprocess.run([sys.executable, str(TOOL), "--runs", str(runs), "--studies", str(studies),
                           "--campaign", str(studies.parent / "campaign"), "--ci-seconds",
                           ci_seconds, "--run", "Test run.", "--out", str(out)], capture_output=True, text=True)


@pytest.fixture
def logs(tmp_path):
    runs, studies = tmp_path / "runs", tmp_path / "studies"
    make_run(runs, "typ", "sg13g2_inv_1", "arc_1", 49, 3.0)
    make_run(runs, "typ", "sg13g2_inv_1", "arc_2", 49, 5.0)
    make_run(runs, "slow", "sg13g2_inv_1", "pins", 6, 1.0)

    # references of the planned cells
    make_run(runs, "typ", "adv_xmv_1", "arc_1", 4, 1.0)
    make_run(runs, "typ", "adv_dfrq_1", "clk_q_rise", 4, 1.0)
    make_study(studies, "r1_coupling", 4.0)

    # the measured campaigns that the planned ones are scaled from
    for cell in ("adv_xmv_1", "adv_dmv_1"):
        make_run(tmp_path / "campaign", cell, "typ", "pattern_000_n", 3, 2.0)
    return runs, studies


def test_counts_and_seconds(logs, tmp_path):
    result = run(*logs, tmp_path / "budget.md")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "budget.md").read_text()
    assert "| typ | sg13g2_inv_1 | tables | 2 | 98 | 8.0 | 4.0 | 5.0 |" in text
    assert "| slow | sg13g2_inv_1 | tables | 1 | 6 | 1.0 | 1.0 | 1.0 |" in text
    assert "| all | | | 5 | | 11.0 | 2.2 | |" in text
    assert "| r1_coupling | 1 | 4.0 | 4.0 |" in text


def test_constraint_runs_counted_apart(tmp_path):
    runs = tmp_path / "runs"
    for step, seconds in enumerate((2.0, 3.5, 1.5)):
        make_run(runs, "typ", "dff_1", f"setup_rise_row0_{step}", 8, seconds, folder="setup_rise_row0")
    make_run(runs, "typ", "dff_1", "clk_q_rise", 49, 4.0)
    found = budget.totals(budget.gather(runs))
    print(found)
    assert found[("typ", "dff_1", "constraints")] == (3, 24, 7.0, 3.5)
    assert found[("typ", "dff_1", "tables")] == (1, 49, 4.0, 4.0)


def test_rate_and_projection_against_hand_calculation(logs):
    runs = [found for found in budget.gather(logs[0]) if found.cell == "sg13g2_inv_1"]

    # arc_2: 5 s over 49 copies of 2 transistors for 10 ns, the slower of the two arc runs
    rate, slowest = budget.worst_rate(runs)
    hand_rate = 5.0 / (49 * 2 * 10)
    print(f"rate {rate * 1e3:.4f} ms against {hand_rate * 1e3:.4f} ms by hand, from {slowest.deck}")
    assert rate == pytest.approx(hand_rate, rel=1e-9) and slowest.deck == "arc_2"

    # A ring of 11 stages of 40 transistors for 20 ns at two corners is 17600 copy-transistor-ns.
    plans = (budget.Planned("ring", "hand", work=budget.ring_work(11, 40)),
             budget.Planned("inverter", "hand", "sg13g2_inv_1", 2.0))
    projected = dict((plan.name, seconds) for plan, seconds in budget.project(plans, runs))
    print(projected)
    assert projected["ring"] == pytest.approx(17600 * hand_rate)
    assert projected["inverter"] == pytest.approx(2.0 * 9.0)


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_rate_in_both_orders(tmp_path, order):
    runs = tmp_path / "runs"
    make_run(runs, "typ", "cell_a", "arc_first", 10, order[0])
    make_run(runs, "typ", "cell_a", "arc_second", 10, order[1])
    rate, slowest = budget.worst_rate(budget.gather(runs))
    assert rate == pytest.approx(5.0 / (10 * 2 * 10))
    assert slowest.deck == ("arc_second" if order[1] > order[0] else "arc_first")


def test_over_the_limit_names_the_steps(logs, tmp_path):
    result = run(*logs, tmp_path / "budget.md", ci_seconds="3590")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "budget.md").read_text()
    assert "minutes over" in text and "pending row" in text

    # just under the limit with nothing planned
    studies = budget.gather_studies(logs[1]) + budget.gather_campaign(logs[1].parent / "campaign")
    page = budget.report(budget.gather(logs[0]), studies, (), 3599, 2, "Test run.")
    assert "minutes over" not in page
    page = budget.report(budget.gather(logs[0]), studies, (), 3601, 2, "Test run.")
    assert "minutes over" in page


def test_log_without_elapsed_time_fails(logs, tmp_path):
    make_run(logs[0], "typ", "cell_a", "arc_3", 49, None)
    result = run(*logs, tmp_path / "budget.md")
    assert result.returncode != 0
    assert "arc_3.log" in result.stderr
    assert not (tmp_path / "budget.md").exists()


def test_deck_without_tran_fails(logs, tmp_path):
    make_run(logs[0], "typ", "cell_a", "arc_3", 49, 1.0)
    deck = logs[0] / "typ" / "cell_a" / "arc_3" / "arc_3.sp"
    deck.write_text(deck.read_text().replace(".tran", "* no tran"))
    result = run(*logs, tmp_path / "budget.md")
    assert result.returncode != 0 and "no .tran line" in result.stderr


def test_missing_netlist_fails(logs, tmp_path):
    (logs[0].parent / "cell_a.spice").unlink()
    result = run(*logs, tmp_path / "budget.md")
    assert result.returncode != 0 and "missing" in result.stderr


def test_no_logs_fails(tmp_path):
    result = run(tmp_path / "empty", tmp_path / "studies", tmp_path / "budget.md")
    assert result.returncode != 0
    assert "no ngspice logs" in result.stderr


def test_campaign_runs_by_cell_and_corner(logs, tmp_path):
    result = run(*logs, tmp_path / "budget.md")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "budget.md").read_text()
    print(text)
    assert "| typ | set:adv_dmv_1 | 1 | 2.0 | 2.0 |" in text

    # the tmr campaign scales the dmv one: 2 s times 142/58 transistors times 45/15 targets
    found = dict((plan.name, seconds) for plan, seconds in budget.project(budget.PLANNED, budget.gather(logs[0]) +
                 budget.gather_studies(logs[1]) + budget.gather_campaign(logs[1].parent / "campaign")))
    assert found["SET campaign on adv_tmr_1"] == pytest.approx(2.0 * 142 / 58 * 3)


def test_missing_campaign_fails(logs, tmp_path):
    import shutil
    shutil.rmtree(logs[1].parent / "campaign")
    result = run(*logs, tmp_path / "budget.md")
    assert result.returncode != 0 and "no campaign logs" in result.stderr


def test_study_log_without_deck_is_not_a_run(logs, tmp_path):
    folder = logs[1] / "dfrq_drive" / "signoff"
    folder.mkdir(parents=True)
    (folder / "extract.log").write_text("extraction\n")
    found = budget.gather_studies(logs[1])
    assert [run.cell for run in found] == ["r1_coupling"]


def test_load_sweep_adds_up_its_transients(tmp_path):
    folder = tmp_path / "runs" / "typ" / "cell_a" / "arc_row0"
    folder.mkdir(parents=True)
    netlist = tmp_path / "cell_a.spice"
    netlist.write_text(NETLIST)

    # one copy, three transients of 2, 3 and 5 ns in a control block: 2 transistors times 10 ns
    (folder / "arc_row0.sp").write_text(f"* sweep\n.include {netlist}\n* copy 0\n.control\nalter cy_0 = 0.001p\n"
                                        "tran 10p 2n 0 0.005n\nalter cy_0 = 0.01p\ntran 10p 3n 0 0.01n\n"
                                        "tran 10p 5000p 0 0.02n\nrusage all\nquit\n.endc\n.end\n")
    (folder / "arc_row0.log").write_text("Total elapsed time (seconds) = 1.5\n")
    cache = {}
    found = budget.read_run(folder / "arc_row0.log", "typ", "cell_a", "tables", cache)
    print(f"sweep: {found.copies} copy, {found.stop_ns:g} ns, work {found.work:g}")
    assert (found.copies, found.transistors) == (1, 2)
    assert found.stop_ns == pytest.approx(10.0) and found.work == pytest.approx(20.0)


def test_campaign_folders_add_up(logs, tmp_path):
    # a second folder, as sign-off's bench keeps one for each corner
    make_run(tmp_path / "bench", "adv_dmv_1", "slow", "abc000_n_step00", 13, 4.0)
    runs, studies = logs
    result = subprocess.run([sys.executable, str(TOOL), "--runs", str(runs), "--studies", str(studies),
                             "--campaign", str(tmp_path / "campaign"), "--campaign", str(tmp_path / "bench"),
                             "--ci-seconds", "1000", "--run", "Test run.", "--out", str(tmp_path / "budget.md")],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "budget.md").read_text()
    assert "| slow | set:adv_dmv_1 | 1 | 4.0 | 4.0 |" in text and "| typ | set:adv_dmv_1 | 1 | 2.0 | 2.0 |" in text


def test_missing_campaign_folder_fails(logs, tmp_path):
    runs, studies = logs
    result = subprocess.run([sys.executable, str(TOOL), "--runs", str(runs), "--studies", str(studies),
                             "--campaign", str(tmp_path / "nothere"), "--ci-seconds", "1000", "--run", "Test run.",
                             "--out", str(tmp_path / "budget.md")], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "no campaign logs" in result.stderr
