# ----------------------------------------------------------------------------
# test_bench_judgement.py
# Slope and held-Q bench judgements on drawn waveforms
# ----------------------------------------------------------------------------

# Each bench runs as written, with its cells replaced by subcircuits that
# drive Q from a piecewise-linear waveform and ignore CLK. A waveform that
# passes gives the top of the slope window, 2000 ps, and one that fails
# gives the bottom, 50 ps, because the search stops after those two steps.

import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VDD     = 1.2

PINS = {
    "presc23_1":      ["CLK", "MC", "Q", "VDD", "VSS"],
    "tspc_nanddff_1": ["CLK", "A", "B", "Q", "VDD", "VSS"],
}


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def dividing(modulus, phase, cycles=40):
    """Q high in one cycle of every modulus, rising in cycle phase."""
    return [(k - phase) % modulus == 0 for k in range(cycles)]


def pattern(cycles=40):
    """Q of a flip-flop whose data follows 0,0,1,1 through an inversion."""
    return [k % 4 in (0, 1) for k in range(cycles)]


def waveform(levels, period, pulses=(), high=1.0, low=0.0):
    """PWL points for Q, moving 0.2 periods after each rising CLK ramp opens.

    Cycle k opens at (k + 1) periods. pulses holds (cycle, fraction of VDD)
    pairs: a triangle towards the other rail in that cycle.
    """
    delay, ramp = 0.2 * period, 0.04 * period
    width       = 0.2 * period
    value       = {True: high * VDD, False: low * VDD}
    bumps       = dict(pulses)
    points      = [(0.0, value[levels[0]])]
    for k in range(1, len(levels)):
        opening = (k + 1) * period
        before, after = value[levels[k - 1]], value[levels[k]]
        points += [(opening + delay, before), (opening + delay + ramp, after)]
        if k in bumps:
            towards = -1 if levels[k] else 1
            start   = opening + delay + 2 * ramp
            points += [(start, after), (start + width / 2, after + towards * bumps[k] * VDD),
                       (start + width, after)]
    return points


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def subcircuit(name, pins, points=None):
    lines = [f".subckt {name} {' '.join(pins)}"]
    for pin in pins:
        if pin not in ("Q", "VDD", "VSS"):
            lines.append(f"C_{pin} {pin} VSS 1f")
    if points is None:
        lines.append("R_Q Q VSS 1meg")
    else:
        pairs = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
        lines.append(f"V_Q Q VSS PWL({pairs})")
    lines.append(".ends")
    return lines


def deck(bench, drawn):
    """The bench with each instance named in drawn driving its own Q."""
    lines  = (BENCHES / bench).read_text().splitlines()
    header = [f".param vdd = {VDD}",
              ".subckt sg13g2_inv_1 Y A VDD VSS", "C_A A VSS 2f", "R_Y Y VSS 1meg", ".ends"]
    for cell, pins in PINS.items():
        header += subcircuit(cell, pins)
    body = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0] in drawn:
            cell = fields[-1]
            name = f"drawn_{fields[0].lower()}"
            header += subcircuit(name, PINS[cell], drawn[fields[0]])
            line = " ".join(fields[:-1] + [name])
        body.append(line)
    return "\n".join([lines[0], *header, *body]) + "\n"


def run(tmp_path, bench, drawn, figure):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "bench.sp").write_text(deck(bench, drawn))
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"^\s*error", result.stdout, re.I | re.M), result.stdout[-2000:]
    found = re.findall(rf"^\s*{figure}\s*=\s*(\S+)", result.stdout, re.M)
    return float(found[-1]) if found else None


# ----------------------------------------------------------------------------
# slope_presc23_1
# ----------------------------------------------------------------------------

PRESC = 10e-9


def presc_slope(tmp_path, by2, by3):
    return run(tmp_path, "slope_presc23_1.sp",
               {"XBY2": waveform(*by2) if isinstance(by2, tuple) else by2,
                "XBY3": waveform(*by3) if isinstance(by3, tuple) else by3}, "clk_slew_ps")


