# C-element widths of adv_dmv_1

import argparse
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from advota import spice, template
from advota.cells import columns, dmv
from advota.characterise.library import CORNERS
from advota.primitives import RING_COLUMN_WIDTH
from advota.rules import RULES
from advota.set import netlist, report
from advota.set.campaign import LIMIT, CampaignError
from advota.set.report import joined
from advota.studies.r1_coupling import fc, relative

REPO = spice.REPO
VOTER = "adv_dmv_1"
DRIVER = "adv_dfrq_1"
CELEM = "adv_celem_1"
EXTRACTED = REPO / "build" / "extracted"
SCHEMATICS = REPO / "cells"
FOLDER = REPO / "build" / "studies" / "celem_widths"
REPORT = FOLDER / "celem_widths.md"
RESULTS = "results.json"
COMMAND = "python -m advota.studies.celem_widths"
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

# C-element devices of each group, by their names in the schematic of adv_celem_1
GROUPS = {
    "main": ("MP0", "MP1", "MN0", "MN1"),
    "keeper": ("MP3", "MP4", "MP5", "MN3", "MN4", "MN5"),
    "inverter": ("MP2", "MN2"),
}
GROUP_NAMES = {"main": "main stacks", "keeper": "keeper", "inverter": "YB inverter"}
SIDES = {"n": "NMOS", "p": "PMOS"}

# Device bands of the slice template (um); a wider device takes more fingers
BANDS = {"n": round(columns.NMOS_TOP - columns.NMOS_BOTTOM, 4), "p": round(columns.PMOS_TOP - columns.PMOS_BOTTOM, 4)}

# Extracted sizes must match the schematic within this much (um)
SIZE_TOLERANCE = 1e-3

# The least width, which Act.a and the model's wmin both set at 0.15 um
MODEL_WMIN = 0.15
LEAST_WIDTH = max(RULES["Act.a"], MODEL_WMIN)
LEAST = 0.0

# (main, keeper, YB inverter) width factors; LEAST puts every device of the group at the least width
VARIANTS = ((1, 1, 1), (1.5, 1, 1), (2, 1, 1), (1, 0.5, 1), (1, 0.5, 0.5), (2, 0.5, 0.5), (2, LEAST, LEAST))

# delay bench: input slew 20 % to 80 % and Y load, the second index of the Liberty tables
SLEW = 96.6e-12
LOAD = 23.4e-15
RAMP_PER_SLEW = 1 / 0.6
RISE_AT, FALL_AT, DELAY_STOP = 1.0, 4.0, 7.0
DELAY_STEP_PS = 5

# hold bench: a copy's output forced to the wrong level at 1 ns, then held for 10 us
FORCE_AT = 1.0
FORCE_EDGE = 0.03
HOLD_TIME = 10e-6
HOLD_LIMIT = 0.1
HOLD_CASES = (("high", "n0"), ("high", "n1"), ("low", "n0"), ("low", "n1"))

# Cap the hold's time step at 5 ns. A cap of 20 ns read Y at the end up to 0.9 mV off, while 5 ns and 2 ns
# agree within 10 uV.
HOLD_STEP_NS = 5

# a drift of Y under this much (V) lies at the resolution of the hold bench's solver
DRIFT_RESOLUTION = 1e-4

# levels before an edge or the forcing must lie this share of VDD from their rail
SETTLED = 0.1

# the hand estimate must lie within this factor of the simulated delay change
HAND_FACTOR = 2.0


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    main: float
    keeper: float
    inverter: float

    @property
    def factors(self):
        return {"main": self.main, "keeper": self.keeper, "inverter": self.inverter}

    @property
    def name(self):
        return "_".join(f"{group[0]}{factor_text(factor)}" for group, factor in self.factors.items())

    @property
    def label(self):
        return " / ".join(factor_label(factor) for factor in self.factors.values())


def factor_text(factor):
    return "least" if factor == LEAST else f"{factor:g}"


def factor_label(factor):
    return "least" if factor == LEAST else f"x{factor:g}"


def parse_variant(text):
    """A variant from MAIN/KEEPER/INVERTER, each a positive factor or 'least'."""
    words = text.split("/")
    if len(words) != 3:
        raise ValueError(f"variant {text!r} is not MAIN/KEEPER/INVERTER")
    factors = []
    for word in words:
        if word == "least":
            factors.append(LEAST)
            continue
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"variant {text!r}: {word!r} is neither a factor nor 'least'") from None
        if not 0 < value <= 4:
            raise ValueError(f"variant {text!r}: factor {word} lies outside 0 to 4")
        factors.append(value)
    return Variant(*factors)


def width(drawn, factor):
    """The width of a device scaled by a factor, never under the least width (um)."""
    return max(drawn * factor, LEAST_WIDTH)


# Variant netlists

def schematic(cell, schematics=SCHEMATICS):
    """The name, ports and body of a cell's .subckt in its schematic."""
    path = Path(schematics) / cell / f"{cell}.cdl"
    if not path.is_file():
        raise StudyError(f"schematic {relative(path)} is missing")
    try:
        found = netlist.subcircuits(path.read_text(), path)
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None
    if cell not in found:
        raise StudyError(f"{relative(path)} holds no .subckt {cell}")
    return found[cell]


def celem_devices(schematics=SCHEMATICS):
    """Each C-element device of the schematic with the nets that the flat extraction of adv_dmv_1 gives it."""
    definitions = {cell: schematic(cell, schematics) for cell in (VOTER, CELEM)}

    # find the one instance of the C-element in the voter
    _, _, body = definitions[VOTER]
    instances = [fields for fields in body if fields[0][0] in "xX" and fields[-1].lower() == CELEM]
    if len(instances) != 1:
        raise StudyError(f"the schematic of {VOTER} holds {len(instances)} instances of {CELEM}, not one")
    instance = instances[0]
    _, ports, devices = definitions[CELEM]
    if len(instance) - 2 != len(ports):
        raise StudyError(f"{instance[0]} connects {len(instance) - 2} nets to the {len(ports)} ports of {CELEM}")
    outside = dict(zip(ports, instance[1:-1]))

    def flat(net):
        if net in outside:
            return outside[net].lower()
        return netlist.flat_name(f"{instance[0]}/{net}")

    found = {}
    for fields in devices:
        if fields[0][0] not in "mM":
            continue
        drain, gate, source, bulk, model = fields[1:6]
        found[fields[0].upper()] = (model.lower(), flat(gate), frozenset((flat(drain), flat(source))), flat(bulk))
    missing = [name for names in GROUPS.values() for name in names if name not in found]
    if missing:
        raise StudyError(f"the schematic of {CELEM} has no device {', '.join(missing)}")
    return found


