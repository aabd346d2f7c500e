# Sequencer netlist to kit-cell SPICE: the routed netlist, its SPEF and the kept cells

from pathlib import Path

import pytest

from scripts import ctrl_spice

CASES = Path(__file__).parent / "cases" / "flow"


def write(tmp_path, netlist="routed.v", spef="routed.spef", rtl="kept.sv"):
    output = tmp_path / "ctrl.spice"
    arguments = [str(CASES / netlist), str(CASES / "cells.spice"), str(output)]
    if spef:
        arguments += ["--spef", str(CASES / spef)]
    if rtl:
        arguments += ["--rtl", str(CASES / rtl)]
    status = ctrl_spice.main(arguments)
    return status, (output.read_text().splitlines() if output.exists() else [])


def capacitors(lines):
    return {line.split()[0]: (line.split()[1], line.split()[2], float(line.split()[3]))
            for line in lines if line.startswith("Cw_")}


# cells in the kit's pin order, the tree on its own supply, the fill cell left out

def test_routed_cells(tmp_path):
    status, lines = write(tmp_path)
    assert status == 0
    assert lines[2] == ".subckt gombit_ctrl CLK RST_N CEN WEN WLW1 WLW0 PCH_B WLEN SAE WE VDD VSS"
    assert "Xclkbuf_0_CLK clknet_0_CLK CLK vdd_clktree VSS sg13g2_buf_2" in lines
    assert "Xx_flop x x_b clknet_0_CLK WLW1 RST_N VDD VSS sg13g2_dfrbp_1" in lines
    assert "Xopen_early_gate WLEN x WLW0 VDD VSS sg13g2_nand2_1" in lines
    assert "Xsense_gate SAE CLK CEN VDD VSS sg13g2_lgcp_1" in lines
    assert "Xn07 n00 WEN x_b VDD VSS sg13g2_nor2_1" in lines
    assert "vclktree VDD vdd_clktree 0" in lines
    assert not any("fill" in line for line in lines)
    assert lines[-1] == ".ends"


# each net's SPEF total, in farads, on ground or on the clock wiring's returns

def test_wire_capacitance(tmp_path):
    status, lines = write(tmp_path)
    assert status == 0
    assert capacitors(lines) == {
        "Cw_CLK": ("CLK", "clkwire_root", pytest.approx(4.0e-15)),
        "Cw_clknet_0_CLK": ("clknet_0_CLK", "clkwire_tree", pytest.approx(2.5e-15)),
        "Cw_n00": ("n00", "VSS", pytest.approx(0.5e-15)),
        "Cw_WLW1": ("WLW1", "VSS", pytest.approx(3.0e-15)),
        "Cw_x": ("x", "VSS", pytest.approx(1.2e-15)),
    }


def test_capacitance_unit(tmp_path):
    status, lines = write(tmp_path, spef="routed_ff.spef")
    assert status == 0
    assert capacitors(lines)["Cw_x"][2] == pytest.approx(1.2e-18)


def test_without_spef(tmp_path):
    status, lines = write(tmp_path, spef=None)
    assert status == 0
    assert capacitors(lines) == {}


# a broken or unknown input writes nothing

@pytest.mark.parametrize("spef", ["routed_garbled.spef", "routed_nounit.spef", "routed_stray.spef", "missing.spef"])
def test_bad_spef(tmp_path, capsys, spef):
    status, lines = write(tmp_path, spef=spef)
    assert status == 1 and lines == []
    assert "ctrl_spice:" in capsys.readouterr().err


def test_ports_differ(tmp_path, capsys):
    status, lines = write(tmp_path, netlist="routed_noport.v")
    assert status == 1 and lines == []
    assert "differ" in capsys.readouterr().err


# every kept cell of the RTL, with its own master

def test_kept_cells_read():
    assert ctrl_spice.kept_cells(CASES / "kept.sv") == {
        "x_flop": "sg13g2_dfrbp_1", "open_early_gate": "sg13g2_nand2_1", "sense_gate": "sg13g2_lgcp_1"}


@pytest.mark.parametrize("rtl, message", [("kept_missing.sv", "sense_gate_2"),
                                          ("kept_other_master.sv", "sg13g2_nand3_1 became sg13g2_nand2_1")])
def test_kept_cell_lost(tmp_path, capsys, rtl, message):
    status, lines = write(tmp_path, rtl=rtl)
    assert status == 1 and lines == []
    assert message in capsys.readouterr().err
