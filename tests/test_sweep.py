"""ugrol sweep: the corners of a part, finished jobs, rows and misses, floors, and the datasheet point's slew."""

import json
import shutil
from pathlib import Path

import pytest

from ugrol import UgrolError, grids, ngspice, sweep
from ugrol.corner import Corner
from ugrol.kit import Kit

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"
KEY = "083452be56471895"  # run swt's engine key, which the jobs of cases/sweep_run carry


# ---- the corners of a part

def test_supplies_down_to_a_floor_between_steps():
    assert sweep.supplies(660) == [1800, 1700, 1600, 1500, 1400, 1300, 1200, 1100, 1000, 900, 800, 700, 660]


def test_supplies_down_to_a_floor_on_a_step():
    assert sweep.supplies(700) == [1800, 1700, 1600, 1500, 1400, 1300, 1200, 1100, 1000, 900, 800, 700]
    assert sweep.supplies(1800) == [1800]


@pytest.mark.parametrize("floor_mv", [0, -100, 1801, 660.0, "660", None])
def test_supplies_of_a_bad_floor_fail(floor_mv):
    with pytest.raises(UgrolError, match="floor"):
        sweep.supplies(floor_mv)


# ---- finished jobs

def test_finished_skips_only_a_job_of_the_same_key(tmp_path):
    name = f"{CELL}.tt_040C_0v90.point"
    assert sweep.finished(tmp_path, name, KEY) is None
    sweep._write(tmp_path, name, {"kind": "point", "engine_key": KEY})
    assert sweep.finished(tmp_path, name, KEY) == {"kind": "point", "engine_key": KEY}
    assert sweep.finished(tmp_path, name, "0123456789abcdef") is None


def test_a_garbled_job_fails(tmp_path):
    name = f"{CELL}.tt_040C_0v90.point"
    sweep.job_path(tmp_path, name).parent.mkdir(parents=True)
    sweep.job_path(tmp_path, name).write_text('{"kind": "point", "engine_key": "0834')
    with pytest.raises(UgrolError, match="not valid JSON"):
        sweep.finished(tmp_path, name, KEY)


# ---- reading rows back

def write(path, text):
    path.write_text(text)
    return path


def test_read_rows(tmp_path):
    good = write(tmp_path / "good.csv", "# comment\na,b\n1,2\n3,4\n")
    assert sweep.read_rows(good, ("a", "b")) == [{"a": "1", "b": "2"}, {"a": "3", "b": "4"}]
    with pytest.raises(UgrolError, match="missing"):
        sweep.read_rows(tmp_path / "none.csv", ("a", "b"))
    with pytest.raises(UgrolError, match="columns"):
        sweep.read_rows(write(tmp_path / "header.csv", "a,c\n1,2\n"), ("a", "b"))
    with pytest.raises(UgrolError, match="columns"):
        sweep.read_rows(write(tmp_path / "order.csv", "b,a\n1,2\n"), ("a", "b"))
    with pytest.raises(UgrolError, match="row 3 does not have 2 fields"):
        sweep.read_rows(write(tmp_path / "short.csv", "a,b\n1,2\n3\n"), ("a", "b"))
    with pytest.raises(UgrolError, match="row 2 does not have 2 fields"):
        sweep.read_rows(write(tmp_path / "long.csv", "a,b\n1,2,3\n"), ("a", "b"))


# ---- a supply above the floor that fails: listed, and the floor stays where it is

