"""ugrol bench: the cost of one fixed constraint table, CPU-s and trials an entry against the bisection floor.

The table is sky130_fd_sc_hd__dfxtp_1 D setup_rising fall_constraint. Its index is the 3 x 3 block in the middle of
the committed index of the corner's band (cells.INDEX, scaled to the corner as the grid job scales it). The block's
proof 2 points (grids.proof_points) are searched after it. The corners are tt_025C_1v80 and tt_025C_0v90.
bench/run_table.py runs each table in a process of its own: the grid's deck, then the proof 2 deck, one ngspice
thread. With a previous commit, that commit's src and decks run the same table beside this tree's in the same run,
so their figures are a ratio on one machine. bench/figures.csv holds each landing's figures with the commit and run.
"""

import csv
import io
import json
import math
import os
import shutil
import subprocess
import sys
import tarfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import UgrolError, cells, grids
from .characterise import DEFINITIONS, _key
from .kit import Corner, Kit

ROOT = Path(__file__).resolve().parents[2]
WORKER = ROOT / "bench" / "run_table.py"
FIGURES = ROOT / "bench" / "figures.csv"
CELL, PIN, TIMING_TYPE, EDGE = "sky130_fd_sc_hd__dfxtp_1", "D", "setup_rising", "fall"
CORNERS = ("tt_025C_1v80", "tt_025C_0v90")
BLOCK = 3
COLUMNS = ("landing", "commit", "run", "tree", "corner", "entries", "cpu_s_entry", "trials_entry", "floor_goal",
           "floor_pushout", "bisection_goal", "bisection_pushout", "model_cpu_s")


def floor(bracket_ps, tol_ps):
    """log2(bracket / tolerance): the halvings that take a sweep's bracket down to the search tolerance."""
    if not (isinstance(bracket_ps, (int, float)) and isinstance(tol_ps, (int, float))
            and math.isfinite(bracket_ps) and math.isfinite(tol_ps) and bracket_ps > 0 and tol_ps > 0):
        raise UgrolError(f"bracket {bracket_ps!r} ps and tolerance {tol_ps!r} ps must be positive numbers")
    return math.log2(bracket_ps / tol_ps)


def middle(index, count=BLOCK):
    """The count points in the middle of an index (the lower middle where two are)."""
    if len(index) < count:
        raise UgrolError(f"an index of {len(index)} points has no block of {count}")
    start = (len(index) - count) // 2
    return list(index[start:start + count])


def block_index(corner_name, work):
    """([related_pin_transition], [constrained_pin_transition]) in s: the bench block at a corner."""
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(corner_name)
    grid = grids.grid_job(kit, cell, corner, work)["grid"]
    arc = next(a for a in cell.constraints if a.pin == PIN and a.timing_type == TIMING_TYPE)
    name = grids.table_name(arc, EDGE)
    if name not in grid["tables"]:
        raise UgrolError(f"{CELL} at {corner_name} has no table {name}")
    index_1, index_2, _ = grid["tables"][name]
    return middle(index_1), middle(index_2)


def summarise(result):
    """The figures of one worker's result: entries, CPU-s an entry, trials an entry, mean floor and mean bisection
    trials of each definition. A result without entries, or an entry without a figure, fails."""
    entries = result.get("entries") or []
    if not entries:
        raise UgrolError(f"bench result at {result.get('corner')}: no entry")
    cpu = sum(deck["cpu_s"] for deck in result["decks"])
    model = result.get("model_cpu_s")
    if not (isinstance(model, (int, float)) and math.isfinite(model) and model > 0):
        raise UgrolError(f"bench result at {result.get('corner')}: no model-load figure")
    out = {"entries": len(entries), "cpu_s": cpu, "cpu_s_entry": cpu / len(entries),
           "trials_entry": sum(e["trials"] for e in entries) / len(entries), "model_cpu_s": model}
    for definition in DEFINITIONS:
        floors = [floor(e[f"{definition}_bracket_ps"], e["tol_ps"]) for e in entries]
        out[f"floor_{definition}"] = sum(floors) / len(floors)
        out[f"bisection_{definition}"] = sum(e[f"{definition}_trials"] for e in entries) / len(entries)
    return out


