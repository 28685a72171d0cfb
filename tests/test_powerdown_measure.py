# ----------------------------------------------------------------------------
# test_powerdown_measure.py: current and output checks of the power-down bench
# ----------------------------------------------------------------------------
# The measure between "* powerdown measure begin" and "* powerdown measure
# end" in benches/powerdown.sp is spliced into fixed levels, and run in
# ngspice.

import pytest

from spliced import CASES, measure_block, run_deck

FIGURES = "ipd_na vref_pd_mv vref09_pd_mv vflt_pd_mv vflt09_pd_mv"


def run_powerdown(tmp_path, circuit):
    return run_deck(tmp_path, "powerdown.sp",
                    circuit + "\n.control\ntran 10n 20u\n"
                    + measure_block("powerdown.sp", "powerdown")
                    + f"print {FIGURES}\n.endc\n.end\n")


def case(vref="0.2m", vref09="0.2m"):
    text = (CASES / "powerdown_levels.sp").read_text()
    return text.replace("vref   vref      0   0.2m", f"vref   vref      0   {vref}") \
               .replace("vref9  vref09    0   0.2m", f"vref9  vref09    0   {vref09}")


def test_known_levels(tmp_path):
    result, values = run_powerdown(tmp_path, case())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["ipd_na"] == pytest.approx(150.0, abs=0.01)
    assert values["vref_pd_mv"] == pytest.approx(0.2, abs=1e-4)
    assert values["vref09_pd_mv"] == pytest.approx(0.2, abs=1e-4)
    assert values["vflt09_pd_mv"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("levels", [{"vref09": "50m"}, {"vref": "50m"}])
def test_output_not_held_low_fails(tmp_path, levels):
    result, values = run_powerdown(tmp_path, case(**levels))
    assert result.returncode != 0
    assert "ipd_na" not in values


def test_missing_second_output_fails(tmp_path):
    result, values = run_powerdown(tmp_path, case().replace("vref9  vref09", "vref9  vout09"))
    assert result.returncode != 0
    assert "ipd_na" not in values
