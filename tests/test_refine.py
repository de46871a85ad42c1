"""Grid refinement and proof 2 on made-up surfaces: the search is replaced by a formula, so no deck runs."""

import math

import pytest

from ugrol import UgrolError, characterise, grids
from ugrol.liberty import bilinear

PS = 1e-12


class Arc:
    pin, related_pin, timing_type, kind, output = "D", "CLK", "hold_rising", "hold", "Q"
    capture = {"fall": 1}


def fake_search(surface):
    """A stand-in for characterise._search: every entry's goal value is surface(x, y), pushout 10 ps above it."""
    calls = []

    def run(kit, cell, corner, arc, edge, work, name, entries, timescale, guides=None):
        calls.append((name, len(entries)))
        found = {(i, j): {"goal_ps": surface(x, y) / PS, "pushout_ps": surface(x, y) / PS + 10.0}
                 for i, j, x, y, _ in entries}
        return found, 1.0, f"{name}.sp"

    return run, calls


def job(monkeypatch, surface, index, refine):
    run, calls = fake_search(surface)
    return run_job(monkeypatch, run, index, refine), calls


def run_job(monkeypatch, run, index, refine):
    """constraint_job on one hold_rising fall_constraint table, with run standing in for characterise._search."""
    monkeypatch.setattr(characterise, "_search", run)
    monkeypatch.setattr(characterise, "light_load", lambda kit, cell: 0.5e-15)
    monkeypatch.setattr(characterise, "noise_probe", lambda *args: {"cpu_s": 0.0, "ok": True})
    cell = type("Cell", (), {"name": "sky130_fd_sc_hd__dfxtp_1"})()
    grid = {"tables": {"D_hold_rising_fall": (index, index, "test")}}
    corner = type("Corner", (), {"name": "tt_025C_1v80"})()
    return characterise.constraint_job(None, cell, corner, Arc(), "fall", "work", grid, {"delay_s": 300 * PS},
                                       refine=refine)


PLANE = lambda x, y: -30 * PS + 0.02 * x - 0.05 * y  # noqa: E731, bilinear everywhere
KNEE = lambda x, y: -30 * PS - 40 * PS * math.exp(-x / (60 * PS)) - 0.05 * y  # noqa: E731, bends below 100 ps
INDEX = [10 * PS, 500 * PS, 1500 * PS]


def test_bilinear_surface_needs_no_refinement(monkeypatch):
    found, _ = job(monkeypatch, PLANE, INDEX, refine=True)
    assert found["index_1"] == INDEX and found["index_2"] == INDEX
    assert len(found["refinement"]) == 1 and found["refinement"][0]["missed"] == 0
    assert not any(found["left_out"].values())
    assert len(found["proof2"]["points"]) == 5  # 4 cells and a second point in the last


def test_knee_grows_the_fast_end_and_stops_at_seven_points(monkeypatch):
    found, calls = job(monkeypatch, KNEE, INDEX, refine=True)
    # the bend below 100 ps draws the points there; index_2 grows too, as both axes gain each missed cell's midpoint
    assert found["index_1"] == pytest.approx([x * PS for x in (10, 40.625, 71.25, 132.5, 255, 500, 1500)])
    assert len(found["index_2"]) == grids.MAX_POINTS
    assert not any(found["left_out"].values())
    # every searched point once: grid, centres and proof points never repeat a search
    assert sum(n for _, n in calls) == len({(round(x, 20), round(y, 20)) for x, y in _all_points(found)})
    assert found["cpu_by_purpose_s"]["refinement"] > 0


def _all_points(found):
    points = [(x, y) for x in found["index_1"] for y in found["index_2"]]
    for round_ in found["refinement"]:
        points += [(c["related_s"], c["constrained_s"]) for c in round_["centres"]]
    points += [(p["related_s"], p["constrained_s"]) for p in found["proof2"]["points"]]
    return set(points)


def test_proof2_miss_starts_refinement_where_none_was_asked(monkeypatch):
    found, _ = job(monkeypatch, KNEE, INDEX, refine=False)
    assert found["proof2_before_refinement"] is not None
    assert not all(found["proof2_before_refinement"]["worst"][d]["ok"] for d in ("goal", "pushout"))
    assert found["refined"] and len(found["index_1"]) > 3


def test_a_table_that_misses_at_seven_points_is_left_out(monkeypatch):
    steep = lambda x, y: -30 * PS - 400 * PS * math.exp(-x / (5 * PS))  # noqa: E731
    found, _ = job(monkeypatch, steep, INDEX, refine=True)
    assert len(found["index_1"]) == grids.MAX_POINTS
    assert found["left_out"] == {"goal": True, "pushout": True}
    worst = found["proof2"]["worst"]["goal"]
    assert worst["error_s"] > worst["limit_s"] and not worst["ok"]


