"""Proof 2 of a written min_pulse_width table (ugrol.verify.pulse_proof2) from hand-made job files."""

import json
from pathlib import Path

import pytest

from ugrol import UgrolError, cells, characterise, verify
from ugrol.kit import Corner

SAMPLE = Path(__file__).parents[1] / "samples" / "tt_025C_1v80" / "ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"

# hand table, ps: the floor (2 ps) governs below 40 ps, 5 % above
INDEX = (10, 20, 40, 80)
VALUES = (30, 34, 176, 221)
EXACT = [(15, 32), (30, 105), (66, 205.25)]  # (index_1, direct) on the table's own line


def table(index=INDEX, values=VALUES):
    return verify.PulseTable("ugrol_sky130_fd_sc_hd__" + CORNER, "hand.lib", CELL, "CLK", "rise", CORNER, "goal",
                             tuple(x * 1e-12 for x in index), tuple(v * 1e-12 for v in values))


def job_path(folder, written):
    return folder / "jobs" / f"{written.cell}.{written.corner}.{written.pin}_min_pulse_width_{written.edge}.json"


def write_job(folder, written, points):
    """A job holding proof 2 points given as (index_1, direct) in ps."""
    path = job_path(folder, written)
    path.parent.mkdir(parents=True, exist_ok=True)
    found = [{"index_1": x * 1e-12, "direct_s": direct * 1e-12} for x, direct in points]
    path.write_text(json.dumps({"kind": "pulse", "cell": written.cell, "corner": written.corner, "pin": written.pin,
                                "edge": written.edge, "proof2": {"points": found}}))
    return folder


def proof(tmp_path, points, written=None):
    written = written or table()
    return verify.pulse_proof2(write_job(tmp_path, written, points), written)


def others(x):
    return [point for point in EXACT if point[0] != x]


def test_exact_points_pass(tmp_path):
    found = proof(tmp_path, EXACT)
    assert found["ok"] and found["points"] == 3 and found["rows"] == 4
    assert found["worst"]["error_ps"] == pytest.approx(0, abs=1e-9)


# the limits
@pytest.mark.parametrize("x, direct, limit, ok", [
    (15, 33.99, 2, True), (15, 34.01, 2, False),  # written 32 ps
    (15, 30.01, 2, True), (15, 29.99, 2, False),
    (30, 100.1, 5.005, True), (30, 99.9, 4.995, False),  # written 105 ps
    (30, 110.5, 5.525, True), (30, 110.6, 5.53, False),
])
def test_limit(tmp_path, x, direct, limit, ok):
    found = proof(tmp_path, [(x, direct)] + others(x))
    assert found["ok"] is ok
    assert found["worst"]["related_ps"] == pytest.approx(x)
    assert found["worst"]["limit_ps"] == pytest.approx(limit)
    assert found["worst"]["error_ps"] == pytest.approx(abs(direct - dict(EXACT)[x]))


# the worst is the greatest error over limit, not the greatest error
@pytest.mark.parametrize("first, second, worst", [
    ((15, 35), (30, 99), 15),  # 3 / 2 ps against 6 / 4.95 ps
    ((15, 34.5), (30, 95), 30),  # 2.5 / 2 ps against 10 / 4.75 ps
])
@pytest.mark.parametrize("swap", [False, True])
def test_worst(tmp_path, first, second, worst, swap):
    points = [second, first] if swap else [first, second]
    found = proof(tmp_path, points + [EXACT[2]])
    assert not found["ok"]
    assert found["worst"]["related_ps"] == pytest.approx(worst)


# the intervals
def test_bare_interval_fails(tmp_path):
    with pytest.raises(UgrolError, match=r"no proof 2 point in the intervals \[1\]"):
        proof(tmp_path, [EXACT[0], EXACT[2]])


def test_outside_points_ignored(tmp_path):
    found = proof(tmp_path, [(5, 500), (90, 0.5)] + EXACT)
    assert found["ok"] and found["points"] == 3


def test_outside_point_leaves_interval_bare(tmp_path):
    with pytest.raises(UgrolError, match=r"intervals \[2\]"):
        proof(tmp_path, EXACT[:2] + [(90, 205.25)])


def test_last_interval(tmp_path):
    # 176 + 0.65 * (221 - 176) = 205.25 ps at 66 ps, 176 + 0.35 * 45 = 191.75 ps at 54 ps
    found = proof(tmp_path, EXACT[:2] + [(54, 191.75), (66, 195)])
    assert not found["ok"] and found["points"] == 4
    worst = found["worst"]
    assert worst["related_ps"] == pytest.approx(66)
    assert worst["table_ps"] == pytest.approx(205.25)
    assert worst["error_ps"] == pytest.approx(10.25)
    assert worst["limit_ps"] == pytest.approx(9.75)

    found = proof(tmp_path, EXACT[:2] + [(54, 191.75), (66, 200)])
    assert found["ok"]
    assert found["worst"]["table_ps"] == pytest.approx(205.25)


def test_sample_table(tmp_path):
    """dfxtp_1 CLK fall as written in the committed tt_025C_1v80 sample, its job named as characterise names it."""
    written = next(t for t in verify.pulse_tables_of(SAMPLE, "goal")
                   if t.cell == CELL and t.pin == "CLK" and t.edge == "fall")
    names = [name for name, kind, _ in characterise.jobs_of(cells.cell(CELL), Corner.parse(CORNER)) if kind == "pulse"]
    assert job_path(tmp_path, written).stem in names
    index, values = [x * 1e12 for x in written.index_1], [v * 1e12 for v in written.values]
    middles = [((a + b) / 2, (u + w) / 2) for a, b, u, w in zip(index, index[1:], values, values[1:])]
    found = proof(tmp_path, middles, written)
    assert found["ok"] and found["points"] == 6 and found["rows"] == 7
    assert found["worst"]["error_ps"] == pytest.approx(0, abs=1e-6)


# the job file
def test_missing_job_fails(tmp_path):
    with pytest.raises(UgrolError, match="missing"):
        verify.pulse_proof2(tmp_path, table())


@pytest.mark.parametrize("text", [
    "not json {",
    json.dumps({"kind": "pulse"}),
    json.dumps({"proof2": {"points": [{"index_1": 15e-12}]}}),
    json.dumps({"proof2": {"points": [{"index_1": 15e-12, "direct_s": None}]}}),
    json.dumps({"proof2": {"points": [{"index_1": "15e-12", "direct_s": 32e-12}]}}),
    json.dumps({"proof2": {"points": {"index_1": 15e-12, "direct_s": 32e-12}}}),
])
def test_garbled_job_fails(tmp_path, text):
    path = job_path(tmp_path, table())
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(UgrolError) as raised:
        verify.pulse_proof2(tmp_path, table())
    assert str(path) in str(raised.value)


@pytest.mark.parametrize("field, value", [("cell", "sky130_fd_sc_hd__dfrtp_4"), ("corner", "tt_100C_1v80"),
                                          ("pin", "RESET_B"), ("edge", "fall"), ("kind", "constraint")])
def test_a_job_of_another_table_fails(tmp_path, field, value):
    path = job_path(write_job(tmp_path, table(), EXACT), table())
    job = json.loads(path.read_text())
    path.write_text(json.dumps(job | {field: value}))
    with pytest.raises(UgrolError, match="is not the one of"):
        verify.pulse_proof2(tmp_path, table())
