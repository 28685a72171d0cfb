# ----------------------------------------------------------------------------
# test_load_step_measure.py: settling and crosstalk measures of the load step
# ----------------------------------------------------------------------------
# Each measure between "* NAME measure begin" and "* NAME measure end" in
# benches/load_step.sp is spliced into piecewise-linear outputs whose settling
# after each edge, and whose moves while the other output steps, are known,
# and run in ngspice.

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


def test_move_after_the_window_ignored(tmp_path):
    # A 2 mV move at 35 us, while VREF09 would take its step, lies past t_end.
    circuit = case().replace("20.8u 1 30u 1)", "20.8u 1 30u 1 35u 1 35.1u 1.002 35.2u 1 40u 1)")
    result, values = run_settle(tmp_path, circuit, stop="40u")
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["settle_off_us"] == pytest.approx(0.60, abs=0.01)
    assert values["peak_mv"] == pytest.approx(4.0, abs=0.05)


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


# ----------------------------------------------------------------------------
# Second output and crosstalk
# ----------------------------------------------------------------------------

FIGURES09 = "settle09_us settle09_on_us settle09_off_us dip09_mv peak09_mv crosstalk_mv move09_mv move_mv"


def run_second(tmp_path, circuit, stop="50u"):
    return run_deck(tmp_path, "second.sp",
                    circuit + f"\n.control\ntran 1n {stop} 0 2n\n"
                    + measure_block("load_step.sp", "settle09")
                    + measure_block("load_step.sp", "crosstalk")
                    + f"print {FIGURES09}\n.endc\n.end\n")


def case09(on_end="30.6u", off_end="40.3u", bump09="0.9002", bump="0.9997"):
    text = (CASES / "output09_edges.sp").read_text()
    text = text.replace("30.6u 0.9", f"{on_end} 0.9").replace("40.3u 0.9", f"{off_end} 0.9")
    return text.replace("10.5u 0.9002", f"10.5u {bump09}").replace("35.5u 0.9997", f"35.5u {bump}")


def test_second_output_edges(tmp_path):
    result, values = run_second(tmp_path, case09())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["settle09_on_us"] == pytest.approx(0.50, abs=0.01)
    assert values["settle09_off_us"] == pytest.approx(0.20, abs=0.01)
    assert values["settle09_us"] == pytest.approx(0.50, abs=0.01)
    assert values["dip09_mv"] == pytest.approx(-6.0, abs=0.05)
    assert values["peak09_mv"] == pytest.approx(3.0, abs=0.05)


def test_second_output_worse_edge_last(tmp_path):
    # The load-off edge is now the slower one, so the worst must follow it.
    _, values = run_second(tmp_path, case09(on_end="30.3u", off_end="41.2u"))
    assert values["settle09_on_us"] == pytest.approx(0.25, abs=0.01)
    assert values["settle09_off_us"] == pytest.approx(0.80, abs=0.01)
    assert values["settle09_us"] == pytest.approx(0.80, abs=0.01)


def test_crosstalk_of_vref_larger(tmp_path):
    result, values = run_second(tmp_path, case09())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["move09_mv"] == pytest.approx(0.2, abs=0.005)
    assert values["move_mv"] == pytest.approx(0.3, abs=0.005)
    assert values["crosstalk_mv"] == pytest.approx(0.3, abs=0.005)


def test_crosstalk_of_vref09_larger(tmp_path):
    # Sizes swapped and signs flipped: the worst now comes from VREF09.
    _, values = run_second(tmp_path, case09(bump09="0.8996", bump="1.0001"))
    assert values["move09_mv"] == pytest.approx(0.4, abs=0.005)
    assert values["move_mv"] == pytest.approx(0.1, abs=0.005)
    assert values["crosstalk_mv"] == pytest.approx(0.4, abs=0.005)


def test_crosstalk_ignores_own_steps(tmp_path):
    # VREF09's own 6 mV step lies outside its crosstalk window.
    _, values = run_second(tmp_path, case09(bump09="0.9", bump="1"))
    assert values["crosstalk_mv"] == pytest.approx(0.0, abs=0.005)


def test_second_output_missing_fails(tmp_path):
    circuit = case09().replace("vsrc09 vref09 0", "vsrc09 vout09 0").replace("rl09   vref09", "rl09   vout09")
    result, values = run_second(tmp_path, circuit)
    assert result.returncode != 0
    assert "settle09_us" not in values and "crosstalk_mv" not in values


def test_second_output_short_run_fails(tmp_path):
    result, values = run_second(tmp_path, case09(), stop="45u")
    assert result.returncode != 0
    assert "settle09_us" not in values
