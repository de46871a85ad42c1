"""Jobs for (cell, corner, table); joblib runs them; each result is a JSON file in the run folder."""

import json
import math
import platform
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

from joblib import Parallel, delayed

from . import UgrolError, cells, grids, liberty, netlist, ngspice, noise, search, stimulus
from .clear import clear_job
from .kit import Corner, Kit
from .method import (
    ROOT, QUICK, NSWEEP, NGUIDE, GSHARE, GNEAR, CAP_MARGIN, TOL_ABS_PS, TOL_REL, TOL_MAX_PS, TMAX_SHARE,
    KRESTART, DELAY_TMAX_SHARE, DEGRADE_PCT, GLITCH_SHARE, DEFINITIONS, PHASES, DOUBLINGS, KPER, SETTLE_SHARE,
    SETTLE_DOUBLINGS, CAP_WINDOWS, TRAIL, check_phases, common_fields, side_sources, series, light_load, deck_settings, settings_fields,
)
from .pulse import pulse_job

RUNS = ROOT / "runs"


def run_folder(run_id):
    if not run_id or "/" in run_id or run_id.startswith("."):
        raise UgrolError(f"run id {run_id!r} is not a plain folder name")
    return RUNS / run_id


def timescale_fields(kit, cell, corner, window, doublings):
    """(edges, fields) of decks/timescale.sp: clock and data of the cell's first delay arc, the light load, the first
    window and the count of doublings."""
    edges, fields = common_fields(kit, cell, corner)
    arc = cell.delays[0]
    data = cell.data_pin
    fields |= {"related": arc.related_pin.lower(), "output": arc.pin.lower(), "data": data.lower(),
               "load": light_load(kit, cell), "vth": edges.vth_share * corner.vdd, "window": window,
               "doublings": doublings, "sides": side_sources(cell, (arc.related_pin, data), corner.vdd)}
    return edges, fields


def timescale_job(kit, cell, corner, work):
    """The relaxed clock-to-output delay at the corner: a window that doubles from the cell's 1.80 V delay."""
    if not cell.delay_1v80 > 0:
        raise UgrolError(f"{cell.name}: the catalogue gives no 1.80 V delay to start the timescale search from")
    _, fields = timescale_fields(kit, cell, corner, cell.delay_1v80, DOUBLINGS)
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("timescale.sp", **fields), work, "timescale"))
    try:
        found = search.check_timescale(text, corner.vdd, cell.delay_1v80 * 1e12, DOUBLINGS)
    except UgrolError as error:
        raise UgrolError(f"{cell.name} {corner.name} timescale: {error}") from None
    return {"kind": "timescale", "cell": cell.name, "corner": corner.name, **found,
            "delay_s": found["delay_ps"] * 1e-12, "cpu_s": cpu}


def table_entries(grid, phases=None):
    """[(i, j, related_pin_transition, constrained_pin_transition, phases)] of a whole constraint table."""
    index_1, index_2 = grid["constraint"]
    return [(i, j, index_1[i], index_2[j], dict(phases or PHASES)) for i in range(len(index_1)) for j in range(len(index_2))]


def check_entries(entries):
    """The (rows, columns) that a list of entries fills once; UgrolError for a gap, a repeat or bad phases."""
    if not entries:
        raise UgrolError("no constraint entry to search")
    for _, _, _, _, phases in entries:
        check_phases(phases)
    shape = (max(e[0] for e in entries) + 1, max(e[1] for e in entries) + 1)
    if len({(e[0], e[1]) for e in entries}) != len(entries) or len(entries) != shape[0] * shape[1]:
        raise UgrolError(f"entries {[(e[0], e[1]) for e in entries]} do not fill a table once")
    return shape


def initial_fields(nodes, name, krestart):
    """The deck fields that hold every node's initial condition (nodes: netlist.nodes of the cell): one parameter and
    one .ic line a node, the nodes for the deck's loops, the initial-condition files' name (lower case, as ngspice
    writes it) and krestart."""
    if krestart == 0:
        # no restart: no .ic line, so every trial starts from the operating point that ngspice finds itself
        return {"ic_params": "* none: krestart 0", "ic_lines": "", "ic_nodes": " ".join(nodes), "ic_count": len(nodes),
                "icbase": f"{name.lower()}_ic", "krestart": 0}
    return {"ic_params": ".param " + " ".join(f"ic{k}=0" for k in range(len(nodes))),
            "ic_lines": "\n".join(f".ic v({node})={{ic{k}}}" for k, node in enumerate(nodes)),
            "ic_nodes": " ".join(nodes), "ic_count": len(nodes), "icbase": f"{name.lower()}_ic", "krestart": krestart}


