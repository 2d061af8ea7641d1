# ----------------------------------------------------------------------------
# bench.py
# ngspice decks for delays, searches and leakage
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from characterise import ngspice
from characterise.library import STEPS, WIDEN, WINDOW_PS

# Full swing of a straight ramp whose 20 % to 80 % time is the slew
RAMP_PER_SLEW = 1 / 0.6

# A capture may finish this much later than with a generous margin. The
# arcs check counts 1 % as disturbed, so the edge is placed just past it.
PUSH_OUT = 0.02

TMAX = "10p"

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
    lines.append(f'.include "{ngspice.netlist(cell.name)}"')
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

# CLK rises at 1, 6 and 11 ns and falls 2.5 ns later. D moves at 4.5 and
# 9.5 ns, 1.5 ns before the rises that capture it.
PERIOD     = 5.0
FIRST      = 1.0
DATA_LEAD  = 1.5
END        = 13.5

# Measurement windows around a CLK rise, before and after it
TRIGGER    = 0.3            # delay and slew measurements start this early
WINDOW     = (0.5, 2.4)     # energy
QUIET      = (1.0, 0.55)    # leakage baseline, both ends before the rise
CHARGE     = (0.02, 0.1)    # input charge around a ramp


def delay_edges(cell):
    """Measured CLK rises and the Q edge each one gives."""
    if cell.divider:
        return [(FIRST + PERIOD, "fall"), (FIRST + 2 * PERIOD, "rise")]
    return [(FIRST + PERIOD, "rise"), (FIRST + 2 * PERIOD, "fall")]


def delay_deck(cell, corner, slew_ns, loads_pf, data_slew_ns):
    vdd = corner.vdd
    rises = [FIRST + k * PERIOD for k in range(3)]
    clock = []
    for rise in rises:
        clock += [(ns(rise), "{vdd}"), (ns(rise + PERIOD / 2), "0")]
    sources = [f"vclk clk 0 {edges('0', clock[:-1], slew_ns)}"]
    if cell.data:
        data = [(ns(rises[1] - DATA_LEAD), "{vdd}"), (ns(rises[2] - DATA_LEAD), "0")]
        sources.append(f"vd d 0 {edges('0', data, data_slew_ns)}")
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
        if cell.data:
            dramp = data_slew_ns * RAMP_PER_SLEW
            for tag, time in (("c_dr", rises[1] - DATA_LEAD), ("c_df", rises[2] - DATA_LEAD)):
                control.append(f"meas tran {tag} integ i(vd) from={ns(time - dramp / 2 - CHARGE[0])} "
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
    data_charge: tuple


def read_points(records, loads_pf, names, vdd, folder):
    points = []
    rows = [values for key, values in records if key == "point"]
    if len(rows) != len(loads_pf):
        raise ngspice.RunError(f"{folder}: {len(rows)} delay points printed, expected {len(loads_pf)}")
    for load, row in zip(loads_pf, rows):
        if len(row) != len(names) + 1 or abs(row[0] - load) > 1e-9:
            raise ngspice.RunError(f"{folder}: garbled delay point for load {load} pF")
        value = dict(zip(names, row[1:]))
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
            data_charge=(value.get("c_dr", 0.0), -value.get("c_df", 0.0))))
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
    data:     int = 1      # value captured in a pulse search
    load:     float = SEARCH_LOAD_PF


# Flip-flop searches. A first CLK pulse loads a known state, D presets,
# and the searched CLK edge captures.
LOAD_RISE        = 1.0
LOAD_FALL        = 2.5
PRESET           = 3.0
CAPTURE          = 4.5

# A low-pulse search moves D inside the first high phase, which ends at the
# searched pulse
PULSE_LOW_DATA   = 1.6

# Divider searches: a high pulse from its first rise, or a low pulse ending
# at the rise that captures
DIVIDER_HIGH     = 2.0
DIVIDER_LOW      = 4.0

# Run length after the capturing edge, longer after a high pulse
SETTLE           = 3.0
SETTLE_HIGH      = 4.0


def moved(time_ns, sign):
    """A time shifted by the searched parameter pvar."""
    return f"{ns(time_ns)}{sign}pvar"


