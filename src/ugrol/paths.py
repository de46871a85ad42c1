"""Proof 4: OpenSTA with a written Liberty and ngspice time the same two-flop paths and must agree within 10 %.

Each figure is the worst over n1's two edges: the largest setup period and the smallest hold skew.
"""

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import UgrolError, cells, netlist, ngspice, search, stimulus
from .liberty import bilinear, library_corner, read_header, read_library, written_delay

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "timed_path.tcl"
NETLIST = ROOT / "tests" / "cases" / "two_flop.v"
CELL = "sky130_fd_sc_hd__dfxtp_1"  # the capture flop of every path, and the first launch flop
LAUNCHES = (CELL, "sky130_fd_sc_hd__dfrtp_4")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
AGREE_REL = 0.10
PUSHK = 1.10  # 1 + violation_delay_degrade_pct (10) / 100
TOL_ABS_PS = 0.2
TOL_REL = 1e-3
CAP = 40  # bisection trials of one path search, a count
PRINT_REL = 1e-5  # ngspice prints $&x with six significant digits
OFFSET_PS = 0.02  # ps, allowed gap between a measured clock crossing and its programmed time
MODES = ("setup", "hold")
EDGES = ("rise", "fall")
TRIALS = ("RELAXED0", "RELAXED", "BRACKET", "BISECT")
PATHS = (("unloaded", False), ("loaded", True))
STA_FIGURES = ("setup_period", "hold_skew")


# ---------------------------------------------------------------------------------------------------------------
# OpenSTA


_TIMED = re.compile(rf"TIMED (setup_period|hold_skew)(?:_(rise|fall))?_ns=({search.NUMBER}|none)$")
_LINKED = re.compile(r"TIMED cell (ff1|ff2)=(\S+)$")
_TIED = re.compile(r"TIMED tie (ff1|ff2)/(\w+)=(\S+)$")


def parse_sta(text, launch=CELL):
    """{figure: s or None} from the lines of sta/timed_path.tcl: setup_period and hold_skew, and each per edge
    (setup_period_rise, ...). None stands where the library holds no check for that edge (printed none). An error,
    a warning, or a missing, garbled or repeated line fails, and so do linked cells other than launch (ff1) and
    CELL (ff2), or a side input that does not sit at the level that ties() gives it."""
    found, linked, tied = {}, {}, {}
    for raw in text.splitlines():
        line = raw.strip()
        if re.search(r"\b(error|warning)\b", line, re.I):
            raise UgrolError(f"OpenSTA: {line[:200]}")
        if not line.startswith("TIMED"):
            continue
        if match := _LINKED.match(line):
            if match.group(1) in linked:
                raise UgrolError(f"OpenSTA printed the cell of {match.group(1)} twice")
            linked[match.group(1)] = match.group(2)
            continue
        if match := _TIED.match(line):
            pin = match.group(1, 2)
            if pin in tied:
                raise UgrolError(f"OpenSTA printed the level of {'/'.join(pin)} twice")
            tied[pin] = match.group(3)
            continue
        match = _TIMED.match(line)
        if not match:
            raise UgrolError(f"garbled OpenSTA figure line: {line[:200]}")
        key = match.group(1) + (f"_{match.group(2)}" if match.group(2) else "")
        if key in found:
            raise UgrolError(f"OpenSTA printed {key} twice")
        found[key] = None if match.group(3) == "none" else float(match.group(3)) * 1e-9
    wanted = [figure + suffix for figure in STA_FIGURES for suffix in ("", "_rise", "_fall")]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise UgrolError(f"OpenSTA printed no {', '.join(missing)}")
    # the printed worst must be the worst of the printed edges (six decimals in ns)
    for figure, pick in (("setup_period", max), ("hold_skew", min)):
        edges = [found[f"{figure}_{edge}"] for edge in EDGES if found[f"{figure}_{edge}"] is not None]
        worst = pick(edges) if edges else None
        if (worst is None) != (found[figure] is None):
            raise UgrolError(f"OpenSTA's {figure} {found[figure]} disagrees with its edges {edges}")
        if worst is not None and abs(found[figure] - worst) > 1e-15:
            raise UgrolError(f"OpenSTA's {figure} {found[figure]:g} s is not the worst of its edges ({worst:g} s)")
    linking = {"ff1": launch, "ff2": CELL}
    if linked != linking:
        raise UgrolError(f"OpenSTA linked {linked or 'no cell'}, not {linking}")
    levels = {(name, pin): str(level) for name, cell in linking.items() for pin, level in ties(cell).items()}
    if tied != levels:
        raise UgrolError(f"OpenSTA holds the side inputs at {tied or 'no level'}, not {levels or 'none'}")
    return found


