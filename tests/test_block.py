"""Proof 2 on the last 3 x 3 block of a written table, as the CI slice runs it on the near-threshold sample."""

import dataclasses
import json
from pathlib import Path

import pytest

from ugrol import UgrolError, characterise, cli, grids, verify
from ugrol.liberty import bilinear

PS = 1e-12
ROOT = Path(__file__).parents[1]
# run r10's near-threshold pair, which holds no constraint table (every table was left out there)
NEAR_THRESHOLD = ROOT / "tests" / "cases" / "r10_0v90" / "ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib"

# made-up 4 x 4 table: unequal spacing, corners all differ, small values in the block's first cell and about
# -100 ps in its last
INDEX_1 = (10 * PS, 300 * PS, 700 * PS, 1500 * PS)
INDEX_2 = (10 * PS, 150 * PS, 500 * PS, 1200 * PS)
VALUES = ((-20 * PS, -26 * PS, -41 * PS, -70 * PS),
          (-8 * PS, -14 * PS, -30 * PS, -95 * PS),
          (6 * PS, -2 * PS, -18 * PS, -120 * PS),
          (25 * PS, 12 * PS, -9 * PS, -160 * PS))


def table(definition="goal", index_1=INDEX_1, index_2=INDEX_2, values=VALUES):
    criteria = verify.Criteria(definition, "hold", 0.9, 0.45, -1)
    library = "ugrol_sky130_fd_sc_hd__tt_025C_0v90" + ("_pushout" if definition == "pushout" else "")
    return verify.Table(library, f"{library}.lib", "sky130_fd_sc_hd__dfxtp_1", "D", "CLK", "hold_rising",
                        "fall_constraint", "tt_025C_0v90", criteria, index_1, index_2, values)


def exact_points(t, points=None):
    written = {"index_1": t.index_1, "index_2": t.index_2, "values": t.values}
    points = grids.block_points(t.index_1, t.index_2) if points is None else points
    return [(x, y, bilinear(written, x, y)) for _, _, x, y in points]


# ---- the block's points

@pytest.mark.parametrize("index_1,index_2", [
    ((10 * PS, 40 * PS, 250 * PS, 900 * PS), (15 * PS, 35 * PS, 120 * PS, 410 * PS, 1600 * PS)),
    ((15 * PS, 35 * PS, 120 * PS, 410 * PS, 1600 * PS), (10 * PS, 40 * PS, 250 * PS, 900 * PS)),
])
def test_block_points_are_proof_points_of_the_last_cells(index_1, index_2):
    block = grids.block_points(index_1, index_2)
    first_1, first_2 = len(index_1) - 3, len(index_2) - 3
    inside = [p for p in grids.proof_points(index_1, index_2) if p[0] >= first_1 and p[1] >= first_2]
    assert block == inside
    assert len(block) == 5
    assert sorted({(a, b) for a, b, _, _ in block}) == [(first_1 + a, first_2 + b) for a in (0, 1) for b in (0, 1)]

    # the last cell holds both of its points, the second at 0.65 and 0.35
    a, b = len(index_1) - 2, len(index_2) - 2
    last = [(x, y) for p, q, x, y in block if (p, q) == (a, b)]
    second = (index_1[a] + 0.65 * (index_1[a + 1] - index_1[a]), index_2[b] + 0.35 * (index_2[b + 1] - index_2[b]))
    assert len(last) == 2 and last[1] == pytest.approx(second, rel=1e-12)
    assert all(index_1[first_1] < x < index_1[-1] and index_2[first_2] < y < index_2[-1] for _, _, x, y in block)


def test_a_three_point_index_gives_every_proof_point():
    index = (10 * PS, 80 * PS, 700 * PS)
    assert grids.block_points(index, index) == grids.proof_points(index, index)


