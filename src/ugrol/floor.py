"""ugrol floor: the lowest supply at which a cell still stores and captures, at one temperature, by bisection on VDD."""

import re

from . import UgrolError, grids, netlist, ngspice, search
from .corner import Corner
from .method import DOUBLINGS, common_fields, side_sources

STEP_MV = 10  # the bisection stops at this bracket
LOW_MV, HIGH_MV = 50, 900  # the bracket it starts from: no capture at the low end, capture at the high end
DRIVER = grids.REFERENCE  # two of them drive each input, one loads the output
RAMP = 100e-12  # s, 0 to 100 % ramp into the first driver, or RAMP_SHARE of the window if longer
RAMP_SHARE = 1e-5
SETTLE = 0.1  # share of the supply that the output may lie off its rail at the end of a phase
CONFIRM = 7  # a capture must hold in every window up to 2^7 = 128 times its own

_LEVEL = rf"({search.NUMBER})"
_DELAY = rf"({search.NUMBER}|ABSENT|absent)"
_LINE = re.compile(rf"CAPTURE (\d+) window={_LEVEL} " + " ".join(f"q{k}={_LEVEL}" for k in range(1, 8))
                   + rf" fall={_DELAY} rise={_DELAY} settled=([01])$")
_DONE = re.compile(rf"CAPTURED window=({search.NUMBER}) fall=({search.NUMBER}) rise=({search.NUMBER}) doublings=(\d+)$")


def clear_pin(cell):
    """(pin, level that clears) of the cell's asynchronous clear, or (None, None)."""
    clear = cell.ff.get("clear")
    if not clear:
        return None, None
    match = re.fullmatch(r"(!?)([A-Z_][A-Z0-9_]*)", clear)
    if not match or match.group(2) not in cell.inputs:
        raise UgrolError(f"{cell.name}: clear {clear!r} is not one input pin or its complement")
    return match.group(2), 0 if match.group(1) else 1


def inverter(name, a, y, ports):
    """One driver instance from node a to node y."""
    if sorted(ports) != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        raise UgrolError(f"{DRIVER} has ports {' '.join(ports)}, not A VGND VNB VPB VPWR Y")
    nodes = {"A": a, "Y": y}
    return f"x{name} {' '.join(nodes.get(port, port.lower()) for port in ports)} {DRIVER}"


def capture_fields(kit, cell, corner):
    """The fields of decks/capture.sp for the cell at the corner: two drivers in series from PIN_in to each driven
    pin, one on the output."""
    edges, fields = common_fields(kit, cell, corner)
    driver, ports = netlist.netlist(DRIVER)
    clock, data, output = cell.delays[0].related_pin, cell.data_pin, cell.delays[0].pin
    clear, clear_level = clear_pin(cell)
    driven = [pin for pin in (clock, data, clear) if pin]
    drivers = []
    for pin in (pin.lower() for pin in driven):
        drivers += [inverter(f"{pin}_d1", f"{pin}_in", f"{pin}_mid", ports), inverter(f"{pin}_d2", f"{pin}_mid", pin, ports)]
    return fields | {
        "driver": DRIVER, "driver_netlist": driver, "clock": clock.lower(), "data": data.lower(),
        "output": output.lower(), "clear": (clear or "unused_clear").lower(), "cleared": int(clear is not None),
        "clear_on": clear_level if clear else 0, "drivers": "\n".join(drivers),
        "load": inverter("load", output.lower(), "out_load", ports), "sides": side_sources(cell, driven, corner.vdd),
        "vth": edges.vth_share * corner.vdd, "ramp": RAMP, "ramp_share": RAMP_SHARE, "settle": SETTLE,
        "window": cell.delay_1v80, "doublings": DOUBLINGS, "confirm": CONFIRM}


