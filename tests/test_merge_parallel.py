# ----------------------------------------------------------------------------
# test_merge_parallel.py: merging of parallel extracted MOSFETs
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_units.spice"


def merged_case():
    return merge_parallel.merge(CASE.read_text().splitlines(keepends=True))


def instance(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1
    return found[0]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_three_units_in_either_orientation_become_one():
    words = instance(merged_case(), "X0")
    assert "m=3" in words and "mult=3" in words
    assert words[1:6] == ["out", "bias", "vdda", "vdda", "sky130_fd_pr__pfet_01v8"]


def test_junctions_follow_the_swapped_unit():
    words = dict(word.split("=") for word in instance(merged_case(), "X0")[6:])
    assert float(words["ad"]) == pytest.approx(0.8)
    assert float(words["as"]) == pytest.approx(0.6)
    assert float(words["pd"]) == pytest.approx(5.6)


def test_shorted_dummy_is_dropped_and_other_lengths_kept():
    lines = merged_case()
    assert not any(line.startswith(("X1 ", "X2 ", "X3 ")) for line in lines)
    assert "m=" not in " ".join(instance(lines, "X4"))
    assert "l=1" in instance(lines, "X4")


def test_other_lines_are_copied():
    lines = merged_case()
    assert "X5 out 0 vdda sky130_fd_pr__pnp_05v5_W3p40L3p40" in lines
    assert "C0 out bias 1.5f $ **FLOATING" in lines


def test_spice_numbers():
    assert merge_parallel.number("4.3524k") == pytest.approx(4352.4)
    assert merge_parallel.number("0.725") == pytest.approx(0.725)
    assert merge_parallel.number("2meg") == pytest.approx(2e6)


# ----------------------------------------------------------------------------
# Capacitor order
# ----------------------------------------------------------------------------

CAPACITORS = ["C0 vb va 2f", "R0 va vb 10k", "C1 out va 0.5f $ **FLOATING", "C2 va vb 1f"]


def test_capacitors_sorted_by_nodes_and_value():
    lines = merge_parallel.sort_capacitors(CAPACITORS)
    assert lines == ["C0 out va 0.5f $ **FLOATING", "R0 va vb 10k", "C1 va vb 1f", "C2 va vb 2f"]


def test_capacitor_order_does_not_change_the_netlist():
    reordered = [CAPACITORS[3].replace("C2", "C0"), CAPACITORS[1], CAPACITORS[2],
                 CAPACITORS[0].replace("C0", "C2")]
    assert merge_parallel.sort_capacitors(reordered) == merge_parallel.sort_capacitors(CAPACITORS)


def test_capacitor_values_compare_as_numbers():
    lines = merge_parallel.sort_capacitors(["C0 a b 0.3p", "C1 a b 20f"])
    assert lines == ["C0 a b 20f", "C1 a b 0.3p"]


def test_garbled_capacitor_value_fails():
    with pytest.raises(ValueError):
        merge_parallel.sort_capacitors(["C0 a b 2q"])


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_ports_take_the_schematic_order():
    lines = merge_parallel.rename(merged_case(), "leg", ["bias", "out", "vdda"])
    assert ".subckt leg bias out vdda" in lines
    assert ".ends leg" in lines


def test_other_ports_fail():
    with pytest.raises(ValueError, match="not the schematic"):
        merge_parallel.rename(merged_case(), "leg", ["bias", "out", "vssa"])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_unit_with_a_multiplier_fails():
    with pytest.raises(ValueError, match="multiplier"):
        merge_parallel.merge(["X0 d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=2\n"])


def test_garbled_parameter_fails():
    with pytest.raises(ValueError, match="not a parameter"):
        merge_parallel.merge(["X0 d g s b sky130_fd_pr__pfet_01v8 w=1 l\n"])


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"), str(tmp_path / "none.spice"),
                           str(CASE), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
