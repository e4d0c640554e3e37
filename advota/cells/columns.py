# Column cell compiler

import math
from dataclasses import dataclass, field

import gdstk

from advota import cellroute, primitives, template
from advota.cellroute import METAL1, METAL2
from advota.cells.base import Cell
from advota.layers import LAYERS
from advota.rules import RULES

snap = template.snap

# device bands
NMOS_BOTTOM = template.NMOS_ACTIV_FROM_VSS
NMOS_TOP = 1.04
PMOS_BOTTOM = 2.32
PMOS_TOP = 3.24
NMOS_CONTACT_ROW = 2
PMOS_CONTACT_ROWS = (6, 7)

# gate pad rows
NMOS_PAD_ROW = 3
SHARED_PAD_ROW = 4
PMOS_PAD_ROW = 5

# pin shape and the Metal2 rows of the router
PIN_TOP = 3.53
TOP_ROW = template.TRACKS - 1
METAL2_ROWS = range(1, TOP_ROW + 1)

# Metal2 costs this many times a Metal1 step, and a via this many times the via cost, so that a net
# takes Metal2 only where Metal1 has no way through.
METAL2_PRICE = 4.0

CUT_HALF = RULES["Cnt.a"] / 2
POLY_PAD_HALF = CUT_HALF + RULES["Cnt.d"]
DIFFUSION_REACH = CUT_HALF + RULES["Cnt.c"]
GATE_HALF = RULES["Gat.a"] / 2
METAL1_HALF = RULES["M1.a"] / 2

# spacing between shapes of two slots, by pair of layers
SPACING = {
    ("GatPoly", "GatPoly"): "Gat.b",
    ("GatPoly", "Activ"): "Gat.d",
    ("GatPoly", "DiffCont"): "Cnt.f",
    ("DiffCont", "DiffCont"): "Cnt.b",
    ("DiffCont", "PolyCont"): "Cnt.b",
    ("PolyCont", "PolyCont"): "Cnt.b",
    ("PolyCont", "Activ"): "Cnt.e",
    ("Activ", "Activ"): "Act.b",
    ("Metal1", "Metal1"): "M1.b",
}
EDGE_SPACING = {"Activ": "Act.b", "GatPoly": "Gat.b", "DiffCont": "Cnt.b", "PolyCont": "Cnt.b", "Metal1": "M1.b"}

# A neighbour may leave its pSD band open at the shared edge, as the DMV does over a tap column, so pMOS
# Activ keeps its pSD enclosure from this cell's own band alone.
PMOS_EDGE = RULES["pSD.c"] - template.PSD_SIDE_OVERHANG
TOLERANCE = 1e-6


@dataclass
class Plan:
    """A cell as slots from left to right: diffusion slots and gate slots.

    contacts maps a slot to its (nMOS net, pMOS net), gates maps a slot to its (nMOS gate, pMOS gate),
    and None leaves that side empty. bare names the diffusion of a slot that has no contact, such as the
    node between two series devices. nmos and pmos list the Activ strips as (first slot, last slot).
    Every slot sits at the least x that the rule table allows after the slots before it.

    straps lists contact slots whose nMOS and pMOS contacts are joined straight across on Metal1, exits
    maps (slot, side) to a row that a contact reaches on Metal1 in its own column before it turns, and
    pmos_rows gives the contact rows of a pMOS contact where they are not both of PMOS_CONTACT_ROWS.
    pins maps a pin to (slot, row): the pin takes the track that tracks names for it, or else the free
    track nearest the slot, and runs from the row to the top of the cell. pad_rows moves a gate pad,
    space adds room before a slot, and anchors puts a slot on a track ("track") or at least at an x. bridges maps (slot, side) to (slot, side) of a gate of the
    same net in another slot, with only diffusion slots between: the first gate has no pad, and a poly
    bridge on row 4 joins the two, so that Metal1 can cross it.

    wires maps a net to fixed paths, each a list of grid points (layer, slot, row) that run straight
    along a row or a slot's column, or change layer by a via in place. The router takes each path as a
    terminal of its net and routes the rest around it. Metal2 on a slot's column needs metal2_anywhere,
    and upright_vias turns the Metal1 pad of every via on a gate pad or a strap along y, where the
    columns are closer than the rows.

    lengths maps a gate slot to its channel length where it is longer than Gat.a, on both sides. widths
    maps (slot, side) of a gate to the width of its device where it is narrower than the band. A
    narrow device keeps the part of its band nearest the cell's middle that still holds a contact on the
    inner contact row (row 2 for nMOS, row 6 for pMOS), and the diffusion steps back to the band beside it.

    A row too crowded for the router's fixed net orders is routed by negotiation. rings lists guard rings
    as (left, right, strip left, strip right) in micrometres. sites, when given, is the cell's width.
    """

    name: str
    nmos: list
    pmos: list
    contacts: dict
    gates: dict
    pins: dict
    sites: int = None
    outputs: tuple = ("Y",)
    pad_rows: dict = field(default_factory=dict)
    bare: dict = field(default_factory=dict)
    straps: tuple = ()
    exits: dict = field(default_factory=dict)
    pmos_rows: dict = field(default_factory=dict)
    space: dict = field(default_factory=dict)
    anchors: dict = field(default_factory=dict)
    bridges: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    negotiated: bool = True
    metal2_rows: range = METAL2_ROWS
    metal2_price: float = METAL2_PRICE
    metal2_anywhere: bool = False
    upright_vias: bool = False
    rings: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    lengths: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    owner: object


