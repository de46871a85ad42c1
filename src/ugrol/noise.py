"""ugrol noise: how far one entry's searched value moves under changes to the transient that should not matter.

Each point is searched once with the deck's settings and once under each variant: the largest time step 1 % shorter
and 1 % longer, and the transient ended one largest step later. Every search stops at RESOLUTION of the search
tolerance, so that the spread is the boundary's own movement and not where a bisection happened to stop. A spread
over the search tolerance would let proof 1's margin of twice the tolerance be spent by noise alone.
"""

import math

from . import UgrolError
from .method import DEFINITIONS, PHASES, deck_settings

RESOLUTION = 0.1  # noise searches stop at this share of the search tolerance


def middle_point(index):
    """(related_pin_transition, constrained_pin_transition) at the middle of a table's index (index_1, index_2, ...)."""
    return index[0][len(index[0]) // 2], index[1][len(index[1]) // 2]


def variants(settings):
    """[(label, settings)]: the deck's settings first, then each small change."""
    return [("as set", dict(settings)),
            ("largest step -1 %", dict(settings, tmax_share=settings["tmax_share"] * 0.99)),
            ("largest step +1 %", dict(settings, tmax_share=settings["tmax_share"] * 1.01)),
            ("stop one step later", dict(settings, trail=settings["trail"] + 1))]


def spread(values):
    """Greatest less least of the values (ps); fewer than two, or one that is not a finite number, fails."""
    if len(values) < 2:
        raise UgrolError(f"a spread needs two values or more, got {len(values)}")
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise UgrolError(f"value {value!r} is not a finite number")
    return max(values) - min(values)


def judge(values, tol_ps):
    """{"values_ps", "spread_ps", "tol_ps", "ok"} of one definition at one point: ok when the spread is at most the
    search tolerance."""
    if not (isinstance(tol_ps, (int, float)) and math.isfinite(tol_ps) and tol_ps > 0):
        raise UgrolError(f"search tolerance {tol_ps!r} ps is not a positive number")
    width = spread(list(values.values()))
    return {"values_ps": dict(values), "spread_ps": width, "tol_ps": tol_ps, "ok": width <= tol_ps}


def measure(search, kit, cell, corner, arc, edge, work, timescale, points, settings=None, label="noise"):
    """{"settings", "points": [{"related_s", "constrained_s", "goal": judged, "pushout": judged}], "decks", "cpu_s",
    "ok"}: every point searched from a whole-window sweep under each variant of settings (the band's by default).
    search is the constraint search (characterise._search). The tolerance judged against is the search tolerance
    of the deck's own settings at that point."""
    if not points:
        raise UgrolError("no point to measure the noise at")
    base = deck_settings(corner.vdd, settings)
    entries = [(0, k, x, y, dict(PHASES)) for k, (x, y) in enumerate(points)]
    found, decks, cpu = {}, [], 0.0
    for k, (name, variant) in enumerate(variants(base)):
        result, seconds, deck = search(kit, cell, corner, arc, edge, work, f"{label}{k}", entries, timescale,
                                       settings=variant, resolution=RESOLUTION)
        found[name] = result
        decks.append({"deck": deck, "variant": name, "settings": variant, "cpu_s": seconds})
        cpu += seconds
    records = []
    for k, (x, y) in enumerate(points):
        tol = found["as set"][0, k]["tol_ps"] / RESOLUTION
        record = {"related_s": x, "constrained_s": y}
        for definition in DEFINITIONS:
            record[definition] = judge({name: result[0, k][f"{definition}_ps"] for name, result in found.items()}, tol)
        records.append(record)
    return {"settings": base, "points": records, "decks": decks, "cpu_s": cpu,
            "ok": all(record[d]["ok"] for record in records for d in DEFINITIONS)}


def text(result, name=""):
    """The printout: each point's values under every variant, the spread and the search tolerance."""
    settings = result["settings"]
    lines = [f"{name}noise at reltol {settings['reltol']:g}, trtol {settings['trtol']:g}, largest step "
             f"{settings['tmax_share']:g} reference delays, {settings['trail']} step(s) past the stop time; searches "
             f"stop at {RESOLUTION:g} of the search tolerance"]
    for record in result["points"]:
        for definition in DEFINITIONS:
            got = record[definition]
            values = ", ".join(f"{label} {value:.3f}" for label, value in got["values_ps"].items())
            verdict = "within" if got["ok"] else "OVER"
            lines.append(f"  ({record['related_s'] * 1e12:.1f} ps, {record['constrained_s'] * 1e12:.1f} ps) {definition}: "
                         f"spread {got['spread_ps']:.3f} ps, {verdict} the search tolerance {got['tol_ps']:.3f} ps "
                         f"({values} ps)")
    lines.append(f"  {result['cpu_s']:.1f} CPU-s in {len(result['decks'])} decks")
    return "\n".join(lines)
