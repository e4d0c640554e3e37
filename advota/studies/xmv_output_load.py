# Output load study of adv_xmv_1

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from advota import spice

REPO = spice.REPO
BENCH = REPO / "benches" / "xmv_output_load.sp"
NETLIST = REPO / "build" / "extracted" / "adv_xmv_1.spice"
REPORT = REPO / "doc" / "studies" / "xmv_output_load.md"
FOLDER = REPO / "build" / "studies" / "xmv_output_load"
COMMAND = "python -m advota.studies.xmv_output_load"
EXTRACT = "signoff extract signoff/advota.toml adv_xmv_1"
CASES = ("ideal", "resistor", "inverter")
MEASURES = ["select_delay"] + [f"{kind}_{case}" for kind in ("c_min", "delay") for case in CASES]

# Allowed error of the hand delay, small enough to catch a factor of 2
HAND_TOLERANCE = 0.25
LN2 = 0.69


@dataclass
class Case:
    name: str
    driver: str
    c_min: float
    delay: float


@dataclass
class Study:
    supply: float
    corner: str
    temperature: float
    drive: float
    load: float
    ramp: float
    select_delay: float
    cases: dict
    gate_start: float
    gate_half: float
    c_static: float

    @property
    def gate(self):
        return (self.gate_start + self.gate_half) / 2

    @property
    def hand_delay(self):
        return self.select_delay + LN2 * (self.drive + self.gate) * self.load

    @property
    def hand_ratio(self):
        return self.hand_delay / self.cases["resistor"].delay

    @property
    def hand_holds(self):
        return abs(self.hand_ratio - 1) <= HAND_TOLERANCE


def bench_setting(text, pattern, what):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"{BENCH.name}: no {what}")
    return match.group(1)


def device_size(text, instance):
    line = bench_setting(text, rf"^({instance}\s.*)$", f"instance {instance}")
    sizes = dict(re.findall(r"\b([wl])=(\S+)", line, re.IGNORECASE))
    return spice.spice_number(sizes["w"]) * 1e6, spice.spice_number(sizes["l"]) * 1e6


def drivers(text, values):
    """Describe the three drivers of C from the bench."""
    nmos, pmos = device_size(text, "XINVN"), device_size(text, "XINVP")
    return {
        "ideal": "ideal source",
        "resistor": f"{values['rdrive'] / 1e3:g} kohm from VDD",
        "inverter": f"inverter, NMOS W/L {nmos[0]:g}/{nmos[1]:g} um, PMOS W/L {pmos[0]:g}/{pmos[1]:g} um",
    }


