# ----------------------------------------------------------------------------
# ngspice.py
# Batch ngspice runs and their measurement lines
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from characterise.library import ROOT

KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# Same solver settings as the decks of signoff's models checks
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"

# Every figure a deck reports is echoed on a line of its own
TAG = "char:"

FAILURES = (
    "timestep too small",
    "singular matrix",
    "no convergence",
    "simulation(s) aborted",
    "error:",
    "fatal",
)

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RunError(Exception):
    pass


def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["OMP_NUM_THREADS"] = "1"
    return env


def write_spiceinit(folder):
    # One thread per ngspice process; the kit's file loads the OSDI models
    text = KIT_SPICEINIT.read_text()
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + text)


def header(corner, title, options=OPTIONS):
    lines = [f"* {title}"]
    lines += [line.replace("$PDK_ROOT", environment()["PDK_ROOT"]) for line in corner.corner_lines]
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", options]
    return "\n".join(lines) + "\n"


def run(folder, deck_text, name="run"):
    """Run one deck in its folder; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment()).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise RunError(f"{folder}: ngspice exited with {status}")
    return text


def check_log(text, folder):
    lowered = text.lower()
    for word in FAILURES:
        if word in lowered:
            line = next(l for l in text.splitlines() if word in l.lower())
            raise RunError(f"{folder}: ngspice reported '{line.strip()}'")
    for line in text.splitlines():
        if re.search(r"\bmeas(ure)?\b.*\bfailed\b", line, re.IGNORECASE):
            raise RunError(f"{folder}: a measurement failed: '{line.strip()}'")


def parse(text, folder):
    """The tagged lines of a log as (key, [floats]) in order."""
    check_log(text, folder)
    records = []
    for line in text.splitlines():
        if not line.startswith(TAG):
            continue
        fields = line[len(TAG):].split()
        if not fields:
            raise RunError(f"{folder}: empty measurement line")
        values = []
        for field in fields[1:]:
            if not NUMBER.match(field):
                raise RunError(f"{folder}: garbled measurement line '{line.strip()}'")
            values.append(float(field))
        records.append((fields[0], values))
    return records


def single(records, key, count, folder):
    """The one line under key, with exactly count numbers."""
    found = [values for name, values in records if name == key]
    if len(found) != 1:
        raise RunError(f"{folder}: expected one '{key}' measurement, found {len(found)}")
    if len(found[0]) != count:
        raise RunError(f"{folder}: '{key}' has {len(found[0])} numbers, expected {count}")
    return found[0]


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.exists():
        raise RunError(f"{path} is missing: run signoff extract first")
    return path
