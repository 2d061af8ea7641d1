# ----------------------------------------------------------------------------
# bench.py
# ngspice decks for delays, searches and leakage
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from characterise import ngspice
from characterise.library import STEPS, WIDEN, WINDOW_PS
from characterise.logic import MAX_RISES, LogicError, evaluate, parse, spelled

# Full swing of a straight ramp whose 20 % to 80 % time is the slew
RAMP_PER_SLEW = 1 / 0.6

# A capture may finish this much later than with a generous margin. The
# arcs check counts 1 % as disturbed, so the edge is placed just past it.
PUSH_OUT = 0.02

TMAX = "10p"

# A search's transient runs this far past its last measurement. ngspice can
# end a run one rounding step short of its stop time, and a measurement at
# exactly that time then fails (seen at 10.5 ns).
TAIL = 0.1

# Q load of the searches
SEARCH_LOAD_PF = 0.001


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def edges(initial, changes, slew_ns):
    """PWL text for a signal with 50 % crossings at the given times."""
    ramp = f"{slew_ns * RAMP_PER_SLEW:.6g}e-9"
    points = ["0", f"{initial}"]
    level = initial
    for time, value in changes:
        points += [f"{{{time}-{ramp}/2}}", f"{level}", f"{{{time}+{ramp}/2}}", f"{value}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def ns(value):
    return f"{value:.6g}e-9"


def level(bit):
    return "{vdd}" if bit else "0"


def netlist(cell):
    return cell.netlist or ngspice.netlist(cell.name)


def source(pin, text):
    return f"v{pin.lower()} {pin.lower()} 0 {text}"


def clock_source(changes, slew_ns):
    return source("CLK", edges("0", changes, slew_ns))


def instance(cell):
    nets = [port.lower() for port in cell.ports]
    return f"xdut {' '.join(nets)} {cell.name}"


def start_lines(cell):
    lines = []
    for node, value in cell.start.items():
        lines.append(f".ic v(xdut.{node.lower()})={{{value}}}")
    return lines


def frame(cell, corner, title, sources, extra=(), load_pf=SEARCH_LOAD_PF):
    lines = [ngspice.header(corner, title).rstrip()]
    lines.append(f'.include "{netlist(cell)}"')
    lines.append(instance(cell))
    lines.append("vvdd vdd 0 {vdd}")
    lines.append("vvss vss 0 0")
    lines += sources
    lines.append(f"cload q 0 {load_pf:g}p")
    lines += start_lines(cell)
    lines += list(extra)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Delay, slew, energy and capacitance
# ----------------------------------------------------------------------------

# CLK rises at 1, 6 and 11 ns and falls 2.5 ns later. The first data pin
# moves at 4.5 and 9.5 ns, 1.5 ns before the rises that capture it, and a
# second one 0.5 ns earlier, clear of the CLK fall at the last slew.
PERIOD     = 5.0
FIRST      = 1.0
DATA_LEADS = (1.5, 2.0)
END        = 13.5

# Measurement windows around a CLK rise, before and after it
TRIGGER    = 0.3            # delay and slew measurements start this early
WINDOW     = (0.5, 2.4)     # energy
QUIET      = (1.0, 0.55)    # leakage baseline, both ends before the rise
CHARGE     = (0.02, 0.1)    # input charge around a ramp


def delay_levels(cell):
    """Data levels at the three rises of the delay deck, and Q after each.

    Every data pin moves before the second rise and back before the third,
    so that its charge is measured on both edges. The first levels in binary
    order that move Q at both of those rises are taken. For presc23_1 they
    are MC = 0, 1, 0: the second rise moves S1,S2 from 10 to 01, which MC
    does not change, and the third from 01 to 10 with MC = 0, so both Q
    edges are those of the divide-by-2 cycle.
    """
    machine = cell.machine
    for vector in machine.vectors():
        moved_back = tuple(1 - bit for bit in vector)
        qs = [machine.known_q(states) for states in machine.run(machine.start, [vector, moved_back, vector])]
        if None not in qs and qs[0] != qs[1] != qs[2]:
            return vector, qs
    raise BenchError(f"{cell.name}: no data levels move Q at two CLK rises in a row")


def delay_edges(cell):
    """Measured CLK rises and the Q edge each one gives."""
    _, qs = delay_levels(cell)
    return [(FIRST + k * PERIOD, "rise" if qs[k] else "fall") for k in (1, 2)]


def data_edges(cell, rises):
    """Each data pin's first level and its two edges, as (time, level)."""
    if len(cell.data) > len(DATA_LEADS):
        raise BenchError(f"{cell.name}: the delay deck times {len(DATA_LEADS)} data pins, not {len(cell.data)}")
    vector, _ = delay_levels(cell)
    return [(pin, bit, [(rises[1] - lead, 1 - bit), (rises[2] - lead, bit)])
            for pin, bit, lead in zip(cell.data, vector, DATA_LEADS)]


def delay_deck(cell, corner, slew_ns, loads_pf, data_slew_ns):
    vdd = corner.vdd
    rises = [FIRST + k * PERIOD for k in range(3)]
    clock = []
    for rise in rises:
        clock += [(ns(rise), "{vdd}"), (ns(rise + PERIOD / 2), "0")]
    sources = [clock_source(clock[:-1], slew_ns)]
    data = data_edges(cell, rises)
    for pin, bit, changes in data:
        steps = [(ns(time), level(value)) for time, value in changes]
        sources.append(source(pin, edges(level(bit), steps, data_slew_ns)))
    ramp = slew_ns * RAMP_PER_SLEW
    half = vdd / 2
    control = [".control", "set noaskquit"]
    for load in loads_pf:
        control += [f"alter cload = {load}p", f"tran 1p {ns(END)} 0 {TMAX}"]
        names = []
        for edge, sense in delay_edges(cell):
            low, high = 0.2 * vdd, 0.8 * vdd
            first, last = (low, high) if sense == "rise" else (high, low)
            control += [
                f"meas tran d_{sense} trig v(clk) val={half} rise=1 td={ns(edge - TRIGGER - ramp)} "
                f"targ v(q) val={half} {sense}=1 td={ns(edge - TRIGGER)}",
                f"meas tran s_{sense} trig v(q) val={first} {sense}=1 td={ns(edge - TRIGGER)} "
                f"targ v(q) val={last} {sense}=1 td={ns(edge - TRIGGER)}",
                f"meas tran e_{sense} integ i(vvdd) from={ns(edge - WINDOW[0])} to={ns(edge + WINDOW[1])}",
                f"meas tran i_{sense} avg i(vvdd) from={ns(edge - QUIET[0])} to={ns(edge - QUIET[1])}",
            ]
            names += [f"d_{sense}", f"s_{sense}", f"e_{sense}", f"i_{sense}"]
        edge = rises[1]
        control += [
            f"meas tran c_clkr integ i(vclk) from={ns(edge - ramp / 2 - CHARGE[0])} "
            f"to={ns(edge + ramp / 2 + CHARGE[1])}",
            f"meas tran c_clkf integ i(vclk) from={ns(edge + PERIOD / 2 - ramp / 2 - CHARGE[0])} "
            f"to={ns(edge + PERIOD / 2 + ramp / 2 + CHARGE[1])}",
        ]
        names += ["c_clkr", "c_clkf"]
        dramp = data_slew_ns * RAMP_PER_SLEW
        for pin, _, changes in data:
            for time, value in changes:
                tag = f"c_{pin.lower()}{'r' if value else 'f'}"
                control.append(f"meas tran {tag} integ i(v{pin.lower()}) from={ns(time - dramp / 2 - CHARGE[0])} "
                               f"to={ns(time + dramp / 2 + CHARGE[1])}")
                names.append(tag)
        control.append(f"echo \"char: point {load} " + " ".join(f"$&{name}" for name in names) + '"')
        control.append("destroy all")
    control += ["quit", ".endc", ".end"]
    return frame(cell, corner, f"delays of {cell.name} at {corner.name}, CLK slew {slew_ns} ns", sources) \
        + "\n".join(control) + "\n", names


@dataclass
class Point:
    delay_rise: float
    delay_fall: float
    slew_rise:  float
    slew_fall:  float
    energy_rise: float
    energy_fall: float
    clk_charge: tuple
    data_charge: dict       # each data pin's charge on its rise and its fall


def read_points(records, loads_pf, names, vdd, folder, pins=()):
    points = []
    rows = [values for key, values in records if key == "point"]
    if len(rows) != len(loads_pf):
        raise ngspice.RunError(f"{folder}: {len(rows)} delay points printed, expected {len(loads_pf)}")
    for load, row in zip(loads_pf, rows):
        if len(row) != len(names) + 1 or abs(row[0] - load) > 1e-9:
            raise ngspice.RunError(f"{folder}: garbled delay point for load {load} pF")
        value = dict(zip(names, row[1:]))
        charges = [f"c_{pin.lower()}{edge}" for pin in pins for edge in "rf"]
        missing = [name for name in charges if name not in value]
        if missing:
            raise ngspice.RunError(f"{folder}: no {', '.join(missing)} in the delay point for load {load} pF")
        window = (WINDOW[0] + WINDOW[1]) * 1e-9
        cv2 = load * 1e-12 * vdd * vdd

        def energy(sense):
            charge = -(value[f"e_{sense}"] - value[f"i_{sense}"] * window)
            return vdd * charge - (cv2 if sense == "rise" else 0.0)

        points.append(Point(
            delay_rise=value["d_rise"], delay_fall=value["d_fall"],
            slew_rise=value["s_rise"], slew_fall=value["s_fall"],
            energy_rise=energy("rise"), energy_fall=energy("fall"),
            clk_charge=(value["c_clkr"], -value["c_clkf"]),
            data_charge={pin: (value[f"c_{pin.lower()}r"], -value[f"c_{pin.lower()}f"]) for pin in pins}))
        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
            if not 0 < getattr(points[-1], name) < 5e-9:
                raise ngspice.RunError(f"{folder}: {name} {getattr(points[-1], name)} s at {load} pF is out of range")
    return points


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Search:
    kind:     str          # setup, hold, pulse_high, pulse_low, period
    sense:    str          # rise or fall: the data edge, or the pulse's first edge
    clk_slew: float        # ns
    data_slew: float       # ns
    data:     int = 1      # pulse search: Q captured, or a divider's held inputs
    load:     float = SEARCH_LOAD_PF
    pin:      str = ""     # setup and hold: the data pin, if the cell has several
    state:    str = ""     # setup and hold: where to search, if not the pin's when
    period:   float = 0.0  # setup and hold: CLK period in ns up to a later rise that shows Q


# Flip-flop searches. CLK pulses load a known state, the data presets,
# and the searched CLK edge captures. A cell whose Q shows the captured
# value only at a later rise is clocked on at search.period, so that the
# captured state must settle as fast as the cell runs.
LOAD_RISE        = 1.0
LOAD_FALL        = 2.5
PRESET           = 3.0
CAPTURE          = 4.5

LOAD_HIGH        = LOAD_FALL - LOAD_RISE
LOAD_SPACING     = CAPTURE - LOAD_RISE
PRESET_LEAD      = CAPTURE - PRESET

# A low-pulse search moves D inside the first high phase, which ends at the
# searched pulse
PULSE_LOW_DATA   = 1.6

# Divider searches: a high pulse from the first rise that moves Q, or a
# low pulse ending at the next rise that moves it
DIVIDER_HIGH     = 2.0
DIVIDER_LOW      = 4.0

# Run length after the capturing edge, longer after a high pulse
SETTLE           = 3.0
SETTLE_HIGH      = 4.0

# Expected outcomes at which Q holds its level rather than moving
HOLDS            = ("low", "high")


def moved(time_ns, sign):
    """A time shifted by the searched parameter pvar."""
    return f"{ns(time_ns)}{sign}pvar"


def outcome(before, after):
    if before == after:
        return "high" if after else "low"
    return "rise" if after else "fall"


def pulses(count, first=LOAD_RISE):
    """CLK changes of count load pulses, one every LOAD_SPACING."""
    changes = []
    for k in range(count):
        rise = first + k * LOAD_SPACING
        changes += [(ns(rise), "{vdd}"), (ns(rise + LOAD_HIGH), "0")]
    return changes


# ----------------------------------------------------------------------------
# Setup and hold: where the searched pin is captured and how Q shows it
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Capture:
    loads:    int          # CLK rises before the capturing one
    inputs:   tuple        # data pins at the capture, the searched one at its captured level
    captured: int
    observed: int          # CLK rises after the capturing one until Q shows the value
    expected: str          # rise or fall, or low or high where Q holds


def search_pin(cell, search):
    if search.pin:
        if search.pin not in cell.data:
            raise BenchError(f"{cell.name} has no data pin {search.pin}")
        return search.pin
    if len(cell.data) != 1:
        raise BenchError(f"{cell.name}: a {search.kind} search must name one of {', '.join(cell.data)}")
    return cell.data[0]


def capture(cell, search):
    """The CLK history of a setup or hold search, from the definition.

    The search runs where the pin's when holds, or search.state where
    given, and is refused where the pin changes no next state. The other
    data pins take the first levels in binary order at which the searched
    one counts: for tspc_nanddff_1 that is the other input at 1, the NAND's
    non-controlling level.
    """
    machine = cell.machine
    pin = search_pin(cell, search)
    condition = search.state or next(entry.when for entry in cell.definition.pins if entry.name == pin)
    try:
        test = parse(condition) if condition else None

        def holds(state, vector):
            return test is None or bool(evaluate(test, machine.values(state, vector)))

        places = [(state, vector) for state in sorted(machine.reachable()) for vector in machine.vectors()
                  if holds(state, vector)]
    except LogicError as error:
        raise BenchError(f"{cell.name}: state {condition!r} of a {pin} search: {error}") from None
    where = f"in the state {condition}" if condition else "in any state"
    if not any(machine.matters(pin, state, vector) for state, vector in places):
        seen = ", ".join(sorted({spelled(machine, state) for state, _ in places})) or "none reachable"
        raise BenchError(f"{cell.name}: {pin} changes no next state {where} ({seen}), "
                         f"so a {search.kind} search there measures nothing")

    after = 1 if search.sense == "rise" else 0
    captured = after if search.kind == "setup" else 1 - after
    for vector in machine.vectors():
        if vector[cell.data.index(pin)]:
            continue
        at_load, at_capture, later = (machine.with_pin(vector, pin, value) for value in (1 - captured, captured, after))
        for loads in range(1, MAX_RISES + 1):
            reached = machine.run(machine.start, [at_load] * loads)[-1]
            if len(reached) != 1:
                continue
            state = next(iter(reached))
            if not holds(state, at_capture) or not machine.matters(pin, state, vector):
                continue
            shown = [show(machine, reached, vector, pin, value, later) for value in (captured, 1 - captured)]
            differs = [k for k in range(len(shown[0])) if shown[0][k] != shown[1][k]]
            if not differs:
                continue
            observed = differs[0]

            # A hold search may move the pin only after the rise that shows it
            late = show(machine, reached, vector, pin, captured, at_capture)
            if late[:observed + 1] != shown[0][:observed + 1]:
                raise BenchError(f"{cell.name}: Q after a {pin} capture depends on when {pin} moves on")
            before = machine.q(state) if observed == 0 else shown[0][observed - 1]
            return Capture(loads, at_capture, captured, observed, outcome(before, shown[0][observed]))
    raise BenchError(f"{cell.name}: no CLK history of up to {MAX_RISES} rises reaches a state {where} "
                     f"in which {pin} counts and Q shows it within {MAX_RISES} more")


def observing_period(least_ps, clk_slew):
    """CLK period in ns from a capture to the rise that shows it.

    The cell's least period, or the shortest whose CLK ramps reach the rails
    at this slew, as in the period search.
    """
    return round(max(least_ps / 1000, period_floor(clk_slew) / 1000), 4)


def show(machine, reached, vector, pin, value, later):
    """Q after a capture of the pin at value and MAX_RISES rises more."""
    path = machine.run(reached, [machine.with_pin(vector, pin, value)] + [later] * MAX_RISES)
    return [machine.known_q(states) for states in path]


def constraint_waveforms(cell, search):
    s = search
    plan = capture(cell, s)
    pin = search_pin(cell, s)
    capture_at = LOAD_RISE + plan.loads * LOAD_SPACING
    if plan.observed and not s.period > 0:
        raise BenchError(f"{cell.name}: Q shows a {pin} capture only at a later rise, and no CLK period is given")
    observed_at = capture_at + plan.observed * s.period
    clock = pulses(plan.loads)
    for k in range(plan.observed + 1):
        rise = capture_at + k * s.period
        clock += [(ns(rise), "{vdd}")] + ([(ns(rise + s.period / 2), "0")] if k < plan.observed else [])

    after = 1 if s.sense == "rise" else 0
    data = []
    if s.kind == "hold":
        data.append((ns(capture_at - PRESET_LEAD), level(plan.captured)))
    data.append((moved(capture_at, "-" if s.kind == "setup" else "+"), level(after)))
    sources = [clock_source(clock, s.clk_slew)]
    for name, bit in zip(cell.data, plan.inputs):
        if name == pin:
            sources.append(source(name, edges(level(1 - plan.captured), data, s.data_slew)))
        else:
            sources.append(source(name, level(bit)))
    return sources, observed_at, plan.expected, observed_at + SETTLE


# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

def giving(cell, q):
    """First data levels in binary order that a flip-flop captures as Q = q."""
    machine = cell.machine
    for vector in machine.vectors():
        if machine.known_q(machine.run(machine.start, [vector])[-1]) == q:
            return vector
    raise BenchError(f"{cell.name}: no data levels capture Q = {q}")


def divider_moves(cell, held):
    """Q at the start and after each of MAX_RISES rises with the inputs held,
    and the rises that move it."""
    machine = cell.machine
    qs = [machine.known_q(machine.start)]
    qs += [machine.known_q(states) for states in machine.run(machine.start, [held] * MAX_RISES)]
    moves = [] if None in qs else [k for k in range(1, len(qs)) if qs[k] != qs[k - 1]]
    if len(moves) < 2:
        raise BenchError(f"{cell.name}: Q does not move twice in {MAX_RISES} rises from the start state")
    return qs, moves


def held_inputs(cell, search):
    vectors = cell.machine.vectors()
    if not 0 <= search.data < len(vectors):
        raise BenchError(f"{cell.name}: no held inputs number {search.data}")
    return vectors[search.data]


def held_sources(cell, vector):
    return [source(pin, level(bit)) for pin, bit in zip(cell.data, vector)]


def pulse_waveforms(cell, search):
    s = search
    if cell.divider:
        held = held_inputs(cell, s)
        qs, moves = divider_moves(cell, held)
        first, second = moves[:2]
        if s.kind == "pulse_high":
            searched = DIVIDER_HIGH + (first - 1) * LOAD_SPACING
            clock = pulses(first - 1) + [(ns(searched), "{vdd}"), (moved(searched, "+"), "0")]
            sources = [clock_source(clock, s.clk_slew)] + held_sources(cell, held)
            return sources, searched, outcome(qs[first - 1], qs[first]), searched + SETTLE_HIGH
        searched = DIVIDER_LOW + (second - 2) * LOAD_SPACING
        clock = pulses(second - 2) + [(ns(LOAD_RISE + (second - 2) * LOAD_SPACING), "{vdd}"),
                                      (moved(searched, "-"), "0"), (ns(searched), "{vdd}")]
        sources = [clock_source(clock, s.clk_slew)] + held_sources(cell, held)
        return sources, searched, outcome(qs[second - 1], qs[second]), searched + SETTLE

    loaded, captured = giving(cell, 1 - s.data), giving(cell, s.data)
    expected = "rise" if s.data else "fall"
    if s.kind == "pulse_high":
        clock = pulses(1) + [(ns(CAPTURE), "{vdd}"), (moved(CAPTURE, "+"), "0")]
        preset, end = PRESET, CAPTURE + SETTLE_HIGH
    else:
        clock = [(ns(LOAD_RISE), "{vdd}"), (moved(CAPTURE, "-"), "0"), (ns(CAPTURE), "{vdd}")]
        preset, end = PULSE_LOW_DATA, CAPTURE + SETTLE
    sources = [clock_source(clock, s.clk_slew)]
    for pin, first, last in zip(cell.data, loaded, captured):
        sources.append(source(pin, edges(level(first), [(ns(preset), level(last))], s.data_slew)))
    return sources, CAPTURE, expected, end


def search_waveforms(cell, search, corner):
    """Sources, observed CLK rise, expected Q and the end of a run, in ns."""
    if search.kind in ("setup", "hold"):
        return constraint_waveforms(cell, search)
    if search.kind in ("pulse_high", "pulse_low"):
        return pulse_waveforms(cell, search)
    raise BenchError(f"unknown search {search.kind}")


def search_window(estimate_ps, widened=False, floor_ps=None):
    """A window around the estimate, moved up to stay above a floor."""
    half = WINDOW_PS / 2 * (WIDEN if widened else 1)
    low = estimate_ps - half
    if floor_ps is not None and low < floor_ps:
        low = floor_ps
    return round(low, 3), round(low + 2 * half, 3)


def floor_ps(cell, search):
    """Least pulse width whose CLK ramps still reach the rails."""
    if search.kind.startswith("pulse"):
        return search.clk_slew * RAMP_PER_SLEW * 1000 + 1
    return None


def ends_high(expected):
    return expected in ("rise", "high")


def bounds(vdd, expected):
    """Bounds on Q at the limit, after it and at the end of a run.

    Q that holds its level may not leave the 10 % band of its rail at all,
    the counterpart of the push-out allowed to an edge.
    """
    high = ends_high(expected)
    half, far = vdd / 2, (0.9 * vdd if high else 0.1 * vdd)
    return half, (far if expected in HOLDS else half), far


def check_lines(vdd, expected, limit, end):
    high = ends_high(expected)
    at_limit, after, at_end = bounds(vdd, expected)
    compare = "gt" if high else "lt"
    extreme = "min" if high else "max"
    return [
        f"meas tran qlim find v(q) at=$limit",
        f"meas tran qrest {extreme} v(q) from=$limit to={ns(end)}",
        f"meas tran qend find v(q) at={ns(end)}",
        f"let ok = (qlim {compare} {at_limit}) and (qrest {compare} {after}) and (qend {compare} {at_end})",
    ]


def trial(tag, value, vdd, expected, end):
    """Lines of one transient at the parameter value held in vector value.

    Vectors made after a transient die with its plot, so the verdict leaves
    it in a variable and comes back as a vector of the constant plot.
    """
    return [
        f"alterparam pvar = $&{value}",
        "reset",
        f"tran 1p {ns(end + TAIL)} 0 {TMAX}",
        *check_lines(vdd, expected, None, end),
        f'echo "char: {tag} $&{value} $&qlim $&qrest $&qend $&ok"',
        'set verdict = "$&ok"',
        "destroy all",
        "let ok = $verdict",
    ]


def indented(lines):
    return ["  " + line for line in lines]


def bisection(trial, estimate_ps, floor_ps=None, checks=()):
    """Control lines of a search, from its window to its result line.

    trial(tag, vector) gives the lines of one run at the value held in
    vector, leaving its verdict in ok. Both window ends run first, then
    checks. A window that does not hold the edge widens once by WIDEN and
    runs again, and after STEPS steps the search prints lo and hi.
    """
    low, high = search_window(estimate_ps, floor_ps=floor_ps)
    wide_low, wide_high = search_window(estimate_ps, widened=True, floor_ps=floor_ps)

    def ends(low, high):
        return [f"let lo = {low}e-12", f"let hi = {high}e-12",
                *trial("low", "lo"), "let okl = ok",
                *trial("high", "hi"), "let okh = ok"]

    return [
        *ends(low, high),
        *checks,
        "let held = (okl eq 0) and (okh eq 1)",
        "if held eq 0",
        '  echo "char: widen"',
        *indented(ends(wide_low, wide_high)),
        "  let held = (okl eq 0) and (okh eq 1)",
        "end",
        "if held eq 0",
        '  echo "char: nowindow"',
        "  quit",
        "end",
        "let step = 0",
        f"while step lt {STEPS}",
        "  let mid = (lo + hi) / 2",
        *indented(trial("step", "mid")),
        "  if ok eq 1",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let step = step + 1",
        "end",
        'echo "char: result $&lo $&hi"',
    ]


def search_deck(cell, corner, search, estimate_ps, reference_ps):
    """One ngspice process: reference, window ends, widening, 7 steps."""
    sources, capture, expected, end = search_waveforms(cell, search, corner)
    vdd = corner.vdd
    floor = floor_ps(cell, search)
    control = [".control", "set noaskquit", f"let reference = {reference_ps}e-12"]
    if expected in HOLDS:
        # No edge to time: Q must hold from the observed rise on, as it does
        # in the reference run
        control += [
            f"let tlim = {capture}e-9",
            'set limit = "$&tlim"',
            "alterparam pvar = $&reference", "reset",
            f"tran 1p {ns(end + TAIL)} 0 {TMAX}",
            *check_lines(vdd, expected, None, end),
            'echo "char: reference $&reference $&qlim $&qrest $&qend $&ok"',
            "destroy all",
        ]
    else:
        control += [
            "alterparam pvar = $&reference", "reset",
            f"tran 1p {ns(end + TAIL)} 0 {TMAX}",
            f"meas tran tq when v(q)={vdd / 2} {expected}=1 td={ns(capture)}",
            f"let tcq = tq - {capture}e-9",
            'echo "char: reference $&reference $&tcq"',
            f"let tlim = {capture}e-9 + tcq * {1 + PUSH_OUT}",
            'set limit = "$&tlim"',
            "destroy all",
        ]
    checks = []
    if floor is not None and search_window(estimate_ps, floor_ps=floor)[0] <= floor + 0.01:
        # The cell works at the narrowest pulse that the ramps allow
        checks = ["if okl eq 1", '  echo "char: floor $&lo"', "  quit", "end"]
    control += bisection(lambda tag, value: trial(tag, value, vdd, expected, end), estimate_ps, floor, checks)
    control += ["quit", ".endc", ".end"]
    subject = f"{search_pin(cell, search)} of {cell.name}" if len(cell.data) > 1 and search.pin else cell.name
    title = f"{search.kind} {search.sense} search of {subject} at {corner.name}"
    deck = frame(cell, corner, title, sources, [".param pvar=0"], load_pf=search.load)
    return deck + "\n".join(control) + "\n", expected


def judge(values, vdd, expected):
    """Recompute a trial's verdict from what ngspice printed."""
    _, qlim, qrest, qend, flag = values
    at_limit, after, at_end = bounds(vdd, expected)
    if ends_high(expected):
        passed = qlim > at_limit and qrest > after and qend > at_end
    else:
        passed = qlim < at_limit and qrest < after and qend < at_end
    if flag not in (0.0, 1.0) or bool(flag) != passed:
        raise ngspice.RunError(f"verdict {flag} disagrees with the printed values {values}")
    return passed


def read_bisection(records, passes, fail, target, fields=None):
    """Follow a search's printed window and steps, and return its last pass.

    passes(values) judges one printed run, and fail(reason) raises.
    """
    keys = [key for key, _ in records]
    if "nowindow" in keys:
        fail(f"the window does not hold {target}, even widened {WIDEN} times")
    widened = keys.count("widen")
    if widened > 1:
        fail("window widened more than once")
    ends = [values for key, values in records if key in ("low", "high")]
    if len(ends) != 2 * (1 + widened):
        fail(f"{len(ends)} window ends printed, expected {2 * (1 + widened)}")
    for values in ends:
        if fields is not None and len(values) != fields:
            fail(f"garbled window end {values}")
    low, high = ends[-2], ends[-1]
    if passes(low) or not passes(high):
        fail(f"the window does not hold {target}")
    lo, hi = low[0], high[0]

    steps = [values for key, values in records if key == "step"]
    if len(steps) != STEPS:
        fail(f"{len(steps)} search steps printed, expected {STEPS}")
    for values in steps:
        if fields is not None and len(values) != fields:
            fail(f"garbled search step {values}")
        mid = values[0]
        if abs(mid - (lo + hi) / 2) > 1e-15:
            fail(f"step at {mid} s is not the middle of {lo} and {hi}")
        if passes(values):
            hi = mid
        else:
            lo = mid

    result = [values for key, values in records if key == "result"]
    if len(result) != 1 or len(result[0]) != 2 or abs(result[0][1] - hi) > 1e-15:
        fail("the search's result line is missing or disagrees with its steps")
    return hi, widened


def read_search(records, vdd, expected, folder):
    """The least passing value in ps, after checking every step."""
    def fail(reason):
        raise ngspice.RunError(f"{folder}: {reason}")

    keys = [key for key, _ in records]
    if "floor" in keys:
        ends = [values for key, values in records if key == "low"]
        floor = [values for key, values in records if key == "floor"]
        if len(ends) != 1 or len(floor) != 1 or not judge(ends[0], vdd, expected):
            fail("a floor line without a passing low end")
        return floor[0][0] * 1e12, None, 0
    if keys.count("reference") != 1:
        fail("no reference capture")
    reference = records[keys.index("reference")][1]
    if expected in HOLDS:
        if len(reference) != 5 or not judge(reference, vdd, expected):
            fail(f"Q does not stay {expected} in the reference run: {reference}")
        reference = None
    else:
        if len(reference) != 2:
            fail("no reference capture")
        reference = reference[1]
        if not 0 < reference < 5e-9:
            fail(f"reference clock-to-Q {reference} s is out of range")

    hi, widened = read_bisection(records, lambda values: judge(values, vdd, expected),
                                 fail, "the edge", fields=5)
    return hi * 1e12, reference, widened


# ----------------------------------------------------------------------------
# Minimum period of a divider
# ----------------------------------------------------------------------------

PERIOD_CYCLES = 8

# First CLK rise of a period search
PERIOD_START  = 1.0


def period_floor(clk_slew):
    """Least period in ps whose CLK ramps still reach the rails."""
    return 2 * clk_slew * RAMP_PER_SLEW * 1000 + 2


def period_samples(cell, held):
    """Q after each CLK rise of a period search, with the inputs held."""
    machine = cell.machine
    qs = [machine.known_q(states) for states in machine.run(machine.start, [held] * PERIOD_CYCLES)]
    if None in qs:
        raise BenchError(f"{cell.name}: Q is not known after every rise from the start state")
    return qs


def held_text(cell, held):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(cell.data, held))


