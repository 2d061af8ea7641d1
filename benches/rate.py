# ----------------------------------------------------------------------------
# rate.py
# Rate benches: their decks and their figures
# ----------------------------------------------------------------------------

"""Decks of the rate benches, and their figures from the logs.

The decks run the searches. The reduction replays each search from its log
lines and refuses a log whose lines are missing, garbled or out of order.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lef" / "sg13g2_stdcell.lef")
KIT     = "sg13g2_dfrbp_1"


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

SETTLE     = 8          # CLK cycles before the window
JUDGED     = 24         # CLK cycles judged, whole output periods for N = 2 and 3
EXTRA      = 5          # CLK cycles after the window: the last period and Q's delay
STEPS      = 8          # bisection steps after the two ends
RESOLUTION = 20         # time step cap, in parts of the shortest period
MEASURING  = 200        # the same for the run at the comparison rate
COMPARE    = 1e9        # comparison rate of kit_div2 and cmp, Hz
IDLE       = 1          # period of a frame parked while another searches, s
WATCHED    = (0.3, 0.7) # a watched node between these shares of VDD is lost
WATCH_TAU  = 0.5e-9     # for about this long
LOW_SWING  = 0.1        # Q must fall below and rise above these shares of VDD
HIGH_SWING = 0.9


@dataclass(frozen=True)
class Search:
    far:    float       # tried first; a pass there ends the search
    near:   float       # tried second; a fail there leaves no figure
    unit:   float
    figure: str
    across: object      # the figure over frames: worst of the moduli


SEARCHES = {
    "fmax": Search(far=16e9,  near=0.25e9, unit=1e9, figure="fmax_ghz", across=min),
    "fmin": Search(far=0.1e6, near=100e6,  unit=1e6, figure="fmin_mhz", across=max),
}


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Each divider is written for frame F: CLK_F from the driver, Q_F out, the
# cell on its own supply VDD_F and its load, a second copy clocked by Q_F, on
# VDD with the driver. {tie} is the level of a modulus pin.
@dataclass(frozen=True)
class Divider:
    cell:    str
    netlist: str
    states:  tuple      # start states, each a tuple of (inner node, level)
    moduli:  tuple      # (tie, N) for each frame
    watch:   tuple = () # stage-2 and stage-3 nodes that the fmin runs watch

    @property
    def width(self):
        return lef_width(ROOT / "lef" / f"{self.cell}.lef", self.cell)


DIVIDERS = {
    "tspc_div2_1": Divider(
        cell="tspc_div2_1",
        netlist="XDUT_{F} CLK_{F} Q_{F} VDD_{F} 0 tspc_div2_1\n"
                "XLOAD_{F} Q_{F} QLOAD_{F} VDD 0 tspc_div2_1",
        states=((("s", "0"),), (("s", "vdd"),)),
        moduli=((None, 2),),
        watch=("y", "s")),

    # Toggle loop through a kit inverter, which counts as part of the divider
    "tspc_dff_1": Divider(
        cell="tspc_dff_1",
        netlist="XDUT_{F} CLK_{F} D_{F} Q_{F} VDD_{F} 0 tspc_dff_1\n"
                "XBACK_{F} D_{F} Q_{F} VDD_{F} 0 sg13g2_inv_1\n"
                "XLOAD_{F} Q_{F} DLOAD_{F} QLOAD_{F} VDD 0 tspc_dff_1\n"
                "XLOADBACK_{F} DLOAD_{F} QLOAD_{F} VDD 0 sg13g2_inv_1",
        states=((("qb", "vdd"),), (("qb", "0"),)),
        moduli=((None, 2),),
        watch=("y", "qb")),

    # Toggle loop through the merged NAND: A = Q and B high give Q+ = !Q
    "tspc_nanddff_1": Divider(
        cell="tspc_nanddff_1",
        netlist="XDUT_{F} CLK_{F} Q_{F} VDD_{F} Q_{F} VDD_{F} 0 tspc_nanddff_1\n"
                "XLOAD_{F} Q_{F} QLOAD_{F} VDD QLOAD_{F} VDD 0 tspc_nanddff_1",
        states=((("qb", "vdd"),), (("qb", "0"),)),
        moduli=((None, 2),),
        watch=("y", "qb")),

    # Prescaler with MC tied in each frame, the load's MC low
    "presc23_1": Divider(
        cell="presc23_1",
        netlist="XDUT_{F} CLK_{F} {tie} Q_{F} VDD_{F} 0 presc23_1\n"
                "XLOAD_{F} Q_{F} 0 QLOAD_{F} VDD 0 presc23_1",
        states=((("s1", "0"), ("qb", "0")), (("s1", "0"), ("qb", "vdd")), (("s1", "vdd"), ("qb", "vdd"))),
        moduli=((0, 2), (1, 3)),
        watch=("y1", "s1", "y2", "qb")),

    # The kit's own divide-by-2: Q_N to D, RESET_B high. A static cell, so
    # the operating point is its one start state.
    KIT: Divider(
        cell=KIT,
        netlist="XDUT_{F} Q_{F} QN_{F} CLK_{F} QN_{F} VDD_{F} VDD_{F} 0 sg13g2_dfrbp_1\n"
                "XLOAD_{F} QLOAD_{F} QNLOAD_{F} Q_{F} QNLOAD_{F} VDD VDD 0 sg13g2_dfrbp_1",
        states=((),),
        moduli=((None, 2),)),
}


@dataclass(frozen=True)
class Frame:
    name:    str
    divider: Divider
    tie:     object
    modulus: int


@dataclass(frozen=True)
class Bench:
    name:   str
    kind:   str         # fmax, fmin, kit or cmp
    frames: tuple
    title:  str
    about:  str

    @property
    def search(self):
        return SEARCHES["fmin" if self.kind == "fmin" else "fmax"]

    @property
    def origins(self):
        return max(len(frame.divider.states) for frame in self.frames)

    @property
    def measures(self):
        return self.kind in ("kit", "cmp")


def frames_of(divider, prefix=""):
    if len(divider.moduli) == 1:
        tie, modulus = divider.moduli[0]
        return (Frame(prefix or "dut", divider, tie, modulus),)
    return tuple(Frame(f"{prefix}mc{tie}", divider, tie, modulus) for tie, modulus in divider.moduli)


def benches():
    found = {}
    for name, divider in DIVIDERS.items():
        if name == KIT:
            continue
        found[f"fmax_{name}"] = Bench(
            f"fmax_{name}", "fmax", frames_of(divider),
            f"highest input rate that {name} divides",
            f"Highest input rate that {name} divides")
        found[f"fmin_{name}"] = Bench(
            f"fmin_{name}", "fmin", frames_of(divider),
            f"lowest input rate that {name} divides",
            f"Lowest input rate that {name} divides")
        # A prescaler is compared in its divide-by-2 frame, as the kit divides
        cell = replace(frames_of(divider)[0], name="cell")
        kit = frames_of(DIVIDERS[KIT], "kit")[0]
        found[f"cmp_{name}"] = Bench(
            f"cmp_{name}", "cmp", (cell, kit),
            f"{name} against {KIT} as a divide-by-2",
            f"{name} against the kit's divide-by-2")
    found["kit_div2"] = Bench(
        "kit_div2", "kit", frames_of(DIVIDERS[KIT], "kit"),
        f"{KIT} as a divide-by-2",
        f"Rate, delay and energy of {KIT} dividing by 2")
    return found


def lef_width(path, macro):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RateError(f"{path}: {error.strerror}") from None
    found = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    size = found and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.M)
    if not size:
        raise RateError(f"{path}: no SIZE of {macro}")
    return number(size.group(1), f"{path}: SIZE of {macro}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

BANNER = "* " + "-" * 76

FRAME_NOTE = """\
* CLK of the cell comes through a kit sg13g2_inv_2 from an ideal pulse, and Q
* clocks a second copy of the cell, as in a divider chain. The cell has a
* supply of its own, VDD_F; the driver and the load share VDD.
*
* A run passes when the rising Q crossings of VDD/2 are exactly N CLK edges
* apart over the {judged} judged cycles after {settle} of settling, whole
* output periods, and Q falls below {low:g} % and rises above {high:g} % of VDD in
* every one of them. A step passes when the run from every start state does.
"""

SEARCH_NOTE = {
    "fmax": """\
