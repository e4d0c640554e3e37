# Column cell compiler

from dataclasses import dataclass, field

from advota import cellroute, primitives, template
from advota.cells.base import Cell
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

# pin shape
PIN_TOP = 3.53


@dataclass
class Plan:
    """A cell as columns: diffusion contacts and gates on alternate tracks.

    contacts maps a column to its (nMOS net, pMOS net), gates maps a column to its (nMOS gate, pMOS gate),
    and None leaves that side empty. bare names the diffusion of a column that has no contact, such as the
    node between two series devices. nmos and pmos list the Activ strips as (first column, last column).

    A row too crowded for the router's fixed net orders is routed by negotiation, and may open more
    Metal2 rows. rings lists guard rings as (left, right, strip left, strip right) in micrometres.
    """

    name: str
    sites: int
    nmos: list
    pmos: list
    contacts: dict
    gates: dict
    pins: dict
    outputs: tuple = ("Y",)
    pad_rows: dict = field(default_factory=dict)
    bare: dict = field(default_factory=dict)
    negotiated: bool = False
    metal2_rows: range = cellroute.METAL2_ROWS
    rings: list = field(default_factory=list)


def placed(plan, first, mirrored=False, nets=None):
    """The devices of a plan moved so that its column 1 lies at first, or mirrored so that its last column does.

    nets renames the plan's nets. Returns the contacts, gates, bare, pad_rows, nmos and pmos of a Plan.
    """
    nets = nets or {}
    top = max([*plan.contacts, *plan.gates, *plan.bare])

    def column(local):
        return first - 1 + (top + 1 - local if mirrored else local)

    def renamed(pair):
        return tuple(None if net is None else nets.get(net, net) for net in pair)

    return {
        "contacts": {column(local): renamed(pair) for local, pair in plan.contacts.items()},
        "gates": {column(local): renamed(pair) for local, pair in plan.gates.items()},
        "bare": {column(local): renamed(pair) for local, pair in plan.bare.items()},
        "pad_rows": {(column(local), side): row for (local, side), row in plan.pad_rows.items()},
        "nmos": [tuple(sorted((column(a), column(b)))) for a, b in plan.nmos],
        "pmos": [tuple(sorted((column(a), column(b)))) for a, b in plan.pmos],
    }


def joined(parts):
    """Merge the placed parts of several plans, and refuse two parts on one column."""
    whole = {"contacts": {}, "gates": {}, "bare": {}, "pad_rows": {}, "nmos": [], "pmos": []}
    for part in parts:
        for key in ("contacts", "gates", "bare", "pad_rows"):
            clash = set(whole[key]) & set(part[key])
            if clash:
                raise ValueError(f"placed plans share {key} at {sorted(clash)}")
            whole[key].update(part[key])
        whole["nmos"] += part["nmos"]
        whole["pmos"] += part["pmos"]
    return whole


def x_of(column):
    return snap(column * template.SITE_WIDTH)


def y_of(row):
    return snap(row * template.TRACK_PITCH_Y)


def draw_strip(cell, plan, side, first, last):
    """Draw one Activ strip of the plan with its gates and contacts."""
    index = 0 if side == "n" else 1
    bottom, top = (NMOS_BOTTOM, NMOS_TOP) if side == "n" else (PMOS_BOTTOM, PMOS_TOP)
    rows = (NMOS_CONTACT_ROW,) if side == "n" else PMOS_CONTACT_ROWS
    reach = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    gates, nets, current, contacts = [], [], set(), []
    for column in range(first, last + 1):
        gate = plan.gates.get(column, (None, None))[index]
        net = plan.contacts.get(column, (None, None))[index]
        bare = plan.bare.get(column, (None, None))[index]
        if gate is not None:
            gates.append((x_of(column), gate))
            nets.append(current)
            current = set()
        elif net is not None:
            current.add(net)
            contacts += [(x_of(column), y_of(row)) for row in rows]
        elif bare is not None:
            current.add(bare)
    nets.append(current)
    for piece in nets:
        if len(piece) != 1:
            raise ValueError(f"{plan.name}: a {side} diffusion piece between columns {first} and {last} "
                             f"has nets {sorted(piece)}, expected exactly one")
    primitives.mos(cell, "nmos" if side == "n" else "pmos", x_of(first) - reach, x_of(last) + reach,
                   bottom, top, gates, [piece.pop() for piece in nets], contacts)


def pad_row(plan, column, side):
    nmos_gate, pmos_gate = plan.gates[column]
    if (column, side) in plan.pad_rows:
        return plan.pad_rows[(column, side)]
    if nmos_gate == pmos_gate:
        return SHARED_PAD_ROW
    return NMOS_PAD_ROW if side == "n" else PMOS_PAD_ROW


