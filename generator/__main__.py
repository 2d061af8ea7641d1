# ----------------------------------------------------------------------------
# __main__.py
# Command line of the layout-matrix generator
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from generator.notation import parse, MatrixError
from generator.layout import draw, LayoutError
from generator.lef import write_lef
from generator.count import count_file
from generator.budgets import BUDGETS


def build(arguments):
    cell = parse(arguments.matrix)
    budget = arguments.budget if arguments.budget is not None else BUDGETS.get(cell.name)
    drawing = draw(cell, budget)
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(arguments.gds)
    if arguments.lef:
        Path(arguments.lef).parent.mkdir(parents=True, exist_ok=True)
        write_lef(drawing, cell, arguments.lef)
    print(f"{cell.name}: {drawing.width / 480:.0f} sites, {drawing.width / 1000:.2f} um wide")


def main():
    parser = argparse.ArgumentParser(prog="python -m generator")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="matrix to GDS and LEF")
    command.add_argument("matrix")
    command.add_argument("--gds", required=True)
    command.add_argument("--lef")
    command.add_argument("--budget", type=int, help="width budget in sites")

    command = commands.add_parser("count", help="contact sites, poly contacts and devices drawn")
    command.add_argument("file", help="a .mtx file, compiled first, or a .gds file")

    arguments = parser.parse_args()
    try:
        if arguments.command == "build":
            build(arguments)
        else:
            print(count_file(arguments.file))
    except (MatrixError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
