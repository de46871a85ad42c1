"""A constraint table that misses proof 1: verify records it, the next write leaves it out, and the pending list
must name it."""

import json
import shutil
from pathlib import Path

import pytest

from ugrol import UgrolError, assemble, cells, verify
from ugrol.kit import Corner
from ugrol.liberty import read_comment, read_library

from test_liberty_dfrtp import job_folder
from test_proofs import SAMPLE, short_report

CASES = Path(__file__).parent / "cases"
DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
RECOVERY = f"pushout/{DFRTP_4}/RESET_B/recovery_rising/rise_constraint"
REMOVAL = f"pushout/{DFRTP_4}/RESET_B/removal_rising/rise_constraint"

# Listed misses: garbled files that read_proof1_left_out lets through. None stands since it checks every field.
LISTED = set()


# ---- a fake verify report

def entry(i, j, ok=True):
    return {"i": i, "j": j, "related_ps": 10.0 + 100 * i, "constrained_ps": 20.0 + 100 * j, "value_ps": -50.0 - i - j,
            "ok": ok, "reasons": [] if ok else [f"Q settles late at entry ({i}, {j})"], "inside": {}, "outside": {}}


def table(timing_type="recovery_rising", failed=(), misses=None):
    entries = [entry(i, j, (i, j) not in failed) for i in range(2) for j in range(2)]
    return {"cell": DFRTP_4, "pin": "RESET_B", "related_pin": "CLK", "timing_type": timing_type,
            "table": "rise_constraint", "misses": len(failed) if misses is None else misses, "entries": entries}


def report(*tables, definition="pushout", corner=CORNER):
    suffix = "_pushout" if definition == "pushout" else ""
    return {"libraries": [{"library": f"ugrol_sky130_fd_sc_hd__{corner}{suffix}", "definition": definition,
                           "corner": corner, "tables": list(tables)}]}


def test_a_table_with_a_failed_entry_is_recorded(tmp_path):
    verify.record_proof1_misses(tmp_path, report(table(failed=[(1, 0)]), table("removal_rising")))
    found = verify.read_proof1_left_out(tmp_path)
    assert list(found) == [RECOVERY]
    assert found[RECOVERY] == {
        "cell": DFRTP_4, "corner": CORNER, "pin": "RESET_B", "timing_type": "recovery_rising",
        "constraint": "rise_constraint", "definition": "pushout", "reason": "proof 1",
        "misses": [{"i": 1, "j": 0, "related_ps": 110.0, "constrained_ps": 20.0, "value_ps": -51.0,
                    "reasons": ["Q settles late at entry (1, 0)"]}]}


def test_records_are_never_dropped(tmp_path):
    verify.record_proof1_misses(tmp_path, report(table(failed=[(0, 1)])))
    verify.record_proof1_misses(tmp_path, report(table("removal_rising", failed=[(1, 1)])))
    assert sorted(verify.read_proof1_left_out(tmp_path)) == sorted([RECOVERY, REMOVAL])


def test_nothing_is_written_without_a_miss(tmp_path):
    verify.record_proof1_misses(tmp_path, report(table(), table("removal_rising")))
    assert not (tmp_path / verify.PROOF1_LEFT_OUT).exists()
    assert verify.read_proof1_left_out(tmp_path) == {}


@pytest.mark.parametrize("failed, misses", [([(0, 0)], 0), ([], 1), ([(0, 0), (1, 1)], 1), ([(0, 0)], 2)])
def test_a_miss_count_that_disagrees_with_the_entries_fails(tmp_path, failed, misses):
    verify.record_proof1_misses(tmp_path, report(table("removal_rising", failed=[(0, 0)])))
    before = (tmp_path / verify.PROOF1_LEFT_OUT).read_text()
    with pytest.raises(UgrolError, match=f"{misses} misses counted, {len(failed)} entries failed"):
        verify.record_proof1_misses(tmp_path, report(table(failed=failed, misses=misses)))
    assert (tmp_path / verify.PROOF1_LEFT_OUT).read_text() == before


# ---- reading the file

def test_an_absent_file_is_no_record(tmp_path):
    assert verify.read_proof1_left_out(tmp_path) == {}


def recorded(tmp_path):
    verify.record_proof1_misses(tmp_path, report(table(failed=[(1, 0)])))
    return json.loads((tmp_path / verify.PROOF1_LEFT_OUT).read_text())[0]


def spoil(name, record):
    if name == "not JSON":
        return '[{"cell": '
    if name == "an object, not a list":
        return "{}"
    record = json.loads(json.dumps(record))
    if name == "no misses":
        del record["misses"]
    elif name == "empty misses":
        record["misses"] = []
    elif name == "another reason":
        record["reason"] = "proof 2"
    elif name == "misses not a list":
        record["misses"] = 2
    elif name == "no corner":
        del record["corner"]
    elif name == "a miss without related_ps":
        del record["misses"][0]["related_ps"]
    return json.dumps([record])


@pytest.mark.parametrize("name", ["not JSON", "no misses", "empty misses", "another reason", "misses not a list",
                                  "no corner", "a miss without related_ps", "an object, not a list"])
