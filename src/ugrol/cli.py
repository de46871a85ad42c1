"""ugrol extract | characterise | index | verify | proofs | proof2 | report | history | bench | adopt | block | noise | floor | sweep | crosscheck | datasheet | plots
| rewrite"""

import argparse
import sys

from . import UgrolError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ugrol", description="Constraint and delay models of sky130_fd_sc_hd sequential cells")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("extract", help="extract the cells' layouts with capacitance (signoff extract)")
    one.add_argument("cells", nargs="+")
    one = sub.add_parser("characterise", help="run the jobs of cells at corners and write their Liberty")
    one.add_argument("--run", required=True, help="run id: results go to runs/RUN_ID/")
    one.add_argument("--cell", action="append", required=True, help="cell, by full or short name (repeatable)")
    one.add_argument("--corner", action="append", required=True, help="corner, e.g. tt_025C_1v80 (repeatable)")
    one.add_argument("-j", "--jobs", type=int, default=1, help="parallel jobs (one ngspice thread each)")
    one.add_argument("--kit", default="sky130_fd_sc_hd", help="kit under $PDK_ROOT/sky130A/libs.ref")
    one.add_argument("--seed", help="an earlier refinement run whose indices and searches each table goes on from")
    one.add_argument("--only", action="append", choices=("constraint", "delay", "capacitance", "pulse", "range"),
                     help="run only jobs of this kind, after the grid and timescale (repeatable)")
    one.add_argument("--split", type=int, default=1,
                     help="decks a table's guided searches (centres, proof 2) may run side by side (default 1)")
    one.add_argument("--refine", action="store_true",
                     help="start every constraint table from the kit's index and refine it (to make a band's index "
                          "for `ugrol index`); by default tables start from cells.INDEX and are refined where proof 2 misses")
    one = sub.add_parser("index", help="store a run's constraint indices in cells.py (the starting grid of each band)")
    one.add_argument("--run", required=True)
    one.add_argument("--cell", required=True)
    one.add_argument("--corner", action="append", required=True, help="corner whose final indices are stored")
    one = sub.add_parser("verify", help="proofs 1, 2 and 4 on every Liberty of a run")
    one.add_argument("--run", required=True)
    one.add_argument("-j", "--jobs", type=int, default=1)
    one = sub.add_parser("proofs", help="check the committed short reports of proofs 1, 2 and 4 beside each sample")
    one.add_argument("--samples", default="samples")
    one.add_argument("--pending", default="signoff/pending")
    one = sub.add_parser("proof2", help="proof 2 afresh on a written library and its *_pushout.lib sibling")
    one.add_argument("--lib", required=True, help="the main (goal) library; its _pushout sibling is read beside it")
    one.add_argument("--run", required=True, help="run id for the decks: runs/RUN_ID/")
    one.add_argument("-j", "--jobs", type=int, default=1)
    one.add_argument("--block", type=int, metavar="N",
                     help="search only the proof points between the last N index points of each axis of every table")
    one.add_argument("--cell", action="append", help="only this cell's tables (repeatable); every cell by default")
    one = sub.add_parser("report", help="doc/anchors.md: every constraint entry against the kit")
    one.add_argument("--run", action="append", required=True, help="run id (repeatable; corners are gathered)")
    one.add_argument("--out", default="doc/anchors.md")
    one.add_argument("--keep", action="store_true",
                     help="read --out first and keep, word for word, the sections of its corners that no given run holds")
    one = sub.add_parser("history", help="shift of every constraint table's first entry per doubling of the clock high phase")
    one.add_argument("--run", required=True, help="run id: the result goes to runs/RUN_ID/history/")
    one.add_argument("--cell", required=True)
    one.add_argument("--corner", required=True)
    one.add_argument("-j", "--jobs", type=int, default=1, help="parallel tables (one ngspice thread each)")
    one = sub.add_parser("bench", help="CPU-s and trials an entry of a fixed constraint table (bench/README.md)")
    one.add_argument("--run", default="bench", help="run id: the decks go to runs/RUN_ID/bench/ (default bench)")
    one.add_argument("--corner", action="append", help="tt_025C_1v80 and tt_025C_0v90 by default (repeatable)")
    one.add_argument("--previous", metavar="COMMIT", help="also run that commit's src and decks beside this tree's")
    one.add_argument("--record", metavar="LANDING", help="append the figures to bench/figures.csv under this name")
    one = sub.add_parser("adopt", help="copy one cell's finished jobs at a corner from another run, recorded as adopted")
    one.add_argument("--run", required=True)
    one.add_argument("--source", required=True, help="the run whose jobs are copied")
    one.add_argument("--cell", required=True)
    one.add_argument("--corner", required=True)
    one = sub.add_parser("block", help="the CI slice's fixed block of one constraint table, proved and written")
    one.add_argument("--run", required=True)
    one.add_argument("--cell", required=True)
    one.add_argument("--corner", required=True)
    one.add_argument("--table", required=True, help="PIN_TIMINGTYPE_EDGE, e.g. RESET_B_recovery_rising_rise")
    one.add_argument("--definition", action="append", choices=("goal", "pushout"),
                     help="judge and write this definition's block (repeatable; default both)")
    one.add_argument("-j", "--jobs", type=int, default=1)
    one = sub.add_parser("noise", help="spread of one constraint table's searched values under small changes to the "
                                       "transient, beside the search tolerance")
    one.add_argument("--run", required=True)
    one.add_argument("--cell", required=True)
    one.add_argument("--corner", required=True)
    one.add_argument("--table", required=True, help="PIN_TIMINGTYPE_EDGE, e.g. D_hold_rising_fall")
    one.add_argument("--point", action="append", metavar="RELATED_PS,CONSTRAINED_PS",
                     help="related_pin_transition and constrained_pin_transition in ps (repeatable); by default the "
                          "middle point of the table's starting index")
    one.add_argument("--reltol", type=float, help="try this reltol in place of the band's")
    one.add_argument("--trtol", type=float, help="try this trtol in place of the band's")
    one.add_argument("--tmax-share", type=float, help="try this largest step, in reference delays, in place of the band's")
    one = sub.add_parser("sweep", help="the datasheet: each cell's floor and one searched point a table at every corner "
                                       "of the sweep, one temperature a part (datasheet/tt_TTTC.csv)")
    one.add_argument("--run", required=True)
    one.add_argument("--temperature", action="append", type=int,
                     help="a part of the sweep, in C (repeatable; all seven by default)")
    one.add_argument("--cell", action="append", help="cell, by full or short name (repeatable; every built cell by default)")
    one.add_argument("--corner", action="append",
                     help="only this corner, with no floor (repeatable): a check of a few rows")
    one.add_argument("--rows", help="folder for the rows (default datasheet/)")
    one.add_argument("--write", action="store_true",
                     help="run nothing: write the parts' rows and the floors from the run's finished jobs")
    one.add_argument("--pending", action="store_true",
                     help="run nothing: write signoff/pending's rows of the values left out, from the rows' misses files")
    one.add_argument("-j", "--jobs", type=int, default=1)
    one = sub.add_parser("floor", help="the lowest supply at which a cell captures at one temperature, by bisection on "
                                       "VDD to 10 mV")
    one.add_argument("--run", required=True, help="run id: the trials' decks go to runs/RUN_ID/work/")
    one.add_argument("--cell", required=True)
    one.add_argument("--temperature", required=True, type=int, help="C")
    one = sub.add_parser("crosscheck", help="the datasheet rows against the sample tables at the datasheet point, and "
                                            "rows searched afresh against the committed ones")
    one.add_argument("--committed", default="datasheet", help="folder of the committed rows (default datasheet/)")
    one.add_argument("--fresh", help="folder of rows searched afresh (ugrol sweep --corner ... --rows DIR)")
    one.add_argument("--samples", default="samples")
    one.add_argument("--pending", default="signoff/pending")
    one.add_argument("--leave-out", metavar="RUN",
                     help="leave every sample table that a committed row misses out of its sample, taking proof 4 "
                          "again in runs/RUN/, and print the rows that signoff/pending needs")
    one = sub.add_parser("datasheet", help="doc/datasheet.md from the sweep's rows: floors, values, trend findings")
    one.add_argument("--rows", help="folder of the parts and floors.csv (default datasheet/)")
    one.add_argument("--out", default="doc/datasheet.md")
    one.add_argument("--cpu", metavar="FILE", help="JSON {part: CPU-s}, e.g. {\"tt_025C\": 5400}, for the Cost section")
    one = sub.add_parser("plots", help="setup and hold against VDD and temperature from the sweep's rows, as PNG files")
    one.add_argument("--rows", help="folder of the parts and floors.csv (default datasheet/)")
    one.add_argument("--out", default="doc/plots")
    one = sub.add_parser("rewrite", help="read a written Liberty and write it back in place, with no simulation")
    one.add_argument("--lib", required=True, help="one of ugrol's libraries; its comment, range and every group are kept")
    args = parser.parse_args(argv)
    try:
        if args.command == "extract":
            from . import cells, netlist

            for name in args.cells:
                print(netlist.extract(cells.cell(name).name))
        elif args.command == "characterise":
            from . import cells
            from .assemble import write_libraries
            from .characterise import characterise, run_folder
            from .corner import Corner
            from .kit import Kit

            run_folder(args.run)
            kit = Kit(args.kit)
            chosen = [cells.cell(name) for name in args.cell]
            corners = [Corner.parse(name) for name in args.corner]
            folder = characterise(args.run, args.cell, args.corner, jobs=args.jobs, kit_name=args.kit, refine=args.refine,
                                   split=args.split, seed=args.seed, only=args.only)
            if args.only:
                print(f"{folder}: only the {', '.join(args.only)} jobs were run, so no Liberty is written")
            else:
                for path in write_libraries(folder, kit, chosen, corners):
                    print(path)
        elif args.command == "index":
            from pathlib import Path

            from . import cells, grids
            from .characterise import run_folder
            from .corner import Corner

            cell = cells.cell(args.cell)
            bands = grids.run_indices(run_folder(args.run), cell.name, [Corner.parse(name) for name in args.corner])
            path = Path(cells.__file__)
            command = f"ugrol index --run {args.run} --cell {cell.name} " + " ".join(f"--corner {c}" for c in args.corner)
            grids.write_index(path, cell.name, bands, args.run, command)
            print(f"{path}: {cell.name}, bands {', '.join(sorted(bands))} from run {args.run}")
        elif args.command == "verify":
            from .characterise import run_folder
            from .verify import verify_run

            verify_run(run_folder(args.run), jobs=args.jobs)
            print(f"verify: run {args.run} passes proof 1 (every constraint entry), proof 2 (every table) and proof 4 (every path)")
        elif args.command == "proofs":
            from .verify import check_samples

            lines, faults = check_samples(args.samples, args.pending)
            print("\n".join(lines))
            if faults:
                raise UgrolError(f"{len(faults)} faults in the committed proof reports:\n" + "\n".join(faults))
            print(f"proofs: every committed sample under {args.samples} passes proofs 1, 2 and 4")
        elif args.command == "proof2":
            from .verify import fresh_proof2, proof2_text

            report = fresh_proof2(args.lib, args.run, jobs=args.jobs, block=args.block, cell_names=args.cell)
            print(proof2_text(report["tables"]))
            if not report["ok"]:
                raise UgrolError(f"proof 2 misses on {args.lib} (runs/{args.run}/proof2.json)")
            where = "" if args.block is None else f"the last {args.block} x {args.block} block of "
            which = f"{', '.join(sorted({record['cell'] for record in report['tables']}))}'s" if args.cell else "constraint"
            print(f"proof2: {where}every {which} table of {args.lib} and its pushout sibling passes")
        elif args.command == "report":
            from .report import anchors

            print(anchors(args.run, args.out, keep=args.keep))
        elif args.command == "history":
            from .history import history, text

            path, result = history(args.run, args.cell, args.corner, jobs=args.jobs)
            print(text(result))
            print(path)
        elif args.command == "bench":
            from . import bench

            out = bench.bench(args.run, tuple(args.corner or bench.CORNERS), args.previous)
            print(bench.text(out))
            if args.record:
                print(bench.record(out, args.run, args.record))
        elif args.command == "adopt":
            from .characterise import adopt

            for name in adopt(args.run, args.source, args.cell, args.corner):
                print(name)
        elif args.command == "block":
            from .slice import block

            for path in block(args.run, args.cell, args.corner, args.table, args.jobs,
                              args.definition or ("goal", "pushout")):
                print(path)
        elif args.command == "noise":
            from . import noise
            from .characterise import noise_run

            points = []
            for text in args.point or []:
                try:
                    related, constrained = (float(value) * 1e-12 for value in text.split(","))
                except ValueError:
                    raise UgrolError(f"--point {text!r} is not RELATED_PS,CONSTRAINED_PS") from None
                if not (related > 0 and constrained > 0):
                    raise UgrolError(f"--point {text!r}: both transitions must be positive")
                points.append((related, constrained))
            settings = {key: value for key, value in (("reltol", args.reltol), ("trtol", args.trtol),
                                                      ("tmax_share", args.tmax_share)) if value is not None}
            result, path = noise_run(args.run, args.cell, args.corner, args.table, points, settings)
            print(noise.text(result, f"{args.cell} {args.table} at {args.corner}: "))
            print(path)
            if not result["ok"]:
                raise UgrolError("a spread exceeds the search tolerance")
        elif args.command == "sweep":
            from pathlib import Path

            from . import cells, sweep

            if args.pending:
                count = sweep.write_pending("signoff/pending", Path(args.rows) if args.rows else sweep.DATASHEET)
                print(f"signoff/pending: {count} rows of values left out of the datasheet")
                return 0
            rows = Path(args.rows) if args.rows else sweep.DATASHEET
            if args.write:
                for path in sweep.write(args.run, args.temperature or sweep.TEMPERATURES, rows):
                    print(path)
                return 0
            for path in sweep.sweep(args.run, args.temperature or sweep.TEMPERATURES, args.cell or sorted(cells.CATALOGUE),
                                    jobs=args.jobs, corners=args.corner, rows=rows):
                print(path)
        elif args.command == "floor":
            import json

            from . import cells
            from .characterise import run_folder
            from .floor import floor_job, text
            from .kit import Kit

            cell = cells.cell(args.cell)
            folder = run_folder(args.run)
            result = floor_job(Kit(), cell, args.temperature, folder / "work" / f"{cell.name}.floor_{args.temperature}C")
            path = folder / "floor" / f"{cell.name}.{args.temperature}C.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1))
            print(text(result))
            print(path)
        elif args.command == "crosscheck":
            from .crosscheck import crosscheck

            from .characterise import run_folder

            work = run_folder(args.leave_out) / "proof4" if args.leave_out else None
            report, faults = crosscheck(args.committed, args.samples, args.pending, args.fresh, work)
            if work is not None:
                print(report)
                return 0
            print(report)
            if faults:
                raise UgrolError(f"{len(faults)} rows miss the cross-check:\n" + "\n".join(faults))
            print("crosscheck: every row passes")
        elif args.command == "datasheet":
            from . import datasheet, sweep

            print(datasheet.write(args.rows or sweep.DATASHEET, args.out, cpu=args.cpu))
        elif args.command == "plots":
            from . import plots, sweep

            for path in plots.write(args.rows or sweep.DATASHEET, args.out):
                print(path)
        elif args.command == "rewrite":
            from .liberty import rewrite_library

            print(rewrite_library(args.lib))
    except UgrolError as error:
        print(f"ugrol: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