* The search tries {far} first and then {near}, and then bisects between them
* on a logarithmic scale in {steps} steps, {resolution:.1f} % apart at the end. Each
* log line rate_step is one run; benches/rate.py reduce prints the highest
* passing rate, the lowest over the frames.""",
    "fmin": """\
* The search tries {far} first and then {near}, and then bisects between them
* on a logarithmic scale in {steps} steps, {resolution:.1f} % apart at the end. Each
* log line rate_step is one run; benches/rate.py reduce prints the lowest
* passing rate, the highest over the frames, searched one after the other.
* The time step is capped at 1/{cap} of the period, so a run costs about as
* much at 0.1 MHz as at 100 MHz: the solver refines the edges by itself.
*
* A stage-2 or stage-3 node that stays between {low:g} and {high:g} % of VDD for
* about {tau:g} ns is lost: the watch stops the run there and it fails. Without
* it, runs at 125 C that were losing their state ended in 'timestep too
* small' at the CLK pin, with Y near half the supply.""",
}

MEASURE_NOTE = """\
* After the search, one run at {compare:g} GHz from the operating point gives the
* clock-to-Q delay, CLK at the cell's pin to Q, both at VDD/2, averaged over
* the judged cycles for rising and for falling Q, and the energy per CLK
* cycle drawn from VDD_F over the judged cycles. Its log line is rate_measure.
"""