@pytest.fixture
def run(tmp_path):
    """cases/sweep_run: run swt's jobs of sky130_fd_sc_hd__dfxtp_1 at tt_040C_0v90 and tt_040C_1v80 (trimmed), the
    floor job of run h_floor at 40 C (0.62 V), a failure at tt_040C_0v70 under the run's key and one under another."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "sweep_run", folder)
    return folder


def test_a_failure_above_the_floor_is_listed(run, tmp_path):
    floor = json.loads((run / "jobs" / f"{CELL}.tt_040C.floor.json").read_text())
    failure = json.loads((run / "failed" / f"{CELL}.tt_040C_0v70.D_setup_rising_rise.txt").read_text())
    assert Corner.parse("tt_040C_0v70").vdd > floor["floor_V"] == 0.62
    assert 700 in sweep.supplies(round(floor["floor_V"] * 1000))

    rows, misses = sweep.rows_of(run, "swt", 40, KEY)
    assert misses == [{"cell": CELL, "corner": "tt_040C_0v70", "job": "D_setup_rising_rise", "definition": "both",
                       "reason": "job failed: " + " ".join(failure["error"].split()), "run": "swt", "engine_key": KEY}]
    assert sorted((row["corner"], row["timing_type"], row["edge"], row["definition"]) for row in rows) == sorted(
        (corner, timing_type, edge, definition) for corner in ("tt_040C_0v90", "tt_040C_1v80")
        for timing_type, edge, definition in (("setup_rising", "rise", "goal"), ("setup_rising", "rise", "pushout"),
                                              ("min_pulse_width", "rise", "both"), ("rising_edge", "rise", "relaxed"),
                                              ("rising_edge", "fall", "relaxed")))

    out = tmp_path / "datasheet"
    part = sweep.write_part(run, "swt", 40, KEY, out)
    assert len(sweep.read_rows(part)) == 10
    listed = sweep.read_rows(out / "tt_040C_misses.csv", sweep.MISS_COLUMNS)
    assert [(row["corner"], row["job"], row["reason"][:12]) for row in listed] == [
        ("tt_040C_0v70", "D_setup_rising_rise", "job failed: ")]

    before = (run / "jobs" / f"{CELL}.tt_040C.floor.json").read_bytes()
    floors = sweep.read_rows(sweep.write_floors(run, "swt", KEY, out), sweep.FLOOR_COLUMNS)
    assert [(row["cell"], row["temperature_C"], row["floor_V"], row["corner"], row["trials"]) for row in floors] == [
        (CELL, "40", "0.62", "tt_040C_0v62", "7")]
    assert (run / "jobs" / f"{CELL}.tt_040C.floor.json").read_bytes() == before
    written = (out / "floors.csv").read_text()
    sweep.write_floors(run, "swt", KEY, out)
    assert (out / "floors.csv").read_text() == written


def test_a_failure_of_another_key_is_not_listed(run):
    _, misses = sweep.rows_of(run, "swt", 40, "0123456789abcdef")
    assert [(miss["corner"], miss["job"]) for miss in misses] == [("tt_040C_0v80", "CLK_Q_rising_edge")]


# ---- the datasheet point's slew: the reference inverter stage's, from recorded logs of decks/reference_slew.sp

def stage_slew(monkeypatch, tmp_path, corner, name):
    monkeypatch.setattr(ngspice, "run", lambda deck_text, folder, deck: (CASES / name).read_text())
    return grids.stage_slew(Kit(), Corner.parse(corner), tmp_path)


def test_the_point_at_0v90(monkeypatch, tmp_path):
    text = (CASES / "reference_slew_0v90.txt").read_text()
    slews = grids.parse_reference_slew(text, 0.9)
    assert sorted(slews) == [0.9, 1.8]
    assert slews[1.8] == pytest.approx((62.7461e-12, 33.8828e-12), rel=1e-12)
    assert slews[0.9] == pytest.approx((1826.08e-12, 519.968e-12), rel=1e-12)
    slew = stage_slew(monkeypatch, tmp_path, "tt_025C_0v90", "reference_slew_0v90.txt")
    # (1826.08 + 519.968) / 2 = 1173.024 ps at 0.90 V; (62.7461 + 33.8828) / 2 = 48.31445 ps at 1.80 V
    assert slew["stage_s"] == pytest.approx(1173.024e-12, rel=1e-12)
    assert slew["ratio"] == pytest.approx(1173.024 / 48.31445, rel=1e-12)
    assert slew["ratio"] == pytest.approx(24.27895, rel=1e-6)


def test_the_point_at_1v80(monkeypatch, tmp_path):
    text = (CASES / "sweep_reference_slew_1v80_twice.txt").read_text()
    slews = grids.parse_reference_slew(text, 1.8)
    assert list(slews) == [1.8] and slews[1.8] == pytest.approx((62.7461e-12, 33.8828e-12), rel=1e-12)
    slew = stage_slew(monkeypatch, tmp_path, "tt_025C_1v80", "sweep_reference_slew_1v80_twice.txt")
    assert slew["stage_s"] == pytest.approx(48.31445e-12, rel=1e-12)
    assert slew["ratio"] == 1.0


def test_a_disagreeing_pair_at_1v80_fails(monkeypatch, tmp_path):
    text = (CASES / "sweep_reference_slew_1v80_disagree.txt").read_text()
    lines = text.splitlines()
    swapped = "\n".join(lines[:-3] + [lines[-2], lines[-3], lines[-1]]) + "\n"
    once = "\n".join(lines[:-3] + lines[-2:]) + "\n"
    for log in (text, swapped, once):
        with pytest.raises(UgrolError, match="must print one SLEW line twice"):
            grids.parse_reference_slew(log, 1.8)
    with pytest.raises(UgrolError, match="reference slew at tt_025C_1v80"):
        stage_slew(monkeypatch, tmp_path, "tt_025C_1v80", "sweep_reference_slew_1v80_disagree.txt")
