# ----------------------------------------------------------------------------
# test_bypass_measure.py: resistance measure of the bypass bench
# ----------------------------------------------------------------------------
# The measure between "* resistance measure begin" and "* resistance measure
# end" in benches/bypass.sp is spliced into a deck with a known resistor
# between the filter's two nodes, driven as the bench drives them.

import pytest

from spliced import measure_block, run_deck


def run_resistance(tmp_path, ohms, nodes=("xdut.xbody.vbg", "xdut.vflt")):
    vbg, vflt = nodes
    circuit = "\n".join([
        "* bypass measure on a known resistor",
        f"vbg    {vbg}  0   dc 1",
        f"rbyp   {vbg}  {vflt}  {ohms}",
        f"cflt   {vflt} 0   20p",
        f"itest  {vbg}  {vflt}  dc 0 ac 1",
    ])
    return run_deck(tmp_path, "bypass.sp",
                    circuit + "\n.control\nop\nac lin 1 1 1\n"
                    + measure_block("bypass.sp", "resistance")
                    + "print bypass_kohm\n.endc\n.end\n")


def test_known_resistor(tmp_path):
    result, values = run_resistance(tmp_path, 2500)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["bypass_kohm"] == pytest.approx(2.5, rel=1e-3)


def test_twice_the_resistor(tmp_path):
    _, values = run_resistance(tmp_path, 5000)
    assert values["bypass_kohm"] == pytest.approx(5.0, rel=1e-3)


def test_missing_node_fails(tmp_path):
    result, values = run_resistance(tmp_path, 2500, nodes=("vbg_other", "xdut.vflt"))
    assert "bypass_kohm" not in values
