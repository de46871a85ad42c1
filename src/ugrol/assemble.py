"""Each corner's Liberty, both definitions, from a run's job results."""

import json

from . import UgrolError, grids, liberty
from .characterise import DEFINITIONS, jobs_of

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


RANGE_COMMENT = ("Each cell's tables span the slews at which proof 2 holds at this corner. max_transition on its "
                 "inputs states the top of that range, and max_capacitance on each output the load at which the output "
                 "transition reaches it, so that a slew or load past the range is reported instead of extrapolated.")


def cell_result(folder, cell, corner, definition):
    """The Cell result dict (SI) of one cell at one corner from its job JSONs."""
    results, missing = {}, []
    for name, kind, _ in jobs_of(cell, corner):
        if kind in ("grid", "timescale"):
            continue
        path = folder / "jobs" / f"{name}.json"
        if not path.is_file():
            missing.append(name)
            continue
        try:
            results[name] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise UgrolError(f"{path} is not valid JSON: {error}") from None
    if missing:
        raise UgrolError(f"{cell.name} at {corner.name}: jobs not finished: {', '.join(missing)}")
    scope = next((r["definitions"][definition] for r in results.values() if r["kind"] == "range"), None)
    pins = {}
    for pin in cell.inputs:
        found = next(r for r in results.values() if r["kind"] == "capacitance" and r["pin"] == pin)
        pins[pin] = {"direction": "input", "clock": pin in cell.clock_pins,
                     "rise_capacitance": found["rise_capacitance"], "fall_capacitance": found["fall_capacitance"]}
        if scope:
            pins[pin]["max_transition"] = scope["top_s"]
    for pin in cell.outputs:
        pins[pin] = {"direction": "output", "function": cell.functions[pin]}
        if scope:
            pins[pin]["max_capacitance"] = scope["max_capacitance_f"][pin]
    constraints = []
    for arc in cell.constraints:
        group = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type}
        for edge in arc.edges:
            found = next(r for r in results.values() if r["kind"] == "constraint" and r["timing_type"] == arc.timing_type
                         and r["pin"] == arc.pin and r["edge"] == edge)
            index_1, index_2 = found["index_1"], found["index_2"]
            if scope:
                kept = scope["kept"].get(grids.table_name(arc, edge))
                if kept is None:
                    continue
                index_1, index_2 = kept["index"]
            elif found.get("left_out", {}).get(definition):
                continue
            values = [row[:len(index_2)] for row in found["worst"][definition][:len(index_1)]]
            group[f"{edge}_constraint"] = {"index_1": index_1, "index_2": index_2, "values": values}
        if any(f"{edge}_constraint" in group for edge in arc.edges):
            constraints.append(group)
    delays = []
    for arc in cell.delays:
        found = next(r for r in results.values() if r["kind"] == "delay" and r["pin"] == arc.pin and r["related_pin"] == arc.related_pin)
        if scope:
            found = next(r for r in scope["delays"] if r["pin"] == arc.pin and r["related_pin"] == arc.related_pin)
        group = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense}
        for form, values in found["tables"].items():
            group[form] = {"index_1": found["index_1"], "index_2": found["index_2"], "values": values}
        delays.append(group)
    out = {"cell": cell.name, "pins": pins, "constraints": constraints, "delays": delays}
    if cell.ff:
        out["ff"] = {"names": list(cell.ff["names"]), "clocked_on": cell.ff["clocked_on"], "next_state": cell.ff["next_state"]}
    return out


def write_libraries(folder, kit, chosen, corners):
    """Both definitions' Liberty for every corner of the run; returns the written paths."""
    manifest = json.loads((folder / "manifest.json").read_text()) if (folder / "manifest.json").is_file() else {}
    written = []
    for corner in corners:
        header = kit.header()
        for definition in DEFINITIONS:
            results = [cell_result(folder, cell, corner, definition) for cell in chosen]
            suffix = "_pushout" if definition == "pushout" else ""
            path = folder / "lib" / f"ugrol_sky130_fd_sc_hd__{corner.name}{suffix}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            comment = (f"Generated by ugrol (src/ugrol/assemble.py) from run {folder.name}, commit "
                       f"{manifest.get('commit', 'unknown')}; every number is from that run's ngspice decks.\n"
                       + CONSTRAINT_COMMENT[definition])
            ranged = [result for result in results if any("max_transition" in pin for pin in result["pins"].values())]
            if ranged:
                comment += "\n" + RANGE_COMMENT
            liberty.write_library(path, header, corner, results, definition, kit.area, _wrap(comment))
            written.append(path)
    return written


def _wrap(text, width=100):
    lines = []
    for paragraph in text.split("\n"):
        line = ""
        for word in paragraph.split():
            if line and len(line) + 1 + len(word) > width:
                lines.append(line)
                line = word
            else:
                line = f"{line} {word}" if line else word
        lines.append(line)
    return "\n".join(lines)
