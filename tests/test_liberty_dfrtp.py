"""sky130_fd_sc_hd__dfrtp_4 in Liberty: recovery, removal, clear and min_pulse_width, the rewrite, and the planted
swap of setup and hold."""

import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import ugrol.assemble as assemble
from ugrol import UgrolError, cells, characterise
from ugrol.cli import main
from ugrol.kit import Corner
from ugrol.liberty import max_capacitance, read_comment, read_library, rewrite_library, write_library

from test_liberty import assert_close

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
PATCH = Path(__file__).parent / "faults" / "setup_hold_swapped.patch"
SAMPLE = ROOT / "samples" / "tt_025C_1v80" / "ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib"
STA_SCRIPT = ROOT / "sta" / "read_liberty.tcl"
DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"
COMMENT = "Constraints: goal definition (test library written from tests/cases/dfrtp_4_result.json)."
RULE = "min_pulse_width: test rule text."


@pytest.fixture
def result():
    return json.loads((CASES / "dfrtp_4_result.json").read_text())


@pytest.fixture
def flop():
    return json.loads((CASES / "dfxtp_1_result.json").read_text())


def write(path, header, kit, results, corner="tt_025C_1v80", definition="goal"):
    return write_library(path, header, Corner.parse(corner), results, definition, kit.area, COMMENT)


def timing_groups(path, cell, pin):
    """{timing_type: liberty-parser timing group} of one pin, read from the written text."""
    library = parse_liberty(Path(path).read_text())
    (group,) = [g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell]
    (pin_group,) = [g for g in group.get_groups("pin") if str(g.args[0]).strip('"') == pin]
    found = {}
    for t in pin_group.get_groups("timing"):
        found.setdefault(str(t["timing_type"]).strip('"'), []).append(t)
    return found


def tables_of(group):
    return sorted(g.group_name for g in group.groups)


# ---- writing and reading


def test_round_trip(tmp_path, header, kit, result):
    path = write(tmp_path / "goal.lib", header, kit, [result])
    back = read_library(path)
    assert_close(back[DFRTP_4], result)
    assert back[DFRTP_4]["delays"][0]["cell_rise"]["values"][2][2] == pytest.approx(5.256712345e-10, abs=1e-20)
    assert back[DFRTP_4]["ff"]["clear"] == "!RESET_B"


def test_recovery_and_removal_write_no_fall_constraint(tmp_path, header, kit, result):
    path = write(tmp_path / "goal.lib", header, kit, [result])
    groups = timing_groups(path, DFRTP_4, "RESET_B")
    for timing_type in ("recovery_rising", "removal_rising"):
        (group,) = groups[timing_type]
        assert tables_of(group) == ["rise_constraint"], timing_type
        assert str(group["related_pin"]).strip('"') == "CLK"
    back = {g["timing_type"]: g for g in read_library(path)[DFRTP_4]["constraints"]}
    for timing_type in ("recovery_rising", "removal_rising"):
        assert set(back[timing_type]) == {"pin", "related_pin", "timing_type", "rise_constraint"}


def test_clear_has_only_cell_fall_and_fall_transition(tmp_path, header, kit, result):
    path = write(tmp_path / "goal.lib", header, kit, [result])
    (group,) = timing_groups(path, DFRTP_4, "Q")["clear"]
    assert tables_of(group) == ["cell_fall", "fall_transition"]
    assert str(group["related_pin"]).strip('"') == "RESET_B"
    assert str(group["timing_sense"]) == "positive_unate"
    (clear,) = [g for g in read_library(path)[DFRTP_4]["delays"] if g["timing_type"] == "clear"]
    assert set(clear) == {"pin", "related_pin", "timing_type", "timing_sense", "cell_fall", "fall_transition"}


