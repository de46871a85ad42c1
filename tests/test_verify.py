"""Proof 1 (ugrol.verify): the judge at each limit, faulty line sets, misses, and one table end to end."""

import json
from pathlib import Path

import pytest

from ugrol import UgrolError
from ugrol import verify
from ugrol.kit import Corner, Kit
from ugrol.liberty import write_library

CASES = Path(__file__).parent / "cases"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
LIBRARY = "ugrol_sky130_fd_sc_hd__" + CORNER
VDD, VTH = 1.8, 0.9  # V; output_threshold_pct 50 of the kit
REF = 271.182  # ps, the reference delay of the recorded line sets


def criteria(captured, definition="goal", kind="setup"):
    return verify.Criteria(definition, kind, VDD, VTH, 1 if captured else -1)


def trial(captured, vs, q, off=41.7224, name="INSIDE"):
    """One parsed trial line of a setup arc; Q starts on the rail opposite to the captured value."""
    v0 = 0.0001 if captured else 1.7999
    line = (f"VERIFY 0 0 {name} off={off} ck=0 dat={-off} v0={v0} q={q} samp={2 * REF} vs={vs} "
            f"end=678.42 stop=678.42")
    log = verify.parse(line)
    assert not log.faults, log.faults
    return log.trials[0, 0, name]


def table(value_ps=41.18, definition="goal"):
    return verify.Table(LIBRARY + ("_pushout" if definition == "pushout" else ""), "recorded.lib", DFXTP_1, "D",
                        "CLK", "setup_rising", "rise_constraint", CORNER, criteria(1, definition),
                        (1e-11,), (1e-11,), ((value_ps * 1e-12,),))


# ---- the judge just past each limit


@pytest.mark.parametrize("captured, vs, passed", [
    (1, 0.900001, True), (1, 0.899999, False), (1, 0.9, False),
    (0, 0.899999, True), (0, 0.900001, False), (0, 0.9, False),
])
def test_goal_at_the_output_threshold(captured, vs, passed):
    verdict, note = verify.judge(trial(captured, vs, 400.0), criteria(captured), REF)
    assert verdict is passed, note


@pytest.mark.parametrize("captured", [1, 0])
@pytest.mark.parametrize("q, passed", [(298.300, True), (298.301, False)])  # 1.10 x 271.182 ps = 298.3002 ps
def test_pushout_at_1_10_x_the_reference_delay(captured, q, passed):
    vs = 1.79 if captured else 0.01
    verdict, note = verify.judge(trial(captured, vs, q), criteria(captured, "pushout"), REF)
    assert verdict is passed, note
    assert verify.judge(trial(captured, vs, q), criteria(captured, "goal"), REF)[0] is True


@pytest.mark.parametrize("captured", [1, 0])
def test_pushout_needs_the_goal(captured):
    vs = 0.899 if captured else 0.901  # on the old side at the sample time, though Q crossed early
    assert verify.judge(trial(captured, vs, 280.0), criteria(captured, "pushout"), REF)[0] is False


@pytest.mark.parametrize("captured", [1, 0])
def test_no_crossing_fails_when_q_stays_on_the_old_side(captured):
    vs = 0.0001 if captured else 1.7999
    assert verify.judge(trial(captured, vs, "ABSENT"), criteria(captured), REF)[0] is False


@pytest.mark.parametrize("change, why", [
    (dict(vs="ABSENT"), "ABSENT"),
    (dict(q="ABSENT"), "crossing was not measured"),
])
def test_absent_values_give_no_verdict(change, why):
    args = dict(captured=1, vs=1.79, q=300.0) | change
    verdict, note = verify.judge(trial(**args), criteria(1), REF)
    assert verdict is None and why in note


def test_a_missing_or_aborted_trial_gives_no_verdict():
    assert verify.judge(None, criteria(1), REF) == (None, "the line is missing")
    aborted = verify.parse("VERIFY 0 0 OUTSIDE off=40.6376 ABORTED").trials[0, 0, "OUTSIDE"]
    assert verify.judge(aborted, criteria(1), REF)[0] is None


# ---- line sets: the four combinations of inside and outside


def check(name_or_text, value_ps=41.18, definition="goal"):
    text = (CASES / name_or_text).read_text() if name_or_text.endswith(".txt") else name_or_text
    return verify.check_table(text, table(value_ps, definition))