def search_waveforms(cell, search, corner):
    """Sources, capture time, expected Q edge and the end of a run, in ns."""
    s = search
    if cell.divider:
        if s.kind == "pulse_high":
            clock = edges("0", [(ns(DIVIDER_HIGH), "{vdd}"), (moved(DIVIDER_HIGH, "+"), "0")], s.clk_slew)
            return [f"vclk clk 0 {clock}"], DIVIDER_HIGH, "rise", DIVIDER_HIGH + SETTLE_HIGH
        if s.kind == "pulse_low":
            clock = edges("0", [(ns(LOAD_RISE), "{vdd}"), (moved(DIVIDER_LOW, "-"), "0"),
                                (ns(DIVIDER_LOW), "{vdd}")], s.clk_slew)
            return [f"vclk clk 0 {clock}"], DIVIDER_LOW, "fall", DIVIDER_LOW + SETTLE
        raise BenchError(f"{cell.name} has no {s.kind} search")

    if s.kind in ("setup", "hold"):
        after = 1 if s.sense == "rise" else 0
        initial = 1 - after if s.kind == "setup" else after
        before = initial if s.kind == "setup" else 1 - after
        expected = "rise" if (after if s.kind == "setup" else before) else "fall"
        time = moved(CAPTURE, "-") if s.kind == "setup" else moved(CAPTURE, "+")
        data = []
        if before != initial:
            data.append((ns(PRESET), level(before)))
        data.append((time, level(after)))
        clock = edges("0", [(ns(LOAD_RISE), "{vdd}"), (ns(LOAD_FALL), "0"), (ns(CAPTURE), "{vdd}")],
                      s.clk_slew)
        sources = [f"vclk clk 0 {clock}", f"vd d 0 {edges(level(initial), data, s.data_slew)}"]
        return sources, CAPTURE, expected, CAPTURE + SETTLE
    if s.kind == "pulse_high":
        clock = edges("0", [(ns(LOAD_RISE), "{vdd}"), (ns(LOAD_FALL), "0"), (ns(CAPTURE), "{vdd}"),
                            (moved(CAPTURE, "+"), "0")], s.clk_slew)
        data = edges(level(1 - s.data), [(ns(PRESET), level(s.data))], s.data_slew)
        expected = "rise" if s.data else "fall"
        return [f"vclk clk 0 {clock}", f"vd d 0 {data}"], CAPTURE, expected, CAPTURE + SETTLE_HIGH
    if s.kind == "pulse_low":
        clock = edges("0", [(ns(LOAD_RISE), "{vdd}"), (moved(CAPTURE, "-"), "0"), (ns(CAPTURE), "{vdd}")],
                      s.clk_slew)
        data = edges(level(1 - s.data), [(ns(PULSE_LOW_DATA), level(s.data))], s.data_slew)
        expected = "rise" if s.data else "fall"
        return [f"vclk clk 0 {clock}", f"vd d 0 {data}"], CAPTURE, expected, CAPTURE + SETTLE
    raise BenchError(f"unknown search {s.kind}")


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


def check_lines(vdd, expected, limit, end):
    half, far = vdd / 2, (0.9 * vdd if expected == "rise" else 0.1 * vdd)
    compare = "gt" if expected == "rise" else "lt"
    extreme = "min" if expected == "rise" else "max"
    return [
        f"meas tran qlim find v(q) at=$limit",
        f"meas tran qrest {extreme} v(q) from=$limit to={ns(end)}",
        f"meas tran qend find v(q) at={ns(end)}",
        f"let ok = (qlim {compare} {half}) and (qrest {compare} {half}) and (qend {compare} {far})",
    ]


