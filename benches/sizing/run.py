# ----------------------------------------------------------------------------
# run.py
# One sizing deck on the schematics at one corner
# ----------------------------------------------------------------------------

"""Run a deck of benches/sizing on the hand-written CDL of every cell.

The deck is written as signoff's benches are, with no models and no cells.
This script puts the kit's models and standard cells, the corner's supply
and temperature and every cells/NAME/NAME.cdl in front of it, runs ngspice
in a folder of its own under build/sizing and prints the figures.

    .venv/bin/python benches/sizing/run.py DECK CORNER [--temp T]
"""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from characterise import ngspice                                  # noqa: E402
from characterise.library import read_corners                     # noqa: E402

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE         = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class SizingError(Exception):
    pass


def corner_of(name, temp=None):
    corners = {corner.name: corner for corner in read_corners()}
    if name not in corners:
        raise SizingError(f"unknown corner {name!r}; known: {', '.join(corners)}")
    corner = corners[name]
    return corner if temp is None else dataclasses.replace(corner, temp=float(temp))


def schematics():
    return sorted((ROOT / "cells").glob("*/*.cdl"))


def deck_text(deck, corner):
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("*"):
        raise SizingError(f"{deck}: the first line must be the deck's title")
    kit = Path(ngspice.environment()["PDK_ROOT"])
    header = ngspice.header(corner, lines[0]).splitlines()[1:]
    header.append(f".include {kit / STANDARD_CELLS}")
    header += [f".include {path}" for path in schematics()]
    return "\n".join([lines[0]] + header + lines[1:]) + "\n"


def figures(log, folder):
    """The 'name = number' lines of a log, in order; a failed run raises."""
    ngspice.check_log(log, folder)
    found = [(match.group(1), float(match.group(2)))
             for match in map(FIGURE.match, log.splitlines()) if match]
    if not found:
        raise SizingError(f"{folder}: the deck printed no figure")
    return found


def run(deck, corner_name, temp=None):
    deck = Path(deck)
    if not deck.is_file():
        raise SizingError(f"{deck}: no such deck")
    corner = corner_of(corner_name, temp)
    folder = ROOT / "build" / "sizing" / deck.stem / f"{corner.name}_{corner.temp:g}"
    log = ngspice.run(folder, deck_text(deck, corner), deck.stem)
    return figures(log, folder), log


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's own")
    parser.add_argument("--steps", action="store_true", help="print every line the deck echoed")
    options = parser.parse_args(arguments)
    try:
        found, log = run(options.deck, options.corner, options.temp)
    except (SizingError, ngspice.RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if options.steps:
        for line in log.splitlines():
            if line.startswith(Path(options.deck).stem):
                print(line)
    for name, value in found:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