def drawn_sizes(schematics=SCHEMATICS):
    """Side, width and length (um), gate and drain and source nets of each C-element device in its schematic."""
    _, _, body = schematic(CELEM, schematics)
    where = f"the schematic of {CELEM}"
    found = {}
    for fields in body:
        if fields[0][0] not in "mM":
            continue
        name = fields[0].upper()
        plain = [field for field in fields[1:] if "=" not in field]
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if len(plain) < 5:
            raise StudyError(f"{where}: {name} has {len(plain)} nets and model, not 5")
        drain, gate, source, _, model = plain[:5]
        side = "n" if "nmos" in model.lower() else "p" if "pmos" in model.lower() else None
        if side is None:
            raise StudyError(f"{where}: {name} has the model {model}, neither NMOS nor PMOS")
        size = {}
        for key in ("w", "l"):
            if key not in values:
                raise StudyError(f"{where}: {name} has no {key}=")
            try:
                size[key] = round(spice.spice_number(values[key]) * 1e6, 4)
            except spice.SpiceError as error:
                raise StudyError(f"{where}: {name}: {error}") from None
            if size[key] <= 0:
                raise StudyError(f"{where}: {name} has {key}={values[key]}, not a positive size")
        found[name] = {"side": side, "width": size["w"], "length": size["l"], "gate": gate.upper(),
                       "ends": sorted({drain.upper(), source.upper()})}
    missing = [name for names in GROUPS.values() for name in names if name not in found]
    if missing:
        raise StudyError(f"{where} has no device {', '.join(missing)}")
    return {name: found[name] for names in GROUPS.values() for name in names}


def device_key(fields):
    plain = [field for field in fields[1:] if "=" not in field]
    if len(plain) < 5:
        return None
    drain, gate, source, bulk, model = (name.lower() for name in plain[:5])
    return model, gate, frozenset((drain, source)), bulk


def scale_fields(fields, factor, where):
    """The fields of one device line with w, and the junction areas and perimeters with it, scaled."""
    values = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    if "w" not in values:
        raise StudyError(f"{where}: {fields[0]} has no w=")
    try:
        drawn = spice.spice_number(values["w"]) * 1e6
    except spice.SpiceError as error:
        raise StudyError(f"{where}: {fields[0]}: {error}") from None
    ratio = width(drawn, factor) / drawn
    scaled = [fields[0]]
    for field in fields[1:]:
        key, _, value = field.partition("=")
        name = key.lower()
        if name == "w":
            field = f"{key}={drawn * ratio:.6g}u"
        elif name in ("ad", "as"):
            field = f"{key}={spice.spice_number(value) * ratio * 1e12:.6g}p"
        elif name in ("pd", "ps"):
            field = f"{key}={spice.spice_number(value) * ratio * 1e6:.6g}u"
        scaled.append(field)
    return scaled


def check_size(fields, name, size, where):
    """Hold an extracted device's width and length to the schematic's."""
    values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    for key, measure in (("w", "width"), ("l", "length")):
        if key not in values:
            raise StudyError(f"{where}: {fields[0]} ({name}) has no {key}=")
        try:
            extracted = spice.spice_number(values[key]) * 1e6
        except spice.SpiceError as error:
            raise StudyError(f"{where}: {fields[0]} ({name}): {error}") from None
        if abs(extracted - size[measure]) > SIZE_TOLERANCE:
            raise StudyError(f"{where}: {fields[0]} ({name}) has a {measure} of {extracted:g} um, and the schematic "
                             f"draws {size[measure]:g} um; `make extract` writes the netlist again")


def variant_netlist(text, variant, devices, where="netlist", drawn=None):
    """The extracted voter with the C-element's devices scaled; every device must be found exactly once, and
    with drawn sizes given, at the schematic's width and length."""
    try:
        lines = netlist.joined_lines(text, comments=True)
    except netlist.NetlistError as error:
        raise StudyError(f"{where}: {error}") from None
    by_key = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0][0] in "xXmM":
            key = device_key(fields)
            if key:
                by_key.setdefault(key, []).append(index)

    # scale each device of each group
    factors = {name: variant.factors[group] for group, names in GROUPS.items() for name in names}
    for name, factor in factors.items():
        found = by_key.get(devices[name], [])
        if len(found) != 1:
            model, gate, ends, bulk = devices[name]
            raise StudyError(f"{where}: {len(found)} devices match {name} of {CELEM} ({model} gate {gate} between "
                             f"{' and '.join(sorted(ends))}), not one")
        index = found[0]
        if drawn is not None:
            check_size(lines[index].split(), name, drawn[name], where)
        lines[index] = " ".join(scale_fields(lines[index].split(), factor, where))

    title = f"* C-element of {VOTER} scaled: " + ", ".join(
        f"{GROUP_NAMES[group]} {factor_label(factor)}" for group, factor in variant.factors.items())
    return "\n".join([lines[0], title, *lines[1:]]) + "\n"


def write_netlists(folder, variant, extracted, devices, drawn=None):
    """The variant's netlist folder, with the flip-flop that the campaign drives the inputs from."""
    folder = Path(folder) / variant.name / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(extracted) / f"{VOTER}.spice"
    driver = Path(extracted) / f"{DRIVER}.spice"
    for path in (source, driver):
        if not path.is_file():
            raise StudyError(f"extracted netlist {relative(path)} is missing; `make extract` writes it")
    (folder / source.name).write_text(variant_netlist(source.read_text(), variant, devices, relative(source), drawn))
    (folder / driver.name).write_text(driver.read_text())
    return folder


# Campaign

