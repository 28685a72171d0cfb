# ----------------------------------------------------------------------------
# test_en09_measure.py: second output measure of the EN09 bench
# ----------------------------------------------------------------------------
# The measure between "* en09 measure begin" and "* en09 measure end" in
# benches/en09.sp is spliced into piecewise-linear outputs whose settling,
# READY09 error and VREF glitch are known, and run in ngspice.

import pytest

from spliced import CASES, measure_block, run_deck

FIGURES = "wakeup09_us ready09_error_mv vref_glitch_mv"


def run_en09(tmp_path, circuit):
    return run_deck(tmp_path, "en09.sp",
                    circuit + "\n.control\ntran 5n 64u 0 20n\nlet half = vccd_level/2\n"
                    + measure_block("en09.sp", "en09")
                    + f"print {FIGURES}\n.endc\n.end\n")


def case(**changes):
    text = (CASES / "en09_edges.sp").read_text()
    for old, new in changes.values():
        assert old in text
        text = text.replace(old, new)
    return text


def test_known_outputs(tmp_path):
    result, values = run_en09(tmp_path, case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["wakeup09_us"] == pytest.approx(2.1, abs=0.02)
    assert values["ready09_error_mv"] == pytest.approx(0.3, abs=0.005)
    assert values["vref_glitch_mv"] == pytest.approx(0.12, abs=0.002)


def test_twice_as_slow(tmp_path):
    # VREF09 now returns at 25 us and enters the band at 23.2 us
    _, values = run_en09(tmp_path, case(settle=("21u 0.902 23u 0.9", "21u 0.902 25u 0.9")))
    assert values["wakeup09_us"] == pytest.approx(3.2, abs=0.02)


def test_worst_glitch_on_either_edge(tmp_path):
    # A larger move at the dip, after the first one, must be the figure; then
    # a larger one first.
    later = case(glitch=("36.5u 1 64u 1", "36.5u 1 50.1u 1 50.2u 0.99975 50.6u 1 64u 1"))
    _, values = run_en09(tmp_path, later)
    assert values["vref_glitch_mv"] == pytest.approx(0.25, abs=0.002)
    earlier = case(glitch=("36.1u 1.00012 36.5u 1 64u 1", "36.1u 1.0004 36.5u 1 50.1u 1 50.2u 0.99975 50.6u 1 64u 1"))
    _, values = run_en09(tmp_path, earlier)
    assert values["vref_glitch_mv"] == pytest.approx(0.4, abs=0.002)


def test_worst_ready09_error_in_either_stretch(tmp_path):
    # 0.5 mV in the last stretch outweighs 0.3 mV in the second
    _, values = run_en09(tmp_path, case(last=("58.4u 0 58.401u 1.8 64u 1.8", "58.4u 0 58.401u 1.8 64u 1.8"),
                                        level=("50.001u 0.9 64u 0.9", "50.001u 0.9 58u 0.9 58.001u 0.8995 64u 0.8995")))
    assert values["ready09_error_mv"] == pytest.approx(0.5, abs=0.005)


def test_missing_ready09_rise_fails(tmp_path):
    result, values = run_en09(tmp_path, case(last=("58.4u 0 58.401u 1.8 64u 1.8", "64u 0")))
    assert "ready09_error_mv" not in values
    assert "READY09 did not rise" in result.stdout


def test_unsettled_output_fails(tmp_path):
    result, values = run_en09(tmp_path, case(settle=("21u 0.902 23u 0.9 44u 0.9", "21u 0.902 40u 0.9 44u 0.9")))
    assert "wakeup09_us" not in values
    assert "not settled" in result.stdout
