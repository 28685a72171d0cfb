# ----------------------------------------------------------------------------
# test_noise_opcheck.py: the noise bench's check of a noise run's own point
# ----------------------------------------------------------------------------
# The block between "* opcheck measure begin" and "* opcheck measure end" in
# benches/noise.sp holds the operating point that a noise run solved against
# the checked one, kept in another plot. It is spliced into a divider whose
# nodes carry the macro's names, solved once, then again after a known move.

import pytest

from spliced import measure_block, run_deck

CIRCUIT = """* divider with the macro's node names
vin in 0 dc 1
rflt in fa 1k
.subckt body in
ra in vbg 1k
rb vbg 0 1k
.ends
.subckt top in
xbody in body
rc in vflt 1k
rd vflt 0 1k
.ends
xdut in top
"""


def run_check(tmp_path, change):
    """The check after the circuit is solved, changed by the control lines change, and solved again."""
    control = ("\n.control\nop\nlet vbg_checked = v(xdut.xbody.vbg)\nlet vflt_checked = v(xdut.vflt)\n"
               "set checked_plot = $curplot\n" + change + "op\n" + measure_block("noise.sp", "opcheck")
               + "echo opcheck passed\n.endc\n.end\n")
    return run_deck(tmp_path, "opcheck.sp", CIRCUIT + control)


# The same point, and a 4 uV move of vbg and vflt under the check's 10 uV
@pytest.mark.parametrize("change", ["", "alter vin dc = 1.000008\n"])
def test_a_point_within_the_check_passes(tmp_path, change):
    result, _ = run_check(tmp_path, change)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "opcheck passed" in result.stdout


# vbg moves by 5 mV with vflt; then vflt alone by 50 uV, as rd loses 0.2 Ohm
@pytest.mark.parametrize("change", ["alter vin dc = 1.01\n", "alter r.xdut.rd resistance = 999.8\n"])
def test_a_moved_point_fails(tmp_path, change):
    result, _ = run_check(tmp_path, change)
    assert result.returncode != 0
    assert "opcheck passed" not in result.stdout
    assert "another operating point" in result.stdout
