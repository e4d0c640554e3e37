# Dual-modular majority voter

import math
from dataclasses import replace

from advota import template
from advota.cellroute import METAL1, METAL2
from advota.primitives import RING_COLUMN_WIDTH
from advota.cells import celem, xmv
from advota.cells.columns import DIFFUSION_REACH, Plan, build, joined, placed, positions
from advota.rules import RULES

snap = template.snap

# Least Activ distance between the two copies, which the SET campaign judges
COPY_SPACING = 8.34

# Room beside an inner ring column: Activ spacing on both sides of the column, and the pSD band opened
# over its ntap with the pMOS enclosure kept
RING_CLEARANCE = max(RULES["Act.b"], RULES["pSD.d1"] + RULES["pSD.c"])

# An outer ring column keeps half the Activ spacing from the cell edge, its ntap keeps pSD.d1 from the
# pSD that a neighbour carries past that edge, and the pSD of its ptap keeps half the pSD spacing, so
# that the cell abuts its own mirror image.
RING_EDGE = max(RULES["Act.b"] / 2, template.PSD_SIDE_OVERHANG + RULES["pSD.d1"], RULES["pSD.b"] / 2 + RULES["pSD.c1"])
OUTER_GAP = RING_EDGE + RING_COLUMN_WIDTH + RING_CLEARANCE

# One voter copy with its output inverter (Y -> YN), in the slots of adv_xmv_1 up to C. The select
# inverter and the output inverter share one supply contact at the end that faces the C-element. The
# nMOS and pMOS of B, Y and C are strapped on Metal1, so that Metal2 crosses the multiplexer freely, and
# the gate of the select inverter hangs on the poly bridge of S. The fixed wires carry S, SN and Y over
# the straps on Metal2, and C out of the copy on row 2.
COPY = Plan(
    name="adv_xmv_1",
    nmos=[(1, 13), (14, 18)],
    pmos=[(1, 3), (5, 13), (14, 18)],
    contacts={**{slot: nets for slot, nets in xmv.PLAN.contacts.items() if slot < 14},
              14: ("SN", "SN"), 16: ("VSS", "VDD"), 18: ("YN", "YN")},
    gates={**{slot: nets for slot, nets in xmv.PLAN.gates.items() if slot < 14}, 15: ("S", "S"), 17: ("Y", "Y")},
    pad_rows={**{key: row for key, row in xmv.PLAN.pad_rows.items() if key[0] < 14}, (17, "n"): 4},
    bridges={**xmv.PLAN.bridges, (15, "n"): (12, "n")},
    straps=(9, 11, 13, 14, 18),
    pmos_rows={**{slot: (7,) for slot in (1, 3, 5, 9, 11, 13, 14, 16, 18)}, 7: (6,)},
    wires={
        "S": [[(METAL1, 7, 2), (METAL2, 7, 2), (METAL2, 7, 6), (METAL1, 7, 6)],
              [(METAL2, 7, 5), (METAL2, 10, 5), (METAL1, 10, 5)]],
        "SN": [[(METAL1, 14, 3), (METAL2, 14, 3), (METAL2, 10, 3), (METAL1, 10, 3)],
               [(METAL1, 14, 5), (METAL2, 14, 5), (METAL2, 12, 5), (METAL1, 12, 5)]],
        "Y": [[(METAL1, 11, 4), (METAL2, 11, 4), (METAL2, 16, 4), (METAL1, 16, 4), (METAL1, 17, 4)]],
        "C": [[(METAL1, 13, 2), (METAL2, 13, 2), (METAL2, 18, 2)]],
    },
    space={10: 0.025},
    metal2_anywhere=True,
    upright_vias=True,
    pins={},
)
COPY_SLOTS = 18