def on_sites(slots):
    """Anchors that put each slot on its own track, x = slot * 0.48 um."""
    return {slot: snap(slot * template.SITE_WIDTH) for slot in slots}


def placed(plan, first, mirrored=False, nets=None):
    """The devices of a plan moved so that its slot 1 lies at first, or mirrored so that its last slot does.

    nets renames the plan's nets. Returns the slot-keyed fields of a Plan.
    """
    nets = nets or {}
    top = max([*plan.contacts, *plan.gates, *plan.bare])

    def slot(local):
        return first - 1 + (top + 1 - local if mirrored else local)

    def renamed(pair):
        return tuple(None if net is None else nets.get(net, net) for net in pair)

    return {
        "contacts": {slot(local): renamed(pair) for local, pair in plan.contacts.items()},
        "gates": {slot(local): renamed(pair) for local, pair in plan.gates.items()},
        "bare": {slot(local): renamed(pair) for local, pair in plan.bare.items()},
        "pad_rows": {(slot(local), side): row for (local, side), row in plan.pad_rows.items()},
        "nmos": [tuple(sorted((slot(a), slot(b)))) for a, b in plan.nmos],
        "pmos": [tuple(sorted((slot(a), slot(b)))) for a, b in plan.pmos],
        "straps": tuple(slot(local) for local in plan.straps),
        "exits": {(slot(local), side): row for (local, side), row in plan.exits.items()},
        "bridges": {(slot(a), side): (slot(b), other) for (a, side), (b, other) in plan.bridges.items()},
        "pmos_rows": {slot(local): rows for local, rows in plan.pmos_rows.items()},
        "widths": {(slot(local), side): width for (local, side), width in plan.widths.items()},
        "lengths": {slot(local): length for local, length in plan.lengths.items()},
        "space": {slot(local) + 1 if mirrored else slot(local): value for local, value in plan.space.items()},
        "wires": {nets.get(net, net): [[(layer, slot(local), row) for layer, local, row in path] for path in paths]
                  for net, paths in plan.wires.items()},
    }


def joined(parts):
    """Merge the placed parts of several plans, and refuse two parts on one slot."""
    whole = {"contacts": {}, "gates": {}, "bare": {}, "pad_rows": {}, "nmos": [], "pmos": [], "straps": (),
             "exits": {}, "bridges": {}, "pmos_rows": {}, "space": {}, "wires": {}, "widths": {}, "lengths": {}}
    for part in parts:
        for key in ("contacts", "gates", "bare", "pad_rows", "exits", "bridges", "pmos_rows", "widths", "lengths"):
            clash = set(whole[key]) & set(part[key])
            if clash:
                raise ValueError(f"placed plans share {key} at {sorted(clash)}")
            whole[key].update(part[key])
        for key, value in part["space"].items():
            whole["space"][key] = whole["space"].get(key, 0) + value
        for net, paths in part["wires"].items():
            whole["wires"][net] = whole["wires"].get(net, []) + paths
        whole["nmos"] += part["nmos"]
        whole["pmos"] += part["pmos"]
        whole["straps"] += part["straps"]
    return whole


def gate_half(plan, slot):
    """Half the channel length of a gate slot."""
    length = plan.lengths.get(slot, RULES["Gat.a"])
    if length < RULES["Gat.a"] - TOLERANCE:
        raise ValueError(f"{plan.name}: the gate of slot {slot} is {length} um long, under Gat.a")
    return length / 2


def y_of(row):
    return snap(row * template.TRACK_PITCH_Y)


