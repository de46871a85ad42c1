"""Each corner's Liberty, both definitions, from a run's job results."""

import json

from . import UgrolError, grids, liberty, verify
from .characterise import DEFINITIONS, jobs_of
from .pulse import PULSE_RULE

# the constraint rule of each definition, then its removal_rising rule and its closing remark
DEFINITION_RULES = {
    "goal": ("use the goal definition: at the clock edge plus 2 x the relaxed clock-to-output delay the output lies "
             "past output_threshold_pct on the captured side.",
             "removal_rising is a holding arc: Q stays on its cleared side of output_threshold_pct from the clock edge "
             "to 2 x the relaxed clock-to-output delay after the later of the clock edge and the end of RESET_B's "
             "ramp, and does not cross it later in the trial; RESET_B is asserted with no clock edge since.",
             "At these values the clock-to-output delay is pushed out by up to 100 %, so this library is optimistic "
             "when its constraints are used with its own CLK to Q tables; the sibling library *_pushout.lib, whose "
             "constraints allow a 10 % pushout, is the one consistent with the CLK to Q tables."),
    "pushout": ("use the pushout definition: the output crosses output_threshold_pct no later than 1.10 x the "
                "relaxed clock-to-output delay after the clock edge (violation_delay_degrade_pct 10 of the kit).",
                "removal_rising is a holding arc: Q stays within 10 % of the supply of its cleared rail from the clock "
                "edge to 2 x the relaxed clock-to-output delay after the later of the clock edge and the end of "
                "RESET_B's ramp, and does not cross output_threshold_pct later in the trial; RESET_B is asserted with "
                "no clock edge since.",
                "This library is the one consistent with its CLK to Q tables."),
}
RECOVERY_RULE = "recovery_rising is judged as setup is, on Q taking D = 1 once RESET_B rises."

RANGE_COMMENT = ("Each cell's tables span the slews at which proof 2 holds at this corner. max_transition on its "
                 "inputs states the top of that range, and max_capacitance on each output the load at which the output "
                 "transition reaches it, so that a slew or load past the range is reported instead of extrapolated.")


def constraint_comment(definition, results):
    """How the constraints of one definition's library are judged: each timing_type its results hold."""
    if definition not in DEFINITION_RULES:
        raise UgrolError(f"definition {definition!r} is not one of {', '.join(DEFINITION_RULES)}")
    rule, removal, remark = DEFINITION_RULES[definition]
    types = list(dict.fromkeys(group["timing_type"] for result in results for group in result.get("constraints", [])))
    sentences = [f"Constraints ({', '.join(types)}) {rule}" if types else f"Constraints {rule}"]
    if "recovery_rising" in types:
        sentences.append(RECOVERY_RULE)
    if "removal_rising" in types:
        sentences.append(removal)
    sentences.append(remark)
    if any(result.get("pulses") for result in results):
        sentences += ["The min_pulse_width tables are the same in both libraries.", PULSE_RULE]
    return " ".join(sentences)


def _one(results, where, **match):
    found = [r for r in results.values() if all(r.get(key) == value for key, value in match.items())]
    if len(found) != 1:
        raise UgrolError(f"{where}: {len(found)} job results match, not one")
    return found[0]


def _covering(index, top):
    """How many points of an index to keep so that it covers up to top: those at or under it and the first above."""
    under = sum(1 for x in index if x <= top * (1 + 1e-6))
    return min(under + 1, len(index))


