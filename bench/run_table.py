"""One bench table in one process: run by `ugrol bench` with PYTHONPATH set to the source tree under test.

The tree under test is this commit's or a previous commit's. The script uses only the job functions that both
have (characterise.timescale_job, characterise._Table, cells.cell, Kit, Corner.parse). It searches the given 3 x 3
index of one constraint table: the grid first, each entry guided by its neighbours, then the proof 2 points guided
by the grid's bilinear values. Its decks run one after the other, on one ngspice thread. Last, one deck loads the
tree's model library and the cell and solves one operating point. It prints one JSON object on its last line.
"""

import argparse
import json
import sys
from pathlib import Path

# the folder of this script must not shadow a module of the tree under test
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

from ugrol import cells, characterise, netlist, ngspice  # noqa: E402  (the tree under test, from PYTHONPATH)
from ugrol.kit import Corner, Kit  # noqa: E402


def model_load(cell_name, corner, work):
    """CPU-s of one deck that loads this tree's model library and the cell and solves one operating point."""
    try:
        models = netlist.models_path(corner.process)
    except TypeError:  # a tree whose decks load the kit's whole library
        models = netlist.models_path()
    path, ports = netlist.netlist(cell_name)
    deck = "\n".join([
        f"* ugrol bench: model load of {cell_name} at {corner.name}",
        f'.lib "{models}" {corner.process}', f'.include "{path}"', f".temp {corner.temp}",
        f".option {ngspice.options(corner.vdd)} noinit",
        f"vpwr vpwr 0 {corner.vdd}", f"vpb vpb 0 {corner.vdd}", "vgnd vgnd 0 0", "vnb vnb 0 0",
        netlist.instance(cell_name, ports), "vclk clk 0 0", "vdat d 0 0",
        ".control", "op", "echo DONE", "quit", ".endc", ".end", ""])
    text, cpu = ngspice.timed(lambda: ngspice.run(deck, work, "model_load"))
    if "DONE" not in text.split():
        raise SystemExit(f"the model-load deck did not finish: {work / 'model_load.log'}")
    return cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pin", required=True)
    parser.add_argument("--timing-type", required=True)
    parser.add_argument("--edge", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--index", required=True, help="JSON [[related_pin_transition], [constrained_pin_transition]] in s")
    parser.add_argument("--work", required=True)
    args = parser.parse_args()
    kit, cell, corner = Kit(), cells.cell(args.cell), Corner.parse(args.corner)
    arc = next(a for a in cell.constraints if a.pin == args.pin and a.timing_type == args.timing_type)
    index_1, index_2 = json.loads(args.index)
    work = Path(args.work)
    timescale = characterise.timescale_job(kit, cell, corner, work / "timescale")
    table = characterise._Table(kit, cell, corner, arc, args.edge, work / "table", timescale, (index_1, index_2))
    table.search(table.grid_points(), "grid", "grid")
    table.proof2(0)
    grid = {characterise._key(x, y) for x, y in table.grid_points()}
    entries = []
    for key, entry in table.known.items():
        record = {name: entry.get(name) for name in (
            "related_s", "constrained_s", "ref_ps", "tol_ps", "trials", "goal_ps", "pushout_ps", "goal_trials",
            "pushout_trials", "goal_bracket_ps", "pushout_bracket_ps", "guided", "widened")}
        record["purpose"] = "grid" if key in grid else "proof 2"
        record["restarted"] = bool(entry.get("restart"))
        entries.append(record)
    print(json.dumps({"corner": corner.name, "timescale_cpu_s": timescale["cpu_s"],
                      "model_cpu_s": model_load(cell.name, corner, work / "model"),
                      "decks": [{"purpose": d["purpose"], "points": d["points"], "cpu_s": d["cpu_s"]} for d in table.decks],
                      "entries": entries}))


if __name__ == "__main__":
    main()
