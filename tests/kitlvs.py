# Kit LVS runs on test cells

import os
import shutil
import subprocess
from pathlib import Path

from tests import kitdrc

DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "lvs" / "sg13g2.lvs"
TIME_LIMIT = 600
MATCH = "Congratulations! Netlists match"
MISMATCH = "Netlists don't match"

# Switches as the kit's run_lvs.py sets them by default: strict ports, simplified netlists, no implicit nets
SWITCHES = {"run_mode": "flat", "no_net_names": "false", "spice_comments": "false", "net_only": "false",
            "top_lvl_pins": "false", "no_simplify": "false", "no_series_res": "false", "no_parallel_res": "false",
            "combine_devices": "false", "purge": "false", "purge_nets": "false",
            "ignore_top_ports_mismatch": "false", "implicit_nets": ""}


class LvsError(Exception):
    pass


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsError("PDK_ROOT is not set, so the kit's LVS deck cannot be found")
    path = Path(root) / DECK
    if not path.is_file():
        raise LvsError(f"{path}: the kit's LVS deck is missing")
    return path


def read_log(path):
    """True when the deck's log reports a match and False on a mismatch; a log with neither is an error.

    Read the verdict from the log, never from the exit status, because the deck and the kit's run_lvs.py
    both end with status 0 when the netlists differ.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LvsError(f"{path}: cannot read the LVS log ({error})") from None
    if MISMATCH in text:
        return False
    if MATCH in text:
        return True
    raise LvsError(f"{path}: the LVS log reports neither a match nor a mismatch")


def write_schematic(path, ports, devices):
    """A CDL netlist of the placed top cell, with the ports and the device lines given."""
    lines = [f".SUBCKT {kitdrc.TOP} {' '.join(ports)}", *devices, ".ENDS", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def check_cell(cell, ports, devices, folder, report=print):
    """Place the cell between taps, compare it with the schematic by the kit's deck, and return True on a match."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise LvsError("klayout is not on PATH")
    lvs = deck()
    folder = Path(folder)
    gds = kitdrc.between_taps(cell, folder)
    schematic = write_schematic(folder / f"{cell.name}.cdl", ports, devices)
    log = folder / f"{cell.name}_lvs.log"
    log.unlink(missing_ok=True)

    # Run the deck
    values = {**SWITCHES, "topcell": kitdrc.TOP, "input": gds.resolve(), "schematic": schematic.resolve(),
              "report": (folder / f"{cell.name}.lvsdb").resolve(), "log": log.resolve(),
              "target_netlist": (folder / f"{cell.name}_extracted.cir").resolve()}
    command = [klayout, "-b", "-r", str(lvs)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    if result.returncode != 0:
        raise LvsError(f"{lvs.name} ended with {result.returncode}: {result.stderr.strip()[-400:]}")
    matched = read_log(log)
    report(f"kit LVS {cell.name}: {'netlists match' if matched else 'netlists differ'}")
    return matched
