"""ugrol crosscheck: the datasheet rows against the written tables at the datasheet point, and rows searched afresh
against the committed ones. The rows and the tables come from separate searches, so a row of another point, edge or
definition than its table shows up as a miss."""

import json
import math
from pathlib import Path

from . import UgrolError, grids, liberty, paths, pulse, search, verify
from .corner import Corner
from .sweep import read_rows

CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")


def _number(row, column, where):
    try:
        value = float(row[column])
    except (KeyError, TypeError, ValueError):
        raise UgrolError(f"{where}: {column} {row.get(column)!r} is not a number") from None
    if not math.isfinite(value):
        raise UgrolError(f"{where}: {column} {value} is not finite")
    return value


def row_key(row):
    return (row["cell"], row["corner"], row["pin"], row["related_pin"], row["timing_type"], row["edge"],
            row["definition"])


def _name(key):
    cell, corner, pin, related, timing_type, edge, definition = key
    return f"{cell} {corner} {timing_type} {edge} on {pin} to {related}, {definition}"


def against_rows(fresh, committed):
    """Each fresh row against the committed row of the same cell, corner, arc, edge and definition, within the search
    tolerance (the committed row's; for a delay row the tolerance of its reference delay). (records, faults)."""
    known = {}
    for row in committed:
        key = row_key(row)
        if key in known:
            raise UgrolError(f"committed rows hold {_name(key)} twice")
        known[key] = row
    if not fresh:
        raise UgrolError("no fresh row to hold against the committed ones")
    records, faults = [], []
    for row in fresh:
        key = row_key(row)
        where = _name(key)
        if key not in known:
            faults.append(f"{where}: no committed row")
            continue
        old = known[key]
        value, before = _number(row, "value_ps", where), _number(old, "value_ps", where)
        if old["tolerance_ps"]:
            tol = _number(old, "tolerance_ps", where)
        else:
            tol = search.tolerance(_number(old, "reference_delay_ps", where))
        ok = abs(value - before) <= tol
        records.append({"row": where, "fresh_ps": value, "committed_ps": before, "difference_ps": value - before,
                        "tolerance_ps": tol, "ok": ok})
        if not ok:
            faults.append(f"{where}: {value:g} ps afresh against {before:g} ps committed, {value - before:+.3f} ps "
                          f"past the search tolerance of {tol:g} ps")
    return records, faults


def _tables(lib_path):
    """{(cell, pin, related_pin, timing_type, edge, definition): (kind, table)} of one written library."""
    found = {}
    definition = "pushout" if Path(lib_path).stem.endswith("_pushout") else "goal"
    for table in verify.tables_of(lib_path, definition, allow_empty=True):
        edge = table.table.split("_")[0]
        found[table.cell, table.pin, table.related_pin, table.timing_type, edge, definition] = (
            "constraint", {"index_1": table.index_1, "index_2": table.index_2, "values": table.values})
    for table in verify.pulse_tables_of(lib_path, definition):
        found[table.cell, table.pin, table.pin, "min_pulse_width", table.edge, definition] = (
            "pulse", {"index_1": table.index_1, "values": table.values})
    return found


def pending_name(row, definition):
    """The signoff/pending name of a table left out of a library: open:table[_pushout]:CELL/CORNER/TYPE/EDGE_constraint."""
    kind = "table_pushout" if definition == "pushout" else "table"
    return f"open:{kind}:{row['cell']}/{row['corner']}/{row['timing_type']}/{row['edge']}_constraint"


def _inside(index, x):
    return index[0] * (1 - 1e-9) <= x <= index[-1] * (1 + 1e-9)


def against_tables(rows, libraries, pending_text):
    """The rows at each library's corner against its tables' interpolated value at the row's point, within proof 2's
    bound (max(5 %, 2 ps) of the row's value). A row whose table the library leaves out is recorded as such, and must
    stand on signoff/pending by name. libraries: [main Liberty, its _pushout sibling, ...]. (records, faults)."""
    tables, corners = {}, set()
    for lib in libraries:
        name, corner = liberty.library_corner(lib, "pushout" if Path(lib).stem.endswith("_pushout") else "goal")
        corners.add(corner.name)
        for key, value in _tables(lib).items():
            tables[(key[0], corner.name) + key[1:]] = value
    return judge_rows(rows, tables, corners, pending_text)


