"""Table indices at a corner: the kit's own at 1.80 V, scaled by a reference inverter's slew below it."""

import json
import math
import re

import numpy as np

from . import UgrolError, cells, netlist, ngspice, search, stimulus
from .kit import HEADER_CORNER as KIT_CORNER
from .liberty import bilinear

REFERENCE = "sky130_fd_sc_hd__inv_2"
VREF = 1.8  # V, the supply of the kit's own indices
LOAD = 5e-15  # F on every stage output, besides the next stage's input
RAMP = 100e-12  # s, 0 to 100 % ramp into stage 1
WINDOW = 100e-12  # s, first window between the input edges
DOUBLINGS = 34  # of the window, at most (tt_025C_0v27 took 25 in run sw2)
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


def parse_reference_slew(text, vdd=None):
    """{vdd in V: (rise_transition, fall_transition) in s} from the deck's SLEW lines: one at 1.80 V and one other.
    With vdd at 1.80 V the deck runs that supply twice, and both lines must agree."""
    printed, done = [], False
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
            supply, rise, fall = match.group(1, 2, 3)
            if "ABSENT" in (rise.upper(), fall.upper()):
                raise UgrolError(f"stage 3 did not cross a slew threshold: {line}")
            slews = (float(rise) * 1e-12, float(fall) * 1e-12)
            if not all(math.isfinite(value) and value > 0 for value in slews):
                raise UgrolError(f"slew not positive: {line}")
            printed.append((float(supply), slews, line))
        elif line == "DONE":
            done = True
    if not done:
        raise UgrolError("the reference slew log has no DONE line")
    if vdd is not None and abs(vdd - VREF) < 1e-9:
        if len(printed) != 2 or not all(abs(supply - VREF) < 1e-9 for supply, _, _ in printed) \
                or printed[0][2] != printed[1][2]:
            raise UgrolError(f"a deck run twice at {VREF} V must print one SLEW line twice; it printed "
                             f"{[line for _, _, line in printed]}")
        return {VREF: printed[0][1]}
    found = {}
    for supply, slews, _ in printed:
        if supply in found:
            raise UgrolError(f"the slew at {supply:g} V is printed twice")
        found[supply] = slews
    if len(found) != 2 or not any(abs(supply - VREF) < 1e-9 for supply in found):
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


def table_name(arc, edge):
    return f"{arc.pin}_{arc.timing_type}_{edge}"


def arc_of(cell, table):
    """(arc, edge) of a cell's constraint table by its name (table_name)."""
    for arc in cell.constraints:
        for edge in arc.edges:
            if table_name(arc, edge) == table:
                return arc, edge
    known = ", ".join(table_name(arc, edge) for arc in cell.constraints for edge in arc.edges)
    raise UgrolError(f"{cell.name} has no constraint table {table!r}; known: {known}")


def with_tops(index, tops):
    """The index with every candidate top added as a point (1.80 V scale)."""
    return sorted({round(x, 18) for x in index} | {round(t, 18) for t in tops})


def starting_tables(cell, kit_constraint, factor, vdd, stored=None):
    """{table: ([related_pin_transition], [constrained_pin_transition], source)} at a corner: the stored index of
    the corner's band when cells.INDEX has one for the table, else the kit's with the band's candidate tops added;
    either scaled by the slew ratio."""
    stored = cells.INDEX if stored is None else stored
    tops = cells.BANDS[cells.band_of(vdd)]["tops"]
    found = {}
    for arc in cell.constraints:
        for edge in arc.edges:
            name = table_name(arc, edge)
            band = band_index(stored, cell.name, name, vdd)
            borrowed = band_index(stored, cell.index_from, name, vdd) if cell.index_from and not band else None
            if band:
                index_1, index_2, source = band[1], band[2], f"band {band[0]} of cells.INDEX"
            elif borrowed:
                index_1, index_2 = borrowed[1], borrowed[2]
                source = f"band {borrowed[0]} of cells.INDEX, the index of {cell.index_from}"
            else:
                index_1, index_2 = (with_tops(index, tops) for index in kit_constraint)
                source = "the kit's index" + (" with the band's candidate tops" if tops else "")
            found[name] = ([x * factor for x in index_1], [x * factor for x in index_2], source)
    return found