def pad_row(plan, slot, side):
    nmos_gate, pmos_gate = plan.gates[slot]
    if (slot, side) in plan.pad_rows:
        row = plan.pad_rows[(slot, side)]
        if row not in (NMOS_PAD_ROW, SHARED_PAD_ROW, PMOS_PAD_ROW):
            raise ValueError(f"{plan.name}: the pad of slot {slot} is on row {row}, between the device bands "
                             f"there are rows {NMOS_PAD_ROW} to {PMOS_PAD_ROW}")
        return row
    if nmos_gate == pmos_gate:
        return SHARED_PAD_ROW
    return NMOS_PAD_ROW if side == "n" else PMOS_PAD_ROW


def pad_endcap(row):
    """A pad between two routing rows has its Metal1 endcap along y, the others along x."""
    return "y" if row == SHARED_PAD_ROW else "x"


def pad_metal(row):
    """Half width and half height of a gate pad's Metal1."""
    side, cap = CUT_HALF + RULES["M1.c"], CUT_HALF + RULES["M1.c1"]
    return (side, cap) if pad_endcap(row) == "y" else (cap, side)


CONTACT_METAL = (CUT_HALF + RULES["M1.c"], CUT_HALF + RULES["M1.c1"])


def pmos_rows(plan, slot):
    return tuple(plan.pmos_rows.get(slot, PMOS_CONTACT_ROWS))


def exit_rows(plan, slot, side):
    """Rows that a contact's Metal1 holds in its own column, from its contact row to its exit row."""
    if (slot, side) not in plan.exits:
        return []
    net = plan.contacts.get(slot, (None, None))[0 if side == "n" else 1]
    row = plan.exits[(slot, side)]
    if net is None or row not in (NMOS_PAD_ROW, SHARED_PAD_ROW, PMOS_PAD_ROW):
        raise ValueError(f"{plan.name}: the {side} exit of slot {slot} needs a contact and a row from "
                         f"{NMOS_PAD_ROW} to {PMOS_PAD_ROW}")
    start = NMOS_CONTACT_ROW if side == "n" else min(pmos_rows(plan, slot))
    return list(range(min(start, row), max(start, row) + 1))


def strips(plan):
    """Each slot's Activ strip on each side, as {(slot, side): (side, first, last)}."""
    found = {}
    for side, pieces in (("n", plan.nmos), ("p", plan.pmos)):
        for first, last in pieces:
            for slot in range(first, last + 1):
                if (slot, side) in found:
                    raise ValueError(f"{plan.name}: {side} strips overlap at slot {slot}")
                found[(slot, side)] = (side, first, last)
    return found


BRIDGE_ROW = SHARED_PAD_ROW


def bridge_ends(plan):
    """Every gate that a poly bridge reaches, as {(slot, side): net}, after checking each bridge."""
    ends = {}
    for (slot, side), (other, other_side) in sorted(plan.bridges.items()):
        nets = [plan.gates.get(at, (None, None))[0 if end == "n" else 1] for at, end in ((slot, side), (other, other_side))]
        between = [at for at in plan.gates if min(slot, other) < at < max(slot, other)]
        if None in nets or nets[0] != nets[1] or between or slot == other:
            raise ValueError(f"{plan.name}: a poly bridge joins gates of one net in two slots with no gate "
                             f"between; slots {slot} and {other} do not qualify")
        ends[(slot, side)] = ends[(other, other_side)] = nets[0]
    return ends


def gate_pieces(plan, slot):
    """The GatPoly line and pad of each side of a gate slot, as (side, net, line y0, line y1, pad row).

    A gate that a poly bridge starts from has no pad (row None), and every gate that a bridge reaches
    runs on to the bridge row.
    """
    nmos_gate, pmos_gate = plan.gates.get(slot, (None, None))
    if nmos_gate is not None and nmos_gate == pmos_gate:
        row = None if (slot, "n") in plan.bridges else pad_row(plan, slot, "n")
        return [("n", nmos_gate, NMOS_BOTTOM - RULES["Gat.c"], PMOS_TOP + RULES["Gat.c"], row)]
    ends = bridge_ends(plan)
    low, high = y_of(BRIDGE_ROW) - GATE_HALF, y_of(BRIDGE_ROW) + GATE_HALF
    pieces = []
    if nmos_gate is not None:
        row = None if (slot, "n") in plan.bridges else pad_row(plan, slot, "n")
        top = high if row is None else y_of(row) + POLY_PAD_HALF
        if (slot, "n") in ends:
            top = max(top, high)
        pieces.append(("n", nmos_gate, NMOS_BOTTOM - RULES["Gat.c"], top, row))
    if pmos_gate is not None:
        row = None if (slot, "p") in plan.bridges else pad_row(plan, slot, "p")
        bottom = low if row is None else y_of(row) - POLY_PAD_HALF
        if (slot, "p") in ends:
            bottom = min(bottom, low)
        pieces.append(("p", pmos_gate, bottom, PMOS_TOP + RULES["Gat.c"], row))
    if len(pieces) == 2 and pieces[1][2] - pieces[0][3] < RULES["Gat.b"] - TOLERANCE:
        raise ValueError(f"{plan.name}: the two gates of slot {slot} have pads or bridges on rows "
                         f"{pieces[0][4]} and {pieces[1][4]}, closer than Gat.b")
    return pieces


