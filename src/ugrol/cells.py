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
    edge and leaves after it. recovery_rising is judged the same way, on Q taking D once RESET_B is released.
    holding: a pass leaves the output as it was (removal_rising: Q stays cleared through the window), and the
    reference trial, which captures, moves it the other way.
    """

    pin: str
    related_pin: str
    timing_type: str  # setup_rising, hold_rising, recovery_rising, removal_rising
    edges: tuple  # constrained edges written: ("rise", "fall") or ("rise",)
    output: str
    capture: dict  # {"rise": 1, "fall": 0}: the value that a pass leaves on the output
    side_states: tuple = ({},)  # each a {pin: level} that enables the arc; the worst is written
    holding: bool = False
    # the pin starts at its level after the edge under test, and moves to its level before it kd windows ahead of the
    # clock edge, after the priming edge: RESET_B is asserted in the clock's low phase with no clock edge since
    premove: bool = False

    @property
    def kind(self):
        return self.timing_type.split("_")[0]  # setup, hold, recovery, removal

    @property
    def mode(self):
        """The constrained pin's waveform in the constraint deck: 1, one edge that leads the clock edge (setup,
        recovery); 2, a pulse that holds the captured level and returns after the clock edge (hold); 3, one edge
        after the clock edge (removal)."""
        return {"setup": 1, "recovery": 1, "hold": 2, "removal": 3}[self.kind]

    def __post_init__(self):
        if self.premove and self.mode == 2:
            raise UgrolError(f"{self.timing_type} on {self.pin}: a hold arc already moves its pin before the clock edge")

    def levels(self, edge):
        """(level before, level after) of the constrained pin's edge under test, as 0 or 1. In mode 2 the pin
        first moves to the level before and returns from it at the constrained edge."""
        if edge not in self.edges:
            raise UgrolError(f"{self.timing_type} on {self.pin} has no {edge}_constraint")
        return (0, 1) if edge == "rise" else (1, 0)


@dataclass(frozen=True)
class PulseArc:
    """min_pulse_width on one pin. edges: "rise" for the high pulse (rise_constraint), "fall" for the low pulse
    (fall_constraint). role: "clock" (a pulse on the clock pin that must capture) or "clear" (a pulse on the
    asynchronous clear that must clear the output)."""

    pin: str
    edges: tuple
    output: str
    role: str


@dataclass(frozen=True)
class DelayArc:
    pin: str
    related_pin: str
    timing_type: str  # rising_edge, clear
    timing_sense: str
    related_edge: str  # "rise" for rising_edge; "fall" for a clear on a low-active pin
    side_states: tuple = ({},)  # the states that the arc's (empty) when allows; the slowest is written


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    clock_pins: tuple
    ports: tuple  # subcircuit port order of the kit netlist
    functions: dict  # output pin -> Liberty function
    ff: dict = field(default_factory=dict)  # {"names": (IQ, IQN), "clocked_on": ..., "next_state": ..., "clear": ...}
    constraints: tuple = ()
    delays: tuple = ()
    delay_1v80: float = 0.0  # s, relaxed clock-to-output delay at tt_025C_1v80: where the timescale search starts
    rest: dict = field(default_factory=dict)  # {pin: level} of inputs that a deck does not drive (RESET_B: 1)
    pulses: tuple = ()
    index_from: str = ""  # a cell whose stored index starts a table of the same name that INDEX lacks for this one

    @property
    def data_pin(self):
        """The pin that the timescale and CLK to Q decks toggle."""
        return next(pin for pin in self.inputs if pin not in self.clock_pins and pin not in self.rest)

    def sides(self, driven, state=None):
        """{pin: level} of every input that a deck driving the pins in driven holds still: the state given, and the
        rest level of the others. A pin of the state that the deck drives, or an input left without a level, fails."""
        state = dict(state or {})
        clash = set(state) & set(driven)
        if clash:
            raise UgrolError(f"{self.name}: side state {state} sets the driven pins {sorted(clash)}")
        out = {}
        for pin in self.inputs:
            if pin in driven:
                continue
            if pin in state:
                out[pin] = state[pin]
            elif pin in self.rest:
                out[pin] = self.rest[pin]
            else:
                raise UgrolError(f"{self.name}: input {pin} has no level when a deck drives {', '.join(driven)}")
        return out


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
        pulses=(PulseArc("CLK", ("rise", "fall"), "Q", "clock"),),
    )


def _dfrtp_4():
    # D arcs with the clear released; RESET_B arcs with D at 1, so that a capture moves Q off its cleared 0
    released, high = ({"RESET_B": 1},), ({"D": 1},)
    setup = ConstraintArc("D", "CLK", "setup_rising", ("rise", "fall"), "Q", {"rise": 1, "fall": 0}, released)
    hold = ConstraintArc("D", "CLK", "hold_rising", ("rise", "fall"), "Q", {"rise": 0, "fall": 1}, released)
    # A clock edge while RESET_B is low leaves an inner node of the cell in another state than no edge does, and each
    # arc is searched in the state that gives it the greater value. signoff's removal trial, from the operating point
    # with CLK and RESET_B low, saw Q rise at 606 ps (tt_025C_1v80, CLK 316 ps, RESET_B 1125 ps) where ours, after a
    # priming edge under reset, held Q down from 577 ps; with RESET_B asserted after the priming edge removal is
    # 703.9 ps there and 284.2 ps at 10 ps / 10 ps (211.4 ps before). recovery goes the other way: -211.0 ps at
    # 10 ps / 10 ps with the priming edge under reset, -283.5 ps without.
    recovery = ConstraintArc("RESET_B", "CLK", "recovery_rising", ("rise",), "Q", {"rise": 1}, high)
    removal = ConstraintArc("RESET_B", "CLK", "removal_rising", ("rise",), "Q", {"rise": 0}, high, holding=True,
                            premove=True)
    every = tuple({"CLK": clk, "D": d} for clk in (0, 1) for d in (0, 1))
    return Cell(
        name=KIT_PREFIX + "dfrtp_4",
        inputs=("CLK", "D", "RESET_B"),
        outputs=("Q",),
        clock_pins=("CLK",),
        ports=("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
        functions={"Q": "IQ"},
        ff={"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        constraints=(setup, hold, recovery, removal),
        delays=(DelayArc("Q", "CLK", "rising_edge", "non_unate", "rise"),
                DelayArc("Q", "RESET_B", "clear", "positive_unate", "fall", every)),
        delay_1v80=271.2e-12,  # as dfxtp_1: only where the timescale search starts
        rest={"RESET_B": 1},
        # the D arcs share dfxtp_1's master-slave core, so its refined indices are a near start; proof 2 judges
        # them afresh and refinement repairs them where they miss
        index_from=KIT_PREFIX + "dfxtp_1",
        pulses=(PulseArc("CLK", ("rise", "fall"), "Q", "clock"), PulseArc("RESET_B", ("fall",), "Q", "clear")),
    )


CATALOGUE = {cell.name: cell for cell in (_dfxtp_1(), _dfrtp_4())}


def cell(name):
    """The catalogue entry of a cell, by full kit name or by its short name (dfxtp_1)."""
    full = name if name.startswith(KIT_PREFIX) else KIT_PREFIX + name
    if full not in CATALOGUE:
        raise UgrolError(f"cell {name!r} is not in the catalogue; known: {', '.join(sorted(CATALOGUE))}")
    return CATALOGUE[full]


# ---- bands of supply
# A corner takes the band of the highest anchor supply at or below its own supply, and a corner below every anchor
# takes the lowest band: tt_025C_1v80 and tt_100C_1v80 take 1v80, corners from 0.90 V to under 1.80 V take 0v90,
# and every corner under 0.90 V takes 0v70. Each band makes its index at its own anchor (`ugrol characterise
# --refine` there, then `ugrol index`) and never borrows another's; band 0v70 has made none yet, so its tables start
# from the kit's index with its candidate tops. points is the count of index points an axis that refinement may
# reach. In band 0v90 eleven points (run r12 at tt_025C_0v90) left the goal tables of setup_rising and hold_rising
# rise_constraint missing at the lowest top, with intervals of 1.5 to 3 ns still under it, so the count there is 14.
# tops are the range rule's candidate tops at the 1.80 V scale, highest first: the kit's top and the midpoints of
# the kit's intervals down to 255 ps, the last above four reference inverter stage slews (4 x 48.3 ps at
# tt_025C_1v80). Every index of the band holds each top as a point on both axes, so a range is a corner of the table.
# At 1.80 V the kit's range is kept.
# reltol is ngspice's for every deck of the band. At 1e-3 a clock-to-output delay of some ns jumps by up to 4 ps
# between data offsets 0.05 ps apart (tt_025C_0v90, a pushout boundary near -12014 ps), so a bisection held under
# 0.4 ps can chase a jump until its trial cap; at 1e-4 the same scan falls smoothly and crosses once.
# A band's reltol must also keep the noise measure's spread (src/ugrol/noise.py: largest step 1 % either way, stop one
# step later) under the 0.4 ps search tolerance at its lowest supply. With sky130_fd_sc_hd__dfxtp_1 at tt_080C_0v70,
# at reltol 1e-4, hold_rising fall_constraint at (688.0 ps, 2795.2 ps) spread 1.13 ps (goal) and 0.63 ps (pushout),
# and setup_rising fall_constraint at the same point 0.70 and 0.40 ps. At 1e-5 the same points spread 0.06, 0.08, 0.00
# and 0.10 ps at 1.8 times the CPU, while 3e-5 left 0.70 ps and trtol 1 beside 1e-5 left 0.46 ps (run n070). So band
# 0v70 runs at 1e-5. The middle points of its four tables there then spread 0.00 to 0.12 ps (run n070b), and proof 1
# passed on all 72 entries of four 3 x 3 blocks searched there (runs nb_* and nc_hf). It does not hold at the band's
# colder and lower corners. At tt_025C_0v70 the hold_rising fall_constraint's middle point spread 0.50 and 1.00 ps,
# and the other values measured at 25 C and 0 C there exceed 100 ns, which print to 1 ps (run n070t). At tt_025C_0v60
# reltol 1e-5 spread 2.0 to 7.4 ps and 1e-6 4.0 to 8.6 ps (run n060). So its settings are shown to hold at
# tt_080C_0v70 only (signoff/pending), and every constraint job measures its table's middle point first and fails on a
# spread over the tolerance. Band 0v90 keeps 1e-4, with which its committed sample was made. At tt_025C_0v90 its
# spread was 0.06 to 0.29 ps at two points of sky130_fd_sc_hd__dfxtp_1 but 0.83 ps at the pushout recovery_rising of
# sky130_fd_sc_hd__dfrtp_4 at (2473.5 ps, 242.8 ps), and 0.04 ps there at 1e-5 (run n090, signoff/pending).
# krestart: windows before the capture edge from which a constraint trial restarts from its entry's primed state
# (decks/constraint.sp; 0: every trial from time zero). It is kept where `ugrol bench --previous a634f32` found every
# value within the search tolerance of the search from time zero. At tt_025C_1v80 it did so in runs b1 to b5 (largest
# difference 0.233 ps against 0.365 ps). At tt_025C_0v90 two of 28 values missed in run b1 (0.440 and 0.410 ps
# against 0.400 ps), so bands 0v90 and 0v70 run every trial from time zero (bench/README.md).
BANDS = {
    "1v80": {"anchors": ("tt_025C_1v80", "tt_100C_1v80"), "points": 7, "tops": (), "reltol": 1e-3, "krestart": 3.0},
    "0v90": {"anchors": ("tt_025C_0v90",), "points": 14, "tops": (1500e-12, 1000e-12, 500e-12, 255e-12),
             "reltol": 1e-4, "krestart": 0.0},
    "0v70": {"anchors": ("tt_080C_0v70",), "points": 14, "tops": (1500e-12, 1000e-12, 500e-12, 255e-12),
             "reltol": 1e-5, "krestart": 0.0},
}


def band_of(vdd):
    """The band name of a corner at supply vdd (V)."""
    supplies = sorted((float(band.replace("v", ".")), band) for band in BANDS)
    below = [band for supply, band in supplies if supply <= vdd + 1e-9]
    return below[-1] if below else supplies[0][1]


# ---- stored constraint indices
# Generated by `ugrol index` (src/ugrol/grids.py, write_index); edit by rerunning it, not by hand.
# {cell: {band: {table: (related_pin_transition, constrained_pin_transition)}}}, s at the 1.80 V scale:
# a corner multiplies them by its reference slew ratio.
# BEGIN INDEX
INDEX = {
    'sky130_fd_sc_hd__dfrtp_4': {
        # band 0v90: run d4, `ugrol index --run d4 --cell sky130_fd_sc_hd__dfrtp_4 --corner tt_025C_0v90`
        '0v90': {
            'D_hold_rising_fall': (
                [1e-11, 4.0625e-11, 7.125e-11, 1.01875e-10, 1.325e-10, 1.9375e-10, 2.55e-10, 2.70312e-10, 2.85625e-10, 3.1625e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.38281e-11, 1.76562e-11, 2.53125e-11, 4.0625e-11, 4.82812e-11, 5.59375e-11, 7.125e-11, 1.01875e-10, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09]),
            'D_hold_rising_rise': (
                [1e-11, 2.53125e-11, 3.29687e-11, 4.0625e-11, 4.82812e-11, 5.59375e-11, 7.125e-11, 8.65625e-11, 1.01875e-10, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.38281e-11, 1.76562e-11, 2.14844e-11, 2.53125e-11, 4.0625e-11, 4.82812e-11, 5.59375e-11, 7.125e-11, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09]),
            'D_setup_rising_fall': (
                [1e-11, 2.55e-10, 3.1625e-10, 3.775e-10, 4.08125e-10, 4.3875e-10, 4.69375e-10, 5e-10, 5.625e-10, 6.25e-10, 7.5e-10, 8.75e-10, 1e-09, 1.5e-09],
                [1e-11, 2.53125e-11, 4.0625e-11, 7.125e-11, 1.01875e-10, 1.325e-10, 1.63125e-10, 1.9375e-10, 2.55e-10, 3.775e-10, 4.3875e-10, 5e-10, 1e-09, 1.5e-09]),
            'D_setup_rising_rise': (
                [1e-11, 4.0625e-11, 5.59375e-11, 7.125e-11, 8.65625e-11, 1.01875e-10, 1.325e-10, 1.47812e-10, 1.63125e-10, 1.9375e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.38281e-11, 1.76562e-11, 2.14844e-11, 2.53125e-11, 2.91406e-11, 3.29687e-11, 4.0625e-11, 7.125e-11, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09]),
            'RESET_B_recovery_rising_rise': (
                [1e-11, 1.76562e-11, 2.53125e-11, 3.29687e-11, 4.0625e-11, 4.82812e-11, 5.59375e-11, 7.125e-11, 1.01875e-10, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 4.0625e-11, 7.125e-11, 1.325e-10, 1.63125e-10, 1.9375e-10, 2.55e-10, 3.775e-10, 4.08125e-10, 4.3875e-10, 4.69375e-10, 5e-10, 1e-09, 1.5e-09]),
            'RESET_B_removal_rising_rise': (
                [1e-11, 2.55e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 2.55e-10, 5e-10, 1e-09, 1.5e-09]),
        },
        # band 1v80: run d1, `ugrol index --run d1 --cell sky130_fd_sc_hd__dfrtp_4 --corner tt_025C_1v80 --corner tt_100C_1v80`
        '1v80': {
            # predicted proof 2 worst 0.87 of its limit
            'D_hold_rising_fall': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09],
                [1e-11, 2.55e-10, 3.775e-10, 4.3875e-10, 5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 0.74 of its limit
            'D_hold_rising_rise': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.25e-09, 1.5e-09],
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 0.84 of its limit
            'D_setup_rising_fall': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09],
                [1e-11, 2.55e-10, 3.1625e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 0.64 of its limit
            'D_setup_rising_rise': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.325e-10, 2.55e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 1.90 of its limit
            'RESET_B_recovery_rising_rise': (
                [1e-11, 1.325e-10, 2.55e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 0.35 of its limit
            'RESET_B_removal_rising_rise': (
                [1e-11, 2.55e-10, 3.1625e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 5e-10, 1e-09, 1.0625e-09, 1.125e-09, 1.25e-09, 1.5e-09]),
        },
    },
    'sky130_fd_sc_hd__dfxtp_1': {
        # band 0v90: run r15, `ugrol index --run r15 --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_0v90`
        '0v90': {
            'D_hold_rising_fall': (
                [1e-11, 4.0625e-11, 7.125e-11, 1.01875e-10, 1.325e-10, 1.9375e-10, 2.55e-10, 2.70312e-10, 2.85625e-10, 3.1625e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.38281e-11, 1.76562e-11, 2.53125e-11, 4.0625e-11, 4.82812e-11, 5.59375e-11, 7.125e-11, 1.01875e-10, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09]),
            'D_hold_rising_rise': (
                [1e-11, 2.53125e-11, 3.29687e-11, 4.0625e-11, 4.82812e-11, 5.59375e-11, 7.125e-11, 8.65625e-11, 1.01875e-10, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.38281e-11, 1.76562e-11, 2.14844e-11, 2.53125e-11, 4.0625e-11, 4.82812e-11, 5.59375e-11, 7.125e-11, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09]),
            'D_setup_rising_fall': (
                [1e-11, 2.55e-10, 3.1625e-10, 3.775e-10, 4.08125e-10, 4.3875e-10, 4.69375e-10, 5e-10, 5.625e-10, 6.25e-10, 7.5e-10, 8.75e-10, 1e-09, 1.5e-09],
                [1e-11, 2.53125e-11, 4.0625e-11, 7.125e-11, 1.01875e-10, 1.325e-10, 1.63125e-10, 1.9375e-10, 2.55e-10, 3.775e-10, 4.3875e-10, 5e-10, 1e-09, 1.5e-09]),
            'D_setup_rising_rise': (
                [1e-11, 4.0625e-11, 5.59375e-11, 7.125e-11, 8.65625e-11, 1.01875e-10, 1.325e-10, 1.47812e-10, 1.63125e-10, 1.9375e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.38281e-11, 1.76562e-11, 2.14844e-11, 2.53125e-11, 2.91406e-11, 3.29687e-11, 4.0625e-11, 7.125e-11, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.5e-09]),
        },
        # band 1v80: run r5, `ugrol index --run r5 --cell sky130_fd_sc_hd__dfxtp_1`
        '1v80': {
            # predicted proof 2 worst 0.75 of its limit
            'D_hold_rising_fall': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09],
                [1e-11, 2.55e-10, 3.775e-10, 4.3875e-10, 5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 0.73 of its limit
            'D_hold_rising_rise': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 1e-09, 1.25e-09, 1.5e-09],
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 0.75 of its limit
            'D_setup_rising_fall': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09],
                [1e-11, 2.55e-10, 3.1625e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09]),
            # predicted proof 2 worst 0.66 of its limit
            'D_setup_rising_rise': (
                [1e-11, 1.325e-10, 2.55e-10, 5e-10, 7.5e-10, 1e-09, 1.5e-09],
                [1e-11, 1.325e-10, 2.55e-10, 3.775e-10, 5e-10, 1e-09, 1.5e-09]),
        },
    },
}
# END INDEX