def judge_rows(rows, tables, corners, pending_text):
    """against_tables on tables already read: {(cell, corner, pin, related_pin, timing_type, edge, definition):
    ("constraint" or "pulse", {"index_1", ["index_2",] "values"} in s)} at the corners given."""
    records, faults = [], []
    checked = 0
    for row in rows:
        if row["corner"] not in corners or row["timing_type"] not in CONSTRAINTS + ("min_pulse_width",):
            continue
        definitions = ("goal", "pushout") if row["definition"] == "both" else (row["definition"],)
        for definition in definitions:
            key = row_key(row)[:-1] + (definition,)
            where = _name(key)
            if key not in tables:
                table_name = f"{row['pin']}_{row['timing_type']}_{row['edge']}"
                listed = [line for line in pending_text.splitlines() if line.split(" ", 1)[0] == pending_name(row, definition)]
                records.append({"row": where, "ok": None, "note": "no table in the library" +
                                (": left out, on signoff/pending" if listed else "")})
                if not listed:
                    faults.append(f"{where}: the library holds no {table_name} table and signoff/pending does not "
                                  f"list it")
                continue
            kind, table = tables[key]
            value = _number(row, "value_ps", where) * 1e-12
            x = _number(row, "related_pin_transition_ps", where) * 1e-12
            if kind == "constraint":
                y = _number(row, "constrained_pin_transition_ps", where) * 1e-12
                if not (_inside(table["index_1"], x) and _inside(table["index_2"], y)):
                    faults.append(f"{where}: the point ({x * 1e12:g} ps, {y * 1e12:g} ps) lies outside the table")
                    continue
                written = liberty.bilinear(table, x, y)
            else:
                y = None
                if not _inside(table["index_1"], x):
                    faults.append(f"{where}: the point {x * 1e12:g} ps lies outside the table")
                    continue
                written = pulse.interpolate(list(table["index_1"]), list(table["values"]), x)
            error, limit, ok = grids.judge(value, written, grids.PROOF_REL, grids.PROOF_ABS)
            checked += 1
            records.append({"row": where, "key": (key[0], key[1], key[4], key[5], definition),
                            "related_ps": x * 1e12, "constrained_ps": None if y is None else y * 1e12,
                            "row_ps": value * 1e12, "table_ps": written * 1e12, "error_ps": error * 1e12,
                            "limit_ps": limit * 1e12, "ok": ok})
            if not ok:
                faults.append(f"{where}: the row {value * 1e12:g} ps against the table's {written * 1e12:g} ps at "
                              f"({x * 1e12:g} ps{'' if y is None else f', {y * 1e12:g} ps'}), {error * 1e12:.2f} ps "
                              f"against proof 2's {limit * 1e12:.2f} ps")
    if not checked:
        faults.append(f"no row at the corners {', '.join(sorted(corners))} met a table")
    return records, faults


def text(records):
    lines = []
    for record in records:
        if record.get("ok") is None:
            lines.append(f"  {record['row']}: {record['note']}")
        elif "table_ps" in record:
            lines.append(f"  {record['row']}: row {record['row_ps']:.6g} ps, table {record['table_ps']:.6g} ps, error "
                         f"{record['error_ps']:.3f} ps against {record['limit_ps']:.3f} ps: "
                         f"{'passes' if record['ok'] else 'MISSES'}")
        else:
            lines.append(f"  {record['row']}: afresh {record['fresh_ps']:.6g} ps, committed {record['committed_ps']:.6g} "
                         f"ps ({record['difference_ps']:+.3f} ps against {record['tolerance_ps']:g} ps): "
                         f"{'passes' if record['ok'] else 'MISSES'}")
    return "\n".join(lines)