def slot_shapes(plan, slot, belongs):
    """The shapes of one slot, with x relative to the slot's centre."""
    shapes = []
    bands = {"n": (NMOS_BOTTOM, NMOS_TOP), "p": (PMOS_BOTTOM, PMOS_TOP)}

    # gates with their pads
    for side, net, y0, y1, row in gate_pieces(plan, slot):
        shapes.append(Shape("GatPoly", -gate_half(plan, slot), y0, gate_half(plan, slot), y1, slot))
        if row is None:
            continue
        y = y_of(row)
        hx, hy = pad_metal(row)
        shapes += [Shape("GatPoly", -POLY_PAD_HALF, y - POLY_PAD_HALF, POLY_PAD_HALF, y + POLY_PAD_HALF, slot),
                   Shape("PolyCont", -CUT_HALF, y - CUT_HALF, CUT_HALF, y + CUT_HALF, net),
                   Shape("Metal1", -hx, y - hy, hx, y + hy, net)]
    gated = plan.gates.get(slot, (None, None))

    # diffusion contacts, straps and rail straps
    nmos_net, pmos_net = plan.contacts.get(slot, (None, None))
    hx, hy = CONTACT_METAL
    for side, net, rows in (("n", nmos_net, (NMOS_CONTACT_ROW,)), ("p", pmos_net, pmos_rows(plan, slot))):
        if net is None:
            continue
        for row in rows:
            y = y_of(row)
            shapes += [Shape("DiffCont", -CUT_HALF, y - CUT_HALF, CUT_HALF, y + CUT_HALF, net),
                       Shape("Metal1", -hx, y - hy, hx, y + hy, net)]
        low, high = y_of(min(rows)), y_of(max(rows))
        if net == "VSS":
            low = template.VSS_RAIL_Y
        if net == "VDD":
            high = template.VDD_RAIL_Y
        shapes.append(Shape("Metal1", -METAL1_HALF, low, METAL1_HALF, high, net))
    if slot in plan.straps:
        shapes.append(Shape("Metal1", -METAL1_HALF, y_of(NMOS_CONTACT_ROW), METAL1_HALF,
                            y_of(min(pmos_rows(plan, slot))), nmos_net))
    for side, net in (("n", nmos_net), ("p", pmos_net)):
        rows = exit_rows(plan, slot, side)
        if rows:
            shapes.append(Shape("Metal1", -METAL1_HALF, y_of(min(rows)) - METAL1_HALF, METAL1_HALF,
                                y_of(max(rows)) + METAL1_HALF, net))

    # diffusion of each strip through the slot
    for side in ("n", "p"):
        strip = belongs.get((slot, side))
        if strip is None:
            continue
        if gated[0 if side == "n" else 1] is not None:
            half = gate_half(plan, slot)
        elif (nmos_net, pmos_net)[0 if side == "n" else 1] is not None:
            half = DIFFUSION_REACH
        else:
            half = 0.0
        shapes.append(Shape("Activ", -half, bands[side][0], half, bands[side][1], strip))
    return shapes


def exempt(a, b, gate_strips):
    """True when two shapes of different slots need no spacing between them."""
    if a.layer == b.layer == "Metal1" or a.layer == b.layer == "Activ":
        return a.owner == b.owner
    if a.layer == b.layer == "GatPoly":
        return a.owner == b.owner
    if {a.layer, b.layer} == {"GatPoly", "Activ"}:
        gate, activ = (a, b) if a.layer == "GatPoly" else (b, a)
        return activ.owner in gate_strips.get(gate.owner, ())
    return False


def needed(left, right, gate_strips):
    """Least distance between the centres of two slots, from their shapes."""
    least = 0.0
    for a in left:
        for b in right:
            rule = SPACING.get((a.layer, b.layer)) or SPACING.get((b.layer, a.layer))
            if rule is None or exempt(a, b, gate_strips):
                continue
            space = RULES[rule]
            if min(a.y1, b.y1) - max(a.y0, b.y0) > -space + TOLERANCE:
                least = max(least, a.x1 + space - b.x0)
    return least


