# C-element inverter with keeper

from advota.cells.columns import Plan, build

# The YB inverter shares its VSS and VDD contacts with the C-element stack, so one strip on each side
# holds all six devices of that side. N1 and P1 lie between two series gates and carry no contact.
# The keeper takes B before A, so that the A wire (row 5) runs outside the B wire (row 4) and YB keeps
# row 3. Y crosses over the pMOS on row 6, so the supply contacts keep only their top row, and its nMOS
# and pMOS meet through the Y pin. N2 leaves both its contacts on row 3 and runs under the keeper's pads.
# The devices next to Y conduct when a strike drives the node below them past a rail, so MN1, MN3 and MP1 are
# drawn narrower than their bands, and the YB inverter is drawn long, so that the keeper holds Y through a
# strike before YB turns. Y takes only the lower pMOS contact row, which the narrow MP1 still encloses.
WIDTHS = {(6, "n"): 0.36, (8, "n"): 0.36, (6, "p"): 0.6}
LENGTHS = {2: 0.5}

PLAN = Plan(
    name="adv_celem_1",
    nmos=[(1, 13)],
    pmos=[(1, 13)],
    contacts={
        1: ("YB", "YB"),
        3: ("VSS", "VDD"),
        7: ("Y", "Y"),
        9: ("N2", "P2"),
        11: ("VSS", "VDD"),
        13: ("N2", "P2"),
    },
    bare={5: ("N1", "P1")},
    gates={
        2: ("Y", "Y"),
        4: ("A", "A"),
        6: ("B", "B"),
        8: ("YB", "YB"),
        10: ("B", "B"),
        12: ("A", "A"),
    },
    pad_rows={(2, "n"): 5, (4, "n"): 5, (6, "n"): 4, (8, "n"): 3, (10, "n"): 4, (12, "n"): 5},
    pmos_rows={3: (7,), 7: (6,), 11: (7,)},
    widths=WIDTHS,
    lengths=LENGTHS,
    straps=(1,),
    exits={(9, "n"): 3, (13, "n"): 3},
    pins={"Y": (6, 2), "B": (8, 4), "A": (12, 5)},
)


def generate():
    return build(PLAN)
