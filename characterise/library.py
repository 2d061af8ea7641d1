# ----------------------------------------------------------------------------
# library.py
# Cells, corners and grids of the characterisation
# ----------------------------------------------------------------------------

import csv
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from characterise.logic import LogicError, Machine
from generator import definition
from generator.definition import Definition, DefinitionError

ROOT = Path(__file__).resolve().parent.parent

LIMITS_FILE  = ROOT / "signoff" / "cells.limits.toml"
SLOPE_FILE   = ROOT / "benches" / "slope_figures.csv"

# max_transition sits this far below the worst slope figure
SLOPE_MARGIN = 0.9


class LibraryError(Exception):
    pass


# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

# CLK slews of the delay tables, as shares of max_transition
CLK_SLEW_SHARES   = (0.08, 0.25, 0.5, 0.75, 1.0)

# CLK slews of the constraint and pulse-width tables, as shares
CLOCK_SLEW_SHARES = (0.08, 0.5, 1.0)

LOADS_PF          = (0.001, 0.003, 0.008, 0.016, 0.03)
DATA_SLEWS_NS     = (0.02, 0.1, 0.3)

# Search window and steps of the plan, section 8
WINDOW_PS         = 128
STEPS             = 7
WIDEN             = 4

# Cap on the planned transients of the whole library
TRANSIENT_CAP     = 6000


def clk_index(max_transition, shares=CLK_SLEW_SHARES):
    return tuple(round(max_transition * share, 4) for share in shares)


def check_clk_index(index, max_transition):
    """Refuse a CLK slew point that the cell is not specified for."""
    for point in index:
        if point > max_transition + 1e-12:
            raise LibraryError(
                f"CLK slew index point {point} ns is above max_transition {max_transition} ns")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def corner_lines(self):
        return corner_model_lines(self.process)


DIODE_CORNERS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}


def corner_model_lines(process):
    # Same libraries and sections as the decks of signoff's models checks
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib {DIODE_CORNERS[process]}",
        f".include {models}/sg13g2_bondpad.lib",
    ]


def read_corners(path=LIMITS_FILE):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = []
    for row in limits.get("corner", []):
        corners.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])))
    if not corners:
        raise LibraryError(f"{path}: no [[corner]] rows")
    return corners


# ----------------------------------------------------------------------------
# Clock slope
# ----------------------------------------------------------------------------

def worst_slope(figures):
    """Least CLK slew in ps over cells and corners, with where it was seen."""
    worst = None
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or value <= 0:
            raise LibraryError(f"slope figure {key} is not a positive number: {value!r}")
        if worst is None or value < worst[1]:
            worst = (key, float(value))
    if worst is None:
        raise LibraryError("no slope figures")
    return worst


def max_transition_from(figures):
    """max_transition in ns below the worst slope figure, in ps."""
    key, slew_ps = worst_slope(figures)
    return round(slew_ps * SLOPE_MARGIN / 1000.0, 3), key


def describe_run(cell, where):
    """Plain words for a slope figure's where column, "CORNER temp=T"."""
    corner, *overrides = where.split() or [""]
    if not corner or "=" in corner:
        raise LibraryError(f"slope figure of {cell}: no corner in {where!r}")
    text = f"the slope bench of {cell} run at corner {corner}"
    for override in overrides:
        key, _, value = override.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise LibraryError(f"slope figure of {cell}: garbled {override!r} in {where!r}") from None
        if key != "temp":
            raise LibraryError(f"slope figure of {cell}: unknown setting {override!r} in {where!r}")
        text += f" with the temperature set to {number:g} C"
    return text


def read_max_transition(path=SLOPE_FILE):
    """max_transition in ns, and a note on where it came from.

    The file is the CSV of tools/slope_figures.py: cell, clk_slew_ps, where.
    """
    if not Path(path).exists():
        raise LibraryError(f"{path}: no slope figures, so no max_transition for CLK")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise LibraryError(f"{path}: no slope figures")
    figures = {}
    for line, row in enumerate(rows, start=2):
        try:
            run = describe_run(row["cell"], row["where"])
            figures[run] = float(row["clk_slew_ps"])
        except LibraryError as error:
            raise LibraryError(f"{path}:{line}: {error}") from None
        except (KeyError, TypeError, ValueError, AttributeError):
            raise LibraryError(f"{path}:{line}: garbled slope figure {row}") from None
    value, run = max_transition_from(figures)
    return value, f"{SLOPE_MARGIN} times the least slope figure, {figures[run]:g} ps from {run}"


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name:        str
    ports:       tuple            # in the order of the extracted subcircuit
    data:        tuple            # data pins with setup and hold
    start:       dict = field(default_factory=dict)
    divider:     bool = False     # a next state depends on the cell's own state
    function:    str = ""
    definition:  Definition = None
    machine:     Machine = None
    netlist:     Path = None      # in place of build/extracted/NAME.spice


def cell_from(source):
    try:
        machine = Machine(source)
        machine.check_when()
        machine.check_start()
    except LogicError as error:
        raise LibraryError(f"{source.path}: {error}") from None
    return Cell(
        name=source.name,
        ports=source.ports,
        data=source.data,
        start=dict(source.start),
        divider=machine.divider,
        function=source.function,
        definition=source,
        machine=machine)


def read_cells(cells_dir=definition.CELLS_DIR):
    """Every cell of cells/, read from its own definition."""
    try:
        return {name: cell_from(item) for name, item in definition.read_all(cells_dir).items()}
    except DefinitionError as error:
        raise LibraryError(str(error)) from None
