# ----------------------------------------------------------------------------
# test_views.py
# Liberty and Verilog writers from characterisation results
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from characterise import liberty, verilog
from characterise.bench import Point
from characterise.library import (CLOCK_SLEW_SHARES, DATA_SLEWS_NS, LOADS_PF, cell_from, clk_index,
                                  read_cells, read_corners)
from generator import definition
from liberty_shape import attributes, groups

CELLS     = read_cells()
ROOT      = Path(__file__).resolve().parent.parent
KIT_LIB   = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
             / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
COMMITTED = sorted((ROOT / "lib").glob("decimator_*.lib"))

MAX_TRANSITION = 0.285

# Wire-load defaults are left out on purpose, as the library has no wire_load group
WIRE_LOAD = {"default_wire_load", "default_wire_load_area", "default_wire_load_capacitance",
             "default_wire_load_mode", "default_wire_load_resistance", "default_wire_load_selection"}


# ----------------------------------------------------------------------------
# Results and Liberty text
# ----------------------------------------------------------------------------

def point(row, column):
    # Distinct figures at every grid point, in seconds, joules and coulombs
    delay = (100 + 10 * row + column) * 1e-12
    return Point(delay_rise=delay, delay_fall=delay + 5e-12, slew_rise=40e-12 + column * 1e-12,
                 slew_fall=30e-12 + column * 1e-12, energy_rise=2e-15, energy_fall=1e-15,
                 clk_charge=(4e-15, 4e-15), data_charge={"D": (3e-15, 3e-15)})


def grid(rows, columns, first):
    return [[first + 10 * row + column for column in range(columns)] for row in range(rows)]


def results(clk_cap=3.5e-15, data_cap=2.5e-15, leakage=(1e-6, 2e-6)):
    """Results of both cells at one corner, in the build's units."""
    found = {}
    for cell in CELLS.values():
        result = {
            "cell":       cell,
            "points":     [[point(row, column) for column in range(len(LOADS_PF))] for row in range(5)],
            "leakage":    [("!CLK", leakage[0]), ("CLK", leakage[1])],
            "area":       18.144,
            "clk_cap":    clk_cap,
            "pulse_high": [100.0, 120.0, 140.0],
            "pulse_low":  [90.0, 110.0, 130.0],
        }
        if cell.data:
            result["data_cap"] = {pin: data_cap for pin in cell.data}
            result["setup"] = {pin: {"rise": grid(3, 3, 40.0), "fall": grid(3, 3, 30.0)} for pin in cell.data}
            result["hold"] = {pin: {"rise": grid(3, 3, -20.0), "fall": grid(3, 3, -10.0)} for pin in cell.data}
        if cell.divider:
            result["min_period"] = 230.0
        found[cell.name] = result
    return found


def write_liberty(path, found, max_transition=MAX_TRANSITION):
    corner = read_corners()[0]
    liberty.write(path, corner, found, clk_index(max_transition), clk_index(max_transition, CLOCK_SLEW_SHARES),
                  max_transition, "test")
    return path.read_text()


def header(text):
    """Library attributes ahead of the first cell."""
    head = text[text.index("library ("):]
    head = head[head.index("{") + 1:]
    return attributes(head[:head.index("cell (")] if "cell (" in head else head)


# ----------------------------------------------------------------------------
# Liberty: dont_use, pin limits and defaults
# ----------------------------------------------------------------------------

def written(tmp_path):
    return write_liberty(tmp_path / "written.lib", results())


@pytest.fixture(params=["written"] + [path.name for path in COMMITTED])
def library_text(request, tmp_path):
    if request.param == "written":
        return written(tmp_path)
    return (ROOT / "lib" / request.param).read_text()


def test_committed_libraries_present():
    assert len(COMMITTED) == len(read_corners())


def test_every_cell_dont_use(library_text):
    cells = groups(library_text, "cell")
    assert len(cells) == len(CELLS)
    for name, body in cells:
        assert attributes(body).get("dont_use") == "true", name


