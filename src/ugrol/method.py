"""The settings and deck fields that every measurement of ugrol shares: search, stimulus and priming."""

import math
from pathlib import Path

from . import UgrolError, cells, grids, netlist, ngspice, stimulus

ROOT = Path(__file__).resolve().parents[2]
QUICK = 50e-12  # s, slew of the edges that only lead up to a measurement
NSWEEP = 24  # coarse sweep points
NGUIDE = 5  # points of a guided sweep
GSHARE = 0.1  # a guided sweep reaches this share of the window beyond extrapolated guesses
GNEAR = 0.015  # and this share beyond near guesses: given (a table's bilinear value) or a parallelogram of neighbours
# Bisection trials a definition may take past those that halve the sweep's bracket under the tolerance. A pass that
# lands a hair above the boundary (0.4 fs in run r13's first attempt) needs as many halvings again before the next
# pass, so the margin allows a pass 2^-24 of the tolerance from it.
CAP_MARGIN = 24
TOL_ABS_PS, TOL_REL, TOL_MAX_PS = 0.2, 1e-3, 0.4  # search tolerance: 0.1 % of the reference delay, 0.2 to 0.4 ps
TMAX_SHARE = 1.0  # constraint decks: largest time step, as a share of the reference delay (a band may set its own)
# constraint and verify decks: largest steps that each transient runs past its stop time; both judge up to it
TRAIL = 1
# constraint decks: trials after the reference restart from every node's voltage this many windows before the capture
# edge (earlier where an entry's sweep reaches further), taken from one priming transient an entry; 0 never restarts.
# The setting that the restart was measured with; each band keeps it or not (cells.BANDS krestart).
KRESTART = 3.0
DELAY_TMAX_SHARE = 0.02  # delay and capacitance decks: largest time step, as a share of the timescale
DEGRADE_PCT = 10.0  # the kit's violation_delay_degrade_pct
# holding arcs, pushout definition: the output may stray this share of the supply from its rail in the window
GLITCH_SHARE = DEGRADE_PCT / 100
DEFINITIONS = ("goal", "pushout")

# priming phases of a constraint trial: lead before the priming clock edge, clock high, clock low, and the time
# hold data holds the captured value; the high phase in reference delays, the others in windows (reference delay
# plus both ramps). Hold data moves within the low phase even when kd is doubled, so kl stays above 2 x kd.
PHASES = {"ks": 1.0, "kh": 64.0, "kl": 20.0, "kd": 8.0}
DOUBLINGS = 34  # timescale and capture searches: windows from the cell's 1.80 V, 25 C delay up to 2^34 times it
KPER = 8.0  # delay deck: first clock period in timescales, beside both ramps
SETTLE_SHARE = 1e-3  # delay deck: the output within 0.1 % of the supply of its rail before the next edge
SETTLE_DOUBLINGS = 6  # delay deck: doublings of the clock period allowed to get there
CAP_WINDOWS = 10.0  # capacitance deck: each integration window in timescales


def common_fields(kit, cell, corner, kind="extracted"):
    path, ports = netlist.netlist(cell.name, kind)
    edges = stimulus.edges(kit.header())
    return edges, {
        "cell": cell.name, "corner": corner.name, "models": netlist.models_path(corner.process), "section": corner.process,
        "netlist": path, "temp": corner.temp, "options": ngspice.options(corner.vdd), "vdd": corner.vdd,
        "instance": netlist.instance(cell.name, ports), "pin_share": edges.pin_share, "rampk": edges.rampk,
        "quick": QUICK, "vin": edges.pin_share * corner.vdd,
    }


def side_sources(cell, driven, vdd, state=None):
    """The deck lines that hold every input not in driven at its level (cells.Cell.sides): one source each."""
    lines = [f"v{pin.lower()} {pin.lower()} 0 {level * vdd:.10g}" for pin, level in cell.sides(driven, state).items()]
    return "\n".join(lines) if lines else "* no side input"


def series(values, form="{:.10g}"):
    return " ".join(form.format(value) for value in values)


def light_load(kit, cell):
    """The output load of constraint searches and the timescale: the first load index of the kit's delay table."""
    return grids.kit_grid(kit, cell)["delay"][1][0]


def check_phases(phases):
    """One point's priming phases: every multiple of PHASES, each a positive finite number, and kd at most kl
    (hold data must move after the priming clock has fallen). UgrolError otherwise."""
    if not isinstance(phases, dict) or set(phases) != set(PHASES) or not all(
            isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in phases.values()):
        raise UgrolError(f"phases {phases} are not positive multiples of {', '.join(PHASES)}")
    if phases["kd"] > phases["kl"]:
        raise UgrolError(f"phases {phases}: hold data would move while the clock is high (kd must be at most kl)")


def deck_settings(vdd, overrides=None):
    """The ngspice settings of a constraint or verify deck at supply vdd: its band's reltol, trtol and tmax_share
    (cells.BANDS), and TRAIL. overrides replaces any of them (the noise measure's variants)."""
    settings = ngspice.band_options(vdd) | {
        "tmax_share": cells.BANDS[cells.band_of(vdd)].get("tmax_share", TMAX_SHARE), "trail": TRAIL}
    for key, value in (overrides or {}).items():
        if key not in settings:
            raise UgrolError(f"no deck setting {key!r}; known: {', '.join(settings)}")
        if not (isinstance(value, (int, float)) and value > 0):
            raise UgrolError(f"deck setting {key} = {value!r} is not a positive number")
        settings[key] = value
    return settings


def settings_fields(settings):
    """The deck fields of deck_settings: the .option line, tmax_share and trail."""
    return {"options": ngspice.OPTIONS.format(reltol=settings["reltol"], trtol=settings["trtol"]),
            "tmax_share": settings["tmax_share"], "trail": settings["trail"]}
