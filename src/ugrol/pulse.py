"""min_pulse_width: the narrowest pulse on a clock or clear pin that still does its work, by the constraint search's
method over the pulse width (decks/pulse_width.sp).

Line grammar of the deck (times in ps, volts in V). ld is the pulse's measured leading crossing less its programmed
time; wd is the measured width, trailing crossing less leading crossing; q is the output's last crossing towards
the pass side, after the capturing crossing (the leading one for a clock high pulse and a clear pulse, the trailing
one for a clock low pulse); samp and end are relative to the trailing crossing:
    ENTRY i s slew=X level=N sgn=N value=X
    TRIAL i s PHASE n w=X ld=X wd=X v0=V q=X|ABSENT samp=X vs=V gm=V ref=X end=X pass=0|1
    TRIAL i s PHASE n w=X ABORTED
    REFERENCE i s ref=X tol=X span=X step=X d=X
    SWEEP i s changes=N at=X
    RESULT i s X
    FAILED i s PHASE words
    DONE
PHASE is REF0, REF, SWEEP or BISECT in a search, REF0, REF, INSIDE or OUTSIDE in proof 1.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from joblib import Parallel, delayed

from . import UgrolError, grids, method, ngspice, search

PULSE_RULE = ("min_pulse_width is the narrowest pulse, timed between its two crossings of input_threshold_pct, after "
              "which the output lies past output_threshold_pct on the side of the value that the pulse must leave "
              "there, sampled at the pulse's trailing crossing plus twice the relaxed pin-to-output delay.")

TIMING_TYPE = "min_pulse_width"
KSPAN = 2.0  # sweep span, in windows (reference delay plus the pin's ramp)
KWIDE = 4.0  # width of the relaxed reference trials, in windows
MARGIN = 2.0  # proof 1: d = MARGIN x the search tolerance
MAX_POINTS = 14  # index points a table may reach by refinement
STIMULUS_PS = 0.02  # allowed gap between a measured pulse crossing or width and the programmed one
PHASES_SEARCH = ("REF0", "REF", "SWEEP", "BISECT")


@dataclass(frozen=True)
class State:
    label: str
    level: int  # clock pulses: the value that data moves to; a clear pulse: the clock's level
    sense: int  # +1: a pass leaves the output above output_threshold_pct; -1: below


@dataclass(frozen=True)
class Setting:
    mode: int  # 1: clock high pulse, 2: clock low pulse, 3: clear low pulse
    aux: str  # the other pin the deck drives
    states: tuple
    side: dict  # levels of undriven inputs that the arc needs


def setting(cell, arc, edge):
    """How a pulse arc is driven and which states are searched."""
    if edge not in arc.edges:
        raise UgrolError(f"{cell.name}: min_pulse_width on {arc.pin} has no {edge}_constraint")
    if arc.role == "clock":
        if arc.pin not in cell.clock_pins:
            raise UgrolError(f"{cell.name}: a clock pulse arc on {arc.pin}, which is not a clock pin")
        states = (State("Q=1", 1, 1), State("Q=0", 0, -1))
        return Setting(1 if edge == "rise" else 2, cell.data_pin, states, {})
    if arc.role == "clear":
        if edge != "fall":
            raise UgrolError(f"{cell.name}: a clear pulse on {arc.pin} must be low (fall_constraint)")
        states = (State("CLK=0", 0, -1), State("CLK=1", 1, -1))
        return Setting(3, cell.clock_pins[0], states, {cell.data_pin: 1})
    raise UgrolError(f"{cell.name}: pulse arc role {arc.role!r} on {arc.pin} is neither clock nor clear")


def table_name(arc, edge):
    return f"{arc.pin}_{TIMING_TYPE}_{edge}"


# ---- tables

def check_index(index, least=2):
    """The index as a list of floats; it must hold least or more positive values in strictly increasing order."""
    try:
        values = [float(x) for x in index]
    except (TypeError, ValueError):
        raise UgrolError(f"index {index!r} is not a list of numbers") from None
    if len(values) < least or not all(math.isfinite(x) and x > 0 for x in values) or \
            any(b <= a for a, b in zip(values, values[1:])):
        raise UgrolError(f"index {values} is not a strictly increasing list of {least} or more positive values")
    return values


def interpolate(index, values, x):
    """Liberty-style value of a 1-D table at x: linear between the neighbouring points, linear extrapolation from
    the first or last interval outside the index."""
    index = check_index(index)
    if len(values) != len(index) or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise UgrolError(f"a table of {len(values)} values {list(values)} on an index of {len(index)} points")
    if not (isinstance(x, (int, float)) and math.isfinite(x)):
        raise UgrolError(f"cannot interpolate at {x!r}")
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    share = (x - index[k]) / (index[k + 1] - index[k])
    return values[k] + share * (values[k + 1] - values[k])


def proof_points(index):
    """[(interval, share, x)]: 0.35 of every interval and 0.65 of the last, the 1-D form of proof 2's points."""
    index = check_index(index)
    first, last = grids.PROOF_AT[0][0], grids.LAST_AT[0]
    points = [(k, first, index[k] + first * (index[k + 1] - index[k])) for k in range(len(index) - 1)]
    k = len(index) - 2
    return points + [(k, last, index[k] + last * (index[k + 1] - index[k]))]


