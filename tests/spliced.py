# ----------------------------------------------------------------------------
# spliced.py: a bench's measure block run in ngspice on a circuit with a known
# answer
# ----------------------------------------------------------------------------
# A bench marks its measure with "* NAME measure begin" and "* NAME measure
# end". The tests splice that block into a deck of their own, run it, and read
# back every "name = number" line that ngspice prints.

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def measure_block(bench, name):
    """The lines between the measure markers NAME of benches/BENCH."""
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(rf"\* {name} measure begin\n(.*?)\* {name} measure end\n", text, re.S)
    assert match, f"{bench} has no {name} measure block"
    return match.group(1)


def run_deck(tmp_path, filename, text):
    """Runs TEXT as a batch deck; returns the result and the printed values."""
    assert shutil.which("ngspice"), "ngspice is needed to test a bench's measure"
    deck = tmp_path / filename
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    values = {}
    for name, number in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M):
        values[name] = float(number)
    return result, values
