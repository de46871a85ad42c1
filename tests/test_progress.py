"""ugrol characterise prints a line as each job ends: the job, its value or table, and jobs done of jobs planned."""

import json
import re

import pytest

from ugrol import UgrolError, characterise, netlist

CELL, OTHER = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_0v90"
LINE = re.compile(r"\[(\d+)/(\d+)\] (\S+): (.*)$")
SKIP = re.compile(r"(\d+) jobs? not started, for want of the failed jobs before them \((.*)\): (\d+) planned now$")

# The fields the summaries read, from run d4's jobs of sky130_fd_sc_hd__dfxtp_1 at tt_025C_0v90. Only the counts
# of the index values are read, so they are left as zeros.
RECORDED = {
    "grid": {"kind": "grid", "ratio": 24.2801241509641},
    "timescale": {"kind": "timescale", "delay_s": 6.85286e-09},
    "constraint": {"kind": "constraint", "index_1": [0.0] * 14, "index_2": [0.0] * 14,
                   "left_out": {"goal": None, "pushout": None}},
    "delay": {"kind": "delay", "index_1": [0.0] * 7, "index_2": [0.0] * 7,
              "tables": dict.fromkeys(("cell_rise", "rise_transition", "cell_fall", "fall_transition"), [])},
    "CLK_capacitance": {"kind": "capacitance", "rise_capacitance": 1.75729e-15, "fall_capacitance": 1.75721e-15},
    "D_capacitance": {"kind": "capacitance", "rise_capacitance": 1.6118e-15, "fall_capacitance": 1.61196e-15},
    "CLK_min_pulse_width_rise": {"kind": "pulse", "index_1": [0.0] * 7, "left_out": False},
    "CLK_min_pulse_width_fall": {"kind": "pulse", "index_1": [0.0] * 8, "left_out": False},
    "range": {"kind": "range", "definitions": {"goal": {"top_s": 6.191431658495845e-09},
                                               "pushout": {"top_s": 6.191431658495845e-09}}},
}
EXPECTED = {
    "grid": "ratio 24.2801",
    "timescale": "delay 6852.86 ps",
    "D_setup_rising_rise": "table 14 x 14, left out: goal by the range job, pushout by the range job",
    "CLK_Q_rising_edge": "4 tables 7 x 7",
    "CLK_capacitance": "rise_capacitance 1.75729 fF, fall_capacitance 1.75721 fF",
    "CLK_min_pulse_width_fall": "index 8 points",
    "range": "tops goal 6191.43 ps, pushout 6191.43 ps",
}


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    """characterise with _one stubbed: each job writes the JSON of RECORDED that fits it, and the jobs named in
    failing raise their text instead. No ngspice, no extraction, no manifest."""
    failing = {}

    def one(kit_name, cell_name, corner_name, name, kind, arguments, folder, *rest):
        if name in failing:
            raise UgrolError(failing[name])
        table = name.split(".", 2)[2]
        job = RECORDED.get(table) or RECORDED[kind]
        (folder / "jobs" / f"{name}.json").write_text(json.dumps(job | {"job": name, "cell": cell_name,
                                                                        "corner": corner_name}))
        return name

    monkeypatch.setattr(characterise, "RUNS", tmp_path)
    monkeypatch.setattr(characterise, "_one", one)
    monkeypatch.setattr(characterise, "write_manifest", lambda *args, **kwargs: None)
    monkeypatch.setattr(netlist, "netlist", lambda *args, **kwargs: (None, ()))
    return failing


def run(cells, lines):
    return characterise.characterise("progress", cells, [CORNER], jobs=1,
                                     out=lambda text, flush=False: lines.append(text))


def check_counts(lines, planned):
    """Every job line counts one more job done, of the jobs planned at that point; a skip line lowers the plan."""
    done = 0
    for line in lines:
        skip = SKIP.match(line)
        if skip:
            planned -= int(skip.group(1))
            assert int(skip.group(3)) == planned
            continue
        match = LINE.match(line)
        assert match, line
        done += 1
        assert (int(match.group(1)), int(match.group(2))) == (done, planned), line
    assert done == planned
    return done