def test_inside_passes_outside_fails_gives_no_miss():
    misses, records = check("verify_goal_41.18ps.txt")
    assert misses == []
    assert records[0]["ok"] and records[0]["d_ps"] == pytest.approx(2 * 0.271182)


@pytest.mark.parametrize("case, value_ps, definition, reason", [
    ("verify_goal_30ps.txt", 30, "goal", "inside fails"),
    ("verify_pushout_150ps.txt", 150, "pushout", "outside passes"),
    ("verify_goal_41.18ps_swapped.txt", 41.18, "goal", "inside fails: it must pass; outside passes"),
])
def test_every_other_combination_is_a_miss(case, value_ps, definition, reason):
    misses, _ = check(case, value_ps, definition)
    assert len(misses) == 1
    text = str(misses[0])
    assert reason in misses[0].reason
    for part in (DFXTP_1, "setup_rising", "rise_constraint", CORNER, definition, "entry (0, 0)",
                 "related_pin_transition 10 ps", "constrained_pin_transition 10 ps", f"written {value_ps:g} ps",
                 "inside", "outside"):
        assert part in text, (part, text)


# ---- faulty line sets fail; they are never a pass or a skip

PASS = (CASES / "verify_goal_41.18ps.txt").read_text()
INSIDE = next(line for line in PASS.splitlines() if " INSIDE " in line)
OUTSIDE = next(line for line in PASS.splitlines() if " OUTSIDE " in line)


def drop(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


@pytest.mark.parametrize("spoil, words", [
    (lambda t: t.replace(INSIDE, INSIDE.replace("vs=1.79987", "vs=ABSENT")), "vs not measured (ABSENT)"),
    (lambda t: t.replace(OUTSIDE, OUTSIDE.replace("ck=2.06795E-13", "ck=ABSENT")), "ck not measured (ABSENT)"),
    (lambda t: t.replace(OUTSIDE, "VERIFY 0 0 OUTSIDE off=40.6376 ABORTED"), "ABORTED"),
    (lambda t: t.replace(INSIDE, INSIDE.replace("q=427.483", "q=427.4.83")), "garbled INSIDE line"),
    (lambda t: t.replace(OUTSIDE, OUTSIDE[:60]), "garbled OUTSIDE line"),
    (lambda t: t.replace("VERIFY 0 0 ENTRY", "VERIFY 0 0 ENTRY related=10 garbled"), "garbled ENTRY line"),
    (lambda t: drop(t, "VERIFY 0 0 OUTSIDE"), "the line is missing"),
    (lambda t: drop(t, "VERIFY 0 0 INSIDE"), "the line is missing"),
    (lambda t: drop(t, "VERIFY 0 0 REFERENCE"), "REFERENCE line is missing"),
    (lambda t: drop(t, "VERIFY 0 0 RELAXED "), "RELAXED did not capture"),
    (lambda t: drop(t, "VERIFY DONE"), "no DONE line"),
    (lambda t: drop(t, "VERIFY PARAMS"), "PARAMS line is missing"),
    (lambda t: t.replace("vth=0.9", "vth=0.8"), "vth 0.8 (expected 0.9)"),
    (lambda t: t + "\n" + OUTSIDE, "OUTSIDE line printed twice"),
    (lambda t: t.replace("REFERENCE ref=271.182", "REFERENCE ref=200"), "disagrees with the relaxed delay"),
    (lambda t: t.replace(INSIDE, INSIDE.replace("dat=-41.722", "dat=-41.5")), "measured data-to-clock offset"),
    (lambda t: t.replace(INSIDE, INSIDE.replace("off=41.7224", "off=45").replace("dat=-41.722", "dat=-45")),
     "not value + d"),
    (lambda t: t.replace(INSIDE, INSIDE.replace("v0=0.000109738", "v0=1.8")), "Q did not start opposite"),
    (lambda t: t.replace(INSIDE, INSIDE.replace("end=678.42", "end=600")), "before its stop time"),
    (lambda t: "", "no trial line"),
])
def test_faulty_lines_are_a_miss(spoil, words):
    misses, records = check(spoil(PASS))
    assert len(misses) == 1 and not records[0]["ok"]
    assert "entry (0, 0)" in str(misses[0])
    assert words in str(misses[0]), str(misses[0])


# ---- written Liberty files


def one_table_library(folder, value_s, definition="goal"):
    """A Liberty of sky130_fd_sc_hd__dfxtp_1 holding one 1 x 1 setup_rising rise_constraint (10 ps, 10 ps)."""
    kit = Kit()
    result = json.loads((CASES / "dfxtp_1_result.json").read_text())
    result["constraints"] = [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                              "rise_constraint": {"index_1": [1e-11], "index_2": [1e-11], "values": [[value_s]]}}]
    name = LIBRARY + ("_pushout" if definition == "pushout" else "")
    comment = f"Test library: one setup_rising rise_constraint entry, {definition} definition."
    return write_library(Path(folder) / "lib" / f"{name}.lib", kit.header(CORNER), Corner.parse(CORNER), [result],
                         definition, kit.area, comment)


