"""ugrol sweep: the datasheet, one searched point a table at every corner of the sweep, in parts of one temperature.

A part finds each cell's floor at its temperature, then at every corner from 1.80 V down to the floor measures the
datasheet point (the reference inverter stage's slew) and searches every arc there, each value with proof 1. Every
finished job is a JSON file in the run folder carrying the engine key, and a rerun skips it only under the same key.
"""

import csv
import hashlib
import io
import json
import time
from pathlib import Path

from joblib import Parallel, delayed

from . import UgrolError, cells, grids, ngspice, netlist, pulse, search, verify
from .characterise import Progress, _search, any_delay_job, run_folder, run_reported, timescale_job
from .corner import Corner
from .floor import floor_job
from .kit import Kit
from .method import DEFINITIONS, PHASES, ROOT, light_load

TEMPERATURES = (0, 20, 25, 40, 60, 80, 100)
TOP_MV, STEP_MV = 1800, 100
ENGINE_MODULES = ("search.py", "stimulus.py", "method.py", "cells.py", "ngspice.py")
DATASHEET = ROOT / "datasheet"
COLUMNS = ("cell", "corner", "temperature_C", "vdd_V", "pin", "related_pin", "timing_type", "edge", "definition",
           "value_ps", "tolerance_ps", "related_pin_transition_ps", "constrained_pin_transition_ps", "load_fF",
           "reference_delay_ps", "trials", "clock_to_output_ps", "run", "engine_key")
MISS_COLUMNS = ("cell", "corner", "job", "definition", "reason", "run", "engine_key")
FLOOR_COLUMNS = ("cell", "temperature_C", "floor_V", "corner", "bracket_low_mV", "bracket_high_mV", "trials", "cpu_s",
                 "run", "engine_key")


# ---- the engine key

def engine_key():
    """The hash of everything that shapes a searched value: the decks, the modules that shape a search, ngspice's
    version and the kit's model files. 16 hex digits."""
    digest = hashlib.sha256()
    package = Path(__file__).resolve().parent
    files = sorted((ROOT / "decks").glob("*.sp")) + [package / name for name in ENGINE_MODULES]
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    digest.update(ngspice.version().encode() + b"\0")
    digest.update(netlist.kit_models_path().read_bytes())
    return digest.hexdigest()[:16]


# ---- the corners of a part

def supplies(floor_mv):
    """Supplies in mV from 1.80 V down in 0.10 V steps to the floor, and the floor itself."""
    if isinstance(floor_mv, bool) or not (isinstance(floor_mv, int) and 0 < floor_mv <= TOP_MV):
        raise UgrolError(f"floor {floor_mv!r} mV is not a whole supply at or under {TOP_MV} mV")
    found = list(range(TOP_MV, floor_mv - 1, -STEP_MV))
    return found if found[-1] == floor_mv else found + [floor_mv]


def part_name(temperature):
    return Corner.make("tt", temperature, 1.8).name.rsplit("_", 1)[0]  # tt_025C


def check_temperature(temperature):
    if temperature not in TEMPERATURES:
        raise UgrolError(f"temperature {temperature!r} C is not one of the sweep's {', '.join(map(str, TEMPERATURES))}")
    return temperature


# ---- the datasheet point and each table's job

def point_job(kit, cell, corner, work):
    """The corner's datasheet point: both transitions at the reference inverter stage's slew, the light load, and
    the relaxed clock-to-output delay that sets every window."""
    slew = grids.stage_slew(kit, corner, work)
    timescale = timescale_job(kit, cell, corner, work)
    return {"kind": "point", "cell": cell.name, "corner": corner.name, "stage_s": slew["stage_s"],
            "slews": slew["slews"], "ratio": slew["ratio"], "load": light_load(kit, cell), "timescale": timescale,
            "cpu_s": slew["cpu_s"] + timescale["cpu_s"]}