def gate_deck(values, corner, temperature):
    """DC run of the C to Y gate with S high, C through the drive resistor and Y held at 0 and VDD/2."""
    supply, half = values["vsupply"], values["vsupply"] / 2
    lines = [
        "* adv_xmv_1 C to Y gate on-resistance with C through the drive resistor",
        spice.model_line(corner),
        f".include {NETLIST}",
        f".temp {temperature:g}",
        f"VDD vdd 0 {supply:g}",
        "VSS vss 0 0",
        f"VA a 0 {supply:g}",
        "VB b 0 0",
        f"RDRIVE vdd c {values['rdrive']:g}",
        "VY y 0 0",
        "XCELL a b c y vdd vss adv_xmv_1",
        f".dc VY 0 {half:g} {half:g}",
        ".meas dc c_start find v(c) at=0",
        f".meas dc c_half find v(c) at={half:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder=FOLDER, report=print):
    """Run the bench and the DC run of the gate, and return the figures."""
    if not NETLIST.is_file():
        raise spice.SpiceError(f"extracted netlist {NETLIST} is missing (run {EXTRACT} first)")
    text = BENCH.read_text()
    values = spice.parameters(text)
    corner = bench_setting(text, r"^\.lib\s+\S+\s+(\w+)", "model section")
    temperature = float(bench_setting(text, r"^\.temp\s+(\S+)", "temperature"))

    # Transient of the three drivers of C
    report(f"xmv_output_load: {BENCH.relative_to(REPO)} at {corner}, {values['vsupply']:g} V, {temperature:g} C")
    measured = spice.run_deck(BENCH, Path(folder) / "bench", MEASURES, report=report)
    labels = drivers(text, values)
    cases = {name: Case(name, labels[name], measured[f"c_min_{name}"], measured[f"delay_{name}"]) for name in CASES}
    for case in cases.values():
        report(f"xmv_output_load: {case.driver}: C down to {case.c_min:.3f} V, A to Y {case.delay * 1e12:.0f} ps")

    # DC run of the gate's on-resistance
    dc = spice.simulate(Path(folder) / "gate", "xmv_gate_resistance", gate_deck(values, corner, temperature),
                        ["c_start", "c_half"], report=report)
    supply, drive = values["vsupply"], values["rdrive"]
    currents = [(supply - dc[name]) / drive for name in ("c_start", "c_half")]
    study = Study(supply=supply, corner=corner, temperature=temperature, drive=drive, load=values["cload"],
                  ramp=values["ramp"], select_delay=measured["select_delay"], cases=cases,
                  gate_start=dc["c_start"] / currents[0], gate_half=(dc["c_half"] - supply / 2) / currents[1],
                  c_static=dc["c_start"])
    report(f"xmv_output_load: gate {study.gate_start / 1e3:.2f} kohm with Y at 0 V, "
           f"{study.gate_half / 1e3:.2f} kohm with Y at {supply / 2:g} V")
    report(f"xmv_output_load: hand delay {study.hand_delay * 1e12:.0f} ps against "
           f"{cases['resistor'].delay * 1e12:.0f} ps simulated (ratio {study.hand_ratio:.2f})")
    return study


def kohm(value):
    return f"{value / 1e3:.2f} kohm"


def ps(value):
    return f"{value * 1e12:.0f} ps"


def markdown(study):
    half = study.supply / 2
    drive = f"{study.drive / 1e3:g} kohm"
    load = f"{study.load * 1e15:.0f} fF"
    resistor = study.cases["resistor"]
    rows = [f"| {case.driver} | {case.c_min:.3f} V | {'yes' if case.c_min >= half else 'no'} | {ps(case.delay)} |"
            for case in study.cases.values()]
    if resistor.c_min < half:
        finding = (f"With C driven through {drive}, C falls to {resistor.c_min:.3f} V, below VDD/2, "
                   "so another gate that reads C can take it as a 0 for a moment.")
    else:
        finding = f"With C driven through {drive}, C stays above VDD/2 (it falls to {resistor.c_min:.3f} V)."
    lines = [
        f"<!-- Generated by {COMMAND} from {BENCH.relative_to(REPO)}. Do not edit. -->",
        "",
        "# Output load of adv_xmv_1",
        "",
        "adv_xmv_1 drives Y through a transmission gate from B or C, so the driver of C also charges the load "
        f"on Y. The bench holds A = B = 0 and C = 1 with {load} on Y, so Y starts at 0 V. "
        "When A rises, S rises and the gate joins Y to C.",
        "",
        f"The bench `{BENCH.relative_to(REPO)}` simulates the extracted netlist `{NETLIST.relative_to(REPO)}` "
        f"at {study.corner}, {study.supply:g} V and {study.temperature:g} C. A rises from 0 V to "
        f"{study.supply:g} V in {ps(study.ramp)}, and each delay runs from A at 50 % to Y at 50 %.",
        "",
        "## Results",
        "",
        "| driver of C | least voltage on C | C above VDD/2 | delay A to Y |",
        "| --- | --- | --- | --- |",
        *rows,
        "",
        finding,
        "",
        "## Hand calculation",
        "",
        f"The on-resistance Rtg of the gate from C to Y is taken from a DC run with S high, C driven through "
        f"{drive} from VDD (Rdrv), and Y held at 0 V and at VDD/2. The hand delay is the select delay plus "
        f"{LN2} (Rdrv + Rtg) Cload, with Rtg the mean of the two values and Cload the {load} on Y. "
        f"It must lie within {HAND_TOLERANCE * 100:.0f} % of the simulated delay.",
        "",
        "| figure | value |",
        "| --- | --- |",
        f"| Rtg with Y at 0 V | {kohm(study.gate_start)} |",
        f"| Rtg with Y at {half:g} V | {kohm(study.gate_half)} |",
        f"| C with Y held at 0 V | {study.c_static:.3f} V |",
        f"| select delay, A to S | {ps(study.select_delay)} |",
        f"| hand delay | {ps(study.hand_delay)} |",
        f"| simulated delay | {ps(resistor.delay)} |",
        f"| hand over simulated | {study.hand_ratio:.2f} |",
        "",
        f"The dip of C in the transient is shallower than the {study.c_static:.3f} V of the DC run, "
        "because Y has started to charge by the time S has finished rising.",
        "",
        "## Command",
        "",
        "Run these from the repository root. The first writes the extracted netlist.",
        "",
        "```",
        EXTRACT,
        COMMAND,
        "```",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the output load study of adv_xmv_1.")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder for the decks and logs")
    parser.add_argument("--report", default=str(REPORT), help="Markdown report to write")
    arguments = parser.parse_args(argv)
    try:
        study = run(arguments.folder)
    except spice.SpiceError as error:
        print(f"xmv_output_load: error: {error}", file=sys.stderr)
        return 1

    # Write the report
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(study))
    print(f"xmv_output_load: wrote {report}")
    if not study.hand_holds:
        print(f"xmv_output_load: error: hand delay is {study.hand_ratio:.2f} of the simulated delay", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
