"""The paper's method, checked from the deck's log: relaxed reference, coarse sweep, bracket, bisection, stop rule.

The constraint deck (decks/constraint.sp) runs the whole search for one 3 x 3 table in its .control block and
prints one line per trial. This module parses every line, judges every trial again from the printed values,
rebuilds each bracket and bisection step, and checks the stop rule. Anything missing, garbled, aborted or
contradicting fails the job with UgrolError; no search gets a default value.

Line grammar (times in ps relative to the related pin's measured threshold crossing, volts in V):
    TRIAL i j PHASE n off=X ck=X dat=X v0=X q=X|ABSENT samp=X vs=X gm=X ref=X pm=X|ABSENT end=X goal=0|1 push=0|1 [rs=0|1]
    TRIAL i j PHASE n off=X ABORTED
    REFERENCE i j ref=X tol=X w=X
    PRIMED i j t0=X before=X file=NAME | PRIMED i j NONE | PRIMED i j ABORTED t0=X
    GUIDE i j lo=X step=X count=N
    WIDEN i j goal changes=N pushout changes=N
    SWEEP i j goal|pushout changes=N at=X
    RESULT i j goal|pushout X
    FAILED i j PHASE words
    DONE
v0 is the output's level as the clock edge starts; it must lie opposite the captured value.
rs=1 marks a trial restarted from the entry's primed state: the PRIMED line gives the priming's stop time t0 (ps from
time zero), how long before the programmed capture edge it lies (before) and the initial-condition file that ngspice's
wrnodev wrote there (read_primed checks it). A log without rs= ran every trial from time zero.
A guided entry sweeps nguide points over its two guessed values plus gnear x w (a near guess: given, or the
parallelogram of found neighbours) or gshare x w (an extrapolated guess) either side (GUIDE); when that sweep
lacks exactly one change for a definition, the full sweep follows it (WIDEN) and gives the brackets.
"""

import math
import re
from dataclasses import dataclass, field

from . import UgrolError

PHASES = ("REF0", "REF", "SWEEP", "GOAL", "PUSHOUT")
DEFINITIONS = ("goal", "pushout")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# $& in ngspice prints six significant digits: printed values carry that resolution.
PRINT_REL = 1e-5

_TRIAL = re.compile(
    rf"TRIAL (\d+) (\d+) (\w+) (\d+) off=({NUMBER}) ck=({NUMBER}) dat=({NUMBER}) v0=({NUMBER}) q=({NUMBER}|ABSENT) samp=({NUMBER}) "
    rf"vs=({NUMBER}) gm=({NUMBER}) ref=({NUMBER}) pm=({NUMBER}|ABSENT) end=({NUMBER})(?: pk=({NUMBER}) win=({NUMBER}))? "
    rf"goal=([01]) push=([01])(?: rs=([01]))?$")
_ABORTED = re.compile(rf"TRIAL (\d+) (\d+) (\w+) (\d+) off=({NUMBER}) ABORTED$")
_REFERENCE = re.compile(rf"REFERENCE (\d+) (\d+) ref=({NUMBER}) tol=({NUMBER}) w=({NUMBER})$")
_SWEEP = re.compile(rf"SWEEP (\d+) (\d+) (goal|pushout) changes=(\d+) at=({NUMBER})$")
_RESULT = re.compile(rf"RESULT (\d+) (\d+) (goal|pushout) ({NUMBER})$")
_FAILED = re.compile(r"FAILED (\d+) (\d+) (\w+) (.+)$")
_GUIDE = re.compile(rf"GUIDE (\d+) (\d+) lo=({NUMBER}) step=({NUMBER}) count=(\d+)$")
_WIDEN = re.compile(r"WIDEN (\d+) (\d+) goal changes=(\d+) pushout changes=(\d+)$")
_PRIMED = re.compile(rf"PRIMED (\d+) (\d+) (?:t0=({NUMBER}) before=({NUMBER}) file=(\S+)|(NONE))$")
KEYWORDS = ("TRIAL", "REFERENCE", "GUIDE", "WIDEN", "SWEEP", "RESULT", "FAILED", "DONE", "PRIMED")
# ngspice lines that make a log worthless. A failed .measure is expected: its sentinel stands and prints ABSENT.
_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|invalid", re.I)
_MEASURE_FAILED = re.compile(r"^\s*(Error: measure\s+\w+\s+(when|find)\(|meas tran \w+ .* failed!)", re.I)


