"""Proof 1: every entry of every written constraint table passes just inside its value and fails just outside.

verify reads the written Liberty files only (the main library ugrol_sky130_fd_sc_hd__CORNER.lib holds the goal
definition, the sibling *_pushout.lib the pushout definition). For each constraint table (one cell, one
timing_type, rise_constraint or fall_constraint) one deck, decks/verify.sp, simulates every entry again:
two relaxed trials (data at a generous offset) give the entry's reference delay, then one trial at value + d
(inside: it must pass) and one at value - d (outside: it must fail), with d = 2 x tol and
tol = 0.1 % of the reference delay held between 0.2 ps and 0.4 ps. Larger offsets are safer for setup and for hold.

The deck prints measured values only. This module judges every trial from the printed line, with its own
code: it does not use the search's judge (ugrol.search) and does not read the search's job files.

    goal:    at the sample time (the clock crossing + 2 x the reference delay) Q lies past
             output_threshold_pct of the supply, on the side of the captured value.
    pushout: the goal holds, and Q's last crossing of that threshold towards the captured value comes no later
             than 1.10 x the reference delay after the clock crossing.

A trial gets no verdict, and its entry is a miss, when its line is missing, garbled, printed twice or ABORTED,
when a value the verdict needs is ABSENT, when the transient ends before its stop time, when Q did not start on
the side opposite to the captured value, when Q lies past the threshold but its crossing was not measured, or
when the measured clock crossing, data-to-clock offset or sample time is not where the deck was asked to put
it. No entry is passed or skipped by default.

Line grammar of decks/verify.sp (times in ps; ck is relative to the programmed clock crossing; dat, q, samp,
end and stop are relative to the measured clock crossing; v0 and vs in V):
    VERIFY PARAMS mode=N sgn=N vdd=V vth=V vin=V load=F rows=N columns=N
    VERIFY i j ENTRY related=X constrained=X value=X
    VERIFY i j TRIAL off=X ck=X dat=X v0=X q=X samp=X vs=X end=X stop=X     (each measured value may be ABSENT)
    VERIFY i j TRIAL off=X ABORTED
    VERIFY i j REFERENCE ref=X tol=X d=X w=X
    VERIFY i j REFERENCE ABSENT
    VERIFY DONE
TRIAL is RELAXED0, RELAXED, INSIDE or OUTSIDE.
"""

import json
import math
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from joblib import Parallel, delayed

from . import UgrolError, cells, grids, ngspice, netlist, paths, pulse, stimulus
from .kit import HEADER_CORNER, Corner, Kit, read_header
from .liberty import LIBRARY_PREFIX, bilinear, library_corner, read_library, read_library_info, written_delay

DEFINITIONS = ("goal", "pushout")
TABLES = ("rise_constraint", "fall_constraint")
TOL_ABS_PS = 0.2  # ps, least search tolerance
TOL_REL = 1e-3  # search tolerance as a share of the reference delay
TOL_MAX_PS = 0.4  # ps, greatest search tolerance
MARGIN = 2.0  # d = MARGIN x tol
PUSHK = 1.10  # 1 + violation_delay_degrade_pct (10) / 100
GLITCH = 0.10  # holding arcs, pushout: Q may stray 10 % of the supply from the rail it holds
PRINT_REL = 1e-5  # ngspice prints $&x with six significant digits
# ps, allowed gap between the measured and the requested data-to-clock offset (and the clock crossing and its
# programmed time): ngspice keeps a meas result with seven significant digits (%e), 0.01 ps at 10 to 100 ns.
OFFSET_PS = 0.02
TRIALS = ("RELAXED0", "RELAXED", "INSIDE", "OUTSIDE")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = rf"(?:{_NUMBER}|ABSENT)"
_FIELDS = ("ck", "dat", "v0", "q", "samp", "vs", "end", "stop", "pk", "win")
# pk and win come last, and only from decks that measure them (a log from before holding arcs lacks both)
_TRIAL_LINE = re.compile(rf"VERIFY (\d+) (\d+) ({'|'.join(TRIALS)}) off=({_NUMBER}) "
                         + " ".join(rf"{name}=({_VALUE})" for name in _FIELDS[:-2])
                         + rf"(?: pk=({_VALUE}) win=({_VALUE}))?$")
_ABORTED_LINE = re.compile(rf"VERIFY (\d+) (\d+) ({'|'.join(TRIALS)}) off=({_NUMBER}) ABORTED$")
_ENTRY_LINE = re.compile(rf"VERIFY (\d+) (\d+) ENTRY related=({_NUMBER}) constrained=({_NUMBER}) value=({_NUMBER})$")
_REFERENCE_LINE = re.compile(rf"VERIFY (\d+) (\d+) REFERENCE ref=({_NUMBER}) tol=({_NUMBER}) d=({_NUMBER}) w=({_NUMBER})$")
_REFERENCE_ABSENT = re.compile(r"VERIFY (\d+) (\d+) REFERENCE ABSENT$")
_PARAMS_LINE = re.compile(rf"VERIFY PARAMS mode=({_NUMBER}) sgn=({_NUMBER}) vdd=({_NUMBER}) vth=({_NUMBER}) "
                          rf"vin=({_NUMBER}) load=({_NUMBER}) rows=({_NUMBER}) columns=({_NUMBER})$")
_PREFIX = re.compile(r"VERIFY (\d+) (\d+) (\w+)")


# ---------------------------------------------------------------------------------------------------------------
# What a pass is


@dataclass(frozen=True)
class Criteria:
    """The judge's settings for one table: the definition, the arc kind and the captured value's side."""

    definition: str  # goal or pushout
    kind: str  # setup, hold, recovery or removal
    vdd: float  # V
    vth: float  # V, output_threshold_pct x vdd
    sense: int  # +1: the captured value is 1 (Q must lie above vth); -1: it is 0
    pushk: float = PUSHK
    tolabs_ps: float = TOL_ABS_PS
    tolrel: float = TOL_REL
    tolmax_ps: float = TOL_MAX_PS
    margin: float = MARGIN
    holding: bool = False  # a pass leaves Q as it was; sense is then the way the relaxed (capturing) trials move it
    glitch: float = GLITCH

    def __post_init__(self):
        if self.definition not in DEFINITIONS:
            raise UgrolError(f"definition {self.definition!r} is not one of {', '.join(DEFINITIONS)}")
        if self.kind not in ("setup", "hold", "recovery", "removal"):
            raise UgrolError(f"arc kind {self.kind!r}: verify takes setup, hold, recovery and removal arcs")
        if self.sense not in (1, -1):
            raise UgrolError(f"sense {self.sense!r} is not +1 or -1")

    def tol_ps(self, ref_ps):
        return min(max(self.tolabs_ps, self.tolrel * ref_ps), self.tolmax_ps)

    def d_ps(self, ref_ps):
        return self.margin * self.tol_ps(ref_ps)


@dataclass
class Trial:
    """One printed trial line. q is None when Q did not cross (ABSENT); other ABSENT values are None as well."""

    i: int
    j: int
    name: str
    off: float  # ps, the data-to-clock offset the deck was asked for
    ck: float | None = None
    dat: float | None = None
    v0: float | None = None
    q: float | None = None
    samp: float | None = None
    vs: float | None = None
    end: float | None = None
    stop: float | None = None
    pk: float | None = None  # V, holding arcs: Q's extreme towards the captured side over the window
    win: float | None = None  # ps, the window's end
    aborted: bool = False
    line: str = ""


@dataclass
class Log:
    params: dict | None = None
    entries: dict = field(default_factory=dict)  # (i, j) -> (related, constrained, value) in ps
    trials: dict = field(default_factory=dict)  # (i, j, name) -> Trial
    references: dict = field(default_factory=dict)  # (i, j) -> (ref, tol, d, w) in ps, or None when ABSENT
    faults: dict = field(default_factory=dict)  # (i, j) -> [text], or (None, None) for the whole table
    done: bool = False

    def fault(self, i, j, text):
        self.faults.setdefault((i, j), []).append(text)


def _number(text):
    return None if text == "ABSENT" else float(text)


