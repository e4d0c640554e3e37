# Reset flip-flop

from advota import template
from advota.cells.columns import Plan, build

# Output stage fingers. Four keep the dense DMV's least critical charge at least that of the earlier layouts,
# where three held only 209 fC at the slow corner with its inputs driven from Q.
OUTPUT_FINGERS = 4

# The clock nets CN and CP reach both transmission gates and both clocked feedback stages. One track
# of room before each transmission gate and before the master's NAND gives the router the columns that
# CN, CP, M and MB need to pass each other, where the slots at the least distance do not route.
ROUTING_ROOM = {7: template.SITE_WIDTH, 12: template.SITE_WIDTH, 19: template.SITE_WIDTH}


def output_stage(first, fingers):
    """The SB inverter and the Q stage on S, from column first, with the Q stage's fingers sharing supplies."""
    contacts = {first: ("SB", "SB"), first + 2: ("VSS", "VDD")}
    gates = {first + 1: ("S", "S")}
    for finger in range(fingers):
        column = first + 3 + 2 * finger
        gates[column] = ("S", "S")
        contacts[column + 1] = ("Q", "Q") if finger % 2 == 0 else ("VSS", "VDD")
    last = max(contacts)
    return contacts, gates, last


def plan(fingers=OUTPUT_FINGERS):
    stage_contacts, stage_gates, last = output_stage(29, fingers)
    return Plan(
        name="adv_dfrq_1",
        nmos=[(1, 5), (7, 17), (19, 27), (29, last)],
        pmos=[(1, 5), (7, 17), (19, 27), (29, last)],
        contacts={
            # clock inverters
            1: ("CN", "CN"),
            3: ("VSS", "VDD"),
            5: ("CP", "CP"),
            # master: transmission gate, clocked feedback inverter, NAND with RESET_B
            7: ("D", "D"),
            9: ("M", "M"),
            13: ("VSS", "VDD"),
            15: (None, "MB"),
            17: ("MB", "VDD"),
            # slave: transmission gate and clocked feedback NAND with RESET_B
            19: ("MB", "MB"),
            21: ("S", "S"),
            23: (None, "SW"),
            25: (None, "VDD"),
            27: ("VSS", "SW"),
            **stage_contacts,
        },
        bare={11: ("MF", "MG"), 15: ("MX", None), 23: ("SY", None), 25: ("SZ", None)},
        gates={
            2: ("CLK", "CLK"),
            4: ("CN", "CN"),
            8: ("CN", "CP"),
            10: ("CP", "CN"),
            12: ("MB", "MB"),
            14: ("RESET_B", "RESET_B"),
            16: ("M", "M"),
            20: ("CP", "CN"),
            22: ("CN", "CP"),
            24: ("SB", "SB"),
            26: ("RESET_B", "RESET_B"),
            **stage_gates,
        },
        pins={"CLK": (2, 7), "D": (7, 7), "RESET_B": (14, 7), "Q": (last - 1 if fingers % 2 == 0 else last, 7)},
        outputs=("Q",),
        space=dict(ROUTING_ROOM),
    )


def generate(fingers=OUTPUT_FINGERS):
    return build(plan(fingers))
