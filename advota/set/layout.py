# Struck junctions and node spacing from the layout

import json
import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from advota.layers import layer

SUPPLIES = ("VDD", "VSS")
N_PLUS, P_PLUS = "n+", "p+"
JUNCTIONS = (N_PLUS, P_PLUS)

# the sidecar's side of a piece, which the drawn layers must confirm
SIDES = {"n": N_PLUS, "p": P_PLUS}


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Piece:
    net: str
    rect: tuple
    junction: str = None
    copy: int = None


@dataclass
class Layout:
    cell: str
    pieces: list

    def of(self, net):
        return [piece for piece in self.pieces if piece.net == net]

    def junctions(self, net):
        """The junctions that a net's diffusion forms, in the order n+ then p+."""
        found = {piece.junction for piece in self.of(net)}
        return tuple(junction for junction in JUNCTIONS if junction in found)


def distance(first, second):
    """Least distance between two rectangles (x0, y0, x1, y1)."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def least_distance(pieces, others):
    if not pieces or not others:
        return None
    return min(distance(piece.rect, other.rect) for piece in pieces for other in others)


# Drawn layers

def region(cell, name):
    """The merged polygons of one layer of a cell, its subcells flattened."""
    number, datatype = layer(name)
    polygons = cell.get_polygons(layer=number, datatype=datatype)
    return gdstk.boolean(polygons, [], "or") if polygons else []


def covered(rect, polygons):
    """The share of a rectangle that a merged region covers."""
    box = gdstk.rectangle(rect[:2], rect[2:])
    if not polygons:
        return 0.0
    inside = sum(polygon.area() for polygon in gdstk.boolean(box, polygons, "and"))
    return inside / box.area()


def junction(rect, nwell, implant, where):
    """n+ in the substrate or p+ in the NWell, from the NWell and the pSD over one piece of diffusion."""
    well, doped = covered(rect, nwell), covered(rect, implant)
    for share, name in ((well, "NWell"), (doped, "pSD")):
        if 1e-6 < share < 1 - 1e-6:
            raise LayoutError(f"{where}: {name} covers {share:.0%} of the diffusion {list(rect)}, so its junction is unclear")
    in_well, p_plus = well > 0.5, doped > 0.5
    if in_well != p_plus:
        kind = "n+ in the NWell (a well tap)" if in_well else "p+ in the substrate (a substrate tap)"
        raise LayoutError(f"{where}: the diffusion {list(rect)} is {kind}, which no signal net may hold")
    return P_PLUS if p_plus else N_PLUS


# Reading

def top_cell(library, name, path):
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LayoutError(f"{path} holds no cell {name}")


def read_layout(cell, folder):
    """The Activ pieces of a cell's sidecar with their nets, the junction of every signal piece from the GDS."""
    folder = Path(folder)
    gds, sidecar = folder / f"{cell}.gds", folder / f"{cell}.json"
    for path in (gds, sidecar):
        if not path.is_file():
            raise LayoutError(f"layout {path} is missing; `make gds` draws it")
    try:
        record = json.loads(sidecar.read_text())
        entries = record["activ"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise LayoutError(f"{sidecar}: not a sidecar with an activ list ({error})") from None
    try:
        library = gdstk.read_gds(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: cannot be read ({error})") from None
    drawn = top_cell(library, cell, gds)
    nwell, implant = region(drawn, "NWell"), region(drawn, "pSD")

    # Classify each source or drain piece; gates and the rails' tap strips have no side or no net
    pieces = []
    for index, entry in enumerate(entries):
        net = entry.get("net")
        if not net:
            continue
        try:
            rect = tuple(float(value) for value in entry["rect"])
        except (KeyError, TypeError, ValueError):
            raise LayoutError(f"{sidecar}: activ entry {index} has no rectangle") from None
        if len(rect) != 4 or rect[0] >= rect[2] or rect[1] >= rect[3]:
            raise LayoutError(f"{sidecar}: activ entry {index} has the empty rectangle {list(rect)}")
        kind = None
        if net not in SUPPLIES:
            where = f"{gds} net {net}"
            kind = junction(rect, nwell, implant, where)
            side = entry.get("side")
            if side is not None and SIDES.get(side) != kind:
                raise LayoutError(f"{where}: the sidecar gives side {side!r} to the diffusion {list(rect)}, the layers give {kind}")
        pieces.append(Piece(net, rect, kind, entry.get("copy")))
    return Layout(cell, pieces)


# Spacing

def copy_of(layout, net):
    """The voter copy that holds a net's diffusion, or None for a net outside both copies."""
    copies = {piece.copy for piece in layout.of(net)}
    if len(copies) > 1:
        raise LayoutError(f"{layout.cell} net {net} has diffusion in more than one copy ({sorted(map(str, copies))})")
    return copies.pop() if copies else None


def spacing(layout, net, copies):
    """Least distance (um) from a net's diffusion to the diffusion that a second hit would have to reach.

    In a voter with copies that is any signal diffusion of the other copy, and for a net outside both copies
    (the C-element) that of the nearer copy. In a voter without copies it is the diffusion of any other signal net.
    """
    own = layout.of(net)
    if not own:
        raise LayoutError(f"{layout.cell} net {net} has no diffusion")
    signals = [piece for piece in layout.pieces if piece.net not in SUPPLIES and piece.net != net]
    if copies:
        home = copy_of(layout, net)
        others = [piece for piece in signals if piece.copy is not None and piece.copy != home]
    else:
        others = signals
    found = least_distance(own, others)
    if found is None:
        raise LayoutError(f"{layout.cell} has no diffusion to measure the spacing of net {net} against")
    return round(found, 4)