def _search(kit, cell, corner, arc, edge, work, name, entries, timescale, guides=None, krestart=None, settings=None,
            resolution=1.0):
    """({(i, j): entry dict}, cpu s, deck path) of one constraint deck over a list of entries.
    krestart: the deck's restart setting; by default the corner's band's (cells.BANDS).
    settings: deck settings that replace the band's (method.deck_settings), as the noise measure's variants do.
    resolution: a share of the search tolerance to stop at instead (the noise measure's finer searches).

    guides: per entry (guide, goal guess, pushout guess) in s; guide 0 sweeps the whole window, 1 sweeps around the
    guesses, 2 around the results of the entries of this deck that neighbour it in the table (search.guesses).
    """
    if arc.kind not in ("setup", "hold", "recovery", "removal"):
        raise UgrolError(f"{cell.name} {arc.timing_type}: the constraint deck takes setup, hold, recovery and removal arcs")
    if len(arc.side_states) != 1:
        raise UgrolError(f"{cell.name} {arc.timing_type} on {arc.pin}: {len(arc.side_states)} side states; the constraint "
                         f"job searches one")
    shape = check_entries(entries)
    if krestart is None:
        krestart = cells.BANDS[cells.band_of(corner.vdd)]["krestart"]
    nodes = netlist.nodes(cell.name)
    guides = guides or [(0, 0.0, 0.0)] * len(entries)
    if len(guides) != len(entries):
        raise UgrolError(f"{len(guides)} guides for {len(entries)} entries")
    edges, fields = common_fields(kit, cell, corner)
    capture = arc.capture[edge]
    before, after = arc.levels(edge)
    # mode 2 first moves the pin to the level it holds at the clock edge, and returns from it at the edge under test
    vold, vnew = (after, before) if arc.mode == 2 else (before, after)
    # sgn: the way the output moves on a capture; a holding arc's reference trial captures the value it must not
    sense = (-1 if capture else 1) if arc.holding else (1 if capture else -1)
    vth = edges.vth_share * corner.vdd
    fields |= {
        "timing_type": arc.timing_type, "edge": edge, "output": arc.output.lower(), "load": light_load(kit, cell),
        "related": arc.related_pin.lower(), "pin": arc.pin.lower(), "vold": vold * corner.vdd, "vnew": vnew * corner.vdd,
        "mode": arc.mode, "vth": vth, "refguess": timescale["delay_s"], "nsweep": NSWEEP,
        "capmargin": CAP_MARGIN, "pushk": 1 + DEGRADE_PCT / 100, "tolabs": TOL_ABS_PS * resolution * 1e-12,
        "tolrel": TOL_REL * resolution, "tolmax": TOL_MAX_PS * resolution * 1e-12,
        "sgn": sense, "holding": int(arc.holding), "glitch": GLITCH_SHARE,
        "premove": int(arc.premove), "vstart": (vnew if arc.premove else vold) * corner.vdd,
        "vold_q": (capture if arc.holding else 1 - capture) * corner.vdd,
        "sides": side_sources(cell, (arc.related_pin, arc.pin), corner.vdd, arc.side_states[0]),
        "entry_i": series(e[0] for e in entries), "entry_j": series(e[1] for e in entries),
        "entry_slewc": series(e[2] for e in entries), "entry_slewd": series(e[3] for e in entries),
        **{f"entry_{key}": series(e[4][key] for e in entries) for key in PHASES},
        # compose reads "a -b" as a - b: guesses may be negative, so each goes in parentheses
        "entry_guide": series(g[0] for g in guides), "entry_gg": series((g[1] for g in guides), "({:.10g})"),
        "entry_gp": series((g[2] for g in guides), "({:.10g})"), "nguide": NGUIDE, "gshare": GSHARE,
        "gnear": GNEAR, **initial_fields(nodes, name, krestart),
        **settings_fields(deck_settings(corner.vdd, settings)),
    }
    criteria = search.Criteria(vth=vth, sense=sense, pushk=1 + DEGRADE_PCT / 100, vdd=corner.vdd,
                               tolabs=TOL_ABS_PS * resolution, tolrel=TOL_REL * resolution,
                               tolmax=TOL_MAX_PS * resolution, nsweep=NSWEEP,
                               capmargin=CAP_MARGIN, nguide=NGUIDE, gshare=GSHARE,
                               gnear=GNEAR, holding=arc.holding, refsign=-1 if arc.mode == 3 else 1,
                               glitch=GLITCH_SHARE, share=resolution)
    plan = [(e[0], e[1], e[2], e[3], *g) for e, g in zip(entries, guides)]
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("constraint.sp", **fields), work, name))
    try:
        initial = {"nodes": nodes, "cell": cell.name,
                   "read": lambda file: (Path(work) / file).read_text(errors="replace")}
        found = search.check_table(text, criteria, shape, plan, initial)
    except UgrolError as error:
        raise UgrolError(f"{cell.name} {corner.name} {arc.timing_type} {edge}_constraint on {arc.pin} ({name}): "
                         f"{error}") from None
    for i, j, related, constrained, phases in entries:
        found[i, j] |= {"related_s": related, "constrained_s": constrained, "phases": phases}
    deck = Path(work) / f"{name}.sp"
    return found, cpu, str(deck.relative_to(ROOT)) if deck.is_relative_to(ROOT) else str(deck)


def _key(x, y):
    return round(x * 1e18), round(y * 1e18)  # as