def sta_netlist(launch=CELL):
    """The Verilog of the two-flop path from launch: ff1 (launch) drives ff2 (CELL) through n1, and each side input
    of either flop is tied to its level from ties()."""
    lines = [f"// {launch} ff1 drives {CELL} ff2 through n1", "module two_flop (clk, d, q);", "  input clk, d;",
             "  output q;", "  wire n1;"]
    for name, cell, nodes in (("ff1", launch, {"CLK": "clk", "D": "d", "Q": "n1"}),
                              ("ff2", CELL, {"CLK": "clk", "D": "n1", "Q": "q"})):
        nodes |= {pin: f"1'b{level}" for pin, level in ties(cell).items()}
        order = [pin for pin in cells.cell(cell).inputs if pin in nodes] + ["Q"]
        lines.append(f"  {cell} {name} ({', '.join(f'.{pin}({nodes[pin]})' for pin in order)});")
    return "\n".join(lines + ["endmodule", ""])


def _sta(script, lib_path, clock_slew_s, load_f, folder, log, netlist_path=NETLIST):
    """(output, CPU seconds) of one OpenSTA script on a two-flop netlist; the output is kept in FOLDER/LOG."""
    sta = shutil.which("sta")
    if not sta:
        raise UgrolError("OpenSTA (sta) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, UGROL_LIBERTY=str(Path(lib_path).resolve()), UGROL_NETLIST=str(Path(netlist_path).resolve()),
               UGROL_CLOCK_SLEW=f"{clock_slew_s * 1e9:.12g}", UGROL_LOAD=f"{load_f * 1e12:.12g}")
    done, cpu = ngspice.timed(lambda: subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], env=env,
                                                     cwd=folder, capture_output=True, text=True))
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        raise UgrolError(f"OpenSTA exited {done.returncode} on {script.name}: {text.strip()[-300:]}")
    return text, cpu


def run_sta(lib_path, clock_slew_s, load_f, folder, launch=CELL):
    """(figures, CPU seconds) of sta/timed_path.tcl on a written Liberty, the path launching from launch. The
    netlist is written to FOLDER/two_flop.v and OpenSTA's output is kept in FOLDER/sta.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "two_flop.v"
    netlist_path.write_text(sta_netlist(launch))
    text, cpu = _sta(SCRIPT, lib_path, clock_slew_s, load_f, folder, "sta.log", netlist_path)
    return parse_sta(text, launch), cpu


# ---------------------------------------------------------------------------------------------------------------
# The deck's lines

_VALUE = rf"(?:{search.NUMBER}|ABSENT)"
_FIELDS = ("lk", "ck", "n0", "dl", "v0", "q", "samp", "vs", "gm", "pm", "end", "stop")
_SEARCH = r"PATH (setup|hold) (rise|fall)"
_TRIAL = re.compile(rf"{_SEARCH} ({'|'.join(TRIALS)}) n=(\d+) x=({search.NUMBER}) "
                    + " ".join(rf"{name}=({_VALUE})" for name in _FIELDS) + r" pass=([01])$")
_ABORTED = re.compile(rf"{_SEARCH} ({'|'.join(TRIALS)}) n=(\d+) x=({search.NUMBER}) ABORTED$")
_REFERENCE = re.compile(rf"{_SEARCH} REFERENCE ref=({search.NUMBER}) dl=({search.NUMBER}) w=({search.NUMBER}) "
                        rf"gen=({search.NUMBER}) tol=({search.NUMBER})$")
_RESULT = re.compile(rf"{_SEARCH} RESULT x=({search.NUMBER})$")
_FAILED = re.compile(rf"{_SEARCH} FAILED (.+)$")
_PARAMS = re.compile(rf"PATH PARAMS push=([01]) vdd=({search.NUMBER}) vth=({search.NUMBER}) vin=({search.NUMBER}) "
                     rf"load=({search.NUMBER}) light=({search.NUMBER}) slew=({search.NUMBER}) cap=(\d+)$")


@dataclass
class Trial:
    mode: str
    edge: str
    name: str
    n: int
    x: float  # ps, the programmed period or skew
    lk: float | None = None
    ck: float | None = None
    n0: float | None = None
    dl: float | None = None
    v0: float | None = None
    q: float | None = None
    samp: float | None = None
    vs: float | None = None
    gm: float | None = None
    pm: float | None = None
    end: float | None = None
    stop: float | None = None
    passed: int = 0  # the deck's own verdict
    aborted: bool = False
    line: str = ""


@dataclass
class Log:
    params: dict | None = None
    trials: list = field(default_factory=list)
    references: dict = field(default_factory=dict)  # (mode, edge) -> {ref, dl, w, gen, tol} in ps
    results: dict = field(default_factory=dict)  # (mode, edge) -> ps
    failures: dict = field(default_factory=dict)  # (mode, edge) -> [text]
    done: bool = False


def _value(text):
    return None if text == "ABSENT" else float(text)


def parse(text):
    """Every PATH line of a timed-path deck's log; a garbled or repeated line, or an ngspice error, fails."""
    log = Log()
    for raw in text.splitlines():
        line = raw.strip()
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        if not line.startswith("PATH"):
            continue
        if line == "PATH DONE":
            log.done = True
        elif match := _PARAMS.match(line):
            if log.params is not None:
                raise UgrolError(f"PARAMS line printed twice: {line[:200]}")
            g = match.groups()
            log.params = {"push": int(g[0]), "vdd": float(g[1]), "vth": float(g[2]), "vin": float(g[3]),
                          "load": float(g[4]), "light": float(g[5]), "slew_ps": float(g[6]), "cap": int(g[7])}
        elif match := _TRIAL.match(line):
            g = match.groups()
            log.trials.append(Trial(g[0], g[1], g[2], int(g[3]), float(g[4]), *(_value(x) for x in g[5:17]),
                                    passed=int(g[17]), line=line))
        elif match := _ABORTED.match(line):
            g = match.groups()
            log.trials.append(Trial(g[0], g[1], g[2], int(g[3]), float(g[4]), aborted=True, line=line))
        elif match := _REFERENCE.match(line):
            key = match.group(1, 2)
            if key in log.references:
                raise UgrolError(f"REFERENCE line printed twice: {line[:200]}")
            log.references[key] = dict(zip(("ref", "dl", "w", "gen", "tol"), map(float, match.groups()[2:])))
        elif match := _RESULT.match(line):
            key = match.group(1, 2)
            if key in log.results:
                raise UgrolError(f"RESULT line printed twice: {line[:200]}")
            log.results[key] = float(match.group(3))
        elif match := _FAILED.match(line):
            log.failures.setdefault(match.group(1, 2), []).append(match.group(3))
        else:
            raise UgrolError(f"garbled line: {line[:200]}")
    return log


