# ----------------------------------------------------------------------------
# __main__.py
# Command line of the layout-matrix generator
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from generator.notation import parse, MatrixError
from generator.layout import draw, LayoutError
from generator.lef import write_lef
from generator.count import count_file
from generator import definition
from generator.definition import DefinitionError
from generator.rules import SITE
from generator.walk import walk, WalkError

# Budget of a test case that is no library cell
BENCHMARK_SITES = 40


def library_budget(name, default=None):
    """Budget of a library cell from its definition, else the default."""
    if name in definition.names():
        return definition.read(name).budget
    if default is None:
        raise DefinitionError(f"{definition.path_of(name)}: no cell definition, and no --budget given")
    return default


def build(arguments):
    cell = parse(arguments.matrix)
    budget = arguments.budget if arguments.budget is not None else library_budget(cell.name)
    drawing = draw(cell, budget)
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(arguments.gds)
    if arguments.lef:
        Path(arguments.lef).parent.mkdir(parents=True, exist_ok=True)
        source = definition.read(cell.name) if cell.name in definition.names() else None
        write_lef(drawing, cell, arguments.lef, source)
    print(f"{cell.name}: {drawing.width / SITE:.0f} sites, {drawing.width / 1000:.2f} um wide")


def benchmark(arguments):
    """Route each matrix in turn and print its time on this one core."""
    failed = 0
    for path in arguments.matrices:
        lines = []
        started = time.process_time()
        try:
            cell = parse(path)
            drawing = draw(cell, library_budget(cell.name, BENCHMARK_SITES), report=lines.append)
            outcome = f"{drawing.width // SITE} sites"
        except (MatrixError, LayoutError, DefinitionError) as error:
            outcome = f"failed: {error}"
            failed += 1
        seconds = time.process_time() - started
        print(f"{path:<44} {seconds:7.1f} s   {outcome}")
        for line in lines:
            print(f"    {line}")
    return 1 if failed else 0


def walk_command(arguments):
    result = walk(arguments.netlist, arguments.cell, arguments.paired)
    if not arguments.output:
        sys.stdout.write(result.text)
        return
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(result.text)
    rows = "one gate row" if result.paired else "two gate rows"
    print(f"{result.cell}: {len(result.columns)} columns, {rows}, {result.gaps} gaps, "
          f"{result.contacts} contact sites, {result.steps} search steps")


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

    command = commands.add_parser("benchmark", help="routing time and solver passes of each matrix")
    command.add_argument("matrices", nargs="+")

    command = commands.add_parser("walk", help="transistor netlist to matrix by Euler walk")
    command.add_argument("netlist", help="a CDL file")
    command.add_argument("--paired", action="store_true", help="one gate row, or fail")
    command.add_argument("--cell", help="the .SUBCKT to walk")
    command.add_argument("-o", "--output", help="matrix file to write instead of printing it")

    arguments = parser.parse_args()
    try:
        if arguments.command == "build":
            build(arguments)
        elif arguments.command == "walk":
            walk_command(arguments)
        elif arguments.command == "benchmark":
            return benchmark(arguments)
        else:
            print(count_file(arguments.file))
    except (MatrixError, LayoutError, WalkError, DefinitionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
