"""Proof 4 (ugrol.paths): the 10 % judge, the worst data edge, recorded logs, OpenSTA's sums and the launch flops.
The run end to end is CI's `ugrol verify --run ci` on the rebuilt tt_025C_1v80 libraries."""

from dataclasses import replace
from pathlib import Path

import pytest

from ugrol import UgrolError, paths
from ugrol.liberty import bilinear, read_library

CASES = Path(__file__).parent / "cases"
SAMPLE = Path(__file__).parents[1] / "samples" / "tt_025C_1v80" / "ugrol_sky130_fd_sc_hd__tt_025C_1v80.lib"
# the sample's dfxtp_1 with a dfrtp_4 whose tables were made up for the tests
TWO_LAUNCHES = CASES / "timed_path_dfrtp_4.lib"
DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
LINKED = "TIMED cell ff1=sky130_fd_sc_hd__dfxtp_1\nTIMED cell ff2=sky130_fd_sc_hd__dfxtp_1\n"
PS = 1e-12
# the fields that filled the recorded deck (tt_025C_1v80, goal, unloaded path)
RECORDED = {"definition": "goal", "push": 0, "vdd": 1.8, "vth": 0.9, "vin": 0.9, "load": 0.0, "light": 5e-16,
            "slew": 1e-11, "cap": 40, "quick": 5e-11, "rampk": 1 / 0.6, "kd": 8.0}


# ---- the judge just past 10 % and just inside


@pytest.mark.parametrize("sta, ok", [(439.999 * PS, True), (440.001 * PS, False), (360.001 * PS, True),
                                     (359.999 * PS, False), (400.0 * PS, True)])
def test_agreement_at_ten_percent(sta, ok):
    error, agreed = paths.agree(sta, 400.0 * PS)
    assert agreed is ok, error


def test_agreement_on_a_negative_skew():
    assert paths.agree(-108.9 * PS, -100.0 * PS)[1] and not paths.agree(-110.1 * PS, -100.0 * PS)[1]


# ---- one trial at the output threshold and at the pushout limit

REF = 272.292  # ps


def trial(mode, edge, vs, q=300.0):
    criteria = paths.Criteria("pushout", mode, edge, 1.8, 0.9)
    old = 0.0 if edge == "rise" else 1.8
    return paths.Trial(mode, edge, "BISECT", 1, 400.0, lk=0.0, ck=400.0, n0=old, dl=281.3,
                       v0=0.0 if criteria.sense > 0 else 1.8, q=q, samp=2 * REF, vs=vs,
                       gm=criteria.sense * (vs - 0.9), pm=1.1 * REF - q, end=700.0, stop=700.0), criteria


@pytest.mark.parametrize("mode, edge, vs, passed", [
    ("setup", "rise", 0.900001, True), ("setup", "rise", 0.899999, False),
    ("hold", "rise", 0.899999, True), ("hold", "rise", 0.900001, False),
])
def test_goal_at_the_output_threshold(mode, edge, vs, passed):
    one, criteria = trial(mode, edge, vs)
    assert paths.judge(one, replace(criteria, definition="goal"), REF)[0] is passed


@pytest.mark.parametrize("q, passed", [(299.520, True), (299.522, False)])  # 1.10 x 272.292 ps = 299.5212 ps
def test_pushout_at_1_10_x_the_reference_delay(q, passed):
    one, criteria = trial("setup", "fall", 0.0001, q)
    assert paths.judge(one, criteria, REF)[0] is passed


def test_a_trial_without_a_launch_has_no_verdict():
    one, criteria = trial("setup", "rise", 1.79)
    with pytest.raises(UgrolError, match="dl not measured"):
        paths.judge(replace(one, dl=None), criteria, REF)


# ---- the worst data edge: the largest period, the smallest skew


@pytest.mark.parametrize("rise, fall", [(336.5, 399.0), (399.0, 336.5)])
def test_worst_edge_in_both_orders(rise, fall):
    found = {("setup", "rise"): {"x_ps": rise}, ("setup", "fall"): {"x_ps": fall},
             ("hold", "rise"): {"x_ps": rise - 7}, ("hold", "fall"): {"x_ps": fall - 7}}
    assert paths.figures(found) == (399.0, 329.5)


# ---- recorded OpenSTA output