@dataclass
class Trial:
    i: int
    j: int
    phase: str
    n: int
    off: float  # ps
    ck: float = math.nan
    dat: float = math.nan
    v0: float = math.nan  # V, the output as the clock edge starts
    q: float | None = None  # ps after the related crossing; None when ABSENT
    samp: float = math.nan
    vs: float = math.nan
    gm: float = math.nan
    ref: float = math.nan
    pm: float | None = None
    end: float = math.nan
    goal: int = 0
    push: int = 0
    aborted: bool = False
    line: str = ""
    rs: int = 0  # 1: restarted from the entry's primed state
    pk: float | None = None  # V, the output's extreme towards the captured side in the holding window
    win: float | None = None  # ps after the related crossing, the holding window's end


@dataclass
class Log:
    trials: list = field(default_factory=list)
    references: dict = field(default_factory=dict)  # (i, j) -> (ref, tol, w) in ps
    sweeps: dict = field(default_factory=dict)  # (i, j, definition) -> (changes, at)
    guides: dict = field(default_factory=dict)  # (i, j) -> (lo, step, count)
    widened: set = field(default_factory=set)  # (i, j)
    results: dict = field(default_factory=dict)  # (i, j, definition) -> ps
    failures: list = field(default_factory=list)  # (i, j, phase, text)
    primed: dict = field(default_factory=dict)  # (i, j) -> (t0, before, file) in ps, or None: no restart
    done: bool = False


@dataclass(frozen=True)
class Criteria:
    """What a pass is, from the kit header and the arc: the output threshold, the side of the captured value."""

    vth: float  # V, output threshold
    sense: int  # +1: a pass leaves the output above vth; -1: below
    pushk: float  # 1 + violation_delay_degrade_pct / 100
    vdd: float
    tolabs: float = 0.2  # ps
    tolrel: float = 1e-3
    tolmax: float = 0.4  # ps
    nsweep: int = 24
    capmargin: int = 24  # bisection trials allowed past those that halve the bracket under the tolerance
    nguide: int = 5  # points of a guided sweep
    gshare: float = 0.1  # a guided sweep's reach beyond extrapolated guesses, in windows
    gnear: float = 0.015  # its reach beyond near guesses (given, or a parallelogram of found neighbours), in windows
    holding: bool = False  # a pass leaves the output as it was; the reference trials capture
    refsign: int = 1  # the reference trials' offset is refsign x the window (-1: the pin moves before the clock edge)
    glitch: float = 0.1  # holding arcs, pushout: the share of the supply that the output may stray from its rail
    share: float = 1.0  # the share of the search tolerance that this search stops at (the noise measure's are finer)


def tolerance(ref_ps, tolabs=0.2, tolrel=1e-3, tolmax=0.4):
    """The search tolerance in ps: tolrel of the reference delay, held between tolabs and tolmax."""
    if not (math.isfinite(ref_ps) and ref_ps > 0):
        raise UgrolError(f"reference delay {ref_ps!r} ps is not a positive number")
    return min(max(tolabs, tolrel * ref_ps), tolmax)


def print_unit(value_ps):
    """The last printed digit of a value in ps, as the deck's six significant digits give it."""
    if not math.isfinite(value_ps):
        raise UgrolError(f"value {value_ps!r} ps is not a finite number")
    return 10.0 ** (math.floor(math.log10(max(abs(value_ps), 1e-6))) - 5)


def check_print(value_ps, tol_ps):
    """A value whose printed last digit is coarser than the search tolerance cannot be written to it: UgrolError."""
    unit = print_unit(value_ps)
    if unit > tol_ps:
        raise UgrolError(f"{value_ps:g} ps prints to {unit:g} ps, coarser than the search tolerance of {tol_ps:g} ps: the "
                         f"deck's six significant digits cannot carry a value of this size")


def trial_cap(bracket_ps, tol_ps, margin):
    """Bisection trials allowed for one definition: those that halve the bracket under the tolerance, plus margin."""
    if not (math.isfinite(bracket_ps) and bracket_ps > 0 and math.isfinite(tol_ps) and tol_ps > 0):
        raise UgrolError(f"bracket {bracket_ps!r} ps and tolerance {tol_ps!r} ps must be positive numbers")
    return max(0, math.floor(math.log2(bracket_ps / tol_ps)) + 1) + margin