@pytest.mark.parametrize("phase2, phase3", [(0, 0), (1, 1), (0, 2)])
def test_presc_divides_from_every_start_state(tmp_path, phase2, phase3):
    figure = presc_slope(tmp_path, (dividing(2, phase2), PRESC), (dividing(3, phase3), PRESC))

    assert figure == 2000


def test_presc_by3_copy_dividing_by_2_fails(tmp_path):
    figure = presc_slope(tmp_path, (dividing(2, 0), PRESC), (dividing(2, 1), PRESC))

    assert figure == 50


def test_presc_missing_output_period_fails(tmp_path):
    levels = dividing(2, 0)
    levels[20] = False

    assert presc_slope(tmp_path, (levels, PRESC), (dividing(3, 0), PRESC)) == 50


def test_presc_uneven_spacing_fails(tmp_path):
    # Twelve rises in the judged cycles, one pair of them 3 cycles apart
    levels = dividing(2, 0)[:14] + dividing(2, 1)[14:]

    assert presc_slope(tmp_path, (levels, PRESC), (dividing(3, 0), PRESC)) == 50


def test_presc_two_crossings_in_one_cycle_fail(tmp_path):
    by2 = (dividing(2, 0), PRESC, [(16, 0.6)])

    assert presc_slope(tmp_path, by2, (dividing(3, 0), PRESC)) == 50


def test_presc_extra_crossing_fails(tmp_path):
    by2 = (dividing(2, 0), PRESC, [(15, 0.6)])

    assert presc_slope(tmp_path, by2, (dividing(3, 0), PRESC)) == 50


@pytest.mark.parametrize("high, expected", [(0.79, 50), (0.81, 2000)])
def test_presc_high_rail(tmp_path, high, expected):
    by3 = (dividing(3, 1), PRESC, (), high)

    assert presc_slope(tmp_path, (dividing(2, 0), PRESC), by3) == expected


@pytest.mark.parametrize("low, expected", [(0.21, 50), (0.19, 2000)])
def test_presc_low_rail(tmp_path, low, expected):
    by2 = (dividing(2, 1), PRESC, (), 1.0, low)

    assert presc_slope(tmp_path, by2, (dividing(3, 0), PRESC)) == expected


@pytest.mark.parametrize("height, expected", [(0.21, 50), (0.19, 2000)])
def test_presc_held_pulse(tmp_path, height, expected):
    # Held cycles are two after each rise: 2, 5, 8, ... for phase 0
    by3 = (dividing(3, 0), PRESC, [(20, height)])

    assert presc_slope(tmp_path, (dividing(2, 0), PRESC), by3) == expected


def test_presc_pulse_outside_held_cycle_is_not_held(tmp_path):
    # A pulse in the falling cycle is not judged as held
    by3 = (dividing(3, 0), PRESC, [(19, 0.3)])

    assert presc_slope(tmp_path, (dividing(2, 0), PRESC), by3) == 2000


@pytest.mark.parametrize("level", [False, True])
def test_presc_stuck_q_fails(tmp_path, level):
    stuck = ([level] * 40, PRESC)

    assert presc_slope(tmp_path, (dividing(2, 0), PRESC), stuck) == 50
    assert presc_slope(tmp_path / "by2", stuck, (dividing(3, 0), PRESC)) == 50


# ----------------------------------------------------------------------------
# held_q_presc23_1
# ----------------------------------------------------------------------------

FAST, SLOW = 500e-12, 1e-9


def presc_held(tmp_path, fast, slow):
    return run(tmp_path, "held_q_presc23_1.sp",
               {"XFAST": waveform(*fast), "XSLOW": waveform(*slow)}, "held_excursion_pct")


@pytest.mark.parametrize("phase", [0, 1, 2])
def test_presc_held_reads_pulse_from_every_start_state(tmp_path, phase):
    held = 2 + phase + 3 * 3
    figure = presc_held(tmp_path, (dividing(3, phase), FAST, [(held, 0.12)]),
                        (dividing(3, phase), SLOW))

    assert figure == pytest.approx(12, abs=0.05)


