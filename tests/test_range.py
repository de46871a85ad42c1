"""The range rule: bands of supply, tables cut at candidate tops, and the top each cell keeps."""

import pytest

from ugrol import UgrolError, cells, grids

TOPS = [36.4e-9, 24.3e-9, 12.1e-9, 6.2e-9]  # s, highest first


def verdicts(**tables):
    return {name: dict(zip(TOPS, verdict.split())) for name, verdict in tables.items()}


def test_bands_follow_the_stated_rule():
    assert cells.band_of(1.80) == "1v80" and cells.band_of(1.95) == "1v80"
    assert cells.band_of(1.79) == "0v90" and cells.band_of(0.90) == "0v90"
    assert cells.band_of(0.89) == "0v70" and cells.band_of(0.70) == "0v70" and cells.band_of(0.57) == "0v70"
    assert cells.band_of(1.20) == "0v90"


def test_every_top_is_at_or_above_four_stage_slews():
    stage_1v80 = 48.3e-12  # s, the reference inverter stage at tt_025C_1v80 (grid job of run r12)
    tops = cells.BANDS["0v90"]["tops"]
    assert list(tops) == sorted(tops, reverse=True)
    assert min(tops) >= grids.LOWEST_TOP * stage_1v80


def test_band_facts_leave_out_tops_under_four_stage_slews():
    facts = grids.band_facts(0.9, 24.28, 1.173e-9)
    assert facts["band"] == "0v90" and facts["points"] == cells.BANDS["0v90"]["points"]
    assert facts["tops_s"] == pytest.approx([t * 24.28 for t in cells.BANDS["0v90"]["tops"]], rel=1e-12, abs=0)
    # a stage slew just past a quarter of the lowest top drops that top
    lowest = cells.BANDS["0v90"]["tops"][-1] * 24.28
    assert len(grids.band_facts(0.9, 24.28, lowest / 4 * 1.001)["tops_s"]) == len(facts["tops_s"]) - 1
    assert len(grids.band_facts(0.9, 24.28, lowest / 4 * 0.999)["tops_s"]) == len(facts["tops_s"])
    with pytest.raises(UgrolError):
        grids.band_facts(0.9, 24.28, None)
    assert grids.band_facts(1.8, 1.0, None)["tops_s"] == []


def test_a_table_that_misses_at_the_lowest_top_is_left_out_and_pulls_nothing_down():
    top, left = grids.choose_range(verdicts(a="pass pass pass pass", b="last last last last"), TOPS)
    assert top == TOPS[0] and left == {"b": TOPS[-1]}


def test_last_interval_misses_lower_the_top():
    top, left = grids.choose_range(verdicts(a="last pass pass pass", b="last last pass pass"), TOPS)
    assert top == TOPS[2] and left == {}
    top, left = grids.choose_range(verdicts(a="last pass pass pass", b="pass pass pass pass"), TOPS)
    assert top == TOPS[1] and left == {}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_top_is_the_highest_at_which_every_remaining_table_proves(order):
    # a misses at the two highest tops, b at the highest only: the top is the third whichever comes first
    found = verdicts(a="interior last pass pass", b="last pass pass pass")
    top, left = grids.choose_range({name: found[name] for name in order}, TOPS)
    assert top == TOPS[2] and left == {}


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_a_table_left_out_at_the_lowest_top_does_not_hold_the_others_down(order):
    # run r12 at tt_025C_0v90, goal library: two tables miss at the lowest top, two prove from the third
    found = verdicts(a="interior last pass pass", b="last last last interior", c="interior last pass pass")
    top, left = grids.choose_range({name: found[name] for name in order}, TOPS)
    assert top == TOPS[2] and left == {"b": TOPS[-1]}


def test_every_table_left_out_keeps_the_highest_top():
    top, left = grids.choose_range(verdicts(a="last last last last", b="pass pass pass interior"), TOPS)
    assert left == {"a": TOPS[-1], "b": TOPS[-1]} and top == TOPS[0]


def test_no_verdict_or_an_unknown_one_fails():
    with pytest.raises(UgrolError):
        grids.choose_range({"a": {TOPS[0]: "pass"}}, TOPS)
    with pytest.raises(UgrolError):
        grids.choose_range(verdicts(a="pass pass maybe pass"), TOPS)
    with pytest.raises(UgrolError):
        grids.choose_range(verdicts(a="pass pass pass pass"), [])


# ---- tables cut at a top

INDEX_1 = [1.0, 2.0, 4.0, 7.0, 11.0]
INDEX_2 = [1.0, 3.0, 4.0, 7.0, 12.0]