def test_min_pulse_width_round_trip(tmp_path, header, kit, result):
    path = write(tmp_path / "goal.lib", header, kit, [result])
    (clock,) = timing_groups(path, DFRTP_4, "CLK")["min_pulse_width"]
    (clear,) = timing_groups(path, DFRTP_4, "RESET_B")["min_pulse_width"]
    assert tables_of(clock) == ["fall_constraint", "rise_constraint"]
    assert tables_of(clear) == ["fall_constraint"]
    assert str(clear["related_pin"]).strip('"') == "RESET_B"

    # one-dimensional template of its own
    text = path.read_text()
    assert 'rise_constraint ("related_pin_transition_3")' in text
    library = parse_liberty(text)
    (template,) = [g for g in library.get_groups("lu_table_template") if str(g.args[0]).strip('"') == "related_pin_transition_3"]
    assert str(template["variable_1"]) == "related_pin_transition" and template.get("variable_2") is None

    assert_close(read_library(path)[DFRTP_4]["pulses"], result["pulses"], "pulses")


def test_kit_pulse_groups_read(kit):
    # the kit's own min_pulse_width groups, for their form only
    found = kit.cell_tables("tt_025C_1v80", DFRTP_4)
    forms = {(p["pin"], p["related_pin"]): sorted(k for k in p if k.endswith("_constraint")) for p in found["pulses"]}
    assert forms == {("CLK", "CLK"): ["fall_constraint", "rise_constraint"], ("RESET_B", "RESET_B"): ["fall_constraint"]}
    for pulse in found["pulses"]:
        for key in ("rise_constraint", "fall_constraint"):
            if key in pulse:
                assert len(pulse[key]["index_1"]) == len(pulse[key]["values"]) > 1


# ---- bad input writes nothing


def pulse_zero(r):
    r["pulses"][0]["rise_constraint"]["values"][1] = 0.0


def pulse_negative(r):
    r["pulses"][1]["fall_constraint"]["values"][0] = -1e-15


def pulse_nan(r):
    r["pulses"][0]["fall_constraint"]["values"][2] = float("nan")


def pulse_short(r):
    r["pulses"][0]["rise_constraint"]["values"].pop()


def pulse_two_dimensional(r):
    r["pulses"][1]["fall_constraint"]["index_2"] = [2e-11, 4e-10, 1.2e-09]


def pulse_nested(r):
    r["pulses"][1]["fall_constraint"]["values"] = [r["pulses"][1]["fall_constraint"]["values"]] * 3


def pulse_other_pin(r):
    r["pulses"][1]["related_pin"] = "CLK"


def pulse_twice(r):
    r["pulses"].append(copy.deepcopy(r["pulses"][0]))


def pulse_no_table(r):
    del r["pulses"][1]["fall_constraint"]


def pulse_in_constraints(r):
    r["constraints"].append(r["pulses"].pop(0))


def recovery_fall(r):
    r["constraints"][2]["fall_constraint"] = copy.deepcopy(r["constraints"][2]["rise_constraint"])


def removal_fall(r):
    r["constraints"][3]["fall_constraint"] = copy.deepcopy(r["constraints"][3]["rise_constraint"])


def clear_rise(r):
    r["delays"][1]["cell_rise"] = copy.deepcopy(r["delays"][1]["cell_fall"])


def clear_without_transition(r):
    del r["delays"][1]["fall_transition"]


@pytest.mark.parametrize("spoil, message", [
    (pulse_zero, r"min_pulse_width CLK to CLK rise_constraint: a min_pulse_width of 0 s is not positive"),
    (pulse_negative, r"min_pulse_width RESET_B to RESET_B fall_constraint: a min_pulse_width of -1e-15 s is not positive"),
    (pulse_nan, r"fall_constraint values: value nan is not finite"),
    (pulse_short, r"rise_constraint: values have 2 entries, index_1 3 points"),
    (pulse_two_dimensional, r"needs index_1 and values alone, not \['index_1', 'index_2', 'values'\]"),
    (pulse_nested, r"are not one value a point"),
    (pulse_other_pin, r"related_pin CLK is not the pulsed pin RESET_B itself"),
    (pulse_twice, r"pin CLK has a second min_pulse_width group"),
    (pulse_no_table, r"none of the tables rise_constraint, fall_constraint is there"),
    (pulse_in_constraints, r"a min_pulse_width group goes in pulses"),
    (recovery_fall, r"recovery_rising RESET_B to CLK: a fall_constraint is given, but recovery_rising takes "
                    r"rise_constraint alone"),
    (removal_fall, r"removal_rising RESET_B to CLK: a fall_constraint is given"),
    (clear_rise, r"clear Q to RESET_B: cell_rise is given, but clear takes cell_fall and fall_transition alone"),
    (clear_without_transition, r"clear Q to RESET_B: fall_transition is missing"),
])
def test_bad_result_writes_nothing(tmp_path, header, kit, result, spoil, message):
    bad = copy.deepcopy(result)
    spoil(bad)
    with pytest.raises(UgrolError, match=message):
        write(tmp_path / "bad.lib", header, kit, [bad])
    assert list(tmp_path.iterdir()) == []


