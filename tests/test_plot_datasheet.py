# Datasheet plots: butterfly squares, read deck and tables

import numpy as np
import pytest

from gombit import snm
from scripts import plot_datasheet as plots

VDD = 1.2
SWEEP = np.linspace(0.0, VDD, 601)
TOLERANCE = 3e-3


def falling(start, end):
    """Flat at VDD to start, then a straight fall to 0 at end."""
    return np.interp(SWEEP, [0.0, start, end, VDD], [VDD, VDD, 0.0, 0.0])


def on_a(curve, q, qb):
    return abs(np.interp(q, curve[0], curve[1]) - qb) < TOLERANCE


def on_b(curve, q, qb):
    return abs(np.interp(qb, curve[0], curve[1]) - q) < TOLERANCE


def check(curve_a, curve_b):
    found = plots.squares(curve_a, curve_b)
    margins = snm.butterfly(curve_a, curve_b)
    for name, side in (("q_low", margins.q_low), ("q_high", margins.q_high)):
        q0, qb0, drawn = found[name]
        assert drawn == pytest.approx(side, abs=1e-9)
        # the square's diagonal joins the two curves
        low, high = (q0, qb0), (q0 + drawn, qb0 + drawn)
        assert (on_b(curve_b, *low) and on_a(curve_a, *high)) or (on_a(curve_a, *low) and on_b(curve_b, *high)), name
        # the q_low square sits where q is below qb, the q_high square where it is above
        assert (q0 < qb0) == (name == "q_low"), name
    return found, margins


# check squares of unequal lobes, in both orders

def test_squares_unequal_lobes():
    found, margins = check((SWEEP, falling(0.35, 0.85)), (SWEEP, falling(0.45, 0.95)))
    assert margins.q_low != pytest.approx(margins.q_high, abs=0.01)
    assert found["q_low"][2] == pytest.approx(margins.q_low)


def test_squares_lobes_swapped():
    first, _ = check((SWEEP, falling(0.35, 0.85)), (SWEEP, falling(0.45, 0.95)))
    second, _ = check((SWEEP, falling(0.45, 0.95)), (SWEEP, falling(0.35, 0.85)))
    assert first["q_low"][2] == pytest.approx(second["q_high"][2], abs=TOLERANCE)
    assert first["q_high"][2] == pytest.approx(second["q_low"][2], abs=TOLERANCE)


def test_squares_of_a_monostable_cell_are_none():
    # curve B never falls below 0.5 V, so the butterfly has no metastable crossing
    def smooth(threshold, low):
        return low + (1.19 - low) / 2 * (1 - np.tanh((SWEEP - threshold) / 0.04))

    found = plots.squares((SWEEP, smooth(0.45, 0.1)), (SWEEP, smooth(0.6, 0.5)))
    assert found == {"q_low": None, "q_high": None}


def test_squares_of_case_files():
    curve_a = snm.read_sweep(plots.ROOT / "tests" / "cases" / "snm_step" / "force_q.txt", "q")
    curve_b = snm.read_sweep(plots.ROOT / "tests" / "cases" / "snm_step" / "force_qb.txt", "qb")
    found = plots.squares(curve_a, curve_b)
    margins = snm.butterfly(curve_a, curve_b)
    assert found["q_low"][2] == pytest.approx(margins.q_low)
    assert found["q_high"][2] == pytest.approx(margins.q_high)


# check the read deck cut from the access bench

RUN = """* run at tt, 1.2 V, 27 C
.include cells.spice
vclk clk 0 pulse(0 1.2 1n 50p 50p 575p 1.25n)
.save v(clk) v(q0) v(q15)
.tran 0.2n 112.5000n
.control
run
meas tran tq when v(q15)=0.6 cross=1
echo "t_read_ns = $&tq"
.endc
.param vdd=1.2
.end
"""