def test_cut_keeps_the_points_up_to_the_top():
    assert grids.cut(INDEX_1, INDEX_2, 7.0) == ([1.0, 2.0, 4.0, 7.0], [1.0, 3.0, 4.0, 7.0])
    assert grids.cut(INDEX_1, INDEX_2, 4.0 * (1 + 1e-8)) == ([1.0, 2.0, 4.0], [1.0, 3.0, 4.0])
    with pytest.raises(UgrolError):
        grids.cut(INDEX_1, INDEX_2, 11.0)  # not a point of INDEX_2
    with pytest.raises(UgrolError):
        grids.cut(INDEX_1, INDEX_2, 5.0)


def test_range_points_add_the_last_cell_of_each_cut_table():
    extra = grids.range_points(INDEX_1, INDEX_2, [7.0, 4.0])
    # the second point (0.65, 0.35) of the last cell of the 4 x 4 and the 3 x 3 cut tables
    assert extra == [(4.0 + 0.65 * 3.0, 4.0 + 0.35 * 3.0), (2.0 + 0.65 * 2.0, 3.0 + 0.35 * 1.0)]
    whole = {(x, y) for _, _, x, y in grids.proof_points(INDEX_1, INDEX_2)}
    assert not whole & set(extra)


def plane(x, y):
    return 3.0 * x - 2.0 * y + 0.5 * x * y  # bilinear, so a bilinear table of it is exact between its points


def table_of(function):
    return {"index_1": INDEX_1, "index_2": INDEX_2, "values": [[function(x, y) for y in INDEX_2] for x in INDEX_1]}


def test_top_verdict_passes_an_exact_table():
    verdict, worst = grids.top_verdict(INDEX_1, INDEX_2, 7.0, plane, table_of(plane))
    assert verdict == "pass" and (worst["rows"], worst["columns"]) == (4, 4) and len(worst["points"]) == 9 + 1


@pytest.mark.parametrize("shift,verdict", [(1.99, "pass"), (2.01, "last")])
def test_top_verdict_just_inside_and_past_the_limit_in_the_last_cell(shift, verdict):
    # 2 units over the bilinear value at the last cell's points: with values near zero the 2 ps floor (2e-12 s)
    # decides, so the table is in ps-sized units scaled to s
    def direct(x, y):
        value = plane(x, y) * 1e-15
        return value + shift * 1e-12 if x > 4.0 and y > 4.0 else value

    table = table_of(lambda x, y: plane(x, y) * 1e-15)
    assert grids.top_verdict(INDEX_1, INDEX_2, 7.0, direct, table)[0] == verdict


def test_top_verdict_tells_an_inside_miss_from_a_last_interval_one():
    def direct(x, y):
        return plane(x, y) * 1e-15 + (5e-12 if x < 2.0 and y < 3.0 else 0.0)

    table = table_of(lambda x, y: plane(x, y) * 1e-15)
    assert grids.top_verdict(INDEX_1, INDEX_2, 7.0, direct, table)[0] == "interior"
    assert grids.top_verdict(INDEX_1, INDEX_2, 4.0, direct, table)[0] == "interior"


def test_top_verdict_needs_a_search_at_every_point():
    def direct(x, y):
        raise UgrolError(f"no search at ({x}, {y})")

    with pytest.raises(UgrolError):
        grids.top_verdict(INDEX_1, INDEX_2, 7.0, direct, table_of(plane))


# ---- the range job, on made-up job results (the decks it would run are replaced)

def _job(name, verdicts_by_definition, tops, index):
    pin, rest = name.split("_", 1)
    timing_type, edge = rest.rsplit("_", 1)
    ranges = {}
    for definition, verdict in verdicts_by_definition.items():
        ranges[definition] = {f"{top:.6e}": {"top_s": top, "verdict": v,
                                             "worst": {"error_s": 3e-12, "limit_s": 2e-12, "related_s": top / 2,
                                                       "constrained_s": top / 2, "rows": 3, "columns": 3,
                                                       "points": [{"related_s": 1.0, "constrained_s": 1.0,
                                                                   "direct_s": 0.0}]}}
                              for top, v in zip(tops, verdict.split())}
    values = [[(i + 1) * 1e-12 + j * 1e-13 for j in range(len(index))] for i in range(len(index))]
    return {"kind": "constraint", "pin": pin, "timing_type": timing_type, "edge": edge, "index_1": index,
            "index_2": index, "ranges": ranges, "worst": {"goal": values, "pushout": values}}


