# ----------------------------------------------------------------------------
# definition.py
# Reader of cells/NAME/NAME.toml, one cell's facts
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"

SUPPLIES   = ("VDD", "VSS")
DIRECTIONS = ("input", "output")
LEVELS     = ("vdd", "0")

TOP_KEYS = {"name", "function", "budget", "start", "initial", "pin", "ff"}
PIN_KEYS = {"name", "direction", "clock", "function", "when"}
FF_KEYS  = {"state", "inverse", "clocked_on", "next_state"}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Liberty's Boolean operators that Verilog reads the same way
EXPRESSION = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\s+")


class DefinitionError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name:      str
    direction: str
    clock:     bool = False
    function:  str = ""
    when:      str = ""


@dataclass(frozen=True)
class FlipFlop:
    state:      str
    inverse:    str
    clocked_on: str
    next_state: str


@dataclass(frozen=True)
class Definition:
    path:     Path
    name:     str
    function: str
    budget:   int
    pins:     tuple
    ffs:      tuple
    start:    dict
    initial:  dict

    @property
    def ports(self):
        """Pins in the order of the CDL subcircuit, supplies last."""
        return tuple(pin.name for pin in self.pins) + SUPPLIES

    @property
    def clock(self):
        return next(pin.name for pin in self.pins if pin.clock)

    @property
    def data(self):
        """Inputs that carry setup and hold."""
        return tuple(pin.name for pin in self.pins if pin.direction == "input" and not pin.clock)

    @property
    def outputs(self):
        return tuple(pin for pin in self.pins if pin.direction == "output")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def path_of(name):
    return CELLS_DIR / name / f"{name}.toml"


def names(cells_dir=CELLS_DIR):
    """Every cell folder, whether or not its definition is there."""
    return sorted(entry.name for entry in Path(cells_dir).iterdir() if entry.is_dir())


def read(name, cells_dir=CELLS_DIR):
    path = Path(cells_dir) / name / f"{name}.toml"
    if not path.exists():
        raise DefinitionError(f"{path}: no cell definition")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DefinitionError(f"{path}: {error}") from None
    return parse(table, path, name)


def read_all(cells_dir=CELLS_DIR):
    return {name: read(name, cells_dir) for name in names(cells_dir)}


def parse(table, path, name):
    def fail(message):
        raise DefinitionError(f"{path}: {message}")

    def keys(where, row, allowed, required):
        if not isinstance(row, dict):
            fail(f"{where} is not a table")
        unknown = set(row) - allowed
        if unknown:
            fail(f"unknown key {sorted(unknown)[0]} in {where}")
        for key in required:
            if key not in row:
                fail(f"{where} has no {key}")

    def text(where, value):
        if not isinstance(value, str) or not value.strip():
            fail(f"{where} is not a non-empty string")
        return value

    keys("the file", table, TOP_KEYS, ("name", "function", "budget", "pin", "ff"))
    if table["name"] != name:
        fail(f"name {table['name']!r} differs from its folder {name!r}")
    budget = table["budget"]
    if not isinstance(budget, int) or isinstance(budget, bool) or budget < 1:
        fail(f"budget {budget!r} is not a positive whole number of sites")

    # Pins
    pins = []
    for index, row in enumerate(table["pin"], start=1):
        where = f"pin {index}"
        keys(where, row, PIN_KEYS, ("name", "direction"))
        pin_name = text(where, row["name"])
        if not IDENTIFIER.fullmatch(pin_name) or pin_name in SUPPLIES:
            fail(f"{where} has the name {pin_name!r}, which is no signal pin")
        if row["direction"] not in DIRECTIONS:
            fail(f"pin {pin_name} has direction {row['direction']!r}, not one of {', '.join(DIRECTIONS)}")
        clock = row.get("clock", False)
        if not isinstance(clock, bool):
            fail(f"pin {pin_name} has clock {clock!r}, not true or false")
        if row["direction"] == "output":
            if "function" not in row:
                fail(f"output pin {pin_name} has no function")
            if clock or "when" in row:
                fail(f"output pin {pin_name} can't be a clock or carry a when")
        elif "function" in row:
            fail(f"input pin {pin_name} has a function")
        pins.append(Pin(pin_name, row["direction"], clock,
                        text(where, row["function"]) if "function" in row else "",
                        text(where, row["when"]) if "when" in row else ""))
    pin_names = [pin.name for pin in pins]
    if len(set(pin_names)) != len(pin_names):
        fail("a pin is listed twice")
    if sum(pin.clock for pin in pins) != 1:
        fail("there must be exactly one clock pin")
    if not any(pin.direction == "output" for pin in pins):
        fail("no output pin")

    # Liberty ff groups
    ffs = []
    for index, row in enumerate(table["ff"], start=1):
        where = f"ff {index}"
        keys(where, row, FF_KEYS, FF_KEYS)
        ffs.append(FlipFlop(*(text(where, row[key]) for key in ("state", "inverse", "clocked_on", "next_state"))))
    if not ffs:
        fail("no ff group")
    variables = [ff.state for ff in ffs] + [ff.inverse for ff in ffs]
    if len(set(variables)) != len(variables) or set(variables) & set(pin_names):
        fail("ff variables must differ from each other and from the pins")
    for ff in ffs:
        if ff.clocked_on not in pin_names or not next(p for p in pins if p.name == ff.clocked_on).clock:
            fail(f"ff {ff.state} is clocked on {ff.clocked_on}, which is not the clock pin")

    # Expressions
    known = set(pin_names) | set(variables)
    expressions = [(f"ff {ff.state} next_state", ff.next_state) for ff in ffs]
    expressions += [(f"pin {pin.name} function", pin.function) for pin in pins if pin.function]
    expressions += [(f"pin {pin.name} when", pin.when) for pin in pins if pin.when]
    for where, expression in expressions:
        check_expression(expression, known, lambda message: fail(f"{where}: {message}"))

    # Power-up and model start states
    start = table.get("start", {})
    if not isinstance(start, dict) or any(value not in LEVELS for value in start.values()):
        fail(f"start must map nodes to one of {', '.join(LEVELS)}")
    initial = table.get("initial", {})
    if not isinstance(initial, dict) or any(key not in [ff.state for ff in ffs] for key in initial) \
            or any(value not in (0, 1) or isinstance(value, bool) for value in initial.values()):
        fail("initial must map ff state variables to 0 or 1")

    return Definition(Path(path), name, text("function", table["function"]), budget,
                      tuple(pins), tuple(ffs), dict(start), dict(initial))


def check_expression(expression, known, fail):
    position, depth = 0, 0
    while position < len(expression):
        match = EXPRESSION.match(expression, position)
        if not match:
            fail(f"unexpected {expression[position]!r} in {expression!r}")
        token = match.group()
        if IDENTIFIER.fullmatch(token) and token not in known:
            fail(f"{token} is neither a pin nor an ff variable")
        depth += {"(": 1, ")": -1}.get(token, 0)
        if depth < 0:
            fail(f"unbalanced parentheses in {expression!r}")
        position = match.end()
    if depth:
        fail(f"unbalanced parentheses in {expression!r}")