def parse(text):
    """Every VERIFY line of a verify deck's log. Garbled and repeated lines are kept as faults, never dropped."""
    log = Log()
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("VERIFY"):
            continue
        if line == "VERIFY DONE":
            log.done = True
            continue
        if match := _PARAMS_LINE.match(line):
            if log.params is not None:
                log.fault(None, None, f"PARAMS line printed twice: {line[:200]}")
            g = [float(x) for x in match.groups()]
            log.params = {"mode": g[0], "sgn": g[1], "vdd": g[2], "vth": g[3], "vin": g[4], "load": g[5],
                          "rows": g[6], "columns": g[7]}
            continue
        prefix = _PREFIX.match(line)
        if not prefix:
            log.fault(None, None, f"garbled line: {line[:200]}")
            continue
        i, j, word = int(prefix.group(1)), int(prefix.group(2)), prefix.group(3)
        if word in TRIALS:
            if (i, j, word) in log.trials:
                log.fault(i, j, f"{word} line printed twice: {line[:200]}")
                continue
            if match := _ABORTED_LINE.match(line):
                log.trials[i, j, word] = Trial(i, j, word, float(match.group(4)), aborted=True, line=line)
            elif match := _TRIAL_LINE.match(line):
                g = match.groups()
                log.trials[i, j, word] = Trial(i, j, word, float(g[3]), *(None if x is None else _number(x) for x in g[4:]),
                                               line=line)
            else:
                log.fault(i, j, f"garbled {word} line: {line[:200]}")
        elif word == "ENTRY":
            match = _ENTRY_LINE.match(line)
            if not match or (i, j) in log.entries:
                log.fault(i, j, f"{'garbled' if not match else 'repeated'} ENTRY line: {line[:200]}")
                continue
            log.entries[i, j] = tuple(float(x) for x in match.groups()[2:])
        elif word == "REFERENCE":
            if (i, j) in log.references:
                log.fault(i, j, f"REFERENCE line printed twice: {line[:200]}")
            elif match := _REFERENCE_LINE.match(line):
                log.references[i, j] = tuple(float(x) for x in match.groups()[2:])
            elif _REFERENCE_ABSENT.match(line):
                log.references[i, j] = None
            else:
                log.fault(i, j, f"garbled REFERENCE line: {line[:200]}")
        else:
            log.fault(i, j, f"garbled line: {line[:200]}")
    return log


def _close(a, b, absolute=1e-4):
    """Equal within six printed significant digits (absolute in ps or V for values near zero)."""
    return abs(a - b) <= PRINT_REL * max(abs(a), abs(b)) + absolute


def judge(trial, criteria, ref_ps=None):
    """(verdict, note) of one trial from its printed values: True passes, False fails, None has no verdict.

    ref_ps is the entry's reference delay; with it the sample time and the pushout limit are checked, without
    it (the relaxed trials) only the goal at the deck's own sample time is judged.
    """
    if trial is None:
        return None, "the line is missing"
    if trial.aborted:
        return None, "the transient stopped early (ABORTED)"
    absent = [name for name in ("ck", "dat", "v0", "samp", "vs", "end", "stop") if getattr(trial, name) is None]
    if absent:
        return None, f"{', '.join(absent)} not measured (ABSENT)"
    if trial.end < trial.stop - PRINT_REL * abs(trial.stop) - 1e-3 or trial.end < trial.samp:
        return None, f"the transient ends at {trial.end:g} ps, before its stop time {trial.stop:g} ps or the sample time"
    if abs(trial.ck) > OFFSET_PS:
        return None, f"the clock crossed {trial.ck:g} ps away from its programmed time"
    measured = -trial.dat if criteria.kind in ("setup", "recovery") else trial.dat
    if abs(measured - trial.off) > OFFSET_PS + PRINT_REL * max(abs(measured), abs(trial.off)):
        return None, f"the measured data-to-clock offset {measured:g} ps is not the requested {trial.off:g} ps"
    if criteria.sense * (trial.v0 - criteria.vth) >= 0:
        return None, f"Q did not start opposite to the captured value (Q {trial.v0:g} V before the clock edge)"
    if ref_ps is not None and not _close(trial.samp, 2 * ref_ps, 1e-3):
        return None, f"the sample time {trial.samp:g} ps is not 2 x the reference delay {ref_ps:g} ps"
    if criteria.holding and ref_ps is not None:
        return _judge_held(trial, criteria, ref_ps)
    goal = criteria.sense * (trial.vs - criteria.vth) > 0
    side = "above" if criteria.sense > 0 else "below"
    if goal and trial.q is None:
        return None, f"Q lies {side} {criteria.vth:g} V at the sample time but its crossing was not measured (ABSENT)"
    at_sample = f"Q {trial.vs:g} V at the sample time {trial.samp:g} ps, threshold {criteria.vth:g} V"
    crossing = "no crossing" if trial.q is None else f"crossing {trial.q:g} ps"
    if criteria.definition == "goal" or ref_ps is None:
        return goal, f"{at_sample}; {crossing}"
    limit = criteria.pushk * ref_ps
    within = trial.q is not None and trial.q <= limit
    return goal and within, f"{at_sample}; {crossing}, limit {limit:g} ps"


def _judge_held(trial, criteria, ref_ps):
    """A holding arc's trial: Q must not reach the threshold between the clock edge and 2 x the reference delay past
    the later of the clock crossing and the end of the pin's ramp, nor cross it later in the trial (goal), nor stray
    past glitch x vdd from its rail (pushout). The window must reach at least 2 x the reference delay past both
    crossings."""
    if trial.pk is None or trial.win is None:
        return None, "the holding window's extreme of Q was not measured (ABSENT)"
    least = max(2 * ref_ps, trial.dat + 2 * ref_ps)
    if trial.win < least - PRINT_REL * abs(least) - 1e-3:
        return None, f"the holding window ends at {trial.win:g} ps, before {least:g} ps"
    if trial.end < trial.win:
        return None, f"the transient ends at {trial.end:g} ps, inside the holding window"
    rail = 0.0 if criteria.sense > 0 else criteria.vdd
    # Q crossing the threshold after the window, still within the trial, did not hold either
    reached = criteria.sense * (trial.pk - criteria.vth) >= 0 or trial.q is not None
    strayed = criteria.sense * (trial.pk - rail) > criteria.glitch * criteria.vdd
    note = (f"Q's extreme {trial.pk:g} V up to {trial.win:g} ps, threshold {criteria.vth:g} V"
            + ("" if trial.q is None else f", crossed at {trial.q:g} ps"))
    if criteria.definition == "goal":
        return not reached, note
    return not reached and not strayed, f"{note}, rail {rail:g} V and {criteria.glitch:g} x {criteria.vdd:g} V"


# ---------------------------------------------------------------------------------------------------------------
# Entries and misses


@dataclass(frozen=True)
class Outcome:
    """What one trial showed: its offset, the verdict (True, False, or None for no verdict) and the printed Q."""

    trial: str  # inside or outside
    offset_ps: float | None
    passed: bool | None
    vs: float | None = None  # V, Q at the sample time
    q_ps: float | None = None  # Q's crossing after the clock crossing
    note: str = ""

    def text(self):
        where = f"{self.trial} {self.offset_ps:g} ps" if self.offset_ps is not None else self.trial
        verdict = {True: "passes", False: "fails", None: "no verdict"}[self.passed]
        return f"{where} {verdict} ({self.note})"


@dataclass(frozen=True)
class Miss:
    library: str
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str  # rise_constraint or fall_constraint
    corner: str
    definition: str
    i: int
    j: int
    related_ps: float  # related_pin_transition
    constrained_ps: float  # constrained_pin_transition
    value_ps: float  # the written value
    inside: Outcome
    outside: Outcome
    reason: str

    def __str__(self):
        return (f"{self.cell} {self.timing_type} {self.table} ({self.pin} to related_pin {self.related_pin}), "
                f"corner {self.corner}, {self.definition} ({self.library}): entry ({self.i}, {self.j}) at "
                f"related_pin_transition {self.related_ps:g} ps, constrained_pin_transition {self.constrained_ps:g} ps, "
                f"written {self.value_ps:g} ps: {self.reason}; {self.inside.text()}; {self.outside.text()}")


