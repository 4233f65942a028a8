# ------------------------------------------------------------------------------
# test_control_spice.py   Tests for the control SPICE writer
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "tools" / "control_spice.py"
CASES = Path(__file__).resolve().parent / "cases"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
             / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")


def run_writer(netlist, output, cells=CASES / "cells.spice"):
    return subprocess.run(
        [sys.executable, str(WRITER), "--cells", str(cells), str(netlist), str(output)],
        capture_output=True, text=True)


def run_with_port_order(reference, output):
    return subprocess.run(
        [sys.executable, str(WRITER), "--cells", str(CASES / "cells.spice"),
         "--port-order", str(reference), str(CASES / "small_routed.v"), str(output)],
        capture_output=True, text=True)


def card_lines(path):
    return [line for line in path.read_text().splitlines()
            if line and not line.startswith("*")]


def test_small_netlist(tmp_path):
    output = tmp_path / "small.sp"
    result = run_writer(CASES / "small.v", output)
    assert result.returncode == 0, result.stderr
    assert card_lines(output) == [
        ".subckt small a b y y_n vdd vss",
        "x_1_ a b vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1",
        "x_2_ _0_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1",
        "xu3_gate a _0_ b vss vss vdd vdd y_n sky130_fd_sc_hd__o21ai_1",
        ".ends",
    ]
    text = output.read_text()
    assert text.startswith("* " + "-" * 78 + "\n* small.sp ")
    assert "Do not edit" in text
    assert ".include" not in text.lower()


def test_small_netlist_with_kit_cells(tmp_path):
    assert KIT_CELLS.is_file(), f"kit cell file {KIT_CELLS} is missing"
    output = tmp_path / "small.sp"
    result = run_writer(CASES / "small.v", output, cells=KIT_CELLS)
    assert result.returncode == 0, result.stderr
    assert "xu3_gate a _0_ b vss vss vdd vdd y_n sky130_fd_sc_hd__o21ai_1" in card_lines(output)


def test_unknown_cell_fails(tmp_path):
    output = tmp_path / "unknown.sp"
    result = run_writer(CASES / "unknown_cell.v", output)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_9" in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "missing.sp"
    result = run_writer(CASES / "no_such_netlist.v", output)
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr
    assert not output.exists()


def test_missing_cell_file_fails(tmp_path):
    result = run_writer(CASES / "small.v", tmp_path / "x.sp", cells=tmp_path / "none.spice")
    assert result.returncode != 0
    assert "cannot read cell file" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    output = tmp_path / "garbled.sp"
    result = run_writer(CASES / "garbled.v", output)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists()


def test_port_order_from_synthesis(tmp_path):
    output = tmp_path / "small.sp"
    result = run_with_port_order(CASES / "small.v", output)
    assert result.returncode == 0, result.stderr
    assert card_lines(output)[0] == ".subckt small a b y y_n vdd vss"
    assert "xu3_gate a _0_ b vss vss vdd vdd y_n sky130_fd_sc_hd__o21ai_1" in card_lines(output)


def test_routed_port_order_kept_without_reference(tmp_path):
    output = tmp_path / "small.sp"
    result = run_writer(CASES / "small_routed.v", output)
    assert result.returncode == 0, result.stderr
    assert card_lines(output)[0] == ".subckt small y_n y b a vdd vss"


@pytest.mark.parametrize("header", ["module small(a, b, y);", "module small(a, b, y, y_n, z);",
                                    "module other(a, b, y, y_n);"])
def test_port_order_mismatch_fails(tmp_path, header):
    reference = tmp_path / "reference.v"
    reference.write_text(header + "\nendmodule\n")
    output = tmp_path / "small.sp"
    result = run_with_port_order(reference, output)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists()


def test_missing_port_order_netlist_fails(tmp_path):
    output = tmp_path / "small.sp"
    result = run_with_port_order(CASES / "no_such_netlist.v", output)
    assert result.returncode != 0
    assert "cannot read port order file" in result.stderr
    assert not output.exists()


# Port order from the RTL header

def test_port_order_from_ansi_rtl(tmp_path):
    output = tmp_path / "small.sp"
    result = run_with_port_order(CASES / "small_ansi.sv", output)
    assert result.returncode == 0, result.stderr
    assert card_lines(output)[0] == ".subckt small a b y y_n vdd vss"


def test_bus_port_in_rtl_header_fails(tmp_path):
    reference = tmp_path / "reference.sv"
    reference.write_text("module small (input logic [1:0] a, input logic b, output logic y,\n"
                         "  output logic y_n);\nendmodule\n")
    output = tmp_path / "small.sp"
    result = run_with_port_order(reference, output)
    assert result.returncode != 0
    assert "bus port" in result.stderr
    assert not output.exists()


def test_rtl_without_module_fails(tmp_path):
    reference = tmp_path / "reference.sv"
    reference.write_text("`timescale 1ns / 1ps\n")
    output = tmp_path / "small.sp"
    result = run_with_port_order(reference, output)
    assert result.returncode != 0
    assert "no module header" in result.stderr
    assert not output.exists()


# Flops and the clock gate, in the kit's pin order

def test_flops_and_clock_gate_with_kit_cells(tmp_path):
    assert KIT_CELLS.is_file(), f"kit cell file {KIT_CELLS} is missing"
    output = tmp_path / "sequencer.sp"
    result = run_writer(CASES / "sequencer.v", output, cells=KIT_CELLS)
    assert result.returncode == 0, result.stderr
    assert card_lines(output) == [
        ".subckt sequencer clk enable reset_n d q_reset q_set q_plain vdd vss",
        "xclock_gate clk enable vss vss vdd vdd gated_clock sky130_fd_sc_hd__dlclkp_1",
        "x_1_ gated_clock d reset_n vss vss vdd vdd q_reset sky130_fd_sc_hd__dfrtp_1",
        "x_2_ gated_clock q_reset reset_n vss vss vdd vdd q_set sky130_fd_sc_hd__dfstp_1",
        "x_3_ reset_n d vss vss vdd vdd q_plain sky130_fd_sc_hd__dfxtp_1",
        ".ends",
    ]