# ---------------------------------------------------------------------------------------------------------------
# Judging the trials


@dataclass(frozen=True)
class Criteria:
    """What a pass is in one search: the definition, the supply and thresholds, and the sides of n1 and q2."""

    definition: str  # goal or pushout
    mode: str  # setup or hold
    edge: str  # n1's edge: rise or fall
    vdd: float  # V
    vth: float  # V, output_threshold_pct x vdd
    pushk: float = PUSHK
    tolabs_ps: float = TOL_ABS_PS
    tolrel: float = TOL_REL

    @property
    def new(self):
        """+1 when n1 rises (the new value is 1), -1 when it falls."""
        return 1 if self.edge == "rise" else -1

    @property
    def sense(self):
        """+1 when a pass leaves q2 above vth: setup captures the new value, hold the old one."""
        return self.new if self.mode == "setup" else -self.new

    @property
    def side(self):
        """+1 when larger values pass (setup's period), -1 when smaller ones do (hold's skew)."""
        return 1 if self.mode == "setup" else -1

    def tol_ps(self, ref_ps):
        return max(self.tolabs_ps, self.tolrel * ref_ps)


def _close(a, b, absolute=1e-3):
    return abs(a - b) <= PRINT_REL * max(abs(a), abs(b)) + absolute


def judge(trial, criteria, ref_ps=None):
    """(verdict, note) of one trial from its printed values; UgrolError when it has no verdict.

    ref_ps, the reference delay, is given for the bracket and bisection trials: their sample time is checked and
    the pushout limit applies. The relaxed trials are judged by the goal at the deck's own sample time.
    """
    where = f"{criteria.mode} {criteria.edge} {trial.name} at {trial.x:g} ps"
    if trial.aborted:
        raise UgrolError(f"{where}: the transient stopped early (ABORTED)")
    absent = [name for name in ("lk", "ck", "n0", "dl", "v0", "samp", "vs", "gm", "end", "stop")
              if getattr(trial, name) is None]
    if absent:
        raise UgrolError(f"{where}: {', '.join(absent)} not measured (ABSENT): {trial.line[:200]}")
    if trial.end < trial.stop - PRINT_REL * abs(trial.stop) - 1e-3 or trial.end < trial.samp:
        raise UgrolError(f"{where}: the transient ends at {trial.end:g} ps, before its stop time {trial.stop:g} ps")
    if abs(trial.lk) > OFFSET_PS:
        raise UgrolError(f"{where}: the launch clock crossed {trial.lk:g} ps away from its programmed time")
    if abs(trial.ck - trial.x) > OFFSET_PS + PRINT_REL * max(abs(trial.ck), abs(trial.x)):
        raise UgrolError(f"{where}: the capture clock crossed {trial.ck:g} ps after the launch clock, not {trial.x:g} ps")
    if criteria.new * (trial.n0 - criteria.vth) >= 0:
        raise UgrolError(f"{where}: n1 did not hold the old value before the launch edge (n1 {trial.n0:g} V)")
    if trial.dl <= 0:
        raise UgrolError(f"{where}: n1 crossed {trial.dl:g} ps after the launch clock")
    if criteria.sense * (trial.v0 - criteria.vth) >= 0:
        raise UgrolError(f"{where}: q2 did not start opposite the passing side (q2 {trial.v0:g} V)")
    if ref_ps is not None and not _close(trial.samp, 2 * ref_ps):
        raise UgrolError(f"{where}: the sample time {trial.samp:g} ps is not 2 x the reference delay {ref_ps:g} ps")
    if not _close(trial.gm, criteria.sense * (trial.vs - criteria.vth), PRINT_REL * criteria.vdd):
        raise UgrolError(f"{where}: the margin gm {trial.gm:g} V disagrees with q2 {trial.vs:g} V at the sample time")
    goal = trial.gm > 0
    if goal and trial.q is None:
        raise UgrolError(f"{where}: q2 lies past the threshold at the sample time but its crossing was not measured")
    note = f"q2 {trial.vs:g} V at {trial.samp:g} ps, crossing {'ABSENT' if trial.q is None else f'{trial.q:g} ps'}"
    if ref_ps is None or criteria.definition == "goal" or not goal:
        return goal, note
    limit = criteria.pushk * ref_ps
    if trial.pm is None or not _close(trial.pm, limit - trial.q, 2 * PRINT_REL * limit + 1e-3):
        raise UgrolError(f"{where}: pm {trial.pm} ps disagrees with {criteria.pushk:g} x {ref_ps:g} ps - {trial.q:g} ps")
    return trial.pm >= 0, f"{note}, limit {limit:g} ps"


