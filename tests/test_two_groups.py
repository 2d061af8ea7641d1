# ----------------------------------------------------------------------------
# test_two_groups.py
# Liberty and Verilog of a cell with two ff groups
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from characterise import bench, liberty, verilog
from characterise.library import CLOCK_SLEW_SHARES, LOADS_PF, cell_from, clk_index, read_corners
from generator import definition
from test_views import grid, point

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "definitions"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

MAX_TRANSITION = 0.285
ENVIRONMENT    = dict(os.environ, PDK="ihp-sg13g2")


def form():
    return cell_from(definition.read("presc23_form", CASES))


def result(cell):
    return {
        "cell":       cell,
        "points":     [[point(row, column) for column in range(len(LOADS_PF))] for row in range(5)],
        "leakage":    [(bench.when(cell, state), (k + 1) * 1e-6) for k, state in enumerate(bench.leakage_states(cell))],
        "area":       63.2,
        "clk_cap":    3.5e-15,
        "data_cap":   {"MC": 2.5e-15},
        "pulse_high": [100.0, 120.0, 140.0],
        "pulse_low":  [90.0, 110.0, 130.0],
        "setup":      {"MC": {"rise": grid(3, 3, 40.0), "fall": grid(3, 3, 30.0)}},
        "hold":       {"MC": {"rise": grid(3, 3, -20.0), "fall": grid(3, 3, -10.0)}},
        "min_period": 260.0,
    }


@pytest.fixture
def library(tmp_path):
    cell = form()
    path = tmp_path / "form.lib"
    liberty.write(path, read_corners()[0], {cell.name: result(cell)}, clk_index(MAX_TRANSITION),
                  clk_index(MAX_TRANSITION, CLOCK_SLEW_SHARES), MAX_TRANSITION, "test")
    return path


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_groups_in_the_order_of_the_definition(library):
    text = library.read_text()
    first = text.index("ff (IQ1, IQN1)")
    second = text.index("ff (IQ2, IQN2)")

    assert first < second
    assert 'next_state : "!(IQ1 | (MC & Q))";' in text[first:second]
    assert 'next_state : "IQ1";' in text[second:text.index("pin (", second)]
    assert 'function : "IQ2";' in text


def test_mc_constraints_carry_the_state(library):
    text = library.read_text()
    body = text[text.index("pin (MC)"):text.index("pin (Q)")]

    assert body.count('when : "Q";') == 2
    assert body.count("sdf_cond : \"Q == 1'b1\";") == 2


def test_opensta_reads_the_form_beside_the_kit(library, tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{KIT_LIB}}}\nread_liberty {{{library}}}\nputs done\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script.name],
                         cwd=tmp_path, env=ENVIRONMENT, capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr

    assert run.returncode == 0 and "done" in output.splitlines(), output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


# ----------------------------------------------------------------------------
# Verilog model
# ----------------------------------------------------------------------------

BENCH = """\
`timescale 1ns / 1ps
module bench;
    reg CLK = 0, MC = 0;
    wire Q;
    integer edges = 0, last = 0;
    presc23_form divider (.CLK(CLK), .MC(MC), .Q(Q));
    always #1 CLK = !CLK;
    always @(posedge CLK) edges = edges + 1;
    always @(posedge Q) begin
        if (edges > 8 && edges < 40 || edges > 48) $display("period %0d mc %0d", edges - last, MC);
        last = edges;
    end
    initial begin
        #80 MC = 1;
        #120 $finish;
    end
endmodule
"""


def test_model_divides_by_two_then_three(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    cell = form()
    model = tmp_path / "presc23_form.v"
    verilog.write(model, cell, "lib/form.lib", result(cell))
    (tmp_path / "bench.v").write_text(BENCH)

    built = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", model.name],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    periods = re.findall(r"period (\d+) mc (\d)", run.stdout)

    assert {period for period, mc in periods if mc == "0"} == {"2"}, run.stdout
    assert {period for period, mc in periods if mc == "1"} == {"3"}, run.stdout
    assert "$setuphold(posedge CLK &&& Q, MC," in model.read_text()
