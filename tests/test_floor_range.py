"""The committed floors against a plain deck: each flop stores and captures at its floor, with the kit's own
inverters on every pin and phases far longer than the capture needs, and not 10 mV under it."""

import pytest

from plain_deck import run_plain
from ugrol import datasheet, netlist

INSTANCES = {
    "sky130_fd_sc_hd__dfxtp_1": "xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1",
    "sky130_fd_sc_hd__dfrtp_4": "xdut clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_4",
}


def captures(cell, vdd, temp, phase, folder):
    """(stored and captured both values, the levels): Q within 10 % of the supply of its rail at the end of the
    clear (dfrtp_4 only), after capturing 1, after capturing 0 and at the end."""
    ramp = max(100e-12, phase * 1e-5)
    times = {"t1": 1, "t2": 2, "t3": 3, "t4": 4, "t5": 5, "t6": 6, "t25": 2.5, "t45": 4.5}
    fields = {name: f"{k * phase:.10g}" for name, k in times.items()}
    fields |= {f"{name}r": f"{k * phase + ramp:.10g}" for name, k in times.items()}
    fields |= {"t7": f"{7 * phase:.10g}", "t7e": f"{7 * phase * 0.99999:.10g}", "step": f"{phase / 50:.10g}"}
    found = run_plain("capture_plain.sp", folder, netlist.netlist(cell)[0], cell=cell, vdd=vdd, temp=temp,
                      phase=f"{phase:g}", inverter=netlist.netlist("sky130_fd_sc_hd__inv_2")[0],
                      dut=INSTANCES[cell], **fields)
    low, high = 0.1 * vdd, 0.9 * vdd
    ok = found["q_one"] > high and found["q_zero"] < low and found["q_end"] > high
    if cell.endswith("dfrtp_4"):
        ok = ok and found["q_clear"] < low
    return ok, found


def committed_floor(cell, temperature):
    return datasheet.read_parts().floors[cell, temperature].millivolts / 1000


def test_dfxtp_1_captures_at_0v50_inside_its_range(tmp_path):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    ok, levels = captures(cell, 0.50, 25, 20e-6, tmp_path)
    assert ok, f"{cell} does not capture at tt_025C_0v50 with 20 us phases: {levels}"
    floor = committed_floor(cell, 25)
    assert floor <= 0.50, (f"{cell} stores and captures at 0.50 V, 25 C (with 20 us phases), but "
                           f"datasheet/floors.csv puts its floor at {floor:.2f} V")


# At the floors the capture needs phases of about 0.6 ms (100 C) to 4.5 ms (25 C) and must hold up to 128 times that
# (run sw2). The plain deck gives the floor 50 ms phases, inside that span at both temperatures, and the supply 10 mV
# under it 2 s phases, past it.
@pytest.mark.parametrize("cell", sorted(INSTANCES))
@pytest.mark.parametrize("temperature", [25, 100])
def test_each_floor_captures_and_the_supply_under_it_does_not(tmp_path, cell, temperature):
    floor = committed_floor(cell, temperature)
    ok, levels = captures(cell, floor, temperature, 0.05, tmp_path / "floor")
    assert ok, f"{cell} does not capture at its {temperature} C floor, {floor:.2f} V, with 50 ms phases: {levels}"
    under = round(floor - 0.01, 2)
    ok, levels = captures(cell, under, temperature, 2.0, tmp_path / "under")
    assert not ok, f"{cell} captures at {under:.2f} V, 10 mV under its {temperature} C floor, with 2 s phases: {levels}"