def _checked(trial, criteria, ref_ps=None):
    verdict, note = judge(trial, criteria, ref_ps)
    if trial.name in ("RELAXED0", "RELAXED"):
        verdict = verdict and trial.q is not None
    if int(verdict) != trial.passed:
        raise UgrolError(f"{criteria.mode} {criteria.edge}: the deck's verdict pass={trial.passed} contradicts the "
                         f"printed values ({note}): {trial.line[:200]}")
    return verdict


def _trials_text(trials):
    return "\n".join(f"    {t.name} x {t.x:.3f} ps: {t.line[:160]}" for t in trials)


def check_search(log, criteria, ramps_ps, kd, cap):
    """One bisection rebuilt from its lines: {x_ps, ref_ps, launch_ps, tol_ps, trials, q_ps}. Fails loudly.

    ramps_ps: the clock ramp plus the quick data ramp, which the deck adds to its window.
    """
    key = (criteria.mode, criteria.edge)
    where = f"{criteria.mode} {criteria.edge}"
    trials = [t for t in log.trials if (t.mode, t.edge) == key]
    if key in log.failures:
        raise UgrolError(f"{where}: the deck says {'; '.join(log.failures[key])}:\n{_trials_text(trials)}")
    for t in trials:
        if t.aborted:
            raise UgrolError(f"{where}: the transient stopped early (ABORTED) at {t.x:g} ps")
    names = [t.name for t in trials]
    if names[:3] != ["RELAXED0", "RELAXED", "BRACKET"] or any(name != "BISECT" for name in names[3:]):
        raise UgrolError(f"{where}: trials {names} are not RELAXED0, RELAXED, BRACKET and the bisection")
    first, relaxed, bracket, steps = trials[0], trials[1], trials[2], trials[3:]
    for t in (first, relaxed):
        if not _checked(t, criteria):
            raise UgrolError(f"{where}: the relaxed trial at {t.x:g} ps did not capture: {t.line[:200]}")
    if not _close(relaxed.samp, 2 * first.q):
        raise UgrolError(f"{where}: the relaxed trial sampled at {relaxed.samp:g} ps, not 2 x the first relaxed delay "
                         f"{first.q:g} ps")
    window = first.q + first.dl + ramps_ps
    gen = kd * window
    reference = log.references.get(key)
    if reference is None:
        raise UgrolError(f"{where}: the REFERENCE line is missing")
    ref = relaxed.q
    tol = criteria.tol_ps(ref)
    wanted = {"ref": ref, "dl": relaxed.dl, "w": window, "gen": gen, "tol": tol}
    wrong = [f"{name} {reference[name]:g} (expected {value:g})" for name, value in wanted.items()
             if not _close(reference[name], value, 2e-3)]
    if wrong:
        raise UgrolError(f"{where}: REFERENCE {', '.join(wrong)} ps")
    if not _close(relaxed.x, criteria.side * gen, 2e-3) or not _close(bracket.x, -relaxed.x):
        raise UgrolError(f"{where}: the relaxed trial at {relaxed.x:g} ps and the bracket end at {bracket.x:g} ps are "
                         f"not +-{gen:g} ps")
    if _checked(bracket, criteria, ref):
        raise UgrolError(f"{where}: the bracket end at {bracket.x:g} ps passes; it must fail: {bracket.line[:200]}")
    if not steps:
        raise UgrolError(f"{where}: no bisection trial")
    if len(steps) > cap:
        raise UgrolError(f"{where}: {len(steps)} bisection trials, over the cap of {cap}")
    passing, failing = relaxed.x, bracket.x
    resolution = max(0.02, PRINT_REL * max(abs(passing), abs(failing)))
    last = None
    for n, t in enumerate(steps, 1):
        if t.n != n:
            raise UgrolError(f"{where}: bisection trials out of order at {t.line[:120]}")
        if abs(t.x - (passing + failing) / 2) > resolution:
            raise UgrolError(f"{where}: trial {n} at {t.x:g} ps is not the midpoint of {passing:g} and {failing:g} ps")
        verdict = _checked(t, criteria, ref)
        if verdict:
            passing, last = t.x, t
        else:
            failing = t.x
        # the deck compares unrounded values: the stop rule held for certain only below tol by the print resolution
        if abs(passing - failing) < tol - resolution and verdict and n != len(steps):
            raise UgrolError(f"{where}: the bisection went on after its stop rule held at trial {n}")
    final = steps[-1]
    if last is not final or abs(passing - failing) >= tol + resolution:
        raise UgrolError(f"{where}: the bisection ended without a result (bracket {passing:g} to {failing:g} ps, "
                         f"tolerance {tol:g} ps, last trial {'passed' if last is final else 'failed'})")
    printed = log.results.get(key)
    if printed is None:
        raise UgrolError(f"{where}: the RESULT line is missing")
    if not _close(printed, final.x, 0.01):
        raise UgrolError(f"{where}: RESULT {printed:g} ps is not the last passing value {final.x:g} ps")
    return {"x_ps": final.x, "ref_ps": ref, "launch_ps": relaxed.dl, "tol_ps": tol, "trials": len(trials),
            "q_ps": final.q}


