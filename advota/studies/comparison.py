# Voter against kit cells

import argparse
import os
import sys
from pathlib import Path

from advota import liberty
from advota.characterise.constraints import STORE_FALL, STORE_RISE
from advota.characterise.library import GRIDS
from advota.checks import metal2_tracks
from advota.views.lef import Layout, LayoutError, read_layout

OWN = "lib/advota_typ_1p20V_25C.lib"
KIT = "build/kitref/kitref_typ_1p20V_25C.lib"
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
ROWS = (("adv_dmv_1", OWN), ("adv_xmv_1", OWN), ("sg13g2_xor2_1", KIT), ("sg13g2_mux2_1", KIT), ("adv_celem_1", OWN))
FLIP_FLOPS = (("adv_dfrq_1", OWN), ("sg13g2_dfrbp_1", KIT), ("sg13g2_dfrbp_1", STDCELL), ("sg13g2_dfrbpq_1", STDCELL))
SOURCES = {OWN: "advota.characterise", KIT: "advota.characterise", STDCELL: "kit Liberty"}

# layouts and netlists of the density table: the library's own, and the kit's
OWN_GDS = "build/gds"
OWN_CDL = "build/cdl/advota.cdl"
KIT_GDS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
DENSITY = (("adv_xmv_1", OWN, True), ("sg13g2_xor2_1", KIT, False), ("sg13g2_mux2_1", KIT, False),
           ("adv_celem_1", OWN, True), ("adv_dmv_1", OWN, True), ("adv_dfrq_1", OWN, True),
           ("sg13g2_dfrbp_1", KIT, False), ("sg13g2_dfrbpq_1", STDCELL, False))
SLEW = 0.0966
LOAD = 0.0234
CONSTRAINT_SLEW = 0.0186
# the lightest load of the tables, on which the characteriser's constraint searches run (pF)
SEARCH_LOAD = GRIDS["kit"].loads[0]
# the width of the clock pulse that sets a flip-flop up before a constraint race (ns)
SET_UP_PULSE = STORE_FALL - STORE_RISE
VDD = 1.2


class ComparisonError(Exception):
    pass


def at(group, slew, load):
    index_1, index_2, rows = liberty.table(group)
    try:
        return rows[index_1.index(slew)][index_2.index(load)]
    except ValueError:
        raise ComparisonError(f"{group.source}:{group.line}: no table point at slew {slew} ns and load {load} pF") from None


def figures(library, name, slew=SLEW, load=LOAD):
    """Area, worst delay, internal energy per output transition and leakage of one cell at one point."""
    cell = liberty.cell(library, name)
    area = float(cell.get("area"))
    leakage = float(cell.get("cell_leakage_power"))
    delays, energies = [], []
    for pin in liberty.pins(cell):
        if pin.get("direction") != "output":
            continue
        for timing in liberty.timing_groups(pin):
            if timing.get("when") is not None:
                continue
            for kind in ("cell_rise", "cell_fall"):
                table = timing.subgroup(kind)
                if table is not None:
                    delays.append((at(table, slew, load), timing.get("related_pin"), pin.name, kind))
        for power in pin.subgroups("internal_power"):
            if power.get("when") is not None:
                continue
            for kind in ("rise_power", "fall_power"):
                table = power.subgroup(kind)
                if table is not None:
                    energies.append(at(table, slew, load))
    if not delays or not energies:
        raise ComparisonError(f"{library.source}: cell {name} has no unconditional timing or internal power")
    worst = max(delays)
    return {"cell": name, "area": area, "delay": worst[0], "arc": f"{worst[1]} to {worst[2]}, {worst[3].replace('cell_', '')}",
            "energy": sum(energies) / len(energies), "leakage": leakage}


def constraint(pin, timing_type, slew=CONSTRAINT_SLEW):
    """The larger of the rise and fall constraint of one group at one slew of both pins."""
    found = []
    for timing in liberty.timing_groups(pin):
        if timing.get("timing_type") != timing_type or timing.get("when") is not None:
            continue
        for kind in ("rise_constraint", "fall_constraint"):
            table = timing.subgroup(kind)
            if table is not None:
                found.append(at(table, slew, slew))
    if not found:
        raise ComparisonError(f"{pin.source}:{pin.line}: pin {pin.name} has no {timing_type} table")
    return max(found)