def test_a_garbled_file_fails_naming_it(tmp_path, name):
    path = tmp_path / verify.PROOF1_LEFT_OUT
    path.write_text(spoil(name, recorded(tmp_path)))
    (tmp_path / "jobs").mkdir()

    # left_out reads the file first, then uses every field of each record
    try:
        verify.left_out(tmp_path)
        outcome = "no error"
    except UgrolError as error:
        outcome = "named" if str(path) in str(error) else f"UgrolError without the file: {error}"
    except (KeyError, TypeError) as error:
        outcome = f"{type(error).__name__}: {error}"
    if name in LISTED:
        assert outcome != "named", f"{name}: fails as it should now, take it off LISTED"
        print(f"listed miss: {name}: {outcome}")
    else:
        assert outcome == "named", outcome


# ---- listing and pending rows

def test_left_out_lists_the_record_with_its_first_miss(tmp_path):
    (tmp_path / "jobs").mkdir()
    verify.record_proof1_misses(tmp_path, report(table(failed=[(1, 0), (0, 1)])))
    verify.record_proof1_misses(tmp_path, report(table(failed=[(1, 1)]), definition="goal"))
    found = {record["definition"]: record for record in verify.left_out(tmp_path)}
    assert sorted(found) == ["goal", "pushout"]
    pushout = found["pushout"]
    assert pushout["error_ps"] is None and pushout["limit_ps"] is None and pushout["misses"] == 2
    assert (pushout["related_ps"], pushout["constrained_ps"], pushout["written_ps"]) == (10.0, 120.0, -51.0)
    assert pushout["reason"] == "proof 1"
    assert verify.pending_key(pushout) == f"open:table_pushout:{DFRTP_4}/{CORNER}/recovery_rising/rise_constraint"
    assert verify.pending_key(found["goal"]) == f"open:table:{DFRTP_4}/{CORNER}/recovery_rising/rise_constraint"


# ---- assembly

@pytest.fixture
def run(tmp_path, monkeypatch):
    result = json.loads((CASES / "dfrtp_4_result.json").read_text())
    folder, names = job_folder(tmp_path, result)
    monkeypatch.setattr(assemble, "jobs_of", lambda cell, corner: names)
    verify.record_proof1_misses(folder, report(table(failed=[(0, 0)])))
    return folder, result


def recovery(result):
    return [group for group in result["constraints"] if group["timing_type"] == "recovery_rising"]


def test_the_recorded_table_is_left_out_of_its_own_definition_only(run):
    folder, result = run
    cell, corner = cells.cell("dfrtp_4"), Corner.parse(CORNER)
    assert recovery(assemble.cell_result(folder, cell, corner, "pushout")) == []
    (goal,) = recovery(assemble.cell_result(folder, cell, corner, "goal"))
    assert goal["pin"] == "RESET_B" and goal["rise_constraint"] == recovery(result)[0]["rise_constraint"]


def test_a_record_at_another_corner_leaves_nothing_out(run):
    folder, result = run
    verify.record_proof1_misses(folder, report(table(failed=[(0, 0)]), definition="goal", corner="tt_025C_0v90"))
    built = assemble.cell_result(folder, cells.cell("dfrtp_4"), Corner.parse(CORNER), "goal")
    assert len(recovery(built)) == 1


def test_the_header_comment_names_the_table(run, kit):
    folder, _ = run
    paths = assemble.write_libraries(folder, kit, [cells.cell("dfrtp_4")], [Corner.parse(CORNER)])
    goal, pushout = paths
    assert pushout.name.endswith("_pushout.lib")
    text = " ".join(read_comment(pushout).split())
    assert ("Left out because an earlier verify of this run found entries that miss proof 1: "
            f"{DFRTP_4} RESET_B recovery_rising rise_constraint (1 entries).") in text
    assert "miss proof 1" not in " ".join(read_comment(goal).split())
    assert recovery(read_library(pushout)[DFRTP_4]) == []
    assert len(recovery(read_library(goal)[DFRTP_4])) == 1


# ---- the pending check of the committed short reports

@pytest.fixture
def samples(tmp_path):
    """The sample copied, with dfxtp_1's setup_rising fall_constraint taken out of its pushout library and listed
    as left out for proof 1, and a pending list of the committed rows only."""
    folder = tmp_path / "samples" / SAMPLE.name
    shutil.copytree(SAMPLE, folder)
    lib = folder / "ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib"
    text = lib.read_text()
    start = text.index("fall_constraint", text.index("timing_type : setup_rising", text.index('cell ("sky130_fd_sc_hd__dfxtp_1")')))
    lib.write_text(text[:start] + text[text.index("}", start) + 1:])

    run = tmp_path / "run"
    (run / "jobs").mkdir(parents=True)
    missed = table(failed=[(0, 1)]) | {"cell": DFXTP_1, "pin": "D", "timing_type": "setup_rising",
                                      "table": "fall_constraint"}
    verify.record_proof1_misses(run, report(missed))
    (record,) = verify.left_out(run)

    short = short_report(folder)
    committed = short["left_out"]
    short["left_out"] = committed + [record]
    (folder / "proofs.json").write_text(json.dumps(short))
    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + "".join(f"{verify.pending_key(r)}  left out\n" for r in committed))
    return tmp_path / "samples", pending, record


def test_a_proof1_table_must_stand_on_pending(samples):
    folder, pending, record = samples
    key = verify.pending_key(record)
    assert key == f"open:table_pushout:{DFXTP_1}/{CORNER}/setup_rising/fall_constraint"
    faults = verify.check_samples(folder, pending)[1]
    assert len(faults) == 1 and f"{key}: left out (proof 1 missed at 1 entries) but not on the pending list" in faults[0]
    pending.write_text(pending.read_text() + f"{key}  proof 1 missed\n")
    assert verify.check_samples(folder, pending)[1] == []
