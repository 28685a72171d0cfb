# ----------------------------------------------------------------------------
# test_psr_measure.py: supply rejection measures of the psr bench
# ----------------------------------------------------------------------------
# The measure between "* rejection measure begin" and "* rejection measure
# end" in benches/psr.sp is spliced into two outputs whose gains from the
# supply are known, and run in ngspice; the "dc" block likewise into a known
# divider.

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


DIVIDER = """* supply to output through a known divider
vdda   vdda   0      dc 1.8 ac 1
rtop   vdda   vref   {top}
rbot   vref   0      1
"""


def run_dc(tmp_path, circuit, analysis="ac lin 1 1m 1m"):
    return run_deck(tmp_path, "psr.sp",
                    circuit + f"\n.control\n{analysis}\n"
                    + measure_block("psr.sp", "dc")
                    + "print psr_dc_db\n.endc\n.end\n")


@pytest.mark.parametrize("top, expected", [(999, 60.0), (99, 40.0)])
def test_known_dc_rejection(tmp_path, top, expected):
    result, values = run_dc(tmp_path, DIVIDER.format(top=top))
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["psr_dc_db"] == pytest.approx(expected, abs=1e-3)


def test_gain_above_unity_fails(tmp_path):
    circuit = "* output above the supply\nvdda vdda 0 dc 1.8 ac 1\ne1 vref 0 vdda 0 2\n"
    result, values = run_dc(tmp_path, circuit)
    assert result.returncode != 0
    assert "psr_dc_db" not in values


def test_sweep_instead_of_a_point_fails(tmp_path):
    result, values = run_dc(tmp_path, DIVIDER.format(top=999), "ac dec 5 1m 10")
    assert result.returncode != 0
    assert "psr_dc_db" not in values


def test_missing_dc_output_fails(tmp_path):
    result, values = run_dc(tmp_path, DIVIDER.format(top=999).replace("vref", "vout"))
    assert result.returncode != 0
    assert "psr_dc_db" not in values
