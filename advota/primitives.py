# Layout primitives

import math

from advota import template
from advota.rules import RULES

snap = template.snap

# guard ring columns
RING_COLUMN_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
RING_NTAP_BOTTOM = template.NWELL_BOTTOM + RULES["NW.e"]

# Stop the ptap column a pSD space (pSD.b) below the 1.66 um pSD band edge of kit cells such as
# sg13g2_dfrbpq_1, because such a cell can abut the ring column at the cell edge.
RING_PTAP_TOP = 1.32


def half(value):
    return value / 2.0


def cut(cell, layer_name, x, y, size):
    h = half(size)
    return cell.rect(layer_name, x - h, y - h, x + h, y + h)


def contact(cell, x, y, metal=True, endcap="y"):
    """One Cont cut centred on (x, y), with its Metal1 pad."""
    size = RULES["Cnt.a"]
    cut(cell, "Cont", x, y, size)
    if metal:
        side = RULES["M1.c"]
        cap = RULES["M1.c1"]
        dx, dy = (side, cap) if endcap == "y" else (cap, side)
        cell.rect("Metal1", x - half(size) - dx, y - half(size) - dy, x + half(size) + dx, y + half(size) + dy)


def poly_contact(cell, x, y, endcap="x"):
    """A Cont on a GatPoly landing pad, with its Metal1 pad."""
    size = RULES["Cnt.a"]
    enclosure = RULES["Cnt.d"]
    h = half(size) + enclosure
    cell.rect("GatPoly", x - h, y - h, x + h, y + h)
    contact(cell, x, y, endcap=endcap)


def via1(cell, x, y, below="x", above="y"):
    """One Via1 cut with Metal1 and Metal2 pads; the endcap of each pad lies along the given axis."""
    size = RULES["V1.a"]
    _stack(cell, "Via1", x, y, size, ("Metal1", RULES["V1.c"], RULES["V1.c1"], below),
           ("Metal2", RULES["M2.c"], RULES["M2.c1"], above))


def via2(cell, x, y, below="y", above="x"):
    """One Via2 cut with Metal2 and Metal3 pads."""
    size = RULES["V2.a"]
    _stack(cell, "Via2", x, y, size, ("Metal2", RULES["V2.c"], RULES["V2.c1"], below),
           ("Metal3", RULES["M3.c"], RULES["M3.c1"], above))


def _stack(cell, cut_layer, x, y, size, *pads):
    cut(cell, cut_layer, x, y, size)
    for layer_name, side, cap, axis in pads:
        dx, dy = (cap, side) if axis == "x" else (side, cap)
        h = half(size)
        cell.rect(layer_name, x - h - dx, y - h - dy, x + h + dx, y + h + dy)


