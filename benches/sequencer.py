#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequencer.py: sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Command bench. Compiles rtl/sequencer.sv with each testbench under tb/, runs it in vvp, and
prints the figures failures and unknown_outputs, each summed over the runs that print it. Exits
non-zero when a compile or run fails or a figure is missing.

    python3 benches/sequencer.py
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
FIGURES = ["failures", "unknown_outputs"]

# The testbench runs once on the RTL's own counts, and once with each pair of
# second-output counts that moves READY09 away from READY.
RUNS = [
    ("sequencer_tb", "spec_counts", [], ["failures"]),
    ("sequencer_tb", "settle09_30", ["SPEC_COUNTS=0", "N4=120", "N5=30"], ["failures"]),
    ("sequencer_tb", "bypass09_150", ["SPEC_COUNTS=0", "N4=150", "N5=10"], ["failures"]),
    ("sequencer_reset_tb", "reset", [], ["unknown_outputs", "failures"]),
]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Output of a run
# ----------------------------------------------------------------------------

def figure_from(text, name):
    """The count printed once as 'name = N' at the end of a run. Raises BenchError otherwise."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    values = []
    for line in text.splitlines():
        found = pattern.match(line.strip())
        if found:
            values.append(found.group(1).strip())
    if not values:
        raise BenchError(f"no line '{name} = N' in the run's output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the run's output, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def totals(counts):
    """Each figure of FIGURES summed over [(name, count)]. Raises BenchError when one is missing."""
    summed = {}
    for name, count in counts:
        if name not in FIGURES:
            raise BenchError(f"unknown figure '{name}'")
        summed[name] = summed.get(name, 0) + count
    missing = [name for name in FIGURES if name not in summed]
    if missing:
        raise BenchError(f"no run gives {', '.join(missing)}")
    return [(name, summed[name]) for name in FIGURES]


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{' '.join(command)} returned {result.returncode}\n{tail}")
    return result.stdout


def run_bench(top, label, parameters, names, work):
    binary = work / f"{label}.vvp"
    overrides = [f"-P{top}.{parameter}" for parameter in parameters]
    run(["iverilog", "-g2012", *overrides, "-o", str(binary), "-s", top, str(RTL), str(ROOT / "tb" / f"{top}.sv")],
        work / f"{label}_compile.log")
    output = run(["vvp", "-n", str(binary)], work / f"{label}.log")
    return [(name, figure_from(output, name)) for name in names]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sequencer-"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        counts = []
        for top, label, parameters, names in RUNS:
            counts += run_bench(top, label, parameters, names, work)
        figures = totals(counts)
    except BenchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
