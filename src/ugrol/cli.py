"""ugrol extract | characterise | verify | report"""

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
    one = sub.add_parser("verify", help="proof 1: re-simulate every written constraint just inside and outside")
    one.add_argument("--run", required=True)
    one.add_argument("-j", "--jobs", type=int, default=1)
    one = sub.add_parser("report", help="doc/anchors.md: every constraint entry against the kit")
    one.add_argument("--run", action="append", required=True, help="run id (repeatable; corners are gathered)")
    one.add_argument("--out", default="doc/anchors.md")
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
            folder = characterise(args.run, args.cell, args.corner, jobs=args.jobs, kit_name=args.kit)
            for path in write_libraries(folder, kit, chosen, corners):
                print(path)
        elif args.command == "verify":
            from .characterise import run_folder
            from .verify import verify_run

            verify_run(run_folder(args.run), jobs=args.jobs)
            print(f"verify: every constraint entry of run {args.run} passes inside and fails outside")
        elif args.command == "report":
            from .report import anchors

            print(anchors(args.run, args.out))
    except UgrolError as error:
        print(f"ugrol: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