def parse(text):
    """Every line of a constraint deck's log. A line that starts with a keyword and does not parse fails."""
    log = Log()
    for raw in text.splitlines():
        line = raw.strip()
        word = line.split(" ", 1)[0] if line else ""  # the deck prints its keywords in capitals; ngspice prints "Reference value"
        if _ERROR.search(line) and not _MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        if word not in KEYWORDS:
            continue
        if word == "TRIAL":
            if match := _ABORTED.match(line):
                i, j, phase, n, off = match.groups()
                log.trials.append(Trial(int(i), int(j), phase.upper(), int(n), float(off), aborted=True, line=line))
                continue
            match = _TRIAL.match(line)
            if not match:
                raise UgrolError(f"garbled trial line: {line[:200]}")
            g = match.groups()
            if g[2].upper() not in PHASES:
                raise UgrolError(f"unknown phase in trial line: {line[:200]}")
            log.trials.append(Trial(
                int(g[0]), int(g[1]), g[2].upper(), int(g[3]), float(g[4]), float(g[5]), float(g[6]), float(g[7]),
                None if g[8] == "ABSENT" else float(g[8]), float(g[9]), float(g[10]), float(g[11]), float(g[12]),
                None if g[13] == "ABSENT" else float(g[13]), float(g[14]), int(g[17]), int(g[18]), line=line,
                rs=int(g[19] or 0), pk=None if g[15] is None else float(g[15]),
                win=None if g[16] is None else float(g[16])))
        elif word == "REFERENCE":
            match = _REFERENCE.match(line)
            if not match:
                raise UgrolError(f"garbled reference line: {line[:200]}")
            i, j, ref, tol, w = match.groups()
            log.references[int(i), int(j)] = (float(ref), float(tol), float(w))
        elif word == "GUIDE":
            match = _GUIDE.match(line)
            if not match or (int(match.group(1)), int(match.group(2))) in log.guides:
                raise UgrolError(f"garbled or repeated guide line: {line[:200]}")
            i, j, lo, step, count = match.groups()
            log.guides[int(i), int(j)] = (float(lo), float(step), int(count))
        elif word == "WIDEN":
            match = _WIDEN.match(line)
            if not match or (int(match.group(1)), int(match.group(2))) in log.widened:
                raise UgrolError(f"garbled or repeated widen line: {line[:200]}")
            log.widened.add((int(match.group(1)), int(match.group(2))))
        elif word == "SWEEP":
            match = _SWEEP.match(line)
            if not match:
                raise UgrolError(f"garbled sweep line: {line[:200]}")
            i, j, definition, changes, at = match.groups()
            log.sweeps[int(i), int(j), definition] = (int(changes), float(at))
        elif word == "RESULT":
            match = _RESULT.match(line)
            if not match:
                raise UgrolError(f"garbled result line: {line[:200]}")
            i, j, definition, value = match.groups()
            log.results[int(i), int(j), definition] = float(value)
        elif word == "FAILED":
            match = _FAILED.match(line)
            if not match:
                raise UgrolError(f"garbled failure line: {line[:200]}")
            i, j, phase, words = match.groups()
            log.failures.append((int(i), int(j), phase.upper(), words))
        elif word == "PRIMED":
            match = _PRIMED.match(line)
            if not match or (int(match.group(1)), int(match.group(2))) in log.primed:
                raise UgrolError(f"garbled, aborted or repeated priming line: {line[:200]}")
            i, j, t0, before, name, none = match.groups()
            log.primed[int(i), int(j)] = None if none else (float(t0), float(before), name)
        elif word == "DONE":
            if line != "DONE":
                raise UgrolError(f"garbled line: {line[:200]}")
            log.done = True
    return log


def _close(a, b, scale=1.0):
    """Equal within the printed resolution of six significant digits."""
    return abs(a - b) <= PRINT_REL * max(abs(a), abs(b), scale) + 1e-9


def judge(trial, criteria):
    """(goal, pushout) verdicts of one trial, from its printed values alone.

    goal: at the sample time (clock edge + 2 x reference delay) the output lies past the output threshold on
    the side of the captured value. A settle after the sample time fails.
    pushout: the goal holds, and the output's last crossing of the threshold towards the captured value comes
    no later than pushk x the reference delay after the clock edge.
    """
    if trial.aborted:
        raise UgrolError(f"the transient stopped early: {trial.line[:200]}")
    if criteria.sense * (trial.v0 - criteria.vth) >= 0:
        raise UgrolError(f"the output did not start opposite the captured value (v0 {trial.v0} V): {trial.line[:200]}")
    if criteria.holding and trial.phase not in ("REF0", "REF"):
        return _judge_held(trial, criteria)
    margin = criteria.sense * (trial.vs - criteria.vth)
    if abs(margin) <= PRINT_REL * criteria.vdd:
        goal = trial.gm > 0  # within print resolution the deck's own margin decides
    else:
        goal = margin > 0
    if trial.q is None:
        if goal:
            raise UgrolError(f"the output lies past the threshold with no crossing after the clock edge: {trial.line[:200]}")
        return goal, False
    limit = criteria.pushk * trial.ref
    if abs(limit - trial.q) <= PRINT_REL * max(abs(limit), 1.0) + 1e-9 and trial.pm is not None:
        within = trial.pm >= 0
    else:
        within = trial.q <= limit
    return goal, goal and within


