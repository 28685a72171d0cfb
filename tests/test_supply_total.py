# ----------------------------------------------------------------------------
# test_supply_total.py: sequencer current, its initial state and the total
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from spliced import CASES, measure_block, run_deck

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import supply  # noqa: E402

STATE = """# node level kind
s_0_ 1 q
xs_0___DFF_PN0_.a_1108_47# 1 latch
xs_0___DFF_PN0_.a_1283_21# 0 latch
ready 1 port
clk 0 port
n1 0 net
"""


def run_logic_current(tmp_path, circuit, stop="1.3u"):
    return run_deck(tmp_path, "logic.sp",
                    circuit + f"\n.control\ntran 1n {stop}\n"
                    + measure_block("sequencer_current.sp", "logic current")
                    + "print iseq_ua\n.endc\n.end\n")


def test_known_logic_current(tmp_path):
    result, values = run_logic_current(tmp_path, (CASES / "sequencer_load.sp").read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["iseq_ua"] == pytest.approx(8.0, abs=0.01)


def test_logic_window_skips_the_start(tmp_path):
    circuit = (CASES / "sequencer_load.sp").read_text().replace("pwl(0 40u 299n 40u 300n 8u 1.3u 8u)",
                                                                "pwl(0 4u 299n 4u 300n 16u 1.3u 16u)")
    _, values = run_logic_current(tmp_path, circuit)
    assert values["iseq_ua"] == pytest.approx(16.0, abs=0.01)


def test_short_logic_run_fails(tmp_path):
    result, values = run_logic_current(tmp_path, (CASES / "sequencer_load.sp").read_text(), stop="1u")
    assert result.returncode != 0
    assert "iseq_ua" not in values


def test_missing_logic_source_fails(tmp_path):
    circuit = (CASES / "sequencer_load.sp").read_text().replace("vccd   vccd   0", "vlogic vccd   0")
    result, values = run_logic_current(tmp_path, circuit)
    assert result.returncode != 0
    assert "iseq_ua" not in values


def test_state_to_initial_conditions():
    rows = supply.read_state(STATE)
    lines = supply.initial_conditions(rows).splitlines()
    assert ".ic v(xseq.s_0_)={vccd}" in lines
    assert ".ic v(xseq.xs_0___DFF_PN0_.a_1283_21#)=0" in lines
    assert ".ic v(ready)={vccd}" in lines
    assert ".ic v(xseq.n1)=0" in lines
    assert not any("clk" in line for line in lines)


def test_hold_checks_count_flip_flops_only():
    checks = supply.hold_checks(supply.read_state(STATE))
    assert checks.count("let moved_flops = moved_flops + 1") == 1
    assert "vecmax(v(xseq.s_0_)) - vecmin(v(xseq.s_0_))" in checks


@pytest.mark.parametrize("text", [STATE.replace("s_0_ 1 q", "s_0_ 2 q"), STATE.replace("n1 0 net", "n1 0"),
                                  STATE.replace("s_0_ 1 q", "s_0_ 1 net")])
def test_garbled_state_fails(text):
    with pytest.raises(ValueError):
        supply.read_state(text)


def test_total_adds_the_three_parts():
    figures = {"idd_ua": 127.0, "idd_both_ua": 148.5, "iccd_both_ua": 0.02, "iseq_ua": 8.1}
    assert supply.total(figures) == pytest.approx(156.62)


def test_total_not_the_one_output_figure():
    figures = {"idd_ua": 100.0, "idd_both_ua": 150.0, "iccd_both_ua": 0.0, "iseq_ua": 5.0}
    assert supply.total(figures) == pytest.approx(155.0)


@pytest.mark.parametrize("missing", ["idd_both_ua", "iccd_both_ua", "iseq_ua"])
def test_total_with_a_part_missing_fails(missing):
    figures = {"idd_both_ua": 148.5, "iccd_both_ua": 0.02, "iseq_ua": 8.1}
    del figures[missing]
    with pytest.raises(ValueError):
        supply.total(figures)


def test_total_with_a_current_of_the_wrong_sign_fails():
    with pytest.raises(ValueError):
        supply.total({"idd_both_ua": 148.5, "iccd_both_ua": 0.02, "iseq_ua": -8.1})

