# ----------------------------------------------------------------------------
# test_gates_to_spice.py: routed netlist to SPICE, and its state table
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PORTS = "vpwr vgnd clk en q0 q1 y"


def convert(tmp_path, verilog=None, spef=None, ports=PORTS, at=2500, vcd=None):
    verilog_file = tmp_path / "blk.v"
    verilog_file.write_text(verilog if verilog is not None else (CASES / "gates_small.v").read_text())
    spef_file = tmp_path / "blk.spef"
    spef_file.write_text(spef if spef is not None else (CASES / "gates_small.spef").read_text())
    vcd_file = tmp_path / "blk.vcd"
    vcd_file.write_text(vcd if vcd is not None else (CASES / "gates_small.vcd").read_text())
    command = [sys.executable, str(ROOT / "tools" / "gates_to_spice.py"), "--verilog", str(verilog_file),
               "--spef", str(spef_file), "--library", str(CASES / "gates_library.spice"), "--name", "blk_gates",
               "--ports", ports, "--out", str(tmp_path / "blk.spice"),
               "--vcd", str(vcd_file), "--at", str(at), "--state", str(tmp_path / "state.txt")]
    return subprocess.run(command, capture_output=True, text=True)


def lines(tmp_path, name):
    return [line for line in (tmp_path / name).read_text().splitlines() if line and not line.startswith("#")]


def test_cells_in_library_pin_order(tmp_path):
    result = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "blk.spice").read_text()
    assert ".subckt blk_gates vpwr vgnd clk en q0 q1 y" in text
    assert "xi1 en vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1" in text
    assert "xs_0___DFF_PN0_ clk n1 en vgnd vgnd vpwr vpwr s_0_ sky130_fd_sc_hd__dfrtp_1" in text
    assert "xs_1___DFF_PN0_ clk s_0_ en vgnd vgnd vpwr vpwr q1 sky130_fd_sc_hd__dfrtp_1" in text
    assert "xt1 vgnd vgnd vpwr vpwr net nc_t1_LO sky130_fd_sc_hd__conb_1" in text
    assert ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO" in text
    assert "nand2_1" not in text


def test_wire_capacitance_in_farads(tmp_path):
    assert convert(tmp_path).returncode == 0
    text = (tmp_path / "blk.spice").read_text()
    assert "cw_n1 n1 vgnd 2e-15" in text
    assert "cw_s_0_ s_0_ vgnd 5e-16" in text
    assert "cw_clk clk vgnd 4e-15" in text


def test_state_of_flops_and_their_latches(tmp_path):
    assert convert(tmp_path).returncode == 0
    rows = {line.split()[0]: (line.split()[1], line.split()[2]) for line in lines(tmp_path, "state.txt")}
    assert rows["s_0_"] == ("1", "q")
    assert rows["xs_0___DFF_PN0_.a_1108_47#"] == ("1", "latch")
    assert rows["xs_0___DFF_PN0_.a_1283_21#"] == ("0", "latch")
    assert rows["q1"] == ("1", "q")
    assert rows["q0"] == ("0", "port")
    assert rows["n1"] == ("0", "net")
    assert rows["clk"] == ("0", "port")


def test_state_before_the_change(tmp_path):
    assert convert(tmp_path, at=1200).returncode == 0
    rows = {line.split()[0]: line.split()[1] for line in lines(tmp_path, "state.txt")}
    assert rows["s_0_"] == "0"
    assert rows["xs_0___DFF_PN0_.a_1108_47#"] == "0"
    assert rows["xs_0___DFF_PN0_.a_1283_21#"] == "1"
    assert rows["q1"] == "0"


def test_clock_high_fails(tmp_path):
    result = convert(tmp_path, at=3500)
    assert result.returncode != 0
    assert "clock" in result.stderr


def test_undriven_net_fails(tmp_path):
    vcd = (CASES / "gates_small.vcd").read_text().replace("1'\n$end", "x'\n$end")
    result = convert(tmp_path, vcd=vcd)
    assert result.returncode != 0
    assert "net is x" in result.stderr


def test_garbled_statement_fails(tmp_path):
    verilog = (CASES / "gates_small.v").read_text().replace(".Y(n1));", ".Y(n1)) junk;")
    result = convert(tmp_path, verilog=verilog)
    assert result.returncode != 0
    assert not (tmp_path / "blk.spice").exists()


def test_cell_missing_from_library_fails(tmp_path):
    verilog = (CASES / "gates_small.v").read_text().replace("sky130_fd_sc_hd__inv_1 i3", "sky130_fd_sc_hd__buf_8 i3")
    result = convert(tmp_path, verilog=verilog)
    assert result.returncode != 0
    assert "buf_8" in result.stderr


def test_spef_net_not_in_netlist_fails(tmp_path):
    spef = (CASES / "gates_small.spef").read_text().replace("*1 n1", "*1 n9")
    result = convert(tmp_path, spef=spef)
    assert result.returncode != 0
    assert "n9" in result.stderr


def test_port_bit_left_out_fails(tmp_path):
    result = convert(tmp_path, ports="vpwr vgnd clk en q0 y")
    assert result.returncode != 0
    assert "q[1]" in result.stderr or "q1" in result.stderr