class _Table:
    """The searches of one constraint table: every point searched once, kept by its slews."""

    def __init__(self, kit, cell, corner, arc, edge, work, timescale, index, band=None, split=1):
        self.args = (kit, cell, corner, arc, edge, work)
        self.timescale = timescale
        self.name = grids.table_name(arc, edge)
        self.index_1, self.index_2 = list(index[0]), list(index[1])
        band = band or {"points": grids.MAX_POINTS, "tops_s": []}
        self.points, self.tops = band["points"], list(band["tops_s"])
        self.split = split
        self.known, self.decks, self.seeded = {}, [], set()

    def search(self, points, label, purpose, guide_index=None):
        """Search the points not searched yet in one deck, each around the bilinear values of the table on
        guide_index (the current index by default); before any table exists the deck guides each point from the
        points before it that neighbour it in the table."""
        # a point known only by its values from a seed run is searched again where it becomes a grid point, so that
        # every written entry keeps its whole search record
        todo = list(dict.fromkeys((x, y) for x, y in points if _key(x, y) not in self.known
                                  or (label.startswith("grid") and _key(x, y) in self.seeded)))
        if not todo:
            return
        if self.known:
            index_1, index_2 = guide_index or (self.index_1, self.index_2)
            tables = {d: {"index_1": index_1, "index_2": index_2, "values": self.values(d, index_1, index_2)}
                      for d in DEFINITIONS}
            guides = [(1, liberty.bilinear(tables["goal"], x, y), liberty.bilinear(tables["pushout"], x, y)) for x, y in todo]
        else:
            guides = [(2, 0.0, 0.0)] * len(todo)
        whole = todo == self.grid_points()
        if whole:
            # the whole grid, row by row, so that guide 2 finds each entry's neighbours above and to its left
            places = [(i, j) for i in range(len(self.index_1)) for j in range(len(self.index_2))]
        else:
            places = [(0, k) for k in range(len(todo))]
        entries = [(i, j, x, y, dict(PHASES)) for (i, j), (x, y) in zip(places, todo)]
        parts = 1 if whole or guides[0][0] == 2 else max(1, min(self.split, len(todo) // 4))
        if parts == 1:
            found, cpu, deck = _search(*self.args, f"{self.name}_{label}", entries, self.timescale, guides)
            decks = [deck]
        else:
            # guided points need no neighbour, so their decks run side by side; the CPU is the whole group's,
            # because the threads' child processes share one account
            shares = [list(range(len(todo)))[k::parts] for k in range(parts)]

            def one(k, share):
                part = [(0, n, *entries[m][2:]) for n, m in enumerate(share)]
                return _search(*self.args, f"{self.name}_{label}_{k}", part, self.timescale, [guides[m] for m in share])

            done, cpu = ngspice.timed(lambda: Parallel(n_jobs=parts, prefer="threads")(
                delayed(one)(k, share) for k, share in enumerate(shares)))
            found, decks = {}, []
            for share, (part, _, deck) in zip(shares, done):
                found |= {places[m]: part[0, n] for n, m in enumerate(share)}
                decks.append(deck)
        for place, (x, y) in zip(places, todo):
            self.known[_key(x, y)] = found[place]
        self.decks.append({"deck": decks[0] if len(decks) == 1 else decks, "purpose": purpose, "points": len(todo),
                           "cpu_s": cpu})

    def grid_points(self):
        return [(x, y) for x in self.index_1 for y in self.index_2]

    def values(self, definition, index_1=None, index_2=None):
        return [[self.known[_key(x, y)][definition + "_ps"] * 1e-12 for y in index_2 or self.index_2]
                for x in index_1 or self.index_1]

    def compare(self, points, rel, absolute):
        """Each point's direct values against the table's bilinear value: (records, [(excess, a, b)])."""
        tables = {definition: {"index_1": self.index_1, "index_2": self.index_2, "values": self.values(definition)}
                  for definition in DEFINITIONS}
        records, missed = [], []
        for a, b, x, y in points:
            entry = self.known[_key(x, y)]
            record = {"cell": [a, b], "related_s": x, "constrained_s": y}
            excess = 0.0
            for definition in DEFINITIONS:
                direct = entry[definition + "_ps"] * 1e-12
                written = liberty.bilinear(tables[definition], x, y)
                error, limit, ok = grids.judge(direct, written, rel, absolute)
                record[definition] = {"direct_s": direct, "table_s": written, "error_s": error, "limit_s": limit, "ok": ok}
                excess = max(excess, error / limit)
            records.append(record)
            if excess > 1:
                missed.append((excess, a, b))
        return records, missed

    def seed(self, job):
        """Take the searches of an earlier job of the same table and corner: its grid entries whole, and its
        refinement centres and proof 2 points by their values."""
        for place, entry in job["states"]["-"]["entries"].items():
            i, j = (int(k) for k in place.split(","))
            self.known[_key(job["index_1"][i], job["index_2"][j])] = entry
        records = [c for round_ in job["refinement"] for c in round_["centres"]] + job["proof2"]["points"]
        values = {}
        for record in records:
            values[_key(record["related_s"], record["constrained_s"])] = {
                f"{definition}_ps": record[definition]["direct_s"] * 1e12 for definition in DEFINITIONS}
        for definition, by_top in (job.get("ranges") or {}).items():
            for record in by_top.values():
                for point in record["worst"]["points"]:
                    key = _key(point["related_s"], point["constrained_s"])
                    values.setdefault(key, {})[f"{definition}_ps"] = point["direct_s"] * 1e12
        for key, value in values.items():
            if key not in self.known and len(value) == len(DEFINITIONS):
                self.known[key] = value
                self.seeded.add(key)

    def at_count(self):
        return len(self.index_1) >= self.points and len(self.index_2) >= self.points

    def refine(self, rounds):
        """Centre searches; where one misses, both axes gain the cell's midpoint and the new points are searched.
        With candidate tops the cells under the lowest top are refined first, then those under the next."""
        if self.at_count():
            # nothing can be added, so no centre is searched
            rounds.append({"index_1": self.index_1, "index_2": self.index_2, "centres": [], "missed": 0,
                           "grown": False, "at_count": True})
            return
        for top in sorted(self.tops) or [None]:
            while not self.at_count():
                points = [point for point in grids.centres(self.index_1, self.index_2)
                          if top is None or max(self.index_1[point[0] + 1], self.index_2[point[1] + 1]) <= top * (1 + 1e-9)]
                self.search([(x, y) for _, _, x, y in points], f"centres{len(rounds)}", "refinement")
                records, missed = self.compare(points, grids.REFINE_REL, grids.REFINE_ABS)
                grown = (grids.refined(self.index_1, self.index_2, missed, self.points) if missed
                         else (self.index_1, self.index_2))
                rounds.append({"index_1": self.index_1, "index_2": self.index_2, "centres": records, "top_s": top,
                               "missed": len(missed), "grown": list(grown) != [self.index_1, self.index_2]})
                if not rounds[-1]["grown"]:
                    break
                before = (self.index_1, self.index_2)
                self.index_1, self.index_2 = grown
                self.search(self.grid_points(), f"grid{len(rounds)}", "refinement", before)

    def proof2_alone(self, definition, round_):
        """Proof 2 of one definition's table searched afresh with both guesses taken from that table alone, as a
        written library whose sibling table is left out guides it (verify.fresh_proof2): [record] in the order of
        grids.proof_points. Never served from the searches already made."""
        points = grids.proof_points(self.index_1, self.index_2)
        table = {"index_1": self.index_1, "index_2": self.index_2, "values": self.values(definition)}
        entries = [(0, k, x, y, dict(PHASES)) for k, (_, _, x, y) in enumerate(points)]
        guides = [(1, liberty.bilinear(table, x, y), liberty.bilinear(table, x, y)) for _, _, x, y in points]
        found, cpu, deck = _search(*self.args, f"{self.name}_proof{round_}_{definition}", entries, self.timescale, guides)
        self.decks.append({"deck": deck, "purpose": "proof 2", "points": len(points), "cpu_s": cpu})
        records = []
        for k, (_, _, x, y) in enumerate(points):
            direct = found[0, k][definition + "_ps"] * 1e-12
            written = liberty.bilinear(table, x, y)
            error, limit, ok = grids.judge(direct, written, grids.PROOF_REL, grids.PROOF_ABS)
            records.append({"direct_s": direct, "table_s": written, "error_s": error, "limit_s": limit, "ok": ok})
        return records

    def proof2(self, round_):
        """Proof 2: fresh searches at the fixed points between grid points against the bilinear value; with
        candidate tops, also at the last cell's second point of the table cut at each top."""
        points = grids.proof_points(self.index_1, self.index_2)
        extra = grids.range_points(self.index_1, self.index_2, self.tops)
        self.search([(x, y) for _, _, x, y in points] + extra, f"proof{round_}", "proof 2")
        records, _ = self.compare(points, grids.PROOF_REL, grids.PROOF_ABS)
        worst = {definition: _worst_record(records, definition) for definition in DEFINITIONS}
        return {"index_1": self.index_1, "index_2": self.index_2, "points": records, "worst": worst}

    def direct(self, definition):
        """callable(x, y) -> the searched value in s of one definition at a point already searched."""
        def value(x, y):
            key = _key(x, y)
            if key not in self.known:
                raise UgrolError(f"{self.name}: no search at ({x * 1e12:.4g} ps, {y * 1e12:.4g} ps)")
            return self.known[key][definition + "_ps"] * 1e-12
        return value

    def ranges(self):
        """{definition: {top: (verdict, worst record)}} of the table cut at each candidate top (s, as a str key)."""
        out = {}
        for definition in DEFINITIONS:
            written = {"index_1": self.index_1, "index_2": self.index_2, "values": self.values(definition)}
            out[definition] = {}
            for top in self.tops:
                verdict, worst = grids.top_verdict(self.index_1, self.index_2, top, self.direct(definition), written)
                out[definition][f"{top:.6e}"] = {"top_s": top, "verdict": verdict, "worst": worst}
        return out


def _worst_record(records, definition):
    """The proof 2 record of one definition with the greatest error over limit, with the table's verdict (all ok)."""
    top = max(records, key=lambda record: record[definition]["error_s"] / record[definition]["limit_s"])
    return {"related_s": top["related_s"], "constrained_s": top["constrained_s"], **top[definition],
            "ok": all(record[definition]["ok"] for record in records)}


def constraint_job(kit, cell, corner, arc, edge, work, grid, timescale, entries=None, refine=False, split=1, seed=None):
    """One constraint table by the deck's sweeps and bisections; returns the job's result dict (SI).

    With entries, [(i, j, related_pin_transition, constrained_pin_transition, phases)], only those are searched
    (one deck) and returned as they are. Otherwise the table's starting index (grid["tables"], else
    grid["constraint"]) is searched; with refine, or where proof 2 misses, it is refined; proof 2 then judges it.
    A definition whose table misses proof 2 after refinement is marked left out. seed: the job dict of the same
    table at the same corner from an earlier refinement run, whose index and searches this one goes on from.
    """
    if entries is not None:
        found, cpu, deck = _search(kit, cell, corner, arc, edge, work, grids.table_name(arc, edge), entries, timescale)
        return {"kind": "constraint", "cell": cell.name, "corner": corner.name, "pin": arc.pin,
                "related_pin": arc.related_pin, "timing_type": arc.timing_type, "edge": edge, "load": light_load(kit, cell),
                "timescale_s": timescale["delay_s"], "phases": PHASES, "cpu_s": cpu, "deck": deck,
                "entries": {f"{i},{j}": value for (i, j), value in found.items()}}
    name = grids.table_name(arc, edge)
    start = grid["tables"][name] if "tables" in grid else grid["constraint"]
    if seed is not None:
        if (seed["cell"], seed["corner"], seed["pin"], seed["timing_type"], seed["edge"]) != \
                (cell.name, corner.name, arc.pin, arc.timing_type, edge):
            raise UgrolError(f"{cell.name} {corner.name} {name}: the seed job is of another table or corner")
        start = (seed["index_1"], seed["index_2"], f"the index of run {seed['run']} and its searches")
    table = _Table(kit, cell, corner, arc, edge, work, timescale, start, grid.get("band"), split)
    if seed is not None:
        table.seed(seed)
    source = start[2] if len(start) > 2 else "the given grid"
    probe = noise_probe(kit, cell, corner, arc, edge, work, timescale, start)
    table.search(table.grid_points(), "grid", "grid")
    rounds = []
    if refine:
        table.refine(rounds)
    proofs = [table.proof2(0)]
    if not all(proofs[-1]["worst"][d]["ok"] for d in DEFINITIONS) and not refine:
        table.refine(rounds)
        proofs.append(table.proof2(1))
    proof, alone = proofs[-1], None
    left = {definition: not proof["worst"][definition]["ok"] for definition in DEFINITIONS}
    ranges = table.ranges() if table.tops else None
    if ranges:
        # the cell's range job decides what is left out, from every table's verdicts at each candidate top
        left = {definition: None for definition in DEFINITIONS}
    elif sum(left.values()) == 1:
        # One definition's table is left out. The written one's proof 2 of record is then the search that its own
        # library reproduces, guided by its values alone (as verify.fresh_proof2 guides it); the search guided by both
        # tables is kept beside it. Where the two differ, they differ within the search tolerance.
        kept = next(definition for definition in DEFINITIONS if not left[definition])
        records = table.proof2_alone(kept, len(proofs))
        points = [dict(point) | {kept: record} for point, record in zip(proof["points"], records)]
        worst = _worst_record(points, kept)
        alone = {"definition": kept, "worst_guided_by_both": proof["worst"][kept], "worst": worst}
        proof = proof | {"points": points, "worst": proof["worst"] | {kept: worst}}
        left[kept] = not worst["ok"]
    index_1, index_2 = table.index_1, table.index_2
    entries_json = {f"{i},{j}": table.known[_key(x, y)] for i, x in enumerate(index_1) for j, y in enumerate(index_2)}
    states = {"-": {"tables": {definition: table.values(definition) for definition in DEFINITIONS}, "entries": entries_json}}
    cpu = {purpose: sum(d["cpu_s"] for d in table.decks if d["purpose"] == purpose)
           for purpose in ("grid", "refinement", "proof 2")} | {"noise": probe["cpu_s"]}
    return {
        "kind": "constraint", "cell": cell.name, "corner": corner.name, "pin": arc.pin, "related_pin": arc.related_pin,
        "timing_type": arc.timing_type, "edge": edge, "index_1": index_1, "index_2": index_2,
        "start": {"index_1": list(start[0]), "index_2": list(start[1]), "source": source}, "load": light_load(kit, cell),
        "criteria": {"nsweep": NSWEEP, "cap_margin": CAP_MARGIN, "tol_abs_ps": TOL_ABS_PS, "tol_rel": TOL_REL,
                     "tol_max_ps": TOL_MAX_PS, "pushk": 1 + DEGRADE_PCT / 100},
        "timescale_s": timescale["delay_s"], "phases": PHASES, "cpu_s": sum(cpu.values()), "cpu_by_purpose_s": cpu,
        "decks": table.decks, "refinement": rounds, "refined": bool(rounds), "proof2": proof,
        "proof2_before_refinement": proofs[0] if len(proofs) > 1 else None, "proof2_alone": alone,
        "left_out": left, "band": grid.get("band"), "ranges": ranges, "noise": probe,
        "states": states, "worst": {definition: _worst_table(states, definition, len(index_1), len(index_2))
                                    for definition in DEFINITIONS},
    }


def noise_probe(kit, cell, corner, arc, edge, work, timescale, index):
    """The noise measure at the middle point of a table's starting index, before its grid is searched. A spread
    over the search tolerance fails the job with the figures, so that no value of the table is written."""
    result = noise.measure(_search, kit, cell, corner, arc, edge, work, timescale, [noise.middle_point(index)])
    if not result["ok"]:
        raise UgrolError(f"{cell.name} {corner.name} {grids.table_name(arc, edge)}: the boundary moves more than the "
                         f"search tolerance under small changes to the transient, so the band's ngspice settings "
                         f"cannot resolve it:\n{noise.text(result)}")
    return result


def _worst_table(states, definition, rows, columns):
    """Entry by entry, the greatest value over the side states, sign included (finding L6)."""
    out = []
    for i in range(rows):
        out.append([search.worst({state: found["tables"][definition][i][j] for state, found in states.items()})[1]
                    for j in range(columns)])
    return out


def delay_job(kit, cell, corner, arc, work, grid, timescale, kper=KPER):
    """One delay table (cell_rise, cell_fall, rise_transition, fall_transition) of a rising_edge arc."""
    edges, fields = common_fields(kit, cell, corner)
    index_1, index_2 = grid["delay"]
    if arc.timing_type != "rising_edge":
        raise UgrolError(f"{cell.name} {arc.related_pin} to {arc.pin} {arc.timing_type}: the delay deck takes rising_edge arcs")
    data = cell.data_pin
    fields |= {
        "timing_type": arc.timing_type, "related": arc.related_pin.lower(), "output": arc.pin.lower(),
        "data": data.lower(), "sides": side_sources(cell, (arc.related_pin, data), corner.vdd), "vth": edges.vth_share * corner.vdd, "vlo": edges.lower_share * corner.vdd,
        "vhi": edges.upper_share * corner.vdd, "derate": edges.derate, "timescale": timescale["delay_s"],
        "kper": kper, "settle": SETTLE_SHARE, "doublings": SETTLE_DOUBLINGS,
        "index_1": series(index_1), "index_2": series(index_2), "tmax_share": DELAY_TMAX_SHARE,
    }
    name = f"{arc.related_pin}_{arc.pin}_{arc.timing_type}"
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("delay.sp", **fields), work, name))
    try:
        tables, periods = parse_delay(text, len(index_1), len(index_2))
    except UgrolError as error:
        raise UgrolError(f"{cell.name} {corner.name} {arc.related_pin} to {arc.pin} {arc.timing_type}: {error}") from None
    return {
        "kind": "delay", "cell": cell.name, "corner": corner.name, "pin": arc.pin, "related_pin": arc.related_pin,
        "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "index_1": index_1, "index_2": index_2,
        "tables": tables, "periods_s": periods, "timescale_s": timescale["delay_s"], "kper": kper, "cpu_s": cpu,
    }


