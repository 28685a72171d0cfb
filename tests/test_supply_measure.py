# ----------------------------------------------------------------------------
# test_supply_measure.py: supply current measure of the supply bench
# ----------------------------------------------------------------------------
# The measure between "* current measure begin" and "* current measure end"
# in benches/supply.sp is spliced into a load whose current is known in each
# window, and run in ngspice.

import pytest

from spliced import CASES, measure_block, run_deck


def run_current(tmp_path, circuit, stop="120u"):
    return run_deck(tmp_path, "current.sp",
                    circuit + f"\n.control\ntran 100n {stop}\n"
                    + measure_block("supply.sp", "current")
                    + "print idd_ua idd_both_ua iccd_ua iccd_both_ua\n.endc\n.end\n")


def case(first="125u", second="150u", logic_first="20n", logic_second="3u"):
    text = (CASES / "supply_steps.sp").read_text()
    text = text.replace("pwl(0 20n 80u 20n 90u 3u 120u 3u)",
                        f"pwl(0 {logic_first} 80u {logic_first} 90u {logic_second} 120u {logic_second})")
    return text.replace("pwl(0 125u 80u 125u 90u 150u 120u 150u)",
                        f"pwl(0 {first} 80u {first} 90u {second} 120u {second})")


def test_known_currents(tmp_path):
    result, values = run_current(tmp_path, case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["idd_ua"] == pytest.approx(125.0, abs=0.01)
    assert values["idd_both_ua"] == pytest.approx(150.0, abs=0.01)
    assert values["iccd_ua"] == pytest.approx(0.02, abs=0.001)
    assert values["iccd_both_ua"] == pytest.approx(3.0, abs=0.001)


def test_windows_not_swapped(tmp_path):
    _, values = run_current(tmp_path, case(first="140u", second="110u", logic_first="4u", logic_second="1u"))
    assert values["idd_ua"] == pytest.approx(140.0, abs=0.01)
    assert values["idd_both_ua"] == pytest.approx(110.0, abs=0.01)
    assert values["iccd_ua"] == pytest.approx(4.0, abs=0.001)
    assert values["iccd_both_ua"] == pytest.approx(1.0, abs=0.001)


def test_missing_logic_source_fails(tmp_path):
    circuit = case().replace("vccd   vccd   0", "vlogic vccd   0")
    result, values = run_current(tmp_path, circuit)
    assert result.returncode != 0
    assert "iccd_ua" not in values


def test_missing_source_fails(tmp_path):
    circuit = case().replace("vdda   vdda   0", "vsup   vdda   0")
    result, values = run_current(tmp_path, circuit)
    assert result.returncode != 0
    assert "idd_ua" not in values


def test_short_run_fails(tmp_path):
    result, values = run_current(tmp_path, case(), stop="100u")
    assert result.returncode != 0
    assert "idd_both_ua" not in values
