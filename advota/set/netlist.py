# Extracted netlists and their net names

import re
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("vdd", "vss")


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    nets: tuple
    path: Path


def joined_lines(text, comments=False):
    """The lines of a SPICE text with continuation lines joined, and comments dropped unless asked for."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or (stripped.startswith("*") and not comments):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the text")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element_nodes(fields):
    """The nodes of one element line: M, X, C, R and D lines of an extracted or hand-written netlist."""
    name = fields[0].lower()
    plain = [field for field in fields[1:] if "=" not in field]
    if name[0] == "x":
        return plain[:-1]
    if name[0] == "m":
        return plain[:4]
    if name[0] in "crd":
        return plain[:2]
    raise NetlistError(f"element {fields[0]} is of a kind that an extracted cell does not hold")


def subcircuits(text, path):
    """Every .subckt of a text: name, ports and body lines."""
    found, current = {}, None
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current or len(fields) < 2:
                raise NetlistError(f"{path}: .subckt {' '.join(fields[1:2])} opens inside another or has no name")
            current = (fields[1], tuple(field for field in fields[2:] if "=" not in field), [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{path}: .ends with no .subckt")
            found[current[0].lower()] = current
            current = None
        elif current:
            current[2].append(fields)
    if current:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def read_subcircuit(paths, cell):
    """A cell's .subckt from the first of the netlists that defines it, with every net of its body."""
    for path in map(Path, paths):
        if not path.is_file():
            raise NetlistError(f"netlist {path} is missing; `make extract` writes it")
        found = subcircuits(path.read_text(errors="replace"), path).get(cell.lower())
        if not found:
            continue
        name, ports, body = found
        if not body:
            raise NetlistError(f"{path}: .subckt {name} is empty")
        nets = []
        for fields in body:
            nets += element_nodes(fields)
        return Subcircuit(name, ports, tuple(dict.fromkeys(nets)), path)
    raise NetlistError(f"no complete .subckt {cell} in {', '.join(str(path) for path in paths)}")


def inner_nets(subcircuit):
    """The nets of a cell that are neither ports nor supplies, in the order of the netlist."""
    ports = {port.lower() for port in subcircuit.ports}
    return [net for net in subcircuit.nets if net.lower() not in ports and net.lower() not in SUPPLIES
            and net != "0"]


# Schematic names

def schematic_nets(cell, folder):
    """Every net of a cell's hand-written CDL, flattened with the path names that the layout uses (XV0/S)."""
    definitions = {}
    for path in sorted(Path(folder).glob("*/*.cdl")):
        definitions.update(subcircuits(path.read_text(errors="replace"), path))
    if cell.lower() not in definitions:
        raise NetlistError(f"no CDL of {cell} under {folder}")

    def walk(name, prefix, depth):
        if depth > 8:
            raise NetlistError(f"the CDL of {cell} nests too deeply at {prefix}")
        _, ports, body = definitions[name.lower()]
        nets = set() if prefix else set(ports)
        for fields in body:
            nodes = element_nodes(fields)
            nets |= {f"{prefix}{node}" for node in nodes if not prefix or node not in ports}
            if fields[0][0].lower() == "x":
                child = [field for field in fields[1:] if "=" not in field][-1]
                if child.lower() in definitions:
                    nets |= walk(child, f"{prefix}{fields[0]}/", depth + 1)
        return nets

    return walk(cell, "", 0)


def flat_name(name):
    """The name that flat extraction gives a schematic net: XV0/S becomes xv0_s."""
    return re.sub(r"[/.]", "_", name).lower()


def map_nets(nets, schematic, cell):
    """The schematic name of each extracted net; a net that maps to none or to several stops the campaign."""
    by_flat = {}
    for name in schematic:
        by_flat.setdefault(flat_name(name), []).append(name)
    mapped = {}
    for net in nets:
        found = by_flat.get(net.lower(), [])
        if len(found) != 1:
            what = "no schematic net" if not found else f"the schematic nets {', '.join(sorted(found))}"
            raise NetlistError(f"extracted net {net} of {cell} maps to {what}, so its layout cannot be found")
        mapped[net] = found[0]
    return mapped
