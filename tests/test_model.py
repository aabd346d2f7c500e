# Timed model's parameter extraction

from pathlib import Path

import pytest

from gombit import model

CASES = Path(__file__).parent / "cases" / "model"


# printed figures

def test_figures_from_a_block_log():
    found = model.figures((CASES / "periphery.log").read_text(), ["block_t_wl_rise_ns", "block_t_sae_ns"])
    assert found == {"block_t_wl_rise_ns": pytest.approx(0.7975), "block_t_sae_ns": pytest.approx(0.23022)}


def test_figures_take_the_named_line_only():
    found = model.figures("t_read_ns = 3.5\nt_read_tran_ns = 3.2\n", ["t_read_ns"])
    assert found["t_read_ns"] == pytest.approx(3.5)


@pytest.mark.parametrize("name", ["block_t_wl_fall_ns", "block_t_sae_ns", "block_t_pch_ns"])
def test_garbled_or_missing_figures_fail(name):
    with pytest.raises(model.ModelError):
        model.figures((CASES / "garbled.log").read_text(), [name])


def test_empty_output_fails():
    with pytest.raises(model.ModelError):
        model.figures("", ["block_t_wl_rise_ns"])


# bitline capacitance and cell current

def test_bitline_capacitance_known_answer():
    # 2 uA for 2 ns is 4 fC; a 0.2 V drop is 20 fF
    assert model.bitline_capacitance_ff(1.2, 1.0, 2.0, 2.0) == pytest.approx(20.0)
    assert model.bitline_capacitance_ff(1.2, 1.1, 2.0, 2.0) == pytest.approx(40.0)


def test_bitline_capacitance_rising_line_fails():
    with pytest.raises(model.ModelError):
        model.bitline_capacitance_ff(1.0, 1.2)


def test_cell_current_known_answer():
    # 20 fF falling 0.2 V in 0.1 ns is 40 uA
    assert model.cell_current_ua(5.0, 5.1, 20.0, 0.2) == pytest.approx(40.0)
    assert model.cell_current_ua(5.0, 5.2, 20.0, 0.2) == pytest.approx(20.0)


def test_cell_current_swapped_crossings_fail():
    with pytest.raises(model.ModelError):
        model.cell_current_ua(5.1, 5.0, 20.0)


# sense table

def test_sense_table_keeps_the_worse_polarity_in_both_orders():
    reads = [(0.1, 80.0, 0.30), (0.1, 90.0, 0.25), (0.3, 300.0, 0.20), (0.3, 280.0, 0.22)]
    expected = [(80.0, 0.30), (280.0, 0.22)]
    assert model.sense_table(reads) == expected
    assert model.sense_table(reads[::-1]) == expected
    assert model.sense_table([reads[1], reads[0], reads[3], reads[2]]) == expected


def test_sense_table_sorts_by_split():
    table = model.sense_table([(0.8, 900.0, 0.18), (0.1, 100.0, 0.31)])
    assert [split for split, _ in table] == [100.0, 900.0]


@pytest.mark.parametrize("reads", [
    [(0.1, -50.0, 0.3), (0.3, 300.0, 0.2)],
    [(0.1, 50.0, -0.3), (0.3, 300.0, 0.2)],
    [(0.1, 50.0, 0.3)],
    [(0.1, 300.0, 0.3), (0.3, 300.0, 0.2)],
])
def test_sense_table_bad_reads_fail(reads):
    with pytest.raises(model.ModelError):
        model.sense_table(reads)


# agreement

def test_access_error_known_answer():
    assert model.access_error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model.access_error_pct(2.7, 3.0) == pytest.approx(10.0)


@pytest.mark.parametrize("pair", [(0.0, 3.0), (3.0, 0.0), (-3.0, 3.0)])
def test_access_error_without_a_read_fails(pair):
    with pytest.raises(model.ModelError):
        model.access_error_pct(*pair)


# column load

def test_spice_numbers():
    assert model.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert model.spice_number("1e-16") == pytest.approx(1e-16)
    assert model.spice_number("0.4p") == pytest.approx(0.4e-12)
    with pytest.raises(model.ModelError):
        model.spice_number("two")


def test_column_load_sums_each_line():
    text, wires = model.column_load((CASES / "column.spice").read_text(), 1.2)
    assert wires["SAE"] == pytest.approx(2.6e-15)
    assert wires["BL"] == pytest.approx(0.3e-15)
    assert wires["WL15"] == pytest.approx(1.5e-15)
    assert wires["PCH_B"] == pytest.approx(0.4e-15)
    assert "cw_SAE SAE VSS 2.6e-15" in text
    assert ".subckt column_load BL BLB WL0" in text