def stage_slew(kit, corner, work):
    """{"slews", "ratio", "stage_s", "cpu_s"}: decks/reference_slew.sp at the corner, at 1.80 V too; stage_s is the
    mean of the reference inverter stage's rising and falling output slews at the corner's supply."""
    path, ports = netlist.netlist(REFERENCE)
    edges = stimulus.edges(kit.header(KIT_CORNER))
    fields = {
        "cell": REFERENCE, "corner": corner.name, "models": netlist.models_path(corner.process), "section": corner.process,
        "netlist": path, "temp": corner.temp, "options": ngspice.options(corner.vdd), "vref": VREF, "vdd": corner.vdd,
        "stages": stages(ports), "load": LOAD, "ramp": RAMP, "window": WINDOW, "doublings": DOUBLINGS,
        "settle": SETTLE, "steps": STEPS, "lower_share": edges.lower_share, "upper_share": edges.upper_share,
        "derate": edges.derate,
    }
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("reference_slew.sp", **fields), work, "reference_slew"))
    try:
        slews = parse_reference_slew(text, corner.vdd)
        factor = ratio(slews, corner.vdd)
    except UgrolError as error:
        raise UgrolError(f"reference slew at {corner.name}: {error}") from None
    stage = sum(next(value for key, value in slews.items() if abs(key - corner.vdd) < 1e-9)) / 2
    return {"slews": {f"{vdd:g}": list(values) for vdd, values in slews.items()}, "ratio": factor, "stage_s": stage,
            "cpu_s": cpu}


def grid_job(kit, cell, corner, work, fresh=False):
    """The grid of a cell at a corner; below 1.80 V it runs decks/reference_slew.sp in the folder work. fresh: every
    constraint table starts from the kit's index (a refinement run that makes a band's index), not cells.INDEX."""
    base = kit_grid(kit, cell)
    stored = {} if fresh else None
    if corner.vdd >= VREF - 1e-9:
        tables = starting_tables(cell, base["constraint"], 1.0, corner.vdd, stored)
        return {"kind": "grid", "cell": cell.name, "corner": corner.name, "ratio": 1.0, "slews": None,
                "grid": _listed(base) | {"tables": tables, "band": band_facts(corner.vdd, 1.0, None)}, "cpu_s": 0}
    found = stage_slew(kit, corner, work)
    factor, stage = found["ratio"], found["stage_s"]
    return {"kind": "grid", "cell": cell.name, "corner": corner.name, "ratio": factor, "slews": found["slews"],
            "grid": _listed(scaled(base, factor)) | {"tables": starting_tables(cell, base["constraint"], factor, corner.vdd, stored),
                                                     "band": band_facts(corner.vdd, factor, stage)},
            "cpu_s": found["cpu_s"]}


LOWEST_TOP = 4  # reference inverter stage slews: the lowest top a range may have


def band_facts(vdd, factor, stage):
    """{band, points, tops_s}: the corner's band, its count of index points an axis, and its candidate tops at the
    corner (s, highest first), those under LOWEST_TOP stage slews of the reference inverter (stage, s) left out."""
    band = cells.band_of(vdd)
    tops = [top * factor for top in cells.BANDS[band]["tops"]]
    if tops and stage is None:
        raise UgrolError(f"band {band} has candidate tops, but no reference stage slew was measured at {vdd} V")
    allowed = [top for top in tops if top >= LOWEST_TOP * stage] if tops else []
    if tops and not allowed:
        raise UgrolError(f"no candidate top of band {band} ({', '.join(f'{t * 1e12:.0f}' for t in tops)} ps) is at "
                         f"least {LOWEST_TOP} reference stage slews ({LOWEST_TOP * stage * 1e12:.0f} ps)")
    return {"band": band, "points": cells.BANDS[band]["points"], "tops_s": allowed,
            "lowest_top_s": LOWEST_TOP * stage if stage else None}


# ---- refinement and the points between grid points

