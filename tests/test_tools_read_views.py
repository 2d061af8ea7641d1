# ----------------------------------------------------------------------------
# test_tools_read_views.py
# OpenSTA and Yosys reading our Liberty beside the kit's
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
LIBRARY  = ROOT / "lib"
CASES    = ROOT / "tests" / "cases" / "views"
REGISTER = CASES / "register.v"
TOP      = CASES / "views_top.v"
KIT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIB  = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"

CORNERS   = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
TYPICAL   = "typ_1p20V_25C"
ORDERS    = ["kit first", "ours first"]
FINISHED  = "views read to the end"
COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)
OURS      = re.compile(r"^(tspc_|presc)")

ENVIRONMENT = dict(os.environ, PDK="ihp-sg13g2")


class ToolMissing(Exception):
    pass


class ToolFailed(Exception):
    pass


def kit_liberty(corner):
    return KIT_LIB / f"sg13g2_stdcell_{corner}.lib"


def our_liberty(corner):
    return LIBRARY / f"decimator_{corner}.lib"


def garbled(folder, corner, pattern, replacement, name):
    """Copy of our Liberty with one edit, which must take."""
    text = our_liberty(corner).read_text()
    edited, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} is not in {our_liberty(corner)}"
    path = folder / name
    path.write_text(edited)
    return path


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def run_sta(folder, commands):
    if shutil.which("sta") is None:
        raise ToolMissing("sta is not on PATH")

    script = folder / "read.tcl"
    script.write_text("\n".join([*commands, f'puts "{FINISHED}"']) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script.name],
                         cwd=folder, env=ENVIRONMENT, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def sta_problems(returncode, output):
    lines = output.splitlines()
    problems = [line for line in lines if COMPLAINT.search(line)]
    if returncode != 0:
        problems.append(f"sta exited with {returncode}")
    if FINISHED not in lines:
        problems.append("sta stopped before the end of its script")
    return problems


def read_commands(*libraries):
    return [f"read_liberty {{{path}}}" for path in libraries]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_beside_kit(tmp_path, corner):
    returncode, output = run_sta(tmp_path, read_commands(kit_liberty(corner), our_liberty(corner)))

    assert sta_problems(returncode, output) == [], output


# Generous clock, so that every reported path meets timing
TIMING = [
    f"read_verilog {{{TOP}}}",
    "link_design views_top",
    "create_clock -name clk -period 5 [get_ports clk]",
    "set_input_transition 0.1 [all_inputs]",
    "set_input_delay 0.5 -clock clk [get_ports d]",
    "set_output_delay 0.5 -clock clk [get_ports {q half}]",
    "set_load 0.005 [all_outputs]",
    "check_setup -verbose",
    "report_checks -from [get_pins flop/CLK]",
    "report_checks -to [get_pins flop/D] -path_delay max",
    "report_checks -to [get_pins flop/D] -path_delay min",
    "report_checks -from [get_pins divider/CLK]",
]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_times_both_libraries(tmp_path, corner):
    commands = read_commands(kit_liberty(corner), our_liberty(corner)) + TIMING
    returncode, output = run_sta(tmp_path, commands)

    assert sta_problems(returncode, output) == [], output
    assert "No paths" not in output, output
    assert output.count("slack (MET)") == 4, output
    for line in ["flop/Q (tspc_dff_1)", "divider/Q (tspc_div2_1)", "buffer/X (sg13g2_buf_1)",
                 "inverter/Y (sg13g2_inv_1)", "library setup time", "library hold time"]:
        assert line in output, f"{line!r} is not in the report\n{output}"


# ----------------------------------------------------------------------------
# OpenSTA check against bad output and bad input
# ----------------------------------------------------------------------------

WARNING = "Warning 1240: x.lib line 91, unknown port direction."
ERROR   = "Error: cannot read file x.lib."

OUTPUTS = {
    "clean":       (0, f"{FINISHED}\n",            False),
    "warning":     (0, f"{WARNING}\n{FINISHED}\n", True),
    "error":       (0, f"{ERROR}\n{FINISHED}\n",   True),
    "exit status": (1, f"{FINISHED}\n",            True),
    "cut short":   (0, "Startpoint: flop\n",       True),
    "empty":       (0, "",                         True),
}


@pytest.mark.parametrize("case", OUTPUTS)
def test_sta_problems_of_output(case):
    returncode, output, failing = OUTPUTS[case]

    assert bool(sta_problems(returncode, output)) is failing


GARBLES = {
    "doubled brace":     (r"^  cell \(tspc_dff_1\) \{$", "  cell (tspc_dff_1) {{"),
    "unclosed library":  (r"^\}\n\Z",                    ""),
    "unknown direction": (r"direction : input;",          "direction : sideways;"),
}


