# ----------------------------------------------------------------------------
# __main__.py
# Command line of the characteriser
# ----------------------------------------------------------------------------

import argparse
import sys

from characterise import build, ngspice
from characterise.library import CELLS, LibraryError, read_corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m characterise")
    commands = parser.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("plan", help="print the planned transients")
    plan.add_argument("cells", nargs="*", default=list(CELLS))

    run = commands.add_parser("build", help="characterise and write Liberty and Verilog")
    run.add_argument("cells", nargs="*", default=list(CELLS))
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--lib", default="build/lib")
    run.add_argument("--verilog", default="build/verilog")

    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    cells = [CELLS[name] for name in arguments.cells]

    try:
        if arguments.command == "plan":
            rows = build.plan_rows(cells, read_corners())
            print(build.format_plan(rows))
            build.check_cap(rows)
            return 0
        if arguments.jobs < 1:
            parser.error("--jobs must be at least 1")
        build.characterise(arguments.cells, arguments.jobs, arguments.lib, arguments.verilog)
        return 0
    except (build.PlanError, ngspice.RunError, LibraryError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