# ---- the deck's log

NUMBER = search.NUMBER
_TRIAL = re.compile(
    rf"TRIAL (\d+) (\d+) (\w+) (\d+) w=({NUMBER}) ld=({NUMBER}) wd=({NUMBER}) v0=({NUMBER}) q=({NUMBER}|ABSENT|absent) "
    rf"samp=({NUMBER}) vs=({NUMBER}) gm=({NUMBER}) ref=({NUMBER}) end=({NUMBER}) pass=([01])$")
_ABORTED = re.compile(rf"TRIAL (\d+) (\d+) (\w+) (\d+) w=({NUMBER}) ABORTED$")
_ENTRY = re.compile(rf"ENTRY (\d+) (\d+) slew=({NUMBER}) level=({NUMBER}) sgn=({NUMBER}) value=({NUMBER})$")
_REFERENCE = re.compile(rf"REFERENCE (\d+) (\d+) ref=({NUMBER}) tol=({NUMBER}) span=({NUMBER}) step=({NUMBER}) "
                        rf"d=({NUMBER})$")
_SWEEP = re.compile(rf"SWEEP (\d+) (\d+) changes=(\d+) at=({NUMBER})$")
_RESULT = re.compile(rf"RESULT (\d+) (\d+) ({NUMBER})$")
_FAILED = re.compile(r"FAILED (\d+) (\d+) (\w+) (.+)$")
KEYWORDS = ("ENTRY", "TRIAL", "REFERENCE", "SWEEP", "RESULT", "FAILED", "DONE")


@dataclass
class Trial:
    i: int
    s: int
    phase: str
    n: int
    w: float  # ps, the width asked for
    ld: float = math.nan
    wd: float = math.nan
    v0: float = math.nan
    q: float | None = None
    samp: float = math.nan
    vs: float = math.nan
    gm: float = math.nan
    ref: float = math.nan
    end: float = math.nan
    passed: int = 0
    aborted: bool = False
    line: str = ""


@dataclass
class Log:
    entries: dict = field(default_factory=dict)  # (i, s) -> (slew ps, level, sgn, value ps)
    trials: list = field(default_factory=list)
    references: dict = field(default_factory=dict)  # (i, s) -> (ref, tol, span, step, d) in ps
    sweeps: dict = field(default_factory=dict)  # (i, s) -> (changes, at)
    results: dict = field(default_factory=dict)  # (i, s) -> ps
    failures: list = field(default_factory=list)  # (i, s, phase, words)
    done: bool = False


def _once(store, key, value, line):
    if key in store:
        raise UgrolError(f"repeated line: {line[:200]}")
    store[key] = value


def parse(text):
    """Every line of a pulse deck's log. An ngspice error, a garbled or a repeated line fails."""
    log = Log()
    for raw in text.splitlines():
        line = raw.strip()
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        word = line.split(" ", 1)[0] if line else ""
        if word not in KEYWORDS:
            continue
        if word == "TRIAL":
            if match := _ABORTED.match(line):
                i, s, phase, n, w = match.groups()
                log.trials.append(Trial(int(i), int(s), phase.upper(), int(n), float(w), aborted=True, line=line))
                continue
            match = _TRIAL.match(line)
            if not match:
                raise UgrolError(f"garbled trial line: {line[:200]}")
            g = match.groups()
            q = None if g[8].upper() == "ABSENT" else float(g[8])
            log.trials.append(Trial(int(g[0]), int(g[1]), g[2].upper(), int(g[3]), *(float(x) for x in g[4:8]), q,
                                    *(float(x) for x in g[9:14]), int(g[14]), line=line))
        elif word == "ENTRY":
            match = _ENTRY.match(line)
            if not match:
                raise UgrolError(f"garbled entry line: {line[:200]}")
            g = match.groups()
            _once(log.entries, (int(g[0]), int(g[1])), tuple(float(x) for x in g[2:]), line)
        elif word == "REFERENCE":
            match = _REFERENCE.match(line)
            if not match:
                raise UgrolError(f"garbled reference line: {line[:200]}")
            g = match.groups()
            _once(log.references, (int(g[0]), int(g[1])), tuple(float(x) for x in g[2:]), line)
        elif word == "SWEEP":
            match = _SWEEP.match(line)
            if not match:
                raise UgrolError(f"garbled sweep line: {line[:200]}")
            g = match.groups()
            _once(log.sweeps, (int(g[0]), int(g[1])), (int(g[2]), float(g[3])), line)
        elif word == "RESULT":
            match = _RESULT.match(line)
            if not match:
                raise UgrolError(f"garbled result line: {line[:200]}")
            g = match.groups()
            _once(log.results, (int(g[0]), int(g[1])), float(g[2]), line)
        elif word == "FAILED":
            match = _FAILED.match(line)
            if not match:
                raise UgrolError(f"garbled failure line: {line[:200]}")
            g = match.groups()
            log.failures.append((int(g[0]), int(g[1]), g[2].upper(), g[3]))
        elif line == "DONE":
            log.done = True
        else:
            raise UgrolError(f"garbled line: {line[:200]}")
    return log


