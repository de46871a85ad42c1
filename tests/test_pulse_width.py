"""min_pulse_width: the judges, the log check, the table helpers, and one value against a 1 ps sweep of a plain deck.

tests/cases/pulse_clk_rise_entry0.txt holds the lines of one point (CLK transition 10 ps) of a pulse_job run on
sky130_fd_sc_hd__dfxtp_1 CLK rise_constraint at tt_025C_1v80; the log tests edit it.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import plain_deck
from ugrol import UgrolError, cells, characterise, netlist, ngspice, pulse, search
from ugrol.kit import Corner, Kit

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
VTH = 0.9  # V
CRITERIA = pulse.Criteria(vth=VTH, vdd=1.8, rampk=1 / 0.6, refguess=301.43)
SLEWS = [10e-12]
HIGH = pulse.setting(cells.cell(CELL), cells.cell(CELL).pulses[0], "rise")


def recorded():
    return (CASES / "pulse_clk_rise_entry0.txt").read_text()


def check(text):
    return pulse.check_deck(text, CRITERIA, SLEWS, HIGH.states)


def trial(vs, sense, q=250.0, gm=None):
    """A trial as the deck prints it, the output starting on the side opposite to sense."""
    v0 = 0.0 if sense > 0 else 1.8
    margin = sense * (vs - VTH)
    return pulse.Trial(0, 0, "SWEEP", 0, 150.0, 0.0, 150.0, v0, q, 544.0, vs, margin if gm is None else gm, 272.0,
                       680.0, int(margin > 0), line="TRIAL (built in the test)")


def proof_trial(vs, sense, q=250.0):
    return {"w": 150.0, "ld": 0.0, "wd": 150.0, "v0": 0.0 if sense > 0 else 1.8, "q": q, "samp": 544.0, "vs": vs,
            "ref": 272.0, "end": 680.0}


# ---- the judges just past the goal level, for a rising and a falling Q

@pytest.mark.parametrize("sense", [1, -1])
def test_search_judge_just_inside_and_outside_the_goal_level(sense):
    assert pulse.judge(trial(VTH + sense * 0.01, sense), sense, CRITERIA) is True
    assert pulse.judge(trial(VTH - sense * 0.01, sense, q=None), sense, CRITERIA) is False


@pytest.mark.parametrize("sense", [1, -1])
def test_proof_judge_just_inside_and_outside_the_goal_level(sense):
    assert pulse._proof_verdict(proof_trial(VTH + sense * 0.01, sense), sense, VTH, 150.0, 272.0)[0] is True
    assert pulse._proof_verdict(proof_trial(VTH - sense * 0.01, sense, q=None), sense, VTH, 150.0, 272.0)[0] is False


def test_search_judge_refuses_a_pass_without_a_crossing_and_a_wrong_start():
    with pytest.raises(UgrolError, match="no crossing"):
        pulse.judge(trial(1.8, 1, q=None), 1, CRITERIA)
    started = trial(1.8, 1)
    started.v0 = 1.8
    with pytest.raises(UgrolError, match="did not start opposite"):
        pulse.judge(started, 1, CRITERIA)


def test_proof_judge_gives_no_verdict_on_a_misplaced_pulse_or_sample():
    assert pulse._proof_verdict(proof_trial(1.8, 1) | {"wd": 150.5}, 1, VTH, 150.0, 272.0)[0] is None
    assert pulse._proof_verdict(proof_trial(1.8, 1) | {"samp": 500.0}, 1, VTH, 150.0, 272.0)[0] is None
    assert pulse._proof_verdict(proof_trial(1.8, 1), 1, VTH, 151.0, 272.0)[0] is None
    assert pulse._proof_verdict(None, 1, VTH, 150.0, 272.0)[0] is None
    assert pulse._proof_verdict("ABORTED", 1, VTH, 150.0, 272.0)[0] is None


# ---- the recorded log and its faults

def test_the_recorded_log_passes():
    found = check(recorded())
    assert found[0, 0]["value_ps"] == 154.337 and found[0, 1]["value_ps"] == 116.864
    assert found[0, 0]["sweep_trials"] == 24 and found[0, 0]["bisection_trials"] == 7
    assert found[0, 0]["ref_ps"] == 272.08


def edited(old, new, count=1):
    text = recorded()
    assert text.count(old) >= count, old
    return text.replace(old, new, count)


@pytest.mark.parametrize("old,new,match", [
    ("RESULT 0 0 154.337\n", "", "RESULT line is missing"),
    ("REFERENCE 0 1 ", "REFERENCE 0 1 xx ", "garbled reference line"),
    ("TRIAL 0 0 bisect 6 w=154.337 ld=", "TRIAL 0 0 bisect 6 w=154.337 lx=", "garbled trial line"),
    ("\nDONE\n", "\n", "no DONE line"),
    ("ENTRY 0 1 slew=10", "ENTRY 0 1 slew=20", "the deck took slew"),
])
def test_a_missing_or_garbled_line_fails(old, new, match):
    with pytest.raises(UgrolError, match=match):
        check(edited(old, new))


def test_an_aborted_trial_fails():
    lines = recorded().splitlines()
    k = next(n for n, line in enumerate(lines) if line.startswith("TRIAL 0 0 bisect 3 "))
    lines[k] = "TRIAL 0 0 bisect 3 w=154.901 ABORTED"
    with pytest.raises(UgrolError, match="ABORTED"):
        check("\n".join(lines) + "\n")


def test_a_contradicting_verdict_fails():
    with pytest.raises(UgrolError, match="contradicts"):
        check(edited("ref=272.08 end=680.849 pass=1", "ref=272.08 end=680.849 pass=0"))


def failing(line):
    """A Q=1 sweep line turned into a fail: Q still low at the sample time, no crossing."""
    head, rest = line.split(" q=", 1)
    tail = rest.split(" ref=", 1)[1]
    return f"{head} q=ABSENT samp=544.16 vs=0.001 gm=-0.899 ref={tail[:-1]}0"


def sweep_edit(fail_at, changes):
    lines = recorded().splitlines()
    for n, line in enumerate(lines):
        if line.startswith("TRIAL 0 0 sweep ") and int(line.split()[4]) in fail_at:
            lines[n] = failing(line)
        if line.startswith("SWEEP 0 0 "):
            lines[n] = f"SWEEP 0 0 changes={changes} at=144.373"
    return "\n".join(lines) + "\n"


def test_a_sweep_with_no_change_fails():
    with pytest.raises(UgrolError, match="0 changes"):
        check(sweep_edit(range(24), 0))


def test_a_sweep_with_two_changes_fails():
    with pytest.raises(UgrolError, match="2 changes"):
        check(sweep_edit([23], 2))


def test_a_sweep_miscounted_by_the_deck_fails():
    with pytest.raises(UgrolError, match="the deck counted"):
        check(sweep_edit([23], 1))


def test_a_deck_failure_line_fails_with_its_sweep():
    text = edited("SWEEP 0 0 changes=1 at=144.373", "SWEEP 0 0 changes=2 at=144.373\n"
                  "FAILED 0 0 SWEEP no single change from fail to pass in the sweep")
    with pytest.raises(UgrolError, match="no single change"):
        check(text)


# ---- greatest over states, interpolation, proof 2 points, refinement

@pytest.mark.parametrize("values,expected", [
    ({"Q=1": 154e-12, "Q=0": 117e-12}, ("Q=1", 154e-12)),
    ({"Q=0": 117e-12, "Q=1": 154e-12}, ("Q=1", 154e-12)),
    ({"CLK=0": -3e-12, "CLK=1": -1e-12}, ("CLK=1", -1e-12)),
    ({"CLK=1": -1e-12, "CLK=0": -3e-12}, ("CLK=1", -1e-12)),
])
def test_greatest_over_states_in_both_orders(values, expected):
    # the written width is the states' greatest by the constraints' own rule (search.worst)
    assert search.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"Q=1": float("nan"), "Q=0": 1e-12}, {"Q=1": None}])
def test_greatest_of_nothing_or_a_missing_value_fails(values):
    with pytest.raises(UgrolError):
        search.worst(values)


INDEX = [1e-11, 2e-11, 4e-11, 8e-11]
VALUES = [5e-11, 3e-11, 10e-11, 11e-11]  # every point differs, and the slope changes sign


@pytest.mark.parametrize("x,expected", [
    (1.5e-11, 4e-11),  # off grid, first interval
    (3e-11, 6.5e-11),  # off grid, middle interval
    (6e-11, 10.5e-11),  # off grid, last interval
    (4e-11, 10e-11),  # on a point
    (10e-11, 11.5e-11),  # past the last point: the last interval's line
    (0.5e-11, 6e-11),  # before the first point: the first interval's line
])
def test_interpolation_off_grid_and_in_the_last_interval(x, expected):
    assert pulse.interpolate(INDEX, VALUES, x) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index,values", [([1e-11, 1e-11, 2e-11], [1, 2, 3]), ([1e-11, 2e-11], [1.0]),
                                          ([1e-11], [1.0]), ([1e-11, 2e-11], [1.0, float("inf")])])
def test_interpolation_of_a_bad_table_fails(index, values):
    with pytest.raises(UgrolError):
        pulse.interpolate(index, values, 1.5e-11)


def test_proof_points_at_035_of_every_interval_and_065_of_the_last():
    points = pulse.proof_points(INDEX)
    assert [(k, share) for k, share, _ in points] == [(0, 0.35), (1, 0.35), (2, 0.35), (2, 0.65)]
    assert [x for _, _, x in points] == pytest.approx([1.35e-11, 2.7e-11, 5.4e-11, 6.6e-11], rel=1e-12)


def test_refinement_adds_missed_midpoints_worst_first_up_to_the_count():
    proof = {"points": [{"interval": 0, "error_s": 3, "limit_s": 2, "ok": False},
                        {"interval": 1, "error_s": 1, "limit_s": 2, "ok": True},
                        {"interval": 2, "error_s": 5, "limit_s": 2, "ok": False}]}
    assert pulse.refined(INDEX, proof, points=6) == pytest.approx([1e-11, 1.5e-11, 2e-11, 4e-11, 6e-11, 8e-11])
    assert pulse.refined(INDEX, proof, points=5) == pytest.approx([1e-11, 2e-11, 4e-11, 6e-11, 8e-11])
    assert pulse.refined(INDEX, proof, points=4) == INDEX


def test_settings_of_each_arc_and_a_wrong_edge():
    dfrtp = cells.cell("sky130_fd_sc_hd__dfrtp_4")
    clear = next(arc for arc in dfrtp.pulses if arc.role == "clear")
    assert pulse.setting(dfrtp, clear, "fall").mode == 3
    assert pulse.setting(dfrtp, clear, "fall").side == {"D": 1}
    assert [pulse.setting(dfrtp, dfrtp.pulses[0], edge).mode for edge in ("rise", "fall")] == [1, 2]
    with pytest.raises(UgrolError, match="no rise_constraint"):
        pulse.setting(dfrtp, clear, "rise")


# ---- each point's own priming phases

OWN = [{"ks": 1.0, "kh": 64.0, "kl": 20.0, "kd": 8.0}, {"ks": 2.0, "kh": 128.0, "kl": 40.0, "kd": 16.0},
       {"ks": 3.0, "kh": 32.0, "kl": 10.0, "kd": 4.0}]


def phase_fields(phases, slews=(10e-12, 20e-12, 40e-12)):
    cell = cells.cell(CELL)
    fields, _, _ = pulse.deck_fields(Kit(), cell, Corner.parse(CORNER), cell.pulses[0], "rise", {"delay_s": 300e-12},
                                     list(slews), phases=phases)
    return fields


@pytest.mark.parametrize("order", [OWN, OWN[::-1]])
def test_phase_fields_follow_the_entries(order):
    fields = phase_fields(order)
    assert fields["entry_i"] == "0 0 1 1 2 2"
    for key in ("ks", "kh", "kl", "kd"):
        assert fields[f"entry_{key}"] == " ".join(f"{phases[key]:g} {phases[key]:g}" for phases in order)
    assert "compose eks values " + fields["entry_ks"] + " 0\n" in ngspice.fill("pulse_width.sp", **fields)


def test_phase_fields_default_to_the_method():
    fields = phase_fields(None)
    assert [fields[f"entry_{key}"] for key in ("ks", "kh", "kl", "kd")] == ["1 1 1 1 1 1", "64 64 64 64 64 64",
                                                                             "20 20 20 20 20 20", "8 8 8 8 8 8"]


def test_phases_at_their_limits_are_taken():
    assert pulse.check_phases([OWN[0] | {"kd": 20.0, "ks": 1e-3}], 1) == [OWN[0] | {"kd": 20.0, "ks": 1e-3}]


@pytest.mark.parametrize("phases", [
    [OWN[0] | {"ks": 0.0}],
    [OWN[0] | {"kh": -64.0}],
    [OWN[0] | {"kl": float("nan")}],
    [{key: value for key, value in OWN[0].items() if key != "kd"}],
    [OWN[0] | {"kx": 1.0}],
    [OWN[0] | {"kd": 20.001}],
    [OWN[0], OWN[1]],
    [],
])
def test_a_bad_or_missing_phase_fails(phases):
    with pytest.raises(UgrolError):
        pulse.check_phases(phases, 1)
    if len(phases) == 1:
        with pytest.raises(UgrolError, match="phases"):
            phase_fields(phases * 3)


# ---- proof 1's own reading of a log

def proof_log(inside_q1=1.8, outside_q1=0.001, drop=None):
    """A proof 1 log of one point at 154.337 ps in both states of the CLK high pulse, with references of 272.08 ps
    (Q=1) and 287.06 ps (Q=0): tolerance 0.27208 and 0.28706 ps, d twice that."""
    rows = []
    for s, (sense, ref0, ref, d) in enumerate(((1, 272.097, 272.08, 0.54416), (-1, 287.051, 287.06, 0.57412))):
        v0, far = (0.0, 1.8) if sense > 0 else (1.8, 0.0)
        rows.append(f"ENTRY 0 {s} slew=10 level={int(sense > 0)} sgn={sense} value=154.337")
        rows.append(f"TRIAL 0 {s} ref0 0 w=1339.05 ld=0 wd=1339.05 v0={v0} q={ref0} samp=636.193 vs={far} gm=0.9 "
                    f"ref=318.097 end=796 pass=1")
        rows.append(f"TRIAL 0 {s} ref 0 w=1155.05 ld=0 wd=1155.05 v0={v0} q={ref} samp={2 * ref0:.6g} vs={far} gm=0.9 "
                    f"ref={ref0} end=900 pass=1")
        rows.append(f"REFERENCE 0 {s} ref={ref} tol={d / 2:.6g} span=577.493 step=24.0622 d={d}")
        for name, width in (("inside", 154.337 + d), ("outside", 154.337 - d)):
            vs = (inside_q1 if name == "inside" else outside_q1) if sense > 0 else far
            q = "ABSENT" if sense * (vs - VTH) <= 0 else "400"
            rows.append(f"TRIAL 0 {s} {name} 0 w={width:.6g} ld=0 wd={width:.6g} v0={v0} q={q} samp={2 * ref:.6g} "
                        f"vs={vs} gm=0 ref={ref} end=900 pass=0")
    rows.append("DONE")
    if drop:
        rows = [row for row in rows if not row.startswith(drop)]
    return "\n".join(rows) + "\n"


def proof(text):
    return pulse.proof_records(text, [10e-12], [154.337e-12], HIGH.states, VTH)[0]


def test_proof1_passes_inside_and_fails_outside():
    record = proof(proof_log())
    assert record["ok"] and record["inside"] is True and record["outside"] is True, record["reasons"]


def test_proof1_misses_when_outside_passes_in_every_state():
    record = proof(proof_log(outside_q1=1.8))
    assert not record["ok"] and "outside passes in every state" in record["reasons"]


def test_proof1_misses_when_inside_fails():
    assert not proof(proof_log(inside_q1=0.001))["ok"]


@pytest.mark.parametrize("drop", ["TRIAL 0 0 outside", "TRIAL 0 1 ref ", "DONE"])
def test_proof1_misses_on_a_missing_line(drop):
    record = proof(proof_log(drop=drop))
    assert not record["ok"], record


def test_proof1_misses_on_a_garbled_or_aborted_line():
    garbled = proof_log().replace("TRIAL 0 0 inside 0 w=", "TRIAL 0 0 inside 0 width=")
    aborted = "\n".join("TRIAL 0 1 inside 0 w=154.911 ABORTED" if row.startswith("TRIAL 0 1 inside") else row
                        for row in proof_log().splitlines())
    for text in (garbled, aborted):
        record = proof(text)
        assert not record["ok"] and record["inside"] is None, record


# ---- one value against a 1 ps sweep of a plain deck

def run_plain(deck, folder, **fields):
    return plain_deck.run_plain(deck, folder, netlist.netlist(CELL)[0], **fields)


@pytest.mark.ngspice
def test_clk_high_pulse_against_a_1ps_sweep(tmp_path):
    kit, cell, corner = Kit(), cells.cell(CELL), Corner.parse(CORNER)
    arc = cell.pulses[0]
    timescale = characterise.timescale_job(kit, cell, corner, tmp_path / "timescale")
    with ThreadPoolExecutor(max_workers=1) as pool:
        relaxed = pool.submit(run_plain, "pulse_clk_high_reference.sp", tmp_path / "reference")
        found, _, _ = pulse.search_points(kit, cell, corner, arc, "rise", tmp_path / "ugrol", "one", SLEWS, timescale)
        relaxed = relaxed.result()
    label, value = search.worst({name: found[0, name]["value_ps"] for name in ("Q=1", "Q=0")})
    rising = label == "Q=1"
    suffix = "1" if rising else "0"
    assert (relaxed[f"q_before_{suffix}"] < 0.1 * 1.8) == rising, relaxed
    ref_ps = relaxed[f"clk_to_q_{suffix}"] * 1e12
    assert 100 < ref_ps < 1000, relaxed

    # two seven-copy decks side by side: widths value - 6 ps to value, and value + 1 ps to value + 7 ps
    levels = {"dold": "0", "dnew": "1.8"} if rising else {"dold": "1.8", "dnew": "0"}
    runs = (("low", round(value) - 6, 7), ("high", round(value) + 1, 7))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_plain, "pulse_clk_high_sweep.sp", tmp_path / f"sweep_{name}", first_ps=f"{first}",
                               ref_ps=f"{ref_ps:.4f}", **levels) for name, first, _ in runs]
        halves = [future.result() for future in futures]
    rows = []
    for (name, first, count), plain in zip(runs, halves):
        for j in range(count):
            width_ps = (plain[f"trail_{j}"] - plain[f"lead_{j}"]) * 1e12
            assert width_ps == pytest.approx(first + j, abs=0.05), (name, j, width_ps)
            before, sample = plain[f"q_before_{j}"], plain[f"q_sample_{j}"]
            assert (before < VTH) == rising, f"{name} copy {j}: Q does not start opposite the new value"
            rows.append((width_ps, sample, (sample > VTH) == rising))
    table = "\n".join(f"  width {w:8.3f} ps  Q {vq:.4f} V  {'pass' if ok else 'fail'}" for w, vq, ok in rows)
    passes = [ok for _, _, ok in rows]
    changes = sum(1 for a, b in zip(passes, passes[1:]) if a != b)
    assert changes == 1 and not passes[0] and passes[-1], f"the sweep shows {changes} changes:\n{table}"
    first_pass = next(w for w, _, ok in rows if ok)
    assert abs(first_pass - value) <= 1.0, (
        f"{CELL} min_pulse_width rise_constraint at 10 ps ({label}): search {value:.3f} ps, first passing width of "
        f"the 1 ps sweep {first_pass:.3f} ps; relaxed CLK to Q {ref_ps:.3f} ps\n{table}")

    # proof 1 at the searched value passes; a value 5 ps too wide fails outside
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(pulse.proof1, kit, cell, corner, arc, "rise", SLEWS, [(value + extra) * 1e-12],
                               tmp_path / f"proof1_{extra}", timescale) for extra in (0.0, 5.0)]
        right, wrong = (future.result() for future in futures)
    assert right["ok"], right["records"]
    assert not wrong["ok"] and "outside passes in every state" in wrong["records"][0]["reasons"], wrong["records"]


# ---- the job's refinement loop, with the deck replaced by a function of the slew

def fake_search(function):
    """A stand-in for search_points: Q=1 takes function(x), Q=0 a line that crosses it at 200 ps."""
    def search_points(kit, cell, corner, arc, edge, work, name, slews, timescale):
        found = {}
        for i, x in enumerate(slews):
            found[i, "Q=1"] = {"value_ps": function(x) * 1e12}
            found[i, "Q=0"] = {"value_ps": function(x) * 1e12 + (x - 200e-12) * 0.05e12}
        return found, 1.0, f"{work}/{name}.sp"
    return search_points


def fake_job(monkeypatch, tmp_path, function, index):
    monkeypatch.setattr(pulse, "search_points", fake_search(function))
    cell = cells.cell(CELL)
    return pulse.pulse_job(Kit(), cell, Corner.parse(CORNER), cell.pulses[0], "rise", tmp_path, {"delay": (index, [])},
                           {"delay_s": 300e-12})


def test_the_job_refines_where_proof2_misses(monkeypatch, tmp_path):
    def curved(x):
        return 100e-12 + x * x / 1e-9

    job = fake_job(monkeypatch, tmp_path, curved, [10e-12, 500e-12, 1500e-12])
    assert not job["proof2_rounds"][0]["ok"] and job["refined"]
    assert job["proof2"]["ok"] and not job["left_out"]
    assert 3 < len(job["index_1"]) <= pulse.MAX_POINTS
    for x, value, one, zero in zip(job["index_1"], job["values"], job["states"]["Q=1"], job["states"]["Q=0"]):
        assert value == max(one, zero)
        assert one == pytest.approx(curved(x), abs=1e-18)
    assert job["values"][0] == job["states"]["Q=1"][0] and job["values"][-1] == job["states"]["Q=0"][-1]


def test_a_table_that_still_misses_at_the_count_is_left_out(monkeypatch, tmp_path):
    monkeypatch.setattr(pulse, "MAX_POINTS", 4)

    def kinked(x):
        return 100e-12 + abs(x - 300e-12) * 0.5

    job = fake_job(monkeypatch, tmp_path, kinked, [10e-12, 100e-12, 1000e-12])
    assert job["left_out"] and not job["proof2"]["ok"] and len(job["index_1"]) == 4
    worst = job["proof2"]["worst"]
    assert worst["error_s"] > worst["limit_s"] > 0
    assert job["values"] == [max(a, b) for a, b in zip(job["states"]["Q=1"], job["states"]["Q=0"])]


@pytest.mark.parametrize("samp, judged", [(14375.3, True), (14375.5, False)])
def test_proof_judge_takes_the_sample_time_to_its_printed_digits(samp, judged):
    # run d2 at tt_025C_0v90: a reference delay of 7187.63 ps and a sample time printed as 14375.3 ps
    long = {"w": 4000.0, "ld": 0.0, "wd": 4000.0, "v0": 0.0, "q": 9000.0, "samp": samp, "vs": 0.89, "ref": 7187.63,
            "end": 20000.0}
    assert (pulse._proof_verdict(long, 1, 0.45, 4000.0, 7187.63)[0] is not None) is judged


@pytest.mark.parametrize("measured, judged", [(14499.4, True), (14499.5, False)])
def test_proof_judge_takes_the_measured_width_to_its_printed_digits(measured, judged):
    # run sw1 at tt_025C_1v00: the relaxed pulse programmed as 14499.3 ps and measured as 14499.4 ps; one unit of the
    # sixth digit (0.1 ps) and the stimulus allowance (0.02 ps) apart at most
    wide = {"w": 14499.3, "ld": 0.0, "wd": measured, "v0": 0.0, "q": 2927.18, "samp": 5854.7, "vs": 1.0, "ref": 2927.35,
            "end": 7319.18}
    assert (pulse._proof_verdict(wide, 1, 0.5, 14499.3, 2927.35)[0] is not None) is judged