def edge_margin(shape):
    """Least distance from a shape to a side edge of the cell."""
    margin = RULES[EDGE_SPACING[shape.layer]] / 2
    if shape.layer == "Activ" and shape.owner[0] == "p":
        margin = max(margin, PMOS_EDGE)
    return margin


def ceil_grid(value):
    return snap(math.ceil(value / template.GRID - TOLERANCE) * template.GRID)


def positions(plan):
    """x of every slot, each at the least distance from the slots before it, and the cell's sites."""
    belongs = strips(plan)
    slots = sorted({*plan.contacts, *plan.gates, *plan.bare, *(slot for slot, _ in belongs)})
    shapes = {slot: slot_shapes(plan, slot, belongs) for slot in slots}
    gate_strips = {slot: {belongs[(slot, side)] for side in ("n", "p") if (slot, side) in belongs} for slot in slots}
    for side, pieces in (("n", plan.nmos), ("p", plan.pmos)):
        index = 0 if side == "n" else 1
        for first, last in pieces:
            for end in (first, last):
                if plan.contacts.get(end, (None, None))[index] is None:
                    raise ValueError(f"{plan.name}: the {side} strip from slot {first} to {last} must end on a contact")

    # place the slots from the left edge
    xs = {}
    for slot in slots:
        x = max([edge_margin(shape) - shape.x0 for shape in shapes[slot]] + [0.0])
        for other, at in xs.items():
            x = max(x, at + needed(shapes[other], shapes[slot], gate_strips))
        x = ceil_grid(x + plan.space.get(slot, 0.0))
        anchor = plan.anchors.get(slot)
        if anchor == "track":
            x = snap(math.ceil(x / template.SITE_WIDTH - TOLERANCE) * template.SITE_WIDTH)
        elif anchor is not None:
            x = ceil_grid(max(x, anchor))
        xs[slot] = x

    # centre the slots that hold no shape between their neighbours
    for index, slot in enumerate(slots):
        if not any(shape.x1 > shape.x0 for shape in shapes[slot]) and 0 < index < len(slots) - 1:
            xs[slot] = snap((xs[slots[index - 1]] + xs[slots[index + 1]]) / 2)

    # size the cell
    right = max(xs[slot] + shape.x1 + edge_margin(shape) for slot in slots for shape in shapes[slot])
    sites = math.ceil(right / template.SITE_WIDTH - TOLERANCE)
    if plan.sites is not None:
        if plan.sites < sites:
            raise ValueError(f"{plan.name}: the slots need {sites} sites, the plan gives {plan.sites}")
        sites = plan.sites
    return xs, sites


def device_band(plan, slot, side):
    """The Activ band under a gate: the strip's own, or for a narrower device the part of the band nearest the
    cell's middle that still encloses a contact on the inner contact row, when the width allows it."""
    bottom, top = (NMOS_BOTTOM, NMOS_TOP) if side == "n" else (PMOS_BOTTOM, PMOS_TOP)
    width = plan.widths.get((slot, side))
    if width is None:
        return None
    if not RULES["Act.a"] - TOLERANCE <= width <= top - bottom + TOLERANCE:
        raise ValueError(f"{plan.name}: the {side} device of slot {slot} is {width} um wide, outside Act.a to "
                         f"the band's {top - bottom:.2f} um")
    reach = CUT_HALF + RULES["Cnt.c"]
    if side == "n":
        low = y_of(NMOS_CONTACT_ROW) - reach
        start = min(top - width, low) if width >= 2 * reach - TOLERANCE else top - width
        return snap(start), snap(start + width)
    high = y_of(min(PMOS_CONTACT_ROWS)) + reach
    end = max(bottom + width, high) if width >= 2 * reach - TOLERANCE else bottom + width
    return snap(end - width), snap(end)


def draw_strip(cell, plan, xs, side, first, last):
    """Draw one Activ strip of the plan with its gates and contacts."""
    index = 0 if side == "n" else 1
    bottom, top = (NMOS_BOTTOM, NMOS_TOP) if side == "n" else (PMOS_BOTTOM, PMOS_TOP)
    gates, nets, current, contacts, bands, lengths = [], [], set(), [], [], []
    for slot in range(first, last + 1):
        gate = plan.gates.get(slot, (None, None))[index]
        net = plan.contacts.get(slot, (None, None))[index]
        bare = plan.bare.get(slot, (None, None))[index]
        if gate is not None:
            gates.append((xs[slot], gate))
            bands.append(device_band(plan, slot, side))
            lengths.append(2 * gate_half(plan, slot))
            nets.append(current)
            current = set()
        elif net is not None:
            current.add(net)
            rows = (NMOS_CONTACT_ROW,) if side == "n" else pmos_rows(plan, slot)
            contacts += [(xs[slot], y_of(row)) for row in rows]
        elif bare is not None:
            current.add(bare)
    nets.append(current)
    for piece in nets:
        if len(piece) != 1:
            raise ValueError(f"{plan.name}: a {side} diffusion piece between slots {first} and {last} "
                             f"has nets {sorted(piece)}, expected exactly one")
    try:
        primitives.mos(cell, "nmos" if side == "n" else "pmos", xs[first] - DIFFUSION_REACH,
                       xs[last] + DIFFUSION_REACH, bottom, top, gates, [piece.pop() for piece in nets], contacts, bands,
                       lengths)
    except ValueError as error:
        raise ValueError(f"{plan.name}: {error}") from None