def sheet_tables(cell):
    """[(table name, kind, arguments)] of one cell's datasheet: each constraint arc and edge, each min_pulse_width
    edge and the clock-to-output arc."""
    found = [(grids.table_name(arc, edge), "constraint", (arc, edge)) for arc in cell.constraints for edge in arc.edges]
    found += [(pulse.table_name(arc, edge), "pulse", (arc, edge)) for arc in cell.pulses for edge in arc.edges]
    found += [(f"{arc.related_pin}_{arc.pin}_{arc.timing_type}", "delay", (arc,)) for arc in cell.delays
              if arc.timing_type == "rising_edge"]
    return found


def constraint_row(kit, cell, corner, arc, edge, work, point):
    """One constraint table at the datasheet point: the search, then proof 1 on each definition's value."""
    slew, timescale = point["stage_s"], point["timescale"]
    name = grids.table_name(arc, edge)
    found, cpu, deck = _search(kit, cell, corner, arc, edge, work, name, [(0, 0, slew, slew, dict(PHASES))], timescale)
    entry = found[0, 0]
    proofs = {}
    for definition in DEFINITIONS:
        proof = verify.point_proof1(cell.name, corner.name, arc.pin, arc.timing_type, edge, definition, slew, slew,
                                    entry[f"{definition}_ps"] * 1e-12, timescale["delay_s"], work / f"proof1_{definition}")
        proofs[definition] = proof
        cpu += proof["seconds"]
    return {"entry": entry, "proof1": proofs, "deck": deck, "cpu_s": cpu}


def pulse_row(kit, cell, corner, arc, edge, work, point):
    """One min_pulse_width edge at the datasheet point: the search in every state (the greatest is the value), then
    proof 1."""
    slew, timescale = point["stage_s"], point["timescale"]
    name = pulse.table_name(arc, edge)
    found, cpu, deck = pulse.search_points(kit, cell, corner, arc, edge, work, name, [slew], timescale)
    states = {label: record["value_ps"] * 1e-12 for (_, label), record in found.items()}
    state, value = search.worst(states)
    proof = pulse.proof1(kit, cell, corner, arc, edge, [slew], [value], work, timescale)
    return {"states": {label: record for (_, label), record in found.items()}, "state": state, "value_s": value,
            "proof1": proof, "deck": deck, "cpu_s": cpu + proof["cpu_s"]}


def delay_row(kit, cell, corner, arc, work, point):
    """The clock-to-output delay at the datasheet point (input_net_transition the stage slew, the light load)."""
    job = any_delay_job(kit, cell, corner, arc, work, {"delay": ([point["stage_s"]], [point["load"]])},
                        point["timescale"])
    return {"tables": {form: job["tables"][form][0][0] for form in job["tables"]}, "cpu_s": job["cpu_s"]}


# ---- jobs and their files

def job_path(folder, name):
    return folder / "jobs" / f"{name}.json"


def finished(folder, name, key):
    """The finished job's dict when it was made under the engine key, else None. A garbled file fails."""
    path = job_path(folder, name)
    if not path.is_file():
        return None
    try:
        job = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise UgrolError(f"{path} is not valid JSON ({error}); remove it to run the job again") from None
    return job if job.get("engine_key") == key else None


def _write(folder, name, result):
    target = job_path(folder, name)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(result, indent=1, default=float))
    temporary.replace(target)


