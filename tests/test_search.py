"""The search's judge, parser and stop rule, on recorded and edited deck lines (no ngspice)."""

import dataclasses
import re
from pathlib import Path

import pytest

from ugrol import UgrolError, search

CASES = Path(__file__).parent / "cases"
RISE = search.Criteria(vth=0.9, sense=1, pushk=1.1, vdd=1.8, nsweep=24)  # captured 1
FALL = search.Criteria(vth=0.9, sense=-1, pushk=1.1, vdd=1.8, nsweep=24)  # captured 0


def trial(vs, q, ref=300.0, samp=600.0, goal=None, push=None, criteria=RISE):
    """A trial with the deck's verdicts filled in as the deck would compute them."""
    margin = criteria.sense * (vs - criteria.vth)
    pm = None if q is None else criteria.pushk * ref - q
    start = 0.0 if criteria.sense > 0 else 1.8  # the output starts opposite the captured value
    t = search.Trial(0, 0, "SWEEP", 0, 0.0, ck=0.0, dat=0.0, v0=start, q=q, samp=samp, vs=vs, gm=margin, ref=ref, pm=pm, end=700.0)
    t.goal = int(margin > 0) if goal is None else goal
    t.push = int(margin > 0 and q is not None and pm >= 0) if push is None else push
    t.line = "TRIAL (built in the test)"
    return t


# ---- the judge just past each limit, for a captured 1 and a captured 0

@pytest.mark.parametrize("criteria,above", [(RISE, True), (FALL, False)])
def test_goal_level_just_past_the_threshold(criteria, above):
    inside = 0.9 + (0.01 if above else -0.01)
    outside = 0.9 - (0.01 if above else -0.01)
    assert search.judge(trial(inside, 200.0, criteria=criteria), criteria)[0] is True
    assert search.judge(trial(outside, 200.0, criteria=criteria), criteria)[0] is False


@pytest.mark.parametrize("criteria", [RISE, FALL])
def test_crossing_just_before_and_after_the_sample_time(criteria):
    settled = 1.8 if criteria.sense > 0 else 0.0
    short = 0.85 if criteria.sense > 0 else 0.95  # still short of the goal level at the sample time
    # A crossing 0.4 ps before the sample time leaves the output past the level at the sample time: a pass.
    assert search.judge(trial(settled if criteria.sense > 0 else 0.0, 599.6, criteria=criteria), criteria)[0] is True
    # A crossing 0.4 ps after the sample time: at the sample time the output is short of the level: a fail.
    assert search.judge(trial(short, 600.4, criteria=criteria), criteria)[0] is False
    del settled


@pytest.mark.parametrize("criteria", [RISE, FALL])
def test_pushout_limit_just_before_and_after(criteria):
    level = 1.8 if criteria.sense > 0 else 0.0
    assert search.judge(trial(level, 329.9, ref=300.0, criteria=criteria), criteria) == (True, True)
    assert search.judge(trial(level, 330.1, ref=300.0, criteria=criteria), criteria) == (True, False)


def test_absent_crossing_fails_both():
    assert search.judge(trial(0.0, None), RISE) == (False, False)


def test_a_pass_with_no_crossing_fails_the_job():
    """Q past the goal level with no crossing after the clock edge: the trial proves nothing."""
    with pytest.raises(UgrolError, match="no crossing"):
        search.judge(trial(1.8, None), RISE)


@pytest.mark.parametrize("criteria", [RISE, FALL])
def test_output_not_starting_opposite_fails_the_job(criteria):
    t = trial(1.8 if criteria.sense > 0 else 0.0, 200.0, criteria=criteria)
    t.v0 = 1.8 if criteria.sense > 0 else 0.0
    with pytest.raises(UgrolError, match="did not start opposite"):
        search.judge(t, criteria)


def test_late_settle_recorded_trials_are_fails():
    """Recorded goal trials where Q crosses the threshold only after the sample time: each must be judged a fail."""
    log = search.parse((CASES / "late_settle_trials.txt").read_text())
    late = [t for t in log.trials if t.q is not None and t.q > t.samp]
    assert len(late) == 2, "the recorded case holds two late settles"
    for t in late:
        goal, push = search.judge(t, RISE)
        assert not goal and not push, t.line


# ---- the parser: ABSENT, ABORTED, garbled, missing and contradicting lines

def entry_text():
    return (CASES / "setup_rise_entry00.txt").read_text()


