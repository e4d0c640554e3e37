# Build and view command tests

import subprocess
import sys
from pathlib import Path

import pytest

from advota import build
from advota.cells import columns, tap
from advota.cells.columns import Plan

REPOSITORY = Path(__file__).resolve().parent.parent
VOTER = "adv_xmv_1"
FAILING = "adv_bad_1"

# one diffusion strip that joins A and Y
SHORTED = Plan(name=FAILING, sites=4, nmos=[(1, 3)], pmos=[(1, 3)],
               contacts={1: ("A", "A"), 3: ("Y", "Y")}, gates={}, pins={"A": (1, 7), "Y": (3, 7)})

# a gate net S with nothing else on it
FLOATING = Plan(name=FAILING, sites=4, nmos=[(1, 3)], pmos=[(1, 3)],
                contacts={1: ("VSS", "VDD"), 3: ("Y", "Y")}, gates={2: ("S", "S")}, pins={"Y": (3, 7)})


def run(module, *arguments):
    result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=REPOSITORY,
                            capture_output=True, text=True)
    print(f"{module} exit {result.returncode}: {result.stderr.strip() or result.stdout.strip()}")
    return result


def leftovers(folder, name):
    return sorted(path.name for path in folder.glob(f"{name}.*")) if folder.is_dir() else []


def unwritable_cell():
    """A tap whose sidecar holds a value that JSON cannot write, so the cell fails after its GDS part."""
    cell = tap.generate()
    cell.name = FAILING
    cell.gds.name = FAILING
    cell.activ[0]["net"] = {"VSS"}
    return cell


@pytest.mark.parametrize("cells", [["adv_nosuch_1"], ["adv_tap_1", "adv_nosuch_1"]])
def test_unknown_cell_is_named(tmp_path, cells):
    out = tmp_path / "gds"
    result = run("advota.build", "--out", out, *cells)

    # Expect the name in the error and nothing drawn
    assert result.returncode != 0
    assert "adv_nosuch_1" in result.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("where", ["file", "under_file"])
def test_unwritable_output_is_named(tmp_path, where):
    # Put a plain file in the way, because the tests run as root and permission bits would not stop a write.
    blocker = tmp_path / "blocker"
    blocker.write_text("not a folder\n")
    out = blocker if where == "file" else blocker / "gds"
    result = run("advota.build", "--out", out, "adv_tap_1")

    # Expect a plain error naming the path
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    errors = [line for line in result.stderr.splitlines() if line.startswith("build: error:")]
    assert errors and str(out) in errors[0]
    assert blocker.read_text() == "not a folder\n"


@pytest.mark.parametrize("generator", [
    lambda: columns.build(SHORTED),
    lambda: columns.build(FLOATING),
    unwritable_cell,
], ids=["shorted_diffusion", "one_terminal_net", "unwritable_sidecar"])
def test_failed_generator_leaves_nothing(tmp_path, monkeypatch, capsys, generator):
    monkeypatch.setitem(build.GENERATORS, FAILING, generator)
    out = tmp_path / "gds"

    # Build a good cell, then the failing one
    status = build.main(["--out", str(out), "adv_tap_1", FAILING])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status != 0
    assert FAILING in error

    # Expect the good cell kept and no trace of the failing one
    assert leftovers(out, "adv_tap_1") == ["adv_tap_1.gds", "adv_tap_1.json"]
    assert leftovers(out, FAILING) == []


def test_lef_with_missing_gds_fails(tmp_path):
    gds = tmp_path / "gds"
    assert build.main(["--out", str(gds), VOTER]) == 0
    missing = gds / f"{VOTER}.gds"
    missing.unlink()
    out = tmp_path / "lef" / "advota.lef"

    # Expect the missing file named and no LEF written
    result = run("advota.views.lef", "--gds", gds, "--out", out, VOTER)
    assert result.returncode != 0
    assert str(missing) in result.stderr
    assert not out.exists()
    assert not out.with_name(out.name + ".part").exists()


def test_access_with_missing_gds_fails(tmp_path):
    gds = tmp_path / "gds"
    assert build.main(["--out", str(gds), VOTER]) == 0
    lef = tmp_path / "advota.lef"
    assert run("advota.views.lef", "--gds", gds, "--out", lef, VOTER).returncode == 0
    missing = gds / f"{VOTER}.gds"
    missing.unlink()
    before = sorted(path.name for path in tmp_path.rglob("*"))

    # Expect the missing file named and nothing written
    result = run("advota.checks.access", "--lef", lef, "--gds", gds, VOTER)
    assert result.returncode != 0
    assert str(missing) in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*")) == before