def hertz(value):
    return f"{value / 1e9:g} GHz" if value >= 1e9 else f"{value / 1e6:g} MHz"


def stimulus(frame, watched=False):
    f, F = frame.name, frame.name.upper()
    tie = {None: "", 0: "0", 1: f"VDD_{F}"}[frame.tie]
    lines = [
        f"* Frame {f}: {frame.divider.cell}" + (f", modulus pin at {frame.tie}" if frame.tie is not None else "")
        + f", divides by {frame.modulus}",
        f".param period_{f} = 1n",
        f".param ramp_{f}   = {{min(period_{f} / 10, 20p)}}",
        f"VDD_{F} VDD_{F} 0 {{vdd}}",
        f"VIN_{F} IN_{F} 0 PWL(0 {{vdd}}",
    ]
    # Falling input ramp k starts at (k + 1) periods, so CLK rises there
    for edge in range(1, SETTLE + JUDGED + EXTRA + 1):
        start = f"{edge} * period_{f}"
        lines.append(f"+ {{{start}}} {{vdd}} {{{start} + ramp_{f}}} 0 "
                     f"{{{start} + period_{f} / 2}} 0 {{{start} + period_{f} / 2 + ramp_{f}}} {{vdd}}")
    lines[-1] += ")"
    lines.append(f"XDRIVE_{F} CLK_{F} IN_{F} VDD 0 sg13g2_inv_2")
    lines += frame.divider.netlist.format(F=F, tie=tie).splitlines()
    for node in sorted({node for state in frame.divider.states for node, _ in state}):
        levels = [dict(state).get(node, "0") for state in frame.divider.states]
        value = levels[-1]
        for origin in reversed(range(len(levels) - 1)):
            value = f"origin == {origin} ? {levels[origin]} : {value}"
        lines.append(f".ic v(xdut_{F}.{node}) = {{{value}}}")
    if watched and frame.divider.watch:
        low, high = WATCHED
        lost = " + ".join(f"(v(xdut_{F}.{node}) > {low} * {{vdd}}) * (v(xdut_{F}.{node}) < {high} * {{vdd}})"
                          for node in frame.divider.watch)
        lines += [f"BWATCH_{F} LOST_{F} 0 V = {lost}",
                  f"RWATCH_{F} LOST_{F} WATCH_{F} 1k",
                  f"CWATCH_{F} WATCH_{F} 0 {WATCH_TAU / 1e3:g}"]
    return lines