def check_deck(text, definition, vdd, vth, expected, ramps_ps, kd, cap):
    """{(mode, edge): search dict} of a whole deck log. expected: the PARAMS the deck was filled with."""
    log = parse(text)
    if log.params is None:
        raise UgrolError("the PARAMS line is missing")
    wrong = [f"{name} {log.params[name]:g} (expected {value:g})" for name, value in expected.items()
             if not _close(log.params[name], value, 0.0)]
    if wrong:
        raise UgrolError(f"the deck ran with {', '.join(wrong)}")
    found = {}
    for mode in MODES:
        for edge in EDGES:
            criteria = Criteria(definition, mode, edge, vdd, vth)
            found[mode, edge] = check_search(log, criteria, ramps_ps, kd, cap)
    if not log.done:
        raise UgrolError("the log has no DONE line: the deck stopped before its end")
    return found


# ---------------------------------------------------------------------------------------------------------------
# Figures and agreement


def figures(found, edges=None):
    """(setup period, hold skew) in ps over the data edges (both by default, else {mode: [edge]}): the largest
    period, the smallest skew; None for a mode with no edge."""
    edges = edges or {mode: EDGES for mode in MODES}
    period = [found["setup", edge]["x_ps"] for edge in edges["setup"]]
    skew = [found["hold", edge]["x_ps"] for edge in edges["hold"]]
    return (max(period) if period else None), (min(skew) if skew else None)


def written_edges(lib_path, sta):
    """{mode: [edge]} of the data edges whose check the library holds, after checking that OpenSTA timed exactly
    those: an edge is left out only where its table is absent from the written Liberty."""
    result = read_library(lib_path).get(CELL) or {}
    found = {}
    for mode, figure in (("setup", "setup_period"), ("hold", "hold_skew")):
        groups = [g for g in result.get("constraints", []) if g.get("timing_type") == f"{mode}_rising" and g.get("pin") == "D"]
        tables = {edge for edge in EDGES for g in groups if g.get(f"{edge}_constraint")}
        timed = {edge for edge in EDGES if sta[f"{figure}_{edge}"] is not None}
        if tables != timed:
            raise UgrolError(f"{lib_path}: {mode}_rising holds {sorted(tables)} constraint tables but OpenSTA timed "
                             f"{sorted(timed)} data edges")
        found[mode] = [edge for edge in EDGES if edge in tables]
    return found


def agree(sta, spice, rel=AGREE_REL):
    """(error in %, ok) of one figure: ok when |sta - spice| <= rel x |spice|."""
    if not (math.isfinite(sta) and math.isfinite(spice)):
        raise UgrolError(f"figure not finite: OpenSTA {sta!r}, ngspice {spice!r}")
    error = abs(sta - spice)
    if spice == 0:
        return (0.0 if sta == 0 else math.inf), sta == 0
    return 100 * (sta - spice) / abs(spice), error <= rel * abs(spice)


# ---------------------------------------------------------------------------------------------------------------
# One written Liberty


def _table(result, timing_type, form):
    groups = [group for group in result["constraints"] + result["delays"]
              if group.get("timing_type") == timing_type and group.get(form)]
    if len(groups) != 1:
        raise UgrolError(f"{result['cell']}: {len(groups)} {timing_type} groups with a {form} table, expected 1")
    return groups[0][form]