@dataclass(frozen=True)
class Criteria:
    """What the search's pass is and how the deck was asked to search, all in ps and V."""

    vth: float
    vdd: float
    rampk: float
    refguess: float  # ps
    nsweep: int = method.NSWEEP
    kspan: float = KSPAN
    kwide: float = KWIDE
    margin: float = MARGIN
    capmargin: int = method.CAP_MARGIN
    tolabs: float = method.TOL_ABS_PS
    tolrel: float = method.TOL_REL
    tolmax: float = method.TOL_MAX_PS


def _close(a, b, scale=1.0):
    """Equal within the printed resolution of six significant digits."""
    return abs(a - b) <= search.PRINT_REL * max(abs(a), abs(b), scale) + 1e-9


def judge(trial, sense, criteria):
    """The search's verdict on one trial from its printed values: at the sample time the output lies past the output
    threshold on the side that sense names. An aborted trial, an output that did not start on the other side, or a
    pass with no crossing of the output fails the job."""
    if trial.aborted:
        raise UgrolError(f"the transient stopped early: {trial.line[:200]}")
    if sense * (trial.v0 - criteria.vth) >= 0:
        raise UgrolError(f"the output did not start opposite the pass side (v0 {trial.v0} V): {trial.line[:200]}")
    margin = sense * (trial.vs - criteria.vth)
    if abs(margin) <= search.PRINT_REL * criteria.vdd:
        passed = trial.gm > 0  # within print resolution the deck's own margin decides
    else:
        passed = margin > 0
    if passed and trial.q is None:
        raise UgrolError(f"the output lies past the threshold with no crossing after the pulse: {trial.line[:200]}")
    return passed


def _check_trial(trial, sense, criteria, width, ref):
    """The search's verdict on one trial after its stimulus, sample time and stop time are checked against the
    width and reference delay (ps) that the deck was to use."""
    where = trial.line[:200]
    if trial.aborted:
        raise UgrolError(f"the transient stopped early: {where}")
    if not _close(trial.w, width, max(abs(width), 1.0) * criteria.nsweep):
        raise UgrolError(f"the deck tried width {trial.w} ps, expected {width:.6g} ps: {where}")
    if abs(trial.ld) > STIMULUS_PS or abs(trial.wd - trial.w) > STIMULUS_PS + search.PRINT_REL * abs(trial.w):
        raise UgrolError(f"the pulse was not where it was asked to be (lead {trial.ld} ps, width {trial.wd} ps): {where}")
    if not _close(trial.ref, ref) or not _close(trial.samp, 2 * trial.ref):
        raise UgrolError(f"the sample time {trial.samp} ps is not 2 x the reference delay {ref:.6g} ps: {where}")
    if trial.end < trial.samp:
        raise UgrolError(f"the transient ends before the sample time: {where}")
    passed = judge(trial, sense, criteria)
    if int(passed) != trial.passed:
        raise UgrolError(f"the deck's verdict pass={trial.passed} contradicts the printed values: {where}")
    return passed


def _sweep_text(rows):
    return "\n".join(f"    width {t.w:10.3f} ps  q {('ABSENT' if t.q is None else f'{t.q:.3f}'):>10}  vs {t.vs:.4f} V  "
                     f"{'pass' if passed else 'fail'}" for t, passed in rows)