def test_range_job_keeps_each_definitions_top_and_judges_a_lone_table_again(tmp_path, monkeypatch):
    import json

    from ugrol import characterise
    from ugrol.corner import Corner

    cell, corner = cells.cell("dfxtp_1"), Corner.parse("tt_025C_0v90")
    tops = [4e-9, 2e-9, 1e-9]
    index = [0.1e-9, 1e-9, 2e-9, 4e-9]
    folder = tmp_path / "run"
    (folder / "jobs").mkdir(parents=True)
    plan = {"D_setup_rising_rise": {"goal": "pass pass pass", "pushout": "last pass pass"},
            "D_setup_rising_fall": {"goal": "pass pass pass", "pushout": "pass pass pass"},
            "D_hold_rising_rise": {"goal": "interior pass pass", "pushout": "pass pass pass"},
            "D_hold_rising_fall": {"goal": "pass pass pass", "pushout": "pass pass last"}}
    for name, by_definition in plan.items():
        job = _job(name, by_definition, tops, index)
        (folder / "jobs" / f"{cell.name}.{corner.name}.{name}.json").write_text(json.dumps(job))
    loads = [1e-15, 5e-15, 20e-15]
    slews = [0.1e-9, 1e-9, 2e-9, 4e-9, 8e-9]
    transition = [[1e-9 + 0.5e-9 * k + 0.1e-9 * n for k in range(3)] for n in range(5)]
    delay = {"kind": "delay", "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": slews,
             "index_2": loads, "tables": {form: transition for form in characterise.FORMS}}
    (folder / "jobs" / f"{cell.name}.{corner.name}.CLK_Q_rising_edge.json").write_text(json.dumps(delay))
    ran = []

    def fake_delay(kit, cell, corner, arc, work, grid, timescale):
        ran.append(grid["delay"])
        return {"pin": arc.pin, "related_pin": arc.related_pin, "index_1": grid["delay"][0],
                "index_2": grid["delay"][1], "tables": {}, "cpu_s": 1.0}

    alone = []

    def fake_alone(kit, cell, corner, arc, edge, work, timescale, definition, table):
        alone.append((arc.timing_type, edge, definition, len(table["index_1"])))
        ok = arc.timing_type != "hold_rising"
        return {"error_s": 1e-12, "limit_s": 2e-12, "related_s": 1e-9, "constrained_s": 1e-9, "rows": 3,
                "columns": 3, "points": [{"related_s": 1e-9, "constrained_s": 1e-9, "direct_s": 0.0, "ok": ok}]}, 2.0

    monkeypatch.setattr(characterise, "delay_job", fake_delay)
    monkeypatch.setattr(characterise, "_proof2_alone", fake_alone)
    grid = {"band": {"band": "0v90", "points": 11, "tops_s": tops}}
    found = characterise.range_job(None, cell, corner, folder, tmp_path / "work", grid, {"delay_s": 1e-9})
    goal, pushout = found["definitions"]["goal"], found["definitions"]["pushout"]
    # goal: hold rise misses inside at the highest top and is left out there; the top stays
    def by_range(scope):
        return {name for name, out in scope["left_out"].items() if out["reason"] == "range"}

    # goal: hold rise misses inside at the highest top, so the top is the next one; nothing misses at the lowest
    assert goal["top_s"] == 2e-9 and by_range(goal) == set()
    # pushout: hold fall misses at the lowest top and is left out; setup rise's miss also lowers the top to 2 ns
    assert pushout["top_s"] == 2e-9 and by_range(pushout) == {"D_hold_rising_fall"}
    assert pushout["kept"]["D_setup_rising_rise"]["index"] == (index[:3], index[:3])
    # hold fall is kept in the goal library alone, so it is judged again guided by its own values; that stand-in
    # search misses, so it is left out there too
    assert alone == [("hold_rising", "fall", "goal", 3)]
    assert goal["left_out"]["D_hold_rising_fall"]["reason"] == "alone"
    assert set(goal["kept"]) == {"D_setup_rising_rise", "D_setup_rising_fall", "D_hold_rising_rise"}
    # max_capacitance: the worst transition over the slews up to the top, 1.0 + 0.1 n ns in row n, rising 0.5 ns a
    # load step; at 2 ns (rows 0 to 2) it is 1.2, 1.7 and 2.2 ns at 1, 5 and 20 fF, so 2 ns lies 0.6 of the way
    # from 5 to 20 fF
    for scope in (goal, pushout):
        assert scope["max_capacitance_f"]["Q"] == pytest.approx(5e-15 + 0.6 * 15e-15, rel=1e-9, abs=0)
    # one delay deck serves both libraries: slews up to the top, loads up to max_capacitance
    assert len(ran) == 1
    assert ran[0][0] == slews[:2] + [2e-9] and ran[0][1][:2] == loads[:2]
    assert ran[0][1][2] == pytest.approx(14e-15, rel=1e-9, abs=0)
