# C-element inverter with keeper

from advota.cells.columns import Plan, build, on_sites

# The YB inverter shares its VSS and VDD contacts with the C-element stack, so one strip on each side
# holds all six devices of that side. N1 and P1 lie between two series gates and carry no contact.
PLAN = Plan(
    name="adv_celem_1",
    sites=14,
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
        10: ("A", "A"),
        12: ("B", "B"),
    },
    pins={"A": (4, 7), "B": (12, 7), "Y": (7, 7)},
    anchors=on_sites(range(1, 14)),
)


def generate():
    return build(PLAN)
