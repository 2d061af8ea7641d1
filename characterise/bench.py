# ----------------------------------------------------------------------------
# bench.py
# ngspice decks for delays, searches and leakage
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from characterise import ngspice
from characterise.library import LOADS_PF, STEPS, WIDEN, WINDOW_PS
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

# A divider's width and period searches, and a deferred capture on a long
# clock, run at both ends of the Liberty's load index
CYCLE_LOADS_PF = (SEARCH_LOAD_PF, LOADS_PF[-1])

# Q's rail bands, as shares of VDD. A period search, judged on Q's swing
# alone, wants Q this much further inside them. Without it the least period
# sits on the band, and a second simulation of the same clock missed it by
# under 1 mV.
RAIL_BAND     = 0.1
PERIOD_MARGIN = 0.01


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


@dataclass(frozen=True)
class Copy:
    """One instance of the cell in a deck, CLK and Q on nets of its own."""
    suffix: str = ""             # of its instance and its own nets
    load:   float = SEARCH_LOAD_PF
    data:   bool = False         # its data pins on nets of its own too


def instance(cell, copy=Copy()):
    own = ("CLK", "Q", *(cell.data if copy.data else ()))
    nets = [port.lower() + (copy.suffix if port in own else "") for port in cell.ports]
    return f"xdut{copy.suffix} {' '.join(nets)} {cell.name}"


def start_lines(cell, copy=Copy()):
    lines = []
    for node, value in cell.start.items():
        lines.append(f".ic v(xdut{copy.suffix}.{node.lower()})={{{value}}}")
    return lines


def frame(cell, corner, title, sources, extra=(), load_pf=SEARCH_LOAD_PF, copies=None):
    copies = copies or [Copy(load=load_pf)]
    lines = [ngspice.header(corner, title).rstrip()]
    lines.append(f'.include "{netlist(cell)}"')
    lines += [instance(cell, copy) for copy in copies]
    lines.append("vvdd vdd 0 {vdd}")
    lines.append("vvss vss 0 0")
    lines += sources
    lines += [f"cload{copy.suffix} q{copy.suffix} 0 {copy.load:g}p" for copy in copies]
    for copy in copies:
        lines += start_lines(cell, copy)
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
    period:   float = 0.0  # deferred capture: the cell's least CLK period in ns
    widths:   tuple = ()   # deferred capture: least CLK high and low phase in ns at clk_slew


# Flip-flop searches. CLK pulses load a known state, the data presets,
# and the searched CLK edge captures. A cell whose Q shows the captured
# value only at a later rise runs its whole CLK on each clocking of
# capture_clockings.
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

# Deferred captures also run on a 500 MHz clock, long enough for a stage-3
# node to finish a move that a short pulse cuts off
LONG_HIGH        = 1.0
LONG_PERIOD      = 2.0

# The other phase of a divider's width search
WIDTH_OTHER      = 0.6

# Run length after the capturing edge, longer after a high pulse
SETTLE           = 3.0
SETTLE_HIGH      = 4.0

# CLK rises after the one that shows a deferred capture, each judged on Q
# at the next one, where a half-moved stage-3 node shows
LATER_RISES      = 2

# Expected outcomes at which Q holds its level rather than moving
HOLDS            = ("low", "high")


def moved(time_ns, sign):
    """A time shifted by the searched parameter pvar."""
    return f"{ns(time_ns)}{sign}pvar"


def outcome(before, after):
    if before == after:
        return "high" if after else "low"
    return "rise" if after else "fall"


def pulses(count, first=LOAD_RISE, spacing=LOAD_SPACING, high=LOAD_HIGH):
    """CLK changes of count load pulses, one every spacing."""
    changes = []
    for k in range(count):
        rise = first + k * spacing
        changes += [(ns(rise), "{vdd}"), (ns(rise + high), "0")]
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
    shown:    tuple = ()   # Q after the capturing rise and each of MAX_RISES more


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
            return Capture(loads, at_capture, captured, observed, outcome(before, shown[0][observed]),
                           tuple(shown[0]))
    raise BenchError(f"{cell.name}: no CLK history of up to {MAX_RISES} rises reaches a state {where} "
                     f"in which {pin} counts and Q shows it within {MAX_RISES} more")