def cell_result(folder, cell, corner, definition, left_out=None):
    """The Cell result dict (SI) of one cell at one corner from its job JSONs. left_out: the run's tables with a
    proof 1 miss (verify.read_proof1_left_out), read from the run folder when not given.

    min_pulse_width has one definition, so both libraries carry the same values; where a range is set, each pulse
    table keeps its index points at or under the top and the first above it.
    """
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
    where = f"{cell.name} at {corner.name}"
    scope = next((r["definitions"][definition] for r in results.values() if r["kind"] == "range"), None)

    pins = {}
    for pin in cell.inputs:
        found = _one(results, f"{where} capacitance of {pin}", kind="capacitance", pin=pin)
        pins[pin] = {"direction": "input", "clock": pin in cell.clock_pins,
                     "rise_capacitance": found["rise_capacitance"], "fall_capacitance": found["fall_capacitance"]}
        if scope:
            pins[pin]["max_transition"] = scope["top_s"]
    for pin in cell.outputs:
        pins[pin] = {"direction": "output", "function": cell.functions[pin]}
        if scope:
            pins[pin]["max_capacitance"] = scope["max_capacitance_f"][pin]

    # tables that an earlier verify of the run found missing proof 1
    left_out = verify.read_proof1_left_out(folder) if left_out is None else left_out
    missed = {key for key, record in left_out.items() if record["corner"] == corner.name}

    constraints = []
    for arc in cell.constraints:
        group = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type}
        for edge in arc.edges:
            if verify.proof1_key({"definition": definition, "cell": cell.name, "pin": arc.pin,
                                  "timing_type": arc.timing_type, "constraint": f"{edge}_constraint"}) in missed:
                continue
            found = _one(results, f"{where} {arc.timing_type} on {arc.pin} {edge}", kind="constraint",
                         timing_type=arc.timing_type, pin=arc.pin, edge=edge)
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
        arc_where = f"{where} {arc.timing_type} {arc.related_pin} to {arc.pin}"
        found = _one(results, arc_where, kind="delay", pin=arc.pin, related_pin=arc.related_pin)
        if scope:
            found = _one(dict(enumerate(scope["delays"])), f"{arc_where} over the range", pin=arc.pin,
                         related_pin=arc.related_pin)
        if found.get("timing_type", arc.timing_type) != arc.timing_type:
            raise UgrolError(f"{arc_where}: the job holds timing_type {found['timing_type']}")
        group = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense}
        for form, values in found["tables"].items():
            group[form] = {"index_1": found["index_1"], "index_2": found["index_2"], "values": values}
        delays.append(group)

    pulses = []
    for arc in cell.pulses:
        group = {"pin": arc.pin, "related_pin": arc.pin, "timing_type": "min_pulse_width"}
        for edge in arc.edges:
            found = _one(results, f"{where} min_pulse_width on {arc.pin} {edge}", kind="pulse", pin=arc.pin, edge=edge)
            if found.get("related_pin") != arc.pin or found.get("timing_type") != "min_pulse_width":
                raise UgrolError(f"{where} min_pulse_width on {arc.pin} {edge}: the job holds related_pin "
                                 f"{found.get('related_pin')} and timing_type {found.get('timing_type')}")
            if not isinstance(found.get("left_out"), bool):
                raise UgrolError(f"{where} min_pulse_width on {arc.pin} {edge}: left_out is {found.get('left_out')!r}, "
                                 f"not true or false")
            if found["left_out"]:
                continue
            index_1, values = found["index_1"], found["values"]
            if scope:
                keep = _covering(index_1, scope["top_s"])
                index_1, values = index_1[:keep], values[:keep]
            group[f"{edge}_constraint"] = {"index_1": index_1, "values": values}
        if any(f"{edge}_constraint" in group for edge in arc.edges):
            pulses.append(group)

    out = {"cell": cell.name, "pins": pins, "constraints": constraints, "delays": delays, "pulses": pulses}
    if cell.ff:
        out["ff"] = {"names": list(cell.ff["names"])}
        out["ff"] |= {key: cell.ff[key] for key in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
                                                   "clear_preset_var2") if key in cell.ff}
    return out


def adopted_text(folder, corner):
    """The clause that names the jobs at the corner that the run adopted from other runs (adopted.json), or ""."""
    path = folder / "adopted.json"
    if not path.is_file():
        return ""
    by_source = {}
    for name, source in json.loads(path.read_text()).items():
        cell_name, corner_name = name.split(".")[:2]
        if corner_name == corner.name:
            by_source.setdefault((source["run"], source["commit"]), set()).add(cell_name)
    return "".join(f", except the jobs of {', '.join(sorted(names))} that come unchanged from run {run}, commit {commit}, "
                   f"as runs/{folder.name}/adopted.json lists them" for (run, commit), names in sorted(by_source.items()))


def write_libraries(folder, kit, chosen, corners):
    """Both definitions' Liberty for every corner of the run; returns the written paths."""
    manifest = json.loads((folder / "manifest.json").read_text()) if (folder / "manifest.json").is_file() else {}
    written = []
    left_out = verify.read_proof1_left_out(folder)
    for corner in corners:
        header = kit.header()
        for definition in DEFINITIONS:
            results = [cell_result(folder, cell, corner, definition, left_out) for cell in chosen]
            suffix = "_pushout" if definition == "pushout" else ""
            path = folder / "lib" / f"ugrol_sky130_fd_sc_hd__{corner.name}{suffix}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            comment = (f"Generated by ugrol (src/ugrol/assemble.py) from run {folder.name}, commit "
                       f"{manifest.get('commit', 'unknown')}; every number is from that run's ngspice decks"
                       + adopted_text(folder, corner) + ".\n" + constraint_comment(definition, results))
            missed = [record for record in left_out.values()
                      if record["corner"] == corner.name and record["definition"] == definition]
            if missed:
                comment += ("\nLeft out because an earlier verify of this run found entries that miss proof 1: "
                            + "; ".join(f"{r['cell']} {r['pin']} {r['timing_type']} {r['constraint']} "
                                        f"({len(r['misses'])} entries)" for r in missed) + ".")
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
