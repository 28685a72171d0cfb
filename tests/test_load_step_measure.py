# ----------------------------------------------------------------------------
# test_load_step_measure.py: settling measure of the load-step bench
# ----------------------------------------------------------------------------
# The measure between "* settle measure begin" and "* settle measure end" in
# benches/load_step.sp is spliced into a piecewise-linear output whose
# settling after each edge is known, and run in ngspice.

import pytest

from spliced import CASES, measure_block, run_deck

FIGURES = "settle_us settle_on_us settle_off_us dip_mv peak_mv"


def run_settle(tmp_path, circuit, stop="30u"):
    return run_deck(tmp_path, "settle.sp",
                    circuit + f"\n.control\ntran 1n {stop} 0 2n\n"
                    + measure_block("load_step.sp", "settle")
                    + f"print {FIGURES}\n.endc\n.end\n")


def case(on_end="10.4u", off_end="20.8u", on_level="0.995", off_level="1.004"):
    text = (CASES / "settle_edges.sp").read_text()
    text = text.replace("10.4u 1", f"{on_end} 1").replace("20.8u 1", f"{off_end} 1")
    return text.replace("10.001u 0.995", f"10.001u {on_level}").replace("20.001u 1.004", f"20.001u {off_level}")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_edges(tmp_path):
    result, values = run_settle(tmp_path, case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["settle_on_us"] == pytest.approx(0.32, abs=0.01)
    assert values["settle_off_us"] == pytest.approx(0.60, abs=0.01)
    assert values["settle_us"] == pytest.approx(0.60, abs=0.01)
    assert values["dip_mv"] == pytest.approx(-5.0, abs=0.05)
    assert values["peak_mv"] == pytest.approx(4.0, abs=0.05)


def test_twice_as_slow(tmp_path):
    _, values = run_settle(tmp_path, case(on_end="10.8u", off_end="21.6u"))
    assert values["settle_on_us"] == pytest.approx(0.64, abs=0.01)
    assert values["settle_off_us"] == pytest.approx(1.20, abs=0.01)
    assert values["settle_us"] == pytest.approx(1.20, abs=0.01)


def test_worse_edge_first(tmp_path):
    # The load-on edge is now the slower one, so the worst must follow it.
    _, values = run_settle(tmp_path, case(on_end="10.8u", off_end="20.4u"))
    assert values["settle_on_us"] == pytest.approx(0.64, abs=0.01)
    assert values["settle_off_us"] == pytest.approx(0.30, abs=0.01)
    assert values["settle_us"] == pytest.approx(0.64, abs=0.01)


def test_edges_in_the_band(tmp_path):
    # Steps smaller than 1 mV settle at once.
    _, values = run_settle(tmp_path, case(on_level="0.9995", off_level="1.0005"))
    assert values["settle_on_us"] == 0
    assert values["settle_off_us"] == 0


# ----------------------------------------------------------------------------
# Missing or bad input
# ----------------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    circuit = case().replace("vref   0", "vout   0")
    result, values = run_settle(tmp_path, circuit)
    assert result.returncode != 0
    assert "settle_us" not in values


def test_short_run_fails(tmp_path):
    result, values = run_settle(tmp_path, case(), stop="25u")
    assert result.returncode != 0
    assert "settle_us" not in values