def run_job(folder, key, name, kind, cell_name, corner_name, arguments):
    """Run one job and write its JSON; (name, summary, error text or None). A failed job leaves a file under
    failed/, which a later run of the same job removes."""
    kit, cell = Kit(), cells.cell(cell_name)
    work = folder / "work" / name
    started = time.time()
    failed = folder / "failed" / f"{name}.txt"
    try:
        if kind == "floor":
            result = floor_job(kit, cell, int(corner_name), work)
            summary = f"floor {result['floor_V']:.2f} V"
        else:
            corner = Corner.parse(corner_name)
            if kind == "point":
                result = point_job(kit, cell, corner, work)
                summary = (f"stage slew {result['stage_s'] * 1e12:.4g} ps, clock to output "
                           f"{result['timescale']['delay_s'] * 1e12:.6g} ps")
            else:
                point = json.loads(job_path(folder, f"{cell.name}.{corner.name}.point").read_text())
                if kind == "constraint":
                    result = constraint_row(kit, cell, corner, *arguments, work, point)
                    summary = ", ".join(
                        f"{d} {result['entry'][d + '_ps']:.6g} ps{'' if result['proof1'][d]['ok'] else ' (proof 1 misses)'}"
                        for d in DEFINITIONS)
                elif kind == "pulse":
                    result = pulse_row(kit, cell, corner, *arguments, work, point)
                    summary = f"{result['value_s'] * 1e12:.6g} ps{'' if result['proof1']['ok'] else ' (proof 1 misses)'}"
                else:
                    result = delay_row(kit, cell, corner, *arguments, work, point)
                    summary = ", ".join(f"{form} {result['tables'][form] * 1e12:.6g} ps" for form in ("cell_rise", "cell_fall"))
                result |= {"point": {"stage_s": point["stage_s"], "load": point["load"],
                                     "reference_delay_s": point["timescale"]["delay_s"]}}
    except UgrolError as error:
        failed.parent.mkdir(parents=True, exist_ok=True)
        failed.write_text(json.dumps({"job": name, "engine_key": key, "error": str(error)}))
        return name, "failed", str(error)
    result |= {"job": name, "kind": kind, "cell": cell.name,
               "corner": corner_name if kind != "floor" else result["corner"], "table": arguments_name(kind, arguments),
               "engine_key": key, "wall_s": round(time.time() - started, 3)}
    _write(folder, name, result)
    failed.unlink(missing_ok=True)
    return name, summary, None


def arguments_name(kind, arguments):
    if kind == "constraint":
        return grids.table_name(*arguments)
    if kind == "pulse":
        return pulse.table_name(*arguments)
    if kind == "delay":
        arc = arguments[0]
        return f"{arc.related_pin}_{arc.pin}_{arc.timing_type}"
    return kind


def sweep(run_id, temperatures, cell_names, jobs=1, out=print, corners=None, rows=DATASHEET):
    """Run every part (one temperature each) of the sweep for the cells into one run folder, then write each part's
    rows under the folder rows. Returns the paths written. A rerun skips every job finished under the same engine
    key. corners: only these corners, with no floor (a check of a few rows); their temperatures are the parts."""
    folder = run_folder(run_id)
    (folder / "jobs").mkdir(parents=True, exist_ok=True)
    key = engine_key()
    chosen = [cells.cell(name) for name in cell_names]
    if corners:
        corners = [Corner.parse(name) for name in corners]
        temperatures = sorted({round(corner.temp) for corner in corners})
    temperatures = [check_temperature(t) for t in temperatures]
    Kit().header()
    for cell in chosen:
        netlist.netlist(cell.name)
    netlist.netlist(grids.REFERENCE)
    progress = Progress(out)
    (folder / "sweep.json").write_text(json.dumps({"engine_key": key, "temperatures": temperatures,
                                                   "cells": [c.name for c in chosen], "jobs": jobs}, indent=1))

    # floors
    todo, floors = [], {}
    for cell in chosen:
        for temperature in [] if corners else temperatures:
            name = f"{cell.name}.{part_name(temperature)}.floor"
            job = finished(folder, name, key)
            if job is None:
                todo.append((folder, key, name, "floor", cell.name, str(temperature), ()))
            floors[cell.name, temperature] = name
    progress.plan(len(todo))
    errors = run_reported(run_job, todo, jobs, progress)

    # datasheet points, then every table
    plan = [(cell, corner) for cell in chosen for corner in corners or []]
    for (cell_name, temperature), name in floors.items():
        job = finished(folder, name, key)
        if job is None:
            continue
        for millivolts in supplies(round(job["floor_V"] * 1000)):
            plan.append((cells.cell(cell_name), Corner.make("tt", temperature, millivolts / 1000)))
    todo = [(folder, key, f"{cell.name}.{corner.name}.point", "point", cell.name, corner.name, ())
            for cell, corner in plan if finished(folder, f"{cell.name}.{corner.name}.point", key) is None]
    tables = []
    for cell, corner in sorted(plan, key=lambda pair: pair[1].vdd):
        for table, kind, arguments in sheet_tables(cell):
            name = f"{cell.name}.{corner.name}.{table}"
            if finished(folder, name, key) is None:
                tables.append((folder, key, name, kind, cell.name, corner.name, arguments))
    progress.plan(len(todo) + len(tables))
    errors |= run_reported(run_job, todo, jobs, progress)
    ready = [args for args in tables if finished(folder, f"{args[4]}.{args[5]}.point", key) is not None]
    if len(ready) < len(tables):
        progress.planned -= len(tables) - len(ready)
        out(f"{len(tables) - len(ready)} jobs not started, for want of their corner's datasheet point: "
            f"{progress.planned} planned now")
    errors |= run_reported(run_job, ready, jobs, progress)
    written = [write_part(folder, run_id, temperature, key, rows) for temperature in temperatures]
    if not corners:
        written.append(write_floors(folder, run_id, key, rows))
    spent = cpu_by_part(folder, key)
    (folder / "cpu.json").write_text(json.dumps(spent, indent=1))
    for part, seconds in spent.items():
        out(f"{part}: {seconds / 3600:.2f} CPU-h")
    if errors:
        out(f"{len(errors)} jobs failed; each stands in its part's misses file, and a rerun tries it again")
    return written


