"""Proof 2's judge on written tables, and the check of the short proof reports committed beside each sample."""

import json
import shutil
from pathlib import Path

import pytest

from ugrol import UgrolError, grids, paths, verify
from ugrol.liberty import bilinear

PS = 1e-12
ROOT = Path(__file__).parents[1]
SAMPLE = ROOT / "samples" / "tt_025C_1v80"

# corners all differ, and the surface is not bilinear
INDEX_1 = (10 * PS, 500 * PS, 1500 * PS)
INDEX_2 = (10 * PS, 200 * PS, 1000 * PS)
VALUES = ((-20 * PS, -35 * PS, -90 * PS), (-10 * PS, -40 * PS, -120 * PS), (15 * PS, -5 * PS, -150 * PS))


def table(values=VALUES):
    criteria = verify.Criteria("goal", "hold", 1.8, 0.9, -1)
    return verify.Table("ugrol_sky130_fd_sc_hd__tt_025C_1v80", "x.lib", "sky130_fd_sc_hd__dfxtp_1", "D", "CLK",
                        "hold_rising", "fall_constraint", "tt_025C_1v80", criteria, INDEX_1, INDEX_2, values)


def exact_points(t):
    written = {"index_1": t.index_1, "index_2": t.index_2, "values": t.values}
    return [(x, y, bilinear(written, x, y)) for _, _, x, y in grids.proof_points(t.index_1, t.index_2)]


def test_a_direct_run_on_the_bilinear_value_passes():
    record = verify.proof2_judge(table(), exact_points(table()))
    assert record["ok"] and record["points"] == 5 and record["worst"]["error_ps"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("k,share", [(0, 0.999), (0, 1.001), (4, 0.999), (4, 1.001)])
def test_just_inside_and_just_past_the_limit(k, share):
    points = exact_points(table())
    x, y, value = points[k]
    limit = max(grids.PROOF_REL * abs(value), grids.PROOF_ABS)
    # direct = value + e with |e| = share x the limit of the direct value itself
    direct = (value + share * grids.PROOF_ABS) if limit == grids.PROOF_ABS else value / (1 - share * grids.PROOF_REL)
    points[k] = (x, y, direct)
    record = verify.proof2_judge(table(), points)
    assert record["ok"] is (share < 1), record["worst"]


def test_large_value_is_judged_by_five_percent():
    points = exact_points(table())
    x, y, value = points[4]  # the last cell: about -100 ps, where 5 % exceeds 2 ps
    assert abs(value) * grids.PROOF_REL > grids.PROOF_ABS
    points[4] = (x, y, value * 1.045)
    assert verify.proof2_judge(table(), points)["ok"]
    points[4] = (x, y, value * 1.06)
    assert not verify.proof2_judge(table(), points)["ok"]


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_the_worst_point_is_picked_in_either_order(order):
    points = exact_points(table())
    small, large = order
    points[small] = (points[small][0], points[small][1], points[small][2] + 0.5 * PS)
    points[large] = (points[large][0], points[large][1], points[large][2] + 1.5 * PS)
    worst = verify.proof2_judge(table(), points)["worst"]
    assert worst["error_ps"] == pytest.approx(1.5, rel=1e-6)
    assert worst["related_ps"] == pytest.approx(points[large][0] / PS)


def test_points_that_are_not_proof_twos_fail():
    points = exact_points(table())
    with pytest.raises(UgrolError, match="not proof 2's points"):
        verify.proof2_judge(table(), points[:-1])
    with pytest.raises(UgrolError, match="not proof 2's points"):
        verify.proof2_judge(table(), [(INDEX_1[1], INDEX_2[1], VALUES[1][1])] + points[1:])
    with pytest.raises(UgrolError):
        verify.proof2_judge(table(), [])


def test_a_missing_job_fails(tmp_path):
    (tmp_path / "jobs").mkdir()
    with pytest.raises(UgrolError, match="missing"):
        verify.proof2_from_jobs(tmp_path, table())


def test_garbled_direct_value_fails():
    points = exact_points(table())
    points[2] = (points[2][0], points[2][1], float("nan"))
    with pytest.raises(UgrolError):
        verify.proof2_judge(table(), points)


# ---- the committed short reports

@pytest.mark.parametrize("row,gate", [("open:proof:direct-runs", True), ("ugrol:goals:kit_median", True),
                                      ("open:proof4:paths", True), ("ugrol:reference:tt_025C_1v80", True),
                                      ("open:table:sky130_fd_sc_hd__dfxtp_1/tt_025C_0v90/hold_rising/fall_constraint", False),
                                      ("open:cell:sky130_fd_sc_hd__dfrtp_4", False)])
def test_gate_rows(row, gate):
    assert verify.gate_row(row) is gate


def short_report(sample):
    """A short report of a sample folder whose every proof passes (direct values on the bilinear value), with the
    tables that the committed report leaves out."""
    committed = json.loads((sample / "proofs.json").read_text())
    short = {"corner": sample.name, "run": "test", "proof1": [], "proof2": [], "proof4": [], "pulses": [],
             "left_out": committed["left_out"]}
    for lib in sorted(sample.glob("*.lib")):
        definition = "pushout" if lib.stem.endswith("_pushout") else "goal"
        tables = verify.tables_of(lib, definition)
        short["proof1"].append({"library": tables[0].library, "definition": definition, "tables": len(tables),
                                "entries": sum(len(t.index_1) * len(t.index_2) for t in tables), "misses": 0})
        short["proof2"] += [verify.proof2_judge(t, exact_points(t)) for t in tables]
        short["proof4"] += [{"library": tables[0].library, "path": path, "ok": True} for path in paths.path_names(lib)]
        short["pulses"] += [{"table": t.name, "proof1": {"entries": len(t.values), "misses": 0, "ok": True},
                             "proof2": {"ok": True, "rows": len(t.index_1), "points": 1,
                                        "worst": {"error_ps": 0.0, "limit_ps": 2.0, "related_ps": 10.0}}}
                            for t in verify.pulse_tables_of(lib, definition)]
    return short


@pytest.fixture
def samples(tmp_path):
    folder = tmp_path / "samples" / SAMPLE.name
    shutil.copytree(SAMPLE, folder)
    short = short_report(folder)
    (folder / "proofs.json").write_text(json.dumps(short))
    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + "".join(f"{verify.pending_key(record)}  left out\n" for record in short["left_out"]))
    return tmp_path / "samples", pending


