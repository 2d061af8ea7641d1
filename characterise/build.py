# ----------------------------------------------------------------------------
# build.py
# Plan, run and collect the characterisation
# ----------------------------------------------------------------------------

import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from characterise import bench, liberty, ngspice, verilog
from characterise.library import (CLOCK_SLEW_SHARES, DATA_SLEWS_NS, LOADS_PF, ROOT, STEPS,
                                  TRANSIENT_CAP, check_clk_index, clk_index, read_cells, read_corners,
                                  read_max_transition)
from generator.rules import ROW_HEIGHT, SITE

# Transients of one search: reference, both window ends and the steps
SEARCH_RUNS = 1 + 2 + STEPS
PERIOD_RUNS = 2 + STEPS

# First estimates in ps; later points of a chain start from their neighbour
ESTIMATES = {
    ("setup", "rise"): 40, ("setup", "fall"): 40,
    ("hold", "rise"): 0, ("hold", "fall"): -60,
    ("pulse_high", "rise"): 90, ("pulse_low", "fall"): 90,
}
REFERENCE_PS = {"setup": 1000, "hold": 1000, "pulse_high": 2000, "pulse_low": 2000}


class PlanError(Exception):
    pass


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@dataclass
class PlanRow:
    cell:    str
    corner:  str
    delays:  int
    searches: int
    widths:  int
    period:  int
    leakage: int = 1

    @property
    def total(self):
        return self.delays + self.searches + self.widths + self.period + self.leakage


def held(cell):
    """Inputs held through a divider's pulse and period searches."""
    return cell.machine.vectors() if cell.divider else []


def chains(cell):
    """Searches of a cell, each a chain over its slew grid.

    A pulse search's data is the Q that a flip-flop captures, or the index
    of the inputs that a divider holds.
    """
    found = []
    for pin in cell.data:
        for kind in ("setup", "hold"):
            for sense in ("rise", "fall"):
                found.append((kind, sense, pin, None))
    values = range(len(held(cell))) if cell.divider else (0, 1)
    for data in values:
        found.append(("pulse_high", "rise", None, data))
        found.append(("pulse_low", "fall", None, data))
    return found


def plan_rows(cells, corners):
    rows = []
    for corner in corners:
        for cell in cells:
            constraints = sum(1 for kind, *_ in chains(cell) if kind in ("setup", "hold"))
            widths = sum(1 for kind, *_ in chains(cell) if kind.startswith("pulse"))
            rows.append(PlanRow(
                cell=cell.name, corner=corner.name,
                delays=len(CLOCK_SLEW_SHARES_DELAY()) * len(LOADS_PF),
                searches=constraints * len(DATA_SLEWS_NS) * len(CLOCK_SLEW_SHARES) * SEARCH_RUNS,
                widths=widths * len(CLOCK_SLEW_SHARES) * SEARCH_RUNS,
                period=PERIOD_RUNS * len(held(cell))))
    return rows


def CLOCK_SLEW_SHARES_DELAY():
    from characterise.library import CLK_SLEW_SHARES
    return CLK_SLEW_SHARES


def check_cap(rows, cap=TRANSIENT_CAP):
    total = sum(row.total for row in rows)
    if total > cap:
        raise PlanError(f"the plan needs {total} transients, over the cap of {cap}")
    return total