def test_sta_figures_parse():
    text = LINKED + "\n".join(["TIMED setup_period_rise_ns=0.330363", "TIMED hold_skew_rise_ns=0.322977",
                      "TIMED setup_period_fall_ns=0.400085", "TIMED hold_skew_fall_ns=0.376249",
                      "TIMED setup_period_ns=0.400085", "TIMED hold_skew_ns=0.322977"])
    found = paths.parse_sta(text)
    assert found["setup_period"] == pytest.approx(400.085 * PS, abs=1e-18)
    assert found["hold_skew"] == pytest.approx(322.977 * PS, abs=1e-18)
    with pytest.raises(UgrolError, match="twice"):
        paths.parse_sta(text + "\nTIMED hold_skew_ns=0.322977")
    with pytest.raises(UgrolError, match="garbled"):
        paths.parse_sta(text.replace("hold_skew_ns=0.322977", "hold_skew_ns=0.32x"))
    with pytest.raises(UgrolError, match="not the worst"):
        paths.parse_sta(text.replace("setup_period_ns=0.400085", "setup_period_ns=0.330363"))


@pytest.mark.parametrize("case, message", [("timed_path_sta_black_box.txt", "Warning 198"),
                                           ("timed_path_sta_reports_only.txt", "printed no setup_period")])
def test_sta_run_without_figures_fails(case, message):
    with pytest.raises(UgrolError, match=message):
        paths.parse_sta((CASES / case).read_text())


# ---- recorded deck logs


def test_recorded_deck_gives_its_figures():
    found = paths.judge_path((CASES / "timed_path_unloaded.txt").read_text(), RECORDED)
    period, skew = paths.figures(found)
    assert period == found["setup", "fall"]["x_ps"] and skew == found["hold", "rise"]["x_ps"]
    for entry in found.values():
        assert entry["trials"] <= 3 + RECORDED["cap"] and entry["ref_ps"] > 0


def test_deck_log_without_figures_fails():
    with pytest.raises(UgrolError, match="without a result"):
        paths.judge_path((CASES / "timed_path_stopped.txt").read_text(), RECORDED)


@pytest.mark.parametrize("change, message", [("result", "RESULT line is missing"), ("garble", "garbled line"),
                                             ("verdict", "contradicts"), ("definition", "push 0")])
def test_faulty_deck_lines_fail(change, message):
    text = (CASES / "timed_path_unloaded.txt").read_text()
    lines = text.splitlines()
    if change == "result":
        lines = [line for line in lines if " RESULT " not in line]
    elif change == "garble":
        k = next(k for k, line in enumerate(lines) if " BISECT n=3 " in line)
        lines[k] = lines[k].replace(" gm=", " gm=x")
    elif change == "verdict":
        k = next(k for k, line in enumerate(lines) if " BISECT n=3 " in line)
        lines[k] = lines[k].replace("pass=1", "pass=0") if "pass=1" in lines[k] else lines[k].replace("pass=0", "pass=1")
    with pytest.raises(UgrolError, match=message):
        paths.judge_path("\n".join(lines), RECORDED | ({"push": 1, "definition": "pushout"} if change == "definition" else {}))


def test_trial_cap_just_inside_and_just_past():
    text = (CASES / "timed_path_unloaded.txt").read_text()
    steps = max(sum(f"PATH {mode} {edge} BISECT " in line for line in text.splitlines())
                for mode in paths.MODES for edge in paths.EDGES)
    expected = {"push": 0, "vdd": 1.8, "vth": 0.9, "vin": 0.9, "load": 0.0, "light": 5e-16, "slew_ps": 10.0, "cap": 40}
    ramps_ps = (10 + 50) / 0.6
    paths.check_deck(text, "goal", 1.8, 0.9, expected, ramps_ps, 8.0, steps)
    with pytest.raises(UgrolError, match="over the cap"):
        paths.check_deck(text, "goal", 1.8, 0.9, expected, ramps_ps, 8.0, steps - 1)


def test_a_failed_search_fails():
    text = (CASES / "timed_path_unloaded.txt").read_text() + "\nPATH hold fall FAILED the bracket end passes: it must fail\n"
    with pytest.raises(UgrolError, match="hold fall: the deck says the bracket end passes"):
        paths.judge_path(text, RECORDED)


# ---- OpenSTA's figures are the table sums


def _table(cell, timing_type, form):
    return next(group[form] for group in cell["constraints"] + cell["delays"] if group["timing_type"] == timing_type)