def ties(cell_name):
    """{pin: 0 or 1} of the inputs of a flop on a timed path other than CLK and D: each is held at its rest level
    from the cell catalogue (RESET_B of sky130_fd_sc_hd__dfrtp_4 at 1, the clear released). A flop without CLK, D
    or Q, or with another input that has no rest level, fails."""
    cell = cells.cell(cell_name)
    if not {"CLK", "D"} <= set(cell.inputs) or "Q" not in cell.outputs:
        raise UgrolError(f"{cell_name} has no CLK, D or Q to time a path through")
    held = {pin: cell.rest.get(pin) for pin in cell.inputs if pin not in ("CLK", "D")}
    loose = [pin for pin, level in held.items() if level not in (0, 1)]
    if loose:
        raise UgrolError(f"{cell_name}: input {', '.join(loose)} has no rest level to hold on a timed path")
    return held


def launch_cells(library):
    """The launch flops that proof 4 times in a library ({cell name: result}): CELL, which must be there as the
    capture flop, and then each other flop of LAUNCHES that the library holds."""
    if CELL not in library:
        raise UgrolError(f"the library holds no {CELL}, the capture flop of every timed path")
    return [cell for cell in LAUNCHES if cell in library]


def path_settings(lib_path, launch=CELL):
    """(clock slew s, the loaded path's extra load F, launch cell result) from the written library: the first
    input_net_transition point of the launch flop's CLK to Q tables, and the extra load of loaded_load. The
    constraint tables are not asked, as a table left out of the library would leave no index to read."""
    library = read_library(lib_path)
    for cell in dict.fromkeys((launch, CELL)):
        if cell not in library:
            raise UgrolError(f"{lib_path}: the library holds no {cell}")
    result = library[launch]
    try:
        clock_slew = _table(result, "rising_edge", "cell_rise")["index_1"][0]
        loads = [value for form in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                 for value in _table(result, "rising_edge", form)["index_2"]]
        if not clock_slew > 0 or not loads:
            raise UgrolError(f"{launch} has no positive related_pin_transition or no load index")
        return clock_slew, loaded_load(result, max(loads), library[CELL]), result
    except UgrolError as error:
        raise UgrolError(f"{lib_path}: {error}") from None


def _d_capacitance(capture):
    pin = capture["pins"].get("D", {})
    caps = [pin[key] for key in ("rise_capacitance", "fall_capacitance") if key in pin]
    if len(caps) != 2:
        raise UgrolError(f"{capture.get('cell', CELL)}: pin D needs rise_capacitance and fall_capacitance")
    return max(caps)


def loaded_load(result, largest, capture=None):
    """The extra load (F) on ff1/Q in the loaded path. result is the launch flop, capture the capture flop (by
    default the same cell).

    Where the launch flop's Q has a max_capacitance, the extra load and the capture flop's D pin together make up
    exactly that load, so the slew at ff2/D stays inside max_transition. The pin counts as the greater of its
    rise_capacitance and fall_capacitance. Without max_capacitance the extra load is largest, the largest load
    index of the launch flop's CLK to Q tables.
    """
    limit = result["pins"].get("Q", {}).get("max_capacitance")
    if limit is None:
        return largest
    try:
        pin = _d_capacitance(capture or result)
    except UgrolError as error:
        raise UgrolError(f"{error} to load Q up to its max_capacitance") from None
    load = limit - pin
    if not load > 0:
        raise UgrolError(f"{result.get('cell', CELL)}: Q max_capacitance {limit:g} F leaves no extra load beside "
                         f"pin D ({pin:g} F)")
    return load


def launch_guess(result, clock_slew, load, capture=None):
    """The written CLK to Q of the launch flop (result) at ff1's load, the extra load and the D pin of the capture
    flop (by default the same cell): it starts the deck's first relaxed trial."""
    pin = (capture or result)["pins"].get("D", {})
    caps = [pin[key] for key in ("rise_capacitance", "fall_capacitance") if key in pin]
    if not caps:
        raise UgrolError(f"{CELL}: pin D has no rise_capacitance or fall_capacitance")
    delay = max(bilinear(_table(result, "rising_edge", form), clock_slew, load + max(caps))
                for form in ("cell_rise", "cell_fall"))
    if not delay > 0:
        raise UgrolError(f"{result.get('cell', CELL)}: the written CLK to Q at {load:g} F is not positive")
    return delay


def instances(launch_ports, capture_ports=None, launch=CELL):
    """The instance lines of ff1 (launch) and ff2 (CELL): ff1/Q (n1) drives ff2/D, ff2/Q is q2. A side input goes
    to vpwr or vgnd as ties() holds it; a port that is neither a pin of the path, a side input nor a supply fails.
    capture_ports defaults to launch_ports, for a path from CELL to CELL."""
    lines = []
    for name, cell, ports, nodes in (("ff1", launch, launch_ports, {"CLK": "clk1", "D": "d1", "Q": "n1"}),
                                     ("ff2", CELL, capture_ports or launch_ports, {"CLK": "clk2", "D": "n1", "Q": "q2"})):
        nodes |= {pin: "vpwr" if level else "vgnd" for pin, level in ties(cell).items()}
        nodes |= {pin: pin.lower() for pin in SUPPLIES}
        if set(ports) != set(nodes):
            raise UgrolError(f"{cell} has ports {' '.join(ports)}, not {' '.join(sorted(nodes))}")
        line = netlist.instance(cell, [nodes[port] for port in ports])
        lines.append(f"x{name}{line.removeprefix('xdut')}")
    return lines