def judge(frame, record, measure=False, watched=False):
    """Nutmeg lines that judge one frame in the plot of the last run."""
    f, n = frame.name, frame.modulus
    lines = f"""\
* Frame {f}: a run cut short is judged only if the watch ended it
let points   = length(time)
let last     = points - 1
let before   = points - 2
let complete = time[$&last] ge stop - cap
let watched  = {f"(complete eq 0) & (v(watch_{f})[$&last] gt 0.5)" if watched else "0"}
let ones     = 0
let spacing  = 0
let swing    = 0
let passes   = 0
if complete

* Frame {f}: CLK crossing of each edge from the window on
let rail     = v(vdd_{f})[0]
let half     = rail / 2
let above    = v(q_{f}) gt half
let rise     = above[1, $&last] gt above[0, $&before]
let fall     = above[0, $&before] gt above[1, $&last]
let edges    = judged + {n} + 1
let cross    = vector(edges)
let j        = 0
while j lt edges
  let opening = (settle + j + 1) * period_{f}
  let head    = nint(mean(time lt opening) * points)
  let tail    = nint(mean(time lt opening + period_{f} / 2) * points) - 1
  let rising  = v(clk_{f})[$&head, $&tail]
  let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
  let j       = j + 1
end

* Frame {f}: rising Q crossings {n} edges apart, full swing between them
let previous = -1
let j        = 0
while j lt judged + {n}
  let next    = j + 1
  let head    = cross[$&j] - 1
  let tail    = cross[$&next] - 2
  let count   = nint(mean(rise[$&head, $&tail]) * (tail - head + 1))
  if count gt 1
    let spacing = spacing + 1
  end
  if count gt 0
    if previous ge 0
      if j - previous eq {n}
        let head   = cross[$&previous]
        let tail   = cross[$&j]
        let lowest = vecmin(v(q_{f})[$&head, $&tail])
        let peak   = vecmax(v(q_{f})[$&head, $&tail])
        if (lowest gt {LOW_SWING} * rail) | (peak lt {HIGH_SWING} * rail)
          let swing = swing + 1
        end
      else
        let spacing = spacing + 1
      end
    end
    let ones     = ones + 1
    let previous = j
  end
  let j = j + 1
end
let passes   = (ones eq judged / {n} + 1) & (spacing eq 0) & (swing eq 0)
"""
    if measure:
        lines += f"""
* Frame {f}: clock-to-Q of cycles with one Q edge, energy over the window
let clock     = v(clk_{f})
let output    = v(q_{f})
let rise_sum  = 0
let rises     = 0
let fall_sum  = 0
let falls     = 0
let j         = 0
while j lt judged
  let next    = j + 1
  let head    = cross[$&j] - 1
  let tail    = cross[$&next] - 2
  let width   = tail - head + 1
  let up      = nint(mean(rise[$&head, $&tail]) * width)
  let down    = nint(mean(fall[$&head, $&tail]) * width)
  if up + down eq 1
    let head    = cross[$&j]
    let tail    = cross[$&next] - 1
    let later   = nint(mean(above[$&head, $&tail] eq up) * width)
    let after   = cross[$&next] - later
    let ahead   = after - 1
    let edge    = cross[$&j]
    let prior   = edge - 1
    let t_q     = time[$&ahead] + (half - output[$&ahead]) * (time[$&after] - time[$&ahead]) / (output[$&after] - output[$&ahead])
    let t_clk   = time[$&prior] + (half - clock[$&prior]) * (time[$&edge] - time[$&prior]) / (clock[$&edge] - clock[$&prior])
    if up
      let rise_sum = rise_sum + t_q - t_clk
      let rises    = rises + 1
    else
      let fall_sum = fall_sum + t_q - t_clk
      let falls    = falls + 1
    end
  end
  let j = j + 1
end
let rise_ps   = 1e12 * rise_sum / (rises + (rises eq 0))
let fall_ps   = 1e12 * fall_sum / (falls + (falls eq 0))
let charge    = integ(-i(vdd_{f}))
let head      = cross[0]
let tail      = cross[$&judged]
let energy_fj = 1e15 * rail * (charge[$&tail] - charge[$&head]) / judged
"""
    lines += f'end\necho "{record}"\n'
    return lines.splitlines()