def job_alone(monkeypatch, shift_ps):
    """A table whose pushout misses proof 2 at every count (a step too steep for any grid) and whose goal is a
    plane; a goal search guided by the goal values alone lands shift_ps above the plane (search noise)."""
    steep = lambda x, y: 400 * PS * math.exp(-x / (5 * PS))  # noqa: E731
    calls = []

    def run(kit, cell, corner, arc, edge, work, name, entries, timescale, guides=None):
        calls.append(name)
        guides = guides or [(0, 0.0, 0.0)] * len(entries)
        found = {}
        for (i, j, x, y, _), (guide, goal, pushout) in zip(entries, guides):
            alone = guide == 1 and goal == pushout
            found[i, j] = {"goal_ps": (PLANE(x, y) + alone * shift_ps * PS) / PS,
                           "pushout_ps": (PLANE(x, y) + 10 * PS + steep(x, y)) / PS}
        return found, 1.0, f"{name}.sp"

    return run_job(monkeypatch, run, INDEX, refine=True), calls


def test_a_kept_table_is_judged_by_the_search_its_own_library_reproduces(monkeypatch):
    # the plane passes with both guides; guided by its own values alone it lands 1.5 ps off, inside 2 ps
    found, calls = job_alone(monkeypatch, 1.5)
    assert found["left_out"] == {"goal": False, "pushout": True}
    assert calls[-1].endswith("_goal")
    alone = found["proof2_alone"]
    assert alone["definition"] == "goal" and alone["worst_guided_by_both"]["error_s"] < 1e-15
    assert found["proof2"]["worst"]["goal"]["error_s"] == pytest.approx(1.5 * PS)
    assert all(p["goal"]["error_s"] == pytest.approx(1.5 * PS) for p in found["proof2"]["points"])


def test_a_kept_table_that_misses_alone_is_left_out(monkeypatch):
    # 2.5 ps off the plane where the limit is 2 ps (the values lie near -30 ps, 5 % of them is 1.5 ps)
    found, _ = job_alone(monkeypatch, 2.5)
    assert found["left_out"] == {"goal": True, "pushout": True}
    assert not found["proof2"]["worst"]["goal"]["ok"]
    assert found["proof2"]["worst"]["goal"]["error_s"] == pytest.approx(2.5 * PS)


def test_no_search_alone_when_both_tables_are_kept_or_both_left_out(monkeypatch):
    found, calls = job(monkeypatch, PLANE, INDEX, refine=True)
    assert found["proof2_alone"] is None and not any(name.endswith(("_goal", "_pushout")) for name, _ in calls)
    steep = lambda x, y: -30 * PS - 400 * PS * math.exp(-x / (5 * PS))  # noqa: E731
    found, calls = job(monkeypatch, steep, INDEX, refine=True)
    assert found["proof2_alone"] is None and found["left_out"] == {"goal": True, "pushout": True}


# ---- the points

def test_proof_points_lie_off_the_grid_and_off_the_centres():
    index_1, index_2 = [10 * PS, 500 * PS, 1500 * PS], [20 * PS, 400 * PS, 1000 * PS, 3000 * PS]
    points = grids.proof_points(index_1, index_2)
    assert len(points) == 2 * 3 + 1
    centres = {(round(x / PS, 6), round(y / PS, 6)) for _, _, x, y in grids.centres(index_1, index_2)}
    for a, b, x, y in points:
        assert index_1[a] < x < index_1[a + 1] and index_2[b] < y < index_2[b + 1]
        assert (round(x / PS, 6), round(y / PS, 6)) not in centres
    assert points[0][2:] == pytest.approx((10 * PS + 0.35 * 490 * PS, 20 * PS + 0.65 * 380 * PS))
    # the second point in the last cell swaps the shares
    assert points[-1][:2] == (1, 2) and points[-1][2:] == pytest.approx((500 * PS + 650 * PS, 1000 * PS + 700 * PS))


def test_refined_adds_the_worst_cells_midpoints_one_cell_a_step():
    index = [1.0, 2.0, 4.0, 8.0, 16.0]
    assert grids.refined(index, index, [(1.5, 0, 0), (3.0, 3, 3)]) == ([1.0, 2.0, 4.0, 8.0, 12.0, 16.0],) * 2
    assert grids.refined(index, index, [(3.0, 0, 0), (1.5, 3, 3)]) == ([1.0, 1.5, 2.0, 4.0, 8.0, 16.0],) * 2


def test_refined_stops_an_axis_at_seven_points():
    full = [1.0, 2.0, 4.0, 8.0, 16.0, 24.0, 32.0]
    short = [1.0, 2.0, 4.0]
    # the full axis keeps its seven points, the other still grows
    assert grids.refined(full, short, [(2.0, 0, 1)]) == (full, [1.0, 2.0, 3.0, 4.0])
    # the worst cell cannot grow either axis: the next one does
    assert grids.refined(full, full, [(9.0, 0, 0)]) == (full, full)
    grown = grids.refined(full, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], [(9.0, 0, 0)])
    assert grown == (full, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])


