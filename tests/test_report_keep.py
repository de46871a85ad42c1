import json
import math

import pytest

from ugrol import UgrolError, cli, report
from ugrol.characterise import ROOT

CELL = "sky130_fd_sc_hd__dfxtp_1"
ANCHOR, HOT, LOW, NEW = "tt_025C_1v80", "tt_100C_1v80", "tt_025C_0v90", "tt_100C_0v90"
HISTORY = "## History shift per doubling of the clock high phase"


# earlier report, as an older generator wrote it
def _section(corner, run):
    return [f"## {corner}", "", f"Run `{run}` wrote this section at {corner}.", "",
            f"### {CELL} D setup_rising rise_constraint", "", f"| {run} | {corner} |", ""]


def _history(corner, run):
    return [f"### {corner}", "", f"Run `{run}` searched 4 tables of {CELL} at {corner}.", ""]


def _earlier(order=(LOW, ANCHOR, HOT), history=(LOW, ANCHOR, HOT)):
    rows = {ANCHOR: f"| {ANCHOR} | 17.7 % | 11.0 % |", HOT: f"| {HOT} | 18.1 % | 13.5 % |", LOW: f"| {LOW} | n/a | n/a |"}
    runs = {ANCHOR: "s1", HOT: "s1", LOW: "d2"}
    lines = ["# Constraint anchors: ugrol against the kit's typical tables", "", "An older opening paragraph.", "",
             *report.MEDIAN_HEADER, *(rows[name] for name in order), ""]
    for name in order:
        lines += _section(name, runs[name])
    lines += [HISTORY, "", "An older opening of the history section.", ""]
    for name in history:
        lines += _history(name, runs[name])
    return "\n".join(lines) + "\n"


# runs with a job file per corner; their sections come from the fake corner_section
@pytest.fixture
def runs(tmp_path, monkeypatch):
    def corner_section(folder, corner_name, kit):
        lines = [f"## {corner_name}", "", f"Run `{folder.name}` made {corner_name} afresh.", "",
                 f"### {CELL} D hold_rising fall_constraint", "", "| new |", ""]
        return lines, {"goal": 12.5, "pushout": math.nan}

    monkeypatch.setattr(report, "Kit", lambda: None)
    monkeypatch.setattr(report, "run_folder", lambda run_id: tmp_path / "runs" / run_id)
    monkeypatch.setattr(report, "corner_section", corner_section)
    monkeypatch.setattr(report.history, "load", lambda path: json.loads(path.read_text()))

    def make(run, corners, history=()):
        folder = tmp_path / "runs" / run
        for corner in corners:
            path = folder / "jobs" / f"{CELL}.{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"corner": corner}))
        for corner in history:
            path = folder / "history" / f"{CELL}.{corner}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            table = {"pin": "D", "timing_type": "setup_rising", "edge": "rise", "kh": [64.0, 128.0, 256.0],
                     "shift_ps": {"goal": [0.25, 0.125], "pushout": [-0.5, 0.25]}, "tol_ps": 0.4}
            path.write_text(json.dumps({"run": run, "commit": "0" * 40, "cell": CELL, "corner": corner,
                                        "tables": [table]}))
        return folder

    return make


