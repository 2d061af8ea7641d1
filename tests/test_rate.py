# ----------------------------------------------------------------------------
# test_rate.py
# Rate decks and their reduction, on synthetic runs
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from benches import rate

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "benches" / "rate.py"

VDD  = 1.2
RAMP = 10e-12

# Top of a synthetic band that never ends
UNBOUNDED = 1e30

FMAX = rate.SEARCHES["fmax"]
FMIN = rate.SEARCHES["fmin"]

# Last bracket of each search, as a ratio of its two ends
FMAX_BRACKET = (FMAX.far / FMAX.near) ** (1 / 2 ** rate.STEPS)
FMIN_BRACKET = (FMIN.near / FMIN.far) ** (1 / 2 ** rate.STEPS)


def synthetic(name, frames, kind):
    """A bench of the given kind over frames given as (name, modulus, states)."""
    built = []
    for frame, modulus, states in frames:
        divider = rate.Divider(cell=f"synthetic_{frame}", netlist="", states=((),) * states,
                               moduli=((None, modulus),), watch=("synthetic",))
        built.append(rate.Frame(frame, divider, None, modulus))
    return rate.Bench(name, kind, tuple(built), "synthetic", "Synthetic")


# ----------------------------------------------------------------------------
# Synthetic cells
# ----------------------------------------------------------------------------

# Each frame is made of ideal sources: CLK rises at (k + 1) periods, as at the
# cell's pin in the decks, and Q is a PWL chosen by the rate and the start
# state. Every corner is a breakpoint, so crossings fall on linear ramps and
# are read exactly.

def edges_of(pattern, modulus, origin, cycles):
    """Q edges as (CLK edge, level) for a divide-by-modulus from origin."""
    if pattern == "stalled":
        return []
    if pattern == "by1":
        return [edge for k in range(cycles) for edge in ((k, 1), (k + 0.5, 0))]
    return [(k, 1 if (k + origin) % modulus == 0 else 0) for k in range(cycles)
            if (k + origin) % modulus in (0, 1)]


def q_source(name, f, pattern, modulus, origin, rise, fall, high, low):
    cycles = rate.SETTLE + rate.JUDGED + rate.EXTRA
    points = [f"0 {{{low} * vdd}}"]
    for edge, level in edges_of(pattern, modulus, origin, cycles):
        delay = rise if level else fall
        start = f"{edge + 1} * period_{f} + {delay}"
        before, after = (low, high) if level else (high, low)
        points.append(f"{{{start}}} {{{before} * vdd}} {{{start} + {RAMP}}} {{{after} * vdd}}")
    return [f"V{name} {name} 0 PWL(" + points[0]] + [f"+ {point}" for point in points[1:]] + ["+ )"]


def frame_circuit(frame, modulus, origins, inside=(0, UNBOUNDED), outside="by1", rise=40e-12,
                  fall=40e-12, high=1.0, low=0.0, current=0.0, modulus_inside=None, watch=False):
    """Nodes VDD_F, CLK_F, Q_F and WATCH_F of one synthetic frame. Q divides by
    the modulus while the rate is inside the band, and follows outside beyond
    it; with watch, WATCH_F rises there after five cycles."""
    f, F = frame, frame.upper()
    cycles = rate.SETTLE + rate.JUDGED + rate.EXTRA
    clock = ["0 0"] + [f"{{{k} * period_{f}}} 0 {{{k} * period_{f} + {RAMP}}} {{vdd}} "
                       f"{{{k} * period_{f} + period_{f} / 2}} {{vdd}} "
                       f"{{{k} * period_{f} + period_{f} / 2 + {RAMP}}} 0" for k in range(1, cycles + 1)]
    lines = [f".param period_{f} = 1n",
             f".param inside_{f} = {{1 / period_{f} < {inside[0]:g} ? 0 : (1 / period_{f} > {inside[1]:g} ? 0 : 1)}}",
             f"VDD_{F} VDD_{F} 0 {{vdd}}",
             f"IDRAW_{F} VDD_{F} 0 DC {current:g}",
             f"VCLK_{F} CLK_{F} 0 PWL(" + clock[0]] + [f"+ {point}" for point in clock[1:]] + ["+ )"]
    good = modulus_inside or modulus
    for origin in range(origins):
        lines += q_source(f"QGOOD{origin}_{F}", f, "divide", good, origin, rise, fall, high, low)
    lines += q_source(f"QBAD_{F}", f, outside, modulus, 0, rise, fall, high, low)
    choice = f"v(qgood{origins - 1}_{f})"
    for origin in reversed(range(origins - 1)):
        choice = f"(origin == {origin} ? v(qgood{origin}_{f}) : {choice})"
    lines.append(f"BQ_{F} Q_{F} 0 V = inside_{f} > 0.5 ? {choice} : v(qbad_{f})")
    if watch:
        lines.append(f"VWATCH_{F} WATCH_{F} 0 PWL(0 0 {{5 * period_{f}}} 0 {{5 * period_{f} + {RAMP}}} "
                     f"{{1 - inside_{f}}})")
    else:
        lines.append(f"VWATCH_{F} WATCH_{F} 0 0")
    return lines