@pytest.mark.parametrize("lib, launch", [(SAMPLE, paths.CELL), (TWO_LAUNCHES, DFRTP_4)], ids=["dfxtp_1", "dfrtp_4"])
@pytest.mark.parametrize("loaded", [False, True])
def test_sta_period_and_skew_are_the_table_sums(tmp_path, lib, launch, loaded):
    clock_slew, largest, cell = paths.path_settings(lib, launch)
    capture = read_library(lib)[paths.CELL]
    load = largest if loaded else 0.0
    sta, _ = paths.run_sta(lib, clock_slew, load, tmp_path, launch)
    for edge in ("rise", "fall"):
        q_load = capture["pins"]["D"][f"{edge}_capacitance"] + load
        delay = bilinear(_table(cell, "rising_edge", f"cell_{edge}"), clock_slew, q_load)
        q_slew = bilinear(_table(cell, "rising_edge", f"{edge}_transition"), clock_slew, q_load)
        setup = bilinear(_table(capture, "setup_rising", f"{edge}_constraint"), clock_slew, q_slew)
        hold = bilinear(_table(capture, "hold_rising", f"{edge}_constraint"), clock_slew, q_slew)
        assert sta[f"setup_period_{edge}"] == pytest.approx(delay + setup, abs=0.01 * PS)
        assert sta[f"hold_skew_{edge}"] == pytest.approx(delay - hold, abs=0.01 * PS)


# ---- the loaded path's extra load

PF = 1e-12
FF = 1e-15


def limited_library(tmp_path, max_capacitance_pf):
    """The committed sample with a max_capacitance on Q."""
    text = SAMPLE.read_text()
    function = '      function : "IQ";\n'
    # dfxtp_1, the launch flop of the path that path_settings times by default, is the sample's first cell
    assert text.count(function) == 2 and text.index('cell ("sky130_fd_sc_hd__dfxtp_1")') < text.index(function)
    path = tmp_path / SAMPLE.name
    path.write_text(text.replace(function, function + f"      max_capacitance : {max_capacitance_pf};\n", 1))
    return path


def test_loaded_path_without_max_capacitance_takes_the_largest_load_index():
    assert paths.path_settings(SAMPLE)[1] == pytest.approx(0.162058 * PF, rel=1e-12, abs=0)


def test_loaded_path_fills_max_capacitance(tmp_path):
    # D: rise_capacitance 0.00182841 pF, fall_capacitance 0.0018297 pF; 0.02 - 0.0018297 = 0.0181703 pF
    clock_slew, extra, cell = paths.path_settings(limited_library(tmp_path, 0.02))
    assert cell["pins"]["Q"]["max_capacitance"] == pytest.approx(0.02 * PF, rel=1e-12, abs=0)
    assert extra == pytest.approx(0.0181703 * PF, rel=1e-9, abs=0)
    assert clock_slew == pytest.approx(10 * PS, rel=1e-12, abs=0)


def test_max_capacitance_within_the_pin_fails(tmp_path):
    with pytest.raises(UgrolError, match=r"tt_025C_1v80\.lib: .*Q max_capacitance 1\.8297e-15 F leaves no extra load"):
        paths.path_settings(limited_library(tmp_path, 0.0018297))


def pins(limit, rise, fall):
    return {"pins": {"Q": {"direction": "output", "max_capacitance": limit},
                     "D": {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall}}}


@pytest.mark.parametrize("rise, fall", [(1.8297 * FF, 1.82841 * FF), (1.82841 * FF, 1.8297 * FF)])
def test_the_greater_pin_capacitance_counts_in_both_orders(rise, fall):
    # 20 fF - 1.8297 fF = 18.1703 fF
    assert paths.loaded_load(pins(20 * FF, rise, fall), 162 * FF) == pytest.approx(18.1703 * FF, rel=1e-12, abs=0)


@pytest.mark.parametrize("limit, extra", [(1.8298 * FF, 0.0001 * FF), (1.8297 * FF, None), (1.8296 * FF, None)])
def test_extra_load_just_inside_and_just_past_zero(limit, extra):
    cell = pins(limit, 1.82841 * FF, 1.8297 * FF)
    if extra is None:
        with pytest.raises(UgrolError, match="leaves no extra load"):
            paths.loaded_load(cell, 162 * FF)
    else:
        assert paths.loaded_load(cell, 162 * FF) == pytest.approx(extra, rel=1e-6, abs=0)


def test_extra_load_without_both_pin_capacitances_fails():
    cell = pins(20 * FF, 1.82841 * FF, 1.8297 * FF)
    del cell["pins"]["D"]["fall_capacitance"]
    with pytest.raises(UgrolError, match="pin D needs rise_capacitance and fall_capacitance"):
        paths.loaded_load(cell, 162 * FF)