def period_deck(cell, corner, clk_slew, load_pf, estimate_ps, held=()):
    vdd = corner.vdd
    expected = period_samples(cell, held)
    changes = []
    for k in range(PERIOD_CYCLES):
        changes.append((f"{ns(PERIOD_START)}+{k}*pvar", "{vdd}"))
        changes.append((f"{ns(PERIOD_START)}+{k}*pvar+pvar/2", "0"))
    sources = [clock_source(changes, clk_slew)] + held_sources(cell, held)
    floor = period_floor(clk_slew)

    def trial_lines(tag, value):
        lines = [f"alterparam pvar = $&{value}", "reset",
                 f"let tstop = {ns(PERIOD_START)} + {PERIOD_CYCLES + 1} * {value}",
                 f"tran 1p $&tstop 0 {TMAX}",
                 "let ok = 1"]
        samples = []
        for k in range(PERIOD_CYCLES):
            # Q after k + 1 rises, sampled at the next rising edge
            compare = "gt" if expected[k] else "lt"
            lines += [f"let ts = {ns(PERIOD_START)} + {k + 1} * {value}",
                      f"meas tran q{k} find v(q) at=$&ts",
                      f"let ok = ok and (q{k} {compare} {vdd / 2})"]
            samples.append(f"$&q{k}")
        lines += [f'echo "char: {tag} $&{value} {" ".join(samples)} $&ok"',
                  'set verdict = "$&ok"', "destroy all", "let ok = $verdict"]
        return lines

    control = [".control", "set noaskquit", *bisection(trial_lines, estimate_ps, floor), "quit", ".endc", ".end"]
    title = f"minimum period of {cell.name}" + (f" with {held_text(cell, held)}" if held else "")
    title += f" at {corner.name}"
    text = frame(cell, corner, title, sources, [".param pvar=1n"], load_pf=load_pf)
    return text + "\n".join(control) + "\n"