def indent(lines, depth):
    return [("  " * depth + line) if line else "" for line in lines]


def search_block(frames, idle, watched):
    """Nutmeg lines of one search over frames in step, the idle frames parked."""
    names = [frame.name for frame in frames]
    lines = ["* Frames start at the far end"]
    for f in names:
        lines += [f"let rate_{f}    = far",
                  f"let passing_{f} = near",
                  f"let failing_{f} = far",
                  f"let active_{f}  = 1"]
    lines += ["let step = 0", "while step lt steps + 2"]

    body = ["* Longest period sets the stop time, shortest the step cap"]
    body += [f"let period_{f} = 1 / rate_{f}" for f in names]
    body += [f"let longest  = period_{names[0]}", f"let shortest = period_{names[0]}"]
    for f in names[1:]:
        body += [f"if period_{f} gt longest", f"  let longest = period_{f}", "end",
                 f"if period_{f} lt shortest", f"  let shortest = period_{f}", "end"]
    body += ["let stop     = (settle + judged + extra) * longest",
             "let cap      = shortest / resolution"]
    body += [f"let verdict_{f} = 1" for f in names]
    body += ["", "* Every start state", "let origin = 0", "while origin lt origins"]
    run = [f"alterparam period_{f} = $&period_{f}" for f in names]
    run += [f"alterparam period_{frame.name} = {IDLE:g}" for frame in idle]
    run += ["alterparam origin = $&origin", "reset"]
    if watched:
        run += [f"stop when v(watch_{frame.name}) > 0.5" for frame in frames if frame.divider.watch]
    run += ["tran $&cap $&stop 0 $&cap"]
    if watched:
        run += ["delete all"]
    for frame in frames:
        f = frame.name
        record = (f"rate_step {f} step $&step origin $&origin rate $&rate_{f} "
                  "ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete "
                  "watched $&watched")
        judged = judge(frame, record, watched=watched and bool(frame.divider.watch))
        # Records of a frame whose search is over are left out
        judged[-1:] = [f"if active_{f}", "  " + judged[-1], "end", f'set passes_{f} = "$&passes"']
        run += [""] + judged
    run += ["", "* Verdicts of the step", "setplot const"]
    run += [f"let verdict_{f} = verdict_{f} & $passes_{f}" for f in names]
    run += ["destroy all", "let origin = origin + 1"]
    body += indent(run, 1) + ["end", ""]

    body += ["* Next rate of each frame still searching"]
    for f in names:
        body += [
            f"if active_{f}",
            "  if step eq 0",
            f"    if verdict_{f}",
            f"      let active_{f} = 0",
            "    else",
            f"      let rate_{f} = near",
            "    end",
            "  else",
            "    if step eq 1",
            f"      if verdict_{f} eq 0",
            f"        let active_{f} = 0",
            "      end",
            "    else",
            f"      if verdict_{f}",
            f"        let passing_{f} = rate_{f}",
            "      else",
            f"        let failing_{f} = rate_{f}",
            "      end",
            "    end",
            f"    let rate_{f} = sqrt(passing_{f} * failing_{f})",
            "  end",
            "end",
        ]
    body += ["let step = step + 1", "",
             "* A frame whose search is over keeps pace with one still searching",
             "let pace = 0"]
    for f in reversed(names):
        body += [f"if active_{f}", f"  let pace = rate_{f}", "end"]
    body += ["if pace eq 0", "  let step = steps + 2", "end"]
    for f in names:
        body += [f"if active_{f} eq 0", f"  let rate_{f} = pace", "end"]
    return lines + indent(body, 1) + ["end"]


