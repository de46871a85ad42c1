"""Shift per doubling of the clock high phase: a recorded history job, edits of it, the report section, one real run."""

import json
import math
from pathlib import Path

import pytest

from ugrol import UgrolError, characterise, history, report, search
from ugrol.cli import main

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"


def recorded():
    # the job of D setup_rising rise_constraint at tt_025C_1v80; its first line says which run made it
    job = json.loads((CASES / "history_setup_rise_1v80.json").read_text())
    job.pop("made_by")
    return job


def test_shift_is_the_later_value_less_the_earlier():
    found = history.shifts(recorded())
    assert found["kh"] == [64.0, 128.0, 256.0]
    assert found["values_ps"]["goal"] == [41.2905, 41.2913, 41.2908]
    assert found["values_ps"]["pushout"] == [73.3477, 73.3492, 73.3482]
    assert found["shift_ps"]["goal"] == pytest.approx([41.2913 - 41.2905, 41.2908 - 41.2913], abs=1e-9)
    assert found["shift_ps"]["pushout"] == pytest.approx([73.3492 - 73.3477, 73.3482 - 73.3492], abs=1e-9)
    assert found["ref_ps"] == 272.079 and found["tol_ps"] == 0.272079
    assert found["related_pin_transition_s"] == pytest.approx(10e-12)
    assert found["constrained_pin_transition_s"] == pytest.approx(10e-12)


def test_a_fall_then_a_rise_keep_their_signs():
    job = recorded()
    job["entries"]["1,0"]["goal_ps"] = 40.0
    job["entries"]["2,0"]["goal_ps"] = 45.5
    job["entries"]["1,0"]["pushout_ps"] = 80.25
    job["entries"]["2,0"]["pushout_ps"] = 70.0
    found = history.shifts(job)
    assert found["shift_ps"]["goal"] == pytest.approx([40.0 - 41.2905, 45.5 - 40.0], abs=1e-9)
    assert found["shift_ps"]["pushout"] == pytest.approx([80.25 - 73.3477, 70.0 - 80.25], abs=1e-9)


def test_a_missing_entry_fails():
    job = recorded()
    del job["entries"]["2,0"]
    with pytest.raises(UgrolError, match=r"entry 2,0 \(kh x 4\) is missing"):
        history.shifts(job)


def _set(key, value, where="1,0"):
    def edit(job):
        job["entries"][where][key] = value
    return edit


def _phases(kh, where="1,0"):
    def edit(job):
        job["entries"][where]["phases"] = dict(job["entries"][where]["phases"], kh=kh)
    return edit


@pytest.mark.parametrize("edit,match", [
    (lambda job: job.clear(), "no entries dict"),
    (lambda job: job.update(entries=[]), "no entries dict"),
    (lambda job: job["entries"].update({"1,0": "41.2913"}), "phases"),
    (_set("goal_ps", None), "goal_ps is None"),
    (_set("pushout_ps", "73.3492"), "pushout_ps is '73.3492'"),
    (_set("goal_ps", math.nan), "goal_ps is nan"),
    (_set("ref_ps", True), "ref_ps is True"),
    (_set("tol_ps", 0.0, "0,0"), "must be positive"),
    (_set("related_s", 2e-11), "related_s differs"),
    (_set("phases", None, "0,0"), "entry 0,0 ran with phases None"),
    (_phases(128.01), "entry 1,0 ran with phases"),
    (_phases(127.99), "entry 1,0 ran with phases"),
    (_phases(512.0, "2,0"), "entry 2,0 ran with phases"),
    (lambda job: job["entries"].update({"0,1": job["entries"]["0,0"]}), "do not belong"),
])
def test_a_garbled_job_fails(edit, match):
    job = recorded()
    edit(job)
    with pytest.raises(UgrolError, match=match):
        history.shifts(job)


# ---- history files and the report section