def any_delay_job(kit, cell, corner, arc, work, grid, timescale):
    """The delay job of an arc: rising_edge by decks/delay.sp, clear by decks/clear.sp (ugrol.clear)."""
    if arc.timing_type == "clear":
        return clear_job(kit, cell, corner, arc, work, grid, timescale)
    return delay_job(kit, cell, corner, arc, work, grid, timescale)


def range_job(kit, cell, corner, folder, work, grid, timescale):
    """The range of a cell at a corner whose band has candidate tops, for each definition: the top (the first
    candidate, highest first, at which every remaining table proves), the tables left out, max_capacitance on
    each output, and the delay tables over the range (input_net_transition up to the top, load up to
    max_capacitance), searched afresh."""
    band = grid.get("band") or {}
    tops = list(band.get("tops_s") or [])
    if not tops:
        raise UgrolError(f"{cell.name} {corner.name}: band {band.get('band')} has no candidate tops, so no range")
    jobs = {}
    for name, kind, arguments in jobs_of(cell, corner):
        if kind in ("constraint", "delay"):
            path = folder / "jobs" / f"{name}.json"
            if not path.is_file():
                raise UgrolError(f"{cell.name} {corner.name}: job {name} has not finished; the range needs it")
            jobs[name] = (kind, arguments, json.loads(path.read_text()))
    constraints = {grids.table_name(*arguments): job for kind, arguments, job in jobs.values() if kind == "constraint"}
    for name, job in constraints.items():
        if not job.get("ranges"):
            raise UgrolError(f"{cell.name} {corner.name} {name}: the job holds no verdicts at the candidate tops")

    # choose each definition's top from the tables' verdicts
    out = {}
    for definition in DEFINITIONS:
        verdicts = {name: {record["top_s"]: record["verdict"] for record in job["ranges"][definition].values()}
                    for name, job in constraints.items()}
        verdicts = {name: {top: by_top[_nearest(by_top, top)] for top in tops} for name, by_top in verdicts.items()}
        top, left = grids.choose_range(verdicts, tops)
        out[definition] = {"top_s": top, "verdicts": {name: [verdicts[name][t] for t in tops] for name in verdicts},
                           "left_out": {}, "kept": {}}
        for name, job in constraints.items():
            by_top = job["ranges"][definition]
            at = left.get(name, top)
            record = by_top[_nearest({r["top_s"]: k for k, r in by_top.items()}, at, value=True)]
            arc_fields = {key: job[key] for key in ("pin", "timing_type", "edge")}
            if name in left:
                out[definition]["left_out"][name] = {"top_s": at, "reason": "range", "worst": record["worst"], **arc_fields}
            else:
                out[definition]["kept"][name] = {"index": grids.cut(job["index_1"], job["index_2"], top),
                                                 "proof2": record["worst"], "guided_by": "both"}

    # a table kept in one library alone is judged again as that library reproduces it: guided by its own values
    cpu = 0.0
    for definition in DEFINITIONS:
        other = DEFINITIONS[1 - DEFINITIONS.index(definition)]
        for name, kept in list(out[definition]["kept"].items()):
            if name in out[other]["kept"]:
                continue
            arc, edge = next(arguments for kind, arguments, _ in jobs.values()
                             if kind == "constraint" and grids.table_name(*arguments) == name)
            job = constraints[name]
            index_1, index_2 = kept["index"]
            values = [row[:len(index_2)] for row in job["worst"][definition][:len(index_1)]]
            record, spent = _proof2_alone(kit, cell, corner, arc, edge, work, timescale, definition,
                                          {"index_1": index_1, "index_2": index_2, "values": values})
            cpu += spent
            kept |= {"proof2_guided_by_both": kept["proof2"], "proof2": record, "guided_by": definition}
            if not all(point["ok"] for point in record["points"]):
                out[definition]["left_out"][name] = {"top_s": out[definition]["top_s"], "reason": "alone",
                                                     "worst": record, **{key: job[key] for key in ("pin", "timing_type", "edge")}}
                del out[definition]["kept"][name]

    # max_capacitance of each output from its rising_edge arc, where either output transition reaches the top; then
    # every delay arc of the output over the range
    delays = {}
    arcs = sorted(((arguments[0], job) for kind, arguments, job in jobs.values() if kind == "delay"),
                  key=lambda pair: pair[0].timing_type != "rising_edge")
    for definition in DEFINITIONS:
        top = out[definition]["top_s"]
        loads = out[definition].setdefault("max_capacitance_f", {})
        for arc, job in arcs:
            if arc.timing_type == "rising_edge":
                group = {form: {"index_1": job["index_1"], "index_2": job["index_2"], "values": job["tables"][form]}
                         for form in FORMS} | {"timing_type": arc.timing_type, "pin": arc.pin, "related_pin": arc.related_pin}
                loads[arc.pin] = liberty.max_capacitance(group, top)
            if arc.pin not in loads:
                raise UgrolError(f"{cell.name} {corner.name}: output {arc.pin} has no rising_edge arc to set its "
                                 f"max_capacitance")
            load = loads[arc.pin]
            index_1 = [x for x in job["index_1"] if x < top * (1 - 1e-9)] + [top]
            index_2 = [c for c in job["index_2"] if c < load * (1 - 1e-9)] + [load]
            key = (arc.related_pin, arc.pin, arc.timing_type, round(top, 18), round(load, 21))
            if key not in delays:
                delays[key] = any_delay_job(kit, cell, corner, arc, work / f"delay_{len(delays)}",
                                            {"delay": (index_1, index_2)}, timescale)
                cpu += delays[key]["cpu_s"]
            out[definition].setdefault("delays", []).append(delays[key])
    return {"kind": "range", "cell": cell.name, "corner": corner.name, "band": band, "tops_s": tops,
            "definitions": out, "cpu_s": cpu}


