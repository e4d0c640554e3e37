# XOR-MUX majority voter

from advota.cells.columns import Plan, build

# The select S = A xor B comes from an inverter on A (AN), a transmission gate that passes B while
# A is low and an inverter on B whose sources are A and AN. The multiplexer passes C while S is high
# and B while S is low, so with B and C tied off every ring stage drives Y from a rail. The inverter
# that makes SN stands at the right end, beside the multiplexer that takes SN, so that only S and B
# cross the transmission gate of the XOR. In the multiplexer S and SN change sides, so S reaches the
# nMOS gate of C's transmission gate by a poly bridge under SN's Metal1. Every pMOS contact keeps only
# its top row, which leaves row 6 free over the pMOS for S.
PLAN = Plan(
    name="adv_xmv_1",
    nmos=[(1, 13), (14, 16)],
    pmos=[(1, 3), (5, 13), (14, 16)],
    contacts={
        1: ("VSS", "VDD"),
        3: ("AN", "AN"),
        5: (None, "A"),
        7: ("S", "S"),
        9: ("B", "B"),
        11: ("Y", "Y"),
        13: ("C", "C"),
        14: ("VSS", "VDD"),
        16: ("SN", "SN"),
    },
    gates={
        2: ("A", "A"),
        6: ("B", "B"),
        8: ("AN", "A"),
        10: ("SN", "S"),
        12: ("S", "SN"),
        15: ("S", "S"),
    },
    pad_rows={(2, "n"): 5, (6, "n"): 4, (8, "n"): 3, (8, "p"): 5, (10, "n"): 3, (10, "p"): 5, (12, "p"): 5,
              (15, "n"): 4},
    bridges={(12, "n"): (10, "p")},
    straps=(16,),
    pmos_rows={slot: (7,) for slot in (1, 3, 5, 7, 9, 11, 13, 14, 16)},
    pins={"B": (9, 2), "Y": (11, 2), "C": (13, 2), "A": (2, 5)},
)


def generate():
    return build(PLAN)