@dataclass(frozen=True)
class Table:
    """One written constraint table and what its deck needs."""

    library: str  # library name
    path: str  # Liberty file
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    corner: str
    criteria: Criteria
    index_1: tuple  # s, related_pin_transition
    index_2: tuple  # s, constrained_pin_transition
    values: tuple  # s, values[i][j]

    @property
    def name(self):
        return f"{self.library}.{self.cell}.{self.pin}_{self.timing_type}_{self.table}"


MODES = {"setup": 1, "recovery": 1, "hold": 2, "removal": 3}


def check_entry(log, table, i, j):
    """(miss or None, record) of one entry, from its lines alone."""
    c = table.criteria
    value_ps = table.values[i][j] * 1e12
    related_ps, constrained_ps = table.index_1[i] * 1e12, table.index_2[j] * 1e12
    record = {"i": i, "j": j, "related_ps": related_ps, "constrained_ps": constrained_ps, "value_ps": value_ps}
    reasons = log.faults.get((None, None), []) + log.faults.get((i, j), [])
    if not log.trials:
        # nothing ran: the faults (or the missing lines) are the whole story
        reasons = reasons or ["the log holds no trial line"]
        none = Outcome("inside", None, None, note="no trial"), Outcome("outside", None, None, note="no trial")
        record |= {"ref_ps": None, "tol_ps": None, "d_ps": None, "inside": asdict(none[0]),
                   "outside": asdict(none[1]), "ok": False, "reasons": reasons}
        return Miss(table.library, table.cell, table.pin, table.related_pin, table.timing_type, table.table,
                    table.corner, c.definition, i, j, related_ps, constrained_ps, value_ps, *none,
                    "; ".join(reasons)), record
    params = log.params
    want = {"mode": MODES[c.kind], "sgn": c.sense, "vdd": c.vdd, "vth": c.vth,
            "rows": len(table.index_1), "columns": len(table.index_2)}
    if params is None:
        reasons.append("the PARAMS line is missing")
    else:
        wrong = [f"{key} {params[key]:g} (expected {value:g})" for key, value in want.items()
                 if not _close(params[key], value, 1e-9)]
        if wrong:
            reasons.append(f"the deck ran with {', '.join(wrong)}")
    if not log.done:
        reasons.append("the log has no DONE line: the deck stopped before its end")
    entry = log.entries.get((i, j))
    if entry is None:
        reasons.append("the ENTRY line is missing")
    else:
        for name, got, expected in zip(("related_pin_transition", "constrained_pin_transition", "value"), entry,
                                       (related_ps, constrained_ps, value_ps)):
            if not _close(got, expected):
                reasons.append(f"the deck took {name} {got:g} ps, the Liberty holds {expected:g} ps")
    # the reference delay: the second relaxed trial's clock-to-Q delay
    ref_ps = None
    for name in ("RELAXED0", "RELAXED"):
        verdict, note = judge(log.trials.get((i, j, name)), c)
        if verdict is not True:
            reasons.append(f"the relaxed trial {name} did not capture: {note}")
    relaxed = log.trials.get((i, j, "RELAXED"))
    if relaxed is not None and not relaxed.aborted and relaxed.q is not None and relaxed.q > 0:
        ref_ps = relaxed.q
    if (i, j) not in log.references:
        reasons.append("the REFERENCE line is missing")
    elif log.references[i, j] is None:
        reasons.append("the deck printed no reference delay (REFERENCE ABSENT)")
    elif ref_ps is not None:
        ref, tol, d, w = log.references[i, j]
        if not _close(ref, ref_ps) or not _close(tol, c.tol_ps(ref_ps)) or not _close(d, c.d_ps(ref_ps)):
            reasons.append(f"REFERENCE ref={ref:g} tol={tol:g} d={d:g} ps disagrees with the relaxed delay "
                           f"{ref_ps:g} ps (tol {c.tol_ps(ref_ps):g} ps, d {c.d_ps(ref_ps):g} ps)")
    outcomes = {}
    d_ps = c.d_ps(ref_ps) if ref_ps is not None else None
    for name, sign in (("INSIDE", 1), ("OUTSIDE", -1)):
        trial = log.trials.get((i, j, name))
        wanted = value_ps + sign * d_ps if d_ps is not None else None
        if ref_ps is None:
            verdict, note = None, "no reference delay"
        else:
            verdict, note = judge(trial, c, ref_ps)
            if trial is not None and verdict is not None and not _close(trial.off, wanted):
                verdict, note = None, f"the deck tried {trial.off:g} ps, not value {'+' if sign > 0 else '-'} d = {wanted:g} ps"
        outcomes[name] = Outcome(name.lower(), trial.off if trial is not None else wanted, verdict,
                                 trial.vs if trial is not None else None, trial.q if trial is not None else None, note)
    inside, outside = outcomes["INSIDE"], outcomes["OUTSIDE"]
    if inside.passed is None or outside.passed is None:
        reasons.append("a trial has no verdict")
    else:
        if not inside.passed:
            reasons.append("inside fails: it must pass")
        if outside.passed:
            reasons.append("outside passes: it must fail")
    record |= {"ref_ps": ref_ps, "tol_ps": c.tol_ps(ref_ps) if ref_ps else None, "d_ps": d_ps,
               "inside": asdict(inside), "outside": asdict(outside), "ok": not reasons, "reasons": reasons}
    if not reasons:
        return None, record
    miss = Miss(table.library, table.cell, table.pin, table.related_pin, table.timing_type, table.table,
                table.corner, c.definition, i, j, related_ps, constrained_ps, value_ps, inside, outside,
                "; ".join(reasons))
    return miss, record


def check_table(text, table, deck_fault=None):
    """(misses, records) of every entry of one table from its deck's log. deck_fault (a text) marks a deck
    that did not run: every entry is then a miss."""
    log = parse(text)
    known = {(i, j) for i in range(len(table.index_1)) for j in range(len(table.index_2))}
    extra = sorted({key[:2] for key in log.trials} - known)
    if extra:
        log.fault(None, None, f"trial lines for entries outside the table: {extra}")
    if deck_fault:
        log = Log(faults={(None, None): [deck_fault]}, done=True)
    misses, records = [], []
    for i, j in sorted(known):
        miss, record = check_entry(log, table, i, j)
        records.append(record)
        if miss is not None:
            misses.append(miss)
    return misses, records


# ---------------------------------------------------------------------------------------------------------------
# Tables of a written Liberty


def tables_of(lib_path, definition, allow_empty=False):
    """Every constraint table of a written Liberty as Table records. allow_empty: a library whose every table was
    left out gives an empty list (the caller accounts for each table) rather than an error."""
    if definition not in DEFINITIONS:
        raise UgrolError(f"definition {definition!r} is not one of {', '.join(DEFINITIONS)}")
    lib_path = Path(lib_path)
    name, corner = library_corner(lib_path, definition)
    header = read_header(lib_path)
    if header.output_threshold_pct_rise != header.output_threshold_pct_fall:
        raise UgrolError(f"{lib_path}: output_threshold_pct_rise and _fall differ; verify takes one threshold")
    vth = header.output_threshold_pct_rise / 100 * corner.vdd
    found = []
    for cell_name, result in read_library(lib_path).items():
        cell = cells.cell(cell_name)
        for group in result.get("constraints", []):
            arcs = [arc for arc in cell.constraints if (arc.pin, arc.related_pin, arc.timing_type) ==
                    (group["pin"], group["related_pin"], group["timing_type"])]
            if len(arcs) != 1:
                raise UgrolError(f"{lib_path}: {cell_name} {group['timing_type']} on {group['pin']} to related_pin "
                                 f"{group['related_pin']} is not one arc of the catalogue")
            arc = arcs[0]
            for table in TABLES:
                if table not in group:
                    continue
                edge = table.split("_")[0]
                if edge not in arc.edges:
                    raise UgrolError(f"{lib_path}: {cell_name} {arc.timing_type} has a {table}, which the catalogue "
                                     f"does not list")
                captured = arc.capture[edge]
                sense = (-1 if captured else 1) if arc.holding else (1 if captured else -1)
                criteria = Criteria(definition, arc.kind, corner.vdd, vth, sense, holding=arc.holding)
                t = group[table]
                found.append(Table(name, str(lib_path), cell_name, arc.pin, arc.related_pin, arc.timing_type, table,
                                   corner.name, criteria, tuple(t["index_1"]), tuple(t["index_2"]),
                                   tuple(tuple(row) for row in t["values"])))
    if not found and not allow_empty:
        raise UgrolError(f"{lib_path}: the library holds no constraint table")
    return found