def judge_period(values, vdd, expected):
    samples, flag = values[1:-1], values[-1]
    if len(samples) != PERIOD_CYCLES or len(expected) != PERIOD_CYCLES:
        raise ngspice.RunError(f"{len(samples)} period samples, expected {PERIOD_CYCLES}")
    passed = all((q > vdd / 2) if bit else (q < vdd / 2) for bit, q in zip(expected, samples))
    if flag not in (0.0, 1.0) or bool(flag) != passed:
        raise ngspice.RunError(f"verdict {flag} disagrees with the printed samples {values}")
    return passed


def read_period(records, vdd, folder, expected):
    def fail(reason):
        raise ngspice.RunError(f"{folder}: {reason}")

    hi, widened = read_bisection(records, lambda values: judge_period(values, vdd, expected),
                                 fail, "the least period")
    return hi * 1e12, widened


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# Operating-point settings of signoff's leakage decks
LEAKAGE_OPTIONS = ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"

# State-setting transient. CLK pulses rise every 2 ns from 1 ns and stay
# high 1 ns, the data pins take their values at 7 ns, and the nodes are
# saved at 10 ns. Up to MAX_RISES pulses fit before 7 ns.
STATE_FIRST     = 1.0
STATE_SPACING   = 2.0
STATE_HIGH      = 1.0
STATE_DATA      = 7.0
STATE_END       = 10.0
STATE_SLEW      = 0.02


