# ----------------------------------------------------------------------------
# written.py
# Extracted cells run at their written Liberty figures
# ----------------------------------------------------------------------------

"""Command benches that run the extracted cells at their written Liberty figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from itertools import groupby
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# Solver settings of the characteriser, so that both simulate one circuit
OPTIONS       = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"
TMAX_PS       = 10

RAMP_PER_SLEW = 1 / 0.6         # full straight ramp per 20 % to 80 % slew
LOADS_FF      = (1, 30)         # Q loads; 30 fF is the written max_capacitance
FIRST_RISE    = 1.0             # ns, first CLK rise of every copy
LOW_SWING     = 0.1             # Q must fall below and rise above these
HIGH_SWING    = 0.9             # shares of VDD in each of its levels

# ngspice can end a run one rounding step short of its stop time
TAIL          = 0.1             # ns

# Capture bench: two rises to S1,S2 = 0,1, the capture, three judged after it
LOAD_RISES    = 2
AFTER_CAPTURE = 3
LONG_PERIOD   = 2.0             # ns, clockings c and e, 500 MHz
LONG_HIGH     = 1.0
SLOWED        = 2               # clocking d, times the least period

# Width bench
JUDGED_RISES  = 12
RELAXED       = 1.5             # ns, the phase not under test

# One PSP copy costs about 1 to 3 s of one core per run, and the model
# expansion grows with the copies, so a deck holds a few tens of them
DECK_COPIES   = 24

FAILURES = ("timestep too small", "singular matrix", "no convergence", "simulation(s) aborted",
            "error", "fatal", "cannot", "unknown")

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class WrittenError(Exception):
    pass


def number(text, where):
    text = text.strip()
    if not NUMBER.match(text) or not math.isfinite(float(text)):
        raise WrittenError(f"{where}: {text!r} is not a number")
    return float(text)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple      # empty for a one-index table
    values:  tuple      # rows over index_1, each over index_2

    def at(self, first, second=None):
        row = self.values[self.index_1.index(first)]
        return row[0] if not self.index_2 else row[self.index_2.index(second)]


@dataclass(frozen=True)
class Clock:
    min_period: float
    high:       Table   # min_pulse_width rise_constraint
    low:        Table   # min_pulse_width fall_constraint

    @property
    def slews(self):
        return self.high.index_1


def children(body, where):
    """Groups (kind, name, body) of one level, and the text between them."""
    body = re.sub(r"/\*.*?\*/", "", body, flags=re.S)
    opening = re.compile(r"(\w+)\s*\(\s*([^()]*?)\s*\)\s*\{")
    found, flat, position = [], [], 0
    while position < len(body):
        match = opening.search(body, position)
        close = body.find("}", position)
        if close >= 0 and (not match or close < match.start()):
            raise WrittenError(f"{where}: unbalanced '}}'")
        if not match:
            flat.append(body[position:])
            break
        flat.append(body[position:match.start()])
        depth, cursor = 1, match.end()
        while depth:
            if cursor >= len(body):
                raise WrittenError(f"{where}: group {match.group(1)} ({match.group(2)}) is not closed")
            depth += {"{": 1, "}": -1}.get(body[cursor], 0)
            cursor += 1
        found.append((match.group(1), match.group(2).strip('"'), body[match.end():cursor - 1]))
        position = cursor
    return found, "".join(flat)


def only(found, what, where):
    if len(found) != 1:
        raise WrittenError(f"{where}: {len(found)} {what}, expected 1")
    return found[0]


def group(body, kind, name, where):
    groups, _ = children(body, where)
    return only([inner for found, named, inner in groups if found == kind and named == name],
                f"groups {kind} ({name})", where)


def simple(body, name, where):
    _, text = children(body, where)
    value = only(re.findall(rf"(?<![\w.]){name}\s*:\s*([^;]*?)\s*;", text), f"attributes {name}", where)
    return value.strip('"')


def rows(body, name, where):
    """Numbers of a complex attribute, name ("a, b", "c, d") ;, one tuple a string."""
    _, text = children(body, where)
    found = only(re.findall(rf"(?<![\w.]){name}\s*\(([^()]*)\)\s*;", text), f"attributes {name}", where)
    strings = re.findall(r'"([^"]*)"', found)
    if not strings or re.sub(r'"[^"]*"|[\s,\\]', "", found):
        raise WrittenError(f"{where}: garbled {name} ({found.strip()})")
    return [tuple(number(field, f"{where}, {name}") for field in string.split(",")) for string in strings]


def table(body, kind, where):
    groups, _ = children(body, where)
    inner = only([inner for found, _, inner in groups if found == kind], f"{kind} tables", where)
    where = f"{where}, {kind}"
    index_1 = only(rows(inner, "index_1", where), "index_1 strings", where)
    _, text = children(inner, where)
    index_2 = only(rows(inner, "index_2", where), "index_2 strings", where) \
        if re.search(r"(?<![\w.])index_2\s*\(", text) else ()
    for index in (index_1, index_2):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise WrittenError(f"{where}: index {index} does not rise")
    values = rows(inner, "values", where)
    shape = [len(row) for row in values]
    if shape != ([len(index_2)] * len(index_1) if index_2 else [len(index_1)]):
        raise WrittenError(f"{where}: values of shape {shape} over an index of {len(index_1)} and of {len(index_2)}")
    if not index_2:
        values = [(value,) for value in values[0]]
    return Table(index_1, index_2, tuple(values))


def timing(pin, kind, where):
    groups, _ = children(pin, where)
    return only([inner for found, _, inner in groups
                 if found == "timing" and simple(inner, "timing_type", f"{where}, timing") == kind],
                f"timing groups {kind}", where)


def cell_group(text, cell, where):
    groups, _ = children(text, where)
    library = only([inner for found, _, inner in groups if found == "library"], "library groups", where)
    unit = simple(library, "time_unit", where)
    if unit != "1ns":
        raise WrittenError(f"{where}: time_unit is {unit!r}, not 1ns")
    return group(library, "cell", cell, where)


def read_clock(text, cell, where="Liberty"):
    where = f"{where}, cell {cell}, pin CLK"
    pin = group(cell_group(text, cell, where), "pin", "CLK", where)
    width = timing(pin, "min_pulse_width", where)
    clock = Clock(number(simple(pin, "min_period", where), f"{where}, min_period"),
                  table(width, "rise_constraint", f"{where}, min_pulse_width"),
                  table(width, "fall_constraint", f"{where}, min_pulse_width"))
    if clock.high.index_2 or clock.low.index_2 or clock.high.index_1 != clock.low.index_1:
        raise WrittenError(f"{where}: min_pulse_width tables are not over one CLK slew index")
    return clock


def read_constraints(text, cell, name, where="Liberty"):
    """Tables by (setup | hold, rise | fall), over one data and one CLK slew index."""
    where = f"{where}, cell {cell}, pin {name}"
    pin = group(cell_group(text, cell, where), "pin", name, where)
    tables = {}
    for kind in ("setup", "hold"):
        found = timing(pin, f"{kind}_rising", where)
        for sense in ("rise", "fall"):
            tables[kind, sense] = table(found, f"{sense}_constraint", f"{where}, {kind}_rising")
    indices = {(found.index_1, found.index_2) for found in tables.values()}
    if len(indices) != 1 or not next(iter(indices))[1]:
        raise WrittenError(f"{where}: setup and hold tables are not over one pair of slew indices")
    return tables


def liberty(corner):
    path = ROOT / "lib" / f"decimator_{corner}.lib"
    try:
        return path.read_text(), str(path.relative_to(ROOT))
    except OSError as error:
        raise WrittenError(f"{path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def presc23_step(state, mc):
    s1, s2 = state
    return (int(not (s1 or (mc and s2))), s1)


def div2_step(state, mc):
    return (1 - state[0],)


@dataclass(frozen=True)
class Cell:
    name:   str
    nets:   str         # instance nets of copy {k}
    start:  tuple       # state pinned at power-up
    pinned: tuple       # (inner node, level) that pin it
    step:   object      # next state from state and MC
    output: int         # place of Q in the state

    def levels(self, inputs):
        """Q after each CLK rise, with MC at inputs[k] at rise k."""
        state, found = self.start, []
        for mc in inputs:
            state = self.step(state, mc)
            found.append(state[self.output])
        return found


CELLS = {
    "presc23_1":   Cell("presc23_1", "clk_{k} mc_{k} q_{k} vdd 0", (0, 0),
                        (("s1", "0"), ("qb", "{vdd}")), presc23_step, 1),
    "tspc_div2_1": Cell("tspc_div2_1", "clk_{k} q_{k} vdd 0", (0,),
                        (("s", "0"),), div2_step, 0),
}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Clocking:
    name:   str
    period: float       # ns
    high:   float       # ns

    def text(self):
        return f"clocking {self.name} (period {self.period:.6g} ns, high {self.high:.6g} ns)"


def distinct(found):
    """One clocking per waveform, named after every clocking that gives it."""
    kept = []
    for clocking in found:
        same = [k for k, other in enumerate(kept)
                if abs(other.period - clocking.period) < 1e-9 and abs(other.high - clocking.high) < 1e-9]
        if same:
            other = kept[same[0]]
            kept[same[0]] = Clocking(f"{other.name} and {clocking.name}", other.period, other.high)
        else:
            kept.append(clocking)
    return kept


def least_period(clock, slew):
    """min_period, or both written widths where they take longer."""
    return max(clock.min_period, clock.high.at(slew) + clock.low.at(slew))


# MC at the capture that each arc promises, and its level after the edge
ARCS = {
    ("setup", "rise"): (1, 1),
    ("setup", "fall"): (0, 0),
    ("hold", "rise"):  (0, 1),
    ("hold", "fall"):  (1, 0),
}


@dataclass(frozen=True)
class Capture:
    kind:     str       # setup or hold
    sense:    str       # MC rise or fall
    written:  float     # ns
    mc_slew:  float     # ns
    clk_slew: float     # ns
    clocking: Clocking
    load:     int       # fF

    @property
    def promised(self):
        return ARCS[self.kind, self.sense][0]

    @property
    def final(self):
        return ARCS[self.kind, self.sense][1]

    def judged(self):
        return LOAD_RISES + 1 + AFTER_CAPTURE

    def capture(self):
        return FIRST_RISE + LOAD_RISES * self.clocking.period

    def mc_time(self):
        return self.capture() + (-self.written if self.kind == "setup" else self.written)

    def inputs(self):
        """MC at each judged rise: the opposite level, the promise, the final level."""
        return [1 - self.final] * LOAD_RISES + [self.promised] + [self.final] * AFTER_CAPTURE

    def deck(self):
        return self.clocking.period, self.clocking.high, self.clk_slew

    def text(self):
        return (f"{self.kind} {self.sense}, written {self.written:.6g} ns, MC slew {self.mc_slew:g} ns, "
                f"CLK slew {self.clk_slew:g} ns, {self.clocking.text()}, Q {self.load} fF")


def clockings(clock, slew):
    # Where both widths outlast min_period, a and b are one waveform
    period, high = least_period(clock, slew), clock.high.at(slew)
    return distinct([
        Clocking("a", period, high),
        Clocking("b", period, period - clock.low.at(slew)),
        Clocking("c", LONG_PERIOD, LONG_HIGH),
        Clocking("d", SLOWED * period, high),
        Clocking("e", LONG_PERIOD, high),
    ])


def capture_cases(clock, tables):
    setup = tables["setup", "rise"]
    if setup.index_2 != clock.slews:
        raise WrittenError(f"the CLK slew index {setup.index_2} of setup and hold is not "
                           f"{clock.slews} of min_pulse_width")
    cases = []
    for clk_slew in clock.slews:
        for clocking in clockings(clock, clk_slew):
            for mc_slew in setup.index_1:
                for load in LOADS_FF:
                    for kind, sense in ARCS:
                        written = tables[kind, sense].at(mc_slew, clk_slew)
                        cases.append(Capture(kind, sense, written, mc_slew, clk_slew, clocking, load))
    return cases


@dataclass(frozen=True)
class Divide:
    cell:     str
    clk_slew: float     # ns
    clocking: Clocking
    load:     int       # fF
    mc:       object    # MC tied to 0 or 1; None without the pin

    def judged(self):
        return JUDGED_RISES

    def inputs(self):
        return [self.mc or 0] * JUDGED_RISES

    def deck(self):
        return self.clocking.period, self.clocking.high, self.clk_slew

    def text(self):
        tie = "" if self.mc is None else f", MC tied to {self.mc}"
        return f"{self.cell}{tie}, CLK slew {self.clk_slew:g} ns, {self.clocking.text()}, Q {self.load} fF"


def fits(clock, slew):
    """Both written widths fit into the written min_period."""
    return clock.high.at(slew) + clock.low.at(slew) <= clock.min_period + 1e-9


def divide_cases(cell, clock):
    ties = (0, 1) if cell == "presc23_1" else (None,)
    cases = []
    for slew in clock.slews:
        high, low = clock.high.at(slew), clock.low.at(slew)
        shapes = [Clocking("i", high + RELAXED, high), Clocking("ii", low + RELAXED, RELAXED)]
        if fits(clock, slew):
            shapes += [Clocking("iii high", clock.min_period, high),
                       Clocking("iii low", clock.min_period, clock.min_period - low)]
        for clocking in distinct(shapes):
            for load in LOADS_FF:
                cases += [Divide(cell, slew, clocking, load, mc) for mc in ties]
    return cases


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def clk_rises(case):
    """50 % times of the judged CLK rises and of the rise that ends them."""
    return [FIRST_RISE + k * case.clocking.period for k in range(case.judged() + 1)]


def bounds(case):
    """The CLK rises, then one quiet period more for Q to settle."""
    rises = clk_rises(case)
    return rises + [rises[-1] + case.clocking.period]


def ramps(changes, slew, start):
    """PWL points of straight ramps whose 50 % times are the changes."""
    ramp = slew * RAMP_PER_SLEW
    points, level = [(0.0, start)], start
    for time, value in changes:
        points += [(time - ramp / 2, level), (time + ramp / 2, value)]
        level = value
    times = [time for time, _ in points]
    if times[1] <= 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise WrittenError(f"ramps of {ramp:.6g} ns do not fit between the changes at "
                           f"{', '.join(f'{time:.6g}' for time, _ in changes)} ns")
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6f}n {'{vdd}' if value else '0'}" for time, value in points) + ")"


def clk_points(case):
    changes = []
    for rise in clk_rises(case):
        changes += [(rise, 1), (rise + case.clocking.high, 0)]
    return ramps(changes, case.clk_slew, 0)


def mc_points(case):
    if isinstance(case, Capture):
        return ramps([(case.mc_time(), case.final)], case.mc_slew, 1 - case.final)
    return [(0.0, case.mc)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def copy_lines(cell, k, case):
    lines = [f"* Copy {k}: {case.text()}",
             f"vclk_{k} clk_{k} 0 {pwl(clk_points(case))}"]
    if "mc_{k}" in cell.nets:
        lines.append(f"vmc_{k} mc_{k} 0 {pwl(mc_points(case))}")
    lines += [f"x{k} {cell.nets.format(k=k)} {cell.name}",
              f"cq_{k} q_{k} 0 {case.load}f",
              ".ic " + " ".join(f"v(x{k}.{node})={level}" for node, level in cell.pinned)]
    return lines


def deck(cell, cases, title, header, netlist, data):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', OPTIONS, "", "vvdd vdd 0 {vdd}"]
    for k, case in enumerate(cases):
        lines += [""] + copy_lines(cell, k, case)

    # Run and Q of every copy
    stop = max(bounds(case)[-1] for case in cases) + TAIL
    vectors = " ".join(["v(vdd)"] + [f"v(q_{k})" for k in range(len(cases))])
    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6f}n 0 {TMAX_PS}p", f"wrdata {data} {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def batches(cases):
    """Decks of up to DECK_COPIES copies, one CLK waveform a deck.

    Every copy is solved at every time step of its deck, so copies whose CLK
    edges differ would each pay for the others' edges.
    """
    found = []
    for _, same in groupby(sorted(cases, key=lambda case: case.deck()), key=lambda case: case.deck()):
        same = list(same)
        found += [same[start:start + DECK_COPIES] for start in range(0, len(same), DECK_COPIES)]
    return found


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def rising(times, values, level):
    """Times at which values cross level upwards, linearly interpolated."""
    found = []
    for i in range(1, len(values)):
        if values[i - 1] < level <= values[i]:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def judge(times, q, bounds, levels, vdd, start=0):
    """What a Q trace does against its promised levels; empty when it passes.

    levels[k] is Q promised after CLK rise k at bounds[k]. The next bound
    ends the last judged period, and the one after it ends the run.
    """
    if len(bounds) != len(levels) + 2:
        raise WrittenError(f"{len(bounds)} bounds for {len(levels)} promised levels")
    if not times or times[0] > 0 or times[-1] < bounds[-1]:
        raise WrittenError(f"Q is not simulated from 0 to {bounds[-1]:.6g} ns")
    problems = []

    # Rising crossings of VDD/2: one in each period at whose opening rise
    # the promise takes Q from 0 to 1, none in any other period and none
    # before the first rise. A crossing counts in the period after the last
    # CLK rise before it, so Q's delay at 30 fF may take a whole period, and
    # a crossing that comes a period early or late fails in two periods.
    crossings = rising(times, q, vdd / 2)
    early = [time for time in crossings if time <= bounds[0]]
    if early:
        problems.append(f"Q rises {len(early)} times before the first CLK rise")
    for k, (previous, level) in enumerate(zip([start] + levels[:-1], levels)):
        count = sum(1 for time in crossings if bounds[k] < time <= bounds[k + 1])
        wanted = int(previous == 0 and level == 1)
        if count != wanted:
            problems.append(f"Q rises {count} times in the period after CLK rise {k}, promised {wanted}")

    # Swing of each stretch of one promised level, from the rise that sets
    # it to the end of the period in which the next level arrives
    stretches = []
    for k, level in enumerate([start] + levels):
        if stretches and stretches[-1][0] == level:
            stretches[-1][2] = k
        else:
            stretches.append([level, k - 1, k])
    for level, first, last in stretches:
        head = 0.0 if first < 0 else bounds[first]
        tail = bounds[last + 1]
        where = "from power-up" if first < 0 else f"after CLK rise {first}"
        inside = [value for time, value in zip(times, q) if head <= time <= tail]
        if not inside:
            raise WrittenError(f"no Q point between {head:.6g} and {tail:.6g} ns")
        if level and max(inside) < HIGH_SWING * vdd:
            problems.append(f"Q peaks at {max(inside):.4g} V {where}, short of {100 * HIGH_SWING:g} % of VDD")
        if not level and min(inside) > LOW_SWING * vdd:
            problems.append(f"Q bottoms at {min(inside):.4g} V {where}, short of {100 * LOW_SWING:g} % of VDD")
    return problems


def read_data(path, count):
    """Time, VDD and each copy's Q from a wrdata file with its names line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WrittenError(f"{path}: {error.strerror}") from None
    wanted = ["time", "v(vdd)"] + [f"v(q_{k})" for k in range(count)]
    if not lines or [name.lower() for name in lines[0].split()] != wanted:
        raise WrittenError(f"{path}: the columns are not time, v(vdd) and {count} Q")
    columns = [[] for _ in wanted]
    for row, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise WrittenError(f"{path}: line {row} has {len(fields)} fields, expected {len(wanted)}")
        for column, field in zip(columns, fields):
            column.append(number(field, f"{path}: line {row}"))
    if len(columns[0]) < 2:
        raise WrittenError(f"{path}: no simulated points")
    return columns[0], columns[1], columns[2:]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["OMP_NUM_THREADS"] = "1"
    return env