def control(bench):
    search = bench.search
    frames = bench.frames
    names = [frame.name for frame in frames]
    lines = [
        ".control",
        f"let settle     = {SETTLE}",
        f"let judged     = {JUDGED}",
        f"let extra      = {EXTRA}",
        f"let steps      = {STEPS}",
        f"let origins    = {bench.origins}",
        f"let far        = {search.far:g}",
        f"let near       = {search.near:g}",
        f"let resolution = {RESOLUTION}",
        "",
        f'echo "rate_search {bench.name}"',
    ]
    if bench.kind == "fmin":
        # One frame at a time, since the watch of one frame ends the run
        for frame in frames:
            idle = [other for other in frames if other is not frame]
            lines += [""] + search_block([frame], idle, watched=True)
    else:
        lines += [""] + search_block(frames, [], watched=False)

    if bench.measures:
        lines += ["", "* Comparison rate, from the operating point",
                  f"let compare = {COMPARE:g}"]
        lines += [f"let period_{f} = 1 / compare" for f in names]
        lines += [f"alterparam period_{f} = $&period_{f}" for f in names]
        lines += ["let cap = period_{} / {}".format(names[0], MEASURING),
                  "let stop = (settle + judged + extra) * period_{}".format(names[0]),
                  "alterparam origin = 0", "reset", "tran $&cap $&stop 0 $&cap"]
        for frame in frames:
            f = frame.name
            record = (f"rate_measure {f} rate $&compare ones $&ones spacing $&spacing swing $&swing "
                      "passes $&passes complete $&complete rise_ps $&rise_ps rises $&rises "
                      "fall_ps $&fall_ps falls $&falls energy_fj $&energy_fj")
            lines += [""] + judge(frame, record, measure=True)
    lines += [".endc"]
    return lines


def deck(bench):
    search = bench.search
    span = math.log2(search.near / search.far) if search.near > search.far else math.log2(search.far / search.near)
    resolution = 100 * (2 ** (span / 2 ** STEPS) - 1)
    note = SEARCH_NOTE["fmin" if bench.kind == "fmin" else "fmax"].format(
        far=hertz(search.far), near=hertz(search.near), steps=STEPS, resolution=resolution, cap=RESOLUTION,
        low=100 * WATCHED[0], high=100 * WATCHED[1], tau=WATCH_TAU * 1e9)
    lines = [
        f"{bench.name}: {bench.title}",
        BANNER,
        f"* {bench.name}.sp",
        f"* {bench.about}",
        BANNER,
        "",
        "* Written by benches/rate.py from its cell table; edit that file and run",
        "* 'python benches/rate.py write' rather than editing this deck.",
        "",
    ]
    lines += FRAME_NOTE.format(judged=JUDGED, settle=SETTLE, low=100 * LOW_SWING,
                               high=100 * HIGH_SWING).splitlines()
    lines += ["*"] + note.splitlines()
    if bench.measures:
        lines += ["*"] + MEASURE_NOTE.format(compare=COMPARE / 1e9).splitlines()
    lines += ["", BANNER, "* Cells", BANNER, "",
              "* Gear integration: the trapezoidal rule rang and stopped runs at ff, 125 C",
              ".option method=gear",
              "",
              ".param origin = 0",
              "VDD VDD 0 {vdd}"]
    for frame in bench.frames:
        lines += [""] + stimulus(frame, watched=bench.kind == "fmin")
    lines += ["", BANNER, "* Search", BANNER, ""]
    lines += control(bench)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def write(folder=BENCHES):
    for name, bench in benches().items():
        Path(folder, f"{name}.sp").write_text(deck(bench))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class RateError(Exception):
    pass


STEP_LINE = re.compile(
    r"^rate_step (\S+) step (\S+) origin (\S+) rate (\S+) ones (\S+) spacing (\S+) swing (\S+) "
    r"passes (\S+) complete (\S+) watched (\S+)\s*$")