def test_every_input_max_transition_and_output_max_capacitance(library_text):
    limits = {"input": "max_transition", "output": "max_capacitance"}
    pins = 0
    for cell, body in groups(library_text, "cell"):
        for pin, pin_body in groups(body, "pin"):
            values = attributes(pin_body)
            key = limits[values["direction"]]
            assert float(values[key]) > 0, f"{cell}/{pin} has no {key}"
            pins += 1
    assert pins == sum(len(cell.ports) - 2 for cell in CELLS.values())


def test_defaults_as_the_kit_carries(library_text):
    kit = {key for key in header(KIT_LIB.read_text()) if key.startswith("default_")}
    ours = {key for key in header(library_text) if key.startswith("default_")}
    assert kit - WIRE_LOAD - {"default_operating_conditions"} <= ours
    assert not ours & WIRE_LOAD


def test_default_limits_against_pins(library_text):
    values = header(library_text)
    inputs, outputs = [], []
    for _, body in groups(library_text, "cell"):
        for _, pin_body in groups(body, "pin"):
            pin = attributes(pin_body)
            (inputs if pin["direction"] == "input" else outputs).append(pin)
    assert float(values["default_max_transition"]) == min(float(pin["max_transition"]) for pin in inputs)
    assert float(values["default_max_capacitance"]) == LOADS_PF[-1]
    assert all(float(pin["max_capacitance"]) == LOADS_PF[-1] for pin in outputs)
    assert float(values["default_input_pin_cap"]) == max(float(pin["capacitance"]) for pin in inputs)


def test_data_max_transition_is_last_data_slew(tmp_path):
    (_, body), = [group for group in groups(written(tmp_path), "cell") if group[0] == "tspc_dff_1"]
    pins = dict(groups(body, "pin"))
    assert float(attributes(pins["D"])["max_transition"]) == DATA_SLEWS_NS[-1]
    assert float(attributes(pins["CLK"])["max_transition"]) == MAX_TRANSITION


@pytest.mark.parametrize("max_transition, least", [(0.285, 0.285), (0.35, DATA_SLEWS_NS[-1])])
def test_default_max_transition_least_of_clk_and_data(tmp_path, max_transition, least):
    text = write_liberty(tmp_path / "x.lib", results(), max_transition)
    assert float(header(text)["default_max_transition"]) == least


@pytest.mark.parametrize("clk_cap, data_cap", [(3.5e-15, 2.5e-15), (2.5e-15, 3.5e-15)])
def test_default_input_cap_greatest_of_both_pins(tmp_path, clk_cap, data_cap):
    values = header(write_liberty(tmp_path / "x.lib", results(clk_cap=clk_cap, data_cap=data_cap)))
    assert float(values["default_input_pin_cap"]) == pytest.approx(0.0035)
    assert float(values["default_inout_pin_cap"]) == pytest.approx(0.0035)


@pytest.mark.parametrize("first", ["tspc_dff_1", "tspc_div2_1"])
def test_default_leakage_greatest_cell(tmp_path, first):
    found = results()
    found[first]["leakage"] = [("!CLK", 5e-6), ("CLK", 7e-6)]
    values = header(write_liberty(tmp_path / "x.lib", found))
    assert float(values["default_cell_leakage_power"]) == pytest.approx(6e6)


def test_default_max_fanout_fits_last_load(tmp_path):
    fanout = int(header(written(tmp_path))["default_max_fanout"])
    assert fanout * liberty.KIT_INPUT_PIN_CAP <= LOADS_PF[-1] + 1e-12
    assert (fanout + 1) * liberty.KIT_INPUT_PIN_CAP > LOADS_PF[-1]