def check_entry(log, i, s, criteria, slew, state):
    """The search of one point and state, rebuilt from its lines: the entry's record (times in ps). Fails loudly."""
    where = f"point {i} ({slew * 1e12:.6g} ps) state {state.label}"
    entry = log.entries.get((i, s))
    if entry is None:
        raise UgrolError(f"{where}: the ENTRY line is missing")
    if not _close(entry[0], slew * 1e12) or entry[1] != state.level or entry[2] != state.sense:
        raise UgrolError(f"{where}: the deck took slew {entry[0]} ps, level {entry[1]:g}, sense {entry[2]:g}")
    trials = [t for t in log.trials if (t.i, t.s) == (i, s)]
    if not trials:
        raise UgrolError(f"{where}: no trial line")
    for t in trials:
        if t.aborted:
            raise UgrolError(f"{where}: the transient stopped early (ABORTED) at width {t.w} ps")
        if t.phase not in PHASES_SEARCH:
            raise UgrolError(f"{where}: unknown phase {t.phase}: {t.line[:160]}")
    by_phase = {phase: [t for t in trials if t.phase == phase] for phase in PHASES_SEARCH}
    if len(by_phase["REF0"]) != 1 or len(by_phase["REF"]) != 1:
        raise UgrolError(f"{where}: expected one REF0 and one REF trial, found {len(by_phase['REF0'])} and "
                         f"{len(by_phase['REF'])}")
    ramp = slew * criteria.rampk * 1e12
    guess = criteria.refguess + ramp
    first, second = by_phase["REF0"][0], by_phase["REF"][0]
    ref = guess
    for t in (first, second):
        if not _check_trial(t, state.sense, criteria, criteria.kwide * (ref + ramp), ref) or t.q is None or t.q <= 0:
            raise UgrolError(f"{where}: the relaxed pulse of {t.w} ps did not do its work: {t.line[:160]}")
        ref = t.q
    if (i, s) not in log.references:
        raise UgrolError(f"{where}: the REFERENCE line is missing")
    ref, tol, span, step, _ = log.references[i, s]
    want_tol = search.tolerance(second.q, criteria.tolabs, criteria.tolrel, criteria.tolmax)
    if not (_close(ref, second.q) and _close(tol, want_tol, 1e-3)
            and _close(span, criteria.kspan * (second.q + ramp)) and _close(step, span / criteria.nsweep)):
        raise UgrolError(f"{where}: REFERENCE ref={ref} tol={tol} span={span} step={step} ps disagrees with the relaxed "
                         f"delay {second.q} ps (tolerance {want_tol:.6g} ps)")
    record = {"slew_s": slew, "state": state.label, "ref_ps": ref, "tol_ps": tol, "window_ps": ref + ramp,
              "span_ps": span, "step_ps": step, "reference_width_ps": second.w}

    # sweep
    sweep = by_phase["SWEEP"]
    if [t.n for t in sweep] != list(range(criteria.nsweep)):
        raise UgrolError(f"{where}: {len(sweep)} sweep trials, expected {criteria.nsweep} in order")
    rows = [(t, _check_trial(t, state.sense, criteria, step * (t.n + 1), ref)) for t in sweep]
    passes = [passed for _, passed in rows]
    changes = [k for k in range(1, len(passes)) if passes[k] != passes[k - 1]]
    printed = log.sweeps.get((i, s))
    if printed is None:
        raise UgrolError(f"{where}: the SWEEP line is missing")
    if printed[0] != len(changes):
        raise UgrolError(f"{where}: the deck counted {printed[0]} changes, the judge {len(changes)}; sweep:\n"
                         f"{_sweep_text(rows)}")
    if len(changes) != 1 or passes[0]:
        raise UgrolError(f"{where}: the sweep has {len(changes)} changes{' and passes at its narrowest width' if passes[0] else ''}; "
                         f"no bound is taken:\n{_sweep_text(rows)}")
    record["sweep"] = [[t.w, int(passed)] for t, passed in rows]

    # bisection
    lo, hi = rows[changes[0] - 1][0].w, rows[changes[0]][0].w
    steps = by_phase["BISECT"]
    if not steps:
        raise UgrolError(f"{where}: no bisection trial")
    cap = search.trial_cap(step, tol, criteria.capmargin)
    if len(steps) > cap:
        raise UgrolError(f"{where}: {len(steps)} bisection trials, over the cap of {cap} (bracket {step:g} ps, "
                         f"tolerance {tol:g} ps)")
    resolution = max(0.02, search.PRINT_REL * max(abs(lo), abs(hi)))
    last = None
    for n, t in enumerate(steps, 1):
        if t.n != n - 1:
            raise UgrolError(f"{where}: bisection trials out of order at {t.line[:120]}")
        if abs(t.w - (lo + hi) / 2) > resolution:
            raise UgrolError(f"{where}: bisection trial {n} at {t.w} ps is not the midpoint of [{lo}, {hi}]")
        passed = _check_trial(t, state.sense, criteria, t.w, ref)
        if passed:
            hi, last = t.w, t
        else:
            lo = t.w
        # the deck compares unrounded widths: the rule held for certain only below tol by the print resolution
        if (hi - lo) < tol - resolution and passed and n != len(steps):
            raise UgrolError(f"{where}: the bisection went on after its stop rule held at trial {n}")
    final = steps[-1]
    if last is not final or (hi - lo) >= tol + resolution:
        failed = [f[3] for f in log.failures if (f[0], f[1]) == (i, s)]
        why = failed[0] if failed else "the stop rule (bracket under tolerance, last trial passed) does not hold"
        raise UgrolError(f"{where}: the bisection ended without a result: {why}")
    result = log.results.get((i, s))
    if result is None:
        raise UgrolError(f"{where}: the RESULT line is missing")
    if not _close(result, final.w):
        raise UgrolError(f"{where}: RESULT {result} ps is not the last passing width {final.w} ps")
    return record | {"value_ps": final.w, "q_ps": final.q, "sweep_trials": len(sweep), "bisection_trials": len(steps),
                     "bracket_ps": step, "trials": len(trials)}