def compare(current, previous):
    """Per definition, (largest |difference| in ps, its entry, how many entries differ by more than their search
    tolerance) between two results of the same table; the entries must be the same points."""
    def by_point(result):
        return {_key(e["related_s"], e["constrained_s"]): e for e in result["entries"]}

    ours, theirs = by_point(current), by_point(previous)
    if set(ours) != set(theirs):
        raise UgrolError("the two trees searched different points")
    out = {}
    for definition in DEFINITIONS:
        worst, where, over = 0.0, None, 0
        for key, entry in ours.items():
            difference = abs(entry[f"{definition}_ps"] - theirs[key][f"{definition}_ps"])
            tol = max(entry["tol_ps"], theirs[key]["tol_ps"])
            over += difference > tol
            if difference >= worst:
                worst, where = difference, (entry["related_s"] * 1e12, entry["constrained_s"] * 1e12, tol)
        out[definition] = (worst, where, over)
    return out


def last_figures(path=FIGURES):
    """{(corner, tree): row} of the last landing in the committed figures; a garbled file fails."""
    path = Path(path)
    if not path.is_file():
        return {}
    rows = list(csv.DictReader(io.StringIO("".join(line for line in path.read_text().splitlines(True)
                                                   if not line.startswith("#")))))
    for row in rows:
        if set(row) != set(COLUMNS) or any(value in (None, "") for value in row.values()):
            raise UgrolError(f"{path}: garbled row {row}")
    found = {}
    for row in rows:
        if row["tree"] == "current":
            found[row["corner"]] = row
    return found


def _previous_tree(revision, folder):
    """src and decks of a commit in folder, with this tree's build folder beside them (the extracted netlists)."""
    commit = subprocess.run(["git", "rev-parse", "--verify", f"{revision}^{{commit}}"], cwd=ROOT, capture_output=True,
                            text=True)
    if commit.returncode != 0:
        raise UgrolError(f"git knows no commit {revision!r}: {commit.stderr.strip()[:200]}")
    commit = commit.stdout.strip()
    archive = subprocess.run(["git", "archive", commit, "src", "decks"], cwd=ROOT, capture_output=True)
    if archive.returncode != 0:
        raise UgrolError(f"git archive {commit} failed: {archive.stderr.decode(errors='replace')[:200]}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as tar:
        tar.extractall(folder, filter="data")
    (folder / "build").symlink_to(ROOT / "build")
    return commit, folder


def _run_worker(tree_src, corner, index, work):
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PYTHONPATH=str(tree_src), OMP_NUM_THREADS="1")
    command = [sys.executable, str(WORKER), "--cell", CELL, "--pin", PIN, "--timing-type", TIMING_TYPE, "--edge", EDGE,
               "--corner", corner, "--index", json.dumps(index), "--work", str(work)]
    done = subprocess.run(command, capture_output=True, text=True, env=env, cwd=work)
    (work / "worker.log").write_text(done.stdout + done.stderr)
    lines = done.stdout.strip().splitlines()
    if done.returncode != 0 or not lines:
        raise UgrolError(f"bench worker for {corner} in {tree_src} failed (exit {done.returncode}); "
                         f"{work / 'worker.log'} ends:\n" + "\n".join((done.stdout + done.stderr).splitlines()[-6:]))
    try:
        return json.loads(lines[-1])
    except json.JSONDecodeError:
        raise UgrolError(f"bench worker for {corner}: its last line is not JSON: {lines[-1][:200]}") from None


def bench(run_id, corners=CORNERS, previous=None):
    """{corner: {"current": (result, figures), "previous": ..., "compare": ..., "index": ...}} of one bench run."""
    from .characterise import run_folder

    folder = run_folder(run_id) / "bench"
    trees = {"current": (None, ROOT / "src")}
    if previous:
        commit, tree = _previous_tree(previous, folder / "previous")
        trees["previous"] = (commit, tree / "src")
    indices = {corner: block_index(corner, folder / "grid" / corner) for corner in corners}
    jobs = [(corner, name, src) for corner in corners for name, (_, src) in trees.items()]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {(corner, name): pool.submit(_run_worker, src, corner, indices[corner], folder / name / corner)
                   for corner, name, src in jobs}
        results = {key: future.result() for key, future in futures.items()}
    out = {}
    for corner in corners:
        out[corner] = {"index": indices[corner]}
        for name, (commit, _) in trees.items():
            result = results[corner, name]
            out[corner][name] = {"commit": commit, "result": result, "figures": summarise(result)}
        if previous:
            out[corner]["compare"] = compare(results[corner, "current"], results[corner, "previous"])
    (folder / "bench.json").write_text(json.dumps(out, indent=1, default=str))
    return out


