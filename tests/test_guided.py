"""Guided sweeps of the constraint deck, judged from a recorded log.

tests/cases/guided_hold_fall_grid.txt holds the keyword lines of one deck run (decks/constraint.sp, run in this
project on sky130_fd_sc_hd__dfxtp_1 hold_rising fall_constraint, tt_025C_1v80, the kit's 3 x 3 grid, guide 2 on
every entry, five points a guided sweep). Entry (0, 0) has no neighbour and sweeps the whole window; (0, 1) and
(1, 0) are guided by one neighbour, (0, 2) and (2, 0) by two extrapolated along their axis, and the four others by
the parallelogram of the entries to their left, above and above-left. Entry (0, 1) found no single change and was
widened to the full sweep. The log was recorded before the search tolerance was held under 0.4 ps, so the test's
criteria carry the tolerance of that time (no ceiling below 1 ps).
"""

from pathlib import Path

import pytest

from ugrol import UgrolError, search

LOG = (Path(__file__).parent / "cases" / "guided_hold_fall_grid.txt").read_text()
CRITERIA = search.Criteria(vth=0.9, sense=1, pushk=1.1, vdd=1.8, tolabs=0.2, tolrel=1e-3, tolmax=1.0, nsweep=24,
                           capmargin=24,
                           nguide=5, gshare=0.1, gnear=0.015)
INDEX = (10e-12, 500e-12, 1500e-12)
PLAN = [(i, j, INDEX[i], INDEX[j], 2, 0.0, 0.0) for i in range(3) for j in range(3)]


def test_recorded_guided_log_passes():
    found = search.check_table(LOG, CRITERIA, (3, 3), PLAN)
    assert [found[0, j]["guided"] for j in range(3)] == [False, True, True]
    assert all(found[i, j]["guided"] for i in range(1, 3) for j in range(3))
    assert [key for key, entry in found.items() if entry["widened"]] == [(0, 1)]
    assert len(found[0, 1]["sweep"]) == 5 + 24 and len(found[0, 2]["sweep"]) == 5
    assert found[0, 0]["goal_ps"] == pytest.approx(-74.91, abs=0.5)


def test_guesses_follow_the_neighbours():
    log = search.parse(LOG)
    guesses = search.guesses(PLAN, log)

    def found(i, j, d=0):
        return log.results[i, j, ("goal", "pushout")[d]]

    assert guesses[0, 0] is None
    # one neighbour: its values, extrapolated guesses' reach
    assert guesses[0, 1] == (found(0, 0), found(0, 0, 1), False)
    assert guesses[1, 0] == (found(0, 0), found(0, 0, 1), False)
    # two along the row, along constrained_pin_transition; two down the first column, along related_pin_transition
    share = (1500 - 500) / (500 - 10)
    assert guesses[0, 2][0] == pytest.approx(found(0, 1) + (found(0, 1) - found(0, 0)) * share)
    assert guesses[2, 0][1] == pytest.approx(found(1, 0, 1) + (found(1, 0, 1) - found(0, 0, 1)) * share)
    assert not guesses[0, 2][2] and not guesses[2, 0][2]
    # the parallelogram, a near guess
    assert guesses[2, 1][0] == pytest.approx(found(2, 0) + found(1, 1) - found(1, 0))
    assert guesses[1, 2][1] == pytest.approx(found(1, 1, 1) + found(0, 2, 1) - found(0, 1, 1))
    assert guesses[1, 1][2] and guesses[2, 2][2]


def test_a_neighbour_without_both_results_guides_nothing():
    log = search.parse(LOG)
    del log.results[0, 0, "pushout"]
    guesses = search.guesses(PLAN, log)
    assert guesses[0, 1] is None and guesses[1, 0] is None
    # without the above-left entry, (1, 1) takes its left neighbour alone
    assert guesses[1, 1] == (log.results[1, 0, "goal"], log.results[1, 0, "pushout"], False)


def test_guided_window_reaches_by_the_guess_kind():
    # w 1000 ps, guesses -100 and -60 ps: half 20 ps plus 15 ps near, 100 ps extrapolated; five points
    assert search.guided_window((-100.0, -60.0, True), 1000.0, CRITERIA) == pytest.approx((-115.0, 17.5))
    assert search.guided_window((-60.0, -100.0, False), 1000.0, CRITERIA) == pytest.approx((-200.0, 60.0))


def test_a_near_guess_swept_as_extrapolated_fails():
    log = search.parse(LOG)
    guess = search.guesses(PLAN, log)[1, 1]
    w = float(next(line for line in LOG.splitlines() if line.startswith("REFERENCE 1 1 ")).split("w=")[1])
    lo, step = search.guided_window(guess[:2] + (False,), w, CRITERIA)
    printed = next(line for line in LOG.splitlines() if line.startswith("GUIDE 1 1 "))
    text = LOG.replace(printed, f"GUIDE 1 1 lo={lo:.6g} step={step:.6g} count=5")
    with pytest.raises(UgrolError, match="GUIDE"):
        search.check_table(text, CRITERIA, (3, 3), PLAN)


def test_a_guide_line_off_its_guess_fails():
    text = LOG.replace("GUIDE 0 2 lo=-1016.78", "GUIDE 0 2 lo=-1006.78")
    with pytest.raises(UgrolError, match="GUIDE"):
        search.check_table(text, CRITERIA, (3, 3), PLAN)


def test_a_missing_widen_line_fails():
    text = LOG.replace("WIDEN 0 1 goal changes=0 pushout changes=0\n", "")
    with pytest.raises(UgrolError, match="sweep trials"):
        search.check_table(text, CRITERIA, (3, 3), PLAN)


def test_a_guided_sweep_without_a_guess_fails():
    unguided = [(i, j, sc, sd, 0, 0.0, 0.0) for i, j, sc, sd, _, _, _ in PLAN]
    with pytest.raises(UgrolError, match="no guess"):
        search.check_table(LOG, CRITERIA, (3, 3), unguided)


def test_a_missing_guide_line_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("GUIDE 2 2 "))
    with pytest.raises(UgrolError, match="GUIDE line is missing"):
        search.check_table(text, CRITERIA, (3, 3), PLAN)


@pytest.mark.parametrize("line", ["GUIDE 0 1 lo=x step=1 count=5", "WIDEN 0 1 goal changes=0"])
def test_garbled_guide_lines_fail(line):
    with pytest.raises(UgrolError, match="garbled"):
        search.parse(LOG + "\n" + line)


def test_an_unknown_guide_fails():
    with pytest.raises(UgrolError, match="guide 3"):
        search.guesses([(0, 0, 10e-12, 10e-12, 3, 0.0, 0.0)], search.parse(LOG))