def run_synthetic(folder, bench, circuits):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["synthetic rate bench", f".param vdd = {VDD}", ".param origin = 0", "VDD VDD 0 {vdd}"]
    for circuit in circuits:
        lines += circuit
    lines += rate.control(bench) + [".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return run.stdout


def step_records(text):
    return [line.split() for line in text.splitlines() if line.startswith("rate_step")]


# ----------------------------------------------------------------------------
# Deck logic on synthetic cells
# ----------------------------------------------------------------------------

def test_fmax_lands_in_last_bracket_of_synthetic_limit(tmp_path):
    bench = synthetic("fmax_synthetic", [("dut", 2, 2)], "fmax")
    limit = 4.3e9
    text = run_synthetic(tmp_path, bench, [frame_circuit("dut", 2, 2, inside=(0, limit))])

    figure = rate.figures(bench, text)["fmax_ghz"] * 1e9

    assert limit / FMAX_BRACKET <= figure <= limit


def test_fmin_lands_in_last_bracket_of_synthetic_limit(tmp_path):
    bench = synthetic("fmin_synthetic", [("dut", 2, 2)], "fmin")
    limit = 1.7e6
    text = run_synthetic(tmp_path, bench, [frame_circuit("dut", 2, 2, inside=(limit, UNBOUNDED))])

    figure = rate.figures(bench, text)["fmin_mhz"] * 1e6

    assert limit <= figure <= limit * FMIN_BRACKET


# Design-review finding R2: fmax the lower, fmin the higher of the moduli
@pytest.mark.parametrize("limits", [(3.1e9, 5.2e9), (5.2e9, 3.1e9)])
def test_fmax_takes_lower_modulus_in_both_orders(tmp_path, limits):
    bench = synthetic("fmax_synthetic", [("mc0", 2, 3), ("mc1", 3, 3)], "fmax")
    circuits = [frame_circuit("mc0", 2, 3, inside=(0, limits[0])),
                frame_circuit("mc1", 3, 3, inside=(0, limits[1]))]
    text = run_synthetic(tmp_path, bench, circuits)

    figure = rate.figures(bench, text)["fmax_ghz"] * 1e9

    assert min(limits) / FMAX_BRACKET <= figure <= min(limits)


@pytest.mark.parametrize("limits", [(0.6e6, 1.9e6), (1.9e6, 0.6e6)])
def test_fmin_takes_higher_modulus_in_both_orders(tmp_path, limits):
    bench = synthetic("fmin_synthetic", [("mc0", 2, 3), ("mc1", 3, 3)], "fmin")
    circuits = [frame_circuit("mc0", 2, 3, inside=(limits[0], UNBOUNDED)),
                frame_circuit("mc1", 3, 3, inside=(limits[1], UNBOUNDED))]
    text = run_synthetic(tmp_path, bench, circuits)

    figure = rate.figures(bench, text)["fmin_mhz"] * 1e6

    assert max(limits) <= figure <= max(limits) * FMIN_BRACKET


# A watch that ends a run fails it, and the search goes on past it
def test_watch_ends_run_as_failing(tmp_path):
    bench = synthetic("fmin_synthetic", [("dut", 2, 2)], "fmin")
    limit = 2.9e6
    text = run_synthetic(tmp_path, bench, [frame_circuit("dut", 2, 2, inside=(limit, UNBOUNDED),
                                                         outside="divide", watch=True)])

    stopped = [record for record in step_records(text) if record[19] == "1"]
    figure = rate.figures(bench, text)["fmin_mhz"] * 1e6

    assert stopped and all(record[17] == "0" and record[15] == "0" for record in stopped)
    assert all(float(record[7]) < limit for record in stopped)
    assert limit <= figure <= limit * FMIN_BRACKET


# Design-review finding R5: a correct divide-by-3 passes from every start state
def test_divide_by_3_passes_from_every_start_state(tmp_path):
    bench = synthetic("fmax_synthetic", [("mc1", 3, 3)], "fmax")
    text = run_synthetic(tmp_path, bench, [frame_circuit("mc1", 3, 3)])

    records = step_records(text)

    assert [record[5] for record in records] == ["0", "1", "2"]
    assert all(record[15] == "1" for record in records)
    assert rate.figures(bench, text)["fmax_ghz"] * 1e9 == pytest.approx(FMAX.far)


@pytest.mark.parametrize("pattern, modulus", [("divide", 3), ("by1", None), ("stalled", None)])
def test_wrong_modulus_fails(tmp_path, pattern, modulus):
    bench = synthetic("fmax_synthetic", [("dut", 2, 1)], "fmax")
    if pattern == "divide":
        circuit = frame_circuit("dut", 2, 1, modulus_inside=modulus)
    else:
        circuit = frame_circuit("dut", 2, 1, inside=(0, 0), outside=pattern)
    text = run_synthetic(tmp_path, bench, [circuit])

    assert all(record[15] == "0" for record in step_records(text))
    with pytest.raises(rate.RateError, match="fails at 250 MHz"):
        rate.figures(bench, text)


# Q must reach 10 % and 90 % of VDD in every output period
@pytest.mark.parametrize("high, low, passes", [
    (0.91, 0.0, True), (0.89, 0.0, False), (1.0, 0.09, True), (1.0, 0.11, False)])
def test_swing_just_inside_and_outside(tmp_path, high, low, passes):
    bench = synthetic("fmax_synthetic", [("dut", 2, 1)], "fmax")
    text = run_synthetic(tmp_path, bench, [frame_circuit("dut", 2, 1, high=high, low=low)])

    first = step_records(text)[0]

    assert first[13] == ("0" if passes else str(rate.JUDGED // 2))
    assert first[15] == ("1" if passes else "0")


# Clock-to-Q is the worse of the rising and falling delays
@pytest.mark.parametrize("rise, fall", [(61e-12, 37e-12), (37e-12, 61e-12)])
def test_measure_takes_worse_delay_in_both_orders(tmp_path, rise, fall):
    bench = synthetic("kit_div2", [("kit", 2, 1)], "kit")
    current = 2e-6
    text = run_synthetic(tmp_path, bench, [frame_circuit("kit", 2, 1, rise=rise, fall=fall,
                                                         current=current)])

    found = rate.figures(bench, text)

    assert found["tcq_ps"] == pytest.approx(max(rise, fall) * 1e12, abs=0.05)
    # A constant draw of I from VDD costs I VDD / f a cycle
    assert found["energy_fj"] == pytest.approx(current * VDD / rate.COMPARE * 1e15, rel=1e-3)


def test_comparison_ratios_of_synthetic_pair(tmp_path):
    bench = rate.benches()["cmp_tspc_div2_1"]
    bench = replace(bench, frames=tuple(replace(frame, divider=replace(frame.divider, states=((),)))
                                        for frame in bench.frames))
    circuits = [frame_circuit("cell", 2, 1, inside=(0, 6e9), rise=30e-12, fall=45e-12, current=1e-6),
                frame_circuit("kit", 2, 1, inside=(0, 2e9), rise=90e-12, fall=70e-12, current=4e-6)]
    text = run_synthetic(tmp_path, bench, circuits)

    found = rate.figures(bench, text)

    assert found["tcq_ratio"] == pytest.approx(45 / 90, abs=0.002)
    assert found["energy_ratio"] == pytest.approx(1 / 4, rel=1e-3)
    assert found["fmax_ratio"] == pytest.approx(3, rel=2 * (FMAX_BRACKET - 1))


# ----------------------------------------------------------------------------
# Reduction of logs
# ----------------------------------------------------------------------------

def replay(bench, limits, far_end=None):
    """Log lines of a search in which frame F passes below (fmax) or above
    (fmin) limits[F], written as the deck writes them."""
    search = bench.search
    lines = [f"rate_search {bench.name}"]
    state = {frame.name: dict(rate=search.far, passing=search.near, failing=search.far, active=True)
             for frame in bench.frames}
    for step in range(rate.STEPS + 2):
        for frame in bench.frames:
            now = state[frame.name]
            if not now["active"]:
                continue
            limit = limits[frame.name]
            passes = now["rate"] <= limit if bench.kind != "fmin" else now["rate"] >= limit
            ones = rate.JUDGED // frame.modulus + 1 if passes else 0
            for origin in range(bench.origins):
                lines.append(f"rate_step {frame.name} step {step} origin {origin} rate {now['rate']:.6g} "
                             f"ones {ones} spacing 0 swing 0 passes {int(passes)} complete 1 watched 0")
            if step == 0:
                now["active"] = not passes
                now["rate"] = search.near
                continue
            if step == 1 and not passes:
                now["active"] = False
                continue
            if step >= 2:
                now["passing" if passes else "failing"] = now["rate"]
            now["rate"] = math.sqrt(now["passing"] * now["failing"])
    return lines


def measure_line(frame, rise, fall, energy, compare=rate.COMPARE, passes=1):
    ones = rate.JUDGED // 2 + 1 if passes else 0
    return (f"rate_measure {frame} rate {compare:g} ones {ones} spacing 0 swing 0 passes {passes} "
            f"complete 1 rise_ps {rise} rises 12 fall_ps {fall} falls 12 energy_fj {energy}")


PRESCALER = synthetic("fmax_prescaler", [("mc0", 2, 3), ("mc1", 3, 3)], "fmax")
PRESCALER_FMIN = synthetic("fmin_prescaler", [("mc0", 2, 3), ("mc1", 3, 3)], "fmin")


@pytest.mark.parametrize("limits", [(3.3e9, 4.8e9), (4.8e9, 3.3e9)])
def test_reduction_fmax_is_lowest_over_frames(limits):
    text = "\n".join(replay(PRESCALER, dict(zip(("mc0", "mc1"), limits))))

    figure = rate.figures(PRESCALER, text)["fmax_ghz"] * 1e9

    assert min(limits) / FMAX_BRACKET <= figure <= min(limits)


@pytest.mark.parametrize("limits", [(0.9e6, 2.6e6), (2.6e6, 0.9e6)])
def test_reduction_fmin_is_highest_over_frames(limits):
    text = "\n".join(replay(PRESCALER_FMIN, dict(zip(("mc0", "mc1"), limits))))

    figure = rate.figures(PRESCALER_FMIN, text)["fmin_mhz"] * 1e6

    assert max(limits) <= figure <= max(limits) * FMIN_BRACKET


def test_reduction_far_end_passing_is_the_figure():
    bench = rate.benches()["fmin_tspc_div2_1"]
    text = "\n".join(replay(bench, {"dut": 0.05e6}))

    assert rate.figures(bench, text) == {"fmin_mhz": pytest.approx(0.1)}


def test_reduction_near_end_failing_leaves_no_figure():
    bench = rate.benches()["fmax_tspc_div2_1"]
    text = "\n".join(replay(bench, {"dut": 0.1e9}))

    with pytest.raises(rate.RateError, match="fails at 250 MHz"):
        rate.figures(bench, text)


def good_log():
    return replay(rate.benches()["fmax_tspc_dff_1"], {"dut": 4.4e9})


def test_reduction_of_good_log():
    figure = rate.figures(rate.benches()["fmax_tspc_dff_1"], "\n".join(good_log()))["fmax_ghz"]

    assert 4.4 / FMAX_BRACKET <= figure <= 4.4


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + lines[6:], "where step|runs"),
    (lambda lines: lines[:-1], "1 of 2 runs"),
    (lambda lines: lines + [lines[-1]], "after the search ended"),
    (lambda lines: [line.replace("ones 13", "ones 1e") for line in lines], "not a number"),
    (lambda lines: lines[:4] + [lines[4].replace("swing 0", "swing")] + lines[5:], "garbled"),
    (lambda lines: lines[:4] + [lines[4].replace("complete 1", "complete 0")] + lines[5:], "stopped"),
    (lambda lines: lines[:4] + [lines[4].replace("watched 0", "watched 1")] + lines[5:], "stopped"),
    (lambda lines: lines[:4] + [lines[4].replace("complete 1 watched 0", "complete 0 watched 1")]
     + lines[5:], "watch ended passes"),
    (lambda lines: [line.replace("passes 1", "passes 0") for line in lines], "does not follow"),
    (lambda lines: [line.replace(" dut ", " other ") for line in lines], "garbled"),
    (lambda lines: lines[1:], "no rate_search"),
    (lambda lines: [lines[0]] + [line.replace("rate 2e+09", "rate 2.1e+09") for line in lines[1:]],
     "the search's rate"),
    (lambda lines: [], "no rate_search"),
])
def test_reduction_refuses_damaged_log(change, message):
    bench = rate.benches()["fmax_tspc_dff_1"]
    text = "\n".join(change(good_log()))

    with pytest.raises(rate.RateError, match=message):
        rate.figures(bench, text)