def test_every_job_prints_its_line(stubbed):
    lines = []
    run([CELL], lines)
    assert check_counts(lines, 12) == 12
    found = {LINE.match(line).group(3): LINE.match(line).group(4) for line in lines}
    assert len(found) == 12
    for table, summary in EXPECTED.items():
        assert found[f"{CELL}.{CORNER}.{table}"] == summary


def test_a_failed_timescale_leaves_the_cell_out_of_the_plan(stubbed):
    name = f"{OTHER}.{CORNER}.timescale"
    stubbed[name] = f"{OTHER} {CORNER} timescale: the output did not settle\nsecond line, not printed"
    lines = []
    with pytest.raises(UgrolError, match=r"1 of 29 jobs failed and 15 were not started"):
        run([CELL, OTHER], lines)
    assert f"{name}: FAILED: {OTHER} {CORNER} timescale: the output did not settle" in [
        f"{m.group(3)}: {m.group(4)}" for m in map(LINE.match, lines) if m]
    skips = [SKIP.match(line).groups() for line in lines if SKIP.match(line)]
    assert skips == [("14", f"{OTHER} at {CORNER}", "15"), ("1", f"{OTHER} at {CORNER}", "14")]
    assert check_counts(lines, 29) == 14
    assert not any(OTHER in line and ".timescale" not in line and ".grid" not in line
                   for line in lines if LINE.match(line))


def test_a_failed_table_leaves_out_the_range(stubbed):
    name = f"{CELL}.{CORNER}.D_hold_rising_fall"
    stubbed[name] = "entry (0, 0) SWEEP: no capture"
    lines = []
    with pytest.raises(UgrolError, match=r"1 of 12 jobs failed and 1 were not started"):
        run([CELL], lines)
    assert f"[6/12] {name}: FAILED: entry (0, 0) SWEEP: no capture" in lines
    assert lines[-1] == f"1 job not started, for want of the failed jobs before them ({CELL} at {CORNER}): 11 planned now"
    assert check_counts(lines, 12) == 11


def test_summary_flags_and_bad_files(tmp_path):
    (tmp_path / "jobs").mkdir()
    job = RECORDED["constraint"] | {"left_out": {"goal": True, "pushout": False}}
    (tmp_path / "jobs" / "a.json").write_text(json.dumps(job))
    assert characterise.job_summary(tmp_path, "a") == "table 14 x 14, left out: goal yes, pushout no"
    (tmp_path / "jobs" / "b.json").write_text(json.dumps(RECORDED["CLK_min_pulse_width_rise"] | {"left_out": True}))
    assert characterise.job_summary(tmp_path, "b") == "index 7 points, left out"
    (tmp_path / "jobs" / "garbled.json").write_text('{"kind": "grid", "ratio": ')
    (tmp_path / "jobs" / "short.json").write_text(json.dumps({"kind": "timescale"}))
    (tmp_path / "jobs" / "other.json").write_text(json.dumps({"kind": "nokind"}))
    for name in ("garbled", "short", "other", "missing"):
        with pytest.raises(UgrolError):
            characterise.job_summary(tmp_path, name)


def test_two_workers_report_each_failure(tmp_path):
    """The real jobs in two loky workers: without the grid and timescale jobs before them, each fails at once, and
    each failure prints its line."""
    (tmp_path / "jobs").mkdir()
    todo = [("sky130_fd_sc_hd", CELL, CORNER, f"{CELL}.{CORNER}.{pin}_capacitance", "capacitance", (pin,), tmp_path)
            for pin in ("CLK", "D")]
    lines = []
    progress = characterise.Progress(lambda text, flush=False: lines.append(text))
    progress.plan(len(todo))
    errors = characterise._run(todo, 2, progress)
    assert len(errors) == 2 and all("the grid job has not finished" in error for error in errors)
    assert sorted(line.split("] ", 1)[0] for line in lines) == ["[1/2", "[2/2"]
    assert all(": FAILED: " in line for line in lines)