@pytest.mark.parametrize("bad", [[1.0], [1.0, 1.0], [2.0, 1.0], [1.0, float("nan")]])
def test_garbled_index_fails(bad):
    with pytest.raises(UgrolError):
        grids.centres(bad, [1.0, 2.0])
    with pytest.raises(UgrolError):
        grids.proof_points([1.0, 2.0], bad)


# ---- the judges: just inside and just past each limit

@pytest.mark.parametrize("rel,absolute", [(grids.PROOF_REL, grids.PROOF_ABS), (grids.REFINE_REL, grids.REFINE_ABS)])
def test_judge_relative_limit_at_a_large_value(rel, absolute):
    direct = 400 * PS  # rel x 400 ps lies above the absolute limit
    assert rel * direct > absolute
    assert grids.judge(direct, direct * (1 + rel * 0.999), rel, absolute)[2]
    assert not grids.judge(direct, direct * (1 + rel * 1.001), rel, absolute)[2]
    assert not grids.judge(-direct, -direct * (1 + rel * 1.001), rel, absolute)[2]


@pytest.mark.parametrize("rel,absolute", [(grids.PROOF_REL, grids.PROOF_ABS), (grids.REFINE_REL, grids.REFINE_ABS)])
def test_judge_absolute_limit_at_a_small_value(rel, absolute):
    direct = -10 * PS
    assert grids.judge(direct, direct + absolute * 0.999, rel, absolute)[2]
    assert not grids.judge(direct, direct + absolute * 1.001, rel, absolute)[2]
    assert not grids.judge(direct, direct - absolute * 1.001, rel, absolute)[2]


@pytest.mark.parametrize("bad", [None, float("nan"), "12", float("inf")])
def test_judge_refuses_a_missing_or_garbled_value(bad):
    with pytest.raises(UgrolError):
        grids.judge(bad, 1 * PS, 0.05, 2 * PS)
    with pytest.raises(UgrolError):
        grids.judge(1 * PS, bad, 0.05, 2 * PS)


def test_bilinear_against_a_hand_calculation_off_grid_and_in_the_last_interval():
    table = {"index_1": [10.0, 500.0, 1500.0], "index_2": [10.0, 200.0, 1000.0],
             "values": [[1.0, 3.0, 7.0], [2.0, 5.0, 11.0], [4.0, 13.0, 17.0]]}
    # last interval of both axes: x = 1200 (0.7 of 500..1500), y = 400 (0.25 of 200..1000)
    hand = 0.3 * 0.75 * 5.0 + 0.3 * 0.25 * 11.0 + 0.7 * 0.75 * 13.0 + 0.7 * 0.25 * 17.0
    assert bilinear(table, 1200.0, 400.0) == pytest.approx(hand, rel=1e-12)
    # first interval of both axes
    hand = 0.8 * 0.5 * 1.0 + 0.8 * 0.5 * 3.0 + 0.2 * 0.5 * 2.0 + 0.2 * 0.5 * 5.0
    assert bilinear(table, 108.0, 105.0) == pytest.approx(hand, rel=1e-12)
    # the axes swapped give another value, so a swap is caught
    assert bilinear(table, 400.0, 1200.0) != pytest.approx(bilinear(table, 1200.0, 400.0))


def test_a_seeded_job_goes_on_from_the_earlier_index_and_searches_only_what_is_new(monkeypatch):
    cell = type("Cell", (), {"name": "sky130_fd_sc_hd__dfxtp_1"})()
    corner = type("Corner", (), {"name": "tt_025C_1v80"})()
    monkeypatch.setattr(characterise, "light_load", lambda kit, cell: 0.5e-15)
    monkeypatch.setattr(characterise, "noise_probe", lambda *args: {"cpu_s": 0.0, "ok": True})

    def refined_job(points, seed=None):
        run, calls = fake_search(KNEE)
        monkeypatch.setattr(characterise, "_search", run)
        grid = {"tables": {"D_hold_rising_fall": (INDEX, INDEX, "test")}, "band": {"points": points, "tops_s": []}}
        found = characterise.constraint_job(None, cell, corner, Arc(), "fall", "work", grid, {"delay_s": 300 * PS},
                                            refine=True, seed=seed)
        return found, calls

    first, _ = refined_job(4)
    assert len(first["index_1"]) == 4 and first["refinement"][-1]["missed"]
    first |= {"run": "earlier", "cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80"}
    found, calls = refined_job(7, first)
    assert found["start"]["source"] == "the index of run earlier and its searches"
    assert found["start"]["index_1"] == first["index_1"]
    assert len(found["index_1"]) > len(first["index_1"])
    searched = sum(count for _, count in calls)
    # only the points the earlier job lacks: no deck searches the earlier grid again
    assert not any(name.endswith("_grid") for name, _ in calls)
    fresh = sum(count for _, count in refined_job(7)[1])
    assert searched < fresh
    with pytest.raises(UgrolError, match="another table or corner"):
        refined_job(7, first | {"corner": "tt_100C_1v80"})