REFINE_REL, REFINE_ABS = 0.03, 1.2e-12  # a centre misses beyond max(3 %, 1.2 ps) of its direct value
PROOF_REL, PROOF_ABS = 0.05, 2e-12  # proof 2: within max(5 %, 2 ps) of the direct value
MAX_POINTS = 7  # an axis, at most, in band 1v80 (cells.BANDS holds each band's count)
PROOF_AT = ((0.35, 0.65),)  # share of each cell's two intervals
LAST_AT = (0.65, 0.35)  # the second point in the last cell


def _check_index(index_1, index_2):
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2 or any(not math.isfinite(x) for x in index) or any(b <= a for a, b in zip(index, index[1:])):
            raise UgrolError(f"{name} {list(index)} is not a strictly increasing list of two or more values")


def centres(index_1, index_2):
    """[(a, b, x, y)]: the centre of every grid cell, a and b the cell's lower index points."""
    _check_index(index_1, index_2)
    return [(a, b, (index_1[a] + index_1[a + 1]) / 2, (index_2[b] + index_2[b + 1]) / 2)
            for a in range(len(index_1) - 1) for b in range(len(index_2) - 1)]


def proof_points(index_1, index_2):
    """[(a, b, x, y)]: one point in every grid cell at 0.35 and 0.65 of its intervals, a second in the last cell
    at 0.65 and 0.35."""
    _check_index(index_1, index_2)

    def at(a, b, share_1, share_2):
        return (a, b, index_1[a] + share_1 * (index_1[a + 1] - index_1[a]),
                index_2[b] + share_2 * (index_2[b + 1] - index_2[b]))

    points = [at(a, b, *PROOF_AT[0]) for a in range(len(index_1) - 1) for b in range(len(index_2) - 1)]
    return points + [at(len(index_1) - 2, len(index_2) - 2, *LAST_AT)]


def judge(direct, written, rel, absolute):
    """(error, limit, agrees) of a table's value against a direct search's value, both in s."""
    values = (direct, written, rel, absolute)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise UgrolError(f"cannot judge direct {direct!r} against the table's {written!r}: not finite numbers")
    error = abs(written - direct)
    limit = max(rel * abs(direct), absolute)
    return error, limit, error <= limit


# ---- the range: a table cut at a candidate top

def top_place(index, top):
    """The position of top among the index points; a top that is not a point of the index is an error."""
    for k, x in enumerate(index):
        if abs(x - top) <= 1e-6 * top:
            return k
    raise UgrolError(f"top {top * 1e12:.4g} ps is not a point of the index {[round(x * 1e12, 3) for x in index]} ps")


def cut(index_1, index_2, top):
    """Both indices up to and including top."""
    return list(index_1[:top_place(index_1, top) + 1]), list(index_2[:top_place(index_2, top) + 1])


def range_points(index_1, index_2, tops):
    """[(x, y)]: the proof 2 points of the table cut at each top that proof_points of the whole table lacks (the
    second point of each cut table's last cell)."""
    whole = {(round(x, 18), round(y, 18)) for _, _, x, y in proof_points(index_1, index_2)}
    extra = []
    for top in tops:
        one, two = cut(index_1, index_2, top)
        if len(one) < 2 or len(two) < 2:
            continue
        for _, _, x, y in proof_points(one, two):
            if (round(x, 18), round(y, 18)) not in whole and (x, y) not in extra:
                extra.append((x, y))
    return extra


