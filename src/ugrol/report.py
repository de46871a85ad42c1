"""doc/anchors.md: every constraint entry at the kit's typical corners, both definitions against the kit.

Read from the runs' job JSONs (the search's own results) and the kit's Liberty. The error of an entry is
|ours - kit| / |kit|, the form of signoff's kit_median_error figure; the medians are over every entry of
every constraint table of the corner. The kit's tables are read for comparison only.
"""

import json
import math
from pathlib import Path

import numpy as np

from . import UgrolError, assemble, history, verify
from .characterise import PHASES, ROOT, run_folder
from .kit import Corner, Kit


def _jobs(folder):
    found = []
    for path in sorted((folder / "jobs").glob("*.json")):
        found.append(json.loads(path.read_text()))
    if not found:
        raise UgrolError(f"{folder}: no job results")
    return found


def _kit_table(kit_tables, timing_type, pin, edge):
    for group in kit_tables["constraints"]:
        if group["timing_type"] == timing_type and group["pin"] == pin and group.get(f"{edge}_constraint"):
            return group[f"{edge}_constraint"]
    return None


def _error(ours, theirs):
    return abs(ours - theirs) / max(abs(theirs), 1e-15)


def _kit_value(theirs, related, constrained):
    """The kit's value at one of its own index points, NaN elsewhere (a refined grid's added points)."""
    if not theirs:
        return math.nan
    for i, x in enumerate(theirs["index_1"]):
        for j, y in enumerate(theirs["index_2"]):
            if abs(x - related) <= 1e-6 * x and abs(y - constrained) <= 1e-6 * y:
                return theirs["values"][i][j]
    return math.nan


def _table_note(job):
    """The table's index, its refinement and proof 2, and the CPU each took."""
    if "decks" not in job:
        return f"CPU time of this table's deck: {job['cpu_s']:.0f} s."
    cpu = job["cpu_by_purpose_s"]
    rounds = job["refinement"]
    text = (f"Index {len(job['index_1'])} x {len(job['index_2'])}, starting from {job['start']['source']} "
            f"({len(job['start']['index_1'])} x {len(job['start']['index_2'])}). ")
    if rounds and rounds[0].get("at_count"):
        text += (f"Proof 2 missed, and the index already holds the band's count of points an axis, so refinement "
                 f"could add none. ")
    elif rounds:
        text += (f"Refinement ran {len(rounds)} rounds of centre searches ({sum(len(r['centres']) for r in rounds)} centres, "
                 f"{sum(r['missed'] for r in rounds)} missed 3 % or 1.2 ps) at {cpu['refinement']:.0f} CPU-s. ")
    else:
        text += "No refinement ran. "
    for definition in ("goal", "pushout"):
        worst = job["proof2"]["worst"][definition]
        verdict = "pass" if worst["ok"] else "miss: left out of the library"
        if job.get("ranges"):
            verdict = ("pass" if worst["ok"] else "miss") + " over the whole table, judged again at each candidate top"
        text += (f"Proof 2, {definition}: worst {worst['error_s'] * 1e12:.2f} ps against {worst['limit_s'] * 1e12:.2f} ps "
                 f"at ({worst['related_s'] * 1e12:.4g} ps, {worst['constrained_s'] * 1e12:.4g} ps), {verdict}. ")
    return text + (f"CPU: grid {cpu['grid']:.0f} s, refinement {cpu['refinement']:.0f} s, proof 2 {cpu['proof 2']:.0f} s "
                   f"over {len(job['decks'])} decks.")


