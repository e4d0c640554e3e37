# Settling tests with written waveforms and a fake ngspice

import sys

import numpy
import pytest

from advota.set import campaign, settling
from advota.set.campaign import CampaignError
from advota.set.settling import Settled
from tests.fakes import on_path
from tests.test_set_campaign import voter_files

VDD = 1.2
BAND = settling.TOLERANCE * VDD

FAKE_NGSPICE = r'''#!{python}
import re, sys
import numpy
arguments = sys.argv[1:]
raw = arguments[arguments.index("-r") + 1]
text = open(arguments[-1]).read()
pattern = re.search(r"ABC=(\d+)", text.splitlines()[0]).group(1)
vdd = float(re.search(r"^vvdd_0 vdd_0 0 (\S+)", text, re.M).group(1))

# y_0 settles later for a larger pattern, xa_0.mf drifts slowly to the end
times = numpy.linspace(0, 4e-9, 401)
settle = 1.0e-9 + 0.05e-9 * int(pattern, 2)
y = numpy.where(times < settle, 0.0, vdd)
drift = 0.6 + 0.02 * times / 1e-9
names = ["time", "v(y_0)", "v(xa_0.mf)", "i(vvdd_0)"]
values = numpy.column_stack([times, y, drift, -y])
header = ("Title: * fake\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
          f"No. Variables: {{len(names)}}\nNo. Points: {{len(times)}}  \nVariables:\n"
          + "".join(f"\t{{index}}\t{{name}}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
with open(raw, "wb") as stream:
    stream.write(header.encode() + values.astype("<f8").tobytes())
for pin, bit in zip("abc", pattern):
    print(f"{{pin}}_before_0 = {{int(bit) * vdd:e}}")
print(f"y_before_0 = {{vdd * (pattern.count('1') >= 2):e}}")
print(f"y_extreme_0 = {{vdd * (pattern.count('1') >= 2):e}} at= 2.1e-09")
print("Total elapsed time (seconds) = 0.100")
'''