def top_verdict(index_1, index_2, top, direct, written):
    """Proof 2 of one definition's table cut at top: (verdict, worst record). direct(x, y) -> the searched value
    in s at a proof point, written: the whole table {index_1, index_2, values}. verdict is "pass", "last" (a miss in
    a cell of the cut table's last interval on either axis) or "interior" (misses, none of them there)."""
    one, two = cut(index_1, index_2, top)
    if len(one) < 2 or len(two) < 2:
        raise UgrolError(f"a table cut at {top * 1e12:.4g} ps keeps fewer than two points an axis")
    rows, columns = len(one), len(two)
    table = {"index_1": one, "index_2": two, "values": [row[:columns] for row in written["values"][:rows]]}
    records, last = [], False
    for a, b, x, y in proof_points(one, two):
        value = direct(x, y)
        error, limit, ok = judge(value, bilinear(table, x, y), PROOF_REL, PROOF_ABS)
        records.append({"related_s": x, "constrained_s": y, "direct_s": value, "table_s": bilinear(table, x, y),
                        "error_s": error, "limit_s": limit, "ok": ok})
        if not ok and (a == rows - 2 or b == columns - 2):
            last = True
    worst = max(records, key=lambda record: record["error_s"] / record["limit_s"])
    missed = not all(record["ok"] for record in records)
    return ("last" if last else "interior") if missed else "pass", dict(worst, rows=rows, columns=columns,
                                                                       points=records)


def choose_range(verdicts, tops):
    """(top, {table: top at which it was left out}) of one cell's tables for one definition.

    verdicts: {table: {top: verdict}} with every top of tops (highest first). A table that misses at the lowest top
    is left out first, so that it pulls no other table's range down. The top is then the highest candidate at which
    every remaining table proves. A miss that lies inside the table at every candidate is a miss at the lowest top
    too, so only misses that some lower candidate cuts off lower the top."""
    if not tops:
        raise UgrolError("no candidate top to choose a range from")
    for table, by_top in verdicts.items():
        missing = [top for top in tops if top not in by_top]
        if missing or any(v not in ("pass", "last", "interior") for v in by_top.values()):
            raise UgrolError(f"{table}: no verdict, or an unknown one, at tops {missing or sorted(by_top.items())}")
    lowest = tops[-1]
    left = {table: lowest for table, by_top in verdicts.items() if by_top[lowest] != "pass"}
    # every remaining table passes at the lowest top, so one is always found
    top = next(top for top in tops if all(by_top[top] == "pass" for table, by_top in verdicts.items() if table not in left))
    return top, left


def refined(index_1, index_2, missed, points=MAX_POINTS):
    """The indices after one step of refinement: the worst missed cell (a, b) whose midpoints can still be added
    gives both axes its midpoint, an axis only while it has fewer than points. missed: [(excess, a, b)],
    excess = error / limit.

    One cell a step, searched again before the next: under the count the points go where the misses are worst,
    not to every cell that missed in the first round.
    """
    _check_index(index_1, index_2)
    for _, a, b in sorted(missed, key=lambda miss: (-miss[0], miss[1], miss[2])):
        grown = [list(index_1), list(index_2)]
        for axis, (index, k) in enumerate(((index_1, a), (index_2, b))):
            if len(index) < points:
                grown[axis].append((index[k] + index[k + 1]) / 2)
        if grown != [list(index_1), list(index_2)]:
            return sorted(grown[0]), sorted(grown[1])
    return list(index_1), list(index_2)


def band_index(stored, cell_name, table, vdd):
    """(band, index_1, index_2) at the 1.80 V scale for a table from the stored indices, or None when the corner's
    band (cells.band_of) stores none for it. stored: {cell: {band: {table: (index_1, index_2)}}}."""
    band = cells.band_of(vdd)
    found = stored.get(cell_name, {}).get(band, {}).get(table)
    if found is None:
        return None
    return band, list(found[0]), list(found[1])


def reachable(index_1, index_2, points=MAX_POINTS):
    """Every pair of indices that refinement can reach from (index_1, index_2): each step splits one grid cell,
    both axes gaining its midpoint (an axis only below the count), until both axes hold the count."""
    states = {(tuple(index_1), tuple(index_2))}
    finals = set()
    while states:
        grown = set()
        for one, two in states:
            if len(one) >= points and len(two) >= points:
                finals.add((one, two))
                continue
            for a in range(len(one) - 1):
                for b in range(len(two) - 1):
                    new = refined(list(one), list(two), [(1.0, a, b)], points)
                    grown.add((tuple(new[0]), tuple(new[1])))
        states = grown
    return sorted(finals)