def capture_clockings(search):
    """High phase and period in ns of each clock of a deferred capture.

    Timing analysis accepts any period from the least one up, split in any
    way that leaves both phases their least widths. A deferred capture runs
    at the least period with the shortest high phase, which cuts a stage-3
    node's move off soonest, and with the shortest low phase. It runs the
    shortest high phase again at 500 MHz, because presc23_1's MC window
    grows with the low phase that follows it, and a 1 ns high phase at
    500 MHz, which lets a wrong move finish. The search keeps the worst.

    Runs made for this choice at typ, on the extracted presc23_1 of commit
    4469b50 and on a schematic with the present S2 inverter and p4a, found
    the window at twice the least period between those at the least period
    and at 500 MHz, so that clock is left to the row written_mc_presc23_1.
    """
    if not search.period > 0 or len(search.widths) != 2 or not all(width > 0 for width in search.widths):
        raise BenchError(f"a deferred {search.kind} search needs the least period and both pulse widths, "
                         f"not {search.period!r} and {search.widths!r}")
    high, low = search.widths
    period = round(max(search.period, high + low), 6)
    high = round(high, 6)
    # Where both phases outlast the least period, both splits are one clock
    return list(dict.fromkeys([(high, period), (round(period - low, 6), period), (LONG_HIGH, LONG_PERIOD),
                               (high, LONG_PERIOD)]))


def capture_loads(period, least):
    """Q loads of a deferred capture's copies on a clock of this period.

    Q at 30 fF is still short of its band at the later rises of the least
    period, which a deferred capture samples, so that clock runs the search
    load alone. On the 500 MHz clocks presc23_1's setup window with the
    slowest edges was longer at 30 fF than at 1 fF.
    """
    return (SEARCH_LOAD_PF,) if period <= least + 1e-9 else CYCLE_LOADS_PF


def show(machine, reached, vector, pin, value, later):
    """Q after a capture of the pin at value and MAX_RISES rises more."""
    path = machine.run(reached, [machine.with_pin(vector, pin, value)] + [later] * MAX_RISES)
    return [machine.known_q(states) for states in path]


@dataclass(frozen=True)
class Run:
    """What a search deck drives, and where each copy's Q is judged."""
    sources:  list
    copies:   list
    observed: list          # ns, the CLK rise after which each copy's Q is judged
    expected: str
    end:      float         # ns, of the run and of each copy's outcome
    stops:    list = None   # ns, each copy's own end of its outcome, where not end
    samples:  list = ()     # ns, each copy's later samples of Q
    later:    tuple = ()    # Q at those samples
    deferred: bool = False


def constraint_waveforms(cell, search):
    s = search
    plan = capture(cell, s)
    pin = search_pin(cell, s)
    if plan.observed:
        return deferred_waveforms(cell, s, plan, pin)
    capture_at = LOAD_RISE + plan.loads * LOAD_SPACING
    after = 1 if s.sense == "rise" else 0
    data = []
    if s.kind == "hold":
        data.append((ns(capture_at - PRESET_LEAD), level(plan.captured)))
    data.append((moved(capture_at, "-" if s.kind == "setup" else "+"), level(after)))
    inputs = []
    for name, bit in zip(cell.data, plan.inputs):
        if name == pin:
            inputs.append(source(name, edges(level(1 - plan.captured), data, s.data_slew)))
        else:
            inputs.append(source(name, level(bit)))
    clock = pulses(plan.loads) + [(ns(capture_at), "{vdd}")]
    return Run([clock_source(clock, s.clk_slew), *inputs], [Copy(load=s.load)], [capture_at], plan.expected,
               capture_at + SETTLE)


