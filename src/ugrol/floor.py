"""ugrol floor: the lowest supply at which a cell still captures, at one temperature, by bisection on VDD."""

from . import UgrolError, grids, ngspice, search
from .corner import Corner
from .characterise import timescale_fields
from .method import DOUBLINGS

STEP_MV = 10  # the bisection stops at this bracket
LOW_MV, HIGH_MV = 400, 900  # the bracket it starts from: no capture at the low end, capture at the high end
RAISE_MV = 50  # the low end moves up by this while the reference chain does not settle there


def capture(kit, cell, temp, millivolts, work):
    """One supply of the bisection: the reference slew there, then one timescale trial with clock and data at the
    slowest slew of the cell's starting grid, each phase a full ramp of that slew plus BOUND. It captures when the
    output stores 0, captures 1 and captures 0, settles within 10 % of its rail before each next clock ramp, and
    crosses the output threshold within BOUND of each capturing clock crossing. {"vdd", "captures", ...}; an
    undecided trial fails."""
    corner = Corner.make("tt", temp, millivolts / 1000)
    folder = work / corner.name
    slew = grids.stage_slew(kit, corner, folder)
    slowest = max(max(index) for index in grids.kit_grid(kit, cell)["constraint"]) * slew["ratio"]
    bound = cell.delay_1v80 * 2 ** DOUBLINGS
    edges, fields = timescale_fields(kit, cell, corner, bound, 0)
    ramp = slowest * edges.rampk
    fields |= {"window": bound + ramp, "quick": slowest}
    text, cpu = ngspice.timed(lambda: ngspice.run(ngspice.fill("timescale.sp", **fields), folder, "capture"))
    record = {"vdd": corner.vdd, "corner": corner.name, "slowest_s": slowest, "ramp_s": ramp, "bound_s": bound,
              "ratio": slew["ratio"], "cpu_s": slew["cpu_s"] + cpu}
    try:
        found = search.check_timescale(text, corner.vdd, (bound + ramp) * 1e12, 0)
    except UgrolError as error:
        lines = [line.strip() for line in text.splitlines()]
        whole = ("DONE" in lines and any(line.startswith("FAILED SCALE") for line in lines)
                 and sum(line.startswith("SCALE ") for line in lines) == 1)
        if whole and str(error).startswith("the output did not settle within"):
            return record | {"captures": False, "reason": "the output did not settle before the next clock ramp"}
        raise UgrolError(f"{cell.name} {corner.name} capture: {error}") from None
    delay = found["delay_ps"] * 1e-12
    return record | {"captures": delay <= bound, "rise_s": found["rise_ps"] * 1e-12, "fall_s": found["fall_ps"] * 1e-12,
                     "reason": "" if delay <= bound else f"clock to output {delay * 1e9:.4g} ns, over the bound"}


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
    """The floor of a cell at one temperature, with every trial of the bisection. The bracket's low end is the
    first supply from LOW_MV up, in RAISE_MV steps, at which the reference inverter chain itself settles; the
    supplies under it are recorded as not judged."""
    unjudged, known = [], {}
    low = LOW_MV
    while True:
        try:
            known[low] = capture(kit, cell, temp, low, work)
            break
        except UgrolError as error:
            if "stage 3 did not settle" not in str(error) or low + RAISE_MV >= HIGH_MV:
                raise
            unjudged.append({"millivolts": low, "reason": str(error)})
            low += RAISE_MV

    def trial(millivolts):
        return known[millivolts] if millivolts in known else capture(kit, cell, temp, millivolts, work)

    found, trials = bisect(trial, low)
    return {"kind": "floor", "cell": cell.name, "temperature_C": temp, "floor_V": found / 1000,
            "corner": Corner.make("tt", temp, found / 1000).name, "step_mV": STEP_MV,
            "bracket_mV": [low, HIGH_MV], "doublings": DOUBLINGS, "trials": trials, "unjudged": unjudged,
            "cpu_s": sum(trial["cpu_s"] for trial in trials)}


def text(result):
    """The printout of a floor job: each trial, then the floor."""
    lines = [f"{result['cell']} at {result['temperature_C']:g} C, bracket {result['bracket_mV'][0]} to "
             f"{result['bracket_mV'][1]} mV:"]
    for skipped in result.get("unjudged", []):
        lines.append(f"  {skipped['millivolts']} mV not judged: {skipped['reason']}")
    for trial in result["trials"]:
        how = ("captures" if trial["captures"] else "does not capture") + (f" ({trial['reason']})" if trial.get("reason") else "")
        delays = (f", clock to output {trial['rise_s'] * 1e9:.4g} / {trial['fall_s'] * 1e9:.4g} ns"
                  if trial.get("rise_s") is not None else "")
        lines.append(f"  {trial['millivolts']} mV: slowest slew {trial['slowest_s'] * 1e9:.4g} ns, {how}{delays}")
    lines.append(f"floor {result['floor_V']:.2f} V ({result['corner']}), {result['cpu_s']:.1f} CPU-s")
    return "\n".join(lines)