@dataclass(frozen=True)
class PulseTable:
    """One written min_pulse_width table (the same in both definitions' libraries)."""

    library: str
    path: str
    cell: str
    pin: str
    edge: str  # rise: the high pulse (rise_constraint); fall: the low pulse
    corner: str
    definition: str
    index_1: tuple  # s, related_pin_transition (the pin's own)
    values: tuple  # s

    @property
    def name(self):
        return f"{self.library}.{self.cell}.{self.pin}_min_pulse_width_{self.edge}_constraint"


def pulse_tables_of(lib_path, definition):
    """Every min_pulse_width table of a written Liberty, each checked against the catalogue's pulse arcs."""
    lib_path = Path(lib_path)
    name, corner = library_corner(lib_path, definition)
    found = []
    for cell_name, result in read_library(lib_path).items():
        cell = cells.cell(cell_name)
        for group in result.get("pulses", []):
            arcs = [arc for arc in cell.pulses if arc.pin == group["pin"]]
            if len(arcs) != 1 or group["related_pin"] != group["pin"]:
                raise UgrolError(f"{lib_path}: {cell_name} min_pulse_width on {group['pin']} (related_pin "
                                 f"{group['related_pin']}) is not one pulse arc of the catalogue")
            for table in TABLES:
                if table not in group:
                    continue
                edge = table.split("_")[0]
                if edge not in arcs[0].edges:
                    raise UgrolError(f"{lib_path}: {cell_name} min_pulse_width on {group['pin']} has a {table}, which "
                                     f"the catalogue does not list")
                found.append(PulseTable(name, str(lib_path), cell_name, group["pin"], edge, corner.name, definition,
                                        tuple(group[table]["index_1"]), tuple(group[table]["values"])))
    return found


def pulse_proof1(table, folder):
    """Proof 1 of one written min_pulse_width table (ugrol.pulse.proof1, whose judge is not the search's)."""
    cell, corner = cells.cell(table.cell), Corner.parse(table.corner)
    arc = next(a for a in cell.pulses if a.pin == table.pin)
    timescale = {"delay_s": written_delay(table.path, table.cell)}
    try:
        found = pulse.proof1(Kit(), cell, corner, arc, table.edge, list(table.index_1), list(table.values),
                             Path(folder) / table.name, timescale)
    except UgrolError as error:
        return {"table": table.name, "ok": False, "misses": len(table.values), "entries": len(table.values),
                "reasons": [f"proof 1 could not run: {error}"]}
    return {"table": table.name, "ok": found["ok"], "misses": found["misses"], "entries": len(found["records"]),
            "records": found["records"], "cpu_s": found["cpu_s"], "deck": found["deck"]}