@pytest.mark.parametrize("case", GARBLES)
def test_sta_check_fails_on_garbled_liberty(tmp_path, case):
    pattern, replacement = GARBLES[case]
    path = garbled(tmp_path, TYPICAL, pattern, replacement, "garbled.lib")

    returncode, output = run_sta(tmp_path, read_commands(kit_liberty(TYPICAL), path))

    assert sta_problems(returncode, output), output


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA 3.1.0 reads an unknown Liberty attribute with no warning")
def test_sta_check_fails_on_unknown_attribute(tmp_path):
    path = garbled(tmp_path, TYPICAL, r"^(    area : .*)$", r"\1\n    made_up_attribute : 3;",
                   "garbled.lib")

    returncode, output = run_sta(tmp_path, read_commands(kit_liberty(TYPICAL), path))

    assert sta_problems(returncode, output), output


def test_sta_check_fails_on_missing_liberty(tmp_path):
    returncode, output = run_sta(tmp_path, read_commands(kit_liberty(TYPICAL), tmp_path / "none.lib"))

    assert sta_problems(returncode, output), output


def test_sta_check_fails_without_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ToolMissing):
        run_sta(tmp_path, read_commands(kit_liberty(TYPICAL)))


# ----------------------------------------------------------------------------
# Yosys dfflibmap
# ----------------------------------------------------------------------------

def mapped_cells(folder, libraries):
    if shutil.which("yosys") is None:
        raise ToolMissing("yosys is not on PATH")

    liberty = " ".join(f"-liberty {path}" for path in libraries)
    script = folder / "map.ys"
    script.write_text("\n".join([
        f"read_verilog {REGISTER}",
        "synth -top register",
        f"dfflibmap {liberty}",
        "opt_clean",
        "write_json mapped.json",
    ]) + "\n")
    run = subprocess.run(["yosys", "-q", "-s", script.name], cwd=folder, env=ENVIRONMENT,
                         capture_output=True, text=True, timeout=120)

    output = run.stdout + run.stderr
    if run.returncode != 0 or COMPLAINT.search(output):
        raise ToolFailed(f"yosys exited with {run.returncode}\n{output}")
    modules = json.loads((folder / "mapped.json").read_text())["modules"]
    return sorted(cell["type"] for cell in modules["register"]["cells"].values())


def assert_kit_flop(cells):
    assert len(cells) == 1, cells
    assert cells[0].startswith("sg13g2_"), cells
    assert not any(OURS.match(cell) for cell in cells), cells


def without_dont_use(folder, corner):
    text = re.sub(r"^\s*dont_use\s*:\s*true\s*;\s*\n", "", our_liberty(corner).read_text(), flags=re.MULTILINE)
    assert "dont_use" not in text
    path = folder / f"plain_{corner}.lib"
    path.write_text(text)
    return path


def with_dont_use(folder, corner):
    text, count = re.subn(r"^(  cell \(\w+\) \{)$", r"\1\n    dont_use : true;", our_liberty(corner).read_text(),
                          flags=re.MULTILINE)
    assert count >= 2, f"fewer than two cells in {our_liberty(corner)}"
    path = folder / f"dont_use_{corner}.lib"
    path.write_text(text)
    return path


def in_order(order, kit, ours):
    return [kit, ours] if order == "kit first" else [ours, kit]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("corner", CORNERS)
def test_dfflibmap_maps_register_onto_kit(tmp_path, corner, order):
    cells = mapped_cells(tmp_path, in_order(order, kit_liberty(corner), our_liberty(corner)))

    assert_kit_flop(cells)


# ----------------------------------------------------------------------------
# dfflibmap on edited copies of our Liberty
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_dfflibmap_picks_ours_without_dont_use(tmp_path, order):
    ours = without_dont_use(tmp_path, TYPICAL)

    cells = mapped_cells(tmp_path, in_order(order, kit_liberty(TYPICAL), ours))

    assert cells == ["tspc_dff_1"]
    with pytest.raises(AssertionError):
        assert_kit_flop(cells)


@pytest.mark.parametrize("order", ORDERS)
def test_dfflibmap_picks_kit_with_dont_use(tmp_path, order):
    ours = with_dont_use(tmp_path, TYPICAL)

    cells = mapped_cells(tmp_path, in_order(order, kit_liberty(TYPICAL), ours))

    assert_kit_flop(cells)


@pytest.mark.parametrize("cells", [[], ["sg13g2_dfrbpq_1", "sg13g2_dfrbpq_1"], ["tspc_dff_1"],
                                   ["presc23_1"], ["$_DFF_P_"]])
def test_kit_flop_check_refuses(cells):
    with pytest.raises(AssertionError):
        assert_kit_flop(cells)


# ----------------------------------------------------------------------------
# dfflibmap check against bad input
# ----------------------------------------------------------------------------

def test_dfflibmap_check_fails_on_garbled_liberty(tmp_path):
    path = garbled(tmp_path, TYPICAL, r"^\}\n\Z", "", "garbled.lib")

    with pytest.raises(ToolFailed):
        mapped_cells(tmp_path, [kit_liberty(TYPICAL), path])


def test_dfflibmap_check_fails_on_missing_liberty(tmp_path):
    with pytest.raises(ToolFailed):
        mapped_cells(tmp_path, [kit_liberty(TYPICAL), tmp_path / "none.lib"])


def test_dfflibmap_check_fails_without_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ToolMissing):
        mapped_cells(tmp_path, [kit_liberty(TYPICAL), our_liberty(TYPICAL)])