def _nearest(by_top, top, value=False):
    """The key of by_top ({top in s: ...}) equal to top within 1e-6 of it, or with value its value."""
    for candidate in by_top:
        if abs(candidate - top) <= 1e-6 * top:
            return by_top[candidate] if value else candidate
    raise UgrolError(f"no verdict at the top {top * 1e12:.4g} ps")


def _proof2_alone(kit, cell, corner, arc, edge, work, timescale, definition, table):
    """Proof 2 of one written table searched afresh, both guesses from its own values: (record, CPU s)."""
    points = grids.proof_points(table["index_1"], table["index_2"])
    entries = [(0, k, x, y, dict(PHASES)) for k, (_, _, x, y) in enumerate(points)]
    guides = [(1, liberty.bilinear(table, x, y), liberty.bilinear(table, x, y)) for _, _, x, y in points]
    name = f"{grids.table_name(arc, edge)}_alone_{definition}"
    found, cpu, deck = _search(kit, cell, corner, arc, edge, work, name, entries, timescale, guides)
    records = []
    for k, (_, _, x, y) in enumerate(points):
        direct = found[0, k][definition + "_ps"] * 1e-12
        written = liberty.bilinear(table, x, y)
        error, limit, ok = grids.judge(direct, written, grids.PROOF_REL, grids.PROOF_ABS)
        records.append({"related_s": x, "constrained_s": y, "direct_s": direct, "table_s": written, "error_s": error,
                        "limit_s": limit, "ok": ok})
    worst = max(records, key=lambda record: record["error_s"] / record["limit_s"])
    return dict(worst, rows=len(table["index_1"]), columns=len(table["index_2"]), points=records, deck=deck), cpu