class Columns:
    """The router's columns: every slot and every track, merged where they share an x."""

    def __init__(self, xs, sites):
        places = sorted({*xs.values(), *template.pin_tracks(sites)})
        self.index = {x: number for number, x in enumerate(places)}
        self.xs = {number: x for x, number in self.index.items()}
        self.slot = {slot: self.index[x] for slot, x in xs.items()}
        self.tracks = {k: self.index[x] for k, x in enumerate(template.pin_tracks(sites), 1)}

    def nearest_track(self, x, taken=()):
        free = [k for k in self.tracks if k not in taken]
        if not free:
            raise ValueError("every track already holds a pin")
        return min(free, key=lambda k: (abs(k * template.SITE_WIDTH - x), k))


def draw_gates(cell, plan, xs, columns, grid, terminals):
    """Join each gate to its poly pad, and list the pads as routing terminals."""
    for slot in sorted(plan.gates):
        x = xs[slot]
        for side, net, y0, y1, row in gate_pieces(plan, slot):
            primitives.gate(cell, x, y0, y1, 2 * gate_half(plan, slot))
            if row is None:
                continue
            primitives.poly_contact(cell, x, y_of(row), endcap=pad_endcap(row))
            node = (METAL1, columns.slot[slot], row)
            grid.pads[node] = pad_metal(row)
            terminals.setdefault(net, []).append({node})

    # draw the poly bridges
    y = y_of(BRIDGE_ROW)
    for (slot, _), (other, _) in sorted(plan.bridges.items()):
        (left, left_slot), (right, right_slot) = sorted(((xs[slot], slot), (xs[other], other)))
        cell.rect("GatPoly", left - gate_half(plan, left_slot), y - GATE_HALF, right + gate_half(plan, right_slot),
                  y + GATE_HALF)


def draw_contacts(cell, plan, xs, columns, grid, terminals):
    """Strap supply contacts to their rails and straps across, and list the other contacts as terminals."""
    half = METAL1_HALF
    for slot, nets in sorted(plan.contacts.items()):
        x, column = xs[slot], columns.slot[slot]
        groups = {}
        for side, net in zip(("n", "p"), nets):
            if net is None:
                continue

            # claim the contact pads
            rows = (NMOS_CONTACT_ROW,) if side == "n" else pmos_rows(plan, slot)
            pads = [(METAL1, column, row) for row in rows]
            for node in pads:
                grid.claim(node, net)
                grid.pads[node] = CONTACT_METAL

            # run on to the rail or to the exit row
            nodes = list(pads)
            if net == "VSS":
                cell.rect("Metal1", x - half, template.VSS_RAIL_Y, x + half, y_of(NMOS_CONTACT_ROW))
            if net == "VDD":
                nodes += [(METAL1, column, row) for row in range(max(rows) + 1, max(cellroute.METAL1_ROWS) + 1)]
                cell.rect("Metal1", x - half, y_of(max(rows)), x + half, template.VDD_RAIL_Y)
            nodes = sorted(set(nodes) | {(METAL1, column, row) for row in exit_rows(plan, slot, side)})
            for a, b in zip(nodes, nodes[1:]):
                grid.join(a, b, net)
            groups[side] = (net, set(nodes))

        # join the two sides of a strap
        if slot in plan.straps:
            if nets[0] != nets[1] or nets[0] is None:
                raise ValueError(f"{plan.name}: slot {slot} is strapped across nets {nets[0]} and {nets[1]}")
            nodes = [(METAL1, column, row) for row in range(NMOS_CONTACT_ROW, min(pmos_rows(plan, slot)) + 1)]
            for a, b in zip(nodes, nodes[1:]):
                grid.join(a, b, nets[0])
            if plan.upright_vias:
                for node in nodes:
                    grid.pads.setdefault(node, (METAL1_HALF, METAL1_HALF))
            groups = {"n": (nets[0], set(nodes) | groups["n"][1] | groups["p"][1])}
        for net, group in groups.values():
            if net not in cellroute.SUPPLIES:
                terminals.setdefault(net, []).append(group)