def test_smallest_positive_pulse_is_written(tmp_path, header, kit, result):
    # just inside the limit: 1e-6 ps is kept to its written digits
    result["pulses"][1]["fall_constraint"]["values"][0] = 1e-18
    path = write(tmp_path / "goal.lib", header, kit, [result])
    (clear,) = [p for p in read_library(path)[DFRTP_4]["pulses"] if p["pin"] == "RESET_B"]
    assert clear["fall_constraint"]["values"][0] == pytest.approx(1e-18, rel=1e-9)


RECOVERY_TABLE = """rise_constraint ("related_pin_transition_3_x_constrained_pin_transition_3") {
          index_1 ("0.02, 0.4, 1.2");
          index_2 ("0.02, 0.4, 1.2");
          values ("0.02937, 0.03681, 0.05594", \\
            "0.01768, 0.02523, 0.04431", \\
            "-0.00164, 0.00583, 0.02497");"""


@pytest.mark.parametrize("old, new, message", [
    ('rise_constraint ("related_pin_transition_3")',
     'rise_constraint ("related_pin_transition_3_x_constrained_pin_transition_3")',
     r"min_pulse_width related_pin CLK rise_constraint: lu_table_template .* not related_pin_transition alone"),
    ('values ("0.14237, 0.16314, 0.21196")', 'values ("0.14237, 0.16314")',
     r"min_pulse_width related_pin CLK rise_constraint: values have shape \(1, 2\), index_1 3 points"),
    (RECOVERY_TABLE, 'rise_constraint ("related_pin_transition_3") {\n          index_1 ("0.02, 0.4, 1.2");\n'
     '          values ("0.02937, 0.03681, 0.05594");',
     r"recovery_rising related_pin CLK rise_constraint: the table is not two-dimensional"),
    ('        fall_constraint ("related_pin_transition_3") {\n          index_1 ("0.02, 0.4, 1.2");\n'
     '          values ("0.27351, 0.29418, 0.34382");\n        }\n', "",
     r"pin RESET_B timing min_pulse_width related_pin RESET_B: neither rise_constraint nor fall_constraint is there"),
])
def test_garbled_groups_fail_to_read(tmp_path, header, kit, result, old, new, message):
    path = write(tmp_path / "goal.lib", header, kit, [result])
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    with pytest.raises(UgrolError, match=message):
        read_library(path)


def test_max_capacitance_of_a_clear_uses_fall_transition(result):
    clear = copy.deepcopy(result["delays"][1])
    assert max_capacitance(clear, 3e-10) == pytest.approx(4e-14)

    # at the first input slew, 20 ps, fall_transition is 26.53, 41.86 and 80.31 ps at 1, 12 and 40 fF
    want = 12e-15 + (60e-12 - 41.86e-12) / (80.31e-12 - 41.86e-12) * 28e-15
    assert max_capacitance(clear, 6e-11) == pytest.approx(want, rel=1e-9)

    del clear["fall_transition"]
    with pytest.raises(UgrolError, match=r"clear RESET_B to Q: the fall_transition table is missing"):
        max_capacitance(clear, 6e-11)


# ---- the rewrite


def test_rewrite_leaves_dfrtp_4_as_written(tmp_path, header, kit, result, flop):
    path = write(tmp_path / "ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib", header, kit, [flop, result])
    before = path.read_text()
    assert main(["rewrite", "--lib", str(path)]) == 0
    assert path.read_text() == before
    back = read_library(path)
    assert_close(back[DFRTP_4], result)
    assert_close(back[DFXTP_1], {**flop, "pulses": []})
    assert read_comment(path) == COMMENT


def test_rewrite_leaves_the_sample_as_committed(tmp_path):
    path = tmp_path / SAMPLE.name
    shutil.copy(SAMPLE, path)
    before = read_library(path)
    rewrite_library(path)
    assert path.read_text() == SAMPLE.read_text()
    assert_close(read_library(path), before, "library")