def measured_points(job, factor=1.0):
    """{(related, constrained): (goal, pushout)} in s of every point a constraint job searched: its grid, the
    refinement's centres and proof 2's points; slews divided by factor (to the 1.80 V scale)."""
    found = {}
    for entry in job["states"]["-"]["entries"].values():
        found[entry["related_s"] / factor, entry["constrained_s"] / factor] = (entry["goal_ps"] * 1e-12,
                                                                               entry["pushout_ps"] * 1e-12)
    for record in [c for round_ in job["refinement"] for c in round_["centres"]] + job["proof2"]["points"]:
        found[record["related_s"] / factor, record["constrained_s"] / factor] = (record["goal"]["direct_s"],
                                                                                 record["pushout"]["direct_s"])
    return found


def predicted_worst(fits, candidates):
    """For each candidate (index_1, index_2): the worst proof 2 error over limit that the fitted surfaces predict,
    over every fit and both definitions. fits: [callable([(x, y)]) -> (goal, pushout) arrays in s]."""
    lattice = sorted({(x, y) for one, two in candidates for x in one for y in two})
    proof = sorted({(x, y) for one, two in candidates for _, _, x, y in proof_points(one, two)})
    worst = np.zeros(len(candidates))
    for fit in fits:
        at_lattice = dict(zip(lattice, zip(*fit(lattice))))
        at_proof = dict(zip(proof, zip(*fit(proof))))
        for k, (one, two) in enumerate(candidates):
            for d in range(2):
                table = {"index_1": one, "index_2": two, "values": [[at_lattice[x, y][d] for y in two] for x in one]}
                for _, _, x, y in proof_points(one, two):
                    direct = at_proof[x, y][d]
                    error = abs(bilinear(table, x, y) - direct)
                    worst[k] = max(worst[k], error / max(PROOF_REL * abs(direct), PROOF_ABS))
    return worst


def surface(points):
    """A thin-plate spline through measured points over the logarithms of both slews; returns
    callable([(x, y)]) -> (goal array, pushout array) in s."""
    from scipy.interpolate import RBFInterpolator  # only `ugrol index` needs scipy

    if len(points) < 6:
        raise UgrolError(f"{len(points)} measured points are too few to fit a surface")
    at = np.log(np.array(list(points.keys())) * 1e12)
    values = np.array(list(points.values())) * 1e12
    fits = [RBFInterpolator(at, values[:, d], kernel="thin_plate_spline") for d in range(2)]

    def fit(where):
        where = np.log(np.array(where) * 1e12)
        return tuple(f(where) * 1e-12 for f in fits)

    return fit


def run_indices(folder, cell_name, corners):
    """{band: {table: (index_1, index_2, predicted)}} at the 1.80 V scale from a refinement run.

    For each constraint table, every pair of indices the refinement rule can reach from the job's starting index
    is scored by the proof 2 error that thin-plate fits of the points each corner searched predict at that pair's
    proof points; the pair with the least worst error over the corners of the band is kept. The greedy order of the
    job's own refinement spends the count on the cells that miss first and is not kept: it is the way the points
    are gathered.
    """
    jobs = {}
    for corner in corners:
        paths = sorted((folder / "jobs").glob(f"{cell_name}.{corner.name}.*.json"))
        grid = [path for path in paths if path.name.endswith(".grid.json")]
        if not grid:
            raise UgrolError(f"{folder.name}: no grid job of {cell_name} at {corner.name}")
        factor = json.loads(grid[0].read_text())["ratio"]
        band = cells.band_of(corner.vdd)
        tables = [json.loads(path.read_text()) for path in paths]
        tables = [job for job in tables if job.get("kind") == "constraint" and "proof2" in job]
        if not tables:
            raise UgrolError(f"{folder.name}: no constraint table of {cell_name} at {corner.name}")
        for job in tables:
            name = f"{job['pin']}_{job['timing_type']}_{job['edge']}"
            start = (tuple(x / factor for x in job["start"]["index_1"]), tuple(y / factor for y in job["start"]["index_2"]))
            final = ([x / factor for x in job["index_1"]], [y / factor for y in job["index_2"]])
            jobs.setdefault(band, {}).setdefault(name, []).append((start, measured_points(job, factor), final))
    out = {}
    for band, tables in jobs.items():
        if cells.BANDS[band]["tops"]:
            # A band with candidate tops stores the index its refinement reached. Its count is too large for
            # reachable() to list every pair, and refinement there went from the lowest top upwards.
            for name, found in sorted(tables.items()):
                if len(found) != 1:
                    raise UgrolError(f"{name} in band {band}: refined at {len(found)} corners, the band has one anchor")
                out.setdefault(band, {})[name] = found[0][2]
            continue
        for name, found in sorted(tables.items()):
            starts = {start for start, _, _ in found}
            if len(starts) != 1:
                raise UgrolError(f"{name} in band {band}: the corners started from different indices {sorted(starts)}")
            candidates = reachable(*starts.pop())
            worst = predicted_worst([surface(points) for _, points, _ in found], candidates)
            k = int(worst.argmin())
            out.setdefault(band, {})[name] = (list(candidates[k][0]), list(candidates[k][1]), float(worst[k]))
    return out