def text(out, committed=None):
    """The bench's printout: per corner and tree the figures, the ratio to the previous commit, the values' agreement,
    and the last committed figure beside."""
    committed = last_figures() if committed is None else committed
    lines = []
    for corner, got in out.items():
        index_1, index_2 = got["index"]
        lines.append(f"{CELL} {PIN} {TIMING_TYPE} {EDGE}_constraint at {corner}: related_pin_transition "
                     f"{', '.join(f'{x * 1e12:.1f}' for x in index_1)} ps, constrained_pin_transition "
                     f"{', '.join(f'{y * 1e12:.1f}' for y in index_2)} ps, with the proof 2 points")
        for name in ("current", "previous"):
            if name not in got:
                continue
            f = got[name]["figures"]
            commit = got[name]["commit"]
            label = "this tree" if name == "current" else f"previous commit {commit[:7]}"
            lines.append(f"  {label}: {f['entries']} entries, {f['cpu_s_entry']:.2f} CPU-s an entry ({f['cpu_s']:.1f} "
                         f"CPU-s), {f['trials_entry']:.1f} trials an entry; bisection goal {f['bisection_goal']:.1f} "
                         f"trials against a floor of {f['floor_goal']:.2f}, pushout {f['bisection_pushout']:.1f} "
                         f"against {f['floor_pushout']:.2f}; a model load and one operating point "
                         f"{f['model_cpu_s']:.2f} CPU-s, {len(got[name]['result']['decks'])} decks")
        if "previous" in got:
            ratio = got["previous"]["figures"]["cpu_s_entry"] / got["current"]["figures"]["cpu_s_entry"]
            lines.append(f"  CPU an entry, previous over this tree: {ratio:.2f}")
            for definition, (worst, where, over) in got["compare"].items():
                lines.append(f"  {definition}: largest difference {worst:.3f} ps at ({where[0]:.1f} ps, {where[1]:.1f} ps) "
                             f"against a tolerance of {where[2]:.3f} ps; {over} entries past their tolerance")
        for entry in sorted(got["current"]["result"]["entries"], key=lambda e: (e["purpose"], e["related_s"], e["constrained_s"])):
            lines.append(f"    {entry['purpose']:8s} ({entry['related_s'] * 1e12:8.1f} ps, {entry['constrained_s'] * 1e12:8.1f} ps)"
                         f"  goal {entry['goal_ps']:9.3f} ps  pushout {entry['pushout_ps']:9.3f} ps  {entry['trials']} trials")
        row = committed.get(corner)
        if row:
            lines.append(f"  last committed figure ({row['landing']}, commit {row['commit'][:7]}, run {row['run']}): "
                         f"{float(row['cpu_s_entry']):.2f} CPU-s an entry, {float(row['trials_entry']):.1f} trials an entry "
                         f"(another run: not a ratio)")
        else:
            lines.append("  no committed figure for this corner yet")
    return "\n".join(lines)


def record(out, run_id, landing, path=FIGURES):
    """Append each corner's figures of both trees to the committed figures. A tree with changes to src or decks
    that are not committed has no commit to name, and is refused."""
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "decks", "bench"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        raise UgrolError(f"src, decks or bench hold uncommitted changes; commit them before recording:\n{dirty[:400]}")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    path = Path(path)
    new = not path.is_file()
    with open(path, "a", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        if new:
            stream.write("# Generated by `ugrol bench --record`: each landing's bench figures (bench/README.md).\n")
            writer.writeheader()
        for corner, got in out.items():
            for name in ("current", "previous"):
                if name not in got:
                    continue
                f = got[name]["figures"]
                writer.writerow({"landing": landing, "commit": got[name]["commit"] or head, "run": run_id, "tree": name,
                                 "corner": corner, "entries": f["entries"], "cpu_s_entry": f"{f['cpu_s_entry']:.3f}",
                                 "trials_entry": f"{f['trials_entry']:.2f}", "floor_goal": f"{f['floor_goal']:.3f}",
                                 "floor_pushout": f"{f['floor_pushout']:.3f}", "bisection_goal": f"{f['bisection_goal']:.2f}",
                                 "bisection_pushout": f"{f['bisection_pushout']:.2f}",
                                 "model_cpu_s": f"{f['model_cpu_s']:.2f}"})
    return path