@pytest.mark.parametrize("index_1,index_2", [
    ((10 * PS, 500 * PS), (10 * PS, 100 * PS, 400 * PS, 900 * PS)),
    ((10 * PS, 100 * PS, 400 * PS, 900 * PS), (10 * PS, 500 * PS)),
])
def test_an_axis_of_two_points_is_taken_whole(index_1, index_2):
    points = grids.block_points(index_1, index_2)
    whole = grids.proof_points(index_1, index_2)
    short = 0 if len(index_1) == 2 else 1
    assert points == [point for point in whole if point[1 - short] >= 1]
    assert {point[short] for point in points} == {0}


@pytest.mark.parametrize("index_1,size", [
    ((10 * PS, 100 * PS, 100 * PS, 900 * PS), 3),
    ((10 * PS, float("nan"), 400 * PS, 900 * PS), 3),
    (INDEX_1, 1),
    (INDEX_1, 2.5),
])
def test_garbled_index_or_size_fails(index_1, size):
    with pytest.raises(UgrolError):
        grids.block_points(index_1, INDEX_2, size)


# ---- judging the block

def test_block_on_the_bilinear_value_passes():
    record = verify.proof2_judge(table(), exact_points(table()), block=3)
    assert record["ok"] and record["block"] == 3 and record["points"] == 5
    assert (record["rows"], record["columns"]) == (4, 4)
    assert record["worst"]["error_ps"] == pytest.approx(0, abs=1e-9)
    assert "last 3 x 3 block, 5 points" in verify.proof2_text([record])


def test_whole_table_record_has_no_block():
    whole = exact_points(table(), grids.proof_points(INDEX_1, INDEX_2))
    assert "block" not in verify.proof2_judge(table(), whole)


@pytest.mark.parametrize("k,share", [(0, 0.999), (0, 1.001), (4, 0.999), (4, 1.001)])
def test_just_inside_and_just_past_the_limit(k, share):
    points = exact_points(table())
    x, y, value = points[k]
    # point 0 lies where 2 ps is the limit, point 4 where 5 % is
    assert (abs(value) * grids.PROOF_REL < grids.PROOF_ABS) is (k == 0)
    direct = value + share * grids.PROOF_ABS if k == 0 else value / (1 - share * grids.PROOF_REL)
    points[k] = (x, y, direct)
    record = verify.proof2_judge(table(), points, block=3)
    assert record["ok"] is (share < 1), record["worst"]
    assert record["worst"]["related_ps"] == pytest.approx(x / PS)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_the_worst_point_is_picked_in_either_order(order):
    points = exact_points(table())
    small, large = order
    points[small] = (points[small][0], points[small][1], points[small][2] + 0.5 * PS)
    points[large] = (points[large][0], points[large][1], points[large][2] + 1.5 * PS)
    worst = verify.proof2_judge(table(), points, block=3)["worst"]
    assert worst["error_ps"] == pytest.approx(1.5, rel=1e-6)
    assert worst["related_ps"] == pytest.approx(points[large][0] / PS)
    assert worst["constrained_ps"] == pytest.approx(points[large][1] / PS)


def test_points_that_are_not_the_blocks_fail():
    whole = exact_points(table(), grids.proof_points(INDEX_1, INDEX_2))
    with pytest.raises(UgrolError, match="not proof 2's points of the last 3 x 3 block"):
        verify.proof2_judge(table(), whole, block=3)
    with pytest.raises(UgrolError, match="not proof 2's points of the written index"):
        verify.proof2_judge(table(), exact_points(table()))
    with pytest.raises(UgrolError, match="not proof 2's points of the last 3 x 3 block"):
        verify.proof2_judge(table(), exact_points(table())[:-1], block=3)
    with pytest.raises(UgrolError, match="no direct point"):
        verify.proof2_judge(table(), [], block=3)


def test_garbled_direct_value_fails():
    points = exact_points(table())
    points[2] = (points[2][0], points[2][1], float("nan"))
    with pytest.raises(UgrolError, match="not finite"):
        verify.proof2_judge(table(), points, block=3)


def test_a_table_with_a_short_axis_is_judged_on_its_whole_axis():
    small = table(index_1=INDEX_1[:2], values=VALUES[:2])
    points = exact_points(small, grids.block_points(small.index_1, small.index_2, 3))
    assert verify.proof2_judge(small, points, block=3)["ok"]
    with pytest.raises(UgrolError):
        verify.proof2_judge(small, points[1:], block=3)