def write_index(cells_path, cell_name, bands, run_id, command=None):
    """Replace the stored indices of one cell's bands in cells.py's generated INDEX block; every other band keeps
    its lines as they stand, with the comment that names its run."""
    text = cells_path.read_text()
    begin, end = "# BEGIN INDEX\n", "# END INDEX\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise UgrolError(f"{cells_path}: the INDEX block markers are missing or repeated")
    head, rest = text.split(begin)
    block, tail = rest.split(end)
    kept, cell, band = {}, None, None
    for line in block.splitlines():
        found = re.fullmatch(r"    '(\w+)': \{", line)
        if found:
            cell = found.group(1)
            continue
        found = re.fullmatch(r"        # band (\w+): .*", line) or re.fullmatch(r"        '(\w+)': \{", line)
        if found and cell:
            band = found.group(1)
        if cell and band and line.startswith("        "):
            kept.setdefault((cell, band), []).append(line)
        if line == "        },":
            band = None
    stored = {name: dict(value) for name, value in cells.INDEX.items()}
    stored.setdefault(cell_name, {})
    for band in bands:
        stored[cell_name][band] = bands[band]
    command = command or f"ugrol index --run {run_id} --cell {cell_name}"
    lines = ["INDEX = {"]
    for cell, by_band in sorted(stored.items()):
        lines.append(f"    {cell!r}: {{")
        for band, tables in sorted(by_band.items()):
            if cell != cell_name or band not in bands:
                if (cell, band) not in kept:
                    raise UgrolError(f"{cells_path}: the lines of {cell} band {band} could not be found to keep")
                lines += kept[cell, band]
                continue
            lines.append(f"        # band {band}: run {run_id}, `{command}`")
            lines.append(f"        {band!r}: {{")
            for name, value in sorted(tables.items()):
                if len(value) > 2:
                    lines.append(f"            # predicted proof 2 worst {value[2]:.2f} of its limit")
                lines.append(f"            {name!r}: (")
                lines.append(f"                [{', '.join(f'{x:.6g}' for x in value[0])}],")
                lines.append(f"                [{', '.join(f'{y:.6g}' for y in value[1])}]),")
            lines.append("        },")
        lines.append("    },")
    lines.append("}")
    cells_path.write_text(head + begin + "\n".join(lines) + "\n" + end + tail)


def block_points(index_1, index_2, size=3):
    """[(a, b, x, y)]: proof_points restricted to the grid cells between the last size points of each axis, the
    last cell's second point included. An axis with fewer points is taken whole: a table cut at a low top can keep
    two points on one axis (setup_rising fall_constraint at tt_025C_0v90, run r15)."""
    if isinstance(size, bool) or not isinstance(size, int) or size < 2:
        raise UgrolError(f"block size {size!r} is not a whole number of two or more index points")
    _check_index(index_1, index_2)
    first_1, first_2 = max(0, len(index_1) - size), max(0, len(index_2) - size)
    return [point for point in proof_points(index_1, index_2) if point[0] >= first_1 and point[1] >= first_2]