def draw_pins(cell, plan, xs, columns, grid, terminals):
    """Put each pin on the free track nearest its slot, from its lowest row to the top.

    Pins take their tracks in the plan's order. The router drops each pin to Metal1 by a Via1 on any row
    that the pin covers.
    """
    cap = RULES["V1.a"] / 2 + RULES["M2.c1"]
    half = template.PIN_WIDTH / 2
    held, areas = {}, {}
    for name, (slot, lowest) in plan.pins.items():
        k = plan.tracks.get(name)
        if k is not None and (k not in columns.tracks or k in held):
            raise ValueError(f"{plan.name}: pin {name} is given track {k}, which is not a free track of the cell")
        try:
            k = columns.nearest_track(xs[slot], held) if k is None else k
        except ValueError as error:
            raise ValueError(f"{plan.name}: no track for pin {name}: {error}") from None
        held[k] = name
        column = columns.tracks[k]
        metal2 = [(METAL2, column, row) for row in range(lowest, max(plan.metal2_rows) + 1)]
        if lowest not in cellroute.METAL1_ROWS:
            raise ValueError(f"{plan.name}: pin {name} starts on row {lowest}, where no Via1 can reach it")
        for node in metal2:
            grid.claim(node, name)
            grid.tall.add((column, node[2]))
        for a, b in zip(metal2, metal2[1:]):
            grid.join(a, b, name)
        grid.blocked.add((METAL2, column, lowest - 1))
        terminals.setdefault(name, []).append(set(metal2))
        x = snap(k * template.SITE_WIDTH)
        box = cell.rect("Metal2", x - half, y_of(lowest) - cap, x + half, PIN_TOP)
        area = (box[2] - box[0]) * (box[3] - box[1])
        if area < RULES["M2.d"] - TOLERANCE:
            raise ValueError(f"{plan.name}: pin {name} covers {area:.4f} um2, under M2.d")
        areas.update((node, area) for node in metal2)
        direction = "OUTPUT" if name in plan.outputs else "INPUT"
        cell.pin(name, direction, "Metal2", box)
    return held, areas


def draw_wires(plan, columns, grid, terminals):
    """Claim the plan's fixed wires on the grid, and list each path as a terminal of its net."""
    for net, paths in sorted(plan.wires.items()):
        for path in paths:
            nodes = []
            for start, end in zip(path, path[1:]):
                (layer, slot, row), (other_layer, other_slot, other_row) = start, end
                if slot not in columns.slot or other_slot not in columns.slot:
                    raise ValueError(f"{plan.name}: a wire of {net} names a slot that the plan does not hold")
                a = (layer, columns.slot[slot], row)
                b = (other_layer, columns.slot[other_slot], other_row)
                if not grid.exists(a) or not grid.exists(b):
                    raise ValueError(f"{plan.name}: a wire of {net} leaves the grid at {start} or {end}")
                if layer != other_layer:
                    if a[1:] != b[1:]:
                        raise ValueError(f"{plan.name}: a via of {net} from {start} to {end} moves")
                    grid.claim(a, net)
                    grid.claim(b, net)
                    grid.vias[(a[1], a[2])] = net
                    nodes += [a, b]
                    continue
                if a[1] != b[1] and a[2] != b[2]:
                    raise ValueError(f"{plan.name}: a wire of {net} from {start} to {end} is not straight")
                steps = [a]
                while steps[-1] != b:
                    _, k, j = steps[-1]
                    if k != b[1]:
                        before, after = grid.along[(layer, k)]
                        k = after if b[1] > k else before
                    else:
                        j += 1 if b[2] > j else -1
                    steps.append((layer, k, j))
                for first, second in zip(steps, steps[1:]):
                    grid.join(first, second, net)
                nodes += steps
            terminals.setdefault(net, []).append(set(nodes))


def draw_routes(cell, grid):
    """Draw the routed wires, the pads that the router grew and the vias, with a tall Metal2 pad where
    a via lies inside a pin."""
    widths = {METAL1: RULES["M1.a"], METAL2: RULES["M2.a"]}
    names = {METAL1: "Metal1", METAL2: "Metal2"}
    for a, b in sorted(grid.edges):
        primitives.wire(cell, names[a[0]], [grid.xy(a), grid.xy(b)], width=widths[a[0]])
    for node, (hx, hy) in sorted(grid.grown.items()):
        x, y = grid.xy(node)
        cell.rect(names[node[0]], x - hx, y - hy, x + hx, y + hy)
    for (column, row), _ in sorted(grid.vias.items()):
        x, y = grid.xy((METAL1, column, row))
        below = "y" if grid.upright((METAL1, column, row)) else "x"
        above = "y" if grid.upright((METAL2, column, row)) else "x"
        primitives.via1(cell, x, y, below=below, above=above)