def trial(tag, value, vdd, expected, end):
    """Lines of one transient at the parameter value held in vector value.

    Vectors made after a transient die with its plot, so the verdict leaves
    it in a variable and comes back as a vector of the constant plot.
    """
    return [
        f"alterparam pvar = $&{value}",
        "reset",
        f"tran 1p {ns(end)} 0 {TMAX}",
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
    control = [
        ".control", "set noaskquit",
        f"let reference = {reference_ps}e-12",
        "alterparam pvar = $&reference", "reset",
        f"tran 1p {ns(end)} 0 {TMAX}",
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
    title = f"{search.kind} {search.sense} search of {cell.name} at {corner.name}"
    deck = frame(cell, corner, title, sources, [".param pvar=0"], load_pf=search.load)
    return deck + "\n".join(control) + "\n", expected


def judge(values, vdd, expected):
    """Recompute a trial's verdict from what ngspice printed."""
    _, qlim, qrest, qend, flag = values
    half = vdd / 2
    if expected == "rise":
        passed = qlim > half and qrest > half and qend > 0.9 * vdd
    else:
        passed = qlim < half and qrest < half and qend < 0.1 * vdd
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
    if keys.count("reference") != 1 or len(records[keys.index("reference")][1]) != 2:
        fail("no reference capture")
    reference = records[keys.index("reference")][1][1]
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


def period_deck(cell, corner, clk_slew, load_pf, estimate_ps):
    vdd = corner.vdd
    changes = []
    for k in range(PERIOD_CYCLES):
        changes.append((f"{ns(PERIOD_START)}+{k}*pvar", "{vdd}"))
        changes.append((f"{ns(PERIOD_START)}+{k}*pvar+pvar/2", "0"))
    sources = [f"vclk clk 0 {edges('0', changes, clk_slew)}"]
    floor = 2 * clk_slew * RAMP_PER_SLEW * 1000 + 2

    def trial_lines(tag, value):
        lines = [f"alterparam pvar = $&{value}", "reset",
                 f"let tstop = {ns(PERIOD_START)} + {PERIOD_CYCLES + 1} * {value}",
                 f"tran 1p $&tstop 0 {TMAX}",
                 "let ok = 1"]
        samples = []
        for k in range(PERIOD_CYCLES):
            # Q after k + 1 toggles, sampled at the next rising edge
            compare = "gt" if (k + 1) % 2 else "lt"
            lines += [f"let ts = {ns(PERIOD_START)} + {k + 1} * {value}",
                      f"meas tran q{k} find v(q) at=$&ts",
                      f"let ok = ok and (q{k} {compare} {vdd / 2})"]
            samples.append(f"$&q{k}")
        lines += [f'echo "char: {tag} $&{value} {" ".join(samples)} $&ok"',
                  'set verdict = "$&ok"', "destroy all", "let ok = $verdict"]
        return lines

    control = [".control", "set noaskquit", *bisection(trial_lines, estimate_ps, floor), "quit", ".endc", ".end"]
    title = f"minimum period of {cell.name} at {corner.name}"
    text = frame(cell, corner, title, sources, [".param pvar=1n"], load_pf=load_pf)
    return text + "\n".join(control) + "\n"


def judge_period(values, vdd):
    samples, flag = values[1:-1], values[-1]
    if len(samples) != PERIOD_CYCLES:
        raise ngspice.RunError(f"{len(samples)} period samples, expected {PERIOD_CYCLES}")
    passed = all((q > vdd / 2) if (k + 1) % 2 else (q < vdd / 2) for k, q in enumerate(samples))
    if flag not in (0.0, 1.0) or bool(flag) != passed:
        raise ngspice.RunError(f"verdict {flag} disagrees with the printed samples {values}")
    return passed


def read_period(records, vdd, folder):
    def fail(reason):
        raise ngspice.RunError(f"{folder}: {reason}")

    hi, widened = read_bisection(records, lambda values: judge_period(values, vdd),
                                 fail, "the least period")
    return hi * 1e12, widened


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# Operating-point settings of signoff's leakage decks
LEAKAGE_OPTIONS = ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"

# State-setting transient. CLK pulses rise every 2 ns from 1 ns and stay
# high 1 ns, D takes its value at 7 ns, and the nodes are saved at 10 ns.
STATE_FIRST     = 1.0
STATE_SPACING   = 2.0
STATE_HIGH      = 1.0
STATE_DATA      = 7.0
STATE_END       = 10.0
STATE_SLEW      = 0.02


def leakage_states(cell):
    """Input and state values, and a CLK history that sets them."""
    states = []
    if cell.divider:
        # Q starts at 0; each CLK rise toggles it
        for clk in (0, 1):
            for q in (0, 1):
                rises = {(0, 0): 0, (0, 1): 1, (1, 1): 1, (1, 0): 2}[(clk, q)]
                states.append({"CLK": clk, "Q": q, "rises": rises})
        return states
    for clk in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                states.append({"CLK": clk, "D": d, "Q": q, "rises": 1})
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
        if state["CLK"] == 1 and clock:
            clock.pop()
        if state["CLK"] == 1 and not clock:
            clock = [(ns(STATE_FIRST), "{vdd}")]
        lines = [f".subckt state{index}", instance(cell), "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                 f"vclk clk 0 {edges('0', clock, STATE_SLEW)}"]
        if cell.data:
            data = [(ns(STATE_DATA), level(state["D"]))]
            lines.append(f"vd d 0 {edges(level(state['Q']), data, STATE_SLEW)}")
        lines.append(".ends")
        lines.append(f"x{index} state{index}")
        for node, value in cell.start.items():
            lines.append(f".ic v(x{index}.xdut.{node.lower()})={{{value}}}")
        copies.append("\n".join(lines))
    header = ngspice.header(corner, f"leakage states of {cell.name} at {corner.name}")
    include = f'.include "{ngspice.netlist(cell.name)}"\n'
    transient = header + include + "\n".join(copies) + "\n" + "\n".join([
        ".control", "set noaskquit", f"tran 1p {ns(STATE_END)} 0 {TMAX}", "wrnodev states.nodes",
        "quit", ".endc", ".end"]) + "\n"
    return transient


def operating_deck(cell, corner, states, nodes_text):
    copies = []
    for index, state in enumerate(states):
        lines = [f".subckt op{index}", instance(cell), "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                 f"vclk clk 0 {level(state['CLK'])}"]
        if cell.data:
            lines.append(f"vd d 0 {level(state['D'])}")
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
        if cell.data:
            terms.append(f"- {corner.vdd * state['D']} * i(v.x{index}.vd)")
        control.append(f"let p{index} = {' '.join(terms)}")
        control.append(f'echo "char: leakage {index} $&p{index}"')
    control += ["quit", ".endc", ".end"]
    header = ngspice.header(corner, f"leakage of {cell.name} at {corner.name}", options=LEAKAGE_OPTIONS)
    include = f'.include "{ngspice.netlist(cell.name)}"\n'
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