def sample_libraries(samples):
    """Every committed sample's two libraries: [[main, pushout], ...]."""
    found = []
    for folder in sorted(Path(samples).iterdir()):
        libs = sorted(folder.glob("ugrol_*.lib"))
        if not libs:
            continue
        corner = Corner.parse(folder.name) if folder.name.startswith("tt_") else None
        if corner is None:
            continue
        if len(libs) != 2:
            raise UgrolError(f"{folder}: expected a library and its _pushout sibling, found {[p.name for p in libs]}")
        found.append([str(path) for path in libs])
    if not found:
        raise UgrolError(f"{samples}: no committed sample corner")
    return found


def read_folder(folder):
    """Every row of the parts in a folder of rows (tt_TTTC.csv, the misses files aside); none fails."""
    found = sorted(path for path in Path(folder).glob("tt_*C.csv"))
    if not found:
        raise UgrolError(f"{folder}: no part of the datasheet (tt_TTTC.csv)")
    return [row for path in found for row in read_rows(path)]


def crosscheck(committed, samples, pending, fresh=None, leave_out_work=None):
    """(text, faults): the committed rows against every sample's tables, and with fresh (a folder of rows searched
    afresh) those rows against the committed ones and against the tables too. With leave_out_work (a folder for
    proof 4's decks), every sample table that a committed row misses is left out of its sample (leave_out), and the
    rows that signoff/pending then needs are printed in place of the faults."""
    rows = read_folder(committed)
    pending_text = Path(pending).read_text()
    lines, faults = [], []
    for libraries in sample_libraries(samples):
        if leave_out_work is not None:
            corner = liberty.library_corner(libraries[0], "goal")[1].name
            records, _ = against_tables([row for row in rows if row["corner"] == corner], libraries, pending_text)
            missed = missed_tables(records)
            if missed:
                lines.append(f"left out of the sample at {corner}; signoff/pending needs:")
                lines += leave_out(Path(libraries[0]).parent, missed, leave_out_work)
            continue
        corner = liberty.library_corner(libraries[0], "goal")[1].name
        for label, chosen in (("committed", rows), ("afresh", read_folder(fresh) if fresh else [])):
            here = [row for row in chosen if row["corner"] == corner]
            if not here:
                if label == "committed":
                    faults.append(f"{committed}: no row at the sample corner {corner}")
                continue
            records, missed = against_tables(here, libraries, pending_text)
            lines.append(f"{label} rows at {corner} against {', '.join(Path(lib).name for lib in libraries)}:")
            lines.append(text(records))
            faults += missed
    if fresh and leave_out_work is None:
        records, missed = against_rows(read_folder(fresh), rows)
        lines.append(f"rows afresh ({fresh}) against the committed rows ({committed}):")
        lines.append(text(records))
        faults += missed
    return "\n".join(lines), faults


PROOF4_KEYS = ("library", "definition", "path", "launch", "clock_slew_s", "load_f", "sta", "edges", "setup_error_pct",
               "hold_error_pct", "ok", "cpu_s")


def missed_tables(records):
    """{(cell, corner, timing_type, edge, definition): record} of the table records that missed."""
    found = {}
    for record in records:
        if record.get("ok") is False and "table_ps" in record:
            found[record["key"]] = record
    return found


def _where(index_1, x, index_2, y):
    """Which interval of each axis holds the point, in words: "the table's first interval on both axes"."""
    def interval(index, value):
        k = max(0, min(len(index) - 2, sum(1 for point in index[1:-1] if point <= value)))
        return k, ("first interval" if k == 0 else "last interval" if k == len(index) - 2
                   else f"interval {k + 1} of {len(index) - 1}")

    (a, first), (b, second) = interval(index_1, x), interval(index_2, y)
    if first == second:
        return f"the table's {first} on both axes"
    return f"the table's {first} of related_pin_transition and {second} of constrained_pin_transition"