def no_comment(text):
    return text[text.index("*/") + 3:]


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("    area : ", '    cell_footprint : "dfrtp";\n    area : ', 1),
     r"the writer would drop 1 attributes or groups: library/cell\(sky130_fd_sc_hd__dfrtp_4\)/cell_footprint"),
    (lambda text: text.replace('library ("ugrol_sky130_fd_sc_hd__', 'library ("sky130_fd_sc_hd__', 1),
     r"library 'sky130_fd_sc_hd__tt_025C_1v80' is not named ugrol_sky130_fd_sc_hd__CORNER\[_pushout\]"),
    (no_comment, r"the file does not open with a comment"),
])
def test_rewrite_refuses_what_it_would_lose(tmp_path, header, kit, result, spoil, message):
    path = write(tmp_path / "goal.lib", header, kit, [result])
    text = spoil(path.read_text())
    path.write_text(text)
    with pytest.raises(UgrolError, match=message):
        rewrite_library(path)
    assert path.read_text() == text


def test_rewrite_of_a_missing_library_fails(tmp_path, capsys):
    assert main(["rewrite", "--lib", str(tmp_path / "missing.lib")]) == 1
    assert "missing.lib: cannot read the Liberty file" in capsys.readouterr().err


# ---- the planted fault


def patched_copy(tmp_path):
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy_root / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=copy_root,
                         capture_output=True, text=True, timeout=60)
    return copy_root, run


