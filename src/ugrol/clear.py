"""The clear arc of a flop with an asynchronous low-active clear: RESET_B to Q, cell_fall and fall_transition."""

import math
import re

from . import UgrolError, ngspice, search
from .method import DELAY_TMAX_SHARE, KPER, SETTLE_DOUBLINGS, SETTLE_SHARE, common_fields, series, side_sources

FORMS = ("cell_fall", "fall_transition")


def state_label(state, pins):
    """The side state's label, such as CLK=0 D=1, with its pins in the order given."""
    return " ".join(f"{pin}={state[pin]}" for pin in pins)


def check_states(cell, arc):
    """(clock pin, data pin, [(label, state)]) of a clear arc; each state must set both pins to 0 or 1, once."""
    clock, data = cell.clock_pins[0], cell.data_pin
    if arc.timing_type != "clear" or arc.related_edge != "fall":
        raise UgrolError(f"{cell.name} {arc.related_pin} to {arc.pin} {arc.timing_type}: the clear deck takes a "
                         "clear arc on a falling related pin")
    if arc.related_pin not in cell.inputs or arc.pin not in cell.outputs:
        raise UgrolError(f"{cell.name}: {arc.related_pin} is not an input or {arc.pin} is not an output")
    states = []
    for state in arc.side_states:
        if set(state) != {clock, data} or any(level not in (0, 1) for level in state.values()):
            raise UgrolError(f"{cell.name} clear on {arc.related_pin}: side state {state} does not set {clock} and "
                             f"{data} to 0 or 1")
        states.append((state_label(state, (clock, data)), dict(state)))
    labels = [label for label, _ in states]
    if not states or len(set(labels)) != len(labels):
        raise UgrolError(f"{cell.name} clear on {arc.related_pin}: side states {labels} are empty or repeated")
    return clock, data, states


def clear_job(kit, cell, corner, arc, work, grid, timescale, kper=KPER):
    """cell_fall and fall_transition of a clear arc over grid["delay"], one deck for every entry and side state.

    Each transient stores a 1 on the output by a clock edge with the clear released and the data pin high, then
    moves the clock and data pins to the state's levels one at a time, and then drops the clear with a straight
    ramp of the entry's slew (times stimulus.Edges.rampk) into the entry's load. Every phase between those changes
    starts at kper timescales plus twice the clear's ramp and doubles, at most SETTLE_DOUBLINGS times, until the
    output lies within SETTLE_SHARE of the supply of its rail before each change and at the end.

    The arc has no when, so signoff judges each entry by the slowest side state. Each form's written value is
    therefore the greatest over the states, entry by entry and form by form (search.worst: ties keep the state
    listed first). slowest names the state that set cell_fall, slowest_transition the one that set fall_transition.
    """
    clock, data, states = check_states(cell, arc)
    index_1, index_2 = grid["delay"]
    if not index_1 or not index_2 or min(*index_1, *index_2) <= 0 or not timescale["delay_s"] > 0:
        raise UgrolError(f"{cell.name} {corner.name} clear: the delay index {index_1} x {index_2} or the timescale "
                         f"{timescale['delay_s']} s is empty or not positive")
    edges, fields = common_fields(kit, cell, corner)
    fields |= {
        "related": arc.related_pin.lower(), "output": arc.pin.lower(), "clock": clock.lower(), "data": data.lower(),
        "sides": side_sources(cell, (clock, data, arc.related_pin), corner.vdd),
        "vth": edges.vth_share * corner.vdd, "vlo": edges.lower_share * corner.vdd,
        "vhi": edges.upper_share * corner.vdd, "derate": edges.derate, "timescale": timescale["delay_s"],
        "kper": kper, "settle": SETTLE_SHARE, "doublings": SETTLE_DOUBLINGS, "tmax_share": DELAY_TMAX_SHARE,
        "index_1": series(index_1), "index_2": series(index_2),
        "state_clock": series(state[clock] for _, state in states),
        "state_data": series(state[data] for _, state in states),
    }
    name = f"{arc.related_pin}_{arc.pin}_{arc.timing_type}"
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("clear.sp", **fields), work, name))
    where = f"{cell.name} {corner.name} {arc.related_pin} to {arc.pin} {arc.timing_type}"
    try:
        found, periods = parse_clear(text, index_1, index_2, [state for _, state in states], clock, data, corner.vdd)
        by_label = {label: found[k] for k, (label, _) in enumerate(states)}
        tables, slowest = greatest(by_label, len(index_1), len(index_2))
    except UgrolError as error:
        raise UgrolError(f"{where}: {error}") from None
    return {
        "kind": "delay", "cell": cell.name, "corner": corner.name, "pin": arc.pin, "related_pin": arc.related_pin,
        "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "index_1": list(index_1),
        "index_2": list(index_2), "tables": tables, "states": by_label, "slowest": slowest["cell_fall"],
        "slowest_transition": slowest["fall_transition"],
        "periods_s": {label: periods[k] for k, (label, _) in enumerate(states)},
        "timescale_s": timescale["delay_s"], "kper": kper, "cpu_s": cpu,
    }


