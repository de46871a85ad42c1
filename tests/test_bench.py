"""The bench's figures: the bisection floor against a hand calculation, the block, the summary, the comparison of two
trees and the committed figures file (no ngspice)."""

import math

import pytest

from ugrol import UgrolError, bench


def test_floor_against_a_hand_calculation():
    # run r13's entry (255 ps, 316.25 ps) at tt_025C_1v80: a guided sweep's bracket of 13.2241 ps and a tolerance of
    # 0.365357 ps. 13.2241 / 0.365357 = 36.195, and 36.195 = 2^5 x 1.1311, so log2 = 5 + log2(1.1311) = 5.1777.
    assert bench.floor(13.2241, 0.365357) == pytest.approx(5.1777, abs=1e-4)
    # just at and just past one halving
    assert bench.floor(0.4, 0.4) == 0.0
    assert bench.floor(0.8001, 0.4) == pytest.approx(1.0, abs=1e-3) and bench.floor(0.8001, 0.4) > 1.0


@pytest.mark.parametrize("bracket,tol", [(0.0, 0.4), (13.0, 0.0), (-1.0, 0.4), (math.nan, 0.4), (13.0, None)])
def test_floor_of_a_bad_bracket_or_tolerance_fails(bracket, tol):
    with pytest.raises(UgrolError):
        bench.floor(bracket, tol)


def test_the_middle_block_of_an_index():
    assert bench.middle([1, 2, 3, 4, 5, 6, 7]) == [3, 4, 5]
    assert bench.middle(list(range(14))) == [5, 6, 7]
    assert bench.middle([1, 2, 3]) == [1, 2, 3]
    with pytest.raises(UgrolError):
        bench.middle([1, 2])


def entry(x, y, goal, pushout, trials=20, tol=0.4, bracket=12.8):
    return {"related_s": x, "constrained_s": y, "goal_ps": goal, "pushout_ps": pushout, "trials": trials, "tol_ps": tol,
            "goal_trials": 6, "pushout_trials": 7, "goal_bracket_ps": bracket, "pushout_bracket_ps": bracket * 2}


def test_summary_of_a_result():
    result = {"corner": "c", "decks": [{"cpu_s": 30.0}, {"cpu_s": 10.0}], "model_cpu_s": 0.4,
              "entries": [entry(1e-10, 1e-10, 5, 9, trials=20), entry(2e-10, 1e-10, 6, 10, trials=24)]}
    got = bench.summarise(result)
    assert got["entries"] == 2 and got["cpu_s_entry"] == 20.0 and got["trials_entry"] == 22.0
    assert got["floor_goal"] == pytest.approx(5.0) and got["floor_pushout"] == pytest.approx(6.0)
    assert got["bisection_goal"] == 6 and got["bisection_pushout"] == 7


def test_summary_without_entries_or_a_model_load_figure_fails():
    with pytest.raises(UgrolError):
        bench.summarise({"corner": "c", "decks": [], "entries": [], "model_cpu_s": 0.4})
    with pytest.raises(UgrolError, match="model-load"):
        bench.summarise({"corner": "c", "decks": [{"cpu_s": 1.0}], "entries": [entry(1e-10, 1e-10, 5, 9)]})


@pytest.mark.parametrize("order", [0, 1])
def test_comparison_finds_the_largest_difference_in_either_order(order):
    a = {"entries": [entry(1e-10, 1e-10, 5.0, 9.0), entry(2e-10, 1e-10, 6.0, 10.0)]}
    b = {"entries": [entry(1e-10, 1e-10, 5.1, 9.5), entry(2e-10, 1e-10, 6.3, 10.1)]}
    first, second = (a, b) if order == 0 else (b, a)
    got = bench.compare(first, second)
    worst, where, over = got["goal"]
    assert worst == pytest.approx(0.3) and where[0] == pytest.approx(200.0) and over == 0
    worst, where, over = got["pushout"]
    assert worst == pytest.approx(0.5) and where[0] == pytest.approx(100.0) and over == 1


def test_comparison_of_different_points_fails():
    a = {"entries": [entry(1e-10, 1e-10, 5.0, 9.0)]}
    b = {"entries": [entry(1e-10, 2e-10, 5.0, 9.0)]}
    with pytest.raises(UgrolError):
        bench.compare(a, b)


def test_committed_figures_file(tmp_path):
    path = tmp_path / "figures.csv"
    assert bench.last_figures(path) == {}
    header = ",".join(bench.COLUMNS)
    row = "l1,abc,b1,current,tt_025C_1v80,14,2.5,24.0,5.1,5.2,6.0,6.1,6.9"
    older = "l0,abd,b0,current,tt_025C_1v80,14,5.0,24.0,5.1,5.2,6.0,6.1,6.9"
    path.write_text(f"# comment\n{header}\n{older}\n{row}\n")
    assert bench.last_figures(path)["tt_025C_1v80"]["landing"] == "l1"
    path.write_text(f"{header}\n{row.rsplit(',', 1)[0]}\n")
    with pytest.raises(UgrolError, match="garbled"):
        bench.last_figures(path)