# ---- a table left out of the library: OpenSTA has no check for that data edge

STA_LEFT_OUT = LINKED + """TIMED setup_period_rise_ns=0.330363
TIMED hold_skew_rise_ns=0.322977
TIMED setup_period_fall_ns=none
TIMED hold_skew_fall_ns=0.376249
TIMED setup_period_ns=0.330363
TIMED hold_skew_ns=0.322977
"""


def left_out_library(tmp_path):
    """The committed sample with setup_rising fall_constraint taken out."""
    text = SAMPLE.read_text()
    start = text.index("fall_constraint", text.index("timing_type : setup_rising"))
    end = text.index("}", start)
    path = tmp_path / SAMPLE.name
    path.write_text(text[:start] + text[end + 1:])
    return path


def test_an_edge_without_a_check_is_compared_on_the_other_edges(tmp_path):
    sta = paths.parse_sta(STA_LEFT_OUT)
    assert sta["setup_period_fall"] is None and sta["setup_period"] == pytest.approx(330.363 * PS)
    edges = paths.written_edges(left_out_library(tmp_path), sta)
    assert edges == {"setup": ["rise"], "hold": ["rise", "fall"]}
    found = {(mode, edge): {"x_ps": value} for (mode, edge), value in
             {("setup", "rise"): 330.0, ("setup", "fall"): 400.0, ("hold", "rise"): 320.0, ("hold", "fall"): 376.0}.items()}
    assert paths.figures(found, edges) == (330.0, 320.0)
    assert paths.figures(found) == (400.0, 320.0)


def test_a_missing_check_where_the_table_is_written_fails():
    with pytest.raises(UgrolError, match="OpenSTA timed"):
        paths.written_edges(SAMPLE, paths.parse_sta(STA_LEFT_OUT))


def test_a_worst_that_disagrees_with_its_edges_fails():
    with pytest.raises(UgrolError):
        paths.parse_sta(STA_LEFT_OUT.replace("setup_period_ns=0.330363", "setup_period_ns=none"))


# ---- the launch flops: dfxtp_1 always, dfrtp_4 where the library holds it


def test_launch_flops_follow_the_library():
    assert paths.launch_cells(read_library(SAMPLE)) == [paths.CELL, DFRTP_4]
    alone = {paths.CELL: read_library(SAMPLE)[paths.CELL]}
    assert paths.launch_cells(alone) == [paths.CELL]
    library = read_library(TWO_LAUNCHES)
    assert paths.launch_cells(library) == [paths.CELL, DFRTP_4]
    assert paths.launch_cells(dict(reversed(library.items()))) == [paths.CELL, DFRTP_4]
    assert paths.path_names(TWO_LAUNCHES) == [f"{cell} {label}" for cell in (paths.CELL, DFRTP_4)
                                             for label in ("unloaded", "loaded")]


def test_a_library_without_the_capture_flop_fails():
    with pytest.raises(UgrolError, match="holds no sky130_fd_sc_hd__dfxtp_1"):
        paths.launch_cells({DFRTP_4: read_library(TWO_LAUNCHES)[DFRTP_4]})


def test_the_clear_is_held_released():
    assert paths.ties(DFRTP_4) == {"RESET_B": 1} and paths.ties(paths.CELL) == {}
    with pytest.raises(UgrolError, match="not in the catalogue"):
        paths.ties("nokit__dfxtp_1")


