# ----------------------------------------------------------------------------
# test_model_bench.py: reading the model bench's block runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TEMPS = [-40.0, 27.0, 85.0]


def block_text(temps=TEMPS, scales=bench.SCALES):
    """wrdata lines as the blocks deck writes them: scale column, then ten values."""
    lines = []
    for temp in temps:
        for scale in scales:
            values = [temp, scale, 24e-6 * scale, 0.70, 1e-6 * scale, 0.62, 1.5e-6 * scale, 0.63,
                      2100.0 + temp, 0.21e-6]
            lines.append(" ".join(f"{value:.9e}" for value in [0.0, *values]))
    return "\n".join(lines) + "\n"


def test_blocks_read_in_columns():
    blocks = bench.read_blocks(block_text(), TEMPS)
    assert blocks["temp"].size == len(TEMPS) * len(bench.SCALES)
    middle = blocks["scale"] == 1.0
    assert np.allclose(blocks["ohms"][middle], [2060.0, 2127.0, 2185.0])
    assert np.allclose(blocks["i_q2"][middle], 1e-6)


def test_blocks_refuse_a_garbled_line():
    lines = block_text().splitlines()
    lines[4] = lines[4].replace("6.300000000e-01", "6.3e-01x")
    with pytest.raises(ValueError, match="not a number"):
        bench.read_blocks("\n".join(lines), TEMPS)


def test_blocks_refuse_a_short_line():
    lines = block_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    with pytest.raises(ValueError, match="columns"):
        bench.read_blocks("\n".join(lines), TEMPS)


def test_blocks_refuse_a_missing_temperature():
    with pytest.raises(ValueError, match="block points"):
        bench.read_blocks(block_text(TEMPS[:2]), TEMPS)
    with pytest.raises(ValueError, match="block points"):
        bench.read_blocks("", TEMPS)


def test_blocks_refuse_a_repeated_temperature():
    text = block_text([-40.0, 27.0, 27.0])
    with pytest.raises(ValueError, match="block points"):
        bench.read_blocks(text, TEMPS)


def test_loop_deck_holds_one_code_and_no_tester_points(tmp_path, monkeypatch):
    # The loop run goes through the trim bench's deck: one sweep at the code asked for, none at the
    # tester temperatures. The run is stopped once the deck is written.
    decks = {}

    def stop(folder, name, text, strict=True):
        decks[name] = text
        raise RuntimeError("deck written")

    monkeypatch.setattr(bench, "run", stop)
    with pytest.raises(RuntimeError, match="deck written"):
        bench.loop_points(tmp_path, "loop_centre", "header.spice", "netlist.spice", 1.8, TEMPS, 5)
    text = decks["loop_centre"]
    assert "alter vt0 dc = 1.8" in text and "alter vt2 dc = 1.8" in text
    assert "alter vt1 dc = 0" in text and "alter vt3 dc = 0" in text
    assert text.count("foreach temp_c -40 27 85") == 1
    assert "tester.dat" not in text