@pytest.mark.parametrize("rise, fall", [(48.0, 31.5), (31.5, 48.0)])
def test_reduction_kit_takes_worse_delay_in_both_orders(rise, fall):
    bench = rate.benches()["kit_div2"]
    lines = replay(bench, {"kit": 2.1e9}) + [measure_line("kit", rise, fall, 12.5)]

    found = rate.figures(bench, "\n".join(lines))

    assert found["tcq_ps"] == 48.0
    assert found["energy_fj"] == 12.5


@pytest.mark.parametrize("damage, message", [
    (lambda line: None, "no rate_measure"),
    (lambda line: line.replace("passes 1", "passes 0").replace("ones 13", "ones 0"), "does not divide"),
    (lambda line: line.replace(f"rate {rate.COMPARE:g}", "rate 2e+09"), "not 1e\\+09"),
    (lambda line: line.replace("energy_fj 12.5", "energy_fj"), "garbled"),
    (lambda line: line.replace("rises 12", "rises 0"), "0 rising"),
    (lambda line: line.replace("fall_ps 31.5", "fall_ps -3"), "fall_ps"),
])
def test_reduction_refuses_damaged_measurement(damage, message):
    bench = rate.benches()["kit_div2"]
    line = damage(measure_line("kit", 48.0, 31.5, 12.5))
    lines = replay(bench, {"kit": 2.1e9}) + ([line] if line else [])

    with pytest.raises(rate.RateError, match=message):
        rate.figures(bench, "\n".join(lines))


