"""How far the written constraint values move when the clock high phase of the priming cycle doubles."""

import json
import math
import subprocess

from joblib import Parallel, delayed

from . import UgrolError, cells, characterise, grids
from .kit import Corner, Kit

DOUBLINGS = 2  # entries at kh, 2 x kh and 4 x kh
DEFINITIONS = ("goal", "pushout")


def phases(k):
    """The standing priming phases with the clock high phase doubled k times."""
    found = dict(characterise.PHASES)
    found["kh"] *= 2 ** k
    return found


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not _finite(value):
        raise UgrolError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def shifts(job):
    """The values of one table's history deck in ps and their shift per doubling of the clock high phase.

    job: a constraint job dict (characterise.constraint_job with entries) whose entries "0,0", "1,0" and "2,0" hold
    the standing phases and kh doubled once and twice. The shift is the later value less the earlier one.
    """
    where = "history job"
    if not isinstance(job, dict) or not isinstance(job.get("entries"), dict):
        raise UgrolError(f"{where}: no entries dict")
    where = f"history job {job.get('timing_type', '?')} {job.get('edge', '?')}_constraint"
    extra = set(job["entries"]) - {f"{k},0" for k in range(DOUBLINGS + 1)}
    if extra:
        raise UgrolError(f"{where}: entries {sorted(extra)} do not belong to a history deck")
    entries = []
    for k in range(DOUBLINGS + 1):
        entry = job["entries"].get(f"{k},0")
        if entry is None:
            raise UgrolError(f"{where}: entry {k},0 (kh x {2 ** k}) is missing")
        entries.append(entry)
    standing = entries[0]
    start = standing.get("phases") if isinstance(standing, dict) else None
    if not (isinstance(start, dict) and set(start) == set(characterise.PHASES) and all(_finite(v) for v in start.values())
            and start["kh"] > 0):
        raise UgrolError(f"{where}: entry 0,0 ran with phases {start!r}, not {', '.join(characterise.PHASES)}")
    for k, entry in enumerate(entries[1:], 1):
        want = start | {"kh": start["kh"] * 2 ** k}
        got = entry.get("phases") if isinstance(entry, dict) else entry
        if got != want:
            raise UgrolError(f"{where}: entry {k},0 ran with phases {got!r}, expected {want}")
    for entry in entries[1:]:
        for key in ("related_s", "constrained_s"):
            if _number(entry, key, where) != _number(standing, key, where):
                raise UgrolError(f"{where}: {key} differs between entries ({entry[key]!r} against {standing[key]!r})")
    values = {definition: [_number(entry, f"{definition}_ps", where) for entry in entries] for definition in DEFINITIONS}
    values["reference"] = [_number(entry, "ref_ps", where) for entry in entries]
    tolerance = _number(standing, "tol_ps", where)
    if not (values["reference"][0] > 0 and tolerance > 0):
        raise UgrolError(f"{where}: reference delay {values['reference'][0]} ps and tolerance {tolerance} ps "
                         f"must be positive")
    return {
        "kh": [entry["phases"]["kh"] for entry in entries],
        "related_pin_transition_s": standing["related_s"], "constrained_pin_transition_s": standing["constrained_s"],
        "values_ps": values,
        "shift_ps": {definition: [round(b - a, 6) for a, b in zip(values[definition], values[definition][1:])]
                     for definition in DEFINITIONS},
        "ref_ps": values["reference"][0], "tol_ps": tolerance,
    }


def _table(kit_name, cell_name, corner_name, arc, edge, grid, timescale, work):
    kit, cell, corner = Kit(kit_name), cells.cell(cell_name), Corner.parse(corner_name)
    index_1, index_2 = grid["constraint"][:2]
    entries = [(k, 0, index_1[0], index_2[0], phases(k)) for k in range(DOUBLINGS + 1)]
    job = characterise.constraint_job(kit, cell, corner, arc, edge, work, grid, timescale, entries)
    (work / "job.json").write_text(json.dumps(job, indent=1, default=float))
    return job


def _prepare(kit, cell, corner, folder, work):
    """(grid, timescale, source, CPU s spent here): the run's finished jobs when both are there, else both afresh."""
    jobs = folder / "jobs"
    if all((jobs / f"{cell.name}.{corner.name}.{kind}.json").is_file() for kind in characterise.FIRST):
        return (*characterise.prepared(folder, cell, corner), f"runs/{folder.name}/jobs", 0.0)
    grid = grids.grid_job(kit, cell, corner, work / "grid")
    timescale = characterise.timescale_job(kit, cell, corner, work / "timescale")
    return grid["grid"], timescale, "grid and timescale run afresh", grid["cpu_s"] + timescale["cpu_s"]


def _commit():
    root = characterise.ROOT
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "decks"], cwd=root, capture_output=True,
                           text=True).stdout.strip()
    return head or "none", bool(dirty)


