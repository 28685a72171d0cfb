# ----------------------------------------------------------------------------
# test_wakeup_overshoot.py: overshoot measure of the wake-up bench
# ----------------------------------------------------------------------------
# The measure between "* overshoot measure begin" and "* overshoot measure
# end" in benches/wakeup.sp is spliced into an output with a known peak.

import pytest

from spliced import CASES, measure_block, run_deck


def run_overshoot(tmp_path, circuit, final="from=18u to=20u"):
    return run_deck(tmp_path, "peak.sp",
                    circuit + "\n.control\ntran 5n 20u 0 20n\nlet vfinal = -1\n"
                    + f"meas tran vfinal avg v(vref) {final}\n"
                    + measure_block("wakeup.sp", "overshoot")
                    + "print overshoot_mv\n.endc\n.end\n")


def case(peak="1.03"):
    return (CASES / "wakeup_peak.sp").read_text().replace("5u 1.03", f"5u {peak}")


def test_known_peak(tmp_path):
    result, values = run_overshoot(tmp_path, case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["overshoot_mv"] == pytest.approx(30.0, abs=0.1)


def test_twice_the_peak(tmp_path):
    _, values = run_overshoot(tmp_path, case("1.06"))
    assert values["overshoot_mv"] == pytest.approx(60.0, abs=0.1)


def test_no_peak_reads_zero(tmp_path):
    # A rise that stops below the final value gives no overshoot, not a negative one.
    circuit = case("0.99").replace("8u 1 20u 1", "8u 0.995 12u 1 20u 1")
    _, values = run_overshoot(tmp_path, circuit)
    assert values["overshoot_mv"] == 0


def test_missing_output_fails(tmp_path):
    result, values = run_overshoot(tmp_path, case().replace("vref   0", "vout   0"))
    assert result.returncode != 0
    assert "overshoot_mv" not in values


def test_output_never_up_fails(tmp_path):
    circuit = case().replace("pwl(0 0 2u 0 5u 1.03 8u 1 20u 1)", "0")
    result, values = run_overshoot(tmp_path, circuit)
    assert result.returncode != 0
    assert "overshoot_mv" not in values
