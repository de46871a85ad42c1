"""Guided sweeps of the constraint deck, judged from a recorded log.

tests/cases/guided_hold_fall_grid.txt holds the result lines of one deck run (decks/constraint.sp, run in this
project on sky130_fd_sc_hd__dfxtp_1 hold_rising fall_constraint, tt_025C_1v80, the kit's 3 x 3 grid, guide 2 on
every entry). Entries (0, 1) and (1, 1) were guided by their row's first entry alone, found no single change and
were widened to the full sweep.
"""

from pathlib import Path

import pytest

from ugrol import UgrolError, search

LOG = (Path(__file__).parent / "cases" / "guided_hold_fall_grid.txt").read_text()
CRITERIA = search.Criteria(vth=0.9, sense=1, pushk=1.1, vdd=1.8, tolabs=0.2, tolrel=1e-3, nsweep=24, cap=40,
                           nguide=8, gshare=0.1)
INDEX = (10e-12, 500e-12, 1500e-12)
PLAN = [(i, j, INDEX[j], 2, 0.0, 0.0) for i in range(3) for j in range(3)]


def test_recorded_guided_log_passes():
    found = search.check_table(LOG, CRITERIA, (3, 3), PLAN)
    assert [found[0, j]["guided"] for j in range(3)] == [False, True, True]
    assert found[0, 1]["widened"] and found[1, 1]["widened"] and not found[2, 1]["widened"]
    assert len(found[0, 1]["sweep"]) == 8 + 24 and len(found[0, 2]["sweep"]) == 8
    assert found[0, 0]["goal_ps"] == pytest.approx(-74.91, abs=0.5)


def test_guesses_follow_the_row_and_extrapolate():
    log = search.parse(LOG)
    guesses = search.guesses(PLAN, log)
    assert guesses[0, 0] is None and guesses[1, 0] is None
    g0, g1 = log.results[0, 0, "goal"], log.results[0, 1, "goal"]
    assert guesses[0, 1][0] == g0
    share = (1500 - 500) / (500 - 10)
    assert guesses[0, 2][0] == pytest.approx(g1 + (g1 - g0) * share)


def test_a_guide_line_off_its_guess_fails():
    text = LOG.replace("GUIDE 0 2 lo=-1016.78", "GUIDE 0 2 lo=-1006.78")
    with pytest.raises(UgrolError, match="GUIDE"):
        search.check_table(text, CRITERIA, (3, 3), PLAN)


def test_a_missing_widen_line_fails():
    text = LOG.replace("WIDEN 0 1 goal changes=0 pushout changes=0\n", "")
    with pytest.raises(UgrolError, match="sweep trials"):
        search.check_table(text, CRITERIA, (3, 3), PLAN)


def test_a_guided_sweep_without_a_guess_fails():
    unguided = [(i, j, sd, 0, 0.0, 0.0) for i, j, sd, _, _, _ in PLAN]
    with pytest.raises(UgrolError, match="no guess"):
        search.check_table(LOG, CRITERIA, (3, 3), unguided)


def test_a_missing_guide_line_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith("GUIDE 2 2 "))
    with pytest.raises(UgrolError, match="GUIDE line is missing"):
        search.check_table(text, CRITERIA, (3, 3), PLAN)


@pytest.mark.parametrize("line", ["GUIDE 0 1 lo=x step=1 count=8", "WIDEN 0 1 goal changes=0"])
def test_garbled_guide_lines_fail(line):
    with pytest.raises(UgrolError, match="garbled"):
        search.parse(LOG + "\n" + line)


def test_an_unknown_guide_fails():
    with pytest.raises(UgrolError, match="guide 3"):
        search.guesses([(0, 0, 10e-12, 3, 0.0, 0.0)], search.parse(LOG))
