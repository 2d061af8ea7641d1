# ----------------------------------------------------------------------------
# test_slope.py
# Slope figure against transients just inside and outside
# ----------------------------------------------------------------------------

import csv
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
FIXTURE  = ROOT / "tests" / "fixtures" / "slope" / "slope_tspc_div2_1.fast_1p32V_m40C.csv"
LIMITS   = ROOT / "signoff" / "cells.limits.toml"
KIT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS   = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
INIT     = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CELL    = "tspc_div2_1"
PERIOD  = 10e-9
SETTLE  = 8
JUDGED  = 16
STEP    = 10e-12

# Plain transient with the bench's clock and load, no search
DECK = """slope check of {cell} at {slew_ps:.1f} ps
.lib {models} mos_{process}
.temp {temp}
.param vdd = {vdd}
.include {netlist}
.include {stdcells}
VDD VDD 0 {{vdd}}
VCLK CLK 0 PULSE(0 {{vdd}} {period} {ramp} {ramp} {pulse} {period})
XDUT CLK Q VDD 0 {cell}
XLOAD LOAD Q VDD 0 sg13g2_inv_1
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {waveform} v(q)
quit
.endc
.end
"""


def worst_slew():
    with open(FIXTURE, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["row"] == f"slope_{CELL}"]
    assert rows, f"{FIXTURE} holds no slope_{CELL} value"
    row = min(rows, key=lambda row: float(row["value"]))
    corner, temp = row["where"].split(" temp=")
    return float(row["value"]) * 1e-12, corner, float(temp)


def corner_of(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == name)


def transient(folder, slew, corner, temp):
    folder.mkdir()
    shutil.copy(INIT, folder / ".spiceinit")
    ramp = slew / 0.6
    deck = DECK.format(cell=CELL, slew_ps=slew * 1e12, models=MODELS, process=corner["process"],
                       temp=temp, vdd=corner["vdd"], netlist=ROOT / "build" / "extracted" / f"{CELL}.spice",
                       stdcells=STDCELLS, period=PERIOD, ramp=ramp, pulse=PERIOD / 2 - ramp,
                       step=STEP, stop=(SETTLE + JUDGED + 1.1) * PERIOD, waveform=folder / "q.txt")
    (folder / "check.sp").write_text(deck)
    # The kit's .spiceinit finds its OSDI models through PDK_ROOT and PDK
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    points = [line.split() for line in (folder / "q.txt").read_text().splitlines() if line.strip()]
    return [float(point[0]) for point in points], [float(point[1]) for point in points]


def divides(times, values, vdd):
    """Q crosses VDD/2 once in every judged cycle and ends it near a rail."""
    assert times[-1] >= (SETTLE + JUDGED + 1) * PERIOD, "the transient stopped early"
    for k in range(SETTLE, SETTLE + JUDGED):
        opening, closing = (k + 1) * PERIOD, (k + 2) * PERIOD
        window = [value for time, value in zip(times, values) if opening <= time <= closing]
        above = [value > vdd / 2 for value in window]
        crossings = sum(1 for before, after in zip(above, above[1:]) if before != after)
        settled = window[-1] < 0.2 * vdd or window[-1] > 0.8 * vdd
        if crossings != 1 or not settled:
            return False
    return True


# ----------------------------------------------------------------------------
# Worst corner, 0.9 and 1.1 times the figure
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["signoff", "extract", "signoff/cells.toml", CELL], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("scale, expected", [(0.9, True), (1.1, False)])
def test_divides_only_inside_reported_slew(extracted, tmp_path, scale, expected):
    slew, name, temp = worst_slew()
    corner = corner_of(name)

    times, values = transient(tmp_path / f"slew_{scale}", scale * slew, corner, temp)

    assert divides(times, values, corner["vdd"]) is expected