def test_fault_patch_says_what_it_is_and_applies_cleanly(tmp_path):
    head = "".join(PATCH.read_text().splitlines(keepends=True)[:10])
    assert "deliberate test bug" in head
    copy_root, run = patched_copy(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Hunk" not in run.stdout and not run.stderr, run.stdout + run.stderr
    assert "deliberate test bug" not in (ROOT / "src" / "ugrol" / "liberty.py").read_text()


def test_fault_swaps_setup_and_hold_of_dfrtp_4(tmp_path, header, kit, result, flop):
    copy_root, run = patched_copy(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    path = write(tmp_path / "ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib", header, kit, [flop, result])
    before = read_library(path)
    done = subprocess.run([sys.executable, "-m", "ugrol.cli", "rewrite", "--lib", str(path)], cwd=copy_root,
                          env={**os.environ, "PYTHONPATH": str(copy_root / "src")}, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    after = read_library(path)

    written = {g["timing_type"]: g for g in before[DFRTP_4]["constraints"]}
    swapped = {g["timing_type"]: g for g in after[DFRTP_4]["constraints"]}
    for timing_type, other in (("setup_rising", "hold_rising"), ("hold_rising", "setup_rising")):
        for key in ("rise_constraint", "fall_constraint"):
            assert swapped[timing_type][key] == written[other][key]
            assert swapped[timing_type][key] != written[timing_type][key]
    for timing_type in ("recovery_rising", "removal_rising"):
        assert swapped[timing_type] == written[timing_type]
    for key in ("pins", "delays", "pulses", "ff"):
        assert after[DFRTP_4][key] == before[DFRTP_4][key], key
    assert after[DFXTP_1] == before[DFXTP_1]


# ---- assembly from job results


def job_folder(tmp_path, result, top_s=None, left_out=()):
    """A run folder with the job results that cell_result reads, made from the test result (both definitions'
    constraint values the same, so both libraries match it)."""
    prefix = f"{DFRTP_4}.tt_025C_1v80"
    jobs = {}
    for pin, found in result["pins"].items():
        if found["direction"] == "input":
            jobs[f"{pin}_capacitance"] = {"kind": "capacitance", "pin": pin, "rise_capacitance": found["rise_capacitance"],
                                          "fall_capacitance": found["fall_capacitance"]}
    for group in result["constraints"]:
        for key in ("rise_constraint", "fall_constraint"):
            if key in group:
                edge = key.split("_")[0]
                table = group[key]
                jobs[f"{group['pin']}_{group['timing_type']}_{edge}"] = {
                    "kind": "constraint", "pin": group["pin"], "timing_type": group["timing_type"], "edge": edge,
                    "index_1": table["index_1"], "index_2": table["index_2"],
                    "worst": {"goal": table["values"], "pushout": table["values"]}}
    for group in result["delays"]:
        jobs[f"{group['related_pin']}_{group['pin']}_{group['timing_type']}"] = {
            "kind": "delay", "pin": group["pin"], "related_pin": group["related_pin"], "timing_type": group["timing_type"],
            "timing_sense": group["timing_sense"], "index_1": group["cell_fall"]["index_1"],
            "index_2": group["cell_fall"]["index_2"],
            "tables": {form: group[form]["values"] for form in ("cell_rise", "cell_fall", "rise_transition",
                                                                 "fall_transition") if form in group}}
    for group in result["pulses"]:
        for key in ("rise_constraint", "fall_constraint"):
            if key in group:
                edge = key.split("_")[0]
                name = f"{group['pin']}_min_pulse_width_{edge}"
                jobs[name] = {"kind": "pulse", "pin": group["pin"], "related_pin": group["pin"],
                              "timing_type": "min_pulse_width", "edge": edge, "index_1": group[key]["index_1"],
                              "values": group[key]["values"], "left_out": name in left_out}
    if top_s is not None:
        scope = {"top_s": top_s, "max_capacitance_f": {"Q": 3e-14},
                 "kept": {name: {"index": [job["index_1"], job["index_2"]]} for name, job in jobs.items()
                          if job["kind"] == "constraint"},
                 "delays": [job for job in jobs.values() if job["kind"] == "delay"]}
        jobs["range"] = {"kind": "range", "definitions": {"goal": scope, "pushout": scope}}
    (tmp_path / "jobs").mkdir()
    for name, job in jobs.items():
        (tmp_path / "jobs" / f"{prefix}.{name}.json").write_text(json.dumps(job))
    return tmp_path, [(f"{prefix}.{name}", job["kind"], ()) for name, job in jobs.items()]


@pytest.fixture
def pulse_module(monkeypatch):
    monkeypatch.setattr(assemble, "PULSE_RULE", RULE)


def test_cell_result_from_jobs(tmp_path, result):
    folder, names = job_folder(tmp_path, result)
    cell, corner = cells.cell("dfrtp_4"), Corner.parse("tt_025C_1v80")
    wanted = {(name, kind) for name, kind, _ in characterise.jobs_of(cell, corner) if kind not in ("grid", "timescale")}
    assert {(name, kind) for name, kind, _ in names} == wanted
    for definition in ("goal", "pushout"):
        assert_close(assemble.cell_result(folder, cell, corner, definition), result)


@pytest.mark.parametrize("top_s, kept", [
    (3e-10, 2),  # between points: the first point above is kept
    (4e-10, 3),  # on a point: that point and the first above
    (1e-11, 1),  # under every point
    (2e-9, 3),   # over every point
])
def test_cell_result_keeps_the_pulse_points_that_cover_the_range(tmp_path, monkeypatch, result, top_s, kept):
    folder, names = job_folder(tmp_path, result, top_s=top_s)
    monkeypatch.setattr(assemble, "jobs_of", lambda cell, corner: names)
    built = assemble.cell_result(folder, cells.cell("dfrtp_4"), Corner.parse("tt_025C_1v80"), "goal")
    for group, want in zip(built["pulses"], result["pulses"]):
        for key in ("rise_constraint", "fall_constraint"):
            if key in want:
                assert group[key]["index_1"] == want[key]["index_1"][:kept]
                assert group[key]["values"] == want[key]["values"][:kept]
    assert built["pins"]["CLK"]["max_transition"] == top_s


def test_cell_result_leaves_out_a_pulse_table(tmp_path, monkeypatch, result):
    folder, names = job_folder(tmp_path, result, left_out=("CLK_min_pulse_width_fall", "RESET_B_min_pulse_width_fall"))
    monkeypatch.setattr(assemble, "jobs_of", lambda cell, corner: names)
    built = assemble.cell_result(folder, cells.cell("dfrtp_4"), Corner.parse("tt_025C_1v80"), "goal")
    assert [(g["pin"], sorted(k for k in g if k.endswith("_constraint"))) for g in built["pulses"]] == \
        [("CLK", ["rise_constraint"])]


@pytest.mark.parametrize("spoil, message", [
    (lambda jobs: jobs.pop(f"{DFRTP_4}.tt_025C_1v80.RESET_B_min_pulse_width_fall"),
     r"min_pulse_width on RESET_B fall: 0 job results match, not one"),
    (lambda jobs: jobs[f"{DFRTP_4}.tt_025C_1v80.CLK_min_pulse_width_rise"].pop("left_out"),
     r"min_pulse_width on CLK rise: left_out is None, not true or false"),
    (lambda jobs: jobs[f"{DFRTP_4}.tt_025C_1v80.CLK_min_pulse_width_rise"].update(related_pin="D"),
     r"min_pulse_width on CLK rise: the job holds related_pin D"),
    (lambda jobs: jobs.pop(f"{DFRTP_4}.tt_025C_1v80.RESET_B_Q_clear"),
     r"clear RESET_B to Q: 0 job results match, not one"),
])
def test_cell_result_refuses_missing_or_garbled_jobs(tmp_path, monkeypatch, result, spoil, message):
    folder, names = job_folder(tmp_path, result)
    jobs = {path.stem: json.loads(path.read_text()) for path in (folder / "jobs").glob("*.json")}
    spoil(jobs)
    for path in (folder / "jobs").glob("*.json"):
        path.unlink()
    for name, job in jobs.items():
        (folder / "jobs" / f"{name}.json").write_text(json.dumps(job))
    monkeypatch.setattr(assemble, "jobs_of", lambda cell, corner: [n for n in names if n[0] in jobs])
    with pytest.raises(UgrolError, match=message):
        assemble.cell_result(folder, cells.cell("dfrtp_4"), Corner.parse("tt_025C_1v80"), "goal")


def test_libraries_from_jobs_say_how_each_constraint_is_judged(tmp_path, monkeypatch, kit, result, pulse_module):
    folder, names = job_folder(tmp_path, result)
    monkeypatch.setattr(assemble, "jobs_of", lambda cell, corner: names)
    paths = assemble.write_libraries(folder, kit, [cells.cell("dfrtp_4")], [Corner.parse("tt_025C_1v80")])
    assert [path.name for path in paths] == ["ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib",
                                             "ugrol_sky130_fd_sc_hd__tt_025C_1v80_pushout.lib"]
    for path, definition in zip(paths, ("goal", "pushout")):
        comment = " ".join(read_comment(path).split())
        assert (f"Constraints (setup_rising, hold_rising, recovery_rising, removal_rising) use the {definition} "
                f"definition") in comment
        assert "recovery_rising is judged as setup is, on Q taking D = 1 once RESET_B rises." in comment
        cleared = ("on its cleared side of output_threshold_pct" if definition == "goal"
                   else "within 10 % of the supply of its cleared rail")
        assert (f"removal_rising is a holding arc: Q stays {cleared} from the clock edge to 2 x the relaxed "
                f"clock-to-output delay after the later of the clock edge and the end of RESET_B's ramp") in comment
        assert "RESET_B is asserted with no clock edge since." in comment
        assert f"The min_pulse_width tables are the same in both libraries. {RULE}" in comment
        assert_close(read_library(path)[DFRTP_4], result)


def test_comment_without_recovery_or_pulses_names_neither(flop):
    comment = assemble.constraint_comment("goal", [flop])
    assert comment.startswith("Constraints (setup_rising, hold_rising) use the goal definition:")
    assert "recovery_rising" not in comment and "removal_rising" not in comment and "min_pulse_width" not in comment


# ---- OpenSTA and Yosys


def test_opensta_reads_dfrtp_4(tmp_path, header, kit, result):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = write(tmp_path / "goal.lib", header, kit, [result])
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                         env={**os.environ, "UGROL_LIBERTY": str(path)}, capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert f"Cell {DFRTP_4}" in out, out
    for arc in ("setup", "hold", "recovery", "removal", "width", "Reg Clk to Q", "Reg Set/Clr"):
        assert f"\n  {arc}\n" in out, arc
    assert " RESET_B -> RESET_B\n  width\n  v -> ^\n" in out, out


def test_yosys_reads_dfrtp_4(tmp_path, header, kit, result):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    path = write(tmp_path / "goal.lib", header, kit, [result])
    run = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Imported 1 cell types from liberty file." in run.stdout, run.stdout
