"""A run adopting another run's finished jobs: what is copied, what is refused, and how the Liberty names it."""

import json

import pytest

from ugrol import UgrolError, assemble, characterise
from ugrol.corner import Corner

CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "RUNS", tmp_path)
    source = tmp_path / "r15"
    (source / "jobs").mkdir(parents=True)
    (source / "manifest.json").write_text(json.dumps({"commit": "fa7eb8f"}))
    for name in ("grid", "timescale", "D_setup_rising_rise"):
        (source / "jobs" / f"{CELL}.tt_025C_0v90.{name}.json").write_text(json.dumps({"kind": name}))
    (source / "jobs" / f"{CELL}.tt_025C_1v80.grid.json").write_text(json.dumps({"kind": "grid"}))
    target = tmp_path / "d2"
    (target / "jobs").mkdir(parents=True)
    (target / "jobs" / f"{CELL}.tt_025C_0v90.timescale.json").write_text(json.dumps({"kind": "own"}))
    return tmp_path


def test_copies_only_the_missing_jobs_of_the_corner_and_records_them(runs):
    copied = characterise.adopt("d2", "r15", "dfxtp_1", "tt_025C_0v90")
    assert copied == [f"{CELL}.tt_025C_0v90.D_setup_rising_rise", f"{CELL}.tt_025C_0v90.grid"]
    own = json.loads((runs / "d2" / "jobs" / f"{CELL}.tt_025C_0v90.timescale.json").read_text())
    assert own == {"kind": "own"}
    assert not (runs / "d2" / "jobs" / f"{CELL}.tt_025C_1v80.grid.json").exists()
    adopted = json.loads((runs / "d2" / "adopted.json").read_text())
    assert adopted == {name: {"run": "r15", "commit": "fa7eb8f"} for name in copied}


def test_the_liberty_comment_names_the_source_at_its_corner_only(runs):
    characterise.adopt("d2", "r15", "dfxtp_1", "tt_025C_0v90")
    text = assemble.adopted_text(runs / "d2", Corner.parse("tt_025C_0v90"))
    assert f"except the jobs of {CELL} that come unchanged from run r15, commit fa7eb8f" in text
    assert assemble.adopted_text(runs / "d2", Corner.parse("tt_025C_1v80")) == ""


def test_nothing_left_to_adopt_fails(runs):
    characterise.adopt("d2", "r15", "dfxtp_1", "tt_025C_0v90")
    with pytest.raises(UgrolError, match="no job"):
        characterise.adopt("d2", "r15", "dfxtp_1", "tt_025C_0v90")


def test_a_garbled_job_fails(runs):
    (runs / "r15" / "jobs" / f"{CELL}.tt_025C_0v90.D_hold_rising_rise.json").write_text('{"kind": ')
    with pytest.raises(UgrolError, match="not valid JSON"):
        characterise.adopt("d2", "r15", "dfxtp_1", "tt_025C_0v90")
    assert not (runs / "d2" / "adopted.json").exists()
    assert sorted(path.name for path in (runs / "d2" / "jobs").iterdir()) == [f"{CELL}.tt_025C_0v90.timescale.json"]


def test_a_source_without_its_manifest_or_the_run_itself_fails(runs):
    (runs / "r15" / "manifest.json").unlink()
    with pytest.raises(UgrolError, match="manifest"):
        characterise.adopt("d2", "r15", "dfxtp_1", "tt_025C_0v90")
    with pytest.raises(UgrolError, match="its own jobs"):
        characterise.adopt("d2", "d2", "dfxtp_1", "tt_025C_0v90")