def _out(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "anchors.md"
    path.write_text(text)
    return path


def _block(text, lines):
    return "\n".join(lines) in text


def test_todays_anchors_parse():
    earlier = report.read_anchors(ROOT / "doc" / "anchors.md")
    assert earlier["order"] == [ANCHOR, HOT, LOW]
    assert list(earlier["rows"]) == [ANCHOR, HOT, LOW]
    assert sorted(earlier["history"]) == sorted([LOW, ANCHOR, HOT])


def test_keep_replaces_the_runs_corner_and_keeps_the_rest_word_for_word(tmp_path, runs):
    earlier = _earlier()
    path = _out(tmp_path, earlier)
    runs("d4", [LOW], history=[LOW])
    report.anchors(["d4"], path, keep=True)
    text = path.read_text()
    parsed = report.read_anchors(path)

    before = report.read_anchors(_out(tmp_path / "earlier", earlier))
    for name in (ANCHOR, HOT):
        assert _block(text, _section(name, "s1")) and _block(text, _history(name, "s1"))
        assert parsed["sections"][name] == before["sections"][name]
        assert parsed["history"][name] == before["history"][name]
    assert f"| {ANCHOR} | 17.7 % | 11.0 % |" in text and f"| {HOT} | 18.1 % | 13.5 % |" in text
    assert "Run `d2`" not in text and "| n/a | n/a |" not in text
    assert f"| {LOW} | 12.5 % | n/a |" in text
    assert f"Run `d4` made {LOW} afresh." in text
    assert "Run `d4` (commit 000000000000) searched 1 tables of sky130_fd_sc_hd__dfxtp_1." in text
    assert f"The sections at {ANCHOR} and {HOT}, with their rows of the median table" in text
    assert "An older opening" not in text


def test_a_new_history_less_corner_gets_the_generated_line(tmp_path, runs):
    path = _out(tmp_path, _earlier())
    runs("d4", [LOW])
    report.anchors(["d4"], path, keep=True)
    history = report.read_anchors(path)["history"]
    assert history[LOW] == [f"### {LOW}", "", f"No run of this report holds a history file at {LOW}.", ""]


@pytest.mark.parametrize("order", [(LOW, ANCHOR, HOT), (HOT, ANCHOR, LOW)])
def test_the_file_order_holds_and_new_corners_follow(tmp_path, runs, order):
    path = _out(tmp_path, _earlier(order=order, history=sorted(order)))
    runs("d4", [LOW, NEW])
    report.anchors(["d4"], path, keep=True)
    parsed = report.read_anchors(path)
    expected = [*order, NEW]
    assert parsed["order"] == expected
    assert list(parsed["rows"]) == expected
    assert list(parsed["history"]) == expected
    kept = [name for name in order if name != LOW]
    assert f"The sections at {kept[0]} and {kept[1]}," in path.read_text()


def test_keeping_twice_gives_the_same_file(tmp_path, runs):
    path = _out(tmp_path, _earlier())
    runs("d4", [LOW], history=[LOW])
    report.anchors(["d4"], path, keep=True)
    once = path.read_text()
    report.anchors(["d4"], path, keep=True)
    assert path.read_text() == once
    assert once.count("kept as the earlier generation") == 1


def test_a_history_subsection_of_a_corner_the_runs_make_is_replaced(tmp_path, runs):
    earlier = _earlier() + "\n".join(_history(NEW, "d3")) + "\n"
    path = _out(tmp_path, earlier)
    runs("d4", [NEW])
    report.anchors(["d4"], path, keep=True)
    history = report.read_anchors(path)["history"]
    assert history[NEW][2] == f"No run of this report holds a history file at {NEW}."
    assert "Run `d3`" not in path.read_text()


@pytest.mark.parametrize("edit,match", [
    (lambda text: text.replace(report.MEDIAN_HEADER[0], "| corner | median |"), "no median table"),
    (lambda text: text.replace(f"| {HOT} | 18.1 % | 13.5 % |\n", ""), f"no median row for the section at {HOT}"),
    (lambda text: text.replace("\n".join(_section(HOT, "s1")) + "\n", ""), f"median row at {HOT} but no section"),
    (lambda text: text + "\n".join(_history(NEW, "d3")) + "\n",
     f"history subsection at {NEW} has neither a kept nor a new section"),
    (lambda text: text.replace(HISTORY, "\n".join(_section(HOT, "s1")) + "\n" + HISTORY), f"a second section at {HOT}"),
    (lambda text: text.replace(f"| {HOT} | 18.1 % | 13.5 % |", f"| {HOT} | 18.1 % | 13.5 % |\n| {HOT} | 1 % | 1 % |"),
     f"a second median row at {HOT}"),
    (lambda text: text + "\n".join(_history(HOT, "s1")) + "\n", f"a second history subsection at {HOT}"),
    (lambda text: text.replace(f"| {HOT} | 18.1 % | 13.5 % |", f"| {HOT} | 18.1 % |"), "does not have three cells"),
    (lambda text: text.replace(f"## {HOT}", "## Notes"), "'## Notes' names no corner"),
    (lambda text: text.replace("\n".join(_history(HOT, "s1")), ""), f"kept section at {HOT} has no history subsection"),
    (lambda text: text.replace(f"### {HOT}", "### hot"), "'### hot' names no corner"),
    (lambda text: text + "\n".join(_section(NEW, "d3")) + "\n", f"section '## {NEW}' after the history section"),
])
def test_a_garbled_earlier_report_fails_and_writes_nothing(tmp_path, runs, edit, match):
    text = edit(_earlier())
    assert text != _earlier()
    path = _out(tmp_path, text)
    runs("d4", [LOW])
    with pytest.raises(UgrolError, match=match):
        report.anchors(["d4"], path, keep=True)
    assert path.read_text() == text


def test_keep_without_an_earlier_report_fails(tmp_path, runs):
    runs("d4", [LOW])
    with pytest.raises(UgrolError, match="no earlier report to keep corners from"):
        report.anchors(["d4"], tmp_path / "anchors.md", keep=True)
    assert not (tmp_path / "anchors.md").exists()


def test_a_new_history_file_at_a_kept_corner_fails(tmp_path, runs):
    path = _out(tmp_path, _earlier())
    runs("d4", [LOW])
    runs("h1", [], history=[HOT])
    with pytest.raises(UgrolError, match=f"history file at {HOT}, whose section .* keeps"):
        report.anchors(["d4", "h1"], path, keep=True)
    assert path.read_text() == _earlier()


def test_two_runs_at_one_corner_fail_with_keep(tmp_path, runs):
    path = _out(tmp_path, _earlier())
    runs("d4", [LOW])
    runs("d5", [LOW])
    with pytest.raises(UgrolError, match=f"two of the runs hold jobs at {LOW}"):
        report.anchors(["d4", "d5"], path, keep=True)
    assert path.read_text() == _earlier()


def test_without_keep_the_file_is_not_read(tmp_path, runs):
    runs("d4", [NEW])
    runs("d5", [LOW], history=[LOW])
    fresh = tmp_path / "fresh" / "anchors.md"
    report.anchors(["d4", "d5"], fresh)
    path = _out(tmp_path, "not a report at all\n")
    report.anchors(["d4", "d5"], path)
    text = path.read_text()
    assert text == fresh.read_text()
    assert "kept as the earlier generation" not in text
    assert text.index(f"| {NEW} |") < text.index(f"| {LOW} |")
    assert text.index(f"## {NEW}") < text.index(f"## {LOW}")
    assert text.index(f"### {LOW}") < text.index(f"### {NEW}")


def test_the_command_passes_keep(tmp_path, runs, capsys):
    path = _out(tmp_path, _earlier())
    runs("d4", [LOW])
    assert cli.main(["report", "--run", "d4", "--out", str(path), "--keep"]) == 0
    assert "Run `s1` wrote this section" in path.read_text()
    assert cli.main(["report", "--run", "d4", "--out", str(path)]) == 0
    assert "Run `s1`" not in path.read_text()
    assert cli.main(["report", "--run", "d4", "--out", str(tmp_path / "none.md"), "--keep"]) == 1
    assert "no earlier report to keep corners from" in capsys.readouterr().err