def _judge_held(trial, criteria):
    """(goal, pushout) of a holding arc's trial. goal: the output's extreme towards the captured side over the window
    (clock edge to 2 x the reference delay past the later of the clock crossing and the end of the data's ramp) stays
    short of the threshold, and the output does not cross it later in the trial either. pushout: it also stays within
    glitch x vdd of the rail that the output holds. The ramp's end is not printed, so the window is checked to reach
    2 x the reference delay past both crossings."""
    if trial.pk is None or trial.win is None:
        raise UgrolError(f"a holding trial without the window's extreme (pk, win): {trial.line[:200]}")
    least = max(2 * trial.ref, trial.dat + 2 * trial.ref)
    if trial.win < least - PRINT_REL * max(abs(least), 1.0) - 0.02:
        raise UgrolError(f"the holding window ends at {trial.win} ps, before {least:.4f} ps: {trial.line[:200]}")
    if trial.win > trial.end + 0.02:
        raise UgrolError(f"the transient ended at {trial.end} ps, before the holding window's end: {trial.line[:200]}")
    reach = criteria.sense * (trial.pk - criteria.vth)
    goal = trial.goal == 1 if abs(reach) <= PRINT_REL * criteria.vdd else reach < 0
    # a crossing after the window, still within the trial, is a late flip: the output did not hold
    goal = goal and trial.q is None
    rail = 0.0 if criteria.sense > 0 else criteria.vdd
    stray = criteria.sense * (trial.pk - rail) - criteria.glitch * criteria.vdd
    within = trial.push == 1 if abs(stray) <= PRINT_REL * criteria.vdd else stray <= 0
    return goal, goal and within


def _rejudge(trial, criteria):
    goal, push = judge(trial, criteria)
    if (int(goal), int(push)) != (trial.goal, trial.push):
        raise UgrolError(f"the deck's verdict (goal={trial.goal} push={trial.push}) contradicts the printed values "
                         f"(goal={int(goal)} push={int(push)}): {trial.line[:200]}")
    return goal, push


def _sweep_text(sweep):
    return "\n".join(f"    off {t.off:10.3f} ps  q {('ABSENT' if t.q is None else f'{t.q:.3f}'):>10}  vs {t.vs:.4f} V  "
                     f"goal {g:d} pushout {p:d}" for t, g, p in sweep)


def guided_window(guess, w, criteria):
    """(lo, step) in ps of a guided sweep around guess = (goal, pushout, near) in ps, w the entry's window; a near
    guess reaches gnear of the window beyond the guesses, an extrapolated one gshare."""
    goal, pushout, near = guess
    half = abs(pushout - goal) / 2 + (criteria.gnear if near else criteria.gshare) * w
    return (goal + pushout) / 2 - half, 2 * half / (criteria.nguide - 1)