def check_capture(text, vdd, window_ps, doublings, cleared):
    """{"captures", "window_ps", "doublings", "fall_ps", "rise_ps", "trials"} from a capture deck's log, every trial
    judged again from its printed levels. A capture stands once CONFIRM + 1 trials running settle; the first of them is
    the capture's. A log that stops early, skips or repeats a trial, goes on after a capture stood, or disagrees with
    its own judgement fails; a supply with no such run within its allowed windows does not capture."""
    trials, captured, failed, done = [], None, False, False

    def stood():
        return len(trials) > CONFIRM and all(trial["settled"] for trial in trials[-CONFIRM - 1:])

    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("CAPTURE "):
            if "ABORTED" in line:
                raise UgrolError(f"the transient stopped early: {line[:200]}")
            match = _LINE.match(line)
            if not match or done or captured or failed or stood():
                raise UgrolError(f"{'garbled' if not match else 'stray'} capture line: {line[:200]}")
            k, window = int(match.group(1)), float(match.group(2))
            levels = [float(match.group(g)) for g in range(3, 10)]
            fall, rise = (None if match.group(g).upper() == "ABSENT" else float(match.group(g)) for g in (10, 11))
            if k != len(trials) or abs(window - window_ps * 2 ** k) > 1e-5 * window:
                raise UgrolError(f"capture trial {k} with window {window:g} ps is not trial {len(trials)} of a window "
                                 f"doubling from {window_ps:g} ps")
            if k > doublings:
                raise UgrolError(f"capture trial {k} goes past the count of {doublings} doublings")
            low, high = SETTLE * vdd, (1 - SETTLE) * vdd
            wanted = [None, None, high, high, low, low, high]
            if cleared:
                wanted[0] = wanted[1] = low
            settled = fall is not None and rise is not None and fall > 0 and rise > 0 and all(
                want is None or (level > want if want == high else level < want) for want, level in zip(wanted, levels))
            if settled != (match.group(12) == "1"):
                raise UgrolError(f"capture trial {k}: the deck's judgement {match.group(12)} disagrees with its "
                                 f"levels: {line[:200]}")
            trials.append({"window_ps": window, "levels_V": levels, "fall_ps": fall, "rise_ps": rise,
                           "settled": settled})
        elif line.startswith("CAPTURED"):
            match = _DONE.match(line)
            if not match or captured or not stood():
                raise UgrolError(f"capture result does not follow {CONFIRM + 1} settled trials running: {line[:200]}")
            captured = {"window_ps": float(match.group(1)), "fall_ps": float(match.group(2)),
                        "rise_ps": float(match.group(3)), "doublings": int(match.group(4))}
        elif line.startswith("FAILED CAPTURE"):
            if stood() or len(trials) != doublings + 1:
                raise UgrolError(f"capture failure before the last allowed window: {line[:200]}")
            failed = True
        elif line == "DONE":
            done = True
    if not done:
        raise UgrolError("the capture log has no DONE line: the deck stopped before its end")
    if not (captured or failed):
        raise UgrolError("the capture log holds neither a result nor a failure")
    if captured:
        first = trials[-CONFIRM - 1]
        if captured["doublings"] != len(trials) - CONFIRM - 1 or (captured["window_ps"], captured["fall_ps"], captured["rise_ps"]) != (
                first["window_ps"], first["fall_ps"], first["rise_ps"]):
            raise UgrolError("the capture result differs from the first of its settled trials")
        return {"captures": True, **captured, "trials": trials}
    return {"captures": False, "window_ps": None, "doublings": doublings, "fall_ps": None, "rise_ps": None,
            "trials": trials}