def pulse_proof2(folder, table):
    """Proof 2 of a written min_pulse_width table from its job's direct searches: every point of the job's proof 2
    inside the written span against the written table's linear interpolation; each written interval needs one."""
    path = Path(folder) / "jobs" / f"{table.cell}.{table.corner}.{table.pin}_min_pulse_width_{table.edge}.json"
    if not path.is_file():
        raise UgrolError(f"{path}: the job of {table.name} is missing; proof 2 reads its direct points")
    try:
        job = json.loads(path.read_text())
        points = [(point["index_1"], point["direct_s"]) for point in job["proof2"]["points"]]
    except (ValueError, KeyError, TypeError) as error:
        raise UgrolError(f"{path}: the job of {table.name} holds no readable proof 2 points ({error!r})") from None
    want = {"kind": "pulse", "cell": table.cell, "corner": table.corner, "pin": table.pin, "edge": table.edge}
    wrong = {key: job.get(key) for key, value in want.items() if job.get(key) != value}
    if wrong:
        raise UgrolError(f"{path}: the job is not the one of {table.name}: {wrong}, expected {want}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for point in points for v in point):
        raise UgrolError(f"{path}: a proof 2 point of {table.name} is not a pair of finite numbers")
    index, values = list(table.index_1), list(table.values)
    records = []
    for x, direct in points:
        if not index[0] <= x <= index[-1]:
            continue
        written = pulse.interpolate(index, values, x)
        error, limit, ok = grids.judge(direct, written, grids.PROOF_REL, grids.PROOF_ABS)
        records.append({"related_ps": x * 1e12, "direct_ps": direct * 1e12, "table_ps": written * 1e12,
                        "error_ps": error * 1e12, "limit_ps": limit * 1e12, "ok": ok})
    bare = [k for k in range(len(index) - 1)
            if not any(index[k] < r["related_ps"] * 1e-12 < index[k + 1] for r in records)]
    if bare:
        raise UgrolError(f"{table.name}: no proof 2 point in the intervals {bare} of the written index")
    worst = max(records, key=lambda record: record["error_ps"] / record["limit_ps"])
    return {"table": table.name, "cell": table.cell, "timing_type": "min_pulse_width",
            "constraint": f"{table.edge}_constraint", "corner": table.corner, "definition": table.definition,
            "points": len(records), "rows": len(index), "columns": 1, "worst": worst,
            "ok": all(record["ok"] for record in records)}


def deck_fields(table, kit, refguess=None):
    """The fields of decks/verify.sp for one table. refguess (s) starts the relaxed trials; by default the written
    library's own clock-to-output delay."""
    from .characterise import PHASES, QUICK, light_load, side_sources  # stimulus settings, not the judge
    from .method import deck_settings, settings_fields

    cell = cells.cell(table.cell)
    arc = next(a for a in cell.constraints if a.timing_type == table.timing_type and a.pin == table.pin)
    corner = Corner.parse(table.corner)
    edges = stimulus.edges(read_header(table.path))
    c = table.criteria
    path, ports = netlist.netlist(cell.name)
    vnew = corner.vdd if c.sense > 0 else 0.0
    flat = [value for row in table.values for value in row]
    return {
        "cell": cell.name, "timing_type": table.timing_type, "table": table.table, "pin_name": arc.pin,
        "related_name": arc.related_pin, "corner": corner.name, "definition": c.definition,
        "models": netlist.models_path(corner.process), "section": corner.process, "netlist": path, "temp": corner.temp,
        "vdd": corner.vdd, "instance": netlist.instance(cell.name, ports),
        "output": arc.output.lower(), "load": light_load(kit, cell),
        "related": arc.related_pin.lower(), "pin": arc.pin.lower(), "mode": MODES[c.kind],
        "holding": int(c.holding), "sides": side_sources(cell, (arc.related_pin, arc.pin), corner.vdd, arc.side_states[0]),
        "premove": int(arc.premove), "vstart": vnew if arc.premove else corner.vdd - vnew,
        "vold": corner.vdd - vnew, "vnew": vnew, "vth": c.vth, "vin": edges.pin_share * corner.vdd,
        "pin_share": edges.pin_share, "rampk": edges.rampk, "quick": QUICK,
        "refguess": written_delay(table.path, cell.name) if refguess is None else refguess, **settings_fields(deck_settings(corner.vdd)), "tolabs": c.tolabs_ps * 1e-12,
        "tolrel": c.tolrel, "tolmax": c.tolmax_ps * 1e-12, "margin": c.margin, "sgn": c.sense, **PHASES,
        "index_1": " ".join(f"{x:.10g}" for x in table.index_1),
        "index_2": " ".join(f"{x:.10g}" for x in table.index_2),
        "values": " ".join(f"({x:.10g})" for x in flat),
    }


def _run_table(table, fields, folder):
    """(misses, records, seconds, deck folder) of one deck run. A deck that does not run leaves every entry of
    its table a miss."""
    started = time.time()
    work = Path(folder) / table.name
    try:
        text, fault = ngspice.run(ngspice.fill("verify.sp", **fields), work, "verify"), None
    except UgrolError as error:
        text, fault = "", f"the deck did not run: {str(error)[:400]}"
    misses, records = check_table(text, table, fault)
    return misses, records, round(time.time() - started, 3), str(work)


def point_proof1(cell_name, corner_name, pin, timing_type, edge, definition, related, constrained, value, refguess,
                 folder):
    """Proof 1 of one searched value that no Liberty holds (a datasheet row): the verify deck on a table of one
    entry, its thresholds from the kit's header. {"ok", "record", "misses", "seconds", "deck"}."""
    kit = Kit()
    header_path = kit.liberty_path(HEADER_CORNER)
    header = read_header(header_path)
    corner = Corner.parse(corner_name)
    cell = cells.cell(cell_name)
    arc = next((a for a in cell.constraints if (a.pin, a.timing_type) == (pin, timing_type)), None)
    if arc is None or edge not in arc.edges:
        raise UgrolError(f"{cell_name} has no {timing_type} {edge}_constraint on {pin}")
    captured = arc.capture[edge]
    sense = (-1 if captured else 1) if arc.holding else (1 if captured else -1)
    criteria = Criteria(definition, arc.kind, corner.vdd, header.output_threshold_pct_rise / 100 * corner.vdd, sense,
                        holding=arc.holding)
    table = Table("datasheet", str(header_path), cell.name, arc.pin, arc.related_pin, arc.timing_type,
                  f"{edge}_constraint", corner.name, criteria, (related,), (constrained,), ((value,),))
    misses, records, seconds, work = _run_table(table, deck_fields(table, kit, refguess), folder)
    return {"ok": not misses, "record": records[0], "misses": [str(miss) for miss in misses], "seconds": seconds,
            "deck": work}


def _run_tables(tables, folder, jobs):
    """Every table's deck, one folder each under FOLDER, jobs at a time; results in the order of tables."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    kit = Kit()
    fields = [deck_fields(table, kit) for table in tables]  # extracts each netlist once, before the workers start
    return Parallel(n_jobs=jobs, prefer="threads")(
        delayed(_run_table)(table, f, folder) for table, f in zip(tables, fields))


def verify_library(run_folder, lib_path, definition, jobs=1):
    """Re-simulate every entry of every constraint table of one written Liberty; return the misses.

    One deck per table runs in its own folder under RUN_FOLDER/verify/. definition is "goal" for the main
    library and "pushout" for the *_pushout.lib sibling.
    """
    tables = tables_of(lib_path, definition)
    done = _run_tables(tables, Path(run_folder) / "verify", jobs)
    return [miss for misses, _, _, _ in done for miss in misses]


def verify_run(run_folder, jobs=1, proof4=True):
    """Proofs 1, 2 and 4 on every Liberty of a run (RUN_FOLDER/lib/*.lib): write RUN_FOLDER/verify.json and the
    short reports, and raise UgrolError listing every miss. Returns the report dict when there is none. RUN_FOLDER
    may also be a bare run id (runs/ID). proof4=False leaves proof 4 out (a test of proof 1 alone)."""
    folder = Path(run_folder)
    if not folder.is_dir() and "/" not in str(run_folder):
        from .characterise import run_folder as folder_of

        folder = folder_of(str(run_folder))
    libs = sorted((folder / "lib").glob("*.lib"))
    if not libs:
        raise UgrolError(f"{folder / 'lib'}: no Liberty file to verify")
    plan = []
    for lib in libs:
        definition = "pushout" if lib.stem.endswith("_pushout") else "goal"
        plan.append((lib, definition, tables_of(lib, definition, allow_empty=True)))
    started = time.time()
    done = iter(_run_tables([t for _, _, tables in plan for t in tables], folder / "verify", jobs))
    report = {"run": folder.name, "ngspice": ngspice.version(), "jobs": jobs,
              "method": {"tol_abs_ps": TOL_ABS_PS, "tol_rel": TOL_REL, "tol_max_ps": TOL_MAX_PS, "d": f"{MARGIN:g} x tol", "pushk": PUSHK},
              "libraries": [], "entries": 0, "misses": []}
    all_misses = []
    for lib, definition, tables in plan:
        name, corner = library_corner(lib, definition)
        entry = {"path": str(lib.relative_to(folder)), "definition": definition, "library": name,
                 "corner": corner.name, "tables": []}
        for table in tables:
            misses, records, seconds, work = next(done)
            all_misses += misses
            report["entries"] += len(records)
            entry["tables"].append({"cell": table.cell, "pin": table.pin, "related_pin": table.related_pin,
                                    "timing_type": table.timing_type, "table": table.table, "wall_s": seconds,
                                    "deck": str(Path(work).relative_to(folder)), "entries": records,
                                    "misses": len(misses)})
        report["libraries"].append(entry)
    report["misses"] = [str(miss) for miss in all_misses]
    proof2, faults = [], []
    for _, _, tables in plan:
        for table in tables:
            try:
                proof2.append(proof2_from_jobs(folder, table))
            except UgrolError as error:
                faults.append(str(error))
    report["proof2"] = proof2

    # min_pulse_width: proof 1 afresh, proof 2 from the jobs' direct searches
    pulsed = [table for lib, definition, _ in plan for table in pulse_tables_of(lib, definition)]
    ones = Parallel(n_jobs=jobs, prefer="threads")(delayed(pulse_proof1)(t, folder / "verify") for t in pulsed)
    report["pulses"] = []
    for table, one in zip(pulsed, ones):
        record = {"library": table.library, "definition": table.definition, "corner": table.corner,
                  "table": table.name, "rows": len(table.index_1), "proof1": one}
        try:
            record["proof2"] = pulse_proof2(folder, table)
        except UgrolError as error:
            faults.append(str(error))
            record["proof2"] = None
        report["pulses"].append(record)
    pulse_missed = [r for r in report["pulses"] if not r["proof1"]["ok"] or not (r["proof2"] or {}).get("ok", True)]
    report["left_out"] = left_out(folder)
    for lib, definition, tables in plan:
        faults += [f"{lib.name}: {fault}" for fault in accounted(lib, definition, tables, report["left_out"],
                                                                  pulse_tables_of(lib, definition))]
    # after the accounting, since a table that misses now is still written in these libraries
    record_proof1_misses(folder, report)
    libraries = [(lib, definition) for lib, definition, _ in plan] if proof4 else []
    report["proof4"], fours = [], proof4_all(libraries, folder / "proof4", jobs)
    for lib, outcome in fours:
        if isinstance(outcome, str):
            faults.append(f"{lib.name}: proof 4 could not run: {outcome}")
        else:
            report["proof4"] += [{"library": outcome["library"], "corner": outcome["corner"],
                                  "definition": outcome["definition"], **path} for path in outcome["paths"]]
    report["wall_s"] = round(time.time() - started, 3)
    (folder / "verify.json").write_text(json.dumps(report, indent=1, default=float))
    write_short_reports(folder, report)
    missed = [record for record in proof2 if not record["ok"]]
    paths_missed = [record for record in report["proof4"] if not record["ok"]]
    if all_misses or missed or faults or paths_missed or pulse_missed:
        raise UgrolError(f"verify: {len(all_misses)} of {report['entries']} entries miss proof 1, {len(missed)} of "
                         f"{len(proof2)} tables miss proof 2, {len(pulse_missed)} of {len(report['pulses'])} "
                         f"min_pulse_width tables miss proof 1 or 2, {len(paths_missed)} of {len(report['proof4'])} "
                         f"paths miss proof 4, {len(faults)} parts could not be judged "
                         f"(report {folder / 'verify.json'}):\n" + "\n".join(str(miss) for miss in all_misses)
                         + "".join(f"\n{r['table']}: proof 1 {r['proof1']['misses']} misses "
                                   f"{r['proof1'].get('reasons', '')}, proof 2 "
                                   + (_pulse_text(r["proof2"]) if r["proof2"] else "not judged") for r in pulse_missed)
                         + ("\n" + proof2_text(missed) if missed else "")
                         + "".join(f"\n{r['library']} {r['path']} path: setup period {_pct(r['setup_error_pct'])}, "
                                   f"hold skew {_pct(r['hold_error_pct'])} (limit 10 %)" for r in paths_missed)
                         + "".join("\n" + fault for fault in faults))
    return report


def _pulse_text(record):
    worst = record["worst"]
    return (f"{'pass' if record['ok'] else 'MISS'}, worst {worst['error_ps']:.2f} ps against {worst['limit_ps']:.2f} ps "
            f"at {worst['related_ps']:.4g} ps over {record['points']} points")


def _pct(value):
    return "not compared (no table written)" if value is None else f"{value:+.2f} %"


def _proof4_one(lib, definition, folder):
    try:
        return lib, paths.proof4(lib, definition, folder, jobs=1)
    except UgrolError as error:
        return lib, str(error)


def proof4_all(libraries, folder, jobs):
    """[(lib, proof 4 record or the error text)] of every (lib, definition), libraries jobs at a time. Each worker
    is a process that runs its library's two paths one after the other, so that each deck's CPU time is its own."""
    return Parallel(n_jobs=jobs, backend="loky")(delayed(_proof4_one)(lib, d, folder) for lib, d in libraries)


def write_short_reports(folder, report):
    """runs/RUN_ID/proofs/CORNER.json: the short report of each corner that a sample commits beside its Liberty."""
    manifest = json.loads((folder / "manifest.json").read_text()) if (folder / "manifest.json").is_file() else {}
    corners = sorted({library["corner"] for library in report["libraries"]})
    (folder / "proofs").mkdir(exist_ok=True)
    for corner in corners:
        short = {
            "generated_by": "ugrol verify (src/ugrol/verify.py)", "run": report["run"],
            "commit": manifest.get("commit", "unknown"), "ngspice": report["ngspice"], "corner": corner,
            "proof1": [{"library": library["library"], "definition": library["definition"],
                        "tables": len(library["tables"]), "entries": sum(len(t["entries"]) for t in library["tables"]),
                        "misses": sum(t["misses"] for t in library["tables"])}
                       for library in report["libraries"] if library["corner"] == corner],
            "proof2": [record for record in report["proof2"] if record["corner"] == corner],
            "left_out": [record for record in report["left_out"] if record["corner"] == corner],
            "pulses": [{"library": record["library"], "definition": record["definition"], "table": record["table"],
                        "rows": record["rows"],
                        "proof1": {key: record["proof1"][key] for key in ("entries", "misses", "ok")},
                        "proof2": record["proof2"]}
                       for record in report.get("pulses", []) if record["corner"] == corner],
            "proof4": [{key: record[key] for key in ("library", "definition", "path", "launch", "clock_slew_s", "load_f", "sta",
                                                     "edges", "setup_error_pct", "hold_error_pct", "ok", "cpu_s")}
                       | {"spice": {key: record["spice"][key] for key in ("setup_period_s", "hold_skew_s")}}
                       for record in report["proof4"] if record["corner"] == corner],
        }
        (folder / "proofs" / f"{corner}.json").write_text(json.dumps(short, indent=1, default=float))


# ---------------------------------------------------------------------------------------------------------------
# Proof 2: direct searches between grid points against the written table


def proof2_judge(table, points, block=None):
    """Proof 2 of one written table: each point's direct value against the table's bilinear value as read from the
    Liberty. points: [(related_pin_transition, constrained_pin_transition, direct value)] in s. Returns the record
    with the worst point (greatest error over its limit). block: the points are those of the table's last
    block x block index points (grids.block_points), and the record names the block."""
    if not points:
        raise UgrolError(f"{table.name}: proof 2 has no direct point")
    if block is None:
        want, which = grids.proof_points(table.index_1, table.index_2), "proof 2's points"
    else:
        want = grids.block_points(table.index_1, table.index_2, block)
        which = f"proof 2's points of the last {block} x {block} block"
    want = sorted((x, y) for _, _, x, y in want)
    got = sorted((x, y) for x, y, _ in points)
    # the written index keeps the digits that Liberty prints, so the points agree to 1e-6, not exactly
    if len(got) != len(want) or any(abs(a - c) > 1e-6 * c or abs(b - d) > 1e-6 * d for (a, b), (c, d) in zip(got, want)):
        raise UgrolError(f"{table.name}: the direct points are not {which} of the written index "
                         f"({len(points)} given, {len(want)} expected)")
    written = {"index_1": table.index_1, "index_2": table.index_2, "values": table.values}
    records = []
    for x, y, direct in points:
        value = bilinear(written, x, y)
        error, limit, ok = grids.judge(direct, value, grids.PROOF_REL, grids.PROOF_ABS)
        records.append({"related_ps": x * 1e12, "constrained_ps": y * 1e12, "direct_ps": direct * 1e12,
                        "table_ps": value * 1e12, "error_ps": error * 1e12, "limit_ps": limit * 1e12, "ok": ok})
    worst = max(records, key=lambda record: record["error_ps"] / record["limit_ps"])
    judged = {"table": table.name, "cell": table.cell, "timing_type": table.timing_type, "constraint": table.table,
              "corner": table.corner, "definition": table.criteria.definition, "points": len(records),
              "rows": len(table.index_1), "columns": len(table.index_2), "worst": worst,
              "ok": all(record["ok"] for record in records)}
    return judged if block is None else judged | {"block": block}


def _job_of(folder, table):
    edge = table.table.split("_")[0]
    path = Path(folder) / "jobs" / f"{table.cell}.{table.corner}.{table.pin}_{table.timing_type}_{edge}.json"
    if not path.is_file():
        raise UgrolError(f"{path}: the job of {table.name} is missing; proof 2 reads its direct points")
    return json.loads(path.read_text())


def _range_of(folder, table):
    path = Path(folder) / "jobs" / f"{table.cell}.{table.corner}.range.json"
    return json.loads(path.read_text()) if path.is_file() else None


def proof2_from_jobs(folder, table):
    """Proof 2 of a written table from the direct searches its characterisation ran (at a corner with a range, the
    searches of the table cut at its top, as the range job judged them)."""
    scope = _range_of(folder, table)
    if scope is not None:
        definition = table.criteria.definition
        name = f"{table.pin}_{table.timing_type}_{table.table.split('_')[0]}"
        kept = scope["definitions"][definition]["kept"].get(name)
        if kept is None:
            raise UgrolError(f"{table.name}: written, but its range job keeps no such table")
        points = [(p["related_s"], p["constrained_s"], p["direct_s"]) for p in kept["proof2"]["points"]]
        return proof2_judge(table, points)
    job = _job_of(folder, table)
    proof = job.get("proof2")
    if not proof or not proof.get("points"):
        raise UgrolError(f"{table.name}: its job holds no proof 2 points")
    definition = table.criteria.definition
    points = [(p["related_s"], p["constrained_s"], p[definition]["direct_s"]) for p in proof["points"]]
    return proof2_judge(table, points)


PROOF1_LEFT_OUT = "proof1_left_out.json"
PROOF1_FIELDS = {"cell", "corner", "pin", "timing_type", "constraint", "definition", "reason", "misses"}
PROOF1_MISS_FIELDS = {"i", "j", "related_ps", "constrained_ps", "value_ps", "reasons"}


def proof1_key(record):
    return "/".join((record["definition"], record["cell"], record["pin"], record["timing_type"], record["constraint"]))


def read_proof1_left_out(folder):
    """{key: record} of the tables that missed proof 1 in an earlier verify of the run; {} where none did."""
    path = Path(folder) / PROOF1_LEFT_OUT
    if not path.is_file():
        return {}
    try:
        records = json.loads(path.read_text())
        if not isinstance(records, list):
            raise TypeError(f"the file holds a {type(records).__name__}, not a list")
        for record in records:
            if set(record) != PROOF1_FIELDS or record["reason"] != "proof 1":
                raise ValueError(f"a record with the fields {sorted(record)} or reason {record.get('reason')!r}")
            if not isinstance(record["misses"], list) or not record["misses"]:
                raise ValueError("a record without a list of misses")
            for miss in record["misses"]:
                if set(miss) != PROOF1_MISS_FIELDS:
                    raise ValueError(f"a miss with the fields {sorted(miss)}")
        return {proof1_key(record): record for record in records}
    except (ValueError, KeyError, TypeError) as error:
        raise UgrolError(f"{path}: not a list of proof 1 records ({error!r}); nothing was written") from None


def record_proof1_misses(folder, report):
    """Add each table of a verify report with a proof 1 miss to RUN/proof1_left_out.json, so that the run's next
    write leaves it out. A table stays there once added: a rerun of verify no longer sees it, since it is no longer
    written."""
    known = read_proof1_left_out(folder)
    added = False
    for library in report["libraries"]:
        for table in library["tables"]:
            failed = [entry for entry in table["entries"] if not entry["ok"]]
            if len(failed) != table["misses"]:
                raise UgrolError(f"{library['library']} {table['cell']} {table['timing_type']} {table['table']}: "
                                 f"{table['misses']} misses counted, {len(failed)} entries failed")
            if not failed:
                continue
            record = {"cell": table["cell"], "corner": library["corner"], "pin": table["pin"],
                      "timing_type": table["timing_type"], "constraint": table["table"],
                      "definition": library["definition"], "reason": "proof 1"}
            known[proof1_key(record)] = record | {"misses": [
                {key: entry[key] for key in ("i", "j", "related_ps", "constrained_ps", "value_ps", "reasons")}
                for entry in failed]}
            added = True
    if added:
        path = Path(folder) / PROOF1_LEFT_OUT
        path.write_text(json.dumps(sorted(known.values(), key=proof1_key), indent=1, default=float))


def left_out(folder):
    """[record] of every table a run's jobs left out of the written library, with its proof 2 error, and of every
    table that an earlier verify of the run found missing proof 1 (error_ps None, its misses listed)."""
    found = []
    for record in read_proof1_left_out(folder).values():
        first = record["misses"][0]
        found.append({key: record[key] for key in ("cell", "corner", "timing_type", "constraint", "definition", "reason")}
                     | {"error_ps": None, "limit_ps": None, "related_ps": first["related_ps"],
                        "constrained_ps": first["constrained_ps"], "written_ps": first["value_ps"],
                        "misses": len(record["misses"])})
    for path in sorted((Path(folder) / "jobs").glob("*.json")):
        job = json.loads(path.read_text())
        if job.get("kind") == "range":
            for definition, scope in job["definitions"].items():
                for name, out in sorted(scope["left_out"].items()):
                    worst = out["worst"]
                    found.append({"cell": job["cell"], "corner": job["corner"], "timing_type": out["timing_type"],
                                  "constraint": f"{out['edge']}_constraint", "definition": definition,
                                  "error_ps": worst["error_s"] * 1e12, "limit_ps": worst["limit_s"] * 1e12,
                                  "related_ps": worst["related_s"] * 1e12, "constrained_ps": worst["constrained_s"] * 1e12,
                                  "rows": worst["rows"], "columns": worst["columns"], "top_ps": out["top_s"] * 1e12,
                                  "reason": out["reason"]})
            continue
        if job.get("kind") == "pulse":
            if job["left_out"]:
                worst = job["proof2"]["worst"]
                for definition in DEFINITIONS:
                    found.append({"cell": job["cell"], "corner": job["corner"], "timing_type": "min_pulse_width",
                                  "constraint": f"{job['edge']}_constraint", "definition": definition,
                                  "error_ps": worst["error_s"] * 1e12, "limit_ps": worst["limit_s"] * 1e12,
                                  "related_ps": worst["index_1"] * 1e12, "rows": len(job["index_1"]), "columns": 1})
            continue
        if job.get("kind") != "constraint" or "left_out" not in job or job.get("ranges"):
            continue
        for definition, out in job["left_out"].items():
            if out:
                worst = job["proof2"]["worst"][definition]
                found.append({"cell": job["cell"], "corner": job["corner"], "timing_type": job["timing_type"],
                              "constraint": f"{job['edge']}_constraint", "definition": definition,
                              "error_ps": worst["error_s"] * 1e12, "limit_ps": worst["limit_s"] * 1e12,
                              "related_ps": worst["related_s"] * 1e12, "constrained_ps": worst["constrained_s"] * 1e12,
                              "rows": len(job["index_1"]), "columns": len(job["index_2"])})
    return found


def pending_key(record):
    """The signoff/pending row name of a table left out."""
    suffix = "_pushout" if record["definition"] == "pushout" else ""
    return f"open:table{suffix}:{record['cell']}/{record['corner']}/{record['timing_type']}/{record['constraint']}"


def fresh_proof2(lib_path, run_id, jobs=1, block=None, cell_names=None):
    """Proof 2 afresh on a written library and its *_pushout.lib sibling: new searches at the proof points of every
    constraint table, judged against both. Writes runs/RUN_ID/proof2.json; raises UgrolError on any miss.
    block: only the proof points of each table's last block x block index points are searched and judged.
    cell_names: only these cells' tables; a cell with no table in either library fails."""
    from . import characterise

    lib_path = Path(lib_path)
    pushout_path = lib_path.with_name(lib_path.stem + "_pushout.lib")
    if not pushout_path.is_file():
        raise UgrolError(f"{pushout_path}: the pushout sibling of {lib_path.name} is missing")
    goal_tables = tables_of(lib_path, "goal", allow_empty=True)
    pushout_tables = tables_of(pushout_path, "pushout", allow_empty=True)
    if not goal_tables + pushout_tables:
        raise UgrolError(f"{lib_path} and its pushout sibling hold no constraint table: proof 2 has nothing to judge")
    if cell_names:
        wanted = {cells.cell(name).name for name in cell_names}
        absent = sorted(wanted - {table.cell for table in goal_tables + pushout_tables})
        if absent:
            raise UgrolError(f"{lib_path} and its pushout sibling hold no constraint table of {', '.join(absent)}")
        goal_tables = [table for table in goal_tables if table.cell in wanted]
        pushout_tables = [table for table in pushout_tables if table.cell in wanted]
    pairs = {}
    for table in goal_tables + pushout_tables:
        pairs.setdefault((table.cell, table.pin, table.timing_type, table.table), []).append(table)

    # a garbled index fails here, before any timescale deck runs
    if block is not None:
        for tables in pairs.values():
            try:
                grids.block_points(tables[0].index_1, tables[0].index_2, block)
            except UgrolError as error:
                raise UgrolError(f"{tables[0].name}: {error}") from None

    folder = characterise.run_folder(run_id)
    kit = Kit()
    corner = Corner.parse((goal_tables + pushout_tables)[0].corner)
    started = time.time()
    timescales = {}
    for cell_name in sorted({table.cell for table in goal_tables + pushout_tables}):
        cell = cells.cell(cell_name)
        timescales[cell_name] = characterise.timescale_job(kit, cell, corner, folder / "work" / f"{cell_name}.timescale")

    def one(key, tables):
        cell = cells.cell(key[0])
        arc = next(a for a in cell.constraints if (a.pin, a.timing_type) == key[1:3])
        first = tables[0]
        if any((t.index_1, t.index_2) != (first.index_1, first.index_2) for t in tables):
            raise UgrolError(f"{first.name}: the goal and pushout tables have different indices")
        if block is None:
            points = grids.proof_points(first.index_1, first.index_2)
        else:
            points = grids.block_points(first.index_1, first.index_2, block)
        entries = [(0, k, x, y, dict(characterise.PHASES)) for k, (_, _, x, y) in enumerate(points)]
        # each sweep is guided by the written values; a guess too far off only costs the full sweep
        written = {t.criteria.definition: {"index_1": t.index_1, "index_2": t.index_2, "values": t.values} for t in tables}
        # a table left out of one library leaves the other's values to guide both bisections
        goal, pushout = written.get("goal", written.get("pushout")), written.get("pushout", written.get("goal"))
        guides = [(1, bilinear(goal, x, y), bilinear(pushout, x, y)) for _, _, x, y in points]
        found, cpu, _ = characterise._search(kit, cell, corner, arc, key[3].split("_")[0], folder / "work" / first.name,
                                              f"{first.name}_proof2", entries, timescales[key[0]], guides)
        out = []
        for table in tables:
            definition = table.criteria.definition
            direct = [(x, y, found[0, k][definition + "_ps"] * 1e-12) for k, (_, _, x, y) in enumerate(points)]
            out.append(proof2_judge(table, direct, block) | {"cpu_s": cpu})
        return out

    done = Parallel(n_jobs=jobs, backend="loky")(delayed(one)(key, tables) for key, tables in sorted(pairs.items()))
    records = [record for group in done for record in group]
    report = {"libraries": [str(lib_path), str(pushout_path)], "corner": corner.name, "tables": records,
              "wall_s": round(time.time() - started, 3), "ok": all(record["ok"] for record in records)}
    if block is not None:
        report["block"] = block
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "proof2.json").write_text(json.dumps(report, indent=1, default=float))
    return report


def proof2_text(records):
    lines = []
    for record in records:
        worst = record["worst"]
        block = f", last {record['block']} x {record['block']} block" if "block" in record else ""
        lines.append(f"{record['table']} ({record['rows']} x {record['columns']}{block}, {record['points']} points): worst "
                     f"{worst['error_ps']:.2f} ps against {worst['limit_ps']:.2f} ps at ({worst['related_ps']:.4g} ps, "
                     f"{worst['constrained_ps']:.4g} ps), direct {worst['direct_ps']:.2f} ps, table "
                     f"{worst['table_ps']:.2f} ps: {'pass' if record['ok'] else 'MISS'}")
    return "\n".join(lines)


def check_samples(samples, pending):
    """The committed short reports: every sample folder's proofs.json must show proofs 1, 2 and 4 passing on every
    table of its Liberty, and every table it left out must stand on the pending list. Returns (lines, faults)."""
    samples, pending = Path(samples), Path(pending)
    if not pending.is_file():
        raise UgrolError(f"{pending}: the pending list is missing")
    rows = {line.split()[0] for line in pending.read_text().splitlines() if line.strip() and not line.startswith("#")}
    lines, faults = [], [f"{pending}: row {row} names an accuracy gate, which never stands on the pending list"
                         for row in sorted(rows) if gate_row(row)]
    folders = sorted({lib.parent for lib in samples.glob("*/*.lib")})
    if not folders:
        faults.append(f"{samples}: no committed sample")
    for sample in folders:
        path = sample / "proofs.json"
        if not path.is_file():
            faults.append(f"{path}: the short report is missing")
            continue
        try:
            short = json.loads(path.read_text())
            found = _check_short(sample, short, rows)
        except (UgrolError, KeyError, TypeError, ValueError) as error:
            faults.append(f"{path}: {type(error).__name__ if not isinstance(error, UgrolError) else ''} {error}".strip())
            continue
        lines += found[0]
        faults += [f"{path}: {fault}" for fault in found[1]]
    return lines, faults


def accounted(lib_path, definition, tables, left, pulses=()):
    """Faults for every catalogue table of the library's cells that is neither written nor left out, or both.
    pulses: the library's PulseTable records, each min_pulse_width table of the catalogue judged alike."""
    _, corner = library_corner(lib_path, definition)
    written = {(t.cell, t.timing_type, t.table) for t in tables}
    written |= {(t.cell, "min_pulse_width", f"{t.edge}_constraint") for t in pulses}
    out = {(r["cell"], r["timing_type"], r["constraint"]) for r in left
           if r["definition"] == definition and r["corner"] == corner.name}
    faults = []
    for cell_name in read_library(lib_path):
        cell = cells.cell(cell_name)
        arcs = [(arc.timing_type, arc.edges) for arc in cell.constraints]
        arcs += [("min_pulse_width", arc.edges) for arc in cell.pulses]
        for timing_type, edges in arcs:
            for edge in edges:
                key = (cell_name, timing_type, f"{edge}_constraint")
                if key in written and key in out:
                    faults.append(f"{' '.join(key)} is written and also listed as left out")
                elif key not in written and key not in out:
                    faults.append(f"{' '.join(key)} is neither written nor listed as left out")
    return faults


def gate_row(row):
    """True for a pending row that names a proof, a goal or the kit reference (an accuracy gate)."""
    return any(re.fullmatch(r"(proof|goal|reference)\w*", part, re.I) for part in re.split(r"[:/]", row))


def _check_short(sample, short, rows):
    lines, faults = [], []
    corner = sample.name
    if short["corner"] != corner:
        faults.append(f"the report is of corner {short['corner']}, not {corner}")
    proof1 = {record["library"]: record for record in short["proof1"]}
    proof2 = {(record["table"]): record for record in short["proof2"]}
    proof4 = {}
    for record in short.get("proof4", []):
        proof4.setdefault(record["library"], []).append(record)
    for lib in sorted(sample.glob("*.lib")):
        definition = "pushout" if lib.stem.endswith("_pushout") else "goal"
        tables = tables_of(lib, definition, allow_empty=True)
        name = library_corner(lib, definition)[0]
        pulsed = pulse_tables_of(lib, definition)
        faults += [f"{name}: {fault}" for fault in accounted(lib, definition, tables, short["left_out"], pulsed)]
        by_table = {record["table"]: record for record in short.get("pulses", [])}
        for table in pulsed:
            record = by_table.get(table.name)
            if record is None:
                faults.append(f"{table.name}: no min_pulse_width proof record")
                continue
            one, two = record["proof1"], record["proof2"]
            if not one["ok"] or one["misses"] or one["entries"] != len(table.values):
                faults.append(f"{table.name}: proof 1 shows {one['misses']} misses over {one['entries']} entries; the "
                              f"Liberty holds {len(table.values)}")
            elif not two or not two["ok"] or two["rows"] != len(table.index_1):
                faults.append(f"{table.name}: proof 2 misses, was not judged or was run on another index")
            else:
                lines.append(f"{table.name}: proof 1, {one['entries']} entries, no miss; proof 2 {_pulse_text(two)}")
        one = proof1.get(name)
        entries = sum(len(t.index_1) * len(t.index_2) for t in tables)
        if one is None:
            faults.append(f"{name}: no proof 1 record")
        elif one["misses"] or one["tables"] != len(tables) or one["entries"] != entries:
            faults.append(f"{name}: proof 1 shows {one['misses']} misses over {one['tables']} tables and "
                          f"{one['entries']} entries; the Liberty holds {len(tables)} tables and {entries} entries")
        else:
            lines.append(f"{name}: proof 1, {entries} entries of {len(tables)} tables, no miss (run {short['run']})")
        for table in tables:
            record = proof2.get(table.name)
            if record is None:
                faults.append(f"{table.name}: no proof 2 record")
            elif not record["ok"] or (record["rows"], record["columns"]) != (len(table.index_1), len(table.index_2)):
                faults.append(f"{table.name}: proof 2 misses or was run on another index: {proof2_text([record])}")
        lines += [proof2_text([proof2[t.name]]) for t in tables if t.name in proof2]
        timed = proof4.get(name, [])
        wanted = paths.path_names(lib)
        if sorted(record.get("path") for record in timed) != sorted(wanted):
            faults.append(f"{name}: proof 4 has the paths {[record.get('path') for record in timed]}, the library needs "
                          f"{wanted}")
        for record in timed:
            if not record["ok"]:
                faults.append(f"{name}: proof 4 misses on path {record.get('path')}: {record}")
        lines += [f"{name}: proof 4 path {record.get('path')}: " + ("MISS" if not record["ok"] else "pass" if any(
                  record.get("edges", {"setup": [1]}).values()) else "nothing compared, every table left out")
                  for record in timed]
    for record in short["left_out"]:
        key = pending_key(record)
        if key not in rows:
            why = (f"proof 1 missed at {record['misses']} entries" if record.get("reason") == "proof 1"
                   else f"{record['error_ps']:.2f} ps against {record['limit_ps']:.2f} ps")
            faults.append(f"{key}: left out ({why}) but not on the pending list")
    return lines, faults