def leave_out(sample, misses, work, jobs=1):
    """Leave the tables that miss the cross-check out of one committed sample: each library is written again without
    them (liberty.rewrite_library, the reason in its header comment), and the sample's proofs.json gains a left-out
    record for each, drops their proof 2 records and proof 1 counts, and takes proof 4 afresh on every library that
    changed. misses: {(cell, corner, timing_type, edge, definition): cross-check record}. Returns the rows for
    signoff/pending."""
    sample = Path(sample)
    short_path = sample / "proofs.json"
    short = json.loads(short_path.read_text())
    rows, changed = [], []
    for lib in sorted(sample.glob("ugrol_*.lib")):
        definition = "pushout" if lib.stem.endswith("_pushout") else "goal"
        name, corner = liberty.library_corner(lib, definition)
        here = {key: record for key, record in misses.items() if key[1] == corner.name and key[4] == definition}
        if not here:
            continue
        drops = [(key[0], key[2], key[3]) for key in sorted(here)]
        why = ("Each misses the datasheet cross-check: at the corner's datasheet point the table's bilinear value "
               "lies further from the value searched there than proof 2's bound (" + "; ".join(
                   f"{key[0]} {key[2]} {key[3]}_constraint {record['error_ps']:.2f} ps against {record['limit_ps']:.2f} "
                   f"ps at ({record['related_ps']:.4g} ps, {record['constrained_ps']:.4g} ps)"
                   for key, record in sorted(here.items())) + ").")
        tables = {t.name: t for t in verify.tables_of(lib, definition)}
        liberty.rewrite_library(lib, drops, why)
        changed.append((lib, definition, name))
        for key, record in sorted(here.items()):
            cell, _, timing_type, edge, _ = key
            table = next(t for t in tables.values() if (t.cell, t.timing_type, t.table) == (cell, timing_type,
                                                                                          f"{edge}_constraint"))
            entries = len(table.index_1) * len(table.index_2)
            one = next(r for r in short["proof1"] if r["library"] == name)
            one["tables"] -= 1
            one["entries"] -= entries
            short["proof2"] = [r for r in short["proof2"] if r["table"] != table.name]
            left = {"cell": cell, "corner": corner.name, "timing_type": timing_type, "constraint": f"{edge}_constraint",
                    "definition": definition, "error_ps": record["error_ps"], "limit_ps": record["limit_ps"],
                    "related_ps": record["related_ps"], "constrained_ps": record["constrained_ps"],
                    "rows": len(table.index_1), "columns": len(table.index_2), "reason": "crosscheck",
                    "row_ps": record["row_ps"], "table_ps": record["table_ps"]}
            short["left_out"].append(left)
            rows.append(f"{verify.pending_key(left)}  left out of the {definition} library: the datasheet cross-check "
                        f"misses, the table's bilinear value {record['table_ps']:.2f} ps against the datasheet row's "
                        f"{record['row_ps']:.2f} ps at ({record['related_ps']:.4g} ps, {record['constrained_ps']:.4g} "
                        f"ps), {record['error_ps']:.2f} ps against proof 2's {record['limit_ps']:.2f} ps, in "
                        f"{_where(table.index_1, record['related_ps'] * 1e-12, table.index_2, record['constrained_ps'] * 1e-12)}"
                        f" ({len(table.index_1)} x {len(table.index_2)} points)")
    for lib, definition, name in changed:
        record = paths.proof4(lib, definition, work, jobs)
        short["proof4"] = [r for r in short["proof4"] if r["library"] != name] + [
            {"library": name, "definition": definition} | {key: path[key] for key in PROOF4_KEYS[2:]}
            | {"spice": {key: path["spice"][key] for key in ("setup_period_s", "hold_skew_s")}}
            for path in record["paths"]]
    if changed:
        short["generated_by"] = (short["generated_by"].split(";")[0] + "; tables left out afterwards by ugrol "
                                 "crosscheck --leave-out (src/ugrol/crosscheck.py), proof 4 taken again then")
        short_path.write_text(json.dumps(short, indent=1, default=float))
    return rows