def spiceinit(folder):
    try:
        kit = KIT_SPICEINIT.read_text()
    except OSError as error:
        raise WrittenError(f"{KIT_SPICEINIT}: {error.strerror}") from None
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + kit)


def simulate(folder, name, text, data):
    Path(folder, data).unlink(missing_ok=True)
    Path(folder, f"{name}.sp").write_text(text)
    log = Path(folder, f"{name}.log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment()).returncode
    if status:
        raise WrittenError(f"{log}: ngspice exited with {status}")
    for line in log.read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in FAILURES):
            raise WrittenError(f"{log}: ngspice reported '{line.strip()}'")


def run(bench, cell, cases, settings, figure):
    """Simulate every case, and print a line naming it and then its figure."""
    folder, vdd = settings["SIGNOFF_DIR"], settings["SIGNOFF_VDD"]
    spiceinit(folder)
    printed, failed = 0, 0

    # One deck a batch
    for index, copies in enumerate(batches(cases), 1):
        name, data = f"{bench}_{index:02d}", f"{bench}_{index:02d}.data"
        text = deck(cell, copies, f"{bench} bench of {cell.name}, deck {index}",
                    settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], data)
        simulate(folder, name, text, data)

        # Verdict of each copy
        times, rail, traces = read_data(Path(folder, data), len(copies))
        if max(abs(value - vdd) for value in rail) > 1e-6 * vdd:
            raise WrittenError(f"{name}: VDD of the run is not SIGNOFF_VDD, {vdd:g} V")
        times = [time * 1e9 for time in times]
        for k, (case, q) in enumerate(zip(copies, traces)):
            printed += 1
            problems = judge(times, q, bounds(case), cell.levels(case.inputs()), vdd)
            print(f"written: case {printed} of {len(cases)}, {name} copy {k}: {case.text()}")
            for problem in problems:
                print(f"written: case {printed}: {problem}")
            print(f"{figure} = {0 if problems else 1}")
            failed += bool(problems)
        sys.stdout.flush()

    if printed != len(cases):
        raise WrittenError(f"{printed} cases printed, {len(cases)} planned")
    print(f"written: {failed} of {len(cases)} cases fail")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def settings_from(env):
    missing = [key for key in SETTINGS if not env.get(key)]
    if missing:
        raise WrittenError(f"{', '.join(missing)} not set; signoff sets them")
    found = {key: env[key] for key in SETTINGS}
    found["SIGNOFF_VDD"] = number(found["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return found


def plan(bench, cell, text, where):
    clock = read_clock(text, cell, where)
    if bench == "mc":
        if cell != "presc23_1":
            raise WrittenError(f"{cell} has no MC pin")
        return capture_cases(clock, read_constraints(text, cell, "MC", where)), "captured"
    return divide_cases(cell, clock), "divides"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("mc", "width"))
    parser.add_argument("cell", choices=sorted(CELLS))
    options = parser.parse_args(arguments)
    try:
        settings = settings_from(os.environ)
        text, where = liberty(settings["SIGNOFF_CORNER"])
        cases, figure = plan(options.bench, options.cell, text, where)
        print(f"written: {len(cases)} cases of {options.cell} from {where}")
        run(options.bench, CELLS[options.cell], cases, settings, figure)
    except WrittenError as error:
        print(f"written: {options.bench} {options.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
