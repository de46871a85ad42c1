"""The datasheet cross-check: rows against tables at the datasheet point, and rows afresh against committed ones."""

from pathlib import Path

import pytest

from ugrol import UgrolError, crosscheck, liberty

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_0v90"

# a 3 x 3 table whose entries all differ (s); the point lies off the grid on both axes, in the last interval of each
TABLE = {"index_1": (100e-12, 600e-12, 1500e-12), "index_2": (100e-12, 700e-12, 2000e-12),
         "values": ((10e-12, 25e-12, 60e-12), (40e-12, 70e-12, 130e-12), (90e-12, 150e-12, 260e-12))}
X, Y = 1173.024e-12, 1173.024e-12


def hand_bilinear():
    # last interval on both axes: index_1 600 .. 1500 ps, index_2 700 .. 2000 ps
    ta = (1173.024 - 600) / (1500 - 600)
    tb = (1173.024 - 700) / (2000 - 700)
    return ((1 - ta) * (1 - tb) * 70 + (1 - ta) * tb * 130 + ta * (1 - tb) * 150 + ta * tb * 260)


def row(value_ps, definition="goal", timing_type="setup_rising", edge="fall", corner=CORNER, tolerance="0.4",
        constrained="1173.024"):
    return {"cell": CELL, "corner": corner, "temperature_C": "25", "vdd_V": "0.90", "pin": "D", "related_pin": "CLK",
            "timing_type": timing_type, "edge": edge, "definition": definition, "value_ps": f"{value_ps!r}",
            "tolerance_ps": tolerance, "related_pin_transition_ps": "1173.024",
            "constrained_pin_transition_ps": constrained, "load_fF": "0.5", "reference_delay_ps": "6852.86",
            "trials": "9", "clock_to_output_ps": "", "run": "r", "engine_key": "k"}


def tables(definition="goal"):
    return {(CELL, CORNER, "D", "CLK", "setup_rising", "fall", definition): ("constraint", TABLE)}


def test_bilinear_point_off_grid_in_the_last_interval():
    expected = hand_bilinear()
    assert liberty.bilinear(TABLE, X, Y) * 1e12 == pytest.approx(expected, rel=1e-12)
    assert X not in TABLE["index_1"] and Y not in TABLE["index_2"]
    records, faults = crosscheck.judge_rows([row(expected)], tables(), {CORNER}, "")
    assert not faults and records[0]["ok"] and records[0]["error_ps"] == pytest.approx(0, abs=1e-9)


def test_proof2_bound_just_inside_and_just_past():
    expected = hand_bilinear()  # about 156 ps, so the bound is 5 % of the row's value
    for sign in (1, -1):
        inside = expected / (1 - sign * 0.0499)
        records, faults = crosscheck.judge_rows([row(inside)], tables(), {CORNER}, "")
        assert not faults, faults
        past = expected / (1 - sign * 0.0501)
        records, faults = crosscheck.judge_rows([row(past)], tables(), {CORNER}, "")
        assert len(faults) == 1 and "proof 2" in faults[0]


def test_row_of_the_other_edge_or_definition_is_not_judged_against_this_table():
    records, faults = crosscheck.judge_rows([row(hand_bilinear(), edge="rise")], tables(), {CORNER}, "")
    assert any("signoff/pending does not list it" in fault for fault in faults)
    listed = f"{crosscheck.pending_name(row(1.0, edge='rise'), 'goal')}  left out"
    records, faults = crosscheck.judge_rows([row(hand_bilinear(), edge="rise"), row(hand_bilinear())], tables(),
                                            {CORNER}, listed)
    assert not faults
    assert records[0]["ok"] is None and "on signoff/pending" in records[0]["note"]


def test_point_outside_the_table_and_garbled_value_fail():
    records, faults = crosscheck.judge_rows([row(100.0, constrained="2500")], tables(), {CORNER}, "")
    assert any("outside the table" in fault for fault in faults)
    with pytest.raises(UgrolError, match="not a number"):
        crosscheck.judge_rows([row(100.0) | {"value_ps": "n/a"}], tables(), {CORNER}, "")


def test_no_row_meets_a_table_fails():
    records, faults = crosscheck.judge_rows([row(100.0, corner="tt_025C_1v80")], tables(), {CORNER}, "")
    assert faults and "met a table" in faults[-1]


def test_pulse_row_against_linear_interpolation():
    pulse = {"index_1": (100e-12, 600e-12, 1500e-12), "values": (300e-12, 420e-12, 900e-12)}
    key = (CELL, CORNER, "CLK", "CLK", "min_pulse_width", "rise", "goal")
    hand = 420 + (1173.024 - 600) / (1500 - 600) * (900 - 420)
    pulse_row = row(hand, definition="both", timing_type="min_pulse_width", edge="rise") | {
        "pin": "CLK", "constrained_pin_transition_ps": ""}
    both = {key: ("pulse", pulse), key[:-1] + ("pushout",): ("pulse", pulse)}
    records, faults = crosscheck.judge_rows([pulse_row], both, {CORNER}, "")
    assert not faults and len(records) == 2 and all(r["ok"] for r in records)


def test_fresh_rows_within_the_search_tolerance_both_signs():
    committed = [row(100.0)]
    for value in (100.39, 99.61):
        records, faults = crosscheck.against_rows([row(value)], committed)
        assert not faults and records[0]["ok"]
    for value in (100.41, 99.59):
        records, faults = crosscheck.against_rows([row(value)], committed)
        assert len(faults) == 1 and "past the search tolerance" in faults[0]


