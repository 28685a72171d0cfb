# ----------------------------------------------------------------------------
# test_checked_op.py: node sets of the checked operating point bench
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("checked_op", ROOT / "benches" / "checked_op.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

RAW = (CASES / "op_point.raw").read_text()
DECK = "* a deck title\nxdut a b c cell\n.control\nop\nprint v(a)\n.endc\n.end\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_raw_values():
    values = bench.read_raw(RAW)
    assert values["v(vdda)"] == pytest.approx(1.8)
    assert values["v(xdut.xbody.vbg)"] == pytest.approx(0.99894)
    assert values["v(xdut.vflt)"] == pytest.approx(0.99893)
    assert values["i(vdda)"] == pytest.approx(-1.2459e-4)


def test_node_sets_cover_circuit_nodes_only():
    # A device's body node has none; a net that Magic named in an extracted cell has one.
    lines = bench.node_sets(bench.read_raw(RAW)).splitlines()
    assert lines == [
        ".nodeset v(vdda)=1.8",
        ".nodeset v(xdut.vflt)=0.99893",
        ".nodeset v(xdut.xbody.vbg)=0.99894",
        ".nodeset v(xdut.xfilt.a_n771_18689#)=0.7491",
    ]


def test_seed_deck_replaces_the_control_section():
    text = bench.seed_deck(DECK, "h.spice", "n.spice", 1.62, ["vbyp", "vbyp09"])
    assert text.startswith("* a deck title\n.include \"h.spice\"\n.include \"n.spice\"\n")
    assert "print v(a)" not in text
    assert "optran 0 0 0 100n 300u 0" in text and "write seed.raw" in text
    assert text.count(".control") == 1 and text.rstrip().endswith(".end")
    # The bypasses close before the transient settles the circuit
    assert text.index("alter vbyp dc = 1.62") < text.index("alter vbyp09 dc = 1.62") < text.index("optran")


def test_bypass_sources_of_the_deck_and_its_includes(tmp_path):
    (tmp_path / "steady.inc").write_text("vbyp   byp_s  0      0\nvbyp09 byp09_s 0     0\nven en_s 0 1\n")
    body = "* title\n.include steady.inc\nVBYP2 b 0 0\n.control\n.endc\n"
    assert bench.bypass_sources(body, tmp_path) == ["vbyp2", "vbyp", "vbyp09"]
    assert bench.bypass_sources("* title\nr1 a 0 1k\n", tmp_path) == []


def test_checked_deck_keeps_the_deck_after_its_node_sets():
    text = bench.checked_deck(DECK, "h.spice", "n.spice", bench.read_raw(RAW))
    assert text.index(".nodeset v(xdut.vflt)=0.99893") < text.index("xdut a b c cell")
    assert text.index("print v(a)") > text.index(".control")


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_raw_cut_short_fails():
    with pytest.raises(ValueError):
        bench.read_raw(RAW.rsplit("\n", 3)[0])


def test_raw_without_values_fails():
    with pytest.raises(ValueError):
        bench.read_raw(RAW.split("Values:")[0])


def test_raw_of_a_sweep_fails():
    with pytest.raises(ValueError):
        bench.read_raw(RAW.replace("No. Points: 1", "No. Points: 2"))


def test_raw_with_nan_fails():
    with pytest.raises(ValueError):
        bench.read_raw(RAW.replace("9.989400000000000e-01", "nan"))


def test_no_node_to_set_fails():
    with pytest.raises(ValueError):
        bench.node_sets({"i(vdda)": 1e-4})


def test_deck_without_control_fails():
    with pytest.raises(ValueError):
        bench.seed_deck("* title\nr1 a 0 1k\n.end\n", "h.spice", "n.spice", 1.8)


def test_deck_without_title_fails():
    with pytest.raises(ValueError):
        bench.checked_deck("r1 a 0 1k\n.control\nop\n.endc\n", "h.spice", "n.spice", {"v(a)": 1.0})


def test_printed_keeps_every_step_in_order():
    text = "Note: x\nbypass_kohm = 2.5e+00\nvbg_v = 0.99\nbypass_kohm = 3.9e+00\n"
    assert bench.printed(text) == [("bypass_kohm", 2.5), ("vbg_v", 0.99), ("bypass_kohm", 3.9)]


def test_nothing_printed_fails():
    with pytest.raises(ValueError):
        bench.printed("Note: Simulation executed from .control section\n")


def test_header_params_replace_the_decks_defaults():
    header = "* ff_hot iload=2e-05\n.temp 85\n.param vdd=1.98\n.param ILOAD=2e-05\n.include x.spice\n"
    names = bench.header_params(header)
    assert names == {"vdd", "iload"}
    body = "* title\n.param iload=0\n.param other = 3\nr1 a 0 {iload}\n"
    assert bench.without_params(body, names) == "* title\n.param other = 3\nr1 a 0 {iload}\n"
    assert bench.without_params(body, set()) == body


def test_bypass_path_gets_no_node_set():
    voltages = {"v(xdut.xbody.vbg)": 0.99, "v(xdut.xbody.xrx_byp.node_a)": 1.8, "v(byp_s)": 1.62}
    assert bench.node_sets(voltages) == ".nodeset v(xdut.xbody.vbg)=0.99"


def test_seed_deck_takes_the_step():
    assert "optran 0 0 0 1u 300u 0" in bench.seed_deck(DECK, "h.spice", "n.spice", 1.8, step="1u")
    assert bench.SEED_STEPS[0] == "100n" and len(set(bench.SEED_STEPS)) == len(bench.SEED_STEPS)