def _file(folder, run, corner, jobs, kh=None):
    records = []
    for job in jobs:
        found = history.shifts(job)
        if kh:
            found["kh"] = kh
        records.append({"table": f"{job['pin']}_{job['timing_type']}_{job['edge']}", "pin": job["pin"],
                        "related_pin": job["related_pin"], "timing_type": job["timing_type"], "edge": job["edge"],
                        **found, "deck": job["deck"], "cpu_s": job["cpu_s"]})
    result = {"run": run, "commit": "0" * 40, "uncommitted_changes": True, "cell": CELL, "corner": corner,
              "prepared": "grid and timescale run afresh", "timescale_s": 3e-10, "phases": characterise.PHASES,
              "tables": records}
    path = folder / run / "history" / f"{CELL}.{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    return path


def _valued(edge, goal, pushout):
    job = recorded()
    job["edge"] = edge
    for k in range(3):
        job["entries"][f"{k},0"] |= {"goal_ps": goal[k], "pushout_ps": pushout[k]}
    return job


def test_the_section_gives_each_table_and_names_a_corner_without_history(tmp_path):
    rising = _valued("rise", [41.0, 41.25, 41.375], [73.0, 72.5, 72.75])
    falling = _valued("fall", [40.5, 40.0, 39.875], [70.0, 70.125, 71.0])
    _file(tmp_path, "h1", "tt_025C_1v80", [rising, falling])
    lines = report.history_section([tmp_path / "h1"], ["tt_025C_1v80", "tt_100C_1v80"])
    text = "\n".join(lines)
    assert lines[0] == "## History shift per doubling of the clock high phase"
    assert ("| goal shift, kh 64 to 128 (ps) | goal shift, kh 128 to 256 (ps) | pushout shift, kh 64 to 128 (ps) "
            "| pushout shift, kh 128 to 256 (ps) | tolerance (ps) | run |") in text
    assert f"| {CELL} D setup_rising rise_constraint | +0.250 | +0.125 | -0.500 | +0.250 | 0.272 | h1 |" in text
    assert f"| {CELL} D setup_rising fall_constraint | -0.500 | -0.125 | +0.125 | +0.875 | 0.272 | h1 |" in text
    assert "Run `h1` (commit 000000000000, with uncommitted changes) searched 2 tables" in text
    assert "No run of this report holds a history file at tt_100C_1v80." in text
    assert text.index("### tt_025C_1v80") < text.index("### tt_100C_1v80")


def test_a_corner_found_only_in_a_history_folder_gets_its_table(tmp_path):
    _file(tmp_path, "h2", "tt_025C_0v90", [recorded()])
    text = "\n".join(report.history_section([tmp_path / "h2"], ["tt_025C_1v80"]))
    assert "### tt_025C_0v90" in text and f"| {CELL} D setup_rising rise_constraint |" in text
    assert "No run of this report holds a history file at tt_025C_1v80." in text


def test_runs_that_disagree_on_kh_fail(tmp_path):
    _file(tmp_path, "h1", "tt_025C_1v80", [recorded()])
    _file(tmp_path, "h2", "tt_025C_1v80", [recorded()], kh=[32.0, 64.0, 128.0])
    with pytest.raises(UgrolError, match="disagree on kh"):
        report.history_section([tmp_path / "h1", tmp_path / "h2"], ["tt_025C_1v80"])


def test_a_history_file_in_another_run_fails(tmp_path):
    path = _file(tmp_path, "h1", "tt_025C_1v80", [recorded()])
    moved = tmp_path / "h3" / "history" / path.name
    moved.parent.mkdir(parents=True)
    path.rename(moved)
    with pytest.raises(UgrolError, match="made by run h1, found in run h3"):
        report.history_section([tmp_path / "h3"], ["tt_025C_1v80"])