def deferred_waveforms(cell, search, plan, pin):
    """A capture that Q shows only at a later rise, one copy on each clock
    of capture_clockings at each of its capture_loads, with data of its own.

    Each copy's CLK rises from LOAD_RISE on at its clocking, as in a block.
    The searched pin moves only at the capturing rise, and so holds its
    first level over the load rises.
    """
    s = search
    last = plan.observed + LATER_RISES
    if len(plan.shown) <= last:
        raise BenchError(f"{cell.name}: Q is not known {LATER_RISES} rises after the one that shows {pin}")
    machine = cell.machine
    first = 1 - plan.captured if s.kind == "setup" else plan.captured
    loaded = [machine.run(machine.start, [machine.with_pin(plan.inputs, pin, bit)] * plan.loads)[-1]
              for bit in (1 - plan.captured, first)]
    if loaded[0] != loaded[1]:
        raise BenchError(f"{cell.name}: {plan.loads} load rises with {pin} = {first} reach another state "
                         f"than with {pin} = {1 - plan.captured}")

    after = 1 if s.sense == "rise" else 0
    sources, copies, observed, stops, samples = [], [], [], [], []
    clockings = capture_clockings(s)
    least = clockings[0][1]
    for (high, period), load in [(clocking, load) for clocking in clockings
                                 for load in capture_loads(clocking[1], least)]:
        copy = Copy(f"_{len(copies) + 1}", load, data=True)
        rises = [LOAD_RISE + k * period for k in range(plan.loads + last + 2)]
        clock = []
        for rise in rises[:-1]:
            clock += [(ns(rise), "{vdd}"), (ns(rise + high), "0")]
        sources.append(source("CLK" + copy.suffix, edges("0", clock, s.clk_slew)))

        capture_at = rises[plan.loads]
        for name, bit in zip(cell.data, plan.inputs):
            if name == pin:
                edge = [(moved(capture_at, "-" if s.kind == "setup" else "+"), level(after))]
                sources.append(source(name + copy.suffix, edges(level(first), edge, s.data_slew)))
            else:
                sources.append(source(name + copy.suffix, level(bit)))

        copies.append(copy)
        shown = plan.loads + plan.observed
        observed.append(rises[shown])
        stops.append(rises[shown + 1])
        samples.append(rises[shown + 2:])
    return Run(sources, copies, observed, plan.expected, max(max(times) for times in samples), stops, samples,
               tuple(plan.shown[plan.observed + 1:last + 1]), deferred=True)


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


def held_inputs(cell, search):
    vectors = cell.machine.vectors()
    if not 0 <= search.data < len(vectors):
        raise BenchError(f"{cell.name}: no held inputs number {search.data}")
    return vectors[search.data]


def held_sources(cell, vector):
    return [source(pin, level(bit)) for pin, bit in zip(cell.data, vector)]


def pulse_waveforms(cell, search):
    """A flip-flop's searched pulse; a divider's runs in width_deck."""
    s = search
    if cell.divider:
        raise BenchError(f"{cell.name}: a divider's pulse widths are searched over whole cycles")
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
    return Run(sources, [Copy(load=s.load)], [CAPTURE], expected, end)


def search_waveforms(cell, search, corner):
    """Sources, copies, observed CLK rises, expected Q and the end of a run."""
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


def floor_checks(floor):
    """Lines that end a search whose window starts at a passing floor."""
    if floor is None:
        return []
    # The cell works at the least value that the waveforms allow
    return ["if okl eq 1", f"  if lo le {round(floor + 0.01, 3)}e-12", '    echo "char: floor $&lo"', "    quit",
            "  end", "end"]


def ends_high(expected):
    return expected in ("rise", "high")


def rail_bound(vdd, bit, margin=0.0):
    """Where Q's band of the rail of bit begins, margin further inside."""
    return (1 - RAIL_BAND + margin) * vdd if bit else (RAIL_BAND - margin) * vdd


def cycle_band(vdd, bit, timed):
    """Q's rail bound in a cycle search, PERIOD_MARGIN inside in one judged
    on the count alone."""
    return rail_bound(vdd, bit, 0.0 if timed else PERIOD_MARGIN)


def bounds(vdd, expected):
    """Bounds on Q at the limit, after it and at the end of a run.

    Q that holds its level may not leave the 10 % band of its rail at all,
    the counterpart of the push-out allowed to an edge.
    """
    high = ends_high(expected)
    half, far = vdd / 2, rail_bound(vdd, high)
    return half, (far if expected in HOLDS else half), far


def check_lines(vdd, expected, end, suffix=""):
    high = ends_high(expected)
    at_limit, after, at_end = bounds(vdd, expected)
    compare = "gt" if high else "lt"
    extreme = "min" if high else "max"
    q = f"q{suffix}"
    return [
        f"meas tran qlim{suffix} find v({q}) at=$limit{suffix}",
        f"meas tran qrest{suffix} {extreme} v({q}) from=$limit{suffix} to={ns(end)}",
        f"meas tran qend{suffix} find v({q}) at={ns(end)}",
        f"let ok{suffix} = (qlim{suffix} {compare} {at_limit}) and (qrest{suffix} {compare} {after}) "
        f"and (qend{suffix} {compare} {at_end})",
    ]