def write(run_id, temperatures, rows=DATASHEET):
    """Write the parts' rows and the floors from a run's finished jobs under the tree's engine key, running
    nothing. Returns the paths written."""
    folder = run_folder(run_id)
    if not (folder / "jobs").is_dir():
        raise UgrolError(f"{folder} holds no jobs")
    key = engine_key()
    written = [write_part(folder, run_id, check_temperature(t), key, rows) for t in temperatures]
    written.append(write_floors(folder, run_id, key, rows))
    (folder / "cpu.json").write_text(json.dumps(cpu_by_part(folder, key), indent=1))
    return written


def cpu_by_part(folder, key):
    """{part: CPU-s} of every finished job of the engine key, floors included; a failed job's CPU is not recorded."""
    spent = {}
    for path in sorted((folder / "jobs").glob("*.json")):
        job = json.loads(path.read_text())
        if job.get("engine_key") != key:
            continue
        temperature = job["temperature_C"] if job["kind"] == "floor" else Corner.parse(job["corner"]).temp
        part = part_name(temperature)
        spent[part] = spent.get(part, 0.0) + job["cpu_s"]
    return dict(sorted(spent.items()))


# ---- rows

def rows_of(folder, run_id, temperature, key):
    """(rows, misses) of one part from the run's finished jobs and failures at that temperature."""
    part = part_name(temperature)
    rows, misses = [], []
    for path in sorted((folder / "jobs").glob(f"*.{part}_*.json")):
        job = _read_json(path)
        if job.get("engine_key") != key or job["kind"] in ("point", "floor"):
            continue
        corner = Corner.parse(job["corner"])
        cell = cells.cell(job["cell"])
        point = job["point"]
        common = {"cell": cell.name, "corner": corner.name, "temperature_C": f"{corner.temp:g}",
                  "vdd_V": f"{corner.vdd:.2f}", "load_fF": f"{point['load'] * 1e15:.4g}", "run": run_id,
                  "engine_key": key}
        slew = f"{point['stage_s'] * 1e12:.6g}"
        if job["kind"] == "constraint":
            arc, edge = grids.arc_of(cell, job["table"])
            entry = job["entry"]
            for definition in DEFINITIONS:
                proof = job["proof1"][definition]
                if not proof["ok"]:
                    misses.append({"cell": cell.name, "corner": corner.name, "job": job["table"],
                                   "definition": definition, "reason": "proof 1 misses: " + "; ".join(proof["misses"]),
                                   "run": run_id, "engine_key": key})
                    continue
                rows.append(common | {
                    "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type, "edge": edge,
                    "definition": definition, "value_ps": f"{entry[definition + '_ps']:.6g}",
                    "tolerance_ps": f"{entry['tol_ps']:.4g}", "reference_delay_ps": f"{entry['ref_ps']:.6g}",
                    "related_pin_transition_ps": slew, "constrained_pin_transition_ps": slew,
                    "trials": entry[definition + "_trials"], "clock_to_output_ps": _shown(entry.get(definition + "_q_ps"))})
        elif job["kind"] == "pulse":
            arc_pin = job["table"].split("_min_pulse_width_")[0]
            edge = job["table"].rsplit("_", 1)[1]
            if not job["proof1"]["ok"]:
                reasons = [r for record in job["proof1"]["records"] for r in record.get("reasons", [])]
                misses.append({"cell": cell.name, "corner": corner.name, "job": job["table"], "definition": "both",
                               "reason": "proof 1 misses: " + "; ".join(reasons), "run": run_id, "engine_key": key})
                continue
            chosen = job["states"][job["state"]]
            try:
                search.check_print(job["value_s"] * 1e12, chosen["tol_ps"])
            except UgrolError as error:
                misses.append({"cell": cell.name, "corner": corner.name, "job": job["table"], "definition": "both",
                               "reason": str(error), "run": run_id, "engine_key": key})
                continue
            rows.append(common | {
                "pin": arc_pin, "related_pin": arc_pin, "timing_type": "min_pulse_width", "edge": edge,
                "definition": "both", "value_ps": f"{job['value_s'] * 1e12:.6g}", "tolerance_ps": f"{chosen['tol_ps']:.4g}",
                "reference_delay_ps": f"{chosen['ref_ps']:.6g}", "related_pin_transition_ps": slew,
                "constrained_pin_transition_ps": "", "trials": chosen.get("trials", ""), "clock_to_output_ps": ""})
        else:
            related, pin = job["table"].split("_")[:2]
            for form, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                rows.append(common | {
                    "pin": pin, "related_pin": related, "timing_type": "rising_edge", "edge": edge,
                    "definition": "relaxed", "value_ps": f"{job['tables'][form] * 1e12:.6g}", "tolerance_ps": "",
                    "reference_delay_ps": f"{point['reference_delay_s'] * 1e12:.6g}",
                    "related_pin_transition_ps": slew, "constrained_pin_transition_ps": "", "trials": "",
                    "clock_to_output_ps": ""})
    failures = [*(folder / "failed").glob(f"*.{part}_*.txt"), *(folder / "failed").glob(f"*.{part}.floor.txt")]
    for path in sorted(failures):
        failure = _read_json(path)
        if failure.get("engine_key") != key:
            continue
        cell_name, corner_name, table = failure["job"].split(".", 2)
        misses.append({"cell": cell_name, "corner": corner_name, "job": table, "definition": "both",
                       "reason": "job failed: " + " ".join(failure["error"].split())[:600], "run": run_id,
                       "engine_key": key})
    return rows, misses


