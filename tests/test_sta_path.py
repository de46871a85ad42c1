"""OpenSTA times a two-flop path with each committed sample, and takes our tables as they are meant.

For the path ff1/CLK -> ff1/Q -> ff2/D (tests/cases/two_flop.v), the CLK to Q delay, the library setup time and
the library hold time that OpenSTA reports must equal bilinear interpolation of our own tables at the slews and
load that OpenSTA reports: the constraint of the edge that arrives at ff2/D, indexed by related_pin_transition
(the clock's slew) and constrained_pin_transition (D's slew). A swap of the table's axes, of rise and fall or of
setup and hold shows as a difference far above the 0.01 ps allowed here (the report's 6 digits in ns). The path
from sky130_fd_sc_hd__dfrtp_4 is timed the same way on a test library, its netlist written by ugrol.paths, and
its delay must come from the dfrtp_4 tables and its checks from the dfxtp_1 ones.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ugrol.liberty import bilinear, read_library
from ugrol.paths import sta_netlist

ROOT = Path(__file__).parents[1]
SAMPLES = sorted((ROOT / "samples").glob("*/*.lib"))
CELL = "sky130_fd_sc_hd__dfxtp_1"
LAUNCH = "sky130_fd_sc_hd__dfrtp_4"
TWO_LAUNCHES = ROOT / "tests" / "cases" / "timed_path_dfrtp_4.lib"
ROW = re.compile(r"^\s*([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([v^])\s+(ff\d/\w+)")
LIBRARY = re.compile(r"^\s*([-\d.]+)\s+([-\d.]+)\s+library (setup|hold) time")


def kinds_written(cell):
    """The checks (setup, hold) for which the library holds at least one table; a table left out of the library
    (signoff/pending) leaves OpenSTA no check for that data edge."""
    return {group["timing_type"].split("_")[0] for group in cell["constraints"]
            if group.get("rise_constraint") or group.get("fall_constraint")}


def paths(lib, clock_slew_ns, kinds=2, netlist=ROOT / "tests" / "cases" / "two_flop.v"):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "two_flop.tcl")],
                         env={**os.environ, "UGROL_LIBERTY": str(lib), "UGROL_NETLIST": str(netlist),
                              "UGROL_CLOCK_SLEW": str(clock_slew_ns)}, capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in out and "Error" not in out, out
    found = []
    for block in out.split("Startpoint:")[1:]:
        rows = {match.group(5): match.groups() for match in map(ROW.match, block.splitlines()) if match}
        check = [match.groups() for match in map(LIBRARY.match, block.splitlines()) if match]
        assert len(check) == 1 and {"ff1/CLK", "ff1/Q", "ff2/D"} <= set(rows), block
        found.append((rows, check[0]))
    assert len(found) == kinds and out.count("No paths found.") == 2 - kinds, out
    return found


def table(cell, group_key, form):
    for group in cell["constraints"] + cell["delays"]:
        if group.get("timing_type") == group_key:
            return group[form]
    raise AssertionError(f"no {group_key} {form}")


@pytest.mark.parametrize("lib", SAMPLES, ids=lambda path: path.name)
@pytest.mark.parametrize("clock_slew_ns", [0.01, 0.3])
def test_opensta_takes_our_tables_as_meant(lib, clock_slew_ns):
    cell = read_library(lib)[CELL]
    check(paths(lib, clock_slew_ns, len(kinds_written(cell))), cell, cell, clock_slew_ns)


@pytest.mark.parametrize("clock_slew_ns", [0.01, 0.3])
def test_the_dfrtp_4_path_takes_the_tables_of_both_flops(tmp_path, clock_slew_ns):
    netlist = tmp_path / "two_flop.v"
    netlist.write_text(sta_netlist(LAUNCH))
    library = read_library(TWO_LAUNCHES)
    check(paths(TWO_LAUNCHES, clock_slew_ns, netlist=netlist), library[LAUNCH], library[CELL], clock_slew_ns)


def check(found, cell, capture, clock_slew_ns):
    """Each reported path against the CLK to Q tables of cell (ff1) and the constraints and D pin of capture (ff2)."""
    load = capture["pins"]["D"]
    for rows, (delay, _, kind) in found:
        clock_slew = float(rows["ff1/CLK"][0]) * 1e-9
        assert abs(clock_slew - clock_slew_ns * 1e-9) < 1e-15
        q_slew, q_delay, _, edge, _ = rows["ff1/Q"]
        d_slew = float(rows["ff2/D"][0]) * 1e-9
        rising = edge == "^"
        cap = load["rise_capacitance" if rising else "fall_capacitance"]
        want_delay = bilinear(table(cell, "rising_edge", "cell_rise" if rising else "cell_fall"), clock_slew, cap)
        want_slew = bilinear(table(cell, "rising_edge", "rise_transition" if rising else "fall_transition"), clock_slew, cap)
        assert abs(float(q_delay) * 1e-9 - want_delay) < 1e-14
        assert abs(float(q_slew) * 1e-9 - want_slew) < 1e-14
        constraint = table(capture, f"{kind}_rising", "rise_constraint" if rising else "fall_constraint")
        want = bilinear(constraint, clock_slew, d_slew)
        # OpenSTA adds a setup time before the edge (printed negative) and a hold time after it.
        got = -float(delay) * 1e-9 if kind == "setup" else float(delay) * 1e-9
        assert abs(got - want) < 1e-14, (kind, edge, got, want)
