"""Jobs for (cell, corner, table); joblib runs them; each result is a JSON file in the run folder.

A job is one deck: one constraint table (its coarse sweeps and bisections), one 7 x 7 delay table, or one pin's
capacitance. A rerun skips every job whose JSON exists. Each job runs in a folder of its own with one thread.
"""

import json
import math
import os
import platform
import re
import shlex
import subprocess
import sys
import time
from dataclasses import asdict
from pathlib import Path

from joblib import Parallel, delayed

from . import UgrolError, cells, netlist, ngspice, search, stimulus
from .kit import Corner, Kit

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "runs"
QUICK = 50e-12  # s, slew of the edges that only lead up to a measurement
NSWEEP = 24  # coarse sweep points
CAP = 40  # bisection trials per definition
TOL_ABS_PS, TOL_REL = 0.2, 1e-3
TMAX_SHARE = 0.1  # largest time step, as a share of the reference delay
DEGRADE_PCT = 10.0  # the kit's violation_delay_degrade_pct
DEFINITIONS = ("goal", "pushout")
CONSTRAINT_COMMENT = {
    "goal": ("Constraints (setup_rising, hold_rising) use the goal definition: at the clock edge plus 2 x the relaxed "
             "clock-to-output delay the output lies past output_threshold_pct on the captured side. At these values "
             "the clock-to-output delay is pushed out by up to 100 %, so this library is optimistic when its "
             "constraints are used with its own CLK to Q tables; the sibling library *_pushout.lib, whose constraints "
             "allow a 10 % pushout, is the one consistent with the CLK to Q tables."),
    "pushout": ("Constraints (setup_rising, hold_rising) use the pushout definition: the output crosses "
                "output_threshold_pct no later than 1.10 x the relaxed clock-to-output delay after the clock edge "
                "(violation_delay_degrade_pct 10 of the kit). This library is the one consistent with its CLK to Q tables."),
}


def run_folder(run_id):
    if not run_id or "/" in run_id or run_id.startswith("."):
        raise UgrolError(f"run id {run_id!r} is not a plain folder name")
    return RUNS / run_id


def refguess(corner):
    """A generous first reference delay; the deck measures the real one before it sweeps."""
    return 1e-9 * (1.8 / corner.vdd) ** 2


def _grid(kit, cell, corner):
    """The kit's own index values at the corner's 1.80 V file: constraint 3 x 3 and delay 7 x 7."""
    tables = kit.cell_tables(_kit_corner(corner), cell.name)
    constraint = next(group for group in tables["constraints"] if group["timing_type"].startswith("setup"))
    form = constraint.get("rise_constraint") or constraint.get("fall_constraint")
    delay = tables["delays"][0]["cell_rise"]
    return {"constraint": (list(form["index_1"]), list(form["index_2"])), "delay": (list(delay["index_1"]), list(delay["index_2"]))}


def _kit_corner(corner):
    """The shipped corner whose index values are taken: the same process and temperature at 1.80 V."""
    return Corner.make(corner.process, corner.temp, 1.8).name


def _common(kit, cell, corner, kind="extracted"):
    path, ports = netlist.netlist(cell.name, kind)
    header = kit.header(_kit_corner(corner))
    edges = stimulus.edges(header)
    return header, edges, {
        "cell": cell.name, "corner": corner.name, "models": netlist.models_path(), "section": corner.process,
        "netlist": path, "temp": corner.temp, "options": ngspice.OPTIONS, "vdd": corner.vdd,
        "instance": netlist.instance(cell.name, ports), "pin_share": edges.pin_share, "rampk": edges.rampk,
        "quick": QUICK, "vin": edges.pin_share * corner.vdd,
    }


