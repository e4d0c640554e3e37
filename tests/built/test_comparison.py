# Comparison table against a fresh run

import re
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent.parent
ROW = re.compile(r"^\| (\w+) \| (-?\d[\d.]*) \| (-?\d[\d.]*) \| [^|]+ \| (-?\d[\d.]*) \| (-?\d[\d.]*) \|$")
NUMBER = r"(-?\d[\d.]*)"
FLIP_FLOP_ROW = re.compile(r"^\| (\w+) \| ([\w. ]+) \| " + r" \| ".join([NUMBER] * 7) + r" \|$")
FLIP_FLOPS = {("adv_dfrq_1", "advota.characterise"), ("sg13g2_dfrbp_1", "advota.characterise"),
              ("sg13g2_dfrbp_1", "kit Liberty"), ("sg13g2_dfrbpq_1", "kit Liberty")}


DENSITY_ROW = re.compile(r"^\| (\w+) \| (\d+) \| " + r" \| ".join([NUMBER] * 4) + r" \| (\d+) of (\d+) \|$")


def density_rows(text):
    found = {}
    for line in text.splitlines():
        match = DENSITY_ROW.match(line)
        if match:
            found[match.group(1)] = [float(value) for value in match.groups()[1:]]
    return found


def rows(text):
    found = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            found[match.group(1)] = [float(value) for value in match.group(2, 3, 4, 5)]
    return found


def flip_flop_rows(text):
    found = {}
    for line in text.splitlines():
        match = FLIP_FLOP_ROW.match(line)
        if match:
            found[(match.group(1), match.group(2))] = [float(value) for value in match.groups()[2:]]
    return found


def test_committed_table_matches_a_fresh_run(tmp_path):
    out = tmp_path / "comparison.md"
    result = subprocess.run([sys.executable, "-m", "advota.studies.comparison", "--run", "Test run.", "--out", str(out)],
                            cwd=REPOSITORY, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    fresh, committed = rows(out.read_text()), rows((REPOSITORY / "doc" / "comparison.md").read_text())
    assert set(fresh) == {"adv_dmv_1", "adv_xmv_1", "sg13g2_xor2_1", "sg13g2_mux2_1", "adv_celem_1"}
    assert set(committed) == set(fresh)
    for cell, values in fresh.items():
        for new, old in zip(values, committed[cell]):
            print(f"{cell}: fresh {new}, committed {old}")
            assert new == pytest.approx(old, rel=0.01, abs=0.11)

    # hold the density table, whose figures a fresh run must give exactly
    fresh, committed = density_rows(out.read_text()), density_rows((REPOSITORY / "doc" / "comparison.md").read_text())
    assert len(fresh) == 8 and set(committed) == set(fresh)
    for cell, values in fresh.items():
        print(f"{cell}: density fresh {values}, committed {committed[cell]}")
        assert values[:3] == committed[cell][:3] and values[5:] == committed[cell][5:]
        assert values[4] == pytest.approx(committed[cell][4], rel=0.01, abs=0.011)

    # hold the flip-flop table too
    fresh, committed = flip_flop_rows(out.read_text()), flip_flop_rows((REPOSITORY / "doc" / "comparison.md").read_text())
    assert set(fresh) == FLIP_FLOPS
    assert set(committed) == set(fresh)
    for cell, values in fresh.items():
        for new, old in zip(values, committed[cell]):
            print(f"{cell}: fresh {new}, committed {old}")
            assert new == pytest.approx(old, rel=0.01, abs=0.11)


def test_missing_kit_liberty_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "advota.studies.comparison", "--run", "Test run.", "--kit", str(tmp_path / "nokit.lib"),
                             "--out", str(tmp_path / "comparison.md")], cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit.lib" in result.stderr
    assert not (tmp_path / "comparison.md").exists()


def test_missing_stdcell_liberty_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "advota.studies.comparison", "--run", "Test run.", "--stdcell", str(tmp_path / "nokit.lib"),
                             "--out", str(tmp_path / "comparison.md")], cwd=REPOSITORY, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "nokit.lib" in result.stderr
    assert not (tmp_path / "comparison.md").exists()