def history(run_id, cell_name, corner_name, jobs=1, tables=None):
    """Search every constraint table of a cell at its first grid entry with kh, 2 x kh and 4 x kh, and write
    runs/RUN/history/CELL.CORNER.json. tables: names (grids.table_name) to search, every table by default."""
    if not (isinstance(jobs, int) and jobs >= 1):
        raise UgrolError(f"jobs {jobs!r} is not a positive count")
    folder = characterise.run_folder(run_id)
    kit, cell, corner = Kit(), cells.cell(cell_name), Corner.parse(corner_name)
    chosen = [(arc, edge) for arc in cell.constraints for edge in arc.edges]
    if tables is not None:
        known = {grids.table_name(arc, edge) for arc, edge in chosen}
        unknown = set(tables) - known
        if unknown or not tables:
            raise UgrolError(f"tables {sorted(unknown) or '(none)'} are not among {', '.join(sorted(known))}")
        chosen = [(arc, edge) for arc, edge in chosen if grids.table_name(arc, edge) in tables]
    work = folder / "history" / "work" / f"{cell.name}.{corner.name}"
    work.mkdir(parents=True, exist_ok=True)
    grid, timescale, source, prepare_cpu = _prepare(kit, cell, corner, folder, work)

    found = Parallel(n_jobs=jobs, backend="loky")(
        delayed(_table)(kit.name, cell.name, corner.name, arc, edge, grid, timescale,
                        work / grids.table_name(arc, edge))
        for arc, edge in chosen)

    records = []
    for (arc, edge), job in zip(chosen, found):
        records.append({"table": grids.table_name(arc, edge), "pin": arc.pin, "related_pin": arc.related_pin,
                        "timing_type": arc.timing_type, "edge": edge, **shifts(job), "deck": job["deck"],
                        "cpu_s": job["cpu_s"]})
    commit, dirty = _commit()
    result = {"run": run_id, "commit": commit, "uncommitted_changes": dirty, "cell": cell.name,
              "corner": corner.name, "prepared": source, "timescale_s": timescale["delay_s"],
              "phases": characterise.PHASES, "prepare_cpu_s": prepare_cpu,
              "cpu_s": prepare_cpu + sum(record["cpu_s"] for record in records), "tables": records}
    target = folder / "history" / f"{cell.name}.{corner.name}.json"
    target.write_text(json.dumps(result, indent=1, default=float))
    return target, result


def load(path):
    """A history file as history() writes it; UgrolError for a missing or garbled one."""
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise UgrolError(f"{path}: no history file") from None
    except json.JSONDecodeError as error:
        raise UgrolError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(found, dict) or not all(isinstance(found.get(key), str) for key in ("run", "cell", "corner")):
        raise UgrolError(f"{path}: not a history file (run, cell and corner must be names)")
    records = found.get("tables")
    if not isinstance(records, list) or not records:
        raise UgrolError(f"{path}: no table")
    for record in records:
        if not (isinstance(record, dict)
                and all(isinstance(record.get(key), str) for key in ("table", "pin", "timing_type", "edge"))):
            raise UgrolError(f"{path}: a table record without its table, pin, timing_type and edge: {str(record)[:120]}")
        name = record["table"]
        kh = record.get("kh")
        if not (isinstance(kh, list) and len(kh) == DOUBLINGS + 1 and all(_finite(value) for value in kh)):
            raise UgrolError(f"{path}: {name}: kh {kh!r} is not {DOUBLINGS + 1} numbers")
        shift = record.get("shift_ps")
        for definition in DEFINITIONS:
            values = shift.get(definition) if isinstance(shift, dict) else None
            if not (isinstance(values, list) and len(values) == DOUBLINGS and all(_finite(value) for value in values)):
                raise UgrolError(f"{path}: {name}: {definition} shift {values!r} is not {DOUBLINGS} numbers")
        if not (_finite(record.get("tol_ps")) and record["tol_ps"] > 0):
            raise UgrolError(f"{path}: {name}: tolerance {record.get('tol_ps')!r} ps is not a positive number")
    return found


def text(result):
    """A short table of one history result."""
    kh = result["tables"][0]["kh"] if result["tables"] else []
    steps = [f"{a:g} -> {b:g}" for a, b in zip(kh, kh[1:])]
    width = max([len("table")] + [len(record["table"]) for record in result["tables"]]) + 2
    lines = [f"{result['cell']} at {result['corner']}, run {result['run']}: shift per doubling of the clock high "
             f"phase (kh in reference delays), ps",
             f"{'table':<{width}}" + "".join(f"{'goal ' + step:>18}" for step in steps)
             + "".join(f"{'pushout ' + step:>21}" for step in steps) + f"{'tolerance':>11}"]
    for record in result["tables"]:
        lines.append(f"{record['table']:<{width}}"
                     + "".join(f"{value:>+18.3f}" for value in record["shift_ps"]["goal"])
                     + "".join(f"{value:>+21.3f}" for value in record["shift_ps"]["pushout"])
                     + f"{record['tol_ps']:>11.3f}")
    return "\n".join(lines + [f"ngspice CPU {result['cpu_s']:.0f} s"])