def test_header_names_the_corner_run(tmp_path):
    text = written(tmp_path)
    label = " ".join(text[:text.index("library (")].split())
    assert label.startswith("/* Generated by characterise") and label.endswith("*/")
    assert "tt models at 1.2 V and 25 C, corner typ_1p20V_25C." in label
    assert "max_transition on CLK is 0.285 ns, test." in label


# ----------------------------------------------------------------------------
# Liberty: missing and garbled results
# ----------------------------------------------------------------------------

def test_no_cells_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no characterised cells"):
        write_liberty(tmp_path / "x.lib", {})


def test_missing_capacitance_refused(tmp_path):
    found = results()
    del found["tspc_dff_1"]["clk_cap"]
    with pytest.raises(liberty.LibertyError, match="tspc_dff_1: no clk_cap"):
        write_liberty(tmp_path / "x.lib", found)


def test_short_delay_row_refused(tmp_path):
    found = results()
    found["tspc_div2_1"]["points"][2] = found["tspc_div2_1"]["points"][2][:4]
    with pytest.raises(liberty.LibertyError, match="5 by 5"):
        write_liberty(tmp_path / "x.lib", found)


def test_not_a_number_refused(tmp_path):
    found = results()
    found["tspc_dff_1"]["setup"]["D"]["fall"][1][1] = math.nan
    with pytest.raises(liberty.LibertyError, match="finite"):
        write_liberty(tmp_path / "x.lib", found)


# ----------------------------------------------------------------------------
# Verilog from the same results
# ----------------------------------------------------------------------------

SPECIFY = {
    "clock_to_q": re.compile(r"\(CLK => Q\) = \(([-0-9.]+), ([-0-9.]+)\);"),
    "setuphold":  re.compile(r"\$setuphold\(posedge CLK, D, ([-0-9.]+), ([-0-9.]+)\);"),
    "width_high": re.compile(r"\$width\(posedge CLK, ([-0-9.]+)\);"),
    "width_low":  re.compile(r"\$width\(negedge CLK, ([-0-9.]+)\);"),
    "period":     re.compile(r"\$period\(posedge CLK, ([-0-9.]+)\);"),
}


def specify(text):
    found = {}
    for key, pattern in SPECIFY.items():
        match = pattern.search(text)
        if match:
            found[key] = tuple(float(value) for value in match.groups())
    return found


def write_model(tmp_path, result):
    path = tmp_path / f"{result['cell'].name}.v"
    verilog.write(path, result["cell"], "lib/decimator_typ_1p20V_25C.lib", result)
    return specify(path.read_text())


def test_verilog_clock_to_q_by_hand(tmp_path):
    result = results()["tspc_div2_1"]
    result["points"][2][2] = replace(result["points"][2][2], delay_rise=0.16749e-9, delay_fall=0.17971e-9)
    assert write_model(tmp_path, result)["clock_to_q"] == (0.1675, 0.1797)


def test_verilog_figures_from_the_results(tmp_path):
    result = results()["tspc_dff_1"]
    figures = write_model(tmp_path, result)
    middle = result["points"][2][2]
    assert figures["clock_to_q"] == (round(middle.delay_rise * 1e9, 4), round(middle.delay_fall * 1e9, 4))
    assert figures["width_high"] == (round(result["pulse_high"][1] / 1000, 4),)
    assert figures["width_low"] == (round(result["pulse_low"][1] / 1000, 4),)
    assert "period" not in figures


def test_verilog_period_of_a_divider(tmp_path):
    assert write_model(tmp_path, results()["tspc_div2_1"])["period"] == (0.23,)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_verilog_setup_and_hold_larger_edge(tmp_path, larger):
    result = results()["tspc_dff_1"]
    smaller = "fall" if larger == "rise" else "rise"
    result["setup"]["D"][larger][1][1], result["setup"]["D"][smaller][1][1] = 52.0, 47.0
    result["hold"]["D"][larger][1][1], result["hold"]["D"][smaller][1][1] = -8.0, -15.0
    assert write_model(tmp_path, result)["setuphold"] == (0.052, -0.008)


