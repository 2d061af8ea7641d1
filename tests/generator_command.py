# ----------------------------------------------------------------------------
# generator_command.py
# The generator's command line, as the tests run it
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
COUNT_LINE = re.compile(r"(pMOS sites|nMOS sites|poly contacts|devices) (\d+)")


def generator(*arguments, timeout=300):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "generator", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=timeout)


def read_counts(stdout):
    counts = {}
    for line in stdout.splitlines():
        match = COUNT_LINE.fullmatch(line.strip())
        assert match, f"unparsed count line: {line!r}"
        assert match.group(1) not in counts, f"count given twice: {line!r}"
        counts[match.group(1)] = int(match.group(2))
    assert set(counts) == {"pMOS sites", "nMOS sites", "poly contacts", "devices"}, stdout
    return counts
