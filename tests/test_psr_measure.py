# ----------------------------------------------------------------------------
# test_psr_measure.py: DC supply rejection measure of the psr bench
# ----------------------------------------------------------------------------

import pytest

from spliced import measure_block, run_deck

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
def test_known_rejection(tmp_path, top, expected):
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


def test_missing_output_fails(tmp_path):
    result, values = run_dc(tmp_path, DIVIDER.format(top=999).replace("vref", "vout"))
    assert result.returncode != 0
    assert "psr_dc_db" not in values