def test_passing_reports_pass(samples):
    lines, faults = verify.check_samples(*samples)
    assert not faults and len(lines) > 4


def test_missing_report_fails(samples):
    (samples[0] / SAMPLE.name / "proofs.json").unlink()
    assert any("missing" in fault for fault in verify.check_samples(*samples)[1])


def test_garbled_report_fails(samples):
    (samples[0] / SAMPLE.name / "proofs.json").write_text('{"corner": ')
    assert verify.check_samples(*samples)[1]


def edit(samples, change):
    path = samples[0] / SAMPLE.name / "proofs.json"
    short = json.loads(path.read_text())
    change(short)
    path.write_text(json.dumps(short))
    return verify.check_samples(*samples)[1]


def test_a_proof2_miss_fails(samples):
    def miss(short):
        short["proof2"][0]["ok"] = False
    assert any("proof 2" in fault for fault in edit(samples, miss))


def test_a_missing_table_record_fails(samples):
    assert any("no proof 2 record" in fault for fault in edit(samples, lambda short: short["proof2"].pop()))


def test_a_proof1_miss_and_a_proof4_miss_fail(samples):
    def miss(short):
        short["proof1"][0]["misses"] = 1
        short["proof4"][1]["ok"] = False
    faults = edit(samples, miss)
    assert any("proof 1" in fault for fault in faults) and any("proof 4" in fault for fault in faults)


def leave_out(samples):
    """Take dfxtp_1's setup_rising fall_constraint out of the sample's pushout library and record it as left out."""
    lib = samples[0] / SAMPLE.name / "ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib"
    text = lib.read_text()
    start = text.index("fall_constraint", text.index("timing_type : setup_rising", text.index('cell ("sky130_fd_sc_hd__dfxtp_1")')))
    lib.write_text(text[:start] + text[text.index("}", start) + 1:])
    record = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": SAMPLE.name, "timing_type": "setup_rising",
              "constraint": "fall_constraint", "definition": "pushout", "error_ps": 3.1, "limit_ps": 2.0}
    short = short_report(samples[0] / SAMPLE.name)
    short["left_out"] = short["left_out"] + [record]
    (samples[0] / SAMPLE.name / "proofs.json").write_text(json.dumps(short))
    return record


def test_a_left_out_table_must_stand_on_pending(samples):
    record = leave_out(samples)
    faults = verify.check_samples(*samples)[1]
    assert len(faults) == 1 and "not on the pending list" in faults[0], faults
    samples[1].write_text(samples[1].read_text() + verify.pending_key(record) + "  left out\n")
    assert not verify.check_samples(*samples)[1]


def test_a_table_neither_written_nor_left_out_fails(samples):
    leave_out(samples)
    edit(samples, lambda short: short["left_out"].clear())
    assert any("neither written nor listed as left out" in fault for fault in verify.check_samples(*samples)[1])


def test_a_written_table_listed_as_left_out_fails(samples):
    record = {"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": SAMPLE.name, "timing_type": "setup_rising",
              "constraint": "rise_constraint", "definition": "goal", "error_ps": 3.1, "limit_ps": 2.0}
    faults = edit(samples, lambda short: short["left_out"].append(record))
    assert any("written and also listed as left out" in fault for fault in faults)


def test_a_gate_on_pending_fails(samples):
    samples[1].write_text(samples[1].read_text() + "open:proof:direct-runs  not built\n")
    assert any("accuracy gate" in fault for fault in verify.check_samples(*samples)[1])