# ---- fresh_proof2 on the block, the searches replaced by the written values

@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    """fresh_proof2 over made-up goal and pushout tables; each search returns the bilinear value plus offsets[k]."""
    lib = tmp_path / "ugrol_sky130_fd_sc_hd__tt_025C_0v90.lib"
    lib.write_text("")
    (tmp_path / "ugrol_sky130_fd_sc_hd__tt_025C_0v90_pushout.lib").write_text("")
    state = {"tables": {"goal": [table("goal")], "pushout": [table("pushout")]}, "offsets": {}, "searched": []}

    def fake_search(kit, cell, corner, arc, edge, work, name, entries, timescale, guides=None):
        written = {"index_1": INDEX_1, "index_2": INDEX_2, "values": VALUES}
        state["searched"].append([(x, y) for _, _, x, y, _ in entries])
        found = {}
        for i, k, x, y, _ in entries:
            value = bilinear(written, x, y) + state["offsets"].get(k, 0.0)
            found[i, k] = {"goal_ps": value / PS, "pushout_ps": value / PS}
        return found, 1.0, f"{name}.sp"

    def no_timescale(*args):
        state["timescales"] = state.get("timescales", 0) + 1
        return {"delay_s": 1e-9}

    monkeypatch.setattr(verify, "tables_of", lambda path, definition, allow_empty=False: state["tables"][definition])
    monkeypatch.setattr(verify, "Kit", lambda: None)
    monkeypatch.setattr(characterise, "run_folder", lambda run_id: tmp_path / "runs" / run_id)
    monkeypatch.setattr(characterise, "timescale_job", no_timescale)
    monkeypatch.setattr(characterise, "_search", fake_search)
    return lib, state


def test_fresh_block_searches_only_the_block(fake_run, tmp_path):
    lib, state = fake_run
    report = verify.fresh_proof2(lib, "block", jobs=1, block=3)
    assert state["searched"] == [[(x, y) for _, _, x, y in grids.block_points(INDEX_1, INDEX_2)]]
    assert report["ok"] and report["block"] == 3
    assert [(r["definition"], r["block"], r["points"]) for r in report["tables"]] == [("goal", 3, 5), ("pushout", 3, 5)]
    written = json.loads((tmp_path / "runs" / "block" / "proof2.json").read_text())
    assert written["block"] == 3 and written["ok"]


def test_fresh_block_miss_is_reported(fake_run, tmp_path, capsys):
    lib, state = fake_run
    state["offsets"][4] = 10 * PS
    assert cli.main(["proof2", "--lib", str(lib), "--run", "block", "--block", "3", "-j", "1"]) == 1
    out, err = capsys.readouterr()
    assert out.count("last 3 x 3 block, 5 points") == 2 and out.count("MISS") == 2
    assert "proof 2 misses" in err
    assert not json.loads((tmp_path / "runs" / "block" / "proof2.json").read_text())["ok"]


def test_fresh_block_pass_is_printed(fake_run, capsys):
    lib, _ = fake_run
    assert cli.main(["proof2", "--lib", str(lib), "--run", "block", "--block", "3", "-j", "1"]) == 0
    out = capsys.readouterr().out
    assert out.count(": pass") == 2 and "the last 3 x 3 block of every constraint table" in out


def test_fresh_block_on_a_garbled_index_fails_before_any_deck(fake_run):
    lib, state = fake_run
    for definition in ("goal", "pushout"):
        state["tables"][definition] = [table(definition, index_1=(10 * PS, 10 * PS, 400 * PS, 900 * PS))]
    with pytest.raises(UgrolError):
        verify.fresh_proof2(lib, "block", jobs=1, block=3)
    assert "timescales" not in state and not state["searched"]


