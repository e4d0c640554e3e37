# Synthesis with the kit's and the library's Liberty

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from advota.characterise.library import CELLS

REPOSITORY = Path(__file__).resolve().parents[2]
DESIGN = REPOSITORY / "tests" / "cases" / "adder8.v"
TOP = "adder8"
LIBRARY = REPOSITORY / "lib" / "advota_typ_1p20V_25C.lib"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
DONT_USE = re.compile(r"^\s*dont_use\s*:\s*true\s*;\s*\n", re.MULTILINE)


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty cannot be read"
    path = Path(root) / KIT_LIBERTY
    assert path.is_file(), f"{path} is missing"
    return path


def synthesise(folder, library):
    """Map the adder with both libraries and return its cell types with their counts."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH, so the mapping cannot be checked"
    kit = kit_liberty()
    netlist = Path(folder) / f"{TOP}.json"
    both = f"-liberty {kit} -liberty {library}"
    script = "; ".join([
        f"read_liberty -lib {kit}",
        f"read_liberty -lib {library}",
        f"read_verilog {DESIGN}",
        f"synth -top {TOP}",
        f"dfflibmap {both}",
        f"abc {both}",
        "opt_clean",
        f"write_json {netlist}",
    ])
    finished = subprocess.run([yosys, "-q", "-p", script], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "yosys.log").write_text(finished.stdout + finished.stderr)
    assert finished.returncode == 0, f"yosys failed: {finished.stderr.strip()[-500:]}"
    module = json.loads(netlist.read_text())["modules"][TOP]
    counts = {}
    for cell in module["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    print(", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())))
    return counts


FLAGGED = {name for name, spec in CELLS.items() if spec.dont_use}


def test_adder_maps_onto_no_flagged_cell(tmp_path):
    counts = synthesise(tmp_path, LIBRARY)

    # Check that the design is mapped in full, flip-flops included
    unmapped = [kind for kind in counts if kind.startswith("$")]
    assert not unmapped, f"yosys left {unmapped} unmapped"
    assert sum(count for kind, count in counts.items() if "df" in kind) == 9
    found = sorted(kind for kind in counts if kind in FLAGGED)
    assert not found, f"synthesis used {found}, which are dont_use"
    other = sorted(kind for kind in counts if kind.startswith("adv_") and kind not in FLAGGED)
    print(f"library cells that synthesis may take and took: {other}")
    assert set(other) <= {name for name, spec in CELLS.items() if not spec.dont_use}


def test_adder_takes_the_reset_flip_flop(tmp_path):
    counts = synthesise(tmp_path, LIBRARY)

    # Check that dfflibmap takes adv_dfrq_1, which is smaller than the kit's sg13g2_dfrbpq_1
    assert counts.get("adv_dfrq_1") == 9, f"the nine registers mapped onto {counts}"


def test_adder_takes_the_voter_without_dont_use(tmp_path):
    text = LIBRARY.read_text()
    assert DONT_USE.search(text), f"{LIBRARY.name} holds no dont_use"
    stripped = tmp_path / "advota_no_dont_use.lib"
    stripped.write_text(DONT_USE.sub("", text))

    # Check that the mapping above would have seen a flagged cell, had the flag been missing
    counts = synthesise(tmp_path, stripped)
    found = sorted(kind for kind in counts if kind in FLAGGED)
    print(f"without dont_use: {found}")
    assert found, "the adder maps onto no flagged cell even without dont_use, so the test above proves nothing"


@pytest.mark.parametrize("path", sorted((REPOSITORY / "lib").glob("advota_*.lib")), ids=lambda path: path.name)
def test_flagged_cells_carry_dont_use(path):
    text = path.read_text()
    for name, spec in CELLS.items():
        match = re.search(rf"^  cell \({name}\) \{{\n(.*?)^  \}}", text, re.MULTILINE | re.DOTALL)
        if not match:
            continue
        flagged = bool(re.search(r"^    dont_use : true;$", match.group(1), re.MULTILINE))
        print(f"{path.name}: {name} {'has' if flagged else 'lacks'} dont_use")
        assert flagged == spec.dont_use, name
