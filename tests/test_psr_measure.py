# ----------------------------------------------------------------------------
# test_psr_measure.py: supply rejection measure of the psr bench
# ----------------------------------------------------------------------------
# The measure between "* rejection measure begin" and "* rejection measure
# end" in benches/psr.sp is spliced into two outputs whose gains from the
# supply are known, and run in ngspice.

import pytest

from spliced import CASES, measure_block, run_deck


def run_rejection(tmp_path, circuit, stop="10meg"):
    return run_deck(tmp_path, "rejection.sp",
                    circuit + f"\n.control\nac dec 20 10 {stop}\n"
                    + measure_block("psr.sp", "rejection")
                    + "print psr_10k_db psr09_10k_db\n.endc\n.end\n")


def test_known_rejection(tmp_path):
    result, values = run_rejection(tmp_path, (CASES / "psr_gains.sp").read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["psr_10k_db"] == pytest.approx(50.0, abs=0.01)
    assert values["psr09_10k_db"] == pytest.approx(40.0, abs=0.01)


def test_outputs_not_swapped(tmp_path):
    circuit = (CASES / "psr_gains.sp").read_text().replace("3.16227766e-3", "1e-3")
    _, values = run_rejection(tmp_path, circuit)
    assert values["psr_10k_db"] == pytest.approx(60.0, abs=0.01)
    assert values["psr09_10k_db"] == pytest.approx(40.0, abs=0.01)


def test_missing_output_fails(tmp_path):
    circuit = (CASES / "psr_gains.sp").read_text().replace("evref9 vref09", "evref9 vout09")
    result, values = run_rejection(tmp_path, circuit)
    assert result.returncode != 0
    assert "psr09_10k_db" not in values


def test_sweep_short_of_10k_fails(tmp_path):
    result, values = run_rejection(tmp_path, (CASES / "psr_gains.sp").read_text(), stop="5k")
    assert result.returncode != 0
    assert "psr_10k_db" not in values
