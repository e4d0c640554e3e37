# ngspice runner

import os
import re
import subprocess
import threading
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODEL_LIBRARY = "cornerMOSlv.lib"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# Newton iterations for the operating point and for each time point
ITERATION_LIMITS = {"itl1": 200, "itl4": 20}
SEED = 1

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
RESULT = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*(\S+)(.*)$", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)\b", re.IGNORECASE)
FLOAT = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.IGNORECASE)


class SpiceError(Exception):
    pass


def spice_number(text):
    """Read a SPICE value such as 5k, 100f or 1.2 as a float."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise SpiceError(f"cannot read {text!r} as a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(text):
    """The .param values of a deck, by name, as floats."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            values[name.lower()] = spice_number(value)
    return values


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"PDK_ROOT is not set, so the {KIT} ngspice models cannot be found")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SpiceError(f"{folder} is missing (PDK_ROOT={root})")
    return folder


def models_folder():
    folder = kit_ngspice() / "models"
    library = folder / MODEL_LIBRARY
    if not library.is_file():
        raise SpiceError(f"model library {library} is missing")
    return folder


def osdi_files():
    files = [kit_ngspice() / "osdi" / name for name in OSDI_MODELS]
    for path in files:
        if not path.is_file():
            raise SpiceError(f"OSDI model {path} is missing")
    return files


def check_kit():
    """Find the kit's model library and OSDI files, so that a missing kit is reported once before any run."""
    return models_folder(), osdi_files()


def model_line(corner="mos_tt"):
    return f".lib {MODEL_LIBRARY} {corner}"


def write_spiceinit(folder):
    """Write the .spiceinit of a run folder: kit compatibility, one thread, OSDI models and search paths."""
    search = [REPO, models_folder()]
    for path in search:
        if " " in str(path):
            raise SpiceError(f"{path} contains a space, which ngspice's sourcepath cannot hold")
    osdi = " ".join(f"'{path}'" for path in osdi_files())
    lines = [
        "* ngspice set-up written by advota.spice",
        "set ngbehavior=hsa",
        "set ng_nomodcheck",
        "set num_threads=1",
        f"set rndseed={SEED}",
        f"set sourcepath = ( {' '.join(str(path) for path in search)} )",
        "option " + " ".join(f"{name}={value}" for name, value in ITERATION_LIMITS.items()),
        f"osdi {osdi}",
    ]
    # Replace the file in one step, because runs that share a folder start ngspice while another run rewrites it,
    # and an ngspice that read a half-written file could not find the kit's libraries.
    path = Path(folder) / ".spiceinit"
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


def spice_from_cdl(text):
    """Turn the M lines of kit devices into X lines, because the kit models them as subcircuits."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "mM" and fields[5].lower() in KIT_DEVICES:
            line = "X" + line.lstrip()
        lines.append(line)
    return "\n".join(lines) + "\n"


def cdl_netlist(cdl, folder):
    """Write a simulable copy of a hand-written CDL into the run folder and return its path."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise SpiceError(f"netlist {cdl} is missing")
    path = Path(folder) / (cdl.stem + ".spice")
    path.write_text(spice_from_cdl(cdl.read_text()))
    return path


def parse_measures(output, deck, names):
    """The values of the named .meas results in ngspice's output; anything short of a number is an error."""
    wanted = [name.lower() for name in names]
    values = {}
    for line in output.splitlines():
        failed = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if failed and failed.group(1).lower() in wanted:
            raise SpiceError(f"{deck}: measurement {failed.group(1)} failed: {line.strip()}")
        match = RESULT.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if value.lower() == "failed":
            raise SpiceError(f"{deck}: measurement {name} failed")
        if not FLOAT.match(value):
            raise SpiceError(f"{deck}: cannot read the result line {line.strip()!r}")
        if name in values:
            raise SpiceError(f"{deck}: measurement {name} is reported twice")
        values[name] = float(value)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SpiceError(f"{deck}: no result for measurement {', '.join(missing)}")
    return values


def run_deck(deck, folder, names, report=None, raw=None):
    """Run a deck with ngspice -b in a run folder and return its measurements by name; raw names a waveform file."""
    deck, folder = Path(deck).resolve(), Path(folder)
    if not deck.is_file():
        raise SpiceError(f"deck {deck} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))

    # Run in batch mode
    if report:
        report(f"spice: running {deck.name} in {folder}")
    argv = ["ngspice", "-b", *(["-r", str(raw)] if raw else []), str(deck)]
    try:
        finished = subprocess.run(argv, cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace")
    except FileNotFoundError:
        raise SpiceError(f"{deck}: ngspice is not on PATH") from None
    log = folder / (deck.stem + ".log")
    log.write_text(finished.stdout)

    # Check the run before reading results
    errors = [line.strip() for line in finished.stdout.splitlines()
              if line.lower().lstrip().startswith("error") and not MEASURE_ERROR.match(line)]
    if finished.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit status {finished.returncode}"
        raise SpiceError(f"{deck}: ngspice failed ({detail}), log in {log}")
    return parse_measures(finished.stdout, deck, names)


def simulate(folder, name, text, names, report=None, raw=None):
    """Write a deck into the run folder, run it and return its measurements."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run_deck(deck, folder, names, report=report, raw=raw)


def cores():
    """Cores this process may run on, which a CPU affinity mask can make fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def source_commit():
    """The commit of the tree that a report names, marked when the sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")
