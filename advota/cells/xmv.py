# XOR-MUX majority voter

from advota.cells.columns import Plan, build, on_sites

# The select S = A xor B comes from an inverter on A (AN), a transmission gate that passes B while
# A is low and an inverter on B whose sources are A and AN. The multiplexer passes C while S is high
# and B while S is low, so with B and C tied off every ring stage drives Y from a rail.
PLAN = Plan(
    name="adv_xmv_1",
    sites=16,
    nmos=[(1, 15)],
    pmos=[(1, 5), (7, 15)],
    contacts={
        1: ("SN", "SN"),
        3: ("VSS", "VDD"),
        5: ("AN", "AN"),
        7: (None, "A"),
        9: ("S", "S"),
        11: ("B", "B"),
        13: ("Y", "Y"),
        15: ("C", "C"),
    },
    gates={
        2: ("S", "S"),
        4: ("A", "A"),
        8: ("B", "B"),
        10: ("AN", "A"),
        12: ("SN", "S"),
        14: ("S", "SN"),
    },
    pins={"A": (7, 7), "B": (11, 7), "Y": (13, 7), "C": (15, 7)},
    anchors=on_sites(range(1, 16)),
)


def generate():
    return build(PLAN)