def _read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise UgrolError(f"{path} is not valid JSON ({error})") from None


def _shown(value_ps):
    """A time for a row: six significant digits, or empty where the output did not cross (a holding arc)."""
    return "" if value_ps is None else f"{value_ps:.6g}"


def _csv(columns, records, comment):
    stream = io.StringIO()
    stream.write(f"# {comment}\n")
    writer = csv.DictWriter(stream, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for record in records:
        writer.writerow(record)
    return stream.getvalue()


def write_part(folder, run_id, temperature, key, out=DATASHEET):
    """datasheet/tt_TTTC.csv (the rows) and datasheet/tt_TTTC_misses.csv (every value left out, with its reason)."""
    rows, misses = rows_of(folder, run_id, temperature, key)
    part = part_name(temperature)
    command = f"ugrol sweep --run {run_id} --temperature {temperature}"
    out.mkdir(parents=True, exist_ok=True)
    order = lambda r: (r["cell"], -float(r["vdd_V"]), r["timing_type"], r["pin"], r["edge"], r["definition"])
    (out / f"{part}.csv").write_text(_csv(COLUMNS, sorted(rows, key=order),
                                          f"Generated by `{command}` (src/ugrol/sweep.py); times in ps, loads in fF"))
    (out / f"{part}_misses.csv").write_text(_csv(MISS_COLUMNS, sorted(misses, key=lambda r: (r["cell"], r["corner"], r["job"])),
                                                 f"Generated by `{command}` (src/ugrol/sweep.py): values left out"))
    return out / f"{part}.csv"


def write_floors(folder, run_id, key, out=DATASHEET):
    """datasheet/floors.csv: the run's floors merged into the file's rows of other temperatures and cells."""
    path = out / "floors.csv"
    found = {}
    if path.is_file():
        for row in read_rows(path, FLOOR_COLUMNS):
            found[row["cell"], row["temperature_C"]] = row
    for job_file in sorted((folder / "jobs").glob("*.floor.json")):
        job = json.loads(job_file.read_text())
        if job.get("engine_key") != key:
            continue
        found[job["cell"], f"{job['temperature_C']:g}"] = {
            "cell": job["cell"], "temperature_C": f"{job['temperature_C']:g}", "floor_V": f"{job['floor_V']:.2f}",
            "corner": job["corner"], "bracket_low_mV": job["bracket_mV"][0], "bracket_high_mV": job["bracket_mV"][1],
            "trials": len(job["trials"]), "cpu_s": f"{job['cpu_s']:.1f}", "run": run_id, "engine_key": key}
    stale = sorted({part_name(float(row["temperature_C"])) for row in found.values() if row["engine_key"] != key})
    if stale:
        raise UgrolError(f"{path} holds floors of another engine key than run {run_id}'s ({key}): run the parts "
                         f"{', '.join(stale)} again under this one")
    out.mkdir(parents=True, exist_ok=True)
    rows = sorted(found.values(), key=lambda r: (r["cell"], float(r["temperature_C"])))
    path.write_text(_csv(FLOOR_COLUMNS, rows, f"Generated by `ugrol sweep --run {run_id}` (src/ugrol/sweep.py): "
                                              f"each cell's floor at each temperature"))
    return path


def read_rows(path, columns=COLUMNS):
    """The rows of one datasheet CSV; a missing file, a header other than columns or a short row fails."""
    path = Path(path)
    if not path.is_file():
        raise UgrolError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != tuple(columns):
        raise UgrolError(f"{path}: columns {reader.fieldnames} are not {list(columns)}")
    rows = []
    for number, row in enumerate(reader, 2):
        if None in row or any(value is None for value in row.values()):
            raise UgrolError(f"{path}: row {number} does not have {len(columns)} fields")
        rows.append(row)
    return rows


# ---- signoff/pending

BEGIN, END = "# BEGIN datasheet misses", "# END datasheet misses"


def pending_rows(folder=DATASHEET):
    """One signoff/pending row a value left out of the datasheet, from every part's misses file."""
    lines = []
    for path in sorted(Path(folder).glob("tt_*C_misses.csv")):
        for miss in read_rows(path, MISS_COLUMNS):
            reason = " ".join(miss["reason"].split())
            if len(reason) > 400:
                reason = reason[:400] + " ..."
            # named as the libraries' tables are (open:table, open:table_pushout); a definition as a key's last
            # part would read as a signoff goal (verify.gate_row)
            kind = "datasheet_pushout" if miss["definition"] == "pushout" else "datasheet"
            what = {"goal": "the goal value", "pushout": "the pushout value"}.get(miss["definition"], "both values")
            name = f"open:{kind}:{miss['cell']}/{miss['corner']}/{miss['job']}"
            lines.append(f"{name}  {what} left out of the datasheet (run {miss['run']}): {reason}")
    return lines


def write_pending(pending, folder=DATASHEET):
    """Replace the generated block of signoff/pending (between its BEGIN and END lines, added at the end when
    missing) with pending_rows. Returns the count of rows."""
    path = Path(pending)
    text = path.read_text()
    rows = pending_rows(folder)
    block = [BEGIN + " (generated by `ugrol sweep --pending`; a row a value left out, from datasheet/*_misses.csv)",
             *rows, END]
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith(BEGIN)]
    ends = [k for k, line in enumerate(lines) if line.startswith(END)]
    if len(starts) > 1 or len(ends) > 1 or len(starts) != len(ends) or (starts and ends[0] < starts[0]):
        raise UgrolError(f"{path}: the block {BEGIN!r} ... {END!r} is not there once and in order")
    if starts:
        lines[starts[0]:ends[0] + 1] = block
    else:
        lines += block
    path.write_text("\n".join(lines) + "\n")
    return len(rows)