def wire(cell, layer_name, points, width=None):
    """A Manhattan path of rectangles, square-ended by half its width."""
    width = width or RULES["M1.a" if layer_name == "Metal1" else "M2.a"]
    h = half(width)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire on {layer_name} from {(x0, y0)} to {(x1, y1)} is not Manhattan")
        cell.rect(layer_name, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def gate(cell, x, y0, y1, length=None):
    """A straight GatPoly gate from y0 to y1, of minimum length unless a length is given."""
    h = half(length or RULES["Gat.a"])
    cell.rect("GatPoly", x - h, y0, x + h, y1)


def mos(cell, kind, left, right, bottom, top, gates, nets, contacts=(), bands=None, lengths=None):
    """One Activ strip from left to right with straight gates across it and contacts on its diffusion.

    gates lists (x, gate net) of each finger, nets gives the net of each diffusion piece from left to
    right, one more than the gates, and contacts lists the (x, y) centre of each diffusion contact.
    bands gives the (bottom, top) of the Activ under each gate, None for the strip's own, so that a device
    can be narrower than its strip, and lengths the channel length of each gate, None for Gat.a. Each
    piece goes in the sidecar. pMOS strips are covered by the template's pSD band.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown device kind {kind}")
    if len(nets) != len(gates) + 1:
        raise ValueError(f"{kind} strip at x={left} has {len(gates)} gates and {len(nets)} diffusion nets")
    bands = [band or (bottom, top) for band in (bands or [None] * len(gates))]
    if len(bands) != len(gates):
        raise ValueError(f"{kind} strip at x={left} has {len(gates)} gates and {len(bands)} bands")
    for band in bands:
        if not bottom - 1e-9 <= band[0] < band[1] <= top + 1e-9 or band[1] - band[0] < RULES["Act.a"] - 1e-9:
            raise ValueError(f"{kind} strip at x={left}: the band {band} lies outside {bottom} to {top} or is "
                             f"narrower than Act.a")
    lengths = [length or RULES["Gat.a"] for length in (lengths or [None] * len(gates))]
    if len(lengths) != len(gates) or min(lengths, default=RULES["Gat.a"]) < RULES["Gat.a"] - 1e-9:
        raise ValueError(f"{kind} strip at x={left}: {len(lengths)} channel lengths for {len(gates)} gates, "
                         f"each at least Gat.a")
    side = kind[0]

    # split the strip at the gate edges
    edges = [left]
    for (x, _), length in zip(gates, lengths):
        edges += [x - half(length), x + half(length)]
    edges.append(right)
    spans = list(zip(edges, edges[1:]))
    if any(x1 - x0 <= 0 for x0, x1 in spans):
        raise ValueError(f"{kind} strip at x={left}: gates overlap or leave the strip")

    # draw each channel on its own band, and each diffusion piece with a step where its gates differ
    pieces = []
    for index, (x0, x1) in enumerate(spans):
        if index % 2:
            band = bands[index // 2]
            box = cell.rect("Activ", x0, band[0], x1, band[1])
            cell.activ.append({"net": None, "gate": gates[index // 2][1], "side": side, "rect": list(box)})
            continue
        number = index // 2
        before = bands[max(number - 1, 0)]
        after = bands[min(number, len(bands) - 1)]
        rects = [(x0, x1, *before)] if before == after else stepped(kind, x0, x1, before, after)
        for rect_x0, rect_x1, y0, y1 in rects:
            cell.activ_rect(nets[number], rect_x0, y0, rect_x1, y1)
            cell.activ[-1]["side"] = side
        pieces.append(rects)

    # draw the gates and contacts, each contact enclosed by its piece
    for (x, _), length in zip(gates, lengths):
        gate(cell, x, bottom - RULES["Gat.c"], top + RULES["Gat.c"], length)
    reach = half(RULES["Cnt.a"]) + RULES["Cnt.c"]
    for x, y in contacts:
        piece = [rects for rects in pieces if rects[0][0] - 1e-9 <= x <= rects[-1][1] + 1e-9]
        touched = [rect for rects in piece for rect in rects if rect[0] < x + reach - 1e-9 and x - reach + 1e-9 < rect[1]]
        inside = piece and piece[0][0][0] - 1e-9 <= x - reach and x + reach <= piece[0][-1][1] + 1e-9
        if not inside or any(not (rect[2] - 1e-9 <= y - reach and y + reach <= rect[3] + 1e-9) for rect in touched):
            raise ValueError(f"{kind} strip at x={left}: the contact at ({x}, {y}) is not enclosed by Cnt.c "
                             f"within its diffusion")
        contact(cell, x, y)


def stepped(kind, x0, x1, before, after):
    """A diffusion piece between gates of two bands, as rectangles (x0, x1, y0, y1).

    The step lies Gat.d past the narrower gate, so that its endcap keeps its space to the wider Activ, and
    the wider gate keeps its drain or source extension (Act.c) on its own band.
    """
    narrow_first = before[1] - before[0] < after[1] - after[0]
    narrow, wide = (before, after) if narrow_first else (after, before)
    if not (wide[0] - 1e-9 <= narrow[0] and narrow[1] <= wide[1] + 1e-9):
        raise ValueError(f"{kind} diffusion from x={x0} to x={x1}: the bands {before} and {after} do not nest")
    grid = template.GRID
    if narrow_first:
        step = snap(math.ceil((x0 + RULES["Gat.d"]) / grid - 1e-6) * grid)
        extension = x1 - step
    else:
        step = snap(math.floor((x1 - RULES["Gat.d"]) / grid + 1e-6) * grid)
        extension = step - x0
    if extension < RULES["Act.c"] - 1e-9:
        raise ValueError(f"{kind} diffusion from x={x0} to x={x1}: a step between bands {before} and {after} "
                         f"leaves the wider gate {extension:.3f} um of diffusion, under Act.c")
    return [(x0, step, *before), (step, x1, *after)]


def tap_strip(cell, kind, x0, x1, y, net):
    """An ntap or ptap strip on a rail's centre line, contacted on the rail contact grid."""
    size = RULES["Cnt.a"]
    enclosure = RULES["Cnt.c"]
    h = half(size) + enclosure
    cell.activ_rect(net, x0, y - h, x1, y + h)
    if kind == "ptap":
        reach = template.TAP_PSD_REACH
        cell.rect("pSD", x0 - template.PSD_SIDE_OVERHANG, y - reach, x1 + template.PSD_SIDE_OVERHANG, y + reach)
    for left in template.rail_contact_xs(cell.width, size):
        if left - enclosure >= x0 - 1e-9 and left + size + enclosure <= x1 + 1e-9:
            cut(cell, "Cont", left + half(size), y, size)


def ntap(cell, x0, x1, net="VDD"):
    tap_strip(cell, "ntap", x0, x1, template.VDD_RAIL_Y, net)


def ptap(cell, x0, x1, net="VSS"):
    tap_strip(cell, "ptap", x0, x1, template.VSS_RAIL_Y, net)


def rails(cell):
    """VDD and VSS rails across the cell, marked as pins."""
    h = half(template.RAIL_WIDTH)
    for name, y, use in (("VSS", template.VSS_RAIL_Y, "GROUND"), ("VDD", template.VDD_RAIL_Y, "POWER")):
        box = cell.rect("Metal1", 0, y - h, cell.width, y + h)
        cell.pin(name, "INOUT", "Metal1", box, use=use)


def wells(cell, gaps=()):
    """NWell and pSD of the template's PMOS band, and the pSD strip along VSS.

    gaps lists x intervals that the pSD band must leave open, such as the ntap columns of a guard ring.
    With gaps, a piece of the band that covers no pMOS Activ is left out.
    """
    side = template.NWELL_SIDE_OVERHANG
    cell.rect("NWell", -side, template.NWELL_BOTTOM, cell.width + side, template.nwell_top())
    side = template.PSD_SIDE_OVERHANG

    # Draw the pSD of a ptap along VSS in every cell, as the kit's cells do, because a one-site kit cell
    # such as sg13g2_fill_1 holds too little pSD there (pSD.k) unless its neighbours continue it.
    reach = template.TAP_PSD_REACH
    cell.rect("pSD", -side, template.VSS_RAIL_Y - reach, cell.width + side, template.VSS_RAIL_Y + reach)
    if not gaps:
        cell.rect("pSD", -side, template.PSD_BOTTOM, cell.width + side, template.PSD_TOP)
        return

    # split the band at the gaps
    pmos = [piece["rect"] for piece in cell.activ if piece.get("side") == "p"]
    edges = [-side] + [value for gap in sorted(gaps) for value in gap] + [cell.width + side]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        if x1 > x0 and any(x0 < rect[0] and rect[2] < x1 for rect in pmos):
            cell.rect("pSD", x0, template.PSD_BOTTOM, x1, template.PSD_TOP)


def guard_ring(cell, left, right, strip_left=None, strip_right=None):
    """A ptap strip under VSS and an ntap strip under VDD, joined at left and right by tap columns.

    In the p-well half each column is ptap and in the NWell half ntap, with the well edge between them,
    because one Activ shape across both would short VDD to VSS through its silicide. The strips run from
    strip_left to strip_right (by default the ring's own span). Returns the x intervals that the PMOS pSD
    band must leave open over the ntap columns.
    """
    strip_left = left if strip_left is None else strip_left
    strip_right = right if strip_right is None else strip_right
    ptap(cell, strip_left, strip_right)
    ntap(cell, strip_left, strip_right)

    # draw the tap columns
    strip_half = half(RULES["Cnt.a"]) + RULES["Cnt.c"]
    enclosure = RULES["pSD.c1"]
    gaps = []
    for x0 in (left, right - RING_COLUMN_WIDTH):
        x1 = x0 + RING_COLUMN_WIDTH
        cell.activ_rect("VSS", x0, template.VSS_RAIL_Y + strip_half, x1, RING_PTAP_TOP)
        cell.rect("pSD", x0 - enclosure, template.VSS_RAIL_Y, x1 + enclosure, RING_PTAP_TOP + enclosure)
        cell.activ_rect("VDD", x0, RING_NTAP_BOTTOM, x1, template.VDD_RAIL_Y - strip_half)
        gaps.append((snap(x0 - RULES["pSD.d1"]), snap(x1 + RULES["pSD.d1"])))
    return gaps