def deck_fields(lib_path, definition, corner, load, kit, launch=CELL):
    """The fields of decks/timed_path.sp for one path of one written Liberty."""
    from .characterise import PHASES, QUICK, TMAX_SHARE, light_load

    header = read_header(lib_path)
    edges = stimulus.edges(header)
    clock_slew, _, result = path_settings(lib_path, launch)
    launch_path, launch_ports = netlist.netlist(launch)
    capture_path, capture_ports = netlist.netlist(CELL)
    first, second = instances(launch_ports, capture_ports, launch)
    netlists = "\n".join(f'.include "{path}"' for path in dict.fromkeys((launch_path, capture_path)))
    return {
        "launch_cell": launch, "capture_cell": CELL, "corner": corner.name, "definition": definition,
        "models": netlist.models_path(corner.process), "section": corner.process, "netlists": netlists,
        "temp": corner.temp, "options": ngspice.options(corner.vdd), "vdd": corner.vdd, "launch": first,
        "capture": second, "load": load, "light": light_load(kit, cells.cell(CELL)), "vth": edges.vth_share * corner.vdd,
        "vin": edges.pin_share * corner.vdd, "pin_share": edges.pin_share, "rampk": edges.rampk,
        "slew": clock_slew, "quick": QUICK, "refguess": written_delay(lib_path, CELL),
        "dlguess": launch_guess(result, clock_slew, load, read_library(lib_path)[CELL]), "tmax_share": TMAX_SHARE,
        "tolabs": TOL_ABS_PS * 1e-12, "tolrel": TOL_REL, "pushk": PUSHK, "push": int(definition == "pushout"),
        "cap": CAP, **PHASES,
    }


def run_deck(fields, folder):
    """(log text, CPU seconds) of one timed-path deck in FOLDER."""
    return ngspice.timed(lambda: ngspice.run(ngspice.fill("timed_path.sp", **fields), folder, "timed_path"))


def run_path(lib_path, clock_slew, load, fields, folder, launch=CELL):
    """(deck log, deck CPU s, OpenSTA figures, OpenSTA CPU s) of one path. Both run in one worker, so that each CPU
    time counts that worker's own child processes."""
    text, cpu = run_deck(fields, folder)
    sta, sta_cpu = run_sta(lib_path, clock_slew, load, folder, launch)
    return text, cpu, sta, sta_cpu


def judge_path(text, fields):
    """{(mode, edge): search} of one deck's log, checked against the fields it was filled with."""
    expected = {"push": fields["push"], "vdd": fields["vdd"], "vth": fields["vth"], "vin": fields["vin"],
                "load": fields["load"], "light": fields["light"], "slew_ps": fields["slew"] * 1e12, "cap": fields["cap"]}
    ramps_ps = (fields["slew"] + fields["quick"]) * fields["rampk"] * 1e12
    return check_deck(text, fields["definition"], fields["vdd"], fields["vth"], expected, ramps_ps, fields["kd"],
                      fields["cap"])


def path_names(lib_path):
    """The names of the paths that proof 4 times on a written Liberty, in the order of its record: each launch flop
    with the unloaded and the loaded path."""
    return [f"{launch} {label}" for launch in launch_cells(read_library(lib_path)) for label, _ in PATHS]