def sample_bound(vdd, bit):
    """Q at a later sample lies in the 10 % band of its rail. A capture on
    the edge of its window leaves Q near VDD/2 rises later (seen at 0.47 V
    of 1.08 V), which a written setup or hold must not allow."""
    return rail_bound(vdd, bit)


def copy_checks(vdd, run, suffixes):
    """Every copy's check, and ok for all of them."""
    lines = []
    for index, suffix in enumerate(suffixes):
        lines += check_lines(vdd, run.expected, run.stops[index] if run.stops else run.end, suffix)
        for number, (time, bit) in enumerate(zip(run.samples[index] if run.samples else (), run.later)):
            lines += [f"meas tran s{suffix}_{number} find v(q{suffix}) at={ns(time)}",
                      f"let ok{suffix} = ok{suffix} and (s{suffix}_{number} {'gt' if bit else 'lt'} "
                      f"{sample_bound(vdd, bit)})"]
    if suffixes != [""]:
        lines.append("let ok = " + " and ".join(f"ok{suffix}" for suffix in suffixes))
    return lines


def printed(suffixes, later=()):
    return " ".join(f"$&qlim{suffix} $&qrest{suffix} $&qend{suffix}"
                    + "".join(f" $&s{suffix}_{number}" for number in range(len(later)))
                    for suffix in suffixes)