def check_deck(text, criteria, slews, states):
    """Every point and state of one search deck: {(i, s): record}. The first fault fails the whole deck."""
    log = parse(text)
    if log.failures:
        i, s, phase, words = log.failures[0]
        rows = []
        for t in log.trials:
            if (t.i, t.s, t.phase) == (i, s, "SWEEP") and not t.aborted:
                rows.append((t, t.passed))
        raise UgrolError(f"point {i} state {s} {phase}: {words}" + (f"; sweep:\n{_sweep_text(rows)}" if rows else ""))
    found = {(i, s): check_entry(log, i, s, criteria, slew, state)
             for i, slew in enumerate(slews) for s, state in enumerate(states)}
    extra = {(t.i, t.s) for t in log.trials} - set(found)
    if extra:
        raise UgrolError(f"trial lines for entries outside the deck's list: {sorted(extra)}")
    if not log.done:
        raise UgrolError("the log has no DONE line: the deck stopped before its end")
    return found


# ---- decks

def check_phases(phases, points):
    """The priming phases of each of points: method.PHASES for every point when phases is None, else phases itself,
    one dict a point. A missing, extra, non-positive or non-finite multiple, or kd above kl, fails."""
    if phases is None:
        return [dict(method.PHASES) for _ in range(points)]
    phases = list(phases)
    if len(phases) != points:
        raise UgrolError(f"{len(phases)} sets of phases for {points} points")
    for own in phases:
        method.check_phases(own)
    return [dict(own) for own in phases]


def deck_fields(kit, cell, corner, arc, edge, timescale, slews, values=None, phases=None):
    """(fields, setting, criteria) of one pulse deck over slews (s) and every state; with values (s, one a slew)
    the deck runs proof 1 instead of a search. phases: each point's own priming phases (check_phases), by default
    method.PHASES for all."""
    plan = setting(cell, arc, edge)
    if not slews:
        raise UgrolError(f"{cell.name} {table_name(arc, edge)}: no point to search")
    if values is not None and len(values) != len(slews):
        raise UgrolError(f"{len(values)} values for {len(slews)} points")
    own = check_phases(phases, len(slews))
    if not timescale.get("delay_s", 0) > 0:
        raise UgrolError(f"{cell.name} {corner.name}: the timescale job gives no positive delay_s")
    edges, fields = method.common_fields(kit, cell, corner)
    vth = edges.vth_share * corner.vdd
    entries = [(p, s, slew, state, 0.0 if values is None else values[p])
               for p, slew in enumerate(slews) for s, state in enumerate(plan.states)]
    driven = (arc.pin, plan.aux)
    fields |= {
        "pin": arc.pin, "node": arc.pin.lower(), "aux": plan.aux.lower(), "edge": edge, "output": arc.output.lower(),
        "load": method.light_load(kit, cell), "vrest": corner.vdd if plan.mode == 3 else 0.0,
        "sides": method.side_sources(cell, driven, corner.vdd, plan.side), "mode": plan.mode,
        "prove": int(values is not None), "vth": vth, "refguess": timescale["delay_s"], "nsweep": method.NSWEEP,
        "kspan": KSPAN, "kwide": KWIDE, "capmargin": method.CAP_MARGIN, "margin": MARGIN,
        "tolabs": method.TOL_ABS_PS * 1e-12, "tolrel": method.TOL_REL,
        "tolmax": method.TOL_MAX_PS * 1e-12, "tmax_share": method.TMAX_SHARE,
        **{f"entry_{key}": method.series(own[e[0]][key] for e in entries) for key in method.PHASES},
        "entry_i": method.series(e[0] for e in entries), "entry_s": method.series(e[1] for e in entries),
        "entry_slew": method.series(e[2] for e in entries),
        "entry_level": method.series(e[3].level for e in entries),
        # compose reads "1 -1" as 1 - 1, so each sense goes in parentheses
        "entry_sgn": method.series((e[3].sense for e in entries), "({:.10g})"),
        "entry_value": method.series(e[4] for e in entries),
    }
    criteria = Criteria(vth=vth, vdd=corner.vdd, rampk=edges.rampk, refguess=timescale["delay_s"] * 1e12)
    return fields, plan, criteria


def _deck_path(work, name):
    deck = Path(work) / f"{name}.sp"
    root = method.ROOT
    return str(deck.relative_to(root)) if deck.is_relative_to(root) else str(deck)


def search_points(kit, cell, corner, arc, edge, work, name, slews, timescale, phases=None):
    """({(i, state label): record}, CPU s, deck) of one search deck over slews (s) and every state. phases: each
    point's own priming phases, by default method.PHASES for all (the relaxed test doubles them one at a time)."""
    fields, plan, criteria = deck_fields(kit, cell, corner, arc, edge, timescale, slews, phases=phases)
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("pulse_width.sp", **fields), work, name))
    try:
        found = check_deck(text, criteria, slews, plan.states)
    except UgrolError as error:
        raise UgrolError(f"{cell.name} {corner.name} {TIMING_TYPE} {edge}_constraint on {arc.pin} ({name}): "
                         f"{error}") from None
    return {(i, plan.states[s].label): record for (i, s), record in found.items()}, cpu, _deck_path(work, name)