def format_plan(rows):
    width = max([14] + [len(row.cell) + 2 for row in rows])
    lines = [f"{'cell':<{width}}{'corner':<18}{'delays':>8}{'searches':>10}{'widths':>8}"
             f"{'period':>8}{'leakage':>9}{'total':>8}"]
    for row in rows:
        lines.append(f"{row.cell:<{width}}{row.corner:<18}{row.delays:>8}{row.searches:>10}{row.widths:>8}"
                     f"{row.period:>8}{row.leakage:>9}{row.total:>8}")
    total = sum(row.total for row in rows)
    lines.append(f"{'library':<{width + 18}}{'':>43}{total:>8}")
    lines.append(f"cap {TRANSIENT_CAP}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def cell_area(cell, schematic=False):
    if schematic:
        # No layout yet: the width budget on the kit's row
        return cell.definition.budget * SITE * ROW_HEIGHT * 1e-6

    # Size of the abstract that the generator draws from the layout
    path = ROOT / "build" / "lef" / f"{cell.name}.lef"
    if not path.exists():
        raise PlanError(f"{path} is missing: run make gds lef first")
    match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", path.read_text())
    if not match:
        raise PlanError(f"{path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def count_transients(folder):
    count = 0
    for log in Path(folder).glob("*.sp"):
        count += sum(1 for line in log.read_text().splitlines() if line.strip().startswith("tran "))
    return count


def run_delays(cell, corner, slew, folder):
    deck, names = bench.delay_deck(cell, corner, slew, LOADS_PF, DATA_SLEWS_NS[0])
    log = ngspice.run(folder, deck, "delay")
    points = bench.read_points(ngspice.parse(log, folder), LOADS_PF, names, corner.vdd, folder, cell.data)
    return points, len(LOADS_PF)


def run_leakage(cell, corner, folder):
    states = bench.leakage_states(cell)
    log = ngspice.run(folder, bench.leakage_decks(cell, corner, states), "states")
    ngspice.check_log(log, folder)
    nodes = Path(folder, "states.nodes")
    if not nodes.exists():
        raise ngspice.RunError(f"{folder}: no states.nodes written")
    log = ngspice.run(folder, bench.operating_deck(cell, corner, states, nodes.read_text()), "leakage")
    values = bench.read_leakage(ngspice.parse(log, folder), len(states), folder)
    for value in values:
        if not 0 < value < 1e-3:
            raise ngspice.RunError(f"{folder}: leakage {value} W is out of range")
    return [(bench.when(cell, state), value) for state, value in zip(states, values)], 1


def shown_later(cell, kind, sense, pin):
    """True where Q shows a setup or hold capture only at a later rise."""
    if kind not in ("setup", "hold"):
        return False
    return bench.capture(cell, bench.Search(kind, sense, 0.0, 0.0, pin=pin)).observed > 0


def run_chain(cell, corner, kind, sense, pin, data, clock_index, folder, least=None):
    """One search per grid point, each estimate taken from the last result.

    least, for a capture that Q shows only at a later rise, is the cell's
    least period in ns and its least CLK phases at each slew.
    """
    estimate = ESTIMATES[(kind, sense)]
    results, runs = {}, 0
    data_slews = DATA_SLEWS_NS if kind in ("setup", "hold") else (DATA_SLEWS_NS[0],)
    for data_slew in data_slews:
        for clk_slew in clock_index:
            period, widths = (least[0], least[1][clk_slew]) if least else (0.0, ())
            search = bench.Search(kind, sense, clk_slew, data_slew, data if data is not None else 1, pin=pin or "",
                                  period=period, widths=widths)
            where = Path(folder, f"d{data_slew:g}_c{clk_slew:g}")
            deck = bench.search_deck(cell, corner, search, estimate, REFERENCE_PS[kind])
            log = ngspice.run(where, deck.text, "search")
            value, widened = bench.read_deck(deck, ngspice.parse(log, where), corner.vdd, where)
            runs += count_runs(log)
            results[(data_slew, clk_slew)] = value
            estimate = value
    return results, runs


def count_runs(log):
    return log.count("Doing analysis at TEMP") if "Doing analysis at TEMP" in log else 0


def run_period(cell, corner, widths, estimate, inputs, folder):
    deck = bench.period_deck(cell, corner, widths, estimate, inputs)
    log = ngspice.run(folder, deck.text, "period")
    value, widened = bench.read_deck(deck, ngspice.parse(log, folder), corner.vdd, folder)
    missed = bench.left_out_splits(widths, estimate, value)
    if missed:
        raise PlanError(f"{folder}: a least period of {value:g} ps allows a split at CLK slews "
                        f"{', '.join(f'{slew:g}' for slew in missed)} ns, which the search left out")
    return value, count_runs(log)


def least_widths(cell, corner, done, clock_index):
    """Least CLK high and low phase in ns at each slew, worst over held inputs."""
    widths = {}
    for clk_slew in clock_index:
        phases = []
        for kind, sense in (("pulse_high", "rise"), ("pulse_low", "fall")):
            keys = [(cell.name, corner.name, "chain", kind, sense, None, data)
                    for chain_kind, chain_sense, _, data in chains(cell) if (chain_kind, chain_sense) == (kind, sense)]
            values = [done[key][0].get((DATA_SLEWS_NS[0], clk_slew)) for key in keys if key in done]
            if not keys or len(values) != len(keys) or None in values:
                raise PlanError(f"{cell.name}: a {kind} width at CLK slew {clk_slew} ns is missing")
            phases.append(max(values) / 1000)
        widths[clk_slew] = tuple(phases)
    return widths


def worst_period(cell, periods):
    """The larger least period over every held input, in ps.

    periods maps the index of the held inputs to its least period; for
    presc23_1 these are the two moduli, MC = 0 and MC = 1.
    """
    wanted = range(len(held(cell)))
    missing = [bench.held_text(cell, held(cell)[index]) or "its inputs" for index in wanted if index not in periods]
    if missing or not wanted:
        raise PlanError(f"{cell.name}: no least period measured with {', '.join(missing) or 'any inputs'}")
    for index, value in periods.items():
        if not isinstance(value, (int, float)) or not 0 < value < 1e6:
            raise PlanError(f"{cell.name}: least period {value!r} ps is out of range")
    return max(periods[index] for index in wanted)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    results:  dict = field(default_factory=dict)
    runs:     dict = field(default_factory=dict)
    seconds:  float = 0.0


def characterise(cell_names, jobs, out_lib, out_verilog, log=print, cells_dir=None, corner_names=None,
                 schematic=False):
    corners = read_corners()
    if corner_names:
        unknown = sorted(set(corner_names) - {corner.name for corner in corners})
        if unknown:
            raise PlanError(f"unknown corners: {' '.join(unknown)}")
        corners = [corner for corner in corners if corner.name in corner_names]
    library = read_cells(cells_dir) if cells_dir else read_cells()
    cells = [library[name] for name in cell_names]
    if schematic:
        cells = [replace(cell, netlist=Path(cell.definition.path).resolve().with_suffix(".cdl")) for cell in cells]
        for cell in cells:
            if not cell.netlist.exists():
                raise PlanError(f"{cell.netlist} is missing")
    rows = plan_rows(cells, corners)
    planned = check_cap(rows)
    max_transition, note = read_max_transition()
    delay_index = clk_index(max_transition)
    constraint_index = clk_index(max_transition, CLOCK_SLEW_SHARES)
    check_clk_index(delay_index, max_transition)
    check_clk_index(constraint_index, max_transition)
    log(f"characterise: {planned} transients planned, max_transition {max_transition} ns ({note}), {jobs} workers")

    started = time.monotonic()
    base = ROOT / "build" / ("schematic" if schematic else "char")
    outcome = Outcome()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        first, deferred = {}, []
        for corner in corners:
            for cell in cells:
                where = base / cell.name / corner.name
                for slew in delay_index:
                    first[(cell.name, corner.name, "delay", slew)] = pool.submit(
                        run_delays, cell, corner, slew, where / f"delay_{slew:g}")
                first[(cell.name, corner.name, "leakage")] = pool.submit(
                    run_leakage, cell, corner, where / "leakage")
                for kind, sense, pin, data in chains(cell):
                    tag = f"{kind}_{sense}" + ("" if pin is None else f"_{pin}") + ("" if data is None else f"_d{data}")
                    key = (cell.name, corner.name, "chain", kind, sense, pin, data)
                    if shown_later(cell, kind, sense, pin):
                        deferred.append((key, cell, corner, where / tag))
                        continue
                    first[key] = pool.submit(
                        run_chain, cell, corner, kind, sense, pin, data, constraint_index, where / tag)
        done = {key: future.result() for key, future in first.items()}

        # Least period for every held input, at both extreme splits of the
        # pulse widths just measured
        second, widths = {}, {}
        for corner in corners:
            for cell in cells:
                if not cell.divider:
                    continue
                widths[(cell.name, corner.name)] = least_widths(cell, corner, done, constraint_index)
                points = done[(cell.name, corner.name, "delay", delay_index[0])][0]
                slowest = max(points[-1].delay_rise, points[-1].delay_fall)
                estimate = round(1.2 * slowest * 1e12 + 0.3 * max(points[-1].slew_rise, points[-1].slew_fall) * 1e12)
                for index, inputs in enumerate(held(cell)):
                    folder = base / cell.name / corner.name / ("period" if index == 0 else f"period_{index}")
                    second[(cell.name, corner.name, index)] = pool.submit(
                        run_period, cell, corner, widths[(cell.name, corner.name)], estimate, inputs, folder)
        periods = {key: future.result() for key, future in second.items()}
        least = {}
        for corner in corners:
            for cell in cells:
                if cell.divider:
                    measured = {index: periods[(cell.name, corner.name, index)][0] for index in range(len(held(cell)))}
                    least[(cell.name, corner.name)] = worst_period(cell, measured)

        # Searches whose Q shows the capture one or more rises later, on the
        # least period and pulse widths
        third = {}
        for key, cell, corner, folder in deferred:
            _, _, _, kind, sense, pin, data = key
            if (cell.name, corner.name) not in least:
                raise PlanError(f"{cell.name}: {pin} shows at Q only at a later rise, and the cell has no period")
            limits = (least[(cell.name, corner.name)] / 1000, widths[(cell.name, corner.name)])
            third[key] = pool.submit(run_chain, cell, corner, kind, sense, pin, data, constraint_index, folder,
                                     limits)
        done.update({key: future.result() for key, future in third.items()})

    runs = 0
    for corner in corners:
        for cell in cells:
            rows_of_points = []
            for slew in delay_index:
                points, count = done[(cell.name, corner.name, "delay", slew)]
                rows_of_points.append(points)
                runs += count
            leakage, count = done[(cell.name, corner.name, "leakage")]
            runs += count
            all_points = [p for row in rows_of_points for p in row]
            clk_cap = sum(abs(c) for p in all_points for c in p.clk_charge) / (2 * len(all_points)) / corner.vdd
            result = {"cell": cell, "points": rows_of_points, "leakage": leakage,
                      "area": cell_area(cell, schematic), "clk_cap": clk_cap}
            if cell.data:
                result["data_cap"] = {
                    pin: sum(abs(c) for p in all_points for c in p.data_charge[pin]) / (2 * len(all_points)) / corner.vdd
                    for pin in cell.data}
                for kind in ("setup", "hold"):
                    result[kind] = {pin: {} for pin in cell.data}
                    for pin in cell.data:
                        for sense in ("rise", "fall"):
                            values, count = done[(cell.name, corner.name, "chain", kind, sense, pin, None)]
                            runs += count
                            result[kind][pin][sense] = [[values[(d, c)] for c in constraint_index]
                                                        for d in DATA_SLEWS_NS]
            for kind, sense in (("pulse_high", "rise"), ("pulse_low", "fall")):
                per_data = []
                for chain_kind, chain_sense, _, data in chains(cell):
                    if (chain_kind, chain_sense) != (kind, sense):
                        continue
                    values, count = done[(cell.name, corner.name, "chain", kind, sense, None, data)]
                    runs += count
                    per_data.append([values[(DATA_SLEWS_NS[0], c)] for c in constraint_index])
                # Worst of both captured values, or of every held input, at each CLK slew
                result[kind] = [max(column) for column in zip(*per_data)]
            if cell.divider:
                measured = {}
                for index in range(len(held(cell))):
                    measured[index], count = periods[(cell.name, corner.name, index)]
                    runs += count
                result["min_period"] = least[(cell.name, corner.name)]
                if len(measured) > 1:
                    each = ", ".join(f"{measured[index]:g} ps with {bench.held_text(cell, inputs)}"
                                     for index, inputs in enumerate(held(cell)))
                    log(f"characterise: least period of {cell.name} at {corner.name}: {each}")
            outcome.results.setdefault(corner.name, {})[cell.name] = result
    outcome.seconds = time.monotonic() - started
    outcome.runs = {"planned": planned, "measured": runs}

    source = "the schematic cells/NAME/NAME.cdl (areas from the site budgets)" if schematic else None
    for corner in corners:
        path = Path(out_lib) / f"decimator_{corner.name}.lib"
        liberty.write(path, corner, outcome.results[corner.name], delay_index, constraint_index,
                      max_transition, note, source=source)
    first_corner = corners[0].name
    library_path = Path(out_lib) / f"decimator_{first_corner}.lib" if schematic else f"lib/decimator_{first_corner}.lib"
    for cell in cells:
        verilog.write(Path(out_verilog) / f"{cell.name}.v", cell, library_path,
                      outcome.results[first_corner][cell.name])
    log(f"characterise: {runs} transients run in {outcome.seconds:.0f} s on {jobs} workers")
    return outcome
