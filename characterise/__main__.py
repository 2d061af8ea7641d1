# ----------------------------------------------------------------------------
# __main__.py
# Command line of the characteriser
# ----------------------------------------------------------------------------

import argparse
import sys

from characterise import build, ngspice
from characterise.library import LibraryError, read_cells, read_corners


def main(argv=None):
    try:
        library = read_cells()
    except LibraryError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    parser = argparse.ArgumentParser(prog="python -m characterise")
    commands = parser.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("plan", help="print the planned transients")
    plan.add_argument("cells", nargs="*", default=list(library))

    run = commands.add_parser("build", help="characterise and write Liberty and Verilog")
    run.add_argument("cells", nargs="*", default=list(library))
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--lib", default="build/lib")
    run.add_argument("--verilog", default="build/verilog")

    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.cells if name not in library]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    cells = [library[name] for name in arguments.cells]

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