@pytest.mark.parametrize("edit,match", [
    (lambda found: "{not json", "not valid JSON"),
    (lambda found: json.dumps([found]), "run, cell and corner"),
    (lambda found: json.dumps(found | {"corner": None}), "run, cell and corner"),
    (lambda found: json.dumps(found | {"tables": []}), "no table"),
    (lambda found: json.dumps(found | {"tables": [found["tables"][0] | {"edge": 1}]}), "table, pin, timing_type"),
    (lambda found: json.dumps(found | {"tables": [found["tables"][0] | {"kh": [64.0, 128.0]}]}), "kh"),
    (lambda found: json.dumps(found | {"tables": [found["tables"][0] | {"shift_ps": {"goal": [0.1, 0.2]}}]}),
     "pushout shift None"),
    (lambda found: json.dumps(found | {"tables": [found["tables"][0] | {"shift_ps": {"goal": [0.1, "x"],
                                                                                      "pushout": [0.1, 0.2]}}]}),
     "goal shift"),
    (lambda found: json.dumps(found | {"tables": [found["tables"][0] | {"tol_ps": 0}]}), "tolerance 0 ps"),
])
def test_a_garbled_history_file_fails(tmp_path, edit, match):
    path = _file(tmp_path, "h1", "tt_025C_1v80", [recorded()])
    path.write_text(edit(json.loads(path.read_text())))
    with pytest.raises(UgrolError, match=match):
        report.history_section([tmp_path / "h1"], ["tt_025C_1v80"])


def test_the_printed_table_lines_up(tmp_path):
    found = history.load(_file(tmp_path, "h1", "tt_025C_1v80", [_valued("rise", [41.0, 41.25, 41.375],
                                                                         [73.0, 72.5, 72.75])]))
    found["cpu_s"] = 36.0
    lines = history.text(found).splitlines()
    assert lines[1].split() == ["table", "goal", "64", "->", "128", "goal", "128", "->", "256", "pushout", "64", "->",
                                "128", "pushout", "128", "->", "256", "tolerance"]
    assert lines[2].split() == ["D_setup_rising_rise", "+0.250", "+0.125", "-0.500", "+0.250", "0.272"]
    assert len(lines[1]) == len(lines[2])
    assert lines[3] == "ngspice CPU 36 s"


def test_a_missing_history_file_fails(tmp_path):
    with pytest.raises(UgrolError, match="no history file"):
        history.load(tmp_path / "absent.json")


# ---- arguments, checked before any deck runs

@pytest.mark.parametrize("arguments,match", [
    (("h1", CELL, "tt_025C_1v80", 0, None), "jobs 0"),
    (("../h1", CELL, "tt_025C_1v80", 1, None), "plain folder name"),
    (("h1", "nokit", "tt_025C_1v80", 1, None), "not in the catalogue"),
    (("h1", CELL, "tt_025C_1v80", 1, ["D_setup_rising_sideways"]), "D_setup_rising_sideways"),
    (("h1", CELL, "tt_025C_1v80", 1, []), "none"),
])
def test_bad_arguments_fail_before_any_run(tmp_path, monkeypatch, arguments, match):
    monkeypatch.setattr(characterise, "RUNS", tmp_path)
    run_id, cell, corner, jobs, tables = arguments
    with pytest.raises(UgrolError, match=match):
        history.history(run_id, cell, corner, jobs=jobs, tables=tables)
    assert not any(tmp_path.iterdir())


def test_the_command_reports_a_bad_cell(capsys):
    assert main(["history", "--run", "h1", "--cell", "nokit", "--corner", "tt_025C_1v80"]) == 1
    assert "not in the catalogue" in capsys.readouterr().err


# ---- one real run

@pytest.mark.ngspice
def test_one_table_at_1v80(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "RUNS", tmp_path)
    path, result = history.history("h1", "dfxtp_1", "tt_025C_1v80", tables=["D_setup_rising_rise"])
    assert path == tmp_path / "h1" / "history" / f"{CELL}.tt_025C_1v80.json"
    assert history.load(path) == json.loads(json.dumps(result))
    (table,) = result["tables"]
    assert table["kh"] == [64.0, 128.0, 256.0]
    assert result["cpu_s"] > table["cpu_s"] > 0 and result["prepared"] == "grid and timescale run afresh"
    assert table["tol_ps"] == pytest.approx(search.tolerance(table["ref_ps"], characterise.TOL_ABS_PS,
                                                             characterise.TOL_REL, characterise.TOL_MAX_PS), rel=1e-3)
    # at 1.80 V the recorded run moved no value by more than 0.002 ps a doubling
    moved = [value for definition in ("goal", "pushout") for value in table["shift_ps"][definition]
             if abs(value) > table["tol_ps"]]
    assert not moved, history.text(result)
    assert "D_setup_rising_rise" in history.text(result)