def constraint_job(kit, cell, corner, arc, edge, work):
    """One constraint table by the deck's sweeps and bisections; returns the job's result dict (SI)."""
    header, edges, fields = _common(kit, cell, corner)
    index_1, index_2 = _grid(kit, cell, corner)["constraint"]
    capture = arc.capture[edge]
    vnew = corner.vdd if capture else 0.0
    vth = edges.vth_share * corner.vdd
    load = light_load(kit, cell, corner)
    fields |= {
        "timing_type": arc.timing_type, "edge": edge, "output": arc.output.lower(), "load": load,
        "related": arc.related_pin.lower(), "pin": arc.pin.lower(), "vold": corner.vdd - vnew, "vnew": vnew,
        "mode": 1 if arc.kind == "setup" else 2, "vth": vth, "refguess": refguess(corner), "nsweep": NSWEEP,
        "cap": CAP, "pushk": 1 + DEGRADE_PCT / 100, "tolabs": TOL_ABS_PS * 1e-12, "tolrel": TOL_REL,
        "sgn": 1 if capture else -1, "index_1": " ".join(f"{x:.6g}" for x in index_1),
        "index_2": " ".join(f"{x:.6g}" for x in index_2), "tmax_share": TMAX_SHARE,
    }
    if arc.kind not in ("setup", "hold"):
        raise UgrolError(f"{cell.name} {arc.timing_type}: the constraint deck takes setup and hold arcs only")
    criteria = search.Criteria(vth=vth, sense=1 if capture else -1, pushk=1 + DEGRADE_PCT / 100, vdd=corner.vdd,
                               tolabs=TOL_ABS_PS, tolrel=TOL_REL, nsweep=NSWEEP, cap=CAP)
    name = f"{arc.pin}_{arc.timing_type}_{edge}"
    text, cpu = _timed(lambda: ngspice.run(ngspice.fill("constraint.sp", **fields), work, name))
    try:
        entries = search.check_table(text, criteria, (len(index_1), len(index_2)))
    except UgrolError as error:
        raise UgrolError(f"{cell.name} {corner.name} {arc.timing_type} {edge}_constraint on {arc.pin}: {error}") from None
    tables = {definition: [[entries[i, j][definition + "_ps"] * 1e-12 for j in range(len(index_2))]
                           for i in range(len(index_1))] for definition in DEFINITIONS}
    states = {"-": {"tables": tables, "entries": {f"{i},{j}": value for (i, j), value in entries.items()}}}
    return {
        "kind": "constraint", "cell": cell.name, "corner": corner.name, "pin": arc.pin, "related_pin": arc.related_pin,
        "timing_type": arc.timing_type, "edge": edge, "index_1": index_1, "index_2": index_2, "load": load,
        "criteria": asdict(criteria), "states": states,
        "worst": {definition: _worst_table(states, definition, len(index_1), len(index_2)) for definition in DEFINITIONS},
        "cpu_s": cpu, "deck": str((Path(work) / f"{name}.sp").relative_to(ROOT)) if Path(work).is_relative_to(ROOT) else str(work),
    }


def _worst_table(states, definition, rows, columns):
    """Entry by entry, the greatest value over the side states, sign included (finding L6)."""
    out = []
    for i in range(rows):
        out.append([search.worst({state: found["tables"][definition][i][j] for state, found in states.items()})[1]
                    for j in range(columns)])
    return out


def light_load(kit, cell, corner):
    """The output load during constraint searches: the first load index of the cell's delay table."""
    return _grid(kit, cell, corner)["delay"][1][0]


def delay_job(kit, cell, corner, arc, work):
    """One 7 x 7 delay table (cell_rise, cell_fall, rise_transition, fall_transition) of a rising_edge arc."""
    header, edges, fields = _common(kit, cell, corner)
    index_1, index_2 = _grid(kit, cell, corner)["delay"]
    data = next(pin for pin in cell.inputs if pin not in cell.clock_pins)
    fields |= {
        "timing_type": arc.timing_type, "related": arc.related_pin.lower(), "output": arc.pin.lower(),
        "data": data.lower(), "vth": edges.vth_share * corner.vdd, "vlo": edges.lower_share * corner.vdd,
        "vhi": edges.upper_share * corner.vdd, "derate": edges.derate,
        "base": 2e-9 * (1.8 / corner.vdd) ** 2, "per_farad": 3e4 * (1.8 / corner.vdd) ** 2,
        "index_1": " ".join(f"{x:.6g}" for x in index_1), "index_2": " ".join(f"{x:.6g}" for x in index_2),
        "tmax": 5e-12,
    }
    name = f"{arc.related_pin}_{arc.pin}_{arc.timing_type}"
    text, cpu = _timed(lambda: ngspice.run(ngspice.fill("delay.sp", **fields), work, name))
    tables = parse_delay(text, len(index_1), len(index_2))
    return {
        "kind": "delay", "cell": cell.name, "corner": corner.name, "pin": arc.pin, "related_pin": arc.related_pin,
        "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "index_1": index_1, "index_2": index_2,
        "tables": {form: values for form, values in tables.items()}, "cpu_s": cpu,
    }