MEASURE_LINE = re.compile(
    r"^rate_measure (\S+) rate (\S+) ones (\S+) spacing (\S+) swing (\S+) passes (\S+) complete (\S+) "
    r"rise_ps (\S+) rises (\S+) fall_ps (\S+) falls (\S+) energy_fj (\S+)\s*$")


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RateError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RateError(f"{where}: {text!r} is not a number")
    return value


def count(text, where):
    value = number(text, where)
    if value < 0 or value != int(value):
        raise RateError(f"{where}: {text!r} is not a count")
    return int(value)


@dataclass(frozen=True)
class Run:
    frame:   str
    step:    int
    origin:  int
    rate:    float
    passes:  bool


def verdict(frame, ones, spacing, swing, passes, where):
    """The pass rule again, from the counts the deck printed."""
    if passes not in (0, 1):
        raise RateError(f"{where}: passes is {passes}")
    expected = ones == JUDGED // frame.modulus + 1 and spacing == 0 and swing == 0
    if bool(passes) != expected:
        raise RateError(f"{where}: passes {passes} does not follow from ones {ones}, "
                        f"spacing {spacing} and swing {swing}")
    return bool(passes)


def finished(text, where, watch="0"):
    """A run ends at its stop time, or earlier only when the watch ended it."""
    complete, watched = count(text, where), count(watch, where)
    if complete == 1 and watched == 0:
        return False
    if complete == 0 and watched == 1:
        return True
    raise RateError(f"{where}: the transient stopped before its end")


def read_log(bench, text):
    frames = {frame.name: frame for frame in bench.frames}
    runs, measures, opened = [], {}, False
    for number_, line in enumerate(text.splitlines(), 1):
        where = f"line {number_}"
        line = line.strip()
        if line == f"rate_search {bench.name}":
            opened = True
            continue
        if line.startswith("rate_search"):
            raise RateError(f"{where}: search of another bench: {line!r}")
        if line.startswith("rate_step"):
            found = STEP_LINE.match(line)
            if not found or found.group(1) not in frames:
                raise RateError(f"{where}: garbled record {line!r}")
            frame = frames[found.group(1)]
            fields = found.groups()
            lost = finished(fields[8], where, fields[9])
            passes = verdict(frame, count(fields[4], where), count(fields[5], where),
                             count(fields[6], where), count(fields[7], where), where)
            if lost and passes:
                raise RateError(f"{where}: a run that the watch ended passes")
            runs.append(Run(frame.name, count(fields[1], where), count(fields[2], where),
                            number(fields[3], where), passes))
        elif line.startswith("rate_measure"):
            found = MEASURE_LINE.match(line)
            if not found or found.group(1) not in frames:
                raise RateError(f"{where}: garbled record {line!r}")
            if found.group(1) in measures:
                raise RateError(f"{where}: second measurement of frame {found.group(1)}")
            frame = frames[found.group(1)]
            fields = found.groups()
            finished(fields[6], where)
            passes = verdict(frame, count(fields[2], where), count(fields[3], where),
                             count(fields[4], where), count(fields[5], where), where)
            measures[frame.name] = dict(
                rate=number(fields[1], where), passes=passes,
                rise_ps=number(fields[7], where), rises=count(fields[8], where),
                fall_ps=number(fields[9], where), falls=count(fields[10], where),
                energy_fj=number(fields[11], where), where=where)
    if not opened:
        raise RateError(f"no rate_search {bench.name} line: the deck did not start its search")
    return runs, measures


def close(value, expected):
    return abs(value - expected) <= 1e-5 * abs(expected)