def trial(tag, value, vdd, run, suffixes=("",)):
    """Lines of one transient at the parameter value held in vector value.

    Vectors made after a transient die with its plot, so the verdict leaves
    it in a variable and comes back as a vector of the constant plot.
    """
    suffixes = list(suffixes)
    return [
        f"alterparam pvar = $&{value}",
        "reset",
        f"tran 1p {ns(run.end + TAIL)} 0 {TMAX}",
        *copy_checks(vdd, run, suffixes),
        f'echo "char: {tag} $&{value} {printed(suffixes, run.later)} $&ok"',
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
        *indented(checks),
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


@dataclass(frozen=True)
class Deck:
    """A search deck, and what its log is read against."""
    text:     str
    expected: object        # Q's outcome, or Q after each CLK rise of a cycle search
    copies:   int = 1
    cycle:    bool = False
    timed:    bool = False
    later:    tuple = ()    # Q at each copy's later samples of a constraint search
    spans:    tuple = ()    # ns, from each copy's observed rise to the next one


def search_deck(cell, corner, search, estimate_ps, reference_ps):
    """One ngspice process: reference, window ends, widening, 7 steps."""
    if cell.divider and search.kind.startswith("pulse"):
        return width_deck(cell, corner, search, estimate_ps)
    run = search_waveforms(cell, search, corner)
    suffixes = [copy.suffix for copy in run.copies]
    vdd = corner.vdd
    floor = floor_ps(cell, search)
    if run.deferred:
        # Keep the data edge in the cycles next to the capture, where a
        # least-period clock has its other rises
        reference_ps = search_window(estimate_ps, widened=True, floor_ps=floor)[1]
    control = [".control", "set noaskquit", f"let reference = {reference_ps}e-12"]
    if run.expected in HOLDS:
        # No edge to time: Q must hold from the observed rise on, as it does
        # in the reference run
        for suffix, observed in zip(suffixes, run.observed):
            control += [f"let tlim{suffix} = {observed}e-9", f'set limit{suffix} = "$&tlim{suffix}"']
        control += [
            "alterparam pvar = $&reference", "reset",
            f"tran 1p {ns(run.end + TAIL)} 0 {TMAX}",
            *copy_checks(vdd, run, suffixes),
            f'echo "char: reference $&reference {printed(suffixes, run.later)} $&ok"',
            "destroy all",
        ]
    else:
        control += ["alterparam pvar = $&reference", "reset", f"tran 1p {ns(run.end + TAIL)} 0 {TMAX}"]
        for suffix, observed in zip(suffixes, run.observed):
            control += [
                f"meas tran tq{suffix} when v(q{suffix})={vdd / 2} {run.expected}=1 td={ns(observed)}",
                f"let tcq{suffix} = tq{suffix} - {observed}e-9",
            ]
        control.append('echo "char: reference $&reference ' + " ".join(f"$&tcq{suffix}" for suffix in suffixes) + '"')
        for suffix, observed in zip(suffixes, run.observed):
            control += [f"let tlim{suffix} = {observed}e-9 + tcq{suffix} * {1 + PUSH_OUT}",
                        f'set limit{suffix} = "$&tlim{suffix}"']
        control.append("destroy all")
    checks = floor_checks(floor)
    control += bisection(lambda tag, value: trial(tag, value, vdd, run, suffixes),
                         estimate_ps, floor, checks)
    control += ["quit", ".endc", ".end"]
    subject = f"{search_pin(cell, search)} of {cell.name}" if len(cell.data) > 1 and search.pin else cell.name
    title = f"{search.kind} {search.sense} search of {subject} at {corner.name}"
    text = frame(cell, corner, title, run.sources, [".param pvar=0"], copies=run.copies)
    spans = tuple(stop - rise for stop, rise in zip(run.stops, run.observed)) if run.deferred else ()
    return Deck(text + "\n".join(control) + "\n", run.expected, len(run.copies), later=run.later, spans=spans)


def judge(values, vdd, expected, later=()):
    """Recompute a trial's verdict from what ngspice printed."""
    figures, flag = values[1:-1], values[-1]
    width = 3 + len(later)
    if not figures or len(figures) % width:
        raise ngspice.RunError(f"garbled trial {values}")
    at_limit, after, at_end = bounds(vdd, expected)
    passed = True
    for start in range(0, len(figures), width):
        qlim, qrest, qend, *samples = figures[start:start + width]
        if ends_high(expected):
            passed = passed and qlim > at_limit and qrest > after and qend > at_end
        else:
            passed = passed and qlim < at_limit and qrest < after and qend < at_end
        passed = passed and all((q > sample_bound(vdd, bit)) if bit else (q < sample_bound(vdd, bit))
                                for q, bit in zip(samples, later))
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


def read_floor(records, passes, fail):
    """The floor a search stopped at, or None where it went on."""
    keys = [key for key, _ in records]
    if "floor" not in keys:
        return None
    ends = [values for key, values in records if key == "low"]
    floor = [values for key, values in records if key == "floor"]
    if len(ends) != 1 + keys.count("widen") or len(floor) != 1 or not passes(ends[-1]) \
            or floor[0][0] != ends[-1][0]:
        fail("a floor line without a passing low end")
    return floor[0][0]


def read_search(records, vdd, expected, folder, copies=1, later=(), spans=()):
    """The least passing value in ps, after checking every step."""
    def fail(reason):
        raise ngspice.RunError(f"{folder}: {reason}")

    fields = 2 + (3 + len(later)) * copies

    def passes(values):
        if len(values) != fields:
            fail(f"garbled trial {values}")
        return judge(values, vdd, expected, later)

    floor = read_floor(records, passes, fail)
    if floor is not None:
        return floor * 1e12, None, 0
    keys = [key for key, _ in records]
    if keys.count("reference") != 1:
        fail("no reference capture")
    reference = records[keys.index("reference")][1]
    if expected in HOLDS:
        if len(reference) != fields or not judge(reference, vdd, expected, later):
            fail(f"Q does not stay {expected} in the reference run: {reference}")
        reference = None
    else:
        if len(reference) != 1 + copies:
            fail("no reference capture")
        for value in reference[1:]:
            if not 0 < value < 5e-9:
                fail(f"reference clock-to-Q {value} s is out of range")

        # A delay past the next rise times a miscount
        for value, span in zip(reference[1:], spans):
            if value * (1 + PUSH_OUT) >= span * 1e-9:
                fail(f"reference clock-to-Q {value} s with its push-out reaches the next rise, {span:g} ns on")
        reference = max(reference[1:])

    hi, widened = read_bisection(records, passes, fail, "the edge", fields=fields)
    return hi * 1e12, reference, widened


# ----------------------------------------------------------------------------
# Cycle searches: a divider's pulse widths and least period
# ----------------------------------------------------------------------------

# Rises of a width search and of a period search, and the first one. A
# presc23_1 at its least period has counted right for 6 rises and missed
# from the 8th.
WIDTH_CYCLES  = 6
PERIOD_CYCLES = 12
PERIOD_START  = 1.0


@dataclass(frozen=True)
class Clocking:
    """A CLK of a cycle search, its phases against the searched pvar.

    The period is max(pvar, floor) + extra. With neither high nor low
    fixed, pvar is the high phase.
    """
    slew:  float            # ns
    floor: float = 0.0      # ns
    extra: float = 0.0      # ns
    high:  float = None     # ns
    low:   float = None     # ns


def width_clockings(search):
    """Every high phase at pvar, or every low phase, the other one long."""
    if search.kind == "pulse_high":
        return [Clocking(search.clk_slew, extra=WIDTH_OTHER)]
    return [Clocking(search.clk_slew, extra=WIDTH_OTHER, high=WIDTH_OTHER)]


def period_clockings(widths, below):
    """Both extreme splits of the period at each CLK slew where one exists.

    widths maps a CLK slew in ns to the least high and low phase in ns
    there. Where the two add up to more than pvar, the copy runs at their
    sum, the least period that timing analysis accepts at that slew. A
    slew whose phases add up to below ns or more is left out, except the
    sharpest, and left_out_splits tells whether the search result needs it.
    """
    if not widths:
        raise BenchError("a period search needs the pulse widths of at least one CLK slew")
    clockings = []
    for slew, (high, low) in sorted(widths.items()):
        if not (high > 0 and low > 0):
            raise BenchError(f"pulse widths {high!r} and {low!r} ns at CLK slew {slew} ns are out of range")
        if clockings and high + low >= below:
            continue
        clockings += [Clocking(slew, floor=high + low, high=high), Clocking(slew, floor=high + low, low=low)]
    return clockings


def period_floor(clk_slew):
    """Least period in ps whose CLK ramps still reach the rails."""
    return 2 * clk_slew * RAMP_PER_SLEW * 1000 + 2


def period_samples(cell, held, cycles=PERIOD_CYCLES):
    """Q after each CLK rise of a cycle search, with the inputs held."""
    machine = cell.machine
    qs = [machine.known_q(states) for states in machine.run(machine.start, [held] * cycles)]
    if None in qs:
        raise BenchError(f"{cell.name}: Q is not known after every rise from the start state")
    return qs


def held_text(cell, held):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(cell.data, held))


