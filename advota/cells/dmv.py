# Dual-modular majority voter

from dataclasses import replace

from advota import template
from advota.primitives import RING_COLUMN_WIDTH
from advota.cells import celem
from advota.cells.columns import DIFFUSION_REACH, Plan, build, joined, on_sites, placed, positions

snap = template.snap

SITES = 58
COPY_FIRST = (2, 38)
CELEM_FIRST = 23
PINS = {"A": (8, 7), "B": (12, 7), "C": (16, 7), "Y": (29, 7)}

# The voter in the columns of its previous layout, which this cell keeps until it is laid out again
VOTER = Plan(
    name="adv_xmv_1",
    nmos=[(1, 15)],
    pmos=[(1, 5), (7, 15)],
    contacts={1: ("SN", "SN"), 3: ("VSS", "VDD"), 5: ("AN", "AN"), 7: (None, "A"), 9: ("S", "S"), 11: ("B", "B"),
              13: ("Y", "Y"), 15: ("C", "C")},
    gates={2: ("S", "S"), 4: ("A", "A"), 8: ("B", "B"), 10: ("AN", "A"), 12: ("SN", "S"), 14: ("S", "SN")},
    pins={},
)

# One voter copy with its own output inverter (Y -> YN) beside the C input, on the side that faces the
# C-element, so that N2 and N3 stay short.
COPY = Plan(
    name="adv_xmv_1",
    nmos=VOTER.nmos + [(17, 19)],
    pmos=VOTER.pmos + [(17, 19)],
    contacts={**VOTER.contacts, 17: ("VSS", "VDD"), 19: ("YN", "YN")},
    gates={**VOTER.gates, 18: ("Y", "Y")},
    pins={},
)


def copy_nets(index, first_input, second_input):
    inner = {net: f"XV{index}/{net}" for net in ("S", "SN", "AN")}
    return {"A": first_input, "B": second_input, "Y": f"N{index}", "YN": f"N{index + 2}", **inner}


def strip_span(plan, xs, first, mirrored):
    """x of the left and right Activ edges of a placed plan."""
    parts = placed(plan, first, mirrored)
    slots = [slot for strip in parts["nmos"] + parts["pmos"] for slot in strip]
    return snap(xs[min(slots)] - DIFFUSION_REACH), snap(xs[max(slots)] + DIFFUSION_REACH)


def rings(xs, width):
    """A guard ring around each copy, with each tap column centred in the gap beside it.

    The rail strips of the two rings meet on a site edge in the middle of the C-element, so that they run
    along the whole cell as in the kit's cells, whose strips an abutting row would otherwise face end on.
    """
    copy0 = strip_span(COPY, xs, COPY_FIRST[0], False)
    copy1 = strip_span(COPY, xs, COPY_FIRST[1], True)
    middle = strip_span(celem.PLAN, xs, CELEM_FIRST, False)
    split = snap((CELEM_FIRST + 6) * template.SITE_WIDTH)

    def column(a, b):
        centre = snap((a + b) / 2)
        return snap(centre - RING_COLUMN_WIDTH / 2), snap(centre + RING_COLUMN_WIDTH / 2)

    outer0, inner0 = column(0, copy0[0]), column(copy0[1], middle[0])
    inner1, outer1 = column(middle[1], copy1[0]), column(copy1[1], width)
    return [(outer0[0], inner0[1], 0, split), (inner1[0], outer1[1], split, width)]


def plan():
    parts = [
        placed(COPY, COPY_FIRST[0], False, copy_nets(0, "A", "B")),
        placed(celem.PLAN, CELEM_FIRST, False, {"A": "N2", "B": "N3", **{net: f"XC/{net}" for net in ("YB", "N1", "P1", "N2", "P2")}}),
        placed(COPY, COPY_FIRST[1], True, copy_nets(1, "B", "A")),
    ]
    layout = Plan(name="adv_dmv_1", sites=SITES, pins=dict(PINS), anchors=on_sites(range(1, SITES)), **joined(parts))
    xs, sites = positions(layout)
    return replace(layout, rings=rings(xs, template.cell_width(sites)))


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