def test_recorded_entry_passes_every_check():
    entries = search.check_table(entry_text(), RISE, (1, 1))
    found = entries[0, 0]
    assert 30 < found["goal_ps"] < 50 and 60 < found["pushout_ps"] < 85
    assert found["goal_q_ps"] > found["ref_ps"]
    assert found["goal_trials"] <= search.trial_cap(found["goal_bracket_ps"], found["tol_ps"], RISE.capmargin)


def test_tolerance_is_held_between_its_limits():
    # 0.1 % of 190 ps is 0.19 ps, just under the floor; of 410 ps, 0.41 ps, just over the ceiling
    assert search.tolerance(190.0) == 0.2
    assert search.tolerance(410.0) == 0.4
    assert search.tolerance(300.0) == pytest.approx(0.3)
    assert search.tolerance(6850.0) == 0.4
    with pytest.raises(UgrolError):
        search.tolerance(0.0)


def test_trial_cap_at_a_bracket_that_needs_exactly_the_cap_and_one_more():
    # an 8 ps bracket halves to 0.25 ps after five trials, which is not under 0.25 ps: six are needed
    assert search.trial_cap(8.0, 0.25, 0) == 6
    assert search.trial_cap(7.99, 0.25, 0) == 5
    assert search.trial_cap(8.0, 0.25, 8) == 14
    assert search.trial_cap(0.2, 0.25, 8) == 8
    with pytest.raises(UgrolError):
        search.trial_cap(8.0, 0.0, 8)


def test_recorded_entry_at_exactly_its_cap_passes_and_one_trial_over_fails():
    found = search.check_table(entry_text(), RISE, (1, 1))[0, 0]
    trials = max(found["goal_trials"], found["pushout_trials"])
    needed = search.trial_cap(found["goal_bracket_ps"], found["tol_ps"], 0)
    exact = dataclasses.replace(RISE, capmargin=trials - needed)
    search.check_table(entry_text(), exact, (1, 1))
    with pytest.raises(UgrolError, match="over the cap"):
        search.check_table(entry_text(), dataclasses.replace(RISE, capmargin=trials - needed - 1), (1, 1))


def test_aborted_trial_fails_the_job():
    lines = entry_text().splitlines()
    at = next(k for k, line in enumerate(lines) if line.startswith("TRIAL 0 0 sweep"))
    lines[at] = lines[at].split(" ck=")[0] + " ABORTED"
    with pytest.raises(UgrolError, match="ABORTED|stopped early"):
        search.check_table("\n".join(lines), RISE, (1, 1))


def test_garbled_line_fails():
    text = entry_text().replace(" samp=", " samp=x", 1)
    with pytest.raises(UgrolError, match="garbled"):
        search.check_table(text, RISE, (1, 1))


def test_missing_trial_line_fails():
    lines = entry_text().splitlines()
    at = [k for k, line in enumerate(lines) if line.startswith("TRIAL 0 0 sweep")][5]
    del lines[at]
    with pytest.raises(UgrolError, match="sweep"):
        search.check_table("\n".join(lines), RISE, (1, 1))


def test_missing_done_line_fails():
    text = entry_text().replace("\nDONE", "")
    with pytest.raises(UgrolError, match="DONE"):
        search.check_table(text, RISE, (1, 1))


def test_contradicting_verdict_fails():
    lines = entry_text().splitlines()
    at = next(k for k, line in enumerate(lines) if line.startswith("TRIAL 0 0 sweep") and "goal=1" in line)
    lines[at] = lines[at].replace("goal=1", "goal=0")
    with pytest.raises(UgrolError, match="contradicts"):
        search.check_table("\n".join(lines), RISE, (1, 1))


def test_ngspice_error_line_fails():
    text = entry_text().replace("DONE", "Error: RHS \"d1 + rd\" invalid\nDONE")
    with pytest.raises(UgrolError, match="ngspice reported an error"):
        search.check_table(text, RISE, (1, 1))


def test_failed_measure_is_not_an_error():
    text = entry_text().replace("DONE", "Error: measure  tq  when(WHEN) : out of interval\nDONE")
    search.check_table(text, RISE, (1, 1))


# ---- the stop rule and the sweep

def _bisection_lines(definition):
    lines = entry_text().splitlines()
    return lines, [k for k, line in enumerate(lines) if line.startswith(f"TRIAL 0 0 {definition} ")]