FORMS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def parse_delay(text, rows, columns):
    """({form: rows x columns values in s}, clock periods in s) from DELAY lines.

    ABSENT, ABORTED, UNSETTLED, garbled or missing lines fail.
    """
    number = search.NUMBER
    # ngspice lower-cases the text of set: ABSENT may print as absent.
    pattern = re.compile(rf"DELAY (\d+) (\d+) slew=({number}) load=({number}) " +
                         " ".join(rf"{form}=({number}|ABSENT|absent)" for form in FORMS) +
                         rf" per=({number}) doublings=(\d+)$")
    found, periods = {}, {}
    done = False
    for raw in text.splitlines():
        line = raw.strip()
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        if line.startswith("DELAY"):
            if line.endswith("ABORTED"):
                raise UgrolError(f"the transient stopped early: {line}")
            if " UNSETTLED " in line:
                raise UgrolError(f"the output did not settle before the next clock edge within the doublings of "
                                 f"the clock period: {line}")
            match = pattern.match(line)
            if not match:
                raise UgrolError(f"garbled delay line: {line[:200]}")
            i, j = int(match.group(1)), int(match.group(2))
            values = match.groups()[4:8]
            if any(value.upper() == "ABSENT" for value in values):
                raise UgrolError(f"entry ({i}, {j}): the output did not cross a threshold: {line}")
            if (i, j) in found:
                raise UgrolError(f"entry ({i}, {j}) printed twice")
            found[i, j] = [float(value) * 1e-12 for value in values]
            periods[i, j] = float(match.group(9)) * 1e-12
        elif line == "DONE":
            done = True
    missing = [(i, j) for i in range(rows) for j in range(columns) if (i, j) not in found]
    if missing or not done:
        raise UgrolError(f"delay log lacks entries {missing[:5]}{'...' if len(missing) > 5 else ''}"
                         f"{'' if done else ' and its DONE line'}")
    bad = [(i, j) for (i, j), values in found.items() if not all(v > 0 and math.isfinite(v) for v in values)]
    if bad:
        raise UgrolError(f"delay entries not positive: {bad}")
    tables = {form: [[found[i, j][k] for j in range(columns)] for i in range(rows)] for k, form in enumerate(FORMS)}
    return tables, [[periods[i, j] for j in range(columns)] for i in range(rows)]


def capacitance_job(kit, cell, corner, pin, work, timescale, windows=CAP_WINDOWS):
    """rise_capacitance and fall_capacitance of one input pin, by charge over swing."""
    edges, fields = common_fields(kit, cell, corner)
    load = light_load(kit, cell)
    ramp = QUICK * edges.rampk
    scale = timescale["delay_s"]
    window = windows * scale
    r1 = 2 * scale
    f1 = r1 + window + scale
    # the other inputs low, and an asynchronous clear released
    others = "\n".join(f"v{other.lower()} {other.lower()} 0 {cell.rest.get(other, 0) * corner.vdd:.10g}"
                       for other in cell.inputs if other != pin)
    fields |= {
        "pin": pin, "node": pin.lower(), "load": load, "loads": "\n".join(f"c{out.lower()} {out.lower()} 0 {load}" for out in cell.outputs),
        "others": others, "r1": r1, "r1e": r1 + ramp, "f1": f1, "f1e": f1 + ramp, "w1": r1 + window,
        "w2": f1 + window, "tstop": f1 + window + 0.4 * scale, "tmax": DELAY_TMAX_SHARE * scale,
    }
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("capacitance.sp", **fields), work, f"{pin}_capacitance"))
    return {"kind": "capacitance", "cell": cell.name, "corner": corner.name, "pin": pin, **parse_capacitance(text),
            "timescale_s": scale, "windows": windows, "cpu_s": cpu}


def parse_capacitance(text):
    number = search.NUMBER
    found, done = None, False
    for raw in text.splitlines():
        line = raw.strip()
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        if line.startswith("CAP"):
            match = re.fullmatch(rf"CAP rise_capacitance=({number}) fall_capacitance=({number})", line)
            if not match:
                raise UgrolError(f"capacitance not measured: {line[:200]}")
            found = {"rise_capacitance": float(match.group(1)) * 1e-15, "fall_capacitance": float(match.group(2)) * 1e-15}
        elif line == "DONE":
            done = True
    if found is None or not done:
        raise UgrolError("the capacitance log has no CAP line or no DONE line")
    if not all(0 < value < 1e-12 for value in found.values()):
        raise UgrolError(f"capacitance out of range (0 to 1 pF): {found}")
    return found


# ---- jobs and the run folder