def close_notches(cell, grid):
    """Fill every gap narrower than M1.b within the Metal1 of one net.

    A pad taller or wider than the wire beside it leaves a slot between itself and the next wire of its
    net, which the kit's deck reports as a notch. The net of each merged piece comes from the grid nodes
    inside it, and a piece that holds two nets stops the build.
    """
    layer, datatype = LAYERS["Metal1"]
    drawn = [polygon for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    nodes = [(grid.xy(node), net) for node, net in grid.owner.items() if node[0] == METAL1]
    by_net = {}
    for index, piece in enumerate(gdstk.boolean(drawn, [], "or", precision=1e-4)):
        nets = {net for point, net in nodes if piece.contain(point)}
        if len(nets) > 1:
            raise ValueError(f"{cell.name}: one piece of Metal1 joins {', '.join(sorted(nets))}")
        by_net.setdefault(nets.pop() if nets else index, []).append(piece)

    # close each net's metal by half the spacing
    cell.gds.remove(*drawn)
    reach = RULES["M1.b"] / 2
    for key in sorted(by_net, key=str):
        grown = gdstk.offset(by_net[key], reach, join="miter", precision=1e-4)
        cell.gds.add(*gdstk.offset(grown, -reach, join="miter", precision=1e-4, layer=layer, datatype=datatype))


def merge_terminals(groups):
    """Merge terminal groups that share a node."""
    merged = []
    for group in groups:
        group = set(group)
        for other in [other for other in merged if other & group]:
            merged.remove(other)
            group |= other
        merged.append(group)
    return merged


def build(plan):
    """Draw a column cell, route it and return the finished canvas."""
    xs, sites = positions(plan)
    cell = Cell(plan.name, sites)
    columns = Columns(xs, sites)
    metal2_columns = columns.xs if plan.metal2_anywhere else columns.tracks.values()
    grid = cellroute.Grid(sites, plan.metal2_rows, xs=columns.xs, metal2_columns=metal2_columns,
                          metal2_price=plan.metal2_price, upright_pads=plan.upright_vias)
    terminals = {}

    # draw devices
    for slot, side in plan.widths:
        if plan.gates.get(slot, (None, None))[0 if side == "n" else 1] is None:
            raise ValueError(f"{plan.name}: a width is given for the {side} device of slot {slot}, which has no gate")
    for slot in plan.lengths:
        if slot not in plan.gates:
            raise ValueError(f"{plan.name}: a length is given for slot {slot}, which has no gate")
    for first, last in plan.nmos:
        draw_strip(cell, plan, xs, "n", first, last)
    for first, last in plan.pmos:
        draw_strip(cell, plan, xs, "p", first, last)
    draw_gates(cell, plan, xs, columns, grid, terminals)
    draw_contacts(cell, plan, xs, columns, grid, terminals)
    pins, pin_areas = draw_pins(cell, plan, xs, columns, grid, terminals)
    devices = {net: len(groups) for net, groups in terminals.items()}
    draw_wires(plan, columns, grid, terminals)

    # route the signal nets
    nets = {net: merge_terminals(groups) for net, groups in sorted(terminals.items())}
    single = [net for net, groups in nets.items()
              if len(groups) < 2 and net not in plan.pins and devices.get(net, 0) < 2]
    if single:
        raise cellroute.RouteError(f"{plan.name}: nets with one terminal: {', '.join(single)}")

    # Leave out nets that the fixed wires join completely, which need no routing
    nets = {net: groups for net, groups in nets.items() if len(groups) > 1 or net in plan.pins}

    def pin_area(layer, nodes):
        """Give a pin's Metal2 piece the area of its drawn pin, which the grid does not hold."""
        return max([pin_areas[node] for node in nodes if node in pin_areas] + [0.0])

    if plan.negotiated:
        routed, order = cellroute.negotiate(grid, nets, extra=pin_area)
    else:
        routed, order = cellroute.route(grid, nets, fed=cellroute.SUPPLIES, extra=pin_area)
    cell.route_order = order
    draw_routes(cell, routed)
    cell.slots = xs
    cell.grid = routed

    # finish the frame
    gaps = []
    for ring in plan.rings:
        gaps += primitives.guard_ring(cell, *ring)
    primitives.rails(cell)
    close_notches(cell, routed)
    primitives.wells(cell, gaps)
    cell.boundary()
    return cell
