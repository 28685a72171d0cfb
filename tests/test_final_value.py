# ----------------------------------------------------------------------------
# test_final_value.py: settled outputs handed to the transient benches
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("final_value", ROOT / "benches" / "final_value.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OUTPUT = """Note: Transient op started
Note: Transient op finished successfully
final_1000 = 9.940720e-01
No. of Data Rows : 1
final_1001 = 9.993100e-01
"""


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_codes():
    assert bench.parse_code("1000") == 8
    assert bench.parse_code("0001") == 1
    assert bench.parse_code("1110") == 14


def test_finals_by_code():
    finals = bench.finals_from(OUTPUT, [8, 9])
    assert finals == {8: pytest.approx(0.994072), 9: pytest.approx(0.99931)}


def test_finals_in_either_order():
    swapped = "\n".join(reversed(OUTPUT.splitlines()))
    assert bench.finals_from(swapped, [9, 8]) == bench.finals_from(OUTPUT, [8, 9])


def test_final_deck_sets_each_code():
    text = bench.final_deck("h.spice", "n.spice", 1.98, 1.62, [8, 9])
    assert text.startswith("* ")
    assert "alter vt3 dc = 1.62" in text and "alter vt0 dc = 1.62" in text
    assert text.index("let final_1000") < text.index("let final_1001")
    # The bypass is open for every op, and closed only at the start of a
    # settling transient, which powers VDDA up from 0 V and then restores it.
    assert "vbyp   byp_s  0      dc 0 pwl(0 0 1 0)" in text
    assert "alter @vbyp[pwl] = [ 0 1.62 60u 1.62 60.01u 0 ]" in text
    assert "alter @vdda[pwl] = [ 0 0 10u 1.98 ]" in text
    assert "alter @vdda[pwl] = [ 0 1.98 1 1.98 ]" in text
    assert text.index("[ 0 0 10u 1.98 ]") < text.index("400u uic") < text.index("[ 0 1.98 1 1.98 ]")


def test_transient_deck_keeps_title_first():
    body = "* a deck title\n.include ../cells/sitreftrim.spice\n.end\n"
    text = bench.transient_deck(body, "h.spice", "n.spice", {9: 0.9993, 8: 0.9941})
    lines = text.splitlines()
    assert lines[0] == "* a deck title"
    assert lines[1:3] == ['.include "h.spice"', '.include "n.spice"']
    assert lines[3:5] == [".param final_1000 = 0.9941", ".param final_1001 = 0.9993"]
    assert lines[-2:] == [".include ../cells/sitreftrim.spice", ".end"]


def test_figures_skip_other_lines():
    found = bench.figures("settle_us = 4.5\nv(vref) = 1.0\nNo. of Data Rows : 81\nready_error_mv = 2.5e-02\n")
    assert found == {"settle_us": 4.5, "ready_error_mv": 0.025}


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["8", "10000", "100", "10a0", ""])
def test_bad_code(text):
    with pytest.raises(ValueError):
        bench.parse_code(text)


def test_missing_final():
    with pytest.raises(ValueError):
        bench.finals_from(OUTPUT, [8, 9, 10])


def test_final_off_the_reference():
    with pytest.raises(ValueError):
        bench.finals_from(OUTPUT.replace("9.940720e-01", "1.750000e+00"), [8])


def test_garbled_final():
    with pytest.raises(ValueError):
        bench.finals_from(OUTPUT.replace("9.940720e-01", "9.94x720e-01"), [8])


def test_final_printed_twice():
    with pytest.raises(ValueError):
        bench.finals_from(OUTPUT + "final_1000 = 9.9e-01\n", [8])


def test_deck_without_title():
    with pytest.raises(ValueError):
        bench.transient_deck(".include x\n.end\n", "h", "n", {8: 1.0})


def test_empty_output():
    with pytest.raises(ValueError):
        bench.finals_from("", [8])


def test_finals_of_the_second_output():
    text = OUTPUT + "final09_1000 = 8.946700e-01\nfinal09_1001 = 8.994000e-01\n"
    assert bench.finals_from(text, [8, 9], "final09") == {8: pytest.approx(0.89467), 9: pytest.approx(0.8994)}
    with pytest.raises(ValueError):
        bench.finals_from(OUTPUT, [8], "final09")


def test_transient_deck_carries_both_outputs():
    body = "* a deck title\n.end\n"
    text = bench.transient_deck(body, "h.spice", "n.spice", {8: 0.9941}, {8: 0.8947})
    assert ".param final_1000 = 0.9941" in text and ".param final09_1000 = 0.8947" in text


def test_final_deck_checks_the_second_filter():
    text = bench.final_deck("h.spice", "n.spice", 1.98, 1.62, [8])
    assert "let final09_1000 = v(vref09)" in text
    assert "abs(v(xdut.vflt09) - v(xdut.xbody.vbg09))" in text


# ----------------------------------------------------------------------------
# Cells of a configuration that lists some of them
# ----------------------------------------------------------------------------

def given_netlist(tmp_path, monkeypatch, text):
    netlist = tmp_path / "given.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return netlist


def subckt_names(path):
    return [line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt")]


def test_cells_left_out_come_from_schematics(tmp_path, monkeypatch):
    given_netlist(tmp_path, monkeypatch, ".subckt vref_buffer a b\n.ends\n")
    _, netlist = bench.signoff_files(tmp_path)
    names = subckt_names(netlist)
    assert sorted(names) == sorted(bench.LEAF_CELLS)
    assert names.count("vref_buffer") == 1
    assert names[0] == "vref_buffer"


def test_every_cell_given_keeps_the_netlist(tmp_path, monkeypatch):
    text = "".join(f".SUBCKT {cell} a b\n.ends\n" for cell in bench.LEAF_CELLS)
    given = given_netlist(tmp_path, monkeypatch, text)
    assert bench.signoff_files(tmp_path)[1] == str(given)
    assert not (tmp_path / "cells_complete.spice").exists()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(FileNotFoundError):
        bench.signoff_files(tmp_path)


def test_missing_schematic_fails(tmp_path, monkeypatch):
    given_netlist(tmp_path, monkeypatch, ".subckt vref_buffer a b\n.ends\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        bench.signoff_files(tmp_path)