def test_tables_of_a_written_library(tmp_path):
    kit = Kit()
    result = json.loads((CASES / "dfxtp_1_result.json").read_text())
    path = write_library(tmp_path / f"{LIBRARY}_pushout.lib", kit.header(CORNER), Corner.parse(CORNER), [result],
                         "pushout", kit.area, "Test library, pushout definition.")
    tables = {(t.timing_type, t.table): t for t in verify.tables_of(path, "pushout")}
    assert set(tables) == {(k, e) for k in ("setup_rising", "hold_rising") for e in verify.TABLES}
    assert {k: t.criteria.sense for k, t in tables.items()} == {
        ("setup_rising", "rise_constraint"): 1, ("setup_rising", "fall_constraint"): -1,
        ("hold_rising", "rise_constraint"): -1, ("hold_rising", "fall_constraint"): 1}
    assert all(t.corner == CORNER and t.criteria.vth == pytest.approx(VTH) for t in tables.values())
    with pytest.raises(UgrolError, match="holds the pushout definition, not goal"):
        verify.tables_of(path, "goal")


@pytest.mark.ngspice
def test_one_table_end_to_end(tmp_path):
    # 41.18 ps: the search deck's goal value at related 10 ps / constrained 10 ps
    passing = one_table_library(tmp_path / "pass", 41.18e-12)
    assert verify.verify_library(tmp_path / "pass", passing, "goal") == []
    # 30 ps lies below the boundary, on the failing side: inside fails. 150 ps (pushout) lies far above it:
    # outside passes.
    one_table_library(tmp_path / "miss", 30e-12)
    one_table_library(tmp_path / "miss", 150e-12, "pushout")
    with pytest.raises(UgrolError) as raised:
        verify.verify_run(tmp_path / "miss", jobs=2, proof4=False)
    message = str(raised.value)
    assert "2 of 2 entries miss" in message
    assert "goal" in message and "written 30 ps: inside fails: it must pass" in message
    assert "pushout" in message and "written 150 ps: outside passes: it must fail" in message
    report = json.loads((tmp_path / "miss" / "verify.json").read_text())
    assert report["entries"] == 2 and len(report["misses"]) == 2
    assert (tmp_path / "miss" / "verify" / f"{LIBRARY}.{DFXTP_1}.D_setup_rising_rise_constraint" / "verify.log").is_file()


@pytest.mark.parametrize("swap", [False, True])
def test_written_delay_is_the_greater_edge(tmp_path, swap):
    kit = Kit()
    result = json.loads((CASES / "dfxtp_1_result.json").read_text())
    arc = result["delays"][0]
    if swap:
        arc["cell_rise"], arc["cell_fall"] = arc["cell_fall"], arc["cell_rise"]
    rise, fall = arc["cell_rise"]["values"][0][0], arc["cell_fall"]["values"][0][0]
    assert rise != fall
    path = write_library(tmp_path / f"{LIBRARY}.lib", kit.header(CORNER), Corner.parse(CORNER), [result], "goal",
                         kit.area, "Test library.")
    assert verify.written_delay(path, DFXTP_1) == pytest.approx(max(rise, fall), rel=1e-9)


def test_written_delay_needs_a_delay_table(tmp_path):
    kit = Kit()
    result = json.loads((CASES / "dfxtp_1_result.json").read_text())
    result["delays"] = []
    path = write_library(tmp_path / f"{LIBRARY}.lib", kit.header(CORNER), Corner.parse(CORNER), [result], "goal",
                         kit.area, "Test library without delay tables.")
    with pytest.raises(UgrolError, match="no positive cell_rise or cell_fall"):
        verify.written_delay(path, DFXTP_1)