def capture(kit, cell, temp, millivolts, work):
    """One supply of the bisection: the capture deck, its window doubling until the output settles at the end of
    every phase. {"vdd", "captures", ...}; an undecided trial fails."""
    corner = Corner.make("tt", temp, millivolts / 1000)
    fields = capture_fields(kit, cell, corner)
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("capture.sp", **fields), work / corner.name, "capture"))
    try:
        found = check_capture(text, corner.vdd, cell.delay_1v80 * 1e12, DOUBLINGS, fields["cleared"])
    except UgrolError as error:
        raise UgrolError(f"{cell.name} {corner.name} capture: {error}") from None
    record = {"vdd": corner.vdd, "corner": corner.name, "cpu_s": cpu, "captures": found["captures"],
              "window_s": None, "fall_s": None, "rise_s": None, "doublings": found["doublings"],
              "reason": "" if found["captures"] else
              f"no window settled with the {CONFIRM} doublings after it, within {DOUBLINGS} doublings of a "
              f"{cell.delay_1v80 * 1e12:g} ps window"}
    if found["captures"]:
        record |= {"window_s": found["window_ps"] * 1e-12, "fall_s": found["fall_ps"] * 1e-12,
                   "rise_s": found["rise_ps"] * 1e-12}
    return record


def bisect(trial, low=LOW_MV, high=HIGH_MV, step=STEP_MV):
    """(floor in mV, trials): the lowest supply on the step grid that captures, by bisection between low (must not
    capture) and high (must capture). trial(mV) -> record with "captures"."""
    if any(isinstance(value, bool) or not isinstance(value, int) for value in (low, high, step)) or not 0 < step <= high - low:
        raise UgrolError(f"bracket {low} to {high} mV with step {step} mV is not a whole bracket")
    if (high - low) % step:
        raise UgrolError(f"bracket {low} to {high} mV is not a whole number of {step} mV steps")
    trials = []

    def tried(millivolts):
        record = trial(millivolts)
        if not isinstance(record.get("captures"), bool):
            raise UgrolError(f"capture at {millivolts} mV is undecided: {record}")
        trials.append(dict(record, millivolts=millivolts))
        return record["captures"]

    if not tried(high):
        raise UgrolError(f"no capture at {high} mV, the top of the bracket")
    if tried(low):
        raise UgrolError(f"capture at {low} mV, the bottom of the bracket: the floor lies lower, where no trial here "
                         f"can judge it")
    while high - low > step:
        middle = low + (high - low) // step // 2 * step
        if tried(middle):
            high = middle
        else:
            low = middle
    return high, trials


def floor_job(kit, cell, temp, work):
    """The floor of a cell at one temperature, with every trial of the bisection."""
    found, trials = bisect(lambda millivolts: capture(kit, cell, temp, millivolts, work))
    return {"kind": "floor", "cell": cell.name, "temperature_C": temp, "floor_V": found / 1000,
            "corner": Corner.make("tt", temp, found / 1000).name, "step_mV": STEP_MV,
            "bracket_mV": [LOW_MV, HIGH_MV], "doublings": DOUBLINGS, "confirm": CONFIRM, "trials": trials,
            "cpu_s": sum(trial["cpu_s"] for trial in trials)}


def seconds(value):
    """A time in the unit that keeps it between 1 and 1000: 4.89 ns, 346 us, 1.42 ms."""
    for unit, scale in (("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6), ("ms", 1e-3)):
        if round(abs(value) / scale, 9) < 1000:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} s"


def text(result):
    """The printout of a floor job: each trial, then the floor."""
    lines = [f"{result['cell']} at {result['temperature_C']:g} C, bracket {result['bracket_mV'][0]} to "
             f"{result['bracket_mV'][1]} mV:"]
    for trial in result["trials"]:
        if trial["captures"]:
            how = (f"captures in {seconds(trial['window_s'])} phases, clock to output {seconds(trial['fall_s'])} "
                   f"falling and {seconds(trial['rise_s'])} rising")
        else:
            how = f"does not capture ({trial['reason']})"
        lines.append(f"  {trial['millivolts']} mV: {how}")
    lines.append(f"floor {result['floor_V']:.2f} V ({result['corner']}), {result['cpu_s']:.1f} CPU-s")
    return "\n".join(lines)