def passive_energy(pin, slew=SLEW):
    """Rise plus fall internal energy of an input pin's unconditional group at one slew."""
    for power in pin.subgroups("internal_power"):
        if power.get("when") is not None:
            continue
        total = 0.0
        for kind in ("rise_power", "fall_power"):
            table = power.subgroup(kind)
            if table is None:
                raise ComparisonError(f"{power.source}:{power.line}: {pin.name} has no {kind}")
            index_1, index_2, rows = liberty.table(table)
            if index_2:
                raise ComparisonError(f"{table.source}:{table.line}: {pin.name} {kind} depends on a load")
            try:
                total += rows[0][index_1.index(slew)]
            except ValueError:
                raise ComparisonError(f"{table.source}:{table.line}: no table point at slew {slew} ns") from None
        return total
    raise ComparisonError(f"{pin.source}:{pin.line}: {pin.name} has no unconditional internal power")


def flip_flop_figures(library, name, source, slew=SLEW, load=LOAD):
    """Area, clock to Q, setup, hold, energies and leakage of a flip-flop with output Q."""
    cell = liberty.cell(library, name)
    pins = {pin.name: pin for pin in liberty.pins(cell)}
    missing = [pin for pin in ("CLK", "D", "Q") if pin not in pins]
    if missing:
        raise ComparisonError(f"{library.source}: cell {name} has no pin {', '.join(missing)}")
    delays, energies = [], []
    for timing in liberty.timing_groups(pins["Q"]):
        if timing.get("timing_type") == "rising_edge" and timing.get("related_pin") == "CLK":
            for kind in ("cell_rise", "cell_fall"):
                delays.append((at(timing.subgroup(kind), slew, load), kind.replace("cell_", "")))
    for power in pins["Q"].subgroups("internal_power"):
        if power.get("related_pin") == "CLK" and power.get("when") is None:
            energies += [at(power.subgroup(kind), slew, load) for kind in ("rise_power", "fall_power")]
    if len(delays) != 2 or len(energies) != 2:
        raise ComparisonError(f"{library.source}: cell {name} lacks its CLK to Q tables")
    worst = max(delays)
    return {"cell": name, "source": SOURCES.get(source, source), "area": float(cell.get("area")),
            "delay": worst[0], "edge": worst[1], "setup": constraint(pins["D"], "setup_rising"),
            "hold": constraint(pins["D"], "hold_rising"), "energy": sum(energies) / 2,
            "clock": passive_energy(pins["CLK"], slew), "leakage": float(cell.get("cell_leakage_power"))}


def subcircuits(path):
    """The device and instance lines of every subcircuit in a CDL or SPICE file, by name."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"netlist {path} is missing")
    found, current = {}, None
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise ComparisonError(f"{path}: a .SUBCKT line without a name")
            current = found.setdefault(fields[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.append(fields)
    return found


def transistors(netlists, name, path="netlist"):
    """MOS devices of a subcircuit, with those of the subcircuits it instantiates and each device's m."""
    if name not in netlists:
        raise ComparisonError(f"{path} has no subcircuit {name}")
    count = 0
    for fields in netlists[name]:
        kind = fields[0][0].upper()
        if kind == "M":
            multiplier = [field.split("=", 1)[1] for field in fields if field.lower().startswith("m=")]
            try:
                count += int(multiplier[0]) if multiplier else 1
            except ValueError:
                raise ComparisonError(f"{path}: {name} device {fields[0]} has m={multiplier[0]}") from None
        elif kind == "X":
            cell = next((field for field in reversed(fields) if "=" not in field), None)
            count += transistors(netlists, cell, path)
    return count


def kit_layout(path, name):
    """One named cell of a GDS library that holds many."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"GDS {path} is missing")
    cells = [cell for cell in gdstk.read_gds(str(path), unit=1e-6).cells if cell.name == name]
    if not cells:
        raise ComparisonError(f"{path} has no cell {name}")
    return Layout(path, cells[0])


def input_capacitance(library, name):
    """The largest capacitance (pF) of a cell's input pins."""
    values = [float(pin.get("capacitance")) for pin in liberty.pins(liberty.cell(library, name))
              if pin.get("direction") == "input" and pin.get("capacitance") is not None]
    if not values:
        raise ComparisonError(f"{library.source}: cell {name} has no input capacitance")
    return max(values)


