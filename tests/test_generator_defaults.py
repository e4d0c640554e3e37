# Output defaults of the generators

import argparse
import importlib
import importlib.util
from pathlib import Path

import pytest

from tests import listed

REPOSITORY = Path(__file__).resolve().parent.parent
BUILD = REPOSITORY / "build"

# Options that name the files and run folders of a generator
WRITTEN = ("out", "report", "folder", "runs", "out_gds", "out_cdl")

GENERATORS = (
    "advota.build",
    "advota.views.lef",
    "advota.views.verilog",
    "advota.views.library",
    "advota.characterise.__main__",
    "advota.checks.constraints",
    "advota.set.__main__",
    "advota.set.settling",
    "advota.studies.comparison",
    "advota.studies.celem_widths",
    "advota.studies.dfrq_drive",
    "advota.studies.r1_coupling",
    "advota.studies.single_input_change",
    "advota.studies.xmv_output_load",
    "tools/budget.py",
    "tools/rules_from_deck.py",
)

# Commands that write nothing, or need a module the project's Python lacks and have no default output
OTHERS = {
    "advota/checks/access.py": "reads the LEF and the GDS only",
    "advota/checks/metal2_tracks.py": "reads the GDS only",
    "flow/block/block_png.py": "needs KLayout's Python, and --out is required",
}

# Cases that fail because a generator still has that weakness; each is reported as a warning and fails once it holds
MISSES = ()


class Stop(Exception):
    pass


def load(target):
    if target.endswith(".py"):
        path = REPOSITORY / target
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return importlib.import_module(target)


def parser_of(target, monkeypatch):
    """The argument parser that a generator's main() builds, stopped before it reads any argument."""
    found = []

    def capture(self, args=None, namespace=None):
        found.append(self)
        raise Stop

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", capture)
    with pytest.raises(Stop):
        load(target).main([])
    return found[0]


def under_build(value):
    path = Path(str(value))
    path = path if path.is_absolute() else REPOSITORY / path
    return path.resolve().is_relative_to(BUILD)


def test_every_command_is_listed():
    sources = [path for folder in ("advota", "tools", "flow") for path in (REPOSITORY / folder).rglob("*.py")
               if "ArgumentParser(" in path.read_text()]
    listed_paths = {target if target.endswith(".py") else target.replace(".", "/") + ".py" for target in GENERATORS}
    for path in sources:
        relative = path.relative_to(REPOSITORY).as_posix()
        print(f"{relative}: {'generator' if relative in listed_paths else OTHERS.get(relative, 'not listed')}")
        assert relative in listed_paths or relative in OTHERS, f"{relative} has a command line but is not listed"


@pytest.mark.parametrize("target", GENERATORS)
def test_default_output_is_under_build(target, monkeypatch):
    parser = parser_of(target, monkeypatch)
    options = [action for action in parser._actions if action.dest in WRITTEN]
    assert options, f"{target} has none of the options {', '.join(WRITTEN)}"

    # Check each default that names an output
    for action in options:
        case = f"{target} {action.option_strings[0]}"
        if action.required:
            print(f"{case}: required")
            continue
        detail = f"default {action.default} is outside build/"
        print(f"{case}: default {action.default}")
        listed.record(case, under_build(action.default), detail, MISSES)