@dataclass(frozen=True)
class Cycle:
    """Q at the start of a cycle search and after each of its rises."""
    start: int
    after: tuple

    def moves(self, k):
        return self.after[k] != (self.after[k - 1] if k else self.start)


def cycle_expected(cell, held, cycles):
    start = cell.machine.known_q(cell.machine.start)
    if start is None:
        raise BenchError(f"{cell.name}: Q is not known in the start state")
    return Cycle(start, tuple(period_samples(cell, held, cycles)))


def cycle_deck(cell, corner, title, held, clockings, estimate_ps, floor, timed, cycles):
    """Copies of a divider under every clocking, at both ends of the load index.

    Each trial judges every copy on Q at the 50 % point of the rise after
    each rise, on its side of VDD/2. A timed deck judges more. Its reference
    run, at the top of the widened window, where the search must pass,
    times Q's delay after each rise that moves it, and each trial then
    wants Q past VDD/2 once that delay has grown by PUSH_OUT, or in the 10 %
    band of its rail until the next rise where the rise holds Q. A deck
    judged on the count wants Q PERIOD_MARGIN inside that band, until the
    next rise where the rise holds Q and within two periods of each rise
    that moves it.
    """
    vdd = corner.vdd
    expected = cycle_expected(cell, held, cycles)
    sources, copies, params, settings = held_sources(cell, held), [], [], []
    for clocking in clockings:
        for load in CYCLE_LOADS_PF:
            copy = Copy(f"_{len(copies) + 1}", load)
            period, high = f"period{copy.suffix}", f"high{copy.suffix}"
            if clocking.high is not None:
                phase = ns(clocking.high)
            elif clocking.low is not None:
                phase = f"{period}-{ns(clocking.low)}"
            else:
                phase = "pvar"
            params += [f".param {period} = {{max(pvar, {ns(clocking.floor)}) + {ns(clocking.extra)}}}",
                       f".param {high} = {{{phase}}}"]
            changes = []
            for k in range(cycles):
                rise = f"{ns(PERIOD_START)}+{k}*{period}"
                changes += [(rise, "{vdd}"), (f"{rise}+{high}", "0")]
            sources.append(source("CLK" + copy.suffix, edges("0", changes, clocking.slew)))
            copies.append(copy)
            settings.append((copy.suffix, clocking))

    def run_lines(value):
        lines = [f"alterparam pvar = $&{value}", "reset", "let tstop = 0"]
        for suffix, clocking in settings:
            # The same period as the copy's .param, for the sample times
            lines += [f"let period{suffix} = {value}",
                      f"if period{suffix} lt {ns(clocking.floor)}",
                      f"  let period{suffix} = {ns(clocking.floor)}",
                      "end",
                      f"let period{suffix} = period{suffix} + {ns(clocking.extra)}",
                      f"if {ns(PERIOD_START + TAIL)} + {cycles + 1} * period{suffix} gt tstop",
                      f"  let tstop = {ns(PERIOD_START + TAIL)} + {cycles + 1} * period{suffix}",
                      "end"]
        return lines + [f"tran 1p $&tstop 0 {TMAX}"]

    def rise_at(suffix, k):
        return f"let tr = {ns(PERIOD_START)} + {k} * period{suffix}"

    reference = []
    if timed:
        reference_ps = search_window(estimate_ps, widened=True, floor_ps=floor)[1]
        reference = [f"let reference = {reference_ps}e-12", *run_lines("reference")]
        delays = []
        for suffix, _ in settings:
            for k in range(cycles):
                if expected.moves(k):
                    sense = "rise" if expected.after[k] else "fall"
                    reference += [rise_at(suffix, k),
                                  f"meas tran t{suffix}_{k} when v(q{suffix})={vdd / 2} {sense}=1 td=$&tr",
                                  f"let d{suffix}_{k} = t{suffix}_{k} - tr",
                                  f'set delay{suffix}_{k} = "$&d{suffix}_{k}"']
                    delays.append(f"$&d{suffix}_{k}")
        reference += [f'echo "char: reference $&reference {" ".join(delays)}"', "destroy all"]

    def trial_lines(tag, value):
        lines = [*run_lines(value), "let ok = 1"]
        printed = []
        for suffix, _ in settings:
            for k in range(cycles):
                bit = expected.after[k]
                compare = "gt" if bit else "lt"
                lines += [rise_at(suffix, k), f"let ts = {ns(PERIOD_START)} + {k + 1} * period{suffix}"]
                band = f"{cycle_band(vdd, bit, timed):.6g}"
                if timed and expected.moves(k):
                    lines += [f"let tl = tr + $delay{suffix}_{k} * {1 + PUSH_OUT}",
                              f"meas tran e{suffix}_{k} find v(q{suffix}) at=$&tl",
                              f"let ok = ok and (e{suffix}_{k} {compare} {vdd / 2})"]
                elif expected.moves(k):
                    lines += [f"let tw = tr + 2 * period{suffix}",
                              f"meas tran e{suffix}_{k} {'max' if bit else 'min'} v(q{suffix}) from=$&tr to=$&tw",
                              f"let ok = ok and (e{suffix}_{k} {compare} {band})"]
                else:
                    lines += [f"meas tran e{suffix}_{k} {'min' if bit else 'max'} v(q{suffix}) from=$&tr to=$&ts",
                              f"let ok = ok and (e{suffix}_{k} {compare} {band})"]
                lines += [f"meas tran q{suffix}_{k} find v(q{suffix}) at=$&ts",
                          f"let ok = ok and (q{suffix}_{k} {compare} {vdd / 2})"]
                printed += [f"$&e{suffix}_{k}", f"$&q{suffix}_{k}"]
        lines += [f'echo "char: {tag} $&{value} {" ".join(printed)} $&ok"',
                  'set verdict = "$&ok"', "destroy all", "let ok = $verdict"]
        return lines

    control = [".control", "set noaskquit", *reference,
               *bisection(trial_lines, estimate_ps, floor, floor_checks(floor)),
               "quit", ".endc", ".end"]
    text = frame(cell, corner, title, sources, [".param pvar=1n", *params], copies=copies)
    return Deck(text + "\n".join(control) + "\n", expected, len(copies), cycle=True, timed=timed)