def write_raw(path, names, rows, flags="real", points=None):
    header = (f"Title: * test\nDate: today\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows) if points is None else points}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + numpy.array(rows, dtype="<f8").tobytes())
    return path


def step(times, level, at):
    """A node that sits at 0 and jumps to level at the time at."""
    return [[time, 0.0 if time < at else level] for time in times]


TIMES = [index * 0.1e-9 for index in range(41)]


# Raw files

def test_raw_file_reads_back(tmp_path):
    path = write_raw(tmp_path / "run.raw", ["time", "v(y_0)"], [[0.0, 0.0], [1e-9, 1.2], [2e-9, 1.2]])
    names, values = settling.read_raw(path)
    print(f"{names}: {values.shape}")
    assert names == ["time", "v(y_0)"]
    assert values.shape == (3, 2) and values[1, 1] == 1.2


@pytest.mark.parametrize("case, reason", [
    ("missing", "is missing"),
    ("not_raw", "no binary section"),
    ("complex", "not one real transient"),
    ("truncated", "bytes of values, not 48"),
    ("no_counts", "does not list its variables"),
    ("no_time", "not a transient"),
])
def test_bad_raw_file_fails(tmp_path, case, reason):
    path = tmp_path / "run.raw"
    rows = [[0.0, 0.0], [1e-9, 1.2], [2e-9, 1.2]]
    if case == "not_raw":
        path.write_text("Title: * test\nNo. Variables: 2\n")
    elif case == "complex":
        write_raw(path, ["time", "v(y_0)"], rows, flags="complex")
    elif case == "truncated":
        write_raw(path, ["time", "v(y_0)"], rows)
        path.write_bytes(path.read_bytes()[:-8])
    elif case == "no_counts":
        write_raw(path, ["time", "v(y_0)"], rows)
        path.write_bytes(path.read_bytes().replace(b"No. Points: 3", b"Points: 3"))
    elif case == "no_time":
        write_raw(path, ["v(x)", "v(y_0)"], rows)
    with pytest.raises(CampaignError, match=reason) as caught:
        settling.read_raw(path)
    print(f"{case}: {caught.value}")


# Settling times

@pytest.mark.parametrize("share, settles", [(1.001, True), (0.999, False)])
def test_band_takes_a_step_just_past_it(share, settles):
    """A node that steps by just more than the band settles at its step, and by just less from the start."""
    rows = [[time, 0.0 if time < 1e-9 else share * BAND] for time in TIMES]
    found, = settling.settling(["time", "v(x_0.n0)"], numpy.array(rows), 2e-9, BAND)
    print(f"a step of {share:g} times the band: settled at {found.time * 1e9:.3f} ns")
    assert found.time == (pytest.approx(0.9e-9) if settles else 0.0)


def test_level_is_read_at_the_strike():
    rows = [[time, 0.0 if time < 2.5e-9 else VDD] for time in TIMES]
    found, = settling.settling(["time", "v(y_0)"], numpy.array(rows), 2e-9, BAND)
    print(f"a node that moves after the strike: settled at {found.time * 1e9:.3f} ns")
    assert found.time == 0.0


def test_only_node_voltages_count():
    rows = [[time, 0.0, 0.0 if time < 1.5e-9 else 1e-3] for time in TIMES]
    found = settling.settling(["time", "v(y_0)", "i(vvdd_0)"], numpy.array(rows), 2e-9, BAND)
    print(found)
    assert [settled.node for settled in found] == ["y_0"]


def test_strike_outside_the_run_fails():
    with pytest.raises(CampaignError, match="outside the run"):
        settling.settling(["time", "v(y_0)"], numpy.array(step(TIMES, VDD, 1e-9)), 5e-9, BAND)
    with pytest.raises(CampaignError, match="no node voltage"):
        settling.settling(["time", "i(vvdd_0)"], numpy.array(step(TIMES, VDD, 1e-9)), 2e-9, BAND)
    print("a strike after the run and a waveform without nodes stop the measurement")


@pytest.mark.parametrize("order", ["early_first", "late_first"])
def test_latest_node_in_both_orders(order):
    early, late = Settled("x_0.n0", 1.2e-9), Settled("xa_0.mf", 1.7e-9)
    found = [early, late] if order == "early_first" else [late, early]
    print(f"{order}: latest {settling.latest(found).text()}")
    assert settling.latest(found) == late


def test_latest_of_nothing_fails():
    with pytest.raises(CampaignError, match="no node"):
        settling.latest([])
    print("no node, no latest settling")


@pytest.mark.parametrize("node, mine", [("x_0.xc_n1", True), ("n.x_0.x38.nsg13_lv_nmos#GP", True), ("y_0", True),
                                        ("a_0", True), ("xa_0.mf", False), ("n.xa_0.x29.nsg13_lv_nmos#GP", False),
                                        ("vdd_0", False), ("clk", False), ("x_1.n0", False)])
def test_voter_nodes_are_told_from_the_flip_flops(node, mine):
    print(f"{node}: {'voter' if mine else 'other'}")
    assert settling.of_voter(node) == mine


# Command

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    on_path(tmp_path, monkeypatch, "ngspice", FAKE_NGSPICE.format(python=sys.executable))


def test_command_names_the_latest_node(tmp_path, fake_ngspice, capsys):
    options = voter_files(tmp_path)
    status = settling.main(["adv_xmv_1", "--corner", "typ_1p20V_25C", "--at", "2", "--out", str(tmp_path / "out"),
                            "--workers", "2", *options])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "every node within 1 % of VDD of its level at 2 ns from xa_0.mf" in output
    assert "the voter's own nodes from y_0 at 1.340 ns, ABC = 111" in output
    assert (tmp_path / "out" / "adv_xmv_1" / "typ_1p20V_25C" / "abc111.raw").is_file()


def test_command_without_netlist_fails(tmp_path, capsys):
    status = settling.main(["adv_xmv_1", "--netlists", str(tmp_path), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(f"exit status {status}: {error.strip()}")
    assert status != 0 and "adv_xmv_1.spice is missing" in error


def test_command_with_a_strike_after_the_run_fails(tmp_path, fake_ngspice, capsys):
    status = settling.main(["adv_xmv_1", "--at", str(campaign.STRIKE + campaign.WINDOW + 0.1), "--out",
                            str(tmp_path / "out"), *voter_files(tmp_path)])
    error = capsys.readouterr().err
    print(f"exit status {status}: {error.strip()}")
    assert status != 0 and "outside the campaign's run" in error