def draw_gates(cell, plan, terminals):
    """Join each gate to its poly pad, and list the pads as routing terminals."""
    pad_half = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    for column, (nmos_gate, pmos_gate) in sorted(plan.gates.items()):
        x = x_of(column)
        shared = nmos_gate is not None and nmos_gate == pmos_gate
        for side, net in (("n", nmos_gate), ("p", pmos_gate)):
            if net is None or (shared and side == "p"):
                continue
            row = pad_row(plan, column, side)
            y = y_of(row)
            if shared:
                primitives.gate(cell, x, NMOS_TOP, PMOS_BOTTOM)
            elif side == "n":
                primitives.gate(cell, x, NMOS_TOP, y + pad_half)
            else:
                primitives.gate(cell, x, y - pad_half, PMOS_BOTTOM)
            primitives.poly_contact(cell, x, y)
            terminals.setdefault(net, []).append({(cellroute.METAL1, column, row)})


def draw_contacts(cell, plan, grid, terminals):
    """Strap supply contacts to their rails, and list the other contacts as terminals."""
    half = RULES["M1.a"] / 2
    for column, (nmos_net, pmos_net) in sorted(plan.contacts.items()):
        x = x_of(column)
        if nmos_net is not None:
            node = (cellroute.METAL1, column, NMOS_CONTACT_ROW)
            grid.claim(node, nmos_net)
            if nmos_net == "VSS":
                cell.rect("Metal1", x - half, template.VSS_RAIL_Y, x + half, y_of(NMOS_CONTACT_ROW))
            else:
                terminals.setdefault(nmos_net, []).append({node})
        if pmos_net is not None:
            nodes = [(cellroute.METAL1, column, row) for row in PMOS_CONTACT_ROWS]
            grid.join(nodes[0], nodes[1], pmos_net)
            if pmos_net == "VDD":
                cell.rect("Metal1", x - half, y_of(PMOS_CONTACT_ROWS[-1]), x + half, template.VDD_RAIL_Y)
            else:
                terminals.setdefault(pmos_net, []).append(set(nodes))


def draw_pins(cell, plan, grid, terminals):
    """Put each pin on its own Metal2 track above the top routing row, dropped to Metal1 by a Via1."""
    cap = RULES["V1.a"] / 2 + RULES["M2.c1"]
    half = template.PIN_WIDTH / 2
    for name, column in plan.pins.items():
        node = (cellroute.METAL1, column, cellroute.PIN_ROW)
        x, y = x_of(column), y_of(cellroute.PIN_ROW)
        grid.claim(node, name)
        grid.vias[(column, cellroute.PIN_ROW)] = name
        grid.blocked.add((cellroute.METAL2, column, cellroute.PIN_ROW - 1))
        if cellroute.PIN_ROW in grid.metal2_rows:
            grid.blocked.add((cellroute.METAL2, column, cellroute.PIN_ROW))
        terminals.setdefault(name, []).append({node})
        box = cell.rect("Metal2", x - half, y - cap, x + half, PIN_TOP)
        direction = "OUTPUT" if name in plan.outputs else "INPUT"
        cell.pin(name, direction, "Metal2", box)


def draw_routes(cell, grid, pin_columns=None):
    """Draw the routed wires and vias.

    A via on the pin row gets a tall Metal2 pad where it feeds a pin, on every column unless pin_columns
    names them.
    """
    widths = {cellroute.METAL1: RULES["M1.a"], cellroute.METAL2: RULES["M2.a"]}
    names = {cellroute.METAL1: "Metal1", cellroute.METAL2: "Metal2"}
    for a, b in sorted(grid.edges):
        primitives.wire(cell, names[a[0]], [cellroute.node_xy(a), cellroute.node_xy(b)], width=widths[a[0]])
    for (column, row), _ in sorted(grid.vias.items()):
        x, y = x_of(column), y_of(row)
        if row == cellroute.PIN_ROW and (pin_columns is None or column in pin_columns):
            primitives.via1(cell, x, y, below="x", above="y")
        else:
            primitives.via1(cell, x, y, below="x", above="x")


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
    cell = Cell(plan.name, plan.sites)
    grid = cellroute.Grid(plan.sites, plan.metal2_rows)
    terminals = {}

    # draw devices
    for first, last in plan.nmos:
        draw_strip(cell, plan, "n", first, last)
    for first, last in plan.pmos:
        draw_strip(cell, plan, "p", first, last)
    draw_gates(cell, plan, terminals)
    draw_contacts(cell, plan, grid, terminals)
    draw_pins(cell, plan, grid, terminals)

    # route the signal nets
    nets = {net: merge_terminals(groups) for net, groups in sorted(terminals.items())}
    single = [net for net, groups in nets.items() if len(groups) < 2 and net not in plan.pins]
    if single:
        raise cellroute.RouteError(f"{plan.name}: nets with one terminal: {', '.join(single)}")
    if plan.negotiated:
        routed, order = cellroute.negotiate(grid, nets)
    else:
        routed, order = cellroute.route(grid, nets)
    cell.route_order = order
    draw_routes(cell, routed, set(plan.pins.values()))

    # finish the frame
    gaps = []
    for ring in plan.rings:
        gaps += primitives.guard_ring(cell, *ring)
    primitives.rails(cell)
    primitives.wells(cell, gaps)
    cell.boundary()
    return cell