def width_deck(cell, corner, search, estimate_ps):
    held = held_inputs(cell, search)
    phase = "high" if search.kind == "pulse_high" else "low"
    title = f"least CLK {phase} phase of {cell.name}" + (f" with {held_text(cell, held)}" if held else "")
    title += f" at {corner.name}, CLK slew {search.clk_slew} ns"
    return cycle_deck(cell, corner, title, held, width_clockings(search), estimate_ps, floor_ps(cell, search),
                      timed=True, cycles=WIDTH_CYCLES)


def period_window(widths, estimate_ps):
    """Floor of a period search, the least legal period of the sharpest CLK
    slew, and the top of its first window, both in ns."""
    sharpest = period_clockings(widths, 0.0)[0]
    floor = max(period_floor(sharpest.slew), round(sharpest.floor * 1000, 3))
    return floor / 1000, search_window(estimate_ps, floor_ps=floor)[1] / 1000


def period_deck(cell, corner, widths, estimate_ps, held=()):
    """The least period at both extreme splits of the CLK slews of widths.

    The period is judged on the count and Q's swing. At a slow CLK slew
    both phases sit at the ramp floor, and Q's delay there grows past
    PUSH_OUT at any period.
    """
    title = f"minimum period of {cell.name}" + (f" with {held_text(cell, held)}" if held else "")
    title += f" at {corner.name}"
    floor, top = period_window(widths, estimate_ps)
    return cycle_deck(cell, corner, title, held, period_clockings(widths, top), estimate_ps, floor * 1000,
                      timed=False, cycles=PERIOD_CYCLES)