def test_fresh_rows_missing_or_repeated_committed_rows_fail():
    records, faults = crosscheck.against_rows([row(100.0, definition="pushout")], [row(100.0)])
    assert faults == [f"{CELL} {CORNER} setup_rising fall on D to CLK, pushout: no committed row"]
    with pytest.raises(UgrolError, match="twice"):
        crosscheck.against_rows([row(100.0)], [row(100.0), row(100.1)])
    with pytest.raises(UgrolError, match="no fresh row"):
        crosscheck.against_rows([], [row(100.0)])


def test_delay_row_takes_the_tolerance_of_its_reference_delay():
    delay = row(5663.65, definition="relaxed", timing_type="rising_edge", edge="rise", tolerance="") | {
        "pin": "Q", "reference_delay_ps": "300"}  # 0.1 % of 300 ps is 0.3 ps
    records, faults = crosscheck.against_rows([dict(delay, value_ps="5663.94")], [delay])
    assert not faults and records[0]["tolerance_ps"] == pytest.approx(0.3)
    records, faults = crosscheck.against_rows([dict(delay, value_ps="5663.96")], [delay])
    assert faults


def test_committed_sample_at_0v90_holds_its_table_off_the_grid():
    folder = ROOT / "samples" / CORNER
    libraries = sorted(str(path) for path in folder.glob("ugrol_*.lib"))
    found = crosscheck._tables(libraries[0])
    kind, table = found[CELL, "D", "CLK", "setup_rising", "fall", "goal"]
    assert not any(abs(x - X) < 1e-15 for x in table["index_1"])
    assert not any(abs(y - Y) < 1e-15 for y in table["index_2"])
    value = liberty.bilinear(table, X, Y) * 1e12
    records, faults = crosscheck.against_tables([row(value)], libraries, (ROOT / "signoff" / "pending").read_text())
    assert not faults and records[0]["ok"]


def test_where_names_the_interval_of_each_axis():
    index = (10e-12, 132.5e-12, 255e-12, 500e-12)
    assert crosscheck._where(index, 48e-12, index, 48e-12) == "the table's first interval on both axes"
    assert crosscheck._where(index, 300e-12, index, 48e-12) == ("the table's last interval of related_pin_transition "
                                                               "and first interval of constrained_pin_transition")
    assert crosscheck._where(index, 200e-12, index, 200e-12) == "the table's interval 2 of 3 on both axes"


def test_leave_out_drops_the_table_and_updates_the_short_report(tmp_path, monkeypatch):
    import json
    import shutil

    from ugrol import paths, verify

    sample = tmp_path / "samples" / "tt_025C_1v80"
    shutil.copytree(ROOT / "samples" / "tt_025C_1v80", sample)
    before = json.loads((sample / "proofs.json").read_text())
    goal = sample / "ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib"
    name = "ugrol_sky130_fd_sc_hd__tt_025C_1v80"
    table = f"{name}.{CELL}.D_setup_rising_fall_constraint"
    assert any(record["table"] == table for record in before["proof2"])

    def proof4(lib, definition, work, jobs=1):
        paths = [{k: v for k, v in record.items() if k not in ("library", "definition")} | {"spice": record["spice"]}
                 for record in before["proof4"] if record["library"] == name]
        return {"paths": paths}

    monkeypatch.setattr(paths, "proof4", proof4)
    miss = {"error_ps": 3.3, "limit_ps": 3.1, "related_ps": 48.31, "constrained_ps": 48.31, "row_ps": 99.0,
            "table_ps": 102.3}
    rows = crosscheck.leave_out(sample, {(CELL, "tt_025C_1v80", "setup_rising", "fall", "goal"): miss}, tmp_path)
    assert rows == [f"open:table:{CELL}/tt_025C_1v80/setup_rising/fall_constraint  left out of the goal library: the "
                    f"datasheet cross-check misses, the table's bilinear value 102.30 ps against the datasheet row's "
                    f"99.00 ps at (48.31 ps, 48.31 ps), 3.30 ps against proof 2's 3.10 ps, in the table's first interval "
                    f"on both axes (7 x 7 points)"]
    after = json.loads((sample / "proofs.json").read_text())
    one = {r["library"]: r for r in before["proof1"]}[name]
    assert {r["library"]: r for r in after["proof1"]}[name] == one | {"tables": one["tables"] - 1,
                                                                      "entries": one["entries"] - 49}
    assert not any(record["table"] == table for record in after["proof2"])
    assert after["left_out"][-1]["reason"] == "crosscheck"
    assert not any(t.name == table for t in verify.tables_of(goal, "goal"))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{verify.pending_key(r)}  left out\n" for r in before["left_out"]))
    faults = verify.check_samples(tmp_path / "samples", pending)[1]
    assert len(faults) == 1 and "not on the pending list" in faults[0]
    pending.write_text(pending.read_text() + rows[0] + "\n")
    assert verify.check_samples(tmp_path / "samples", pending)[1] == []
    with pytest.raises(UgrolError, match="no setup_rising fall_constraint to leave out"):
        crosscheck.leave_out(sample, {(CELL, "tt_025C_1v80", "setup_rising", "fall", "goal"): miss}, tmp_path)