def _range_lines(cell_name, job, proof1_out=()):
    """The range of each library at the corner: its top, max_capacitance and the tables written and left out.
    proof1_out: keys (definition, table name) of tables that a verify of the run left out for a proof 1 miss."""
    lines = [f"Range of {cell_name} (the range job, candidate tops "
             f"{', '.join(f'{top * 1e12:.0f}' for top in job['tops_s'])} ps):", "",
             "| library | top, max_transition (ps) | max_capacitance on Q (fF) | table | written | proof 2 worst (ps) | limit (ps) |",
             "|---|---:|---:|---|---|---:|---:|"]
    for definition, scope in job["definitions"].items():
        tables = [(name, "no (proof 1)" if (definition, name) in proof1_out else "yes" if name in scope["kept"]
                   else f"no ({scope['left_out'][name]['reason']})",
                   (scope["kept"].get(name) or {}).get("proof2") or scope["left_out"][name]["worst"])
                  for name in sorted(set(scope["kept"]) | set(scope["left_out"]))]
        for name, written, worst in tables:
            lines.append(f"| {definition} | {scope['top_s'] * 1e12:.0f} | {scope['max_capacitance_f']['Q'] * 1e15:.2f} | "
                         f"{name} | {written} | {worst['error_s'] * 1e12:.2f} | {worst['limit_s'] * 1e12:.2f} |")
    return lines + ["", "A table left out for range missed proof 2 at the lowest candidate top; one left out alone "
                    "missed when searched again guided by its own values, as its written library reproduces it; one "
                    "left out for proof 1 had an entry whose re-simulation just inside failed or just outside passed "
                    "in a verify of the run (signoff/pending names the entry). The "
                    "tables below are the whole searched tables, of which each library writes the part up to its top.",
                    ""]


def _shown(value, form, unit=""):
    return "n/a" if math.isnan(value) else f"{value:{form}}{unit}"