def test_reduction_comparison_ratios():
    bench = rate.benches()["cmp_tspc_div2_1"]
    lines = replay(bench, {"cell": 6.0e9, "kit": 2.0e9})
    lines += [measure_line("cell", 30.0, 45.0, 3.0), measure_line("kit", 90.0, 70.0, 12.0)]

    found = rate.figures(bench, "\n".join(lines))

    kit_width = rate.lef_width(rate.KIT_LEF, rate.KIT)
    cell_width = rate.lef_width(ROOT / "lef" / "tspc_div2_1.lef", "tspc_div2_1")
    assert found["tcq_ratio"] == pytest.approx(0.5)
    assert found["energy_ratio"] == pytest.approx(0.25)
    assert found["area_ratio"] == pytest.approx((cell_width + 0.48) / (kit_width + 0.48))
    assert found["fmax_ratio"] == pytest.approx(found["fmax_ghz"] / (rate.searched(
        bench, rate.read_log(bench, "\n".join(lines))[0])["kit"] / 1e9))


def test_command_prints_figures_and_fails_on_missing_log(tmp_path):
    (tmp_path / "good").mkdir()
    (tmp_path / "good" / "run.log").write_text("\n".join(good_log()) + "\n")
    good = subprocess.run([sys.executable, str(TOOL), "reduce", "fmax_tspc_dff_1", "--folder",
                           str(tmp_path / "good")], capture_output=True, text=True, timeout=60)
    missing = subprocess.run([sys.executable, str(TOOL), "reduce", "fmax_tspc_dff_1", "--folder",
                              str(tmp_path / "none")], capture_output=True, text=True, timeout=60)
    unknown = subprocess.run([sys.executable, str(TOOL), "reduce", "fmax_nothing", "--folder",
                              str(tmp_path / "good")], capture_output=True, text=True, timeout=60)

    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("fmax_ghz = ")
    assert missing.returncode == 1 and missing.stdout == ""
    assert unknown.returncode == 1 and unknown.stdout == ""