def density(libraries, paths, gds, cdl, kit_gds, kit_cdl):
    """Sites, area, transistors, largest input capacitance and free Metal2 tracks of each cell."""
    own, kit = subcircuits(cdl), subcircuits(kit_cdl)
    rows = []
    for name, source, drawn in DENSITY:
        try:
            layout = read_layout(Path(gds) / f"{name}.gds", name) if drawn else kit_layout(kit_gds, name)
            tracks = metal2_tracks.free_tracks(layout)
        except (LayoutError, ValueError) as error:
            raise ComparisonError(str(error)) from None
        library = libraries[paths[source]]
        area = float(liberty.cell(library, name).get("area"))
        count = transistors(own, name, cdl) if drawn else transistors(kit, name, kit_cdl)
        rows.append({"cell": name, "sites": tracks.sites, "area": area, "transistors": count,
                     "per_transistor": area / count, "capacitance": input_capacitance(library, name),
                     "free": len(tracks.free), "tracks": tracks.total, "free_tracks": list(tracks.free)})
    return rows


def report(rows, flip_flops, run, dense=()):
    lines = [
        "<!-- Generated by python -m advota.studies.comparison from the typical-corner Liberty files. Do not edit. -->",
        "",
        "# The voters beside kit cells",
        "",
        "adv_dmv_1 votes with two XOR-MUX voter copies, two inverters and a C-element inverter with keeper",
        "(adv_celem_1), 40 transistors in all, so that a strike on one copy cannot reach Y. adv_xmv_1 is one",
        "such copy alone, 12 transistors, an XOR of A and B that selects between B and C through transmission",
        "gates. The nearest kit cells are the XOR gate and the 2-to-1 multiplexer that the voter is built from.",
        "Every cell was extracted by `signoff extract` and characterised by `python -m advota.characterise` at",
        "the typical corner (mos_tt, 1.20 V, 25 C).",
        "",
        f"Delays and energies are read at an input slew of {SLEW * 1000:g} ps (20 % to 80 %) and a load of",
        f"{LOAD * 1000:g} fF. The delay is the slowest unconditional arc, and the energy is the internal energy of",
        "one output transition (one vote that changes Y), the mean of the rise and fall tables over the",
        "unconditional arcs, without the load's own energy. Leakage is the mean over the input states.",
        "",
        "| cell | area (um2) | delay (ps) | slowest arc | internal energy (fJ) | leakage (pW) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['area']:.2f} | {row['delay'] * 1000:.1f} | {row['arc']} | "
                     f"{row['energy'] * 1000:.2f} | {row['leakage']:.1f} |")
    lines += [
        "",
        "The internal energy of adv_xmv_1 is negative. Its output is charged through a transmission gate from",
        "input B or C, so the load's energy comes from the driver of that input and not from the cell's own",
        "supply, while Liberty's convention subtracts the load's energy from the cell's supply energy on every",
        "rising output. A power analysis with this Liberty file therefore misses the energy that the drivers of",
        "B and C spend on the load of Y, about C V^2 for each rising output.",
        "",
        "## Flip-flops",
        "",
        "adv_dfrq_1 is a transmission-gate master-slave flip-flop with an active-low asynchronous reset and a",
        "Q output of four fingers, sized to drive the inputs of adv_dmv_1. It is set beside the kit's",
        "sg13g2_dfrbp_1, characterised by the same characteriser, and beside the kit's Liberty figures of",
        "sg13g2_dfrbp_1 and of sg13g2_dfrbpq_1, its Q-only flip-flop, which this project does not characterise.",
        f"Clock to Q and its energy are read at a clock slew of {SLEW * 1000:g} ps and a load of {LOAD * 1000:g} fF,",
        "the clock to Q delay being the slower of the two Q edges. Setup and hold are the larger of the rise",
        f"and fall constraints at {CONSTRAINT_SLEW * 1000:g} ps on both D and CLK. The energy of a Q transition is",
        "the mean of Q's rise and fall internal energy from CLK, and the clock energy is the internal energy of",
        "one rising and one falling CLK edge while Q holds.",
        "",
        "A setup, hold, recovery or removal time of this characteriser is the least offset at which the delay",
        f"to Q, with {SEARCH_LOAD * 1000:g} fF on Q, is at most 10 % above its value at a generous offset. A race that",
        f"starts from a cleared flip-flop runs with and without a clock pulse {SET_UP_PULSE:g} ns wide since or under",
        "the reset, and the worse counts. The kit's Liberty does not state its",
        "criterion, so its constraints are compared with the kit flip-flop's row of this characteriser, not",
        "with adv_dfrq_1 directly.",
        "",
        "| cell | figures from | area (um2) | clock to Q (ps) | setup (ps) | hold (ps) | Q transition (fJ) | "
        "clock, Q holds (fJ) | leakage (pW) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in flip_flops:
        lines.append(f"| {row['cell']} | {row['source']} | {row['area']:.2f} | {row['delay'] * 1000:.1f} | "
                     f"{row['setup'] * 1000:.1f} | {row['hold'] * 1000:.1f} | {row['energy'] * 1000:.2f} | "
                     f"{row['clock'] * 1000:.2f} | {row['leakage']:.1f} |")
    lines += [
        "",
        "## Density",
        "",
        "Each cell's area is a whole number of sites of 0.48 um on the 3.78 um row. A free Metal2 track is a",
        "vertical track x = k * 0.48 um from the cell's origin, edges included, that a minimum-width Metal2 wire",
        "can cross at its spacing from every Metal2 shape of the cell, so that a router can pass over the cell",
        "there. The input capacitance is the largest of the cell's input pins, from the same Liberty as above.",
        "",
        "| cell | sites | area (um2) | transistors | area per transistor (um2) | input capacitance (fF) | "
        "free Metal2 tracks |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in dense:
        lines.append(f"| {row['cell']} | {row['sites']} | {row['area']:.2f} | {row['transistors']} | "
                     f"{row['per_transistor']:.2f} | {row['capacitance'] * 1000:.2f} | {row['free']} of {row['tracks']} |")
    celem = next((row for row in dense if row["cell"] == "adv_celem_1"), None)
    if celem:
        free = ", ".join(str(track) for track in celem["free_tracks"])
        lines += [
            "",
            f"The measure finds tracks k = {free} free over adv_celem_1. A count made by hand from its layout, in "
            "which its only Metal2 is its three pins, gives the same tracks, and the test of the measure holds "
            "the two equal.",
        ]
    lines += [
        "",
        "## Run",
        "",
        run,
        "",
        "The page is written by these commands, run from the repository root:",
        "",
        "```",
        "make library liberty kit-liberty",
        ".venv/bin/python -m advota.studies.comparison --run SENTENCE --out doc/comparison.md",
        "```",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m advota.studies.comparison", description=__doc__)
    parser.add_argument("--own", default=OWN)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--stdcell", default=STDCELL, help="the kit's own typical Liberty")
    parser.add_argument("--out", default="build/comparison.md")
    parser.add_argument("--gds", default=OWN_GDS, help="folder of the library's GDS files")
    parser.add_argument("--cdl", default=OWN_CDL, help="the library's CDL")
    parser.add_argument("--kit-gds", default=KIT_GDS)
    parser.add_argument("--kit-cdl", default=KIT_CDL)
    parser.add_argument("--run", required=True, help="sentence naming the build whose Liberty files are read")
    arguments = parser.parse_args(argv)
    sources = {OWN: arguments.own, KIT: arguments.kit, STDCELL: arguments.stdcell}
    try:
        paths = {source: os.path.expandvars(path) for source, path in sources.items()}
        if "$" in paths[STDCELL]:
            raise ComparisonError(f"cannot find the kit's Liberty {paths[STDCELL]}; is PDK_ROOT set?")
        libraries = {path: liberty.read(path) for path in set(paths.values())}
        rows = [figures(libraries[paths[source]], name) for name, source in ROWS]
        flip_flops = [flip_flop_figures(libraries[paths[source]], name, source) for name, source in FLIP_FLOPS]
        kit_paths = [os.path.expandvars(path) for path in (arguments.kit_gds, arguments.kit_cdl)]
        if any("$" in path for path in kit_paths):
            raise ComparisonError(f"cannot find the kit's layouts {kit_paths[0]}; is PDK_ROOT set?")
        dense = density(libraries, paths, arguments.gds, arguments.cdl, *kit_paths)
    except (liberty.LibertyError, ComparisonError) as error:
        print(f"comparison: error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"comparison: {row['cell']}: {row['delay'] * 1000:.1f} ps, {row['energy'] * 1000:.2f} fJ, {row['leakage']:.1f} pW")
    for row in flip_flops:
        print(f"comparison: {row['cell']} ({row['source']}): clock to Q {row['delay'] * 1000:.1f} ps, "
              f"setup {row['setup'] * 1000:.1f} ps, hold {row['hold'] * 1000:.1f} ps")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    for row in dense:
        print(f"comparison: {row['cell']}: {row['transistors']} transistors, {row['per_transistor']:.2f} um2 each, "
              f"{row['free']} of {row['tracks']} Metal2 tracks free")
    partial.write_text(report(rows, flip_flops, arguments.run, dense))
    os.replace(partial, out)
    print(f"comparison: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