def test_stop_rule_last_trial_failed_goes_on():
    """Cut the goal bisection after a failing trial with the bracket under tolerance: the job fails."""
    lines, steps = _bisection_lines("goal")
    log = search.parse("\n".join(lines))
    goal_trials = [t for t in log.trials if t.phase == "GOAL"]
    failing = [k for k, t in zip(steps, goal_trials) if not t.goal]
    assert failing, "the recorded bisection has failing trials"
    cut = failing[-1]
    kept = [line for k, line in enumerate(lines) if not (k in steps and k > cut)]
    with pytest.raises(UgrolError):
        search.check_table("\n".join(kept), RISE, (1, 1))


def test_trial_after_the_stop_rule_held_fails():
    lines, steps = _bisection_lines("goal")
    extra = lines[steps[-1]].replace(f" goal {len(steps) - 1} ", f" goal {len(steps)} ")
    lines.insert(steps[-1] + 1, extra)
    with pytest.raises(UgrolError):
        search.check_table("\n".join(lines), RISE, (1, 1))


def _sweep_flipped(indices):
    """The recorded entry with the verdicts of some sweep trials turned over, their printed values edited to agree."""
    lines = entry_text().splitlines()
    sweeps = [k for k, line in enumerate(lines) if line.startswith("TRIAL 0 0 sweep")]
    for at in indices:
        fields = dict(re.findall(r"(\w+)=(\S+)", lines[sweeps[at]]))
        head = lines[sweeps[at]].split(" off=")[0]
        if fields["goal"] == "1":  # a pass turned into a fail: Q stays low, no crossing
            fields |= {"q": "ABSENT", "vs": "0", "gm": "-0.9", "pm": "ABSENT", "goal": "0", "push": "0"}
        else:  # a fail turned into a pass: Q crosses at 100 ps and stands high
            ref = float(fields["ref"])
            fields |= {"q": "100", "vs": "1.8", "gm": "0.9", "pm": f"{1.1 * ref - 100:g}", "goal": "1", "push": "1"}
        lines[sweeps[at]] = head + " " + " ".join(f"{key}={value}" for key, value in fields.items())
    return "\n".join(lines)


def test_sweep_with_two_changes_fails_with_the_sweep_printed():
    text = _sweep_flipped([2])  # a pass low in the sweep: fail, pass, fail ... pass
    text = text.replace("goal changes=1 ", "goal changes=3 ").replace("pushout changes=1 ", "pushout changes=3 ")
    with pytest.raises(UgrolError) as caught:
        search.check_table(text, RISE, (1, 1))
    assert "3 changes" in str(caught.value) and "off" in str(caught.value)


def test_sweep_with_no_change_fails():
    log = search.parse(entry_text())
    sweep = [t for t in log.trials if t.phase == "SWEEP"]
    passing = [k for k, t in enumerate(sweep) if t.goal]
    text = _sweep_flipped(passing)  # every sweep point now fails
    with pytest.raises(UgrolError):
        search.check_table(text, RISE, (1, 1))


# ---- the worst side state (finding L6)

@pytest.mark.parametrize("values,expected", [
    ({"a": -0.52e-9, "b": -0.13e-9}, ("b", -0.13e-9)),
    ({"b": -0.13e-9, "a": -0.52e-9}, ("b", -0.13e-9)),
    ({"a": 0.05e-9, "b": -0.2e-9}, ("a", 0.05e-9)),
    ({"b": -0.2e-9, "a": 0.05e-9}, ("a", 0.05e-9)),
])
def test_worst_side_state_is_the_greatest_sign_included(values, expected):
    assert search.worst(values) == expected


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(UgrolError):
        search.worst({})
    with pytest.raises(UgrolError):
        search.worst({"a": float("nan")})


def test_hold_is_judged_on_a_switching_output():
    """Second review, case 1: a flop's hold starts with Q opposite the value at stake, so a pass is Q switching.

    In the recorded hold_rising fall_constraint trials (captured 1), every passing goal trial has a crossing of Q
    towards 1 after the clock edge, and its pushout can be judged from that crossing.
    """
    log = search.parse((CASES / "late_settle_trials.txt").read_text())
    passing = [t for t in log.trials if search.judge(t, RISE)[0]]
    assert passing
    for t in passing:
        assert t.q is not None and 0 < t.q < t.samp, t.line