def search_figure(bench, frame, runs):
    """Replay one frame's search from its runs; return the passing end."""
    search = bench.search
    mine = [run for run in runs if run.frame == frame.name]
    passing, failing = search.near, search.far
    step, position = 0, 0
    while True:
        trial = mine[position:position + bench.origins]
        if len(trial) < bench.origins:
            raise RateError(f"frame {frame.name}: step {step} has {len(trial)} of {bench.origins} runs")
        expected = search.far if step == 0 else search.near if step == 1 else math.sqrt(passing * failing)
        for origin, run in enumerate(trial):
            if run.step != step or run.origin != origin:
                raise RateError(f"frame {frame.name}: step {run.step} origin {run.origin} "
                                f"where step {step} origin {origin} belongs")
            if not close(run.rate, expected):
                raise RateError(f"frame {frame.name}: step {step} ran at {run.rate:g} Hz, "
                                f"the search's rate is {expected:g} Hz")
        # A cell with fewer start states than the bench repeats its last one
        passes = all(run.passes for run in trial)
        position += bench.origins
        if step == 0 and passes:
            figure = search.far
            break
        if step == 1 and not passes:
            raise RateError(f"frame {frame.name}: fails at {hertz(search.near)}, the end of the search")
        if step >= 2:
            if passes:
                passing = expected
            else:
                failing = expected
        if step == STEPS + 1:
            figure = passing
            break
        step += 1
    if position != len(mine):
        raise RateError(f"frame {frame.name}: {len(mine) - position} runs after the search ended")
    return figure


def searched(bench, runs):
    return {frame.name: search_figure(bench, frame, runs) for frame in bench.frames}


def measured(bench, measures, name):
    try:
        found = measures[name]
    except KeyError:
        raise RateError(f"no rate_measure record of frame {name}") from None
    where = found["where"]
    if not found["passes"]:
        raise RateError(f"{where}: frame {name} does not divide at the comparison rate")
    if not close(found["rate"], COMPARE):
        raise RateError(f"{where}: measured at {found['rate']:g} Hz, not {COMPARE:g} Hz")
    if found["rises"] < 1 or found["falls"] < 1:
        raise RateError(f"{where}: {found['rises']} rising and {found['falls']} falling Q delays")
    for key in ("rise_ps", "fall_ps", "energy_fj"):
        if found[key] <= 0:
            raise RateError(f"{where}: {key} is {found[key]:g}")
    return dict(tcq_ps=max(found["rise_ps"], found["fall_ps"]), energy_fj=found["energy_fj"])


def box_area(width):
    """Bounding box of a row cell, as signoff measures area: NWell overhang
    of 0.24 um each side and 4.39 um from rail bottom to NWell top."""
    return (width + 0.48) * 4.39


def figures(bench, text):
    runs, measures = read_log(bench, text)
    found = searched(bench, runs)
    search = bench.search
    if bench.kind in ("fmax", "fmin"):
        return {search.figure: search.across(found.values()) / search.unit}
    kit = measured(bench, measures, "kit")
    if bench.kind == "kit":
        return {"fmax_ghz": found["kit"] / 1e9, "tcq_ps": kit["tcq_ps"], "energy_fj": kit["energy_fj"]}
    cell = measured(bench, measures, "cell")
    divider = bench.frames[0].divider
    return {
        "fmax_ghz":     found["cell"] / 1e9,
        "tcq_ps":       cell["tcq_ps"],
        "energy_fj":    cell["energy_fj"],
        "fmax_ratio":   found["cell"] / found["kit"],
        "area_ratio":   box_area(divider.width) / box_area(lef_width(KIT_LEF, KIT)),
        "tcq_ratio":    cell["tcq_ps"] / kit["tcq_ps"],
        "energy_ratio": cell["energy_fj"] / kit["energy_fj"],
    }


def reduce(name, folder):
    try:
        bench = benches()[name]
    except KeyError:
        raise RateError(f"no rate bench {name}") from None
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise RateError(f"{log}: {error.strerror}") from None
    return figures(bench, text)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    verbs = parser.add_subparsers(dest="verb", required=True)
    verbs.add_parser("write")
    reducing = verbs.add_parser("reduce")
    reducing.add_argument("bench")
    reducing.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)

    if options.verb == "write":
        write()
        return 0
    if not options.folder:
        print("rate: no run folder: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        found = reduce(options.bench, options.folder)
    except RateError as error:
        print(f"rate: {options.bench}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