def leakage_history(cell, clk, q):
    """Fewest CLK rises, and the data held through them, that leave Q = q."""
    machine = cell.machine
    for rises in range(1 if clk else 0, MAX_RISES + 1):
        for vector in machine.vectors():
            states = machine.run(machine.start, [vector] * rises)
            if machine.known_q(states[-1] if states else machine.start) == q:
                return rises, vector
    raise BenchError(f"{cell.name}: no CLK history of {MAX_RISES} rises leaves Q = {q} with CLK = {clk}")


def leakage_states(cell):
    """Input and state values, and a CLK history that sets them."""
    states = []
    for clk in (0, 1):
        for vector in cell.machine.vectors():
            for q in (0, 1):
                rises, held = leakage_history(cell, clk, q)
                states.append({"CLK": clk, **dict(zip(cell.data, vector)), "Q": q, "rises": rises, "held": held})
    return states


def when(cell, state):
    pins = ["CLK"] + list(cell.data) + ["Q"]
    return "&".join(("" if state[pin] else "!") + pin for pin in pins)


def leakage_decks(cell, corner, states):
    """A transient that sets each state, and the operating point deck."""
    copies = []
    for index, state in enumerate(states):
        clock = []
        for k in range(state["rises"]):
            rise = STATE_FIRST + STATE_SPACING * k
            clock += [(ns(rise), "{vdd}"), (ns(rise + STATE_HIGH), "0")]
        if state["CLK"] == 1:
            clock.pop()
        lines = [f".subckt state{index}", instance(cell), "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                 clock_source(clock, STATE_SLEW)]
        for pin, bit in zip(cell.data, state["held"]):
            lines.append(source(pin, edges(level(bit), [(ns(STATE_DATA), level(state[pin]))], STATE_SLEW)))
        lines.append(".ends")
        lines.append(f"x{index} state{index}")
        for node, value in cell.start.items():
            lines.append(f".ic v(x{index}.xdut.{node.lower()})={{{value}}}")
        copies.append("\n".join(lines))
    header = ngspice.header(corner, f"leakage states of {cell.name} at {corner.name}")
    include = f'.include "{netlist(cell)}"\n'
    transient = header + include + "\n".join(copies) + "\n" + "\n".join([
        ".control", "set noaskquit", f"tran 1p {ns(STATE_END)} 0 {TMAX}", "wrnodev states.nodes",
        "quit", ".endc", ".end"]) + "\n"
    return transient


def operating_deck(cell, corner, states, nodes_text):
    copies = []
    for index, state in enumerate(states):
        lines = [f".subckt op{index}", instance(cell), "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                 f"vclk clk 0 {level(state['CLK'])}"]
        lines += [source(pin, level(state[pin])) for pin in cell.data]
        lines += [".ends", f"x{index} op{index}"]
        copies.append("\n".join(lines))
    nodesets = []
    for line in nodes_text.splitlines():
        line = line.strip()
        if line.lower().startswith(".ic"):
            name, value = line[3:].split("=")
            name = name.strip()
            if ".xdut." in name.lower() or name.lower().startswith("v(x") and "." in name:
                nodesets.append(f".nodeset {name}={value.strip()}")
    control = [".control", "set noaskquit", "op"]
    for index, state in enumerate(states):
        # Every source, inputs included, as signoff's arcs check sums them
        terms = [f"- {corner.vdd} * i(v.x{index}.vvdd)",
                 f"- {corner.vdd * state['CLK']} * i(v.x{index}.vclk)"]
        terms += [f"- {corner.vdd * state[pin]} * i(v.x{index}.v{pin.lower()})" for pin in cell.data]
        control.append(f"let p{index} = {' '.join(terms)}")
        control.append(f'echo "char: leakage {index} $&p{index}"')
    control += ["quit", ".endc", ".end"]
    header = ngspice.header(corner, f"leakage of {cell.name} at {corner.name}", options=LEAKAGE_OPTIONS)
    include = f'.include "{netlist(cell)}"\n'
    return header + include + "\n".join(copies) + "\n" + "\n".join(nodesets) + "\n" + "\n".join(control) + "\n"


def read_leakage(records, count, folder):
    values = {}
    for key, row in records:
        if key != "leakage":
            continue
        if len(row) != 2:
            raise ngspice.RunError(f"{folder}: garbled leakage line {row}")
        values[int(row[0])] = row[1]
    if sorted(values) != list(range(count)):
        raise ngspice.RunError(f"{folder}: leakage printed for {sorted(values)}, expected {count} states")
    return [values[index] for index in range(count)]
