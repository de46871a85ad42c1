"""Holding arcs (removal_rising): the search's judge and proof 1's judge over the window, just past each limit."""

import pytest

from ugrol import UgrolError, cells, search, verify

VDD, VTH = 1.8, 0.9  # V
REF = 370.891  # ps, the relaxed CLK to Q of sky130_fd_sc_hd__dfrtp_4 at 10 ps / 10 ps, tt_025C_1v80 (a dev run)
HELD = search.Criteria(vth=VTH, sense=1, pushk=1.1, vdd=VDD, nsweep=24, holding=True, refsign=-1, glitch=0.1)


def held(pk, dat=211.0, phase="SWEEP", goal=None, push=None, win=None, q=None):
    """A removal trial: RESET_B crosses dat ps after CLK, Q (cleared) reaches pk V at most in the window and crosses
    the threshold at q ps (None: never)."""
    win = max(2 * REF, dat + 2 * REF) if win is None else win
    t = search.Trial(0, 0, phase, 0, dat, ck=0.0, dat=dat, v0=0.0, q=q, samp=2 * REF, vs=0.0, gm=-VTH, ref=REF,
                     pm=None, end=win + 0.5 * REF, pk=pk, win=win)
    t.goal = int(pk < VTH and q is None) if goal is None else goal
    t.push = int(pk < VTH and q is None and pk <= 0.1 * VDD) if push is None else push
    t.line = "TRIAL (built in the test)"
    return t


def test_removal_is_a_holding_arc_in_mode_3_with_rise_constraint_only():
    arc = next(a for a in cells.cell("dfrtp_4").constraints if a.timing_type == "removal_rising")
    assert (arc.holding, arc.mode, arc.edges, arc.capture) == (True, 3, ("rise",), {"rise": 0})
    recovery = next(a for a in cells.cell("dfrtp_4").constraints if a.timing_type == "recovery_rising")
    assert (recovery.holding, recovery.mode, recovery.edges) == (False, 1, ("rise",))
    with pytest.raises(UgrolError, match="no fall_constraint"):
        arc.levels("fall")


# ---- the search's judge

@pytest.mark.parametrize("pk, goal", [(0.89, True), (0.91, False)])
def test_search_goal_just_inside_and_outside_the_threshold(pk, goal):
    assert search.judge(held(pk), HELD)[0] is goal


@pytest.mark.parametrize("pk, push", [(0.179, True), (0.181, False)])  # 0.1 x 1.8 V = 0.18 V from the 0 V rail
def test_search_pushout_just_inside_and_outside_the_glitch_bound(pk, push):
    assert search.judge(held(pk), HELD) == (True, push)


def test_search_window_reaches_past_a_late_release():
    # RESET_B crosses 500 ps after CLK: the window ends 2 x REF after its ramp's end, at least after its crossing
    assert search.judge(held(0.0, dat=500.0), HELD) == (True, True)
    assert search.judge(held(0.0, dat=500.0, win=500.0 + 2 * REF + 1875.0), HELD) == (True, True)
    with pytest.raises(UgrolError, match="window ends"):
        search.judge(held(0.0, dat=500.0, win=2 * REF), HELD)
    with pytest.raises(UgrolError, match="window ends"):
        search.judge(held(0.0, dat=500.0, win=500.0 + 2 * REF - 0.1), HELD)


def test_search_a_late_flip_after_the_window_fails():
    # seen in a single-entry search at tt_040C_0v90 (170 ps / 170 ps): Q held through the window, then rose later
    assert search.judge(held(0.0, dat=500.0, q=500.0 + 2 * REF + 100.0), HELD) == (False, False)
    with pytest.raises(UgrolError, match="contradicts"):
        search._rejudge(held(0.0, dat=500.0, q=500.0 + 2 * REF + 100.0, goal=1, push=1), HELD)


def test_search_reference_trials_are_judged_as_captures():
    t = held(0.0, phase="REF")
    t.vs, t.q, t.gm, t.pm, t.goal, t.push = 1.79, 420.0, 0.89, 1.1 * REF - 420.0, 1, 0
    assert search.judge(t, HELD) == (True, False)


def test_search_holding_trial_without_its_extreme_fails():
    t = held(0.0)
    t.pk = None
    with pytest.raises(UgrolError, match="holding trial"):
        search.judge(t, HELD)


def test_search_contradicting_deck_verdict_fails():
    with pytest.raises(UgrolError, match="contradicts"):
        search._rejudge(held(0.95, goal=1, push=0), HELD)


# ---- proof 1's judge

def verify_trial(pk, dat=211.0, win=None, q="ABSENT"):
    end = max(2 * REF, dat + 2 * REF) if win is None else win
    line = (f"VERIFY 0 0 INSIDE off={dat} ck=0 dat={dat} v0=0.0001 q={q} samp={2 * REF} vs=0.0001 "
            f"end={end + 100} stop={end + 100} pk={pk} win={end}")
    log = verify.parse(line)
    assert not log.faults, log.faults
    return log.trials[0, 0, "INSIDE"]


def criteria(definition):
    return verify.Criteria(definition, "removal", VDD, VTH, 1, holding=True)


@pytest.mark.parametrize("pk, passed", [(0.899999, True), (0.9, False), (0.900001, False)])
def test_proof1_goal_just_inside_and_outside_the_threshold(pk, passed):
    verdict, note = verify.judge(verify_trial(pk), criteria("goal"), REF)
    assert verdict is passed, note


@pytest.mark.parametrize("pk, passed", [(0.179999, True), (0.180001, False)])
def test_proof1_pushout_just_inside_and_outside_the_glitch_bound(pk, passed):
    verdict, note = verify.judge(verify_trial(pk), criteria("pushout"), REF)
    assert verdict is passed, note
    assert verify.judge(verify_trial(pk), criteria("goal"), REF)[0] is True


@pytest.mark.parametrize("definition", ["goal", "pushout"])
def test_proof1_a_late_flip_after_the_window_fails(definition):
    end = 211.0 + 2 * REF
    verdict, note = verify.judge(verify_trial(0.0, q=end + 50.0), criteria(definition), REF)
    assert verdict is False and "crossed" in note


def test_proof1_absent_extreme_or_a_short_window_gives_no_verdict():
    line = (f"VERIFY 0 0 INSIDE off=211 ck=0 dat=211 v0=0.0001 q=ABSENT samp={2 * REF} vs=0.0001 "
            f"end=1000 stop=1000 pk=ABSENT win=ABSENT")
    assert verify.judge(verify.parse(line).trials[0, 0, "INSIDE"], criteria("goal"), REF)[0] is None
    assert verify.judge(verify_trial(0.0, win=2 * REF), criteria("goal"), REF)[0] is None


def test_proof1_relaxed_trial_before_the_clock_is_judged_as_a_capture():
    # the relaxed trials release RESET_B a window before CLK; without a reference delay the capture is judged
    line = f"VERIFY 0 0 RELAXED off=-400 ck=0 dat=-400 v0=0.0001 q=380 samp=760 vs=1.79 end=900 stop=900 pk=ABSENT win=ABSENT"
    verdict, note = verify.judge(verify.parse(line).trials[0, 0, "RELAXED"], criteria("goal"))
    assert verdict is True, note