def _key(x):
    return round(x * 1e18)  # as


class _Table:
    """The searches of one min_pulse_width table, each point searched once and kept by its slew."""

    def __init__(self, kit, cell, corner, arc, edge, work, timescale, split):
        self.args = (kit, cell, corner, arc, edge, work)
        self.timescale = timescale
        self.name = table_name(arc, edge)
        self.labels = [state.label for state in setting(cell, arc, edge).states]
        self.split = split
        self.known, self.decks = {}, []

    def search(self, groups):
        """Search each group [(slews, label, purpose)] in a deck of its own, the points not searched yet; with split
        above 1 the decks run side by side, and the CPU is the whole group's."""
        todo = []
        for slews, label, purpose in groups:
            fresh = list(dict.fromkeys(x for x in slews if _key(x) not in self.known))
            if fresh:
                todo.append((fresh, label, purpose))
        if not todo:
            return

        def one(slews, label):
            return search_points(*self.args, f"{self.name}_{label}", slews, self.timescale)

        if self.split > 1 and len(todo) > 1:
            done, cpu = ngspice.timed(lambda: Parallel(n_jobs=min(self.split, len(todo)), prefer="threads")(
                delayed(one)(slews, label) for slews, label, _ in todo))
            shares = [cpu / len(todo)] * len(todo)
            together = True
        else:
            done, shares = [], []
            for slews, label, _ in todo:
                result, spent = ngspice.timed(lambda: one(slews, label))
                done.append(result)
                shares.append(spent)
            together = False
        for (slews, label, purpose), (found, _, deck), spent in zip(todo, done, shares):
            for i, x in enumerate(slews):
                self.known[_key(x)] = {"slew_s": x, "states": {name: found[i, name] for name in self.labels}}
            self.decks.append({"deck": deck, "purpose": purpose, "points": len(slews), "cpu_s": spent,
                               "cpu_shared": together})

    def states_at(self, x):
        return {name: record["value_ps"] * 1e-12 for name, record in self.known[_key(x)]["states"].items()}

    def value(self, x):
        return search.worst(self.states_at(x))[1]

    def proof2(self, index):
        """Proof 2 of the table on index: every point's greatest searched value against the table's interpolation."""
        values = [self.value(x) for x in index]
        records = []
        for interval, share, x in proof_points(index):
            direct = self.value(x)
            written = interpolate(index, values, x)
            error, limit, ok = grids.judge(direct, written, grids.PROOF_REL, grids.PROOF_ABS)
            records.append({"index_1": x, "interval": interval, "share": share, "direct_s": direct,
                            "states": self.states_at(x), "table_s": written, "error_s": error, "limit_s": limit,
                            "ok": ok})
        worst = max(records, key=lambda record: record["error_s"] / record["limit_s"])
        return {"index_1": list(index), "points": records, "worst": worst, "ok": all(r["ok"] for r in records)}


def refined(index, proof, points=None):
    """The index with the midpoint of every interval whose proof 2 point missed, worst first, while it has fewer than
    points (MAX_POINTS by default); the same index when none can be added."""
    index = check_index(index)
    points = MAX_POINTS if points is None else points
    missed = sorted(((r["error_s"] / r["limit_s"], r["interval"]) for r in proof["points"] if not r["ok"]),
                    key=lambda miss: (-miss[0], miss[1]))
    grown = list(index)
    for _, k in missed:
        middle = (index[k] + index[k + 1]) / 2
        if len(grown) >= points:
            break
        if all(_key(middle) != _key(x) for x in grown):
            grown.append(middle)
    return sorted(grown)


