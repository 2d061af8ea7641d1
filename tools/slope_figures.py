# ----------------------------------------------------------------------------
# slope_figures.py
# Worst-corner CLK slew of each cell from sign-off
# ----------------------------------------------------------------------------

"""Print the least clk_slew_ps of each cell over corners and temperatures.

The values come from spec/values.csv beside report.json, one per corner and
temperature, and their least must equal the row's figure in report.json.
"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CELLS  = sorted(entry.name for entry in (ROOT / "cells").iterdir() if entry.is_dir())
REPORT = "build/signoff/cells/report.json"


class SlopeError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SlopeError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SlopeError(f"{where}: {text!r} is no slew")
    return value


def least_slews(report_path, cells):
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
        figures = report["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SlopeError(f"{report_path}: no figures ({error})") from None

    values_path = report_path.parent / "spec" / "values.csv"
    try:
        with open(values_path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise SlopeError(f"{values_path}: {error.strerror}") from None

    result = {}
    for cell in cells:
        row = f"slope_{cell}"
        if f"spec.{row}" not in figures:
            raise SlopeError(f"{report_path}: no figure spec.{row}")
        figure = number(figures[f"spec.{row}"], f"{report_path} spec.{row}")

        # Every corner and temperature
        found = []
        for line, entry in enumerate(rows, start=2):
            if entry.get("row") != row:
                continue
            if entry.get("unit") != "ps":
                raise SlopeError(f"{values_path}:{line}: unit {entry.get('unit')!r}, not ps")
            found.append((number(entry.get("value"), f"{values_path}:{line}"), entry.get("where")))
        if not found:
            raise SlopeError(f"{values_path}: no values of {row}")

        value, where = min(found)
        if not math.isclose(value, figure, rel_tol=1e-4):
            raise SlopeError(f"{row}: least value {value} at {where} differs from the report's {figure}")
        result[cell] = (value, where)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report", nargs="?", default=REPORT)
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--output", help="CSV of cell, clk_slew_ps and where")
    arguments = parser.parse_args(argv)

    try:
        slews = least_slews(arguments.report, arguments.cells)
    except SlopeError as error:
        print(f"slope_figures: {error}", file=sys.stderr)
        return 1

    for cell, (value, where) in slews.items():
        print(f"{cell:<14} {value:>10.3f} ps   {where}")

    if arguments.output:
        with open(arguments.output, "w", newline="") as stream:
            stream.write(f"# Written by tools/slope_figures.py from {arguments.report}\n")
            writer = csv.writer(stream)
            writer.writerow(["cell", "clk_slew_ps", "where"])
            for cell, (value, where) in slews.items():
                writer.writerow([cell, value, where])
    return 0


if __name__ == "__main__":
    sys.exit(main())
