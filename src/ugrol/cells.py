"""The cell catalogue: pins, roles, functions, storage groups and arcs of each characterised cell.

An arc names its related pin and edge, the constrained edges it has, the side-pin states that enable it,
the observed output, the value that a pass leaves there, and the reference delay that sets the sample time.
"""

from dataclasses import dataclass, field

from . import UgrolError

KIT_PREFIX = "sky130_fd_sc_hd__"


@dataclass(frozen=True)
class ConstraintArc:
    """One constraint arc, e.g. setup_rising on D to CLK.

    capture: for each constrained edge ("rise" or "fall"), the value that a pass leaves on the output.
    For a flop's D arcs both setup and hold are judged on a switching output (Q starts opposite to the value
    at stake): setup captures the value that D moves to; hold captures the value that D held at the clock
    edge and leaves after it.
    """

    pin: str
    related_pin: str
    timing_type: str  # setup_rising, hold_rising, ...
    edges: tuple  # constrained edges written: ("rise", "fall") or ("rise",)
    output: str
    capture: dict  # {"rise": 1, "fall": 0}: the value that a pass leaves on the output
    side_states: tuple = ({},)  # each a {pin: level} that enables the arc; the worst is written

    @property
    def kind(self):
        return self.timing_type.split("_")[0]  # setup, hold, recovery, removal


@dataclass(frozen=True)
class DelayArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    related_edge: str  # "rise" for rising_edge


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    clock_pins: tuple
    ports: tuple  # subcircuit port order of the kit netlist
    functions: dict  # output pin -> Liberty function
    ff: dict = field(default_factory=dict)  # {"names": (IQ, IQN), "clocked_on": ..., "next_state": ...}
    constraints: tuple = ()
    delays: tuple = ()
    delay_1v80: float = 0.0  # s, relaxed clock-to-output delay at tt_025C_1v80: where the timescale search starts


def _dfxtp_1():
    setup = ConstraintArc("D", "CLK", "setup_rising", ("rise", "fall"), "Q", {"rise": 1, "fall": 0})
    hold = ConstraintArc("D", "CLK", "hold_rising", ("rise", "fall"), "Q", {"rise": 0, "fall": 1})
    return Cell(
        name=KIT_PREFIX + "dfxtp_1",
        inputs=("CLK", "D"),
        outputs=("Q",),
        clock_pins=("CLK",),
        ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"),
        functions={"Q": "IQ"},
        ff={"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"},
        constraints=(setup, hold),
        delays=(DelayArc("Q", "CLK", "rising_edge", "non_unate", "rise"),),
        delay_1v80=271.2e-12,  # run r1, the reference of hold_rising fall_constraint at 10 ps / 10 ps
    )


CATALOGUE = {cell.name: cell for cell in (_dfxtp_1(),)}


def cell(name):
    """The catalogue entry of a cell, by full kit name or by its short name (dfxtp_1)."""
    full = name if name.startswith(KIT_PREFIX) else KIT_PREFIX + name
    if full not in CATALOGUE:
        raise UgrolError(f"cell {name!r} is not in the catalogue; known: {', '.join(sorted(CATALOGUE))}")
    return CATALOGUE[full]