def check_entry(log, i, j, criteria, guess=None):
    """The search of one table entry, rebuilt from its lines. Returns a dict of results in ps; fails loudly.

    guess: (goal, pushout, near) in ps when the deck was to guide this entry's sweep, else None."""
    where = f"entry ({i}, {j})"
    trials = [t for t in log.trials if (t.i, t.j) == (i, j)]
    if not trials:
        raise UgrolError(f"{where}: no trial line")
    for t in trials:
        if t.aborted:
            raise UgrolError(f"{where}: the transient stopped early (ABORTED) at offset {t.off} ps")
    by_phase = {phase: [t for t in trials if t.phase == phase] for phase in PHASES}
    primed = log.primed.get((i, j))
    for t in trials:
        # the reference trials run from time zero; with a primed state every later trial starts from it
        want = int(primed is not None and t.phase not in ("REF0", "REF"))
        if t.rs != want:
            raise UgrolError(f"{where}: a {t.phase} trial {'restarted' if t.rs else 'from time zero'} "
                             f"{'with' if primed else 'without'} a primed state: {t.line[:160]}")
    if len(by_phase["REF0"]) != 1 or len(by_phase["REF"]) != 1:
        raise UgrolError(f"{where}: expected one REF0 and one REF trial, found {len(by_phase['REF0'])} and {len(by_phase['REF'])}")
    for t in by_phase["REF0"] + by_phase["REF"]:
        goal, _ = _rejudge(t, criteria)
        if not goal or t.q is None:
            raise UgrolError(f"{where}: the relaxed trial at {t.off} ps did not capture: {t.line[:160]}")
    ref_trial = by_phase["REF"][0]
    if (i, j) not in log.references:
        raise UgrolError(f"{where}: the REFERENCE line is missing")
    ref, tol, w = log.references[i, j]
    if not _close(ref, ref_trial.q) or not _close(criteria.refsign * w, ref_trial.off):
        raise UgrolError(f"{where}: REFERENCE ref={ref} w={w} disagrees with the REF trial (q={ref_trial.q}, off={ref_trial.off})")
    want_tol = tolerance(ref, criteria.tolabs, criteria.tolrel, criteria.tolmax)
    if not _close(tol, want_tol, 1e-3):
        raise UgrolError(f"{where}: tolerance {tol} ps, expected {criteria.tolrel} x {ref} held between "
                         f"{criteria.tolabs} and {criteria.tolmax} = {want_tol}")
    sweep = by_phase["SWEEP"]
    segments = [(-w, 2 * w / (criteria.nsweep - 1), criteria.nsweep)]
    printed = log.guides.get((i, j))
    widened = (i, j) in log.widened
    if guess is None and (printed or widened):
        raise UgrolError(f"{where}: the deck guided a sweep that had no guess")
    if guess is not None:
        if printed is None:
            raise UgrolError(f"{where}: the GUIDE line is missing")
        lo, step = guided_window(guess, w, criteria)
        slack = 2e-4 * (abs(guess[0]) + abs(guess[1]) + w) + 0.01
        if abs(printed[0] - lo) > slack or abs(printed[1] - step) > slack or printed[2] != criteria.nguide:
            raise UgrolError(f"{where}: GUIDE lo={printed[0]} step={printed[1]} count={printed[2]}, expected lo={lo:.4f} "
                             f"step={step:.4f} count={criteria.nguide} from the guesses {guess} ps")
        segments = [printed] + (segments if widened else [])
    if len(sweep) != sum(count for _, _, count in segments):
        raise UgrolError(f"{where}: {len(sweep)} sweep trials, expected {' + '.join(str(c) for _, _, c in segments)}")
    judged, parts, first = [], [], 0
    for lo, step, count in segments:
        part = []
        for k, t in enumerate(sweep[first:first + count]):
            if t.n != 0 or not _close(t.off, lo + k * step, max(abs(lo), w)):
                raise UgrolError(f"{where}: sweep trial {first + k} at {t.off} ps, expected {lo + k * step:.4f} ps")
            part.append((t, *_rejudge(t, criteria)))
        parts.append(part)
        judged += part
        first += count
    if widened:
        single = [sum(1 for k in range(1, len(parts[0])) if parts[0][k][1 + d] != parts[0][k - 1][1 + d]) == 1
                  and not parts[0][0][1 + d] for d in range(len(DEFINITIONS))]
        if all(single):
            raise UgrolError(f"{where}: the deck widened a guided sweep that had one change for each definition:\n"
                             f"{_sweep_text(parts[0])}")
    step = segments[-1][1]
    out = {"ref_ps": ref, "tol_ps": tol, "window_ps": w, "sweep": [[t.off, t.q, t.vs, int(g), int(p)] for t, g, p in judged],
           "trials": len(trials), "guided": guess is not None, "widened": widened,
           "restart": None if primed is None else {"t0_ps": primed[0], "before_ps": primed[1], "file": primed[2]}}
    judged = parts[-1]
    for d, definition in enumerate(DEFINITIONS):
        phase = definition.upper()
        passes = [row[1 + d] for row in judged]
        changes = [k for k in range(1, len(passes)) if passes[k] != passes[k - 1]]
        printed = log.sweeps.get((i, j, definition))
        if printed is None:
            raise UgrolError(f"{where}: the SWEEP line of {definition} is missing")
        if printed[0] != len(changes):
            raise UgrolError(f"{where}: the deck counted {printed[0]} changes of {definition}, the judge {len(changes)}; "
                             f"sweep:\n{_sweep_text(judged)}")
        if len(changes) != 1 or passes[0]:
            raise UgrolError(f"{where}: the {definition} sweep has {len(changes)} changes"
                             f"{' and passes at its lowest offset' if passes[0] else ''}; no bound is taken:\n{_sweep_text(judged)}")
        lo, hi = judged[changes[0] - 1][0].off, judged[changes[0]][0].off
        steps = by_phase[phase]
        if not steps:
            raise UgrolError(f"{where}: no {definition} bisection trial")
        cap = trial_cap(step, tol, criteria.capmargin)
        if len(steps) > cap:
            raise UgrolError(f"{where}: {len(steps)} {definition} bisection trials, over the cap of {cap} "
                             f"(bracket {step:g} ps, tolerance {tol:g} ps)")
        last = None
        resolution = max(0.02, PRINT_REL * max(abs(lo), abs(hi)))
        for n, t in enumerate(steps, 1):
            if t.n != n - 1:
                raise UgrolError(f"{where}: {definition} bisection trials out of order at {t.line[:120]}")
            if abs(t.off - (lo + hi) / 2) > resolution:
                raise UgrolError(f"{where}: {definition} trial {n} at {t.off} ps is not the midpoint of [{lo}, {hi}]")
            verdict = _rejudge(t, criteria)[d]
            if verdict:
                hi, last = t.off, t
            else:
                lo = t.off
            # The deck compares unrounded offsets: the rule held for certain only below tol by the print resolution.
            stop = (hi - lo) < tol - resolution and verdict
            if stop and n != len(steps):
                raise UgrolError(f"{where}: {definition} went on after its stop rule held at trial {n}")
        final = steps[-1]
        if not _rejudge(final, criteria)[d] or (hi - lo) >= tol + resolution:
            failed = [f for f in log.failures if (f[0], f[1], f[2]) == (i, j, phase)]
            why = failed[0][3] if failed else "the stop rule (bracket under tolerance, last trial passed) does not hold"
            raise UgrolError(f"{where}: {definition} bisection ended without a result: {why}")
        printed = log.results.get((i, j, definition))
        if printed is None:
            raise UgrolError(f"{where}: the RESULT line of {definition} is missing")
        if not _close(printed, final.off, 1.0):
            raise UgrolError(f"{where}: RESULT {definition} {printed} ps is not the last passing offset {final.off} ps")
        check_print(final.off, tol / criteria.share)
        out[definition + "_ps"] = final.off
        out[definition + "_trials"] = len(steps)
        out[definition + "_bracket_ps"] = step
        out[definition + "_q_ps"] = last.q  # the clock-to-output delay at the written value
    return out