# The inputs cross each copy on Metal2 above and below its other wires, so that A runs at the bottom
# and B on top from one copy to the other. In copy 1 the second input lands on its strap from row 1,
# which needs the room before slot 10 beside the nMOS pad of SN.
COPY_LANES = (
    {"A": [[(METAL2, 18, 1), (METAL2, 5, 1), (METAL2, 5, 7), (METAL1, 5, 7)]],
     "B": [[(METAL2, 18, 8), (METAL2, 9, 8), (METAL2, 9, 7), (METAL1, 9, 7)]]},
    {"A": [[(METAL2, 18, 8), (METAL2, 5, 8), (METAL2, 5, 7), (METAL1, 5, 7)]],
     "B": [[(METAL2, 18, 1), (METAL2, 9, 1), (METAL2, 9, 2), (METAL1, 9, 2)]]},
)
COPIES = tuple(replace(COPY, wires={**COPY.wires, **lanes}) for lanes in COPY_LANES)

# The C-element of the DMV keeps its slots one track apart in the room between the copies, and its Y
# is strapped on Metal1. Its devices have the widths and lengths of adv_celem_1.
CELEM = Plan(
    name="adv_celem_1",
    nmos=[(1, 13)],
    pmos=[(1, 13)],
    contacts={1: ("YB", "YB"), 3: ("VSS", "VDD"), 7: ("Y", "Y"), 9: ("N2", "P2"), 11: ("VSS", "VDD"),
              13: ("N2", "P2")},
    bare={5: ("N1", "P1")},
    gates={2: ("Y", "Y"), 4: ("A", "A"), 6: ("B", "B"), 8: ("YB", "YB"), 10: ("A", "A"), 12: ("B", "B")},
    straps=(7,),
    widths=celem.WIDTHS,
    lengths=celem.LENGTHS,
    pins={},
)
CELEM_SLOTS = 13

COPY_FIRST = (1, COPY_SLOTS + CELEM_SLOTS + 1)
CELEM_FIRST = COPY_SLOTS + 1


def copy_nets(index, first_input, second_input):
    inner = {net: f"XV{index}/{net}" for net in ("S", "SN", "AN")}
    return {"A": first_input, "B": second_input, "Y": f"N{index}", "YN": f"N{index + 2}", **inner}


def strip_span(plan, xs, first, mirrored):
    """x of the left and right Activ edges of a placed plan."""
    parts = placed(plan, first, mirrored)
    slots = [slot for strip in parts["nmos"] + parts["pmos"] for slot in strip]
    return snap(xs[min(slots)] - DIFFUSION_REACH), snap(xs[max(slots)] + DIFFUSION_REACH)


def rings(xs, width):
    """A guard ring around each copy, its outer tap column at the cell edge and its inner one centred in
    the gap beside the C-element.

    The rail strips of the two rings meet on the site edge nearest the middle of the C-element, so that
    they run along the whole cell as in the kit's cells, whose strips an abutting row would otherwise
    face end on.
    """
    copy0 = strip_span(COPY, xs, COPY_FIRST[0], False)
    copy1 = strip_span(COPY, xs, COPY_FIRST[1], True)
    middle = strip_span(CELEM, xs, CELEM_FIRST, False)
    split = snap(round((middle[0] + middle[1]) / 2 / template.SITE_WIDTH) * template.SITE_WIDTH)

    def column(a, b):
        centre = snap((a + b) / 2)
        return snap(centre - RING_COLUMN_WIDTH / 2), snap(centre + RING_COLUMN_WIDTH / 2)

    inner0, inner1 = column(copy0[1], middle[0]), column(middle[1], copy1[0])
    outer0, outer1 = snap(RING_EDGE), snap(width - RING_EDGE)
    gaps = (copy0[0] - outer0 - RING_COLUMN_WIDTH, outer1 - RING_COLUMN_WIDTH - copy1[1],
            inner0[0] - copy0[1], middle[0] - inner0[1], inner1[0] - middle[1], copy1[0] - inner1[1])
    if min(gaps) < RING_CLEARANCE - 1e-6:
        raise ValueError(f"adv_dmv_1: a ring column stands {min(gaps):.3f} um from a device, "
                         f"under the {RING_CLEARANCE} um that Act.b and pSD.c ask")
    return [(outer0, inner0[1], 0, split), (inner1[0], outer1, split, width)]