def left_out_splits(widths, estimate_ps, period_ps):
    """CLK slews that a period search left out, although its result allows
    a split there."""
    kept = {clocking.slew for clocking in period_clockings(widths, period_window(widths, estimate_ps)[1])}
    return [slew for slew, (high, low) in sorted(widths.items())
            if slew not in kept and (high + low) * 1000 <= period_ps]


def judge_period(values, vdd, expected, copies=1, timed=True):
    """Recompute a cycle trial's verdict: for each copy and rise, the push-out,
    swing or hold figure, and then the sample at the next rise."""
    figures, flag = values[1:-1], values[-1]
    cycles = len(expected.after)
    if len(figures) != 2 * cycles * copies:
        raise ngspice.RunError(f"{len(figures)} cycle figures, expected {2 * cycles * copies}")
    passed = True
    for index in range(cycles * copies):
        k = index % cycles
        bit = expected.after[k]
        edge, sample = figures[2 * index], figures[2 * index + 1]
        bound = vdd / 2 if timed and expected.moves(k) else cycle_band(vdd, bit, timed)
        passed = passed and ((edge > bound and sample > vdd / 2) if bit else (edge < bound and sample < vdd / 2))
    if flag not in (0.0, 1.0) or bool(flag) != passed:
        raise ngspice.RunError(f"verdict {flag} disagrees with the printed figures {values}")
    return passed


def read_period(records, vdd, folder, expected, copies=1, timed=True):
    """The least passing value in ps of a cycle search, and its widening."""
    def fail(reason):
        raise ngspice.RunError(f"{folder}: {reason}")

    def passes(values):
        return judge_period(values, vdd, expected, copies, timed)

    moving = sum(1 for k in range(len(expected.after)) if expected.moves(k))
    references = [values for key, values in records if key == "reference"]
    if not timed and references:
        fail("a reference run in a search judged on the count alone")
    if timed and (len(references) != 1 or len(references[0]) != 1 + moving * copies):
        fail("no reference run with a delay for every rise that moves Q")
    for value in (references[0][1:] if timed else []):
        if not 0 < value < 5e-9:
            fail(f"reference delay {value} s is out of range")
    floor = read_floor(records, passes, fail)
    if floor is not None:
        return floor * 1e12, 0
    hi, widened = read_bisection(records, passes, fail, "the least period")
    return hi * 1e12, widened


def read_deck(deck, records, vdd, folder):
    """The least passing value in ps of any search deck, and its widening."""
    if deck.cycle:
        return read_period(records, vdd, folder, deck.expected, deck.copies, deck.timed)
    value, _, widened = read_search(records, vdd, deck.expected, folder, deck.copies, deck.later, deck.spans)
    return value, widened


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