def proof4(lib_path, definition, work, jobs=1):
    """Proof 4 on one written Liberty: the paths of path_names() timed by OpenSTA and by ngspice. Returns the record
    (JSON-able), also written to WORK/LIBRARY_proof4.json; a path that cannot be measured fails with UgrolError."""
    from joblib import Parallel, delayed

    from .kit import Kit

    lib_path = Path(lib_path).resolve()
    name, corner = library_corner(lib_path, definition)
    launches = launch_cells(read_library(lib_path))
    kit = Kit()
    work = Path(work) / name
    plans = []
    for launch in launches:
        clock_slew, extra, _ = path_settings(lib_path, launch)
        for label, loaded in PATHS:
            load = extra if loaded else 0.0
            plans.append((launch, label, clock_slew, load, deck_fields(lib_path, definition, corner, load, kit, launch),
                          work / launch / label))
    # Workers are processes: os.times in a thread would also count the decks of the other threads.
    runs = Parallel(n_jobs=jobs, backend="loky")(
        delayed(run_path)(lib_path, clock_slew, load, fields, folder, launch)
        for launch, _, clock_slew, load, fields, folder in plans)
    record = {"library": name, "definition": definition, "corner": corner.name, "cell": CELL, "launches": launches,
              "liberty": str(lib_path), "ngspice": ngspice.version(), "agree_rel": AGREE_REL, "paths": []}
    for (launch, label, clock_slew, load, fields, folder), (text, cpu, sta, sta_cpu) in zip(plans, runs):
        path = f"{launch} {label}"
        try:
            found = judge_path(text, fields)
        except UgrolError as error:
            raise UgrolError(f"{name} {path} path (deck {folder / 'timed_path.sp'}): {error}") from None
        edges = written_edges(lib_path, sta)
        period, skew = figures(found, edges)
        # a mode with no written table (left out, on signoff/pending) has nothing to compare
        setup_error, setup_ok = agree(sta["setup_period"], period * 1e-12) if period is not None else (None, True)
        hold_error, hold_ok = agree(sta["hold_skew"], skew * 1e-12) if skew is not None else (None, True)
        record["paths"].append({
            "path": path, "launch": launch, "capture": CELL, "clock_slew_s": clock_slew, "load_f": load,
            "sta": {f"{key}_s": value for key, value in sta.items()},
            "edges": edges,
            "spice": {"setup_period_s": None if period is None else period * 1e-12,
                      "hold_skew_s": None if skew is None else skew * 1e-12,
                      **{f"{mode}_{edge}": {"value_s": entry["x_ps"] * 1e-12, "ref_s": entry["ref_ps"] * 1e-12,
                                            "launch_s": entry["launch_ps"] * 1e-12, "trials": entry["trials"]}
                         for (mode, edge), entry in found.items()}},
            "setup_error_pct": setup_error, "hold_error_pct": hold_error, "setup_ok": setup_ok, "hold_ok": hold_ok,
            "ok": setup_ok and hold_ok, "cpu_s": round(cpu, 3), "sta_cpu_s": round(sta_cpu, 3),
            "deck": str(folder / "timed_path.sp"),
        })
    record["ok"] = all(path["ok"] for path in record["paths"])
    work.mkdir(parents=True, exist_ok=True)
    (work.parent / f"{name}_proof4.json").write_text(json.dumps(record, indent=1))
    return record


# ---------------------------------------------------------------------------------------------------------------
# OpenSTA's range checks

RANGE_SCRIPT = ROOT / "sta" / "range_check.tcl"
RANGE_UNITS = {"slew": ("ns", 1e-9), "capacitance": ("pf", 1e-12)}
_RANGE = re.compile(rf"RANGE (slew|capacitance) pin=(\S+) value_(ns|pf)=({search.NUMBER}) "
                    rf"limit_(ns|pf)=({search.NUMBER})$")
_RANGE_DONE = re.compile(r"RANGE DONE violations=(\d+)$")


def parse_range(text):
    """[{kind, pin, value, limit}] in s (slew) or F (capacitance) from the lines of sta/range_check.tcl. An error or
    warning, a garbled or repeated line, a value inside its limit, or a DONE line missing or counting otherwise fails."""
    found = []
    done = None
    for raw in text.splitlines():
        line = raw.strip()
        if re.search(r"\b(error|warning)\b", line, re.I):
            raise UgrolError(f"OpenSTA: {line[:200]}")
        if not line.startswith("RANGE"):
            continue
        if done is not None:
            raise UgrolError(f"OpenSTA printed a range line after RANGE DONE: {line[:200]}")
        if match := _RANGE_DONE.match(line):
            done = int(match.group(1))
            continue
        match = _RANGE.match(line)
        unit, scale = RANGE_UNITS[match.group(1)] if match else (None, None)
        if not match or match.group(3, 5) != (unit, unit):
            raise UgrolError(f"garbled OpenSTA range line: {line[:200]}")
        kind, pin = match.group(1, 2)
        value, limit = float(match.group(4)) * scale, float(match.group(6)) * scale
        if any((entry["kind"], entry["pin"]) == (kind, pin) for entry in found):
            raise UgrolError(f"OpenSTA printed the {kind} at {pin} twice")
        if not value > limit:
            raise UgrolError(f"OpenSTA flags the {kind} at {pin}, but {value:g} lies inside its limit {limit:g}")
        found.append({"kind": kind, "pin": pin, "value": value, "limit": limit})
    if done is None:
        raise UgrolError("OpenSTA printed no RANGE DONE line: the range check stopped before its end")
    if done != len(found):
        raise UgrolError(f"OpenSTA counts {done} range violations but printed {len(found)}")
    return found


def range_violations(lib_path, clock_slew_s, load_f, folder):
    """The slews past max_transition (CLK and D) and loads past max_capacitance (Q) on the two-flop path, as
    parse_range gives them, with clock_slew_s at clk and load_f on n1. A library without those limits fails, as
    nothing would be checked. OpenSTA's output is kept in FOLDER/range_check.log."""
    text, _ = _sta(RANGE_SCRIPT, lib_path, clock_slew_s, load_f, folder, "range_check.log")
    return parse_range(text)
