"""Table indices at a corner: the kit's own at 1.80 V, scaled by a reference inverter's slew below it."""

import math
import re

from . import UgrolError, netlist, ngspice, search, stimulus
from .kit import HEADER_CORNER as KIT_CORNER

REFERENCE = "sky130_fd_sc_hd__inv_2"
VREF = 1.8  # V, the supply of the kit's own indices
LOAD = 5e-15  # F on every stage output, besides the next stage's input
RAMP = 100e-12  # s, 0 to 100 % ramp into stage 1
WINDOW = 100e-12  # s, first window between the input edges
DOUBLINGS = 12  # of the window, at most
SETTLE = 0.01  # share of the supply left to the rail at the end of each window
STEPS = 1000  # time steps a window, at least
_SLEW = re.compile(rf"SLEW vdd=({search.NUMBER}) rise=({search.NUMBER}|ABSENT|absent) "
                   rf"fall=({search.NUMBER}|ABSENT|absent) window=({search.NUMBER}) doublings=(\d+)$")


def kit_grid(kit, cell):
    """The kit's own indices of a cell in s and F: the first setup group's and the first delay arc's cell_rise."""
    tables = kit.cell_tables(KIT_CORNER, cell.name)
    setup = next((group for group in tables["constraints"] if group["timing_type"].startswith("setup")), None)
    if setup is None or not tables["delays"]:
        raise UgrolError(f"{cell.name} has no setup group or no delay arc in the kit's {KIT_CORNER} file")
    form = setup.get("rise_constraint") or setup.get("fall_constraint")
    delay = tables["delays"][0]["cell_rise"]
    return {"constraint": (list(form["index_1"]), list(form["index_2"])),
            "delay": (list(delay["index_1"]), list(delay["index_2"]))}


def stages(ports):
    """Instance lines of the four-stage chain: a into stage 1, stage n drives node nN."""
    if sorted(ports) != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        raise UgrolError(f"{REFERENCE} has ports {' '.join(ports)}, not A VGND VNB VPB VPWR Y")
    lines = []
    for n in range(1, 5):
        nodes = {"A": "a" if n == 1 else f"n{n - 1}", "Y": f"n{n}"}
        lines.append(f"xs{n} {' '.join(nodes.get(port, port.lower()) for port in ports)} {REFERENCE}")
    return "\n".join(lines)


def parse_reference_slew(text):
    """{vdd in V: (rise_transition, fall_transition) in s} from the deck's SLEW lines: one at 1.80 V and one other."""
    found, done = {}, False
    for raw in text.splitlines():
        line = raw.strip()
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        if line.startswith("FAILED"):
            raise UgrolError(f"reference slew: {line[:200]}")
        if line.startswith("SLEW"):
            if line.endswith("ABORTED"):
                raise UgrolError(f"the transient stopped early: {line}")
            match = _SLEW.match(line)
            if not match:
                raise UgrolError(f"garbled slew line: {line[:200]}")
            vdd, rise, fall = match.group(1, 2, 3)
            if "ABSENT" in (rise.upper(), fall.upper()):
                raise UgrolError(f"stage 3 did not cross a slew threshold: {line}")
            if float(vdd) in found:
                raise UgrolError(f"the slew at {vdd} V is printed twice")
            slews = (float(rise) * 1e-12, float(fall) * 1e-12)
            if not all(math.isfinite(value) and value > 0 for value in slews):
                raise UgrolError(f"slew not positive: {line}")
            found[float(vdd)] = slews
        elif line == "DONE":
            done = True
    if not done:
        raise UgrolError("the reference slew log has no DONE line")
    if len(found) != 2 or not any(abs(vdd - VREF) < 1e-9 for vdd in found):
        raise UgrolError(f"the reference slew log needs a SLEW line at {VREF} V and one other; it has {sorted(found)}")
    return found


def ratio(slews, vdd):
    """The mean of rise and fall slew at vdd over the same mean at 1.80 V."""
    def mean(supply):
        found = [value for key, value in slews.items() if abs(float(key) - supply) < 1e-9]
        if not found:
            raise UgrolError(f"no reference slew at {supply} V (have {sorted(float(key) for key in slews)})")
        rise, fall = found[0]
        if not all(math.isfinite(value) and value > 0 for value in (rise, fall)):
            raise UgrolError(f"reference slew at {supply} V is not positive: rise {rise} s, fall {fall} s")
        return (rise + fall) / 2

    return mean(vdd) / mean(VREF)


def scaled(grid, factor):
    """The grid with every transition index multiplied by factor.

    The capacitance index (total_output_net_capacitance) stays as it is, because a load does not change with
    the supply.
    """
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise UgrolError(f"slew ratio {factor!r} is not a finite positive number")
    related, constrained = grid["constraint"]
    transition, load = grid["delay"]
    return {"constraint": ([x * factor for x in related], [x * factor for x in constrained]),
            "delay": ([x * factor for x in transition], list(load))}


def _listed(grid):
    return {table: [list(index_1), list(index_2)] for table, (index_1, index_2) in grid.items()}


def grid_job(kit, cell, corner, work):
    """The grid of a cell at a corner; below 1.80 V it runs decks/reference_slew.sp in the folder work."""
    base = kit_grid(kit, cell)
    if corner.vdd >= VREF - 1e-9:
        return {"kind": "grid", "cell": cell.name, "corner": corner.name, "ratio": 1.0, "slews": None,
                "grid": _listed(base), "cpu_s": 0}
    path, ports = netlist.netlist(REFERENCE)
    edges = stimulus.edges(kit.header(KIT_CORNER))
    fields = {
        "cell": REFERENCE, "corner": corner.name, "models": netlist.models_path(), "section": corner.process,
        "netlist": path, "temp": corner.temp, "options": ngspice.OPTIONS, "vref": VREF, "vdd": corner.vdd,
        "stages": stages(ports), "load": LOAD, "ramp": RAMP, "window": WINDOW, "doublings": DOUBLINGS,
        "settle": SETTLE, "steps": STEPS, "lower_share": edges.lower_share, "upper_share": edges.upper_share,
        "derate": edges.derate,
    }
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("reference_slew.sp", **fields), work, "reference_slew"))
    try:
        slews = parse_reference_slew(text)
        factor = ratio(slews, corner.vdd)
    except UgrolError as error:
        raise UgrolError(f"{cell.name} {corner.name} grid: {error}") from None
    return {"kind": "grid", "cell": cell.name, "corner": corner.name, "ratio": factor,
            "slews": {f"{vdd:g}": list(values) for vdd, values in slews.items()},
            "grid": _listed(scaled(base, factor)), "cpu_s": cpu}