def pulse_job(kit, cell, corner, arc, edge, work, grid, timescale, split=1):
    """One min_pulse_width table over the pin's own transition (grid["delay"][0]), with proof 2 and its refinement.
    split: decks that may run side by side (the grid and the first proof 2 points)."""
    start = check_index(grid["delay"][0])
    plan = setting(cell, arc, edge)
    table = _Table(kit, cell, corner, arc, edge, work, timescale, split)
    index = list(start)
    table.search([(index, "grid", "grid"), ([x for _, _, x in proof_points(index)], "proof0", "proof 2")])
    rounds = []
    while True:
        proof = table.proof2(index)
        rounds.append(proof)
        if proof["ok"]:
            break
        grown = refined(index, proof)
        if grown == index:
            break
        index = grown
        table.search([(index + [x for _, _, x in proof_points(index)], f"refine{len(rounds)}", "refinement")])
    states = {label: [table.states_at(x)[label] for x in index] for label in table.labels}
    entries = [{"index_1": x, "states": table.known[_key(x)]["states"]} for x in index]
    return {
        "kind": "pulse", "cell": cell.name, "corner": corner.name, "pin": arc.pin, "related_pin": arc.pin,
        "timing_type": TIMING_TYPE, "edge": edge, "role": arc.role, "mode": plan.mode, "index_1": index,
        "values": [table.value(x) for x in index], "states": states, "entries": entries,
        "proof2": {"points": proof["points"], "worst": proof["worst"], "ok": proof["ok"]},
        "proof2_rounds": [{"index_1": r["index_1"], "worst": r["worst"], "ok": r["ok"]} for r in rounds],
        "start": {"index_1": start, "source": "grid delay index_1"}, "refined": len(index) > len(start),
        "left_out": not proof["ok"], "rule": PULSE_RULE, "load": method.light_load(kit, cell),
        "timescale_s": timescale["delay_s"], "phases": {key: method.PHASES[key] for key in ("ks", "kh", "kl", "kd")},
        "criteria": {"nsweep": method.NSWEEP, "kspan": KSPAN, "kwide": KWIDE, "cap_margin": method.CAP_MARGIN,
                     "tol_abs_ps": method.TOL_ABS_PS, "tol_rel": method.TOL_REL,
                     "tol_max_ps": method.TOL_MAX_PS, "max_points": MAX_POINTS},
        "cpu_s": sum(deck["cpu_s"] for deck in table.decks), "decks": table.decks,
    }


# ---- proof 1
# Its own reading of the deck's lines: nothing here calls parse, judge or check_entry above.

# ngspice may print the deck's phase names in lower case
_PROOF_TRIAL = re.compile(
    rf"TRIAL (\d+) (\d+) (REF0|REF|INSIDE|OUTSIDE) \d+ w=({NUMBER}) ld=({NUMBER}) wd=({NUMBER}) v0=({NUMBER}) "
    rf"q=({NUMBER}|ABSENT) samp=({NUMBER}) vs=({NUMBER}) gm={NUMBER} ref=({NUMBER}) end=({NUMBER}) pass=[01]$", re.I)
_PROOF_ABORTED = re.compile(rf"TRIAL (\d+) (\d+) (REF0|REF|INSIDE|OUTSIDE) \d+ w=({NUMBER}) ABORTED$", re.I)
_PROOF_FIELDS = ("w", "ld", "wd", "v0", "q", "samp", "vs", "ref", "end")


def _proof_log(text):
    """({(i, s, trial name): {field: value} or "ABORTED"}, {(i, s) or None: [faults]}, done) of a proof 1 log.
    Garbled and repeated lines are kept as faults."""
    trials, faults, done = {}, {}, False
    for raw in text.splitlines():
        line = raw.strip()
        if line == "DONE":
            done = True
            continue
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            faults.setdefault(None, []).append(f"ngspice reported an error: {line[:200]}")
            continue
        if line.startswith("FAILED"):
            parts = line.split(" ", 4)
            key = (int(parts[1]), int(parts[2])) if len(parts) > 3 and parts[1].isdigit() and parts[2].isdigit() else None
            faults.setdefault(key, []).append(f"the deck says: {line[:200]}")
            continue
        if not line.startswith("TRIAL"):
            continue
        aborted = _PROOF_ABORTED.match(line)
        match = aborted or _PROOF_TRIAL.match(line)
        if not match:
            faults.setdefault(None, []).append(f"garbled line: {line[:200]}")
            continue
        key = (int(match.group(1)), int(match.group(2)), match.group(3).upper())
        if key in trials:
            faults.setdefault(key[:2], []).append(f"{key[2]} printed twice")
            continue
        if aborted:
            trials[key] = "ABORTED"
        else:
            values = match.groups()[3:]
            trials[key] = {name: (None if text.upper() == "ABSENT" else float(text))
                           for name, text in zip(_PROOF_FIELDS, values)}
    return trials, faults, done


def _proof_verdict(trial, sense, vth, width_ps, ref_ps):
    """(True: passes, False: fails, None: no verdict; note) of one proof 1 trial."""
    if trial is None:
        return None, "the line is missing"
    if trial == "ABORTED":
        return None, "the transient stopped early (ABORTED)"
    # the programmed and the measured width are both printed with six significant digits, so they may differ by one
    # unit of the last digit (run sw1 at tt_025C_1v00: w=14499.3, wd=14499.4)
    gap = 1e-5 * max(abs(width_ps), 1.0) + STIMULUS_PS
    if abs(trial["w"] - width_ps) > gap:
        return None, f"the deck tried {trial['w']:g} ps, not {width_ps:g} ps"
    if abs(trial["ld"]) > STIMULUS_PS or abs(trial["wd"] - width_ps) > gap:
        return None, f"the pulse measured lead {trial['ld']:g} ps, width {trial['wd']:g} ps"
    # both printed with six significant digits: each may be off by half a unit of its last digit
    if ref_ps is not None and abs(trial["samp"] - 2 * ref_ps) > 5e-6 * (abs(trial["samp"]) + 2 * ref_ps) + 1e-3:
        return None, f"the sample time {trial['samp']:g} ps is not 2 x {ref_ps:g} ps"
    if trial["end"] < trial["samp"]:
        return None, "the transient ends before the sample time"
    before, after = trial["v0"] - vth, trial["vs"] - vth
    if (before > 0) == (sense > 0) or before == 0:
        return None, f"the output started at {trial['v0']:g} V, on the pass side"
    passed = after > 0 if sense > 0 else after < 0
    if passed and trial["q"] is None:
        return None, "the output lies on the pass side with no crossing measured"
    return passed, f"output {trial['vs']:g} V at the sample time, threshold {vth:g} V"