@pytest.mark.parametrize("fast, slow", [(0.10, 0.15), (0.15, 0.10)])
def test_presc_held_takes_larger_clock(tmp_path, fast, slow):
    figure = presc_held(tmp_path, (dividing(3, 0), FAST, [(11, fast)]),
                        (dividing(3, 0), SLOW, [(14, slow)]))

    assert figure == pytest.approx(15, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.08, 0.12), (0.12, 0.08)])
def test_presc_held_takes_larger_cycle(tmp_path, first, second):
    figure = presc_held(tmp_path, (dividing(3, 0), FAST),
                        (dividing(3, 0), SLOW, [(8, first), (14, second)]))

    assert figure == pytest.approx(12, abs=0.05)


def test_presc_held_without_division_prints_nothing(tmp_path):
    figure = presc_held(tmp_path, (dividing(3, 0), FAST), (dividing(2, 0), SLOW))

    assert figure is None


def test_presc_held_with_stuck_q_prints_nothing(tmp_path):
    figure = presc_held(tmp_path, ([False] * 40, FAST), (dividing(3, 0), SLOW))

    assert figure is None


# ----------------------------------------------------------------------------
# held_q_tspc_nanddff_1
# ----------------------------------------------------------------------------

def nanddff_held(tmp_path, fast, slow):
    return run(tmp_path, "held_q_tspc_nanddff_1.sp",
               {"XFAST": waveform(*fast), "XSLOW": waveform(*slow)}, "held_excursion_pct")


@pytest.mark.parametrize("fast, slow", [(0.10, 0.15), (0.15, 0.10)])
def test_nanddff_held_takes_larger_clock(tmp_path, fast, slow):
    # Cycle 5 holds a 1 and cycle 7 a 0
    figure = nanddff_held(tmp_path, (pattern(), FAST, [(5, fast)]), (pattern(), SLOW, [(7, slow)]))

    assert figure == pytest.approx(15, abs=0.05)


def test_nanddff_held_ignores_settling_cycles(tmp_path):
    figure = nanddff_held(tmp_path, (pattern(), FAST, [(1, 0.5)]), (pattern(), SLOW, [(3, 0.5)]))

    assert figure == pytest.approx(0, abs=0.05)


def test_nanddff_held_with_uninverted_q_fails(tmp_path):
    uninverted = [not level for level in pattern()]
    figure = nanddff_held(tmp_path, (uninverted, FAST), (pattern(), SLOW))

    assert figure > 20


# ----------------------------------------------------------------------------
# slope_tspc_nanddff_1
# ----------------------------------------------------------------------------

DFF = 10e-9


def toggling(phase=0, cycles=40):
    return [(k + phase) % 2 == 0 for k in range(cycles)]


def nanddff_slope(tmp_path, loop_a, loop_b, held):
    return run(tmp_path, "slope_tspc_nanddff_1.sp",
               {"XLOOP_A": waveform(*loop_a), "XLOOP_B": waveform(*loop_b),
                "XHELD": waveform(*held)}, "clk_slew_ps")


def test_nanddff_slope_passes_right_waveforms(tmp_path):
    figure = nanddff_slope(tmp_path, (toggling(0), DFF), (toggling(1), DFF), (pattern(), DFF))

    assert figure == 2000


@pytest.mark.parametrize("stuck", ["a", "b"])
def test_nanddff_slope_judges_both_loops(tmp_path, stuck):
    loops = {"a": (toggling(0), DFF), "b": (toggling(1), DFF)}
    loops[stuck] = ([True] * 40, DFF)

    assert nanddff_slope(tmp_path, loops["a"], loops["b"], (pattern(), DFF)) == 50


@pytest.mark.parametrize("height, expected", [(0.21, 50), (0.19, 2000)])
def test_nanddff_slope_held_pulse(tmp_path, height, expected):
    held = (pattern(), DFF, [(13, height)])

    assert nanddff_slope(tmp_path, (toggling(0), DFF), (toggling(1), DFF), held) == expected


@pytest.mark.parametrize("height, expected", [(0.21, 50), (0.19, 2000)])
def test_nanddff_slope_toggle_moving_back(tmp_path, height, expected):
    loop = (toggling(0), DFF, [(12, height)])

    assert nanddff_slope(tmp_path, loop, (toggling(1), DFF), (pattern(), DFF)) == expected