def corner_section(folder, corner_name, kit):
    jobs = [job for job in _jobs(folder) if job["corner"] == corner_name]
    if not jobs:
        raise UgrolError(f"{folder}: no job at {corner_name}")
    manifest = json.loads((folder / "manifest.json").read_text())
    lines = [f"## {corner_name}", "",
             f"Run `{folder.name}` (commit {manifest['commit'][:12]}{', with uncommitted changes' if manifest.get('uncommitted_changes') else ''}; "
             f"{manifest['ngspice']}; command `{manifest['command']}`)."
             + (f" Every job is the run's own{adopted}." if (adopted := assemble.adopted_text(folder, Corner.parse(corner_name)))
                else ""), ""]
    errors = {"goal": [], "pushout": []}
    summary = []
    shipped = kit.has_corner(corner_name)
    for cell_name in sorted({job["cell"] for job in jobs}):
        kit_tables = kit.cell_tables(corner_name, cell_name) if shipped else {"constraints": []}
        for job in jobs:
            if job["cell"] == cell_name and job["kind"] == "timescale":
                lines += [f"Timescale of {cell_name}: relaxed CLK to Q {job['rise_ps']:.1f} ps (Q rising) and "
                          f"{job['fall_ps']:.1f} ps (Q falling), settled in a {job['window_ps']:.1f} ps window after "
                          f"{job['doublings']} doublings.", ""]
            if job["cell"] == cell_name and job["kind"] == "grid":
                lines += [f"Grid of {cell_name}: the starting index of each table (below) x {job['ratio']:.4g}, the "
                          f"reference inverter's slew ratio to 1.80 V, in band {job['grid'].get('band', {}).get('band', '1v80')}.", ""]
            if job["cell"] == cell_name and job["kind"] == "range":
                lines += _range_lines(cell_name, job, {
                    (record["definition"], f"{record['pin']}_{record['timing_type']}_{record['constraint'].split('_')[0]}")
                    for record in verify.read_proof1_left_out(folder).values() if record["corner"] == corner_name})
        for job in sorted((j for j in jobs if j["cell"] == cell_name and j["kind"] == "constraint"),
                          key=lambda j: (j["timing_type"], j["edge"])):
            theirs = _kit_table(kit_tables, job["timing_type"], job["pin"], job["edge"])
            title = f"{cell_name} {job['pin']} {job['timing_type']} {job['edge']}_constraint (related_pin {job['related_pin']})"
            lines += [f"### {title}", "",
                      "| related_pin_transition (ps) | constrained_pin_transition (ps) | goal (ps) | pushout (ps) | kit (ps) "
                      "| goal error | pushout error | CLK to Q at goal (ps) | reference (ps) | pushout at goal | trials (goal / pushout / all) | floor |",
                      "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
            state = job["states"]["-"] if "-" in job["states"] else next(iter(job["states"].values()))
            for i, a in enumerate(job["index_1"]):
                for j, b in enumerate(job["index_2"]):
                    entry = state["entries"][f"{i},{j}"]
                    goal, pushout = job["worst"]["goal"][i][j], job["worst"]["pushout"][i][j]
                    kit_value = _kit_value(theirs, a, b)
                    known = not math.isnan(kit_value)
                    eg, ep = (_error(goal, kit_value), _error(pushout, kit_value)) if known else (math.nan, math.nan)
                    if known:
                        errors["goal"].append(eg)
                        errors["pushout"].append(ep)
                    # Bisection floor: halvings from the sweep step to the tolerance, plus the sweep and two references.
                    floor = math.ceil(math.log2(entry["goal_bracket_ps"] / entry["tol_ps"]))
                    # a holding arc's passing trial leaves Q where it was: no CLK to Q at goal
                    held = entry["goal_q_ps"] is None
                    q_text = "n/a" if held else f"{entry['goal_q_ps']:.1f}"
                    pushed = "n/a" if held else f"{100 * (entry['goal_q_ps'] / entry['ref_ps'] - 1):+.0f} %"
                    lines.append(
                        f"| {a * 1e12:.4g} | {b * 1e12:.4g} | {goal * 1e12:.2f} | {pushout * 1e12:.2f} | {_shown(kit_value * 1e12, '.2f')} "
                        f"| {_shown(100 * eg, '.1f', ' %')} | {_shown(100 * ep, '.1f', ' %')} | {q_text} | {entry['ref_ps']:.1f} | {pushed} "
                        f"| {entry['goal_trials']} / {entry['pushout_trials']} / {entry['trials']} | {floor} + {len(entry['sweep'])} + 2 |")
            lines += ["", _table_note(job), ""]
            summary.append((title, job["cpu_s"]))
    medians = {key: 100 * float(np.median(values)) if values else math.nan for key, values in errors.items()}
    if shipped:
        head = [f"Median error against the kit over {len(errors['goal'])} constraint entries: goal (main library) "
                f"{medians['goal']:.1f} %, pushout (sibling library) {medians['pushout']:.1f} %. The locked goal "
                f"kit_median_error_{corner_name}_constraints_pct is at most 25 on the main library; signoff computes "
                f"its own figure from the committed samples.", ""]
    else:
        head = [f"The kit ships no Liberty at {corner_name}, so these entries have no kit value to compare with.", ""]
    return lines[:4] + head + lines[4:], medians


def history_section(folders, corner_names):
    """The shift per doubling of the clock high phase at every corner of the report and every corner that the
    runs' history folders hold; a corner without a history file gets one line."""
    intro, parts = _history_parts(folders, corner_names)
    return intro + [line for lines in parts.values() for line in lines]


def _history_parts(folders, corner_names):
    """The history section's opening and its subsection of each corner, in corner order."""
    found = {}
    for folder in folders:
        for path in sorted((folder / "history").glob("*.json")):
            record = history.load(path)
            if record["run"] != folder.name:
                raise UgrolError(f"{path}: made by run {record['run']}, found in run {folder.name}")
            found.setdefault(record["corner"], []).append(record)
    lines = ["## History shift per doubling of the clock high phase", "",
             "`ugrol history` searches every constraint table again at its first grid entry (the fastest "
             "related_pin_transition and constrained_pin_transition), with the clock high phase of the priming cycle "
             "at kh, 2 x kh and 4 x kh reference delays in one deck. The shift is the value at the longer phase less "
             f"the value at the shorter one. The written tables use kh = {PHASES['kh']:g}. A shift above the search "
             "tolerance is more than the search can resolve, so the written value still depends on how long the "
             "clock was held high before the measured edge.", ""]
    intro, parts = lines, {}
    for corner_name in sorted(set(corner_names) | set(found)):
        lines = parts[corner_name] = [f"### {corner_name}", ""]
        records = found.get(corner_name)
        if not records:
            lines += [f"No run of this report holds a history file at {corner_name}.", ""]
            continue
        kh = records[0]["tables"][0]["kh"]
        if any(table["kh"] != kh for record in records for table in record["tables"]):
            raise UgrolError(f"history files at {corner_name} disagree on kh: "
                             + ", ".join(f"{record['run']} {table['kh']}" for record in records for table in record["tables"]))
        steps = [f"{a:g} to {b:g}" for a, b in zip(kh, kh[1:])]
        for record in records:
            lines.append(f"Run `{record['run']}` (commit {record['commit'][:12]}"
                         f"{', with uncommitted changes' if record.get('uncommitted_changes') else ''}) "
                         f"searched {len(record['tables'])} tables of {record['cell']}.")
        lines += ["", "| table | " + " | ".join(f"goal shift, kh {step} (ps)" for step in steps) + " | "
                  + " | ".join(f"pushout shift, kh {step} (ps)" for step in steps) + " | tolerance (ps) | run |",
                  "|---|" + "---:|" * (2 * len(steps) + 1) + "---|"]
        for record in records:
            for table in record["tables"]:
                shifts = table["shift_ps"]["goal"] + table["shift_ps"]["pushout"]
                lines.append(f"| {record['cell']} {table['pin']} {table['timing_type']} {table['edge']}_constraint | "
                             + " | ".join(f"{value:+.3f}" for value in shifts)
                             + f" | {table['tol_ps']:.3f} | {record['run']} |")
        lines.append("")
    return intro, parts


HISTORY_HEADING = "## History shift per doubling of the clock high phase"
MEDIAN_HEADER = ["| corner | median error, goal | median error, pushout |", "|---|---:|---:|"]


def _median_row(corner_name, medians):
    return (f"| {corner_name} | {_shown(medians['goal'], '.1f', ' %')} "
            f"| {_shown(medians['pushout'], '.1f', ' %')} |")


def _corner_at(path, number, name, line):
    try:
        return Corner.parse(name).name
    except UgrolError as error:
        raise UgrolError(f"{path}:{number}: {line!r} names no corner ({error})") from None


def read_anchors(path):
    """The median rows, corner sections and history subsections of an earlier `ugrol report`, each as its own
    lines exactly as the file holds them. The opening and the history section's opening are left to the generator."""
    path = Path(path)
    if not path.is_file():
        raise UgrolError(f"{path}: no earlier report to keep corners from")
    lines = path.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()
    heads = [k for k, line in enumerate(lines) if line.startswith("## ")]
    top = lines[:heads[0]] if heads else lines

    # median table
    at = next((k for k in range(len(top) - 1) if top[k:k + 2] == MEDIAN_HEADER), None)
    if at is None:
        raise UgrolError(f"{path}: no median table (its header {MEDIAN_HEADER[0]!r} before the first section)")
    rows = {}
    k = at + 2
    while k < len(top) and top[k].startswith("|"):
        cells = top[k].split("|")
        if len(cells) != 5 or cells[-1]:
            raise UgrolError(f"{path}:{k + 1}: median row {top[k]!r} does not have three cells")
        name = _corner_at(path, k + 1, cells[1].strip(), top[k])
        if name in rows:
            raise UgrolError(f"{path}:{k + 1}: a second median row at {name}")
        rows[name] = top[k]
        k += 1
    if any(line.strip() for line in top[k:]):
        raise UgrolError(f"{path}:{k + 1}: text between the median table and the first section")

    # corner sections, then the history section's subsections
    sections, history = {}, {}
    seen_history = False
    for position, head in enumerate(heads):
        block = lines[head:heads[position + 1] if position + 1 < len(heads) else len(lines)]
        if block[0] == HISTORY_HEADING:
            if seen_history:
                raise UgrolError(f"{path}:{head + 1}: a second history section")
            seen_history = True
            starts = [k for k, line in enumerate(block) if line.startswith("### ")]
            for number, first in enumerate(starts):
                name = _corner_at(path, head + first + 1, block[first][4:], block[first])
                if name in history:
                    raise UgrolError(f"{path}:{head + first + 1}: a second history subsection at {name}")
                history[name] = block[first:starts[number + 1] if number + 1 < len(starts) else len(block)]
            continue
        if seen_history:
            raise UgrolError(f"{path}:{head + 1}: section {block[0]!r} after the history section")
        name = _corner_at(path, head + 1, block[0][3:], block[0])
        if name in sections:
            raise UgrolError(f"{path}:{head + 1}: a second section at {name}")
        sections[name] = block

    unlisted = [name for name in sections if name not in rows]
    if unlisted:
        raise UgrolError(f"{path}: no median row for the section at {', '.join(unlisted)}")
    empty = [name for name in rows if name not in sections]
    if empty:
        raise UgrolError(f"{path}: a median row at {', '.join(empty)} but no section")
    return {"path": path, "order": list(sections), "rows": rows, "sections": sections, "history": history}


def _merged(earlier, generated, medians, folders):
    """The median rows, corner sections and history lines of an earlier report whose corners that no run holds
    are kept, in the file's order, with the runs' corners in their old places or appended."""
    path = earlier["path"]
    fresh = {}
    for corner_name, lines in generated:
        if corner_name in fresh:
            raise UgrolError(f"two of the runs hold jobs at {corner_name}; --keep writes one section a corner")
        fresh[corner_name] = lines
    stray = [name for name in earlier["history"] if name not in earlier["sections"] and name not in fresh]
    if stray:
        raise UgrolError(f"{path}: a history subsection at {', '.join(stray)} has neither a kept nor a new section")
    order = earlier["order"] + [name for name in fresh if name not in earlier["sections"]]
    kept = [name for name in earlier["order"] if name not in fresh]
    bare = [name for name in kept if name not in earlier["history"]]
    if bare:
        raise UgrolError(f"{path}: the kept section at {', '.join(bare)} has no history subsection")

    intro, parts = _history_parts(folders, list(fresh))
    clash = [name for name in kept if name in parts]
    if clash:
        # keeping the old subsection would hide the new file, and replacing it would split the corner across runs
        raise UgrolError(f"the runs hold a history file at {', '.join(clash)}, whose section {path} keeps; "
                         "give a run with jobs at that corner or leave the history run out")
    rows = [earlier["rows"][name] if name in kept else _median_row(name, medians[name]) for name in order]
    sections = [line for name in order for line in (earlier["sections"][name] if name in kept else fresh[name])]
    history_lines = intro + [line for name in order for line in (earlier["history"][name] if name in kept else parts[name])]
    history_lines += [line for name, lines in parts.items() if name not in order for line in lines]
    return rows, sections, history_lines, kept


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def anchors(run_ids, out, keep=False):
    path = ROOT / out if not Path(out).is_absolute() else Path(out)
    earlier = read_anchors(path) if keep else None
    kit = Kit()
    generated, medians, folders = [], {}, []
    for run_id in run_ids:
        folder = run_folder(run_id)
        folders.append(folder)
        if not any((folder / "jobs").glob("*.json")) and any((folder / "history").glob("*.json")):
            # a run of `ugrol history` alone adds only to the history section
            continue
        corners = sorted({job["corner"] for job in _jobs(folder)})
        for corner_name in corners:
            Corner.parse(corner_name)
            lines, found = corner_section(folder, corner_name, kit)
            generated.append((corner_name, lines))
            medians[corner_name] = found
    if keep:
        rows, sections, history_lines, kept = _merged(earlier, generated, medians, folders)
    else:
        rows = [_median_row(name, m) for name, m in medians.items()]
        sections = [line for _, lines in generated for line in lines]
        history_lines = history_section(folders, medians)
        kept = []
    text = ["# Constraint anchors: ugrol against the kit's typical tables", "",
            "Generated by `ugrol report` (src/ugrol/report.py) from the runs named in each section; edit the generator, not this file.",
            "Each entry is the search of the paper's section III on the extracted netlist (decks/constraint.sp):",
            "goal = the output past output_threshold_pct at the clock edge + 2 x the reference delay (main library);",
            "pushout = the output crossing no later than 1.10 x the reference delay (the *_pushout.lib library).",
            "recovery_rising is judged as setup, on Q taking D = 1 once RESET_B rises. removal_rising holds Q cleared:",
            "goal = Q short of output_threshold_pct from the clock edge to 2 x the reference delay past the later of the",
            "clock crossing and the end of RESET_B's ramp and no later crossing, pushout = Q within 10 % of the supply of its rail over the same",
            "window; its passing trials have no CLK to Q (n/a). RESET_B is asserted after the priming edge for removal",
            "and before it for recovery (doc/constraint_search.md).",
            "The error is |ours - kit| / |kit| per entry, at the kit's own index points (n/a at the points that refinement",
            "added). CLK to Q at goal is the clock-to-output delay of the last passing",
            "goal trial, and pushout at goal is its excess over the reference delay (the relaxed clock-to-output delay).",
            "trials counts the bisection trials of each definition and all trials of the entry (two references, the",
            "coarse sweep and both bisections); floor is ceil(log2(sweep step / tolerance)) + sweep points + references.", ""]
    if kept:
        text += [f"The sections at {_listed(kept)}, with their rows of the median table and their history subsections, are "
                 "kept as the earlier generation of this file wrote them (`ugrol report --keep`).", ""]
    text += MEDIAN_HEADER
    text += rows + [""] + sections + history_lines
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path