def _tolerance_ps(ref_ps):
    return min(max(method.TOL_ABS_PS, method.TOL_REL * ref_ps), method.TOL_MAX_PS)


def proof_records(text, slews, values, states, vth):
    """Proof 1's record of every point from its deck's log: each state's reference, inside and outside verdicts. A
    point is a miss when an inside trial fails or has no verdict, when an outside trial has no verdict, or when no
    state fails outside."""
    trials, faults, done = _proof_log(text)
    records = []
    for i, (slew, value) in enumerate(zip(slews, values)):
        value_ps = value * 1e12
        reasons = list(faults.get(None, []))
        if not done:
            reasons.append("the log has no DONE line")
        by_state = {}
        for s, state in enumerate(states):
            notes = list(faults.get((i, s), []))
            first, relaxed = trials.get((i, s, "REF0")), trials.get((i, s, "REF"))
            ref_ps = d_ps = None
            if isinstance(first, dict) and isinstance(relaxed, dict) and first["q"] is not None:
                capture, note = _proof_verdict(relaxed, state.sense, vth, relaxed["w"], first["q"])
                if capture is True and relaxed["q"] is not None and relaxed["q"] > 0:
                    ref_ps = relaxed["q"]
                else:
                    notes.append(f"the relaxed pulse did not do its work ({note})")
            else:
                notes.append("no relaxed trial with a crossing of the output")
            verdicts = {"inside": (None, "no reference delay"), "outside": (None, "no reference delay")}
            if ref_ps is not None:
                d_ps = MARGIN * _tolerance_ps(ref_ps)
                for name, sign in (("inside", 1), ("outside", -1)):
                    verdicts[name] = _proof_verdict(trials.get((i, s, name.upper())), state.sense, vth,
                                                    value_ps + sign * d_ps, ref_ps)
            by_state[state.label] = {"ref_ps": ref_ps, "d_ps": d_ps, "notes": notes,
                                     **{name: {"passed": v[0], "note": v[1]} for name, v in verdicts.items()}}
            reasons += [f"{state.label}: {note}" for note in notes]
        inside = [record["inside"]["passed"] for record in by_state.values()]
        outside = [record["outside"]["passed"] for record in by_state.values()]
        if None in inside or None in outside:
            reasons += [f"{label} {name}: {record[name]['note']}" for label, record in by_state.items()
                        for name in ("inside", "outside") if record[name]["passed"] is None]
        else:
            if not all(inside):
                reasons.append("inside fails in " + ", ".join(k for k, r in by_state.items() if not r["inside"]["passed"]))
            if all(outside):
                reasons.append("outside passes in every state")
        records.append({"index_1": slew, "value_s": value, "states": by_state,
                        "inside": None if None in inside else all(inside),
                        "outside": None if None in outside else not all(outside), "ok": not reasons,
                        "reasons": reasons})
    return records


def proof1(kit, cell, corner, arc, edge, index_1, values, work, timescale):
    """Proof 1 of a written min_pulse_width table: every value tried again at value + d (must pass in every state)
    and value - d (must fail in one), d = MARGIN x the search tolerance. timescale: {"delay_s": the relaxed
    clock-to-output delay} that sets the priming phases (verify takes it from the written Liberty). Returns
    {records, misses, ok, cpu_s, deck}."""
    index_1 = check_index(index_1, least=1)
    if len(values) != len(index_1) or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise UgrolError(f"{len(values)} values {list(values)} for an index of {len(index_1)} points")
    cpu = 0.0
    fields, plan, criteria = deck_fields(kit, cell, corner, arc, edge, timescale, index_1, values)
    name = f"{table_name(arc, edge)}_proof1"
    try:
        text, spent = ngspice.timed(lambda: ngspice.run(ngspice.fill("pulse_width.sp", **fields), work, name))
    except UgrolError as error:
        text, spent = "", 0.0
        fault = str(error)
    else:
        fault = None
    cpu += spent
    records = proof_records(text, index_1, values, plan.states, criteria.vth)
    if fault:
        for record in records:
            record["reasons"].insert(0, fault)
            record["ok"] = False
    return {"kind": "pulse_proof1", "cell": cell.name, "corner": corner.name, "pin": arc.pin, "edge": edge,
            "records": records, "misses": sum(not record["ok"] for record in records),
            "ok": all(record["ok"] for record in records), "cpu_s": cpu, "deck": _deck_path(work, name)}