def parse_clear(text, index_1, index_2, states, clock, data, vdd):
    """({k: {form: rows x columns s}}, {k: rows x columns phase in s}) from CLEAR lines, k the state's place.

    ABSENT, ABORTED, UNSETTLED, garbled, repeated or missing lines fail, and so does a line whose slew, load or
    clock and data levels are not those of its entry and state.
    """
    number = search.NUMBER
    pattern = re.compile(rf"CLEAR (\d+) (\d+) (\d+) clk=({number}) d=({number}) slew=({number}) load=({number}) "
                         rf"cell_fall=({number}|ABSENT|absent) fall_transition=({number}|ABSENT|absent) "
                         rf"per=({number}) doublings=(\d+)$")
    rows, columns = len(index_1), len(index_2)
    found, periods, done = {}, {}, False
    for raw in text.splitlines():
        line = raw.strip()
        if search._ERROR.search(line) and not search._MEASURE_FAILED.match(line):
            raise UgrolError(f"ngspice reported an error: {line[:200]}")
        if line.startswith("CLEAR"):
            if line.endswith("ABORTED"):
                raise UgrolError(f"the transient stopped early: {line}")
            if " UNSETTLED " in line:
                raise UgrolError(f"the output did not settle between changes within {SETTLE_DOUBLINGS} doublings of "
                                 f"the phase: {line}")
            match = pattern.match(line)
            if not match:
                raise UgrolError(f"garbled clear line: {line[:200]}")
            i, j, k = (int(match.group(n)) for n in (1, 2, 3))
            if i >= rows or j >= columns or k >= len(states):
                raise UgrolError(f"entry ({i}, {j}) state {k} lies outside the table: {line}")
            if (i, j, k) in found:
                raise UgrolError(f"entry ({i}, {j}) state {k} printed twice")
            levels = {clock: float(match.group(4)), data: float(match.group(5))}
            if any(abs(levels[pin] - states[k][pin] * vdd) > SETTLE_SHARE * vdd for pin in levels):
                raise UgrolError(f"entry ({i}, {j}) state {k}: the clear fell at {levels}, not at {states[k]}: {line}")
            slew, load = float(match.group(6)) * 1e-12, float(match.group(7)) * 1e-15
            if not (math.isclose(slew, index_1[i], rel_tol=search.PRINT_REL)
                    and math.isclose(load, index_2[j], rel_tol=search.PRINT_REL)):
                raise UgrolError(f"entry ({i}, {j}) state {k}: slew {slew:g} s and load {load:g} F are not the "
                                 f"table's {index_1[i]:g} s and {index_2[j]:g} F")
            values = match.group(8), match.group(9)
            if any(value.upper() == "ABSENT" for value in values):
                raise UgrolError(f"entry ({i}, {j}) state {k}: the output did not cross a threshold: {line}")
            if int(match.group(11)) > SETTLE_DOUBLINGS:
                raise UgrolError(f"entry ({i}, {j}) state {k}: {match.group(11)} doublings, more than "
                                 f"{SETTLE_DOUBLINGS}: {line}")
            found[i, j, k] = [float(value) * 1e-12 for value in values]
            periods[i, j, k] = float(match.group(10)) * 1e-12
        elif line == "DONE":
            done = True
    missing = [(i, j, k) for i in range(rows) for j in range(columns) for k in range(len(states))
               if (i, j, k) not in found]
    if missing or not done:
        raise UgrolError(f"clear log lacks entries (i, j, state) {missing[:5]}{'...' if len(missing) > 5 else ''}"
                         f"{'' if done else ' and its DONE line'}")
    bad = [key for key, values in found.items() if not all(v > 0 and math.isfinite(v) for v in values)]
    if bad:
        raise UgrolError(f"clear entries (i, j, state) not positive: {bad[:5]}")
    tables = {k: {form: [[found[i, j, k][n] for j in range(columns)] for i in range(rows)]
                  for n, form in enumerate(FORMS)} for k in range(len(states))}
    return tables, {k: [[periods[i, j, k] for j in range(columns)] for i in range(rows)] for k in range(len(states))}


def greatest(states, rows, columns):
    """({form: rows x columns}, {form: rows x columns labels}): entry by entry, each form's greatest value over the
    side states ({label: {form: rows x columns}}) and the state that gave it; ties keep the first state given."""
    if not states:
        raise UgrolError("no side state was simulated")
    for label, found in states.items():
        if any(len(found.get(form) or []) != rows or any(len(row) != columns for row in found[form]) for form in FORMS):
            raise UgrolError(f"side state {label}: a form is missing or not {rows} x {columns}")
    tables, labels = {}, {}
    for form in FORMS:
        tables[form], labels[form] = [], []
        for i in range(rows):
            picks = [search.worst({label: found[form][i][j] for label, found in states.items()}) for j in range(columns)]
            labels[form].append([label for label, _ in picks])
            tables[form].append([value for _, value in picks])
    return tables, labels