def test_fresh_block_of_one_cell_searches_only_its_tables(fake_run):
    lib, state = fake_run
    for definition in ("goal", "pushout"):
        other = dataclasses.replace(table(definition), cell="sky130_fd_sc_hd__dfrtp_4")
        state["tables"][definition] = [other, table(definition)]
    report = verify.fresh_proof2(lib, "block", jobs=1, block=3, cell_names=["dfxtp_1"])
    assert {record["cell"] for record in report["tables"]} == {"sky130_fd_sc_hd__dfxtp_1"}
    assert len(state["searched"]) == 1 and state["timescales"] == 1


def test_fresh_block_of_a_cell_without_tables_fails_before_any_deck(fake_run):
    lib, state = fake_run
    with pytest.raises(UgrolError, match="no constraint table of sky130_fd_sc_hd__dfrtp_4"):
        verify.fresh_proof2(lib, "block", jobs=1, block=3, cell_names=["dfrtp_4"])
    assert "timescales" not in state and not state["searched"]


# ---- the committed near-threshold sample

def test_a_library_pair_without_constraint_tables_fails(capsys):
    for path, definition in ((NEAR_THRESHOLD, "goal"), (NEAR_THRESHOLD.with_name(NEAR_THRESHOLD.stem + "_pushout.lib"), "pushout")):
        assert verify.tables_of(path, definition, allow_empty=True) == [], f"{path.name} holds constraint tables"
    with pytest.raises(UgrolError, match="hold no constraint table"):
        verify.fresh_proof2(NEAR_THRESHOLD, "test_block_empty", jobs=1, block=3)
    assert cli.main(["proof2", "--lib", str(NEAR_THRESHOLD), "--run", "test_block_empty", "--block", "3", "-j", "2"]) == 1
    assert "hold no constraint table" in capsys.readouterr().err
    assert not characterise.run_folder("test_block_empty").exists()


def test_missing_pushout_sibling_fails(tmp_path):
    lib = tmp_path / NEAR_THRESHOLD.name
    lib.write_text(NEAR_THRESHOLD.read_text())
    with pytest.raises(UgrolError, match="pushout sibling"):
        verify.fresh_proof2(lib, "test_block_alone", jobs=1, block=3)


def test_a_block_in_a_band_with_candidate_tops_searches_its_proof_points_only(tmp_path, monkeypatch):
    from ugrol import slice as block_module

    ps = 1e-12
    index = [688.0 * ps, 2795.2 * ps, 4902.3 * ps, 7009.5 * ps, 9116.6 * ps]
    folder = tmp_path / "run"
    (folder / "jobs").mkdir(parents=True)
    (folder / "manifest.json").write_text(json.dumps({"commit": "0" * 40}))
    corner = "tt_080C_0v70"
    for pin in ("CLK", "D"):
        (folder / "jobs" / f"sky130_fd_sc_hd__dfxtp_1.{corner}.{pin}_capacitance.json").write_text(
            json.dumps({"rise_capacitance": 1.7e-15, "fall_capacitance": 1.8e-15}))
    grid = {"tables": {"D_hold_rising_fall": (index, index, "test")},
            "band": {"band": "0v70", "points": 14, "tops_s": [103207e-12, 68804.7e-12], "lowest_top_s": 13338.6e-12}}
    searched = []

    def fake_search(kit, cell, corner, arc, edge, work, name, entries, timescale, guides=None, **settings):
        searched.extend((x, y) for _, _, x, y, _ in entries)
        return ({(i, j): {"goal_ps": (-30 * ps + 0.02 * x - 0.05 * y) / ps, "pushout_ps": (-20 * ps + 0.02 * x - 0.05 * y) / ps}
                 for i, j, x, y, _ in entries}, 1.0, f"{name}.sp")

    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: folder)
    monkeypatch.setattr(characterise, "prepared", lambda folder, cell, corner: (grid, {"delay_s": 23e-9}))
    monkeypatch.setattr(characterise, "_search", fake_search)
    written = block_module.block("b", "dfxtp_1", corner, "D_hold_rising_fall", definitions=("goal",))
    assert [path.name for path in written] == [f"ugrol_sky130_fd_sc_hd__{corner}.lib"]
    assert len(searched) == 9 + 5
    assert {x for x, _ in searched[:9]} == set(index[1:4])
