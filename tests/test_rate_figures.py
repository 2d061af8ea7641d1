# ----------------------------------------------------------------------------
# test_rate_figures.py
# Rate and energy figures against second calculations
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "rate"
KIT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIB  = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OUR_LIB  = ROOT / "lib" / "decimator_typ_1p20V_25C.lib"
MODELS   = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
INIT     = KIT / "libs.tech" / "ngspice" / ".spiceinit"

VDD = 1.2

# The bench's ideal input ramp is 20 ps from rail to rail, 12 ps from 20 to 80 %
INPUT_SLEW_NS = 0.012


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

def groups(text, kind):
    """(name, body) of each 'kind (name) { ... }' group in text."""
    found = []
    for match in re.finditer(rf'\b{kind}\s*\(\s*"?([^")]*?)"?\s*\)\s*\{{', text):
        depth, position = 1, match.end()
        while depth:
            opening, closing = text.find("{", position), text.find("}", position)
            assert closing >= 0, f"unbalanced {kind} group {match.group(1)}"
            if 0 <= opening < closing:
                depth, position = depth + 1, opening + 1
            else:
                depth, position = depth - 1, closing + 1
        found.append((match.group(1), text[match.end():position - 1]))
    return found


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def one(items, what):
    assert len(items) == 1, f"{len(items)} {what}"
    return items[0]


def cell(text, name):
    return one([body for found, body in groups(text, "cell") if found == name], f"cells {name}")


def pin(body, name):
    return one([inner for found, inner in groups(body, "pin") if found == name], f"pins {name}")


def timing(body, related, kind=None):
    return one([inner for _, inner in groups(body, "timing")
                if re.search(rf'related_pin\s*:\s*"{related}"', inner)
                and (kind is None or re.search(rf"timing_type\s*:\s*{kind}\s*;", inner))],
               f"timing groups on {related} {kind or ''}")


def capacitance(body):
    return float(re.search(r"^\s*capacitance\s*:\s*([-+.\deE]+)", body, re.M).group(1))


