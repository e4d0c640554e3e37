# Extracted voter netlist tests

from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[2]
NETLIST = REPOSITORY / "build" / "extracted" / "adv_xmv_1.spice"
COMMAND = "signoff extract signoff/advota.toml adv_xmv_1"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]


def statements(path):
    """The netlist lines with continuations joined and comments dropped."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `{COMMAND}` from the repository root to make it")
    joined = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuit(path, name):
    """The ports and body lines of one .subckt."""
    lines = statements(path)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    assert len(heads) == 1, f"{path}: {len(heads)} .subckt lines for {name}"
    start = heads[0]
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, lines[start + 1:end]


def mos_devices(body):
    """Every X or M line on a MOS model, as (model, multiplier, line)."""
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].upper() not in "XM":
            continue
        nodes_and_model = [word for word in words[1:] if "=" not in word]
        model = nodes_and_model[-1] if nodes_and_model else ""
        if model.lower() not in MODELS:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        devices.append((model.lower(), int(float(parameters.get("m", "1"))), line))
    return devices


def test_ports():
    ports, _ = subcircuit(NETLIST, "adv_xmv_1")
    print(f"{NETLIST.name}: ports {' '.join(ports)}")
    assert ports == PORTS


def test_twelve_devices():
    _, body = subcircuit(NETLIST, "adv_xmv_1")
    devices = mos_devices(body)

    # Count devices, a multiplier counting as that many
    counts = {model: sum(count for found, count, _ in devices if found == model) for model in MODELS}
    print(f"{NETLIST.name}: {len(devices)} MOS lines, {counts}")
    assert counts == {"sg13_lv_nmos": 6, "sg13_lv_pmos": 6}
    assert sum(counts.values()) == 12


def test_celem_has_twelve_transistors():
    path = NETLIST.with_name("adv_celem_1.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `signoff extract signoff/advota.toml adv_celem_1` to make it")
    ports, body = subcircuit(path, "adv_celem_1")
    devices = mos_devices(body)
    counts = {model: sum(multiplier for found, multiplier, _ in devices if found == model) for model in MODELS}
    print(f"{path.name}: ports {' '.join(ports)}, {counts}")
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    assert counts == {"sg13_lv_nmos": 6, "sg13_lv_pmos": 6}


def test_dmv_has_forty_transistors():
    path = NETLIST.with_name("adv_dmv_1.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `signoff extract signoff/advota.toml adv_dmv_1` to make it")
    ports, body = subcircuit(path, "adv_dmv_1")
    devices = mos_devices(body)

    # Count devices, a multiplier counting as that many
    counts = {model: sum(multiplier for found, multiplier, _ in devices if found == model) for model in MODELS}
    print(f"{path.name}: ports {' '.join(ports)}, {len(devices)} MOS lines, {counts}")
    assert ports == ["A", "B", "C", "Y", "VDD", "VSS"]
    assert counts == {"sg13_lv_nmos": 20, "sg13_lv_pmos": 20}
    assert sum(counts.values()) == 40


def test_dfrq_has_thirty_two_transistors():
    path = NETLIST.with_name("adv_dfrq_1.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `signoff extract signoff/advota.toml adv_dfrq_1` to make it")
    ports, body = subcircuit(path, "adv_dfrq_1")
    devices = mos_devices(body)

    # Count devices, a multiplier counting as that many
    counts = {model: sum(multiplier for found, multiplier, _ in devices if found == model) for model in MODELS}
    print(f"{path.name}: ports {' '.join(ports)}, {len(devices)} MOS lines, {counts}")
    assert ports == ["CLK", "D", "Q", "RESET_B", "VDD", "VSS"]
    assert counts == {"sg13_lv_nmos": 16, "sg13_lv_pmos": 16}