FORMS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def parse_delay(text, rows, columns):
    """{form: rows x columns values in s} from DELAY lines. ABSENT, ABORTED, garbled or missing lines fail."""
    number = search.NUMBER
    # ngspice lower-cases the text of set: ABSENT may print as absent.
    pattern = re.compile(rf"DELAY (\d+) (\d+) slew=({number}) load=({number}) " +
                         " ".join(rf"{form}=({number}|ABSENT|absent)" for form in FORMS) + "$")
    found = {}
    done = False
    for raw in text.splitlines():
        line = raw.strip()
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        if line.startswith("DELAY"):
            if line.endswith("ABORTED"):
                raise UgrolError(f"the transient stopped early: {line}")
            match = pattern.match(line)
            if not match:
                raise UgrolError(f"garbled delay line: {line[:200]}")
            i, j = int(match.group(1)), int(match.group(2))
            values = match.groups()[4:]
            if any(value.upper() == "ABSENT" for value in values):
                raise UgrolError(f"entry ({i}, {j}): the output did not cross a threshold: {line}")
            if (i, j) in found:
                raise UgrolError(f"entry ({i}, {j}) printed twice")
            found[i, j] = [float(value) * 1e-12 for value in values]
        elif line == "DONE":
            done = True
    missing = [(i, j) for i in range(rows) for j in range(columns) if (i, j) not in found]
    if missing or not done:
        raise UgrolError(f"delay log lacks entries {missing[:5]}{'...' if len(missing) > 5 else ''}"
                         f"{'' if done else ' and its DONE line'}")
    bad = [(i, j) for (i, j), values in found.items() if not all(v > 0 and math.isfinite(v) for v in values)]
    if bad:
        raise UgrolError(f"delay entries not positive: {bad}")
    return {form: [[found[i, j][k] for j in range(columns)] for i in range(rows)] for k, form in enumerate(FORMS)}


def capacitance_job(kit, cell, corner, pin, work):
    """rise_capacitance and fall_capacitance of one input pin, by charge over swing."""
    header, edges, fields = _common(kit, cell, corner)
    load = light_load(kit, cell, corner)
    ramp = QUICK * edges.rampk
    r1, f1 = 0.5e-9, 3.5e-9
    others = "\n".join(f"v{other.lower()} {other.lower()} 0 0" for other in cell.inputs if other != pin)
    fields |= {
        "pin": pin, "node": pin.lower(), "load": load, "loads": "\n".join(f"c{out.lower()} {out.lower()} 0 {load}" for out in cell.outputs),
        "others": others, "r1": r1, "r1e": r1 + ramp, "f1": f1, "f1e": f1 + ramp, "w1": r1 + 2.5e-9,
        "w2": f1 + 2.5e-9, "tstop": f1 + 2.6e-9, "tmax": 5e-12,
    }
    text, cpu = _timed(lambda: ngspice.run(ngspice.fill("capacitance.sp", **fields), work, f"{pin}_capacitance"))
    return {"kind": "capacitance", "cell": cell.name, "corner": corner.name, "pin": pin, **parse_capacitance(text), "cpu_s": cpu}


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


def _timed(action):
    """(result, CPU seconds of the child processes it ran)."""
    before = os.times()
    result = action()
    after = os.times()
    return result, (after.children_user - before.children_user) + (after.children_system - before.children_system)


# ---- jobs and the run folder

