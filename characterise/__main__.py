# ----------------------------------------------------------------------------
# __main__.py
# Command line of the characteriser
# ----------------------------------------------------------------------------

import argparse
import sys

from characterise import bench, build, ngspice
from characterise.library import LibraryError, read_cells, read_corners
from generator import definition


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m characterise")
    parser.add_argument("--cells-dir", default=str(definition.CELLS_DIR),
                        help="folder of the cell definitions (default: cells/)")
    commands = parser.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("plan", help="print the planned transients")
    plan.add_argument("cells", nargs="*")

    run = commands.add_parser("build", help="characterise and write Liberty and Verilog")
    run.add_argument("cells", nargs="*")
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--lib", default="build/lib")
    run.add_argument("--verilog", default="build/verilog")
    run.add_argument("--corner", action="append", dest="corners",
                     help="characterise this corner only; may be repeated")
    run.add_argument("--schematic", action="store_true",
                     help="simulate cells/NAME/NAME.cdl in place of the extracted netlist, for cells not drawn yet")

    arguments = parser.parse_args(argv)
    try:
        library = read_cells(arguments.cells_dir)
    except LibraryError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    names = arguments.cells or list(library)
    unknown = [name for name in names if name not in library]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")

    try:
        if arguments.command == "plan":
            rows = build.plan_rows([library[name] for name in names], read_corners())
            print(build.format_plan(rows))
            build.check_cap(rows)
            return 0
        if arguments.jobs < 1:
            parser.error("--jobs must be at least 1")
        build.characterise(names, arguments.jobs, arguments.lib, arguments.verilog,
                           cells_dir=arguments.cells_dir, corner_names=arguments.corners,
                           schematic=arguments.schematic)
        return 0
    except (build.PlanError, bench.BenchError, ngspice.RunError, LibraryError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