def position(axis, value):
    """Interval and share of value on an axis, held inside its ends."""
    value = min(max(value, axis[0]), axis[-1])
    k = min(max(i for i in range(len(axis)) if axis[i] <= value), len(axis) - 2)
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def lookup(body, table, first, second=None):
    inner = one([inner for _, inner in groups(body, table)], f"tables {table}")
    index_1 = numbers(re.search(r'index_1\s*\(\s*"([^"]*)"', inner).group(1))
    index_2 = re.search(r'index_2\s*\(\s*"([^"]*)"', inner)
    values = numbers(" ".join(re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", inner, re.S).group(1))))
    a, share_a = position(index_1, first)
    if index_2 is None:
        return values[a] + share_a * (values[a + 1] - values[a])
    index_2 = numbers(index_2.group(1))
    b, share_b = position(index_2, second)
    at = lambda i, j: values[i * len(index_2) + j]
    low = at(a, b) + share_b * (at(a, b + 1) - at(a, b))
    high = at(a + 1, b) + share_b * (at(a + 1, b + 1) - at(a + 1, b))
    return low + share_a * (high - low)


def printed(path, name):
    """A figure of a fixture: values.csv rows or 'name = value' lines."""
    text = path.read_text()
    if path.suffix == ".csv":
        return float(one([line.split(",")[2] for line in text.splitlines()[1:]
                          if line.split(",")[0] == name], f"rows {name} in {path}"))
    return float(one(re.findall(rf"^{name} = (\S+)$", text, re.M), f"lines {name} in {path}"))


# ----------------------------------------------------------------------------
# Highest rate against Liberty
# ----------------------------------------------------------------------------

def test_liberty_reader_refuses_unbalanced_group():
    with pytest.raises(AssertionError, match="unbalanced"):
        groups("cell (a) { pin (Q) { ", "cell")


def test_lookup_holds_inside_table_and_interpolates():
    body = 'cell_rise (t) { index_1 ("1, 2"); index_2 ("10, 20"); values ("1, 2", "3, 4"); }'

    assert lookup(body, "cell_rise", 1.5, 15) == pytest.approx(2.5)
    assert lookup(body, "cell_rise", 9, 5) == pytest.approx(3.0)


def test_dff_fmax_against_loop_of_liberty_delays():
    ours, kit = OUR_LIB.read_text(), KIT_LIB.read_text()
    dff, inverter, driver = cell(ours, "tspc_dff_1"), cell(kit, "sg13g2_inv_1"), cell(kit, "sg13g2_inv_2")
    clk_pin = capacitance(pin(dff, "CLK"))
    d_pin = capacitance(pin(dff, "D"))
    load = clk_pin + capacitance(pin(inverter, "A"))

    clk_slew = lookup(timing(pin(driver, "Y"), "A"), "rise_transition", INPUT_SLEW_NS, clk_pin)
    arc = timing(pin(dff, "Q"), "CLK", "rising_edge")
    back = timing(pin(inverter, "Y"), "A")
    setup = timing(pin(dff, "D"), "CLK", "setup_rising")

    # Q rises, D falls through the inverter and must be set up, and the mirror
    periods = []
    for q_edge, d_edge in (("rise", "fall"), ("fall", "rise")):
        q_slew = lookup(arc, f"{q_edge}_transition", clk_slew, load)
        d_slew = lookup(back, f"{d_edge}_transition", q_slew, d_pin)
        periods.append(lookup(arc, f"cell_{q_edge}", clk_slew, load)
                       + lookup(back, f"cell_{d_edge}", q_slew, d_pin)
                       + lookup(setup, f"{d_edge}_constraint", d_slew, clk_slew))
    estimate = 1 / max(periods)

    measured = printed(FIXTURES / "fmax_tspc_dff_1.typ_1p20V_25C.csv", "fmax_tspc_dff_1")

    # The bisection ends within 1.6 % of the rate where the loop first fails,
    # and the loop has slack that setup alone does not show
    assert 0.9 <= measured / estimate <= 1.2


# The divider has no data pin: its own loop shows only as the least CLK
# widths, whose sum bounds the counting period from below
def test_divider_fmax_against_least_clk_widths():
    ours, kit = OUR_LIB.read_text(), KIT_LIB.read_text()
    divider, driver = cell(ours, "tspc_div2_1"), cell(kit, "sg13g2_inv_2")
    clk_pin = capacitance(pin(divider, "CLK"))
    clk_slew = lookup(timing(pin(driver, "Y"), "A"), "rise_transition", INPUT_SLEW_NS, clk_pin)
    widths = timing(pin(divider, "CLK"), "CLK", "min_pulse_width")
    estimate = 1 / (lookup(widths, "rise_constraint", clk_slew) + lookup(widths, "fall_constraint", clk_slew))

    measured = printed(FIXTURES / "fmax_tspc_div2_1.typ_1p20V_25C.csv", "fmax_tspc_div2_1")

    assert 0.75 <= measured / estimate <= 1.05


# Clock-to-Q of the comparison run against the Liberty arc at the same CLK
# slew and Q load: a next divider's CLK pin
def test_divider_tcq_against_liberty_arc():
    ours, kit = OUR_LIB.read_text(), KIT_LIB.read_text()
    divider, driver = cell(ours, "tspc_div2_1"), cell(kit, "sg13g2_inv_2")
    clk_pin = capacitance(pin(divider, "CLK"))
    clk_slew = lookup(timing(pin(driver, "Y"), "A"), "rise_transition", INPUT_SLEW_NS, clk_pin)
    arc = timing(pin(divider, "Q"), "CLK", "rising_edge")
    estimate_ps = 1000 * max(lookup(arc, "cell_rise", clk_slew, clk_pin),
                             lookup(arc, "cell_fall", clk_slew, clk_pin))

    measured = printed(FIXTURES / "cmp_tspc_div2_1.typ_1p20V_25C.txt", "tcq_ps")

    # Tight enough that the faster of the two Q edges falls outside
    assert 0.9 <= measured / estimate_ps <= 1.1


# ----------------------------------------------------------------------------
# Energy against C V^2 f
# ----------------------------------------------------------------------------

# Nodes of each divider that charge from the cell's supply once per output
# cycle, two CLK cycles, with a state the node capacitances are taken in
SWITCHED = {
    "tspc_div2_1": dict(
        state={"CLK": 0, "Q": 1, "s": 1, "sb": 0, "x": 0, "y": 1, "sa": 1, "sc": 0, "sd": 0},
        charged=("Q", "s", "sb", "x", "y", "sa"),
        load="XLOAD Q QLOAD VDD 0 tspc_div2_1"),
    "tspc_dff_1": dict(
        state={"CLK": 0, "Q": 0, "D": 1, "qb": 1, "x": 0, "y": 1, "sa": 1, "sc": 0, "sd": 0},
        charged=("Q", "D", "qb", "x", "y", "sa"),
        load="XBACK D Q VDD 0 sg13g2_inv_1\n"
             "XLOAD Q DLOAD QLOAD VDD 0 tspc_dff_1\n"
             "XLOADBACK DLOAD QLOAD VDD 0 sg13g2_inv_1"),
}


@pytest.fixture(scope="module", autouse=True)
def extraction():
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["signoff", "extract", "signoff/cells.toml", *sorted(SWITCHED)], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.exists(), f"{path} is missing: run signoff extract first"
    text = path.read_text()
    found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    assert found, f"no subcircuit {name} in {path}"
    return path, found.group(2)


def node_capacitances(folder, name, frequency=1e9):
    """Capacitance of each node of the extracted cell, flattened at the top
    with VSS as ground, each node held by a source and the others at AC
    ground, the load of the bench attached."""
    path, inner = extracted(name)
    setup = SWITCHED[name]
    lines = [f"node capacitance of {name}", f".lib {MODELS} mos_tt", ".temp 25", f".param vdd = {VDD}",
             f".include {path}", f".include {KIT_CELLS}", setup["load"], "VDDS VDD 0 {vdd}"]
    for line in inner.splitlines():
        if line.strip() and not line.startswith("*"):
            lines.append(" ".join("0" if word == "VSS" else word for word in line.split()))
    for node, level in setup["state"].items():
        lines += [f".param ac_{node} = 0", f"VF_{node} {node} 0 DC {level * VDD} AC {{ac_{node}}}"]
    lines += [".control", "set num_threads=1"]
    for node in setup["state"]:
        lines += [f"alterparam ac_{node} = 1", "reset", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let farad = -imag(i(vf_{node})) / (2 * pi * {frequency:g})",
                  f'echo "node {node} $&farad"', f"alterparam ac_{node} = 0", "setplot const", "destroy all"]
    lines += [".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(INIT, folder / ".spiceinit")
    (folder / "capacitance.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = {}
    for line in run.stdout.splitlines():
        if line.startswith("node "):
            _, node, value = line.split()
            found[node] = float(value)
    assert set(found) == set(setup["state"]), run.stdout[-2000:]
    assert all(0 < value < 50e-15 for value in found.values()), found
    return found


@pytest.mark.parametrize("name", sorted(SWITCHED))
def test_energy_against_switched_capacitance(tmp_path, name):
    capacitances = node_capacitances(tmp_path, name)
    charged = sum(capacitances[node] for node in SWITCHED[name]["charged"])
    # One charge of each node per output cycle of two CLK cycles
    estimate_fj = charged * VDD ** 2 / 2 * 1e15

    measured = printed(FIXTURES / f"cmp_{name}.typ_1p20V_25C.txt", "energy_fj")

    # Crowbar current and CLK coupling come on top of the capacitive charge
    assert 1.0 <= measured / estimate_fj <= 1.5


# ----------------------------------------------------------------------------
# Lowest rate against C dV / I
# ----------------------------------------------------------------------------

FAST_HOT = ("ff", 1.32, 125)


def hold_sweep(folder, name, held, forced, swept, corner, sweep=(0.0, 0.6, 0.01)):
    """Currents that the extracted cell drives into each forced node while
    the swept node is stepped, the others held."""
    path, inner = extracted(name)
    process, vdd, temp = corner
    lines = [f"hold leakage of {name}", f".lib {MODELS} mos_{process}", f".temp {temp}", f".param vdd = {vdd}",
             "VDDS VDD 0 {vdd}"]
    for line in inner.splitlines():
        if line.strip() and not line.startswith("*"):
            lines.append(" ".join("0" if word == "VSS" else word for word in line.split()))
    for node, level in {**held, **forced}.items():
        lines.append(f"VF_{node} {node} 0 DC {level * vdd}")
    lines += [".control", "set num_threads=1", f"dc VF_{swept} {sweep[0]} {sweep[1]} {sweep[2]}"]
    lines += [f"let into_{node} = i(vf_{node})" for node in forced]
    lines += ["wrdata sweep.txt " + " ".join(f"into_{node}" for node in forced), ".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(INIT, folder / ".spiceinit")
    (folder / "hold.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = [[float(value) for value in line.split()] for line in (folder / "sweep.txt").read_text().splitlines()]
    expected = round((sweep[1] - sweep[0]) / sweep[2]) + 1
    assert len(rows) == expected and all(len(row) == 2 * len(forced) for row in rows)
    # wrdata writes the sweep value before each vector
    return [row[0] for row in rows], {node: [row[2 * k + 1] for row in rows] for k, node in enumerate(forced)}


def hot_capacitances(folder, name, state, corner, frequency=1e9):
    path, inner = extracted(name)
    process, vdd, temp = corner
    lines = [f"node capacitance of {name}", f".lib {MODELS} mos_{process}", f".temp {temp}",
             f".param vdd = {vdd}", "VDDS VDD 0 {vdd}"]
    for line in inner.splitlines():
        if line.strip() and not line.startswith("*"):
            lines.append(" ".join("0" if word == "VSS" else word for word in line.split()))
    for node, level in state.items():
        lines += [f".param ac_{node} = 0", f"VF_{node} {node} 0 DC {level * vdd} AC {{ac_{node}}}"]
    lines += [".control", "set num_threads=1"]
    for node in state:
        lines += [f"alterparam ac_{node} = 1", "reset", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let farad = -imag(i(vf_{node})) / (2 * pi * {frequency:g})",
                  f'echo "node {node} $&farad"', f"alterparam ac_{node} = 0", "setplot const", "destroy all"]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(INIT, folder / ".spiceinit")
    (folder / "capacitance.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = {line.split()[1]: float(line.split()[2]) for line in run.stdout.splitlines()
             if line.startswith("node ")}
    assert set(found) == set(state), run.stdout[-2000:]
    return found


def collapse_time(voltages, into_x, out_of_y, c_x, c_y, lost_y, step=1e-11, limit=1e-5):
    """Time for X to leak up while Y discharges through the stage-2
    pull-down that X opens, until Y has lost lost_y of charge."""
    def at(values, v):
        k = min(max(i for i in range(len(voltages)) if voltages[i] <= v), len(voltages) - 2)
        share = (v - voltages[k]) / (voltages[k + 1] - voltages[k])
        return values[k] + share * (values[k + 1] - values[k])

    time, v_x, charge = 0.0, voltages[0], 0.0
    while charge < lost_y:
        assert time < limit, "Y holds: no collapse within the limit"
        v_x = min(v_x + at(into_x, v_x) / c_x * step, voltages[-1])
        charge += at(out_of_y, v_x) * step
        time += step
    return time


def test_collapse_time_of_constant_currents():
    voltages = [0.0, 1.0]
    # X rises at 1 V/us under 1 nA on 1 fF; Y loses 10 nA whatever X does
    time = collapse_time(voltages, [1e-9, 1e-9], [1e-8, 1e-8], 1e-15, 1e-15, 0.5e-15, step=1e-12)

    assert time == pytest.approx(0.5e-15 / 1e-8, rel=1e-3)


# The stage-1 node X of tspc_dff_1 floats low while CLK is high and D has
# gone low behind the new Q. It leaks up through the CLK pMOS and opens the
# stage-2 pull-down, and the held-high Y collapses: the lost state at the
# lowest rate. CLK high lasts half a period.
@pytest.mark.xfail(strict=True, reason="the fmin search of tspc_dff_1 at ff, 1.32 V, 125 C printed no "
                   "figure: two of its runs ended in 'timestep too small' before the watch stopped them")
def test_dff_fmin_against_leak_of_x(tmp_path):
    corner = FAST_HOT
    vdd = corner[1]
    held = {"CLK": 1, "D": 0, "Q": 1, "qb": 0}
    voltages, currents = hold_sweep(tmp_path / "sweep", "tspc_dff_1", held, {"x": 0, "y": 1}, "x", corner)
    state = {**held, "x": 0, "y": 1, "sa": 1, "sc": 0, "sd": 0}
    capacitances = hot_capacitances(tmp_path / "capacitance", "tspc_dff_1", state, corner)

    # A source current is positive into its + node, which is the cell's drive
    # into the node; Y's current comes out of the cell
    into_x = currents["x"]
    out_of_y = [-value for value in currents["y"]]
    assert min(into_x) > 0 and min(out_of_y) > 0
    time = collapse_time(voltages, into_x, out_of_y, capacitances["x"], capacitances["y"],
                         capacitances["y"] * vdd / 2)
    estimate = 1 / (2 * time)

    measured = printed(FIXTURES / "fmin_tspc_dff_1.fast_1p32V_m40C.temp125.csv", "fmin_tspc_dff_1") * 1e6

    assert 0.6 <= measured / estimate <= 1.4