def guesses(plan, log):
    """{(i, j): (goal, pushout, near) in ps, or None}: what the deck was to guide each entry's sweep with.

    plan: [(i, j, related_pin_transition in s, constrained_pin_transition in s, guide, goal guess in s, pushout guess
    in s)] in deck order. Guide 1 gives the guesses (near). Guide 2 takes them from the entries before it in the deck
    that neighbour it in the table, each found for both definitions: with (i, j - 1), (i - 1, j) and (i - 1, j - 1)
    found, their parallelogram (near); else (i, j - 1), extrapolated along the constrained_pin_transition through
    (i, j - 2) when that is found; else (i - 1, j), extrapolated along the related_pin_transition through (i - 2, j)
    when that is found; else none."""
    found, known = {}, {}
    for i, j, sc, sd, guide, goal, pushout in plan:
        guess = None
        if guide == 1:
            guess = (goal * 1e12, pushout * 1e12, True)
        elif guide == 2:
            left, up, diagonal = known.get((i, j - 1)), known.get((i - 1, j)), known.get((i - 1, j - 1))
            if left and up and diagonal:
                guess = tuple(left[k] + up[k] - diagonal[k] for k in (2, 3)) + (True,)
            elif left or up:
                one, two, axis = (left, known.get((i, j - 2)), 1) if left else (up, known.get((i - 2, j)), 0)
                at = (sc, sd)[axis]
                guess = (one[2], one[3], False)
                if two and one[axis] != two[axis]:
                    share = (at - one[axis]) / (one[axis] - two[axis])
                    guess = tuple(one[k] + (one[k] - two[k]) * share for k in (2, 3)) + (False,)
        elif guide != 0:
            raise UgrolError(f"entry ({i}, {j}): guide {guide} is not 0, 1 or 2")
        found[i, j] = guess
        results = (log.results.get((i, j, "goal")), log.results.get((i, j, "pushout")))
        if None not in results:
            known[i, j] = (sc, sd, *results)
    return found