def jobs_of(cell, corner):
    """[(job name, kind, arguments)] for one cell at one corner; the grid and the timescale come first."""
    found = [(f"{cell.name}.{corner.name}.grid", "grid", ()), (f"{cell.name}.{corner.name}.timescale", "timescale", ())]
    for arc in cell.constraints:
        for edge in arc.edges:
            found.append((f"{cell.name}.{corner.name}.{arc.pin}_{arc.timing_type}_{edge}", "constraint", (arc, edge)))
    for arc in cell.delays:
        found.append((f"{cell.name}.{corner.name}.{arc.related_pin}_{arc.pin}_{arc.timing_type}", "delay", (arc,)))
    for pin in cell.inputs:
        found.append((f"{cell.name}.{corner.name}.{pin}_capacitance", "capacitance", (pin,)))
    for arc in cell.pulses:
        for edge in arc.edges:
            found.append((f"{cell.name}.{corner.name}.{arc.pin}_min_pulse_width_{edge}", "pulse", (arc, edge)))
    if cells.BANDS[cells.band_of(corner.vdd)]["tops"]:
        found.append((f"{cell.name}.{corner.name}.range", "range", ()))
    return found


FIRST = ("grid", "timescale")
LAST = ("range",)


def prepared(folder, cell, corner):
    """(grid, timescale) of a cell at a corner from the run's finished grid and timescale jobs."""
    found = {}
    for kind in FIRST:
        path = folder / "jobs" / f"{cell.name}.{corner.name}.{kind}.json"
        if not path.is_file():
            raise UgrolError(f"{cell.name} at {corner.name}: the {kind} job has not finished ({path})")
        try:
            found[kind] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise UgrolError(f"{path} is not valid JSON: {error}") from None
    return found["grid"]["grid"], found["timescale"]


def _one(kit_name, cell_name, corner_name, name, kind, arguments, folder, refine=False, split=1, seed=None):
    kit, cell, corner = Kit(kit_name), cells.cell(cell_name), Corner.parse(corner_name)
    work = folder / "work" / name
    started = time.time()
    if kind == "grid":
        result = grids.grid_job(kit, cell, corner, work, fresh=refine)
    elif kind == "timescale":
        result = timescale_job(kit, cell, corner, work)
    else:
        grid, timescale = prepared(folder, cell, corner)
        if kind == "constraint":
            seeded = None
            if seed:
                path = run_folder(seed) / "jobs" / f"{name}.json"
                if not path.is_file():
                    raise UgrolError(f"{name}: the seed run {seed} has no such job ({path})")
                seeded = json.loads(path.read_text()) | {"run": seed}
            result = constraint_job(kit, cell, corner, *arguments, work, grid, timescale, refine=refine, split=split,
                                    seed=seeded)
        elif kind == "delay":
            result = any_delay_job(kit, cell, corner, *arguments, work, grid, timescale)
        elif kind == "pulse":
            result = pulse_job(kit, cell, corner, *arguments, work, grid, timescale)
        elif kind == "range":
            result = range_job(kit, cell, corner, folder, work, grid, timescale)
        else:
            result = capacitance_job(kit, cell, corner, *arguments, work, timescale)
    result |= {"job": name, "wall_s": round(time.time() - started, 3)}
    target = folder / "jobs" / f"{name}.json"
    temporary = target.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(result, indent=1, default=float))
    temporary.replace(target)
    return name


class Progress:
    """One printed line a finished job: the job, its value, and jobs done of jobs planned."""

    def __init__(self, out=print):
        self.done, self.planned, self.out = 0, 0, out

    def plan(self, count):
        self.planned += count

    def finished(self, name, summary):
        self.done += 1
        self.out(f"[{self.done}/{self.planned}] {name}: {summary}", flush=True)


def job_summary(folder, name):
    """The value or table of a finished job, in a few words, from its JSON."""
    path = folder / "jobs" / f"{name}.json"
    try:
        job = json.loads(path.read_text())
        kind = job["kind"]
        if kind == "constraint":
            flags = {True: "yes", False: "no", None: "by the range job"}
            left = ", ".join(f"{definition} {flags[job['left_out'][definition]]}" for definition in DEFINITIONS)
            return f"table {len(job['index_1'])} x {len(job['index_2'])}, left out: {left}"
        if kind == "delay":
            return f"{len(job['tables'])} tables {len(job['index_1'])} x {len(job['index_2'])}"
        if kind == "capacitance":
            return ", ".join(f"{form} {job[form] * 1e15:.6g} fF" for form in ("rise_capacitance", "fall_capacitance"))
        if kind == "pulse":
            return f"index {len(job['index_1'])} points" + (", left out" if job["left_out"] else "")
        if kind == "grid":
            return f"ratio {job['ratio']:.6g}"
        if kind == "timescale":
            return f"delay {job['delay_s'] * 1e12:.6g} ps"
        if kind == "range":
            return "tops " + ", ".join(f"{definition} {job['definitions'][definition]['top_s'] * 1e12:.6g} ps"
                                       for definition in DEFINITIONS)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise UgrolError(f"{path}: the finished job cannot be read back ({error!r})") from None
    raise UgrolError(f"{path}: no summary for a job of kind {kind!r}")


def run_reported(function, todo, jobs, progress):
    """Run function(*args) for each args of todo, jobs at a time; each returns (name, summary, error text or None).
    A line goes to progress as each ends. Returns {name: error text} of those that failed."""
    errors = {}
    if not todo:
        return errors
    for name, summary, error in Parallel(n_jobs=jobs, backend="loky", return_as="generator_unordered")(
            delayed(function)(*args) for args in todo):
        if error is None:
            progress.finished(name, summary)
        else:
            progress.finished(name, "FAILED: " + (error.splitlines() or ["(no message)"])[0][:300])
            errors[name] = error
    return errors


def _run(todo, jobs, progress):
    """Run the jobs, jobs at a time, with a line on progress as each ends; the error texts of those that failed."""
    def guarded(*args):
        try:
            name = _one(*args)
            return name, job_summary(args[6], name), None
        except UgrolError as error:
            return args[3], None, str(error)

    return [f"{name}: {error}" for name, error in run_reported(guarded, todo, jobs, progress).items()]