def test_verilog_equals_liberty_middle_entries(tmp_path):
    found = results()
    text = write_liberty(tmp_path / "x.lib", found)
    for name in CELLS:
        figures = write_model(tmp_path, found[name])
        rise = liberty.read_table(text, name, "timing_type : rising_edge", "cell_rise")[2][2]
        fall = liberty.read_table(text, name, "timing_type : rising_edge", "cell_fall")[2][2]
        high = liberty.read_table(text, name, "min_pulse_width", "rise_constraint")[0][1]
        assert figures["clock_to_q"] == (round(rise, 4), round(fall, 4))
        assert figures["width_high"] == (round(high, 4),)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_committed_verilog_equals_committed_liberty(name):
    text = (ROOT / "lib" / f"decimator_{read_corners()[0].name}.lib").read_text()
    figures = specify((ROOT / "verilog" / f"{name}.v").read_text())
    rise = liberty.read_table(text, name, "timing_type : rising_edge", "cell_rise")[2][2]
    fall = liberty.read_table(text, name, "timing_type : rising_edge", "cell_fall")[2][2]
    assert figures["clock_to_q"] == (round(rise, 4), round(fall, 4))


def test_verilog_missing_pulse_width_refused(tmp_path):
    result = results()["tspc_div2_1"]
    del result["pulse_low"]
    with pytest.raises(liberty.LibertyError, match="tspc_div2_1: no pulse_low"):
        write_model(tmp_path, result)


def test_verilog_short_delay_table_refused(tmp_path):
    result = results()["tspc_dff_1"]
    result["points"] = result["points"][:3]
    with pytest.raises(liberty.LibertyError, match="5 by 5"):
        write_model(tmp_path, result)


def test_verilog_results_of_another_cell_refused(tmp_path):
    found = results()
    with pytest.raises(liberty.LibertyError, match="tspc_div2_1"):
        verilog.write(tmp_path / "x.v", CELLS["tspc_dff_1"], "lib/x.lib", found["tspc_div2_1"])


# ----------------------------------------------------------------------------
# Two data pins
# ----------------------------------------------------------------------------

def nand_result(caps, setups):
    cell = cell_from(definition.read("nanddff_form", ROOT / "tests" / "cases" / "definitions"))
    result = results()["tspc_dff_1"]
    result["cell"] = cell
    result["data_cap"] = dict(zip("AB", caps))
    result["setup"] = {pin: {"rise": grid(3, 3, first), "fall": grid(3, 3, first - 10)}
                       for pin, first in zip("AB", setups)}
    result["hold"] = {pin: {"rise": grid(3, 3, -20.0), "fall": grid(3, 3, -10.0)} for pin in "AB"}
    return result


@pytest.mark.parametrize("caps", [(2.5e-15, 4.5e-15), (4.5e-15, 2.5e-15)])
def test_each_data_pin_its_own_capacitance(tmp_path, caps):
    text = write_liberty(tmp_path / "x.lib", {"nanddff_form": nand_result(caps, (40.0, 60.0))})
    (_, body), = groups(text, "cell")
    pins = dict(groups(body, "pin"))
    assert [float(attributes(pins[pin])["capacitance"]) for pin in "AB"] == pytest.approx([c * 1e12 for c in caps])
    assert float(header(text)["default_input_pin_cap"]) == pytest.approx(0.0045)


def test_each_data_pin_its_own_setup_in_verilog(tmp_path):
    result = nand_result((2.5e-15, 2.5e-15), (40.0, 60.0))
    path = tmp_path / "nanddff_form.v"
    verilog.write(path, result["cell"], "lib/x.lib", result)
    text = path.read_text()
    assert "$setuphold(posedge CLK, A, 0.0510, 0.0010);" in text
    assert "$setuphold(posedge CLK, B, 0.0710, 0.0010);" in text