# Design-review finding R5 on the real deck: presc23_1 starts from every
# state that one CLK edge can leave it in, in both moduli
def test_presc23_fmax_starts_from_every_reachable_state():
    divider = rate.DIVIDERS["presc23_1"]
    high = {"0": 0, "vdd": 1}
    started = {(high[dict(state)["s1"]], 1 - high[dict(state)["qb"]]) for state in divider.states}

    def following(s1, s2, mc):
        return int(not (s1 or (mc and s2))), s1

    reachable = {following(s1, s2, mc) for s1 in (0, 1) for s2 in (0, 1) for mc in (0, 1)}
    bench = rate.benches()["fmax_presc23_1"]
    deck = (ROOT / "benches" / "fmax_presc23_1.sp").read_text()

    assert started == reachable and len(divider.states) == 3
    assert [(frame.tie, frame.modulus) for frame in bench.frames] == [(0, 2), (1, 3)]
    assert "let origins    = 3" in deck


# ----------------------------------------------------------------------------
# Decks and areas
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(rate.benches()))
def test_committed_deck_is_the_written_one(name):
    committed = ROOT / "benches" / f"{name}.sp"

    assert committed.read_text() == rate.deck(rate.benches()[name])


def test_lef_width_refuses_missing_macro(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO other\n  SIZE 1 BY 3.78 ;\nEND other\n")

    with pytest.raises(rate.RateError, match="no SIZE of cell"):
        rate.lef_width(path, "cell")


# The area rule against the drawn bounding boxes, as signoff measures area
@pytest.mark.parametrize("cell", ["kit", "tspc_dff_1", "tspc_div2_1", "tspc_nanddff_1", "presc23_1"])
def test_box_area_is_bounding_box(cell):
    layout = db.Layout()
    if cell == "kit":
        layout.read(str(rate.KIT_LEF.parent.parent / "gds" / "sg13g2_stdcell.gds"))
        box = layout.cell(rate.KIT).bbox()
        width = rate.lef_width(rate.KIT_LEF, rate.KIT)
    else:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        assert gds.exists(), f"{gds} is missing: run make gds first"
        layout.read(str(gds))
        box = layout.top_cell().bbox()
        width = rate.lef_width(ROOT / "lef" / f"{cell}.lef", cell)

    assert box.width() * box.height() * layout.dbu ** 2 == pytest.approx(rate.box_area(width), abs=1e-6)