def characterise(run_id, cell_names, corner_names, jobs=1, kit_name="sky130_fd_sc_hd", only=None, refine=False,
                 split=1, seed=None, out=print):
    """Run every missing job of the cells at the corners, the grid and timescale of each first, printing a line
    through out as each ends. Returns the run folder; the Liberty is written by assemble.write_libraries. refine:
    start every constraint table from the kit's index and refine it (otherwise tables start from cells.INDEX and are
    refined only where proof 2 misses)."""
    kit = Kit(kit_name)
    chosen = [cells.cell(name) for name in cell_names]
    corners = [Corner.parse(name) for name in corner_names]
    kit.header()
    folder = run_folder(run_id)
    (folder / "jobs").mkdir(parents=True, exist_ok=True)
    for cell in chosen:
        netlist.netlist(cell.name)  # extract once, before the workers start
    stages = ([], [], [])
    for cell in chosen:
        for corner in corners:
            for name, kind, arguments in jobs_of(cell, corner):
                if only and kind not in only and kind not in FIRST:
                    continue
                if not (folder / "jobs" / f"{name}.json").is_file():
                    stage = 0 if kind in FIRST else 2 if kind in LAST else 1
                    stages[stage].append((kit_name, cell.name, corner.name, name, kind, arguments, folder, refine, split,
                                          seed))
    write_manifest(folder, kit, chosen, corners, jobs, refine)
    errors, skipped = [], 0
    progress = Progress(out)
    progress.plan(sum(len(stage) for stage in stages))
    for stage in stages:
        failed = {tuple(error.split(":", 1)[0].split(".")[:2]) for error in errors}
        ready = [args for args in stage if (args[1], args[2]) not in failed]
        left = len(stage) - len(ready)
        if left:
            progress.planned -= left
            pairs = sorted({f"{args[1]} at {args[2]}" for args in stage if (args[1], args[2]) in failed})
            out(f"{left} job{'s' if left > 1 else ''} not started, for want of the failed jobs before them "
                f"({'; '.join(pairs)}): {progress.planned} planned now", flush=True)
        skipped += left
        errors += _run(ready, jobs, progress)
    if errors:
        total = sum(len(stage) for stage in stages)
        raise UgrolError(f"{len(errors)} of {total} jobs failed"
                         + (f" and {skipped} were not started, for want of the jobs before them" if skipped else "")
                         + f"; finished jobs are kept in {folder / 'jobs'}:\n" + "\n".join(errors))
    return folder


def table_run(run_id, cell_name, corner_name, table, jobs=1):
    """(kit, cell, corner, arc, edge, run folder, grid, timescale) for work on one constraint table outside a
    characterisation: the run's grid, timescale and capacitance jobs are run first where they are missing."""
    kit, cell, corner = Kit(), cells.cell(cell_name), Corner.parse(corner_name)
    arc, edge = grids.arc_of(cell, table)
    folder = characterise(run_id, [cell.name], [corner.name], jobs=jobs, only=("capacitance",))
    grid, timescale = prepared(folder, cell, corner)
    return kit, cell, corner, arc, edge, folder, grid, timescale


def noise_run(run_id, cell_name, corner_name, table, points=None, settings=None):
    """`ugrol noise`: the noise measure on one table at the given points (s), by default the middle point of its
    starting index, under settings in place of the band's. Writes runs/RUN_ID/noise/CELL.CORNER.TABLE.json and
    returns (result, path)."""
    kit, cell, corner, arc, edge, folder, grid, timescale = table_run(run_id, cell_name, corner_name, table)
    points = points or [noise.middle_point(grid["tables"][table])]
    name = f"{cell.name}.{corner.name}.{table}"
    result = noise.measure(_search, kit, cell, corner, arc, edge, folder / "work" / f"{name}.noise", timescale,
                           points, settings)
    path = folder / "noise" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result | {"cell": cell.name, "corner": corner.name, "table": table}, indent=1,
                               default=str))
    return result, path


def adopt(run_id, source_id, cell_name, corner_name):
    """Copy the finished jobs of one cell at one corner from run source_id into run run_id, where that run lacks them,
    and record each in run_id's adopted.json with the source run and its commit, so that the written Liberty names
    where its numbers come from. Returns the names copied; a job the run already has is never replaced."""
    cell, corner = cells.cell(cell_name), Corner.parse(corner_name)
    source, target = run_folder(source_id), run_folder(run_id)
    if source == target:
        raise UgrolError(f"run {run_id} cannot adopt its own jobs")
    manifest = source / "manifest.json"
    if not manifest.is_file():
        raise UgrolError(f"{manifest} is missing: the source run's commit is unknown")
    commit = json.loads(manifest.read_text())["commit"]
    (target / "jobs").mkdir(parents=True, exist_ok=True)
    record = target / "adopted.json"
    adopted = json.loads(record.read_text()) if record.is_file() else {}
    todo = [path for path in sorted((source / "jobs").glob(f"{cell.name}.{corner.name}.*.json"))
            if not (target / "jobs" / path.name).is_file()]
    if not todo:
        raise UgrolError(f"run {source_id} has no job of {cell.name} at {corner.name} that run {run_id} lacks")
    for path in todo:
        try:
            json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise UgrolError(f"{path} is not valid JSON ({error}); nothing was adopted") from None
    for path in todo:
        (target / "jobs" / path.name).write_text(path.read_text())
        adopted[path.name[:-len(".json")]] = {"run": source_id, "commit": commit}
    record.write_text(json.dumps(adopted, indent=1, sort_keys=True))
    return [path.name[:-len(".json")] for path in todo]


def write_manifest(folder, kit, chosen, corners, jobs, refine=False):
    import hashlib

    def digest(path):
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()

    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "decks"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    files = {str(netlist.kit_models_path()): digest(netlist.kit_models_path()), str(kit.header().path): digest(kit.header().path)}
    for cell in chosen:
        path = netlist.netlist(cell.name)[0]
        files[str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)] = digest(path)
    manifest = {
        "commit": commit or "none", "uncommitted_changes": bool(dirty), "ngspice": ngspice.version(),
        "python": platform.python_version(), "kit_files": files,
        "cells": [cell.name for cell in chosen], "corners": [corner.name for corner in corners],
        "kit_grid": {cell.name: grids.kit_grid(kit, cell) for cell in chosen},
        "search": {"nsweep": NSWEEP, "nguide": NGUIDE, "gshare": GSHARE, "gnear": GNEAR, "cap_margin": CAP_MARGIN, "tol_abs_ps": TOL_ABS_PS, "tol_rel": TOL_REL,
                   "tol_max_ps": TOL_MAX_PS, "quick_s": QUICK,
                   "tmax_share": TMAX_SHARE, "trail": TRAIL, "noise_resolution": noise.RESOLUTION, "delay_tmax_share": DELAY_TMAX_SHARE, "violation_delay_degrade_pct": DEGRADE_PCT, "options": {corner.name: ngspice.options(corner.vdd) for corner in corners},
                   "krestart": {corner.name: cells.BANDS[cells.band_of(corner.vdd)]["krestart"] for corner in corners},
                   "phases": PHASES, "doublings": DOUBLINGS, "kper": KPER, "settle_share": SETTLE_SHARE,
                   "settle_doublings": SETTLE_DOUBLINGS, "cap_windows": CAP_WINDOWS},
        "seeds": "none: release 0.1 runs are deterministic (no mismatch)",
        "refinement": {"requested": refine, "rel": grids.REFINE_REL, "abs_s": grids.REFINE_ABS,
                       "max_points": grids.MAX_POINTS, "index": "cells.INDEX"},
        "proof2": {"rel": grids.PROOF_REL, "abs_s": grids.PROOF_ABS, "at": grids.PROOF_AT, "last_at": grids.LAST_AT},
        "command": " ".join(shlex.quote(word) for word in sys.argv), "jobs": jobs,
    }
    (folder / "manifest.json").write_text(json.dumps(manifest, indent=1))