def test_read_deck():
    deck = plots.read_deck(RUN, end_ns=23.0, traces=(("v(clk)", "CLK"), ("v(q15)", "Q")))
    lines = deck.splitlines()
    assert ".tran 0.2n 23n" in lines
    assert [line for line in lines if line.startswith(".save")] == [".save v(clk) v(q15)"]
    assert "wrdata read.txt v(clk) v(q15)" in lines
    assert "meas" not in deck and "112.5" not in deck
    assert lines[0] == "* run at tt, 1.2 V, 27 C" and lines[-1] == ".end"


@pytest.mark.parametrize("text", [RUN.replace(".control\n", ""), RUN.replace(".tran 0.2n 112.5000n\n", ""),
                                  RUN.replace(".tran 0.2n 112.5000n", ".tran")])
def test_read_deck_unparsed_fails(text):
    with pytest.raises(plots.PlotError):
        plots.read_deck(text)


def table(tmp_path, header, rows):
    path = tmp_path / "read.txt"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_read_table(tmp_path):
    rows = [f" {t * 1e-9:.6e}  {t / 10:.4f}  {1.2 - t / 10:.4f}" for t in range(12)]
    found = plots.read_table(table(tmp_path, " time  v(clk)  v(q15)", rows), ["v(clk)", "v(q15)"])
    assert found.shape == (12, 3)
    assert found[5, 1] == pytest.approx(0.5)
    assert found[5, 2] == pytest.approx(0.7)


@pytest.mark.parametrize("header, row", [(" time  v(q15)  v(clk)", " 11e-9 1.1 0.1"),
                                         (" time  v(clk)  v(q15)", " 11e-9 1.1 abc"),
                                         (" time  v(clk)  v(q15)", " 11e-9 1.1")])
def test_read_table_wrong_fails(tmp_path, header, row):
    rows = [f" {t * 1e-9:.6e}  {t / 10:.4f}  {1.2 - t / 10:.4f}" for t in range(11)] + [row]
    with pytest.raises(plots.PlotError):
        plots.read_table(table(tmp_path, header, rows), ["v(clk)", "v(q15)"])


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_table(tmp_path / "none.txt", ["v(clk)"])


# check values against corner

def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_corner_values(tmp_path):
    lines = [f"read_access,{corner},{3.0 + index / 10},ns,extracted" for index, corner in enumerate(plots.CORNERS)]
    found = plots.corner_values(values(tmp_path, lines), "read_access")
    assert [value for value, _ in found] == pytest.approx([3.0, 3.1, 3.2, 3.3, 3.4])
    assert {netlist for _, netlist in found} == {"extracted"}


def test_corner_values_missing_corner_fails(tmp_path):
    lines = [f"read_access,{corner},3.0,ns,extracted" for corner in plots.CORNERS[:-1]]
    with pytest.raises(plots.PlotError, match="fs_hot"):
        plots.corner_values(values(tmp_path, lines), "read_access")


def test_corner_values_garbled_fails(tmp_path):
    lines = [f"read_access,{corner},3.0,ns,extracted" for corner in plots.CORNERS] + ["read_access,tt,abc,ns,extracted"]
    with pytest.raises(plots.PlotError):
        plots.corner_values(values(tmp_path, lines), "read_access")


def test_corner_values_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.corner_values(tmp_path / "none.csv", "read_access")


def test_column_source(tmp_path):
    for bench in ("access", "dnm"):
        for corner in plots.CORNERS:
            (tmp_path / bench / corner).mkdir(parents=True)
            (tmp_path / bench / corner / "cells.spice").write_text("* col16, extracted by Magic\n")
    assert plots.column_source(tmp_path, ("access", "dnm")).endswith(": extracted")
    (tmp_path / "dnm" / "tt" / "cells.spice").write_text("* col16 schematic\n")
    assert plots.column_source(tmp_path, ("access", "dnm")).endswith(": extracted and schematic")
    (tmp_path / "dnm" / "tt" / "cells.spice").unlink()
    assert "not known" in plots.column_source(tmp_path, ("access", "dnm"))