def jobs_of(cell, corner):
    """[(job name, kind, arguments)] for one cell at one corner."""
    found = []
    for arc in cell.constraints:
        for edge in arc.edges:
            found.append((f"{cell.name}.{corner.name}.{arc.pin}_{arc.timing_type}_{edge}", "constraint", (arc, edge)))
    for arc in cell.delays:
        found.append((f"{cell.name}.{corner.name}.{arc.related_pin}_{arc.pin}_{arc.timing_type}", "delay", (arc,)))
    for pin in cell.inputs:
        found.append((f"{cell.name}.{corner.name}.{pin}_capacitance", "capacitance", (pin,)))
    return found


def _one(kit_name, cell_name, corner_name, name, kind, arguments, folder):
    kit, cell, corner = Kit(kit_name), cells.cell(cell_name), Corner.parse(corner_name)
    work = folder / "work" / name
    action = {"constraint": constraint_job, "delay": delay_job, "capacitance": capacitance_job}[kind]
    started = time.time()
    result = action(kit, cell, corner, *arguments, work)
    result |= {"job": name, "wall_s": round(time.time() - started, 3)}
    target = folder / "jobs" / f"{name}.json"
    temporary = target.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(result, indent=1, default=float))
    temporary.replace(target)
    return name


def characterise(run_id, cell_names, corner_names, jobs=1, kit_name="sky130_fd_sc_hd", only=None):
    """Run every missing job of the cells at the corners; then write the run's Liberty. Returns the run folder."""
    folder = run_folder(run_id)
    (folder / "jobs").mkdir(parents=True, exist_ok=True)
    kit = Kit(kit_name)
    chosen = [cells.cell(name) for name in cell_names]
    corners = [Corner.parse(name) for name in corner_names]
    for cell in chosen:
        netlist.netlist(cell.name)  # extract once, before the workers start
    todo = []
    for cell in chosen:
        for corner in corners:
            for name, kind, arguments in jobs_of(cell, corner):
                if only and kind not in only:
                    continue
                if not (folder / "jobs" / f"{name}.json").is_file():
                    todo.append((kit_name, cell.name, corner.name, name, kind, arguments, folder))
    write_manifest(folder, kit, chosen, corners, jobs)
    if todo:
        errors = []

        def guarded(*args):
            try:
                return _one(*args), None
            except UgrolError as error:
                return args[3], str(error)

        for name, error in Parallel(n_jobs=jobs, backend="loky")(delayed(guarded)(*args) for args in todo):
            if error:
                errors.append(f"{name}: {error}")
        if errors:
            raise UgrolError(f"{len(errors)} of {len(todo)} jobs failed; finished jobs are kept in {folder / 'jobs'}:\n"
                             + "\n".join(errors))
    from . import assemble
    assemble.write_libraries(folder, kit, chosen, corners)
    return folder


def write_manifest(folder, kit, chosen, corners, jobs):
    import hashlib

    def digest(path):
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()

    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "decks"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    files = {str(netlist.models_path()): digest(netlist.models_path())}
    for corner in corners:
        files[str(kit.liberty_path(_kit_corner(corner)))] = digest(kit.liberty_path(_kit_corner(corner)))
    for cell in chosen:
        path = netlist.netlist(cell.name)[0]
        files[str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)] = digest(path)
    manifest = {
        "commit": commit or "none", "uncommitted_changes": bool(dirty), "ngspice": ngspice.version(),
        "python": platform.python_version(), "kit_files": files,
        "cells": [cell.name for cell in chosen], "corners": [corner.name for corner in corners],
        "grid": {cell.name: _grid(kit, cell, corners[0]) for cell in chosen},
        "search": {"nsweep": NSWEEP, "cap": CAP, "tol_abs_ps": TOL_ABS_PS, "tol_rel": TOL_REL, "quick_s": QUICK,
                   "tmax_share": TMAX_SHARE, "violation_delay_degrade_pct": DEGRADE_PCT, "options": ngspice.OPTIONS},
        "seeds": "none: release 0.1 runs are deterministic (no mismatch)",
        "command": " ".join(shlex.quote(word) for word in sys.argv), "jobs": jobs,
    }
    (folder / "manifest.json").write_text(json.dumps(manifest, indent=1))