_IC = re.compile(rf"^\.ic v\(([^()\s]+)\) = ({NUMBER})$")
_IC_TIME = re.compile(rf"^\* Recorded at simulation time: ({NUMBER})$")
_IC_CIRCUIT = re.compile(r"^\* Circuit: (.+)$")


def read_primed(text, nodes, cell):
    """(time in s, {node: V}) of an initial-condition file that ngspice's wrnodev wrote at the end of a priming
    transient. Every node of the cell's circuit (nodes, as ngspice names them) must appear once, as ".ic v(node) =
    value", and the circuit's title must name the cell; a missing or unknown node, a garbled line or value, or a file
    of another cell fails."""
    time, title, values = None, None, {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if match := _IC_TIME.match(line):
            time = float(match.group(1))
        elif match := _IC_CIRCUIT.match(line):
            title = match.group(1)
        elif line.startswith("*"):
            continue
        elif match := _IC.match(line):
            node, value = match.group(1).lower(), float(match.group(2))
            if node in values:
                raise UgrolError(f"initial-condition file: node {node} appears twice")
            if not math.isfinite(value):
                raise UgrolError(f"initial-condition file: node {node} has no finite value: {line[:120]}")
            values[node] = value
        else:
            raise UgrolError(f"initial-condition file: garbled line: {line[:120]}")
    if title is None or cell.lower() not in title.lower().split():
        raise UgrolError(f"initial-condition file: its circuit {title!r} is not one of {cell}")
    if time is None or not (math.isfinite(time) and time > 0):
        raise UgrolError("initial-condition file: no time of record")
    expected = [node.lower() for node in nodes]
    missing = [node for node in expected if node not in values]
    unknown = sorted(set(values) - set(expected))
    if missing or unknown:
        raise UgrolError(f"initial-condition file of {cell}: "
                         + "; ".join(part for part in (f"missing nodes {missing}" if missing else "",
                                                       f"nodes not in the cell's circuit {unknown}" if unknown else "")
                                     if part))
    return time, values


def check_table(text, criteria, shape=(3, 3), plan=None, initial=None):
    """Every entry of one table from a deck's log: {(i, j): entry dict}. The first fault fails the whole table.
    plan: the entries in deck order with their guides (see guesses); none guided without it.
    initial: {"nodes": [...], "cell": name, "read": callable(file name) -> text} to check each entry's
    initial-condition file (read_primed) and its time against the PRIMED line; a log with a file and no initial fails."""
    log = parse(text)
    for (i, j), primed in log.primed.items():
        if primed is None:
            continue
        if initial is None:
            raise UgrolError(f"entry ({i}, {j}): a primed state with no initial-condition check")
        try:
            time, _ = read_primed(initial["read"](primed[2]), initial["nodes"], initial["cell"])
        except (OSError, UgrolError) as error:
            raise UgrolError(f"entry ({i}, {j}): {error}") from None
        if not _close(time * 1e12, primed[0], 1.0):
            raise UgrolError(f"entry ({i}, {j}): the initial-condition file was recorded at {time * 1e12:g} ps, "
                             f"the priming stopped at {primed[0]:g} ps")
    if log.failures:
        i, j, phase, words = log.failures[0]
        sweep = [t for t in log.trials if (t.i, t.j, t.phase) == (i, j, "SWEEP")]
        judged = [(t, *judge(t, criteria)) for t in sweep if not t.aborted]
        raise UgrolError(f"entry ({i}, {j}) {phase}: {words}" + (f"; sweep:\n{_sweep_text(judged)}" if judged else ""))
    guessed = guesses(plan, log) if plan else {}
    entries = {(i, j): check_entry(log, i, j, criteria, guessed.get((i, j))) for i in range(shape[0]) for j in range(shape[1])}
    extra = {(t.i, t.j) for t in log.trials} - set(entries)
    if extra:
        raise UgrolError(f"trial lines for entries outside the table: {sorted(extra)}")
    if not log.done:
        raise UgrolError("the log has no DONE line: the deck stopped before its end")
    return entries


def worst(values):
    """The worst side state of a constraint: the greatest value, sign included (finding L6).

    values: {state name: value}. Returns (state, value). Ties keep the first state given.
    """
    if not values:
        raise UgrolError("no side state was searched")
    bad = [name for name, value in values.items() if value is None or not math.isfinite(value)]
    if bad:
        raise UgrolError(f"side states without a value: {', '.join(map(str, bad))}")
    state = max(values, key=lambda name: values[name])
    return state, values[state]


# ---- the timescale search (decks/timescale.sp)

_SCALE = re.compile(rf"SCALE (\d+) window=({NUMBER}) v2=({NUMBER}) v3=({NUMBER}) vend=({NUMBER}) "
                    rf"rise=({NUMBER}|ABSENT|absent) fall=({NUMBER}|ABSENT|absent) end=({NUMBER}) settled=([01])$")
_SCALE_ABORTED = re.compile(rf"SCALE (\d+) window=({NUMBER}) ABORTED$")
_TIMESCALE = re.compile(rf"TIMESCALE rise=({NUMBER}) fall=({NUMBER}) window=({NUMBER}) doublings=(\d+)$")
SETTLE_SHARE = 0.1  # settled: within 10 % of the supply of the rail


def check_timescale(text, vdd, window_ps, doublings):
    """The relaxed clock-to-output delay from a timescale deck's log, every trial judged again.

    The window starts at window_ps and doubles until a trial settles; a log whose last allowed window did not
    settle, or one that goes on after a settled trial, fails. Returns times in ps; delay_ps is the slower edge.
    """
    trials, found, failed, done = [], None, None, False
    for raw in text.splitlines():
        line = raw.strip()
        if _ERROR.search(line) and not _MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        word = line.split(" ", 1)[0] if line else ""
        if word == "SCALE":
            if _SCALE_ABORTED.match(line):
                raise UgrolError(f"the transient stopped early: {line[:200]}")
            match = _SCALE.match(line)
            if not match:
                raise UgrolError(f"garbled timescale line: {line[:200]}")
            g = match.groups()
            rise, fall = (None if x.upper() == "ABSENT" else float(x) for x in (g[5], g[6]))
            trials.append({"n": int(g[0]), "window_ps": float(g[1]), "v2": float(g[2]), "v3": float(g[3]),
                           "vend": float(g[4]), "rise_ps": rise, "fall_ps": fall, "settled": int(g[8]), "line": line})
        elif word == "TIMESCALE":
            match = _TIMESCALE.match(line)
            if not match or found is not None:
                raise UgrolError(f"{'garbled' if not match else 'repeated'} timescale line: {line[:200]}")
            found = (float(match.group(1)), float(match.group(2)), float(match.group(3)), int(match.group(4)))
        elif word == "FAILED":
            failed = line
        elif line == "DONE":
            done = True
    if not trials:
        raise UgrolError("the timescale log holds no trial")
    limit = SETTLE_SHARE * vdd
    settled_at = None
    for k, trial in enumerate(trials):
        if trial["n"] != k or not _close(trial["window_ps"], window_ps * 2 ** k):
            raise UgrolError(f"timescale trial {k}: window {trial['window_ps']} ps, expected {window_ps * 2 ** k:.6g} ps")
        if k > doublings:
            raise UgrolError(f"timescale trial {k} goes past the count of {doublings} doublings")
        settled = (trial["v2"] < limit and trial["v3"] > vdd - limit and trial["vend"] < limit
                   and trial["rise_ps"] is not None and trial["fall_ps"] is not None)
        if int(settled) != trial["settled"]:
            raise UgrolError(f"the deck's verdict settled={trial['settled']} contradicts the printed levels: {trial['line'][:200]}")
        if settled:
            settled_at = k
            break
    if settled_at is None:
        raise UgrolError(f"the output did not settle within {doublings} doublings of a {window_ps:g} ps window "
                         f"(last window {trials[-1]['window_ps']:g} ps: {trials[-1]['line'][:160]})"
                         + (f"; the deck says: {failed}" if failed else ""))
    if settled_at != len(trials) - 1:
        raise UgrolError(f"the timescale search went on after trial {settled_at} settled")
    last = trials[settled_at]
    if found is None:
        raise UgrolError("the TIMESCALE line is missing")
    if not (_close(found[0], last["rise_ps"]) and _close(found[1], last["fall_ps"]) and _close(found[2], last["window_ps"])
            and found[3] == settled_at):
        raise UgrolError(f"the TIMESCALE line {found} disagrees with the settled trial: {last['line'][:160]}")
    if not done:
        raise UgrolError("the timescale log has no DONE line: the deck stopped before its end")
    if not (last["rise_ps"] > 0 and last["fall_ps"] > 0):
        raise UgrolError(f"timescale delays not positive: {last['line'][:160]}")
    return {"rise_ps": last["rise_ps"], "fall_ps": last["fall_ps"], "delay_ps": max(last["rise_ps"], last["fall_ps"]),
            "window_ps": last["window_ps"], "doublings": settled_at,
            "trials": [{k: v for k, v in t.items() if k != "line"} for t in trials]}
