# Cells, corners and table indices

from dataclasses import dataclass, field

from advota.characterise import boolean

# kit's own index values: input slew 20 % to 80 % (ns) and output load (pF)
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
MAX_CAPACITANCE = 0.3


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple


# The kit's grid, and the same with a load point added where the tables bend most (between 1 fF and 23.4 fF),
# for libraries whose tables are checked between points but need not match the kit's grid point by point.
GRIDS = {
    "kit": Grid(SLEWS, LOADS),
    "kit_low_load": Grid(SLEWS, LOADS[:1] + (0.012,) + LOADS[1:]),
}
MAX_TRANSITION = 2.5074

# kit's constraint index: slews of the constrained and of the related pin (ns)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)

# slew of the edges that only set a cell up, and of the pin-capacitance copies
SET_UP_SLEW = 0.0186
CAPACITANCE_SLEW_INDEX = 2

# load of the input energy copies (pF); the pin-capacitance copies leave the outputs unloaded
ENERGY_LOAD = 0.001

# spacing of the set-up edges of a sequential cell's capacitance copies (ns)
SET_UP_STEP = 0.3


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "mos_tt", 1.20, 25),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
}


@dataclass(frozen=True)
class OutputLimit:
    """A max_capacitance (pF) that holds while the inputs that feed the output are driven by a given cell, with
    the delay that this driver adds to the output at each corner (ps per fF)."""
    capacitance: float
    driven: str
    driver: str
    added_delay: dict

    def note(self, output, corner):
        if corner not in self.added_delay:
            raise KeyError(f"the limit of {output} gives no added delay at {corner}")
        return (f"for {self.driven} driven by {self.driver}, which adds {self.added_delay[corner]:.2f} ps "
                f"per fF on {output} at {corner}")


# Y of adv_xmv_1, from python -m advota.studies.xmv_output_load: the smaller of the two corners' loads at which
# the driven input stays within 0.2 VDD of its rail
XMV_OUTPUT_LIMIT = OutputLimit(
    capacitance=0.0117,
    driven="B and C",
    driver="sg13g2_inv_1",
    added_delay={"typ_1p20V_25C": 2.40, "slow_1p08V_125C": 3.78},
)


@dataclass
class Combinational:
    inputs: tuple
    outputs: dict
    conditional: bool = False
    dont_use: bool = False
    limits: dict = field(default_factory=dict)
    trees: dict = field(init=False)

    def __post_init__(self):
        self.trees = {name: boolean.parse(text) for name, text in self.outputs.items()}
        for name, tree in self.trees.items():
            unknown = boolean.pins(tree) - set(self.inputs)
            if unknown:
                raise boolean.FunctionError(f"function of {name} reads {', '.join(sorted(unknown))}, which are no inputs")
        for name in self.limits:
            if name not in self.outputs:
                raise boolean.FunctionError(f"output limit on {name}, which is no output")

    def value(self, output, state):
        return boolean.evaluate(self.trees[output], state)


@dataclass
class FlipFlop:
    """A rising-edge D flip-flop with an active-low clear; qn is None for a cell with Q alone."""
    clock: str
    data: str
    clear: str
    q: str
    qn: str = None
    dont_use: bool = False

    @property
    def inputs(self):
        return (self.clock, self.data, self.clear)

    @property
    def set_up_order(self):
        """Inputs start low with the clear asserted, and rise in this order: the clock then stores the data."""
        return (self.clear, self.data, self.clock)

    @property
    def outputs(self):
        found = {self.q: "IQ"}
        if self.qn:
            found[self.qn] = "IQN"
        return found


@dataclass
class CElement:
    """An inverting C-element: the output is the inverse of both inputs when they agree, else it holds."""
    first: str
    second: str
    output: str
    dont_use: bool = False

    @property
    def inputs(self):
        return (self.first, self.second)

    @property
    def set_up_order(self):
        """Both inputs start low with the output high, and rise in this order."""
        return (self.first, self.second)

    @property
    def outputs(self):
        return {self.output: "IQ"}


@dataclass
class NoLogic:
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    dont_use: bool = True


# Voters and C-elements are instantiated in TMR registers and never mapped by synthesis, so they carry
# dont_use. adv_xmv_1 would otherwise be taken for a majority gate, while its Y is driven through a
# transmission gate from B or C.
CELLS = {
    "adv_xmv_1": Combinational(("A", "B", "C"), {"Y": "(A&B)|(B&C)|(A&C)"}, conditional=True, dont_use=True,
                               limits={"Y": XMV_OUTPUT_LIMIT}),
    "adv_tap_1": NoLogic(),
    "adv_fill_1": NoLogic(),
    "adv_fill_2": NoLogic(),
    "adv_celem_1": CElement("A", "B", "Y", dont_use=True),
    "adv_dmv_1": Combinational(("A", "B", "C"), {"Y": "(A&B)|(B&C)|(A&C)"}, conditional=True, dont_use=True),
    "sg13g2_inv_1": Combinational(("A",), {"Y": "!A"}),
    "sg13g2_xor2_1": Combinational(("A", "B"), {"X": "(A^B)"}),
    "sg13g2_mux2_1": Combinational(("A0", "A1", "S"), {"X": "(!S&A0)|(S&A1)"}),
    "sg13g2_dfrbp_1": FlipFlop(clock="CLK", data="D", clear="RESET_B", q="Q", qn="Q_N"),
    "sg13g2_dfrbpq_1": FlipFlop(clock="CLK", data="D", clear="RESET_B", q="Q", qn=None),
    "adv_dfrq_1": FlipFlop(clock="CLK", data="D", clear="RESET_B", q="Q", qn=None),
}
