# ----------------------------------------------------------------------------
# test_slope_figures.py
# Worst-corner slew picked from a sign-off report
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "slope_figures.py"

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, figures, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"figures": figures}))
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder / "report.json"


def tool(report, *arguments):
    return subprocess.run([sys.executable, str(TOOL), str(report), *arguments],
                          capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Least value
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_least_of_unequal_values_in_both_orders(tmp_path, order):
    lines = ["slope_tspc_div2_1,typ_1p20V_25C temp=-40,2000,ps,layout",
             "slope_tspc_div2_1,fast_1p32V_m40C temp=125,316.602,ps,layout",
             "slope_tspc_div2_1,fast_1p32V_m40C temp=-40,682.227,ps,layout"][::order]
    report = write_run(tmp_path, {"spec.slope_tspc_div2_1": 316.602}, lines)
    output = tmp_path / "slopes.csv"

    run = tool(report, "--cells", "tspc_div2_1", "--output", str(output))

    assert run.returncode == 0, run.stderr
    assert "316.602 ps" in run.stdout
    assert "fast_1p32V_m40C temp=125" in run.stdout
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# Written by tools/slope_figures.py")
    assert lines[2] == "tspc_div2_1,316.602,fast_1p32V_m40C temp=125"


def test_least_that_report_contradicts_fails(tmp_path):
    lines = ["slope_tspc_dff_1,typ_1p20V_25C temp=125,430.859,ps,layout",
             "slope_tspc_dff_1,fast_1p32V_m40C temp=125,179.492,ps,layout"]
    report = write_run(tmp_path, {"spec.slope_tspc_dff_1": 430.859}, lines)

    run = tool(report, "--cells", "tspc_dff_1")

    assert run.returncode == 1
    assert "differs" in run.stderr


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    lines = ["slope_tspc_div2_1,typ_1p20V_25C temp=125,804.102,ps,layout"]
    report = write_run(tmp_path, {"spec.slope_tspc_div2_1": 804.102}, lines)

    run = tool(report, "--cells", "tspc_div2_1", "tspc_dff_1")

    assert run.returncode == 1
    assert "spec.slope_tspc_dff_1" in run.stderr


def test_cell_without_values_fails(tmp_path):
    lines = ["slope_tspc_div2_1,typ_1p20V_25C temp=125,804.102,ps,layout"]
    report = write_run(tmp_path, {"spec.slope_tspc_dff_1": 430.859}, lines)

    run = tool(report, "--cells", "tspc_dff_1")

    assert run.returncode == 1
    assert "no values of slope_tspc_dff_1" in run.stderr


@pytest.mark.parametrize("value", ["8o4.1", "", "nan", "0", "-804.1"])
def test_garbled_value_fails(tmp_path, value):
    lines = ["slope_tspc_div2_1,typ_1p20V_25C temp=-40,2000,ps,layout",
             f"slope_tspc_div2_1,typ_1p20V_25C temp=125,{value},ps,layout"]
    report = write_run(tmp_path, {"spec.slope_tspc_div2_1": 2000}, lines)

    run = tool(report, "--cells", "tspc_div2_1")

    assert run.returncode == 1
    assert "values.csv:3" in run.stderr


def test_garbled_report_figure_fails(tmp_path):
    lines = ["slope_tspc_div2_1,typ_1p20V_25C temp=125,804.102,ps,layout"]
    report = write_run(tmp_path, {"spec.slope_tspc_div2_1": "804.1 ps"}, lines)

    run = tool(report, "--cells", "tspc_div2_1")

    assert run.returncode == 1
    assert "not a number" in run.stderr


def test_wrong_unit_fails(tmp_path):
    lines = ["slope_tspc_div2_1,typ_1p20V_25C temp=125,0.804,ns,layout"]
    report = write_run(tmp_path, {"spec.slope_tspc_div2_1": 0.804}, lines)

    run = tool(report, "--cells", "tspc_div2_1")

    assert run.returncode == 1
    assert "not ps" in run.stderr


def test_missing_report_fails(tmp_path):
    run = tool(tmp_path / "report.json", "--cells", "tspc_div2_1")

    assert run.returncode == 1
    assert "no figures" in run.stderr


def test_unreadable_report_fails(tmp_path):
    report = write_run(tmp_path, {}, [])
    report.write_text("{\"figures\": ")

    run = tool(report, "--cells", "tspc_div2_1")

    assert run.returncode == 1