def run_campaign(folder, workers, report=print):
    """Run the project's SET campaign on one variant at both corners; returns its wall time (s)."""
    out = Path(folder) / "set"
    out.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "advota.set", VOTER, "--netlists", str(relative(Path(folder) / "netlists")),
               "--out", str(relative(out)), "--report", str(relative(out / "set_campaign.md")),
               "--workers", str(workers)]
    started = time.monotonic()
    with open(out / "campaign.log", "w") as log:
        finished = subprocess.run(command, cwd=REPO, stdout=log, stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - started
    if finished.returncode != 0:
        tail = (out / "campaign.log").read_text(errors="replace").strip().splitlines()[-3:]
        raise StudyError(f"{' '.join(command[1:])} failed: {' '.join(tail)}")
    report(f"celem_widths: campaign of {Path(folder).name} in {wall:.0f} s")
    return wall


def least_case(path, corner=None):
    """The least critical charge of a campaign table and every case that gives it.

    Returns (charge in C or None when every case held at the ceiling, cases as (node, pattern, polarity),
    count of cases).
    """
    rows = report.read_csv(path)
    if corner and {row["corner"] for row in rows} != {corner}:
        raise CampaignError(f"{path}: rows are not all of {corner}")
    found, seen = [], set()
    for number, row in enumerate(rows, 3):
        key = (row["node"], row["pattern_abc"], row["polarity"])
        if key in seen:
            raise CampaignError(f"{path} line {number}: {' '.join(key)} is given twice")
        seen.add(key)
        try:
            charge = report.tabled(row["critical_charge_fc"]).charge
        except CampaignError as error:
            raise CampaignError(f"{path} line {number}: {error}") from None
        found.append((math.inf if charge is None else charge, key))
    least = min(charge for charge, _ in found)
    cases = tuple(key for charge, key in found if charge <= least * (1 + 1e-9))
    return (None if least == math.inf else least), cases, len(found)


def case_text(cases):
    """Cases of one least charge, grouped by node and junction: XC/N1, n+, ABC = 011, 101."""
    groups = {}
    for node, pattern, polarity in cases:
        groups.setdefault((node, polarity), []).append(pattern)
    return "; ".join(f"{node}, {polarity}, ABC = {', '.join(patterns)}" for (node, polarity), patterns in groups.items())


def read_campaign(folder):
    """The least critical charge of a variant at each corner from the campaign's tables."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / "set" / f"{VOTER}_{corner}.csv"
        charge, cases, count = least_case(path, corner)
        lines = report.read_lines(path)
        _, runs, seconds = report.read_origin(lines, path)
        found[corner] = {"charge": charge, "cases": [list(case) for case in cases], "count": count, "runs": runs,
                         "seconds": seconds}
    return found


# Benches

def head(title, corner, path):
    return [f"* {title}", spice.model_line(corner.section), f".temp {corner.temp:g}", f".include {Path(path).resolve()}",
            f"vvdd vdd 0 {corner.vdd:g}"]


def instance(ports, key, nodes):
    missing = [port for port in ports if port.upper() not in nodes]
    if missing:
        raise StudyError(f"{VOTER} has the ports {' '.join(missing)}, which the bench does not drive")
    return f"x_{key} {' '.join(nodes[port.upper()] for port in ports)} {VOTER}"


def delay_deck(path, ports, corner):
    """A->Y of one copy with B = 1 and C = 0, so that Y follows A, and the C-element's inputs N2 and N3."""
    vdd, half = corner.vdd, corner.vdd / 2
    ramp = SLEW * RAMP_PER_SLEW * 1e9
    lines = head(f"{VOTER} C-element widths, delay A to Y at {corner.name}", corner, path)
    lines += [f"va a 0 pwl(0 0 {RISE_AT:g}n 0 {RISE_AT + ramp:.6g}n {vdd:g} {FALL_AT:g}n {vdd:g} "
              f"{FALL_AT + ramp:.6g}n 0)",
              instance(ports, 0, {"A": "a", "B": "vdd", "C": "0", "Y": "y", "VDD": "vdd", "VSS": "0"}),
              f"cload y 0 {LOAD * 1e15:g}f"]
    for edge, at in (("rise", RISE_AT), ("fall", FALL_AT)):
        other = "fall" if edge == "rise" else "rise"
        lines += [f".meas tran y_before_{edge} find v(y) at={at - 0.01:g}n",
                  f".meas tran delay_{edge} TRIG v(a) VAL={half:g} {edge.upper()}=1 TARG v(y) VAL={half:g} "
                  f"{edge.upper()}=1",
                  f".meas tran y_{edge} WHEN v(y)={half:g} {edge.upper()}=1"]
        lines += [f".meas tran {net}_{other} WHEN v(x_0.{net})={half:g} {other.upper()}=1" for net in ("n2", "n3")]
    lines += [f".tran 1p {DELAY_STOP:g}n 0 {DELAY_STEP_PS}p", ".end"]
    names = [f"{kind}_{edge}" for edge in ("rise", "fall") for kind in ("y_before", "delay", "y")]
    names += [f"{net}_{edge}" for net in ("n2", "n3") for edge in ("rise", "fall")]
    return "\n".join(lines) + "\n", names


def delays(measured, corner, deck):
    """Delay A->Y and the C-element's own delay, from the later of N2 and N3, for each edge of Y."""
    for edge, level in (("rise", 0), ("fall", corner.vdd)):
        before = measured[f"y_before_{edge}"]
        if abs(before - level) > SETTLED * corner.vdd:
            raise StudyError(f"{deck}: Y is at {before:.3f} V before its {edge}, not settled at {level:g} V")
    found = {}
    for edge, inputs in (("rise", "fall"), ("fall", "rise")):
        later = max(measured[f"n2_{inputs}"], measured[f"n3_{inputs}"])
        found[edge] = measured[f"delay_{edge}"]
        found[f"stage_{edge}"] = measured[f"y_{edge}"] - later
    return found


def hold_deck(path, ports, corner):
    """Each copy holds Y at one level while one voter copy's output is forced to the other level."""
    vdd = corner.vdd
    stop = FORCE_AT + FORCE_EDGE + HOLD_TIME * 1e9
    lines = head(f"{VOTER} C-element widths, hold for {HOLD_TIME * 1e6:g} us at {corner.name}", corner, path)
    names = []
    for key, (level, forced) in enumerate(HOLD_CASES):
        rail = "vdd" if level == "high" else "0"
        start, end = (vdd, 0) if level == "high" else (0, vdd)
        extreme = "min" if level == "high" else "max"
        lines += [f"* copy {key}: Y {level}, {forced.upper()} forced to {end:g} V",
                  instance(ports, key, {"A": rail, "B": rail, "C": rail, "Y": f"y_{key}", "VDD": "vdd", "VSS": "0"}),
                  f"vforce_{key} x_{key}.{forced} 0 pwl(0 {start:g} {FORCE_AT:g}n {start:g} "
                  f"{FORCE_AT + FORCE_EDGE:g}n {end:g})",
                  f".meas tran before_{key} find v(y_{key}) at={FORCE_AT - 0.01:g}n",
                  f".meas tran extreme_{key} {extreme} v(y_{key}) from={FORCE_AT:g}n to={stop:.6g}n",
                  f".meas tran end_{key} find v(y_{key}) at={stop:.6g}n",
                  f".meas tran n2_{key} find v(x_{key}.n2) at={stop:.6g}n",
                  f".meas tran n3_{key} find v(x_{key}.n3) at={stop:.6g}n"]
        names += [f"{kind}_{key}" for kind in ("before", "extreme", "end", "n2", "n3")]
    lines += [f".tran 1n {stop:.6g}n 0 {HOLD_STEP_NS:g}n", ".end"]
    return "\n".join(lines) + "\n", names


def holds(measured, corner, deck):
    """Y's level before the forcing, its farthest departure from the rail and its drift at the end, per case."""
    vdd, found = corner.vdd, {}
    for key, (level, forced) in enumerate(HOLD_CASES):
        rail = vdd if level == "high" else 0.0
        before = measured[f"before_{key}"]
        if abs(before - rail) > SETTLED * vdd:
            raise StudyError(f"{deck}: copy {key} has Y at {before:.3f} V before the forcing, not at {rail:g} V")
        if abs(measured[f"n2_{key}"] - measured[f"n3_{key}"]) < (1 - 2 * SETTLED) * vdd:
            raise StudyError(f"{deck}: copy {key} has N2 and N3 at {measured[f'n2_{key}']:.3f} and "
                             f"{measured[f'n3_{key}']:.3f} V, so the forcing of {forced.upper()} did not part them")
        found[f"{level}_{forced}"] = {"before": before, "departure": abs(measured[f"extreme_{key}"] - rail),
                                      "drift": measured[f"end_{key}"] - before}
    return found


def run_benches(folder, variant, workers, report=print):
    """The delay decks at both corners and the hold deck at the slow corner, one ngspice thread each."""
    path = Path(folder) / variant.name / "netlists" / f"{VOTER}.spice"
    try:
        ports = netlist.read_subcircuit([path], VOTER).ports
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None
    jobs = [("delay", CORNERS[name]) for name in CORNERS] + [("hold", CORNERS[SLOW])]

    def work(job):
        kind, corner = job
        text, names = (delay_deck if kind == "delay" else hold_deck)(path, ports, corner)
        run = Path(folder) / variant.name / kind / corner.name
        deck = f"{kind}_{corner.name}"
        measured = spice.simulate(run, deck, text, names)
        return kind, corner.name, (delays if kind == "delay" else holds)(measured, corner, f"{relative(run)}/{deck}.sp")

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        done = list(pool.map(work, jobs))
    found = {"delay": {}, "hold": {}}
    for kind, corner, values in done:
        found[kind][corner] = values
    rise, fall = (found["delay"][TYPICAL][edge] for edge in ("rise", "fall"))
    report(f"celem_widths: {variant.name}: delay A->Y at {TYPICAL} {rise * 1e12:.1f} ps rise, {fall * 1e12:.1f} ps "
           f"fall; hold at {SLOW} departs {max(case['departure'] for case in found['hold'][SLOW].values()) * 1e3:.3g} "
           f"mV at most")
    return found


# Drawing cost

def fingers(scaled, side):
    """Fingers that a device of this width needs in its band; a device no wider than the band keeps one."""
    return max(1, math.ceil(scaled / BANDS[side] - 1e-9))


def gate_columns(drawn):
    """The devices of each gate column, by group: an NMOS and a PMOS of one group that share their gate net."""
    found = {}
    for group, names in GROUPS.items():
        for name in names:
            found.setdefault((group, drawn[name]["gate"]), []).append(name)
    return found


def scaled_widths(variant, drawn):
    """Each device's own drawn width scaled by its group's factor (um)."""
    return {name: width(drawn[name]["width"], variant.factors[group])
            for group, names in GROUPS.items() for name in names}


def added_slots(variant, drawn):
    """Slots that the C-element gains: each added finger of a gate column takes a gate and a diffusion slot."""
    widths = scaled_widths(variant, drawn)
    slots = 0
    for names in gate_columns(drawn).values():
        slots += 2 * (max(fingers(widths[name], drawn[name]["side"]) for name in names) - 1)
    return slots


def dmv_sites(variant, drawn):
    """Sites of adv_dmv_1 with the C-element grown by its added slots, one track each, between the copies."""
    plan = dmv.plan()
    xs, _ = dmv.positions(plan)
    left, right = dmv.strip_span(dmv.CELEM, xs, dmv.CELEM_FIRST, False)
    gap = 2 * dmv.RING_CLEARANCE + RING_COLUMN_WIDTH
    needed = (right - left) + added_slots(variant, drawn) * template.SITE_WIDTH + 2 * gap
    return dmv.plan(max(dmv.COPY_SPACING, needed)).sites


# Study

def run(folder=FOLDER, variants=VARIANTS, extracted=EXTRACTED, schematics=SCHEMATICS, workers=None, report=print):
    folder = Path(folder)
    workers = workers or spice.cores()
    spice.check_kit()
    devices, drawn = celem_devices(schematics), drawn_sizes(schematics)
    started, source = time.monotonic(), spice.source_commit()
    for variant in variants:
        write_netlists(folder, variant, extracted, devices, drawn)
    report(f"celem_widths: {len(variants)} variants in {relative(folder)}, {workers} ngspice runs side by side")

    # benches first, then one campaign at a time on the whole pool
    found = []
    for variant in variants:
        found.append({"variant": [variant.main, variant.keeper, variant.inverter],
                      **run_benches(folder, variant, workers, report)})
    for entry, variant in zip(found, variants):
        entry["campaign_wall"] = run_campaign(folder / variant.name, workers, report)
        entry["campaign"] = read_campaign(folder / variant.name)
        least = [entry["campaign"][corner]["charge"] for corner in CORNERS]
        report(f"celem_widths: {variant.name}: least critical charge " +
               ", ".join(f"{charge_label(charge)} at {corner}" for charge, corner in zip(least, CORNERS)))
    return {"source": source, "workers": workers, "wall": round(time.monotonic() - started, 1),
            "extracted": str(relative(Path(extracted) / f"{VOTER}.spice")), "drawn": drawn, "variants": found}


def charge_label(charge):
    return "above 1 pC" if charge is None else fc(charge)


def check_results(results):
    """The stored results of a run, checked for what the page reads."""
    try:
        variants = [Variant(*entry["variant"]) for entry in results["variants"]]
        for entry in results["variants"]:
            for corner in CORNERS:
                entry["campaign"][corner]["charge"], entry["delay"][corner]["rise"]
            entry["hold"][SLOW]
        results["source"], results["wall"], results["workers"]
        for name in (name for names in GROUPS.values() for name in names):
            size = results["drawn"][name]
            size["side"], size["width"], size["length"], size["gate"], size["ends"]
    except (KeyError, TypeError) as error:
        raise StudyError(f"the results lack {error}") from None
    if Variant(1, 1, 1) not in variants:
        raise StudyError("the results hold no variant with the drawn widths (1/1/1)")
    return variants


# Report

def change(value, base):
    return f"{(value / base - 1) * 100:+.0f} %"


def size_label(value):
    return f"{round(value, 3):g}"


def widths_text(widths, names):
    """Widths of some devices, one value when they agree: MN0 0.56 / MN1 0.36."""
    found = {}
    for name in names:
        found.setdefault(size_label(widths[name]), []).append(name)
    if len(found) == 1:
        return next(iter(found))
    return " / ".join(f"{', '.join(group)} {value}" for value, group in found.items())


def usual(values):
    """The value that most devices share, the first of a tie."""
    values = list(values)
    return max(values, key=values.count)


def sizes_text(drawn):
    """The drawn sizes of the C-element, and why the odd ones are drawn so."""
    widths = {side: usual(size["width"] for size in drawn.values() if size["side"] == side) for side in SIDES}
    length = usual(size["length"] for size in drawn.values())
    text = (f"The NMOS of XC are drawn {size_label(widths['n'])} um wide and the PMOS {size_label(widths['p'])} um "
            f"wide, at a length of {size_label(length)} um")

    # name the devices drawn otherwise
    odd = {}
    for side in SIDES:
        for name, size in drawn.items():
            if size["side"] == side and size["width"] != widths[side]:
                odd.setdefault((side, size["width"]), []).append(name)
    parts = [f"{joined(names)} {'are' if len(names) > 1 else 'is'} {size_label(value)} um wide"
             for (_, value), names in odd.items()]
    long = {}
    for name, size in drawn.items():
        if size["length"] != length:
            long.setdefault(size["length"], []).append(name)
    for value, names in long.items():
        if set(names) == set(GROUPS["inverter"]):
            parts.append(f"the YB inverter ({joined(names)}) is {size_label(value)} um long")
        else:
            parts.append(f"{joined(names)} {'are' if len(names) > 1 else 'is'} {size_label(value)} um long")
    if parts:
        text += ", except that " + joined(parts)
    text += "."

    # give the reasons that hold for these devices
    narrow = [name for name, size in drawn.items() if size["width"] < BANDS[size["side"]] - SIZE_TOLERANCE]
    narrow.sort(key=lambda name: (drawn[name]["side"] != "n", name))
    if narrow and all("Y" in drawn[name]["ends"] for name in narrow):
        verbs = "sit next to Y and are" if len(narrow) > 1 else "sits next to Y and is"
        text += (f" {joined(narrow)} {verbs} narrow because a strike that drives the node between two "
                 "series devices past its rail turns on the device next to Y, and a narrow device passes less "
                 "current to Y.")
    if [set(names) for names in long.values()] == [set(GROUPS["inverter"])] and max(long) > length:
        text += " The long YB inverter turns slowly, so the keeper holds Y through a strike before YB follows."
    return text


def hand_estimate(base, wide, corner, edge):
    """The delay change that the main stacks' resistance alone predicts: the C-element's own delay shrinks by
    the width ratio, and the copies and the inverters of N2 and N3 are taken as unchanged."""
    ratio = wide["variant"][0] / base["variant"][0]
    stage = base["delay"][corner][f"stage_{edge}"]
    predicted = stage * (1 - 1 / ratio)
    simulated = base["delay"][corner][edge] - wide["delay"][corner][edge]
    return stage, predicted, simulated


def worst_hold(entry):
    cases = entry["hold"][SLOW]
    key = max(cases, key=lambda name: cases[name]["departure"])
    return key, cases[key]


def markdown(results, command=COMMAND):
    variants = check_results(results)
    entries = dict(zip(variants, results["variants"]))
    base = entries[Variant(1, 1, 1)]
    slow_vdd = CORNERS[SLOW].vdd
    corners = list(CORNERS)

    # widths and cost
    drawn = results["drawn"]
    width_rows = []
    for variant, entry in entries.items():
        widths = scaled_widths(variant, drawn)
        cells = [widths_text(widths, [name for name in names if drawn[name]["side"] == side])
                 for names in GROUPS.values() for side in SIDES]
        width_rows.append(f"| {variant.label} | {' | '.join(cells)} | {added_slots(variant, drawn)} | "
                          f"{dmv_sites(variant, drawn)} |")
    width_head = " | ".join(f"{GROUP_NAMES[group].removesuffix(' stacks')} {SIDES[side]} (um)"
                            for group in GROUPS for side in SIDES)

    # critical charge
    charge_rows = []
    for variant, entry in entries.items():
        cells = []
        for corner in corners:
            found = entry["campaign"][corner]
            charge, reference = found["charge"], base["campaign"][corner]["charge"]
            shift = change(charge, reference) if charge and reference else "-"
            cells += [charge_label(charge), shift, case_text(found["cases"]) if charge else "every case held"]
        charge_rows.append(f"| {variant.label} | {' | '.join(cells)} |")

    # delay
    delay_rows = []
    for variant, entry in entries.items():
        cells = []
        for corner in corners:
            for edge in ("rise", "fall"):
                value = entry["delay"][corner][edge]
                cells.append(f"{value * 1e12:.1f} ({change(value, base['delay'][corner][edge])})")
        delay_rows.append(f"| {variant.label} | {' | '.join(cells)} |")

    # hold
    hold_rows = []
    for variant, entry in entries.items():
        key, case = worst_hold(entry)
        level, forced = key.split("_")
        passed = case["departure"] <= HOLD_LIMIT * slow_vdd
        hold_rows.append(f"| {variant.label} | {case['departure'] * 1e3:.1f} | Y {level}, {forced.upper()} forced | "
                         f"{case['drift'] * 1e6:+.1f} | {'holds' if passed else 'fails'} |")

    # campaign runs
    run_rows = []
    for variant, entry in entries.items():
        runs = sum(entry["campaign"][corner]["runs"] for corner in corners)
        seconds = sum(entry["campaign"][corner]["seconds"] for corner in corners)
        counts = sorted({entry["campaign"][corner]["count"] for corner in corners})
        run_rows.append(f"| {variant.label} | {' and '.join(map(str, counts))} | {runs} | {seconds:.0f} | "
                        f"{entry['campaign_wall']:.0f} |")

    # hand estimate
    wide = [entry for variant, entry in entries.items() if variant.main > 1 and variant.keeper == 1
            and variant.inverter == 1]
    hand_rows, hand_ok, hand_high = [], True, True
    wide = max(wide, key=lambda entry: entry["variant"][0]) if wide else None
    if wide:
        for corner in corners:
            for edge in ("rise", "fall"):
                stage, predicted, simulated = hand_estimate(base, wide, corner, edge)
                ratio = predicted / simulated if simulated > 0 else math.inf
                hand_ok &= 1 / HAND_FACTOR <= ratio <= HAND_FACTOR
                hand_high &= ratio > 1
                hand_rows.append(f"| {corner} | {edge} | {stage * 1e12:.1f} | {predicted * 1e12:.1f} | "
                                 f"{simulated * 1e12:.1f} | {ratio:.2f} |")

    conclusion = conclude(entries, base, drawn)
    lines = [
        f"<!-- Generated by {command}. Do not edit. -->",
        "",
        "# C-element widths of adv_dmv_1",
        "",
        f"Every figure on this page comes from one run of `{command}` on {results['source']}, with "
        f"{results['workers']} ngspice runs side by side, in {results['wall'] / 60:.0f} minutes of wall time.",
        "",
        "The output Y of adv_dmv_1 is driven by the C-element inverter XC, so it is the one node that the voter cannot "
        "mask. XC has two stacks that switch Y (MP0 and MP1 from VDD, MN0 and MN1 to VSS), a keeper that holds Y "
        "while N2 and N3 differ (MP3 to MP5 and MN3 to MN5) and the inverter MP2 and MN2 that gives the keeper YB. "
        f"{sizes_text(drawn)} The study scales the widths of each group in copies of the extracted netlist "
        f"`{results['extracted']}` and runs the SET campaign, a delay bench and a hold bench on each copy.",
        "",
        f"The slice template gives every NMOS a band of {BANDS['n']:g} um and every PMOS a band of {BANDS['p']:g} um. "
        "A device can be drawn narrower than its band, but a wider device must be drawn as more fingers. The least "
        f"width is {LEAST_WIDTH:g} um, set by Act.a and by the model's wmin alike.",
        "",
        "## Variants",
        "",
        "A variant gives the width factor of the main stacks, the keeper and the YB inverter, in that order, and "
        "each device's own drawn width is scaled by the factor of its group. Each scaled device keeps its length, "
        "and its junction areas and perimeters scale with its width, as two unshared fingers would give for a "
        "factor of 2. The extracted wiring capacitances are kept, so the added wiring of a wider drawing is left "
        "out.",
        "",
        "The NMOS and the PMOS of one group on one gate net share a gate column of the C-element, and the column "
        "takes as many fingers as the wider of the two needs in its band. Each added finger adds a gate slot and a "
        "diffusion slot. The sites assume one track for each added slot, as for a gate of "
        f"{RULES['Gat.a']:g} um, with the C-element between the copies as the DMV places it today and the copies "
        "moved apart to keep the ring columns clear of it. A second finger on MN0 or MN1 (or on MP0 or MP1) leaves "
        "its strip with four nets of odd degree, so the strip cannot be drawn as one unbroken diffusion, and its "
        "break can cost one slot more than the table gives.",
        "",
        f"| variant (main / keeper / YB inverter) | {width_head} | added slots | sites of adv_dmv_1 |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *width_rows,
        "",
        "## Critical charge",
        "",
        "Each variant runs the whole campaign of adv_dmv_1 at both corners (`python -m advota.set adv_dmv_1 "
        "--netlists FOLDER`), which strikes every inner node in all 8 input patterns on each junction, with the "
        "inputs driven by extracted adv_dfrq_1 flip-flops. The table gives the least critical charge over every "
        "case, its change against the drawn sizes and every case that gives it. The page \"SET campaign\" "
        "describes the campaign.",
        "",
        f"| variant | least at {corners[0]} | change | case | least at {corners[1]} | change | case |",
        "| --- | --- | --- | --- | --- | --- | --- |",
        *charge_rows,
        "",
        "| variant | cases at each corner | ngspice runs | ngspice seconds | wall time (s) |",
        "| --- | --- | --- | --- | --- |",
        *run_rows,
        "",
        "## Delay",
        "",
        f"The delay bench drives A of one copy of the variant from an ideal ramp of {SLEW * 1e12:g} ps from 20 % to "
        f"80 % of VDD, with B = 1 and C = 0, so that Y follows A, and loads Y with {LOAD * 1e15:g} fF. This is the "
        "second slew and the second load of the Liberty tables. The delay runs from A to Y at VDD/2 and is given "
        "in ps, with its change against the drawn sizes.",
        "",
        f"| variant | rise at {corners[0]} | fall at {corners[0]} | rise at {corners[1]} | fall at {corners[1]} |",
        "| --- | --- | --- | --- | --- |",
        *delay_rows,
        "",
        "## Hold",
        "",
        f"The hold bench runs at {SLOW} with A = B = C at one level, so that Y sits at that level, and forces the "
        f"output of one voter copy (N0 or N1) to the other level at {FORCE_AT:g} ns through an ideal source. N2 and "
        f"N3 then differ, and only the keeper holds Y for the next {HOLD_TIME * 1e6:g} us. Each level is run with "
        f"each copy forced, and Y is unloaded. A variant holds when Y stays within {HOLD_LIMIT:g} VDD "
        f"({HOLD_LIMIT * slow_vdd * 1e3:.0f} mV) of its rail over the whole time. The table gives the case with "
        "the farthest departure and the drift of Y from its level before the forcing to the end.",
        "",
        "| variant | farthest departure from the rail (mV) | case | drift at the end (uV) | result |",
        "| --- | --- | --- | --- | --- |",
        *hold_rows,
        "",
        hold_note(entries),
        "",
    ]
    if wide:
        lines += [
            "## Hand estimate",
            "",
            "The C-element's own delay, from the later of N2 and N3 at VDD/2 to Y at VDD/2, is set mostly by the "
            "resistance of the main stack that switches Y against the load on Y. Widening the main stacks by a "
            "factor k divides that resistance by k, so the hand estimate of the change of the delay A->Y is the "
            "C-element's own delay with the drawn sizes times (1 - 1/k), with the copies and the inverters of "
            f"N2 and N3 taken as unchanged. Here k = {wide['variant'][0]:g}. The estimate must lie within a factor "
            f"of {HAND_FACTOR:g} of the simulated change.",
            "",
            "| corner | edge | C-element delay, drawn (ps) | estimated change (ps) | simulated change (ps) | "
            "estimate over simulated |",
            "| --- | --- | --- | --- | --- | --- |",
            *hand_rows,
            "",
            (f"Every estimate lies within a factor of {HAND_FACTOR:g}." + (
                " Every estimate errs high, because the wider stacks also add gate load on N2 and N3 and drain "
                "capacitance on Y." if hand_high else "")) if hand_ok else
            f"Some estimate lies outside a factor of {HAND_FACTOR:g}, so the stack resistance does not explain the "
            "delay change alone.",
            "",
        ]
    lines += [
        "## Conclusion",
        "",
        *conclusion,
        "",
        "## Command",
        "",
        "Run this from the repository root after `make extract` and `make gds`, which write the extracted adv_dmv_1 "
        "and adv_dfrq_1 and the layout that the campaign reads its junctions from. The run folders go to "
        f"{relative(FOLDER)} unless --folder names another, and --report names the page. The option --results "
        "writes the page again from the results file of an earlier run, without a simulation.",
        "",
        "```",
        f"{command} --workers {results['workers']} --report doc/studies/celem_widths.md",
        "```",
    ]
    return "\n".join(lines) + "\n"


def hold_note(entries):
    """What the hold table shows about the keeper, from the drift of every case."""
    drift = max(abs(case["drift"]) for entry in entries.values() for case in entry["hold"][SLOW].values())
    text = ("The keeper is a static path. Once N2 and N3 differ, Y settles at the level where the keeper's current "
            "meets the leakage of the off stack. The farthest departure is the step that Y takes when N2 and N3 part.")
    if drift < DRIFT_RESOLUTION:
        return (f"{text} Y then stays at that level, so the hold does not decay over the {HOLD_TIME * 1e6:g} us, and "
                f"a drift under {DRIFT_RESOLUTION * 1e3:g} mV lies at the resolution of the solver, whose time steps "
                f"are capped at {HOLD_STEP_NS:g} ns.")
    return (f"{text} Y then drifts by up to {drift * 1e3:.2f} mV over the {HOLD_TIME * 1e6:g} us, more than the "
            f"{DRIFT_RESOLUTION * 1e3:g} mV that the solver resolves with its time steps capped at {HOLD_STEP_NS:g} ns.")


def least_over_corners(entry):
    charges = [entry["campaign"][corner]["charge"] for corner in CORNERS]
    return min(math.inf if charge is None else charge for charge in charges)


def least_cases(entry):
    """The node and junction of every case that gives a variant's least charge over both corners."""
    least = least_over_corners(entry)
    found = []
    for corner in CORNERS:
        campaign = entry["campaign"][corner]
        if campaign["charge"] is not None and campaign["charge"] <= least * (1 + 1e-9):
            found += [(case[0], case[2]) for case in campaign["cases"]]
    return tuple(dict.fromkeys(found))


def article(polarity):
    return "an" if polarity.startswith("n") else "a"


def strike_text(cases):
    return joined([f"{article(polarity)} {polarity} strike on {node}" for node, polarity in cases])


def mechanism(node, polarity, drawn):
    """How a strike on a node between two series devices of XC reaches Y, or None for any other node."""
    if not node.upper().startswith("XC/"):
        return None
    net = node.upper().removeprefix("XC/")
    inner = [name for name, size in drawn.items() if net in size["ends"] and "Y" in size["ends"]]
    outer = [name for name, size in drawn.items() if net in size["ends"] and "Y" not in size["ends"]]
    if len(inner) != 1 or not outer or net == "Y":
        return None
    side = drawn[inner[0]]["side"]
    if (side, polarity) not in (("n", "n+"), ("p", "p+")):
        return None
    rail, gate, action, level, hold = (("below VSS", "low", "discharges", "high", "pull-ups") if side == "n" else
                                       ("above VDD", "high", "charges", "low", "pull-downs"))
    return (f"{article(polarity).capitalize()} {polarity} strike on {node}, the node that {inner[0]} shares with {joined(outer)}, drives {net} {rail} "
            f"while Y is {level}, so {inner[0]} conducts with its gate {gate} and {action} Y, which the {hold} of the "
            f"main stack and the keeper must hold."), inner[0]


def conclude(entries, base, drawn):
    """The conclusion's paragraphs, from the figures."""
    base_least = least_over_corners(base)
    best_variant, best = max(entries.items(), key=lambda item: least_over_corners(item[1]))
    base_delay = base["delay"][TYPICAL]
    drawn_sites = dmv_sites(Variant(1, 1, 1), drawn)

    # each variant against the drawn sizes
    sentences = []
    for variant, entry in entries.items():
        if entry is base:
            continue
        least = least_over_corners(entry)
        delay = entry["delay"][TYPICAL]
        verb = "raises" if least > base_least else "lowers" if least < base_least else "keeps"
        sentences.append(
            f"Variant {variant.label} {verb} the least critical charge over both corners "
            f"{'at' if verb == 'keeps' else 'to'} {charge_label(None if least == math.inf else least)} "
            f"({change(least, base_least)}) and takes the delay A->Y at {TYPICAL} to {delay['rise'] * 1e12:.0f} ps "
            f"rise ({change(delay['rise'], base_delay['rise'])}) and {delay['fall'] * 1e12:.0f} ps fall "
            f"({change(delay['fall'], base_delay['fall'])}).")
    paragraphs = [" ".join(sentences)] if sentences else []

    # the cases that set the figure
    by_cases = {}
    for variant, entry in entries.items():
        if least_over_corners(entry) < math.inf:
            by_cases.setdefault(least_cases(entry), []).append(variant.label)
    sentences = []
    for cases, labels in by_cases.items():
        if len(by_cases) == 1 and len(labels) == len(entries):
            sentences.append(f"In every variant the least charge over both corners comes from {strike_text(cases)}.")
        else:
            sentences.append(f"In {'variant' if len(labels) == 1 else 'variants'} {joined(labels)} the least charge "
                             f"over both corners comes from {strike_text(cases)}.")
    inner = []
    for case in dict.fromkeys(case for cases in by_cases for case in cases):
        found = mechanism(*case, drawn)
        if found:
            sentences.append(found[0])
            inner.append(found[1])
    main_inner = [name for name in dict.fromkeys(inner) if name in GROUPS["main"]]
    if main_inner:
        stronger = any(variant.keeper > 1 for variant in entries)
        sentences.append(f"Wider main stacks widen {joined(main_inner)} along with the devices that hold Y, and no "
                         f"variant widens those devices alone{'' if stronger else ' or strengthens the keeper'}.")
    if sentences:
        paragraphs.append(" ".join(sentences))

    # verdict
    below = [variant.label for variant, entry in entries.items() if least_over_corners(entry) <= LIMIT]
    failing = [variant.label for variant, entry in entries.items()
               if worst_hold(entry)[1]["departure"] > HOLD_LIMIT * CORNERS[SLOW].vdd]
    wide = [variant for variant in entries if added_slots(variant, drawn)]
    if best is base or least_over_corners(best) <= base_least:
        verdict = (f"No variant raises the least critical charge above the {charge_label(base_least)} of the drawn "
                   "sizes, so no scaling pays, and the C-element keeps its drawn sizes.")
    else:
        verdict = (f"The largest least critical charge is {charge_label(least_over_corners(best))}, from variant "
                   f"{best_variant.label}, against {charge_label(base_least)} with the drawn sizes.")
    if below:
        verdict += (f" Variant {below[0]} falls to or below the {fc(LIMIT)} of the specification."
                    if len(below) == 1 else
                    f" Variants {joined(below)} fall to or below the {fc(LIMIT)} of the specification.")
    if wide:
        fastest = min(wide, key=lambda variant: entries[variant]["delay"][TYPICAL]["rise"])
        rise = entries[fastest]["delay"][TYPICAL]["rise"]
        verdict += (f" Of the variants that add fingers, {fastest.label} has the shortest rise delay A->Y at "
                    f"{TYPICAL}, {rise * 1e12:.0f} ps ({change(rise, base_delay['rise'])}), and its "
                    f"{added_slots(fastest, drawn)} added slots take adv_dmv_1 from {drawn_sites} to "
                    f"{dmv_sites(fastest, drawn)} sites.")
    if failing:
        verdict += (f" Variant {failing[0]} fails the hold." if len(failing) == 1 else
                    f" Variants {joined(failing)} fail the hold.")
    else:
        least_keeper = any(variant.keeper == LEAST for variant in entries)
        verdict += (f" Every variant holds Y for the {HOLD_TIME * 1e6:g} us"
                    f"{', the least keeper included' if least_keeper else ''}, so the critical charge, not the hold, "
                    "sets how small the keeper may be.")
    paragraphs.append(verdict)
    return [line for paragraph in paragraphs for line in (paragraph, "")][:-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Scale the C-element of adv_dmv_1 and measure each "
                                     "variant's critical charge, delay and hold.")
    parser.add_argument("--variants", nargs="+", metavar="MAIN/KEEPER/INVERTER",
                        default=["/".join(factor_text(factor) for factor in variant) for variant in VARIANTS],
                        help="width factors of each variant, or 'least' for the least width")
    parser.add_argument("--extracted", default=str(relative(EXTRACTED)), help="folder of the extracted netlists")
    parser.add_argument("--folder", default=str(relative(FOLDER)), help="run folder of the variants")
    parser.add_argument("--report", default=str(relative(REPORT)), help="Markdown page to write")
    parser.add_argument("--results", default=None, help="results file of an earlier run to write the page from")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the CPU affinity)")
    arguments = parser.parse_args(argv)
    try:
        variants = [parse_variant(text) for text in arguments.variants]
    except ValueError as error:
        parser.error(str(error))
    if Variant(1, 1, 1) not in variants:
        parser.error("--variants must include the drawn widths, 1/1/1")
    folder = Path(arguments.folder)
    page = Path(arguments.report)

    try:
        if arguments.results:
            path = Path(arguments.results)
            if not path.is_file():
                raise StudyError(f"results file {path} is missing")
            try:
                results = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise StudyError(f"{path}: {error}") from None
        else:
            results = run(folder, variants, Path(arguments.extracted), workers=arguments.workers)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
            print(f"celem_widths: wrote {folder / RESULTS}")
        text = markdown(results)
    except (StudyError, CampaignError, spice.SpiceError) as error:
        print(f"celem_widths: error: {error}", file=sys.stderr)
        return 1

    # write the page
    page.parent.mkdir(parents=True, exist_ok=True)
    page.write_text(text)
    print(f"celem_widths: wrote {page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
