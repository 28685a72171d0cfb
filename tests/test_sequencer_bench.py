# ----------------------------------------------------------------------------
# test_sequencer_bench.py: counts read from the sequencer's Icarus runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OUTPUT = """FAIL 62735.131 ns [short dip] ready against the model after an input change
sequencer_tb: 97523 checks, 12 failed
failures = 12
sequencer_tb.sv:433: $finish called at 1479171780 (1ps)
"""


def test_known_count():
    assert bench.figure_from(OUTPUT, "failures") == 12


def test_other_name_is_not_read():
    with pytest.raises(bench.BenchError, match="no line 'unknown_outputs = N'"):
        bench.figure_from(OUTPUT, "unknown_outputs")


def test_run_that_stopped_early():
    with pytest.raises(bench.BenchError, match="no line 'failures = N'"):
        bench.figure_from("ERROR: sequencer_tb did not finish\n", "failures")


@pytest.mark.parametrize("text, message", [
    ("failures = x\n", "is not a count"),
    ("failures = -1\n", "is not a count"),
    ("failures = 0\nfailures = 3\n", "2 lines"),
])
def test_garbled_count(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.figure_from(text, "failures")


def test_counts_summed_over_runs():
    counts = [("failures", 3), ("failures", 0), ("unknown_outputs", 2), ("failures", 5)]
    assert bench.totals(counts) == [("failures", 8), ("unknown_outputs", 2)]
    assert bench.totals(list(reversed(counts))) == [("failures", 8), ("unknown_outputs", 2)]


def test_run_without_a_figure():
    with pytest.raises(bench.BenchError, match="no run gives unknown_outputs"):
        bench.totals([("failures", 0), ("failures", 0)])


def test_unknown_figure():
    with pytest.raises(bench.BenchError, match="unknown figure 'failure'"):
        bench.totals([("failures", 0), ("unknown_outputs", 0), ("failure", 1)])


def test_every_run_reads_a_known_figure():
    names = {name for _, _, _, run_names in bench.RUNS for name in run_names}
    assert names == set(bench.FIGURES)
    assert len({label for _, label, _, _ in bench.RUNS}) == len(bench.RUNS)