def test_dfrtp_4_settings_come_from_its_own_tables():
    # the largest load index of the made-up CLK to Q tables is 0.3 pF; their first clock slew is 10 ps
    clock_slew, extra, cell = paths.path_settings(TWO_LAUNCHES, DFRTP_4)
    assert cell["cell"] == DFRTP_4
    assert extra == pytest.approx(0.3 * PF, rel=1e-12, abs=0) and clock_slew == pytest.approx(10 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("rise, fall", [(1.8297 * FF, 1.82841 * FF), (1.82841 * FF, 1.8297 * FF)])
def test_the_capture_pin_counts_against_the_launch_limit(rise, fall):
    # 50 fF - 1.8297 fF = 48.1703 fF; the launch flop's own D pin (5 fF) does not count
    launch = pins(50 * FF, 5 * FF, 5 * FF)
    capture = pins(None, rise, fall)
    assert paths.loaded_load(launch, 300 * FF, capture) == pytest.approx(48.1703 * FF, rel=1e-12, abs=0)


# ---- the netlists name the launch flop, the capture flop and the tied clear


def test_sta_netlist_names_both_flops_and_ties_the_clear():
    lines = paths.sta_netlist(DFRTP_4).splitlines()
    assert "  sky130_fd_sc_hd__dfrtp_4 ff1 (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(n1));" in lines
    assert "  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n1), .Q(q));" in lines
    assert "  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(d), .Q(n1));" in paths.sta_netlist().splitlines()


DFRTP_4_PORTS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
DFXTP_1_PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def test_deck_instances_tie_the_clear_to_vpwr():
    launch, capture = paths.instances(DFRTP_4_PORTS, DFXTP_1_PORTS, DFRTP_4)
    assert launch == "xff1 clk1 d1 vpwr vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__dfrtp_4"
    assert capture == "xff2 clk2 n1 vgnd vnb vpb vpwr q2 sky130_fd_sc_hd__dfxtp_1"


@pytest.mark.parametrize("ports", [DFXTP_1_PORTS, DFRTP_4_PORTS + ("SET_B",)], ids=["no RESET_B", "extra port"])
def test_deck_instances_with_other_ports_fail(ports):
    with pytest.raises(UgrolError, match="sky130_fd_sc_hd__dfrtp_4 has ports"):
        paths.instances(ports, DFXTP_1_PORTS, DFRTP_4)


# ---- the dfrtp_4 path's recorded OpenSTA output and deck log (test library, tt_025C_1v80, goal)


def test_recorded_dfrtp_4_sta_output_parses():
    found = paths.parse_sta((CASES / "timed_path_dfrtp_4_sta.txt").read_text(), DFRTP_4)
    assert found["setup_period"] == pytest.approx(508.256 * PS, abs=1e-18)
    assert found["hold_skew"] == pytest.approx(398.438 * PS, abs=1e-18)


@pytest.mark.parametrize("change, message", [
    ("launch", "OpenSTA linked"), ("no cell", "OpenSTA linked"), ("twice", "cell of ff1 twice"),
    ("no tie", "side inputs"), ("floating", "side inputs"), ("garbled", "garbled"),
])
def test_faulty_dfrtp_4_sta_lines_fail(change, message):
    text = (CASES / "timed_path_dfrtp_4_sta.txt").read_text()
    cell_line = "TIMED cell ff1=sky130_fd_sc_hd__dfrtp_4\n"
    tie_line = "TIMED tie ff1/RESET_B=1\n"
    assert cell_line in text and tie_line in text
    launch = DFRTP_4
    if change == "launch":
        launch = paths.CELL
    elif change == "no cell":
        text = text.replace(cell_line, "")
    elif change == "twice":
        text = cell_line + text
    elif change == "no tie":
        text = text.replace(tie_line, "")
    elif change == "floating":
        text = text.replace(tie_line, "TIMED tie ff1/RESET_B=X\n")
    elif change == "garbled":
        text = text.replace(tie_line, "TIMED tie ff1/RESET_B\n")
    with pytest.raises(UgrolError, match=message):
        paths.parse_sta(text, launch)


def test_recorded_dfrtp_4_deck_gives_its_figures():
    found = paths.judge_path((CASES / "timed_path_dfrtp_4_unloaded.txt").read_text(), RECORDED)
    assert paths.figures(found) == (found["setup", "fall"]["x_ps"], found["hold", "rise"]["x_ps"])
    assert found["setup", "fall"]["x_ps"] == pytest.approx(589.621) and found["hold", "rise"]["x_ps"] == pytest.approx(424.4)


@pytest.mark.parametrize("drop, message", [(" RESULT ", "RESULT line is missing"), ("PATH PARAMS", "PARAMS line is missing"),
                                           ("PATH DONE", "no DONE line"), (" BISECT n=4 ", "out of order")])
def test_missing_dfrtp_4_deck_lines_fail(drop, message):
    lines = (CASES / "timed_path_dfrtp_4_unloaded.txt").read_text().splitlines()
    kept = [line for line in lines if drop not in line]
    assert len(kept) < len(lines)
    with pytest.raises(UgrolError, match=message):
        paths.judge_path("\n".join(kept), RECORDED)


def test_a_garbled_dfrtp_4_deck_line_fails():
    text = (CASES / "timed_path_dfrtp_4_unloaded.txt").read_text()
    line = next(line for line in text.splitlines() if line.startswith("PATH hold rise BISECT n=2 "))
    with pytest.raises(UgrolError, match="garbled line"):
        paths.judge_path(text.replace(line, line.replace(" dl=", " dl=x")), RECORDED)