def plan(spacing=COPY_SPACING):
    """The voter with copy 0 at the left, copy 1 mirrored about the middle of the cell and the
    C-element midway.

    Copy 0 stands at least an outer gap from the left edge, moved right until its output strap lies on
    a track, so that the wires leaving the copy there meet the track's column. The cell is the least
    whole number of sites that keeps the copies spacing apart, and mirroring about the middle of a cell
    of whole sites puts copy 1's strap on a track too. C and Y take the two tracks after copy 0's strap, and A and
    B the first and the last track, over the inputs of the copy that each one enters from outside.
    """
    own, _ = positions(COPY)
    left, right = own[1] - DIFFUSION_REACH, own[COPY_SLOTS] + DIFFUSION_REACH

    # put copy 0's output strap on the first track that keeps the outer gap, and size the cell
    strap = math.ceil((OUTER_GAP - left + own[COPY_SLOTS]) / template.SITE_WIDTH - 1e-6)
    offset = snap(strap * template.SITE_WIDTH - own[COPY_SLOTS])
    sites = math.ceil((2 * (offset + right) + spacing) / template.SITE_WIDTH - 1e-6)
    width = template.cell_width(sites)

    # place copy 0 and its mirror image
    anchors = {COPY_FIRST[0] - 1 + local: snap(offset + x) for local, x in own.items()}
    anchors.update({COPY_FIRST[1] - 1 + COPY_SLOTS + 1 - local: snap(width - offset - x) for local, x in own.items()})

    # centre the C-element between the copies, one track for each slot
    start = round((width / 2 - (CELEM_SLOTS - 1) * template.SITE_WIDTH / 2) / template.SITE_WIDTH)
    anchors.update((CELEM_FIRST + index, snap((start + index) * template.SITE_WIDTH)) for index in range(CELEM_SLOTS))

    parts = [
        placed(COPIES[0], COPY_FIRST[0], False, copy_nets(0, "A", "B")),
        placed(CELEM, CELEM_FIRST, False, {"A": "N2", "B": "N3", **{net: f"XC/{net}" for net in ("YB", "N1", "P1", "N2", "P2")}}),
        placed(COPIES[1], COPY_FIRST[1], True, copy_nets(1, "B", "A")),
    ]
    pins = {"A": (COPY_FIRST[0] + 1, 5), "B": (COPY_FIRST[1] + COPY_SLOTS - 2, 5), "C": (CELEM_FIRST, 7),
            "Y": (CELEM_FIRST + 6, 7)}
    tracks = {"A": 1, "B": sites - 1, "C": strap + 1, "Y": strap + 2}
    layout = Plan(name="adv_dmv_1", sites=sites, pins=pins, tracks=tracks, anchors=anchors, metal2_anywhere=True,
                  upright_vias=True, **joined(parts))
    xs, _ = positions(layout)
    return replace(layout, rings=rings(xs, width))


def distance(a, b):
    """Least distance between two rectangles."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return round((dx * dx + dy * dy) ** 0.5, 4)


def least_distance(first, second):
    return min(distance(a["rect"], b["rect"]) for a in first for b in second)


def generate():
    layout = plan()
    cell = build(layout)

    # mark the diffusion inside each ring
    for piece in cell.activ:
        if "side" not in piece:
            continue
        for index, (left, right, _, _) in enumerate(layout.rings):
            if left <= piece["rect"][0] and piece["rect"][2] <= right:
                piece["copy"] = index

    # report the distances between the copies
    copies = [[piece for piece in cell.activ if piece.get("copy") == index] for index in (0, 1)]
    outputs = [[piece for piece in cell.activ if "side" in piece and piece["net"] == net] for net in ("N2", "N3")]
    cell.figures = {"copy_spacing_um": least_distance(*copies), "n2_n3_spacing_um": least_distance(*outputs)}
    return cell
