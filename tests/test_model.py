# Timed model's parameter extraction

from pathlib import Path

import pytest

from benches import make_decks as decks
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


# split table

def test_split_table_keeps_the_smaller_split_in_both_orders():
    reads = [(0.08, 0.081, 180.0), (0.08, 0.079, 162.0), (0.3, 0.30, 930.0), (0.3, 0.31, 950.0)]
    expected = [(0.079, 162.0), (0.30, 930.0)]
    assert model.split_table(reads) == expected
    assert model.split_table(reads[::-1]) == expected


def test_split_table_sorts_by_time():
    table = model.split_table([(0.8, 0.8, 1198.0), (0.15, 0.15, 341.0), (0.08, 0.08, 162.0)])
    assert [time for time, _ in table] == [0.08, 0.15, 0.8]


@pytest.mark.parametrize("reads", [
    [(0.08, 0.08, -162.0), (0.3, 0.3, 930.0)],
    [(0.08, -0.08, 162.0), (0.3, 0.3, 930.0)],
    [(0.08, 0.08, 162.0)],
    [(0.08, 0.3, 162.0), (0.3, 0.3, 930.0)],
])
def test_split_table_bad_reads_fail(reads):
    with pytest.raises(model.ModelError):
        model.split_table(reads)


# the column's figures at tt: 162, 341 and 930 mV at 80, 150 and 300 ps, where 56 uA into
# 14.42 fF (I x t / C) would give 311, 583 and 1165 mV
TT_TABLE = [(0.08, 162.0), (0.15, 341.0), (0.3, 930.0), (0.8, 1198.0)]


@pytest.mark.parametrize("time, split", [(0.08, 162.0), (0.15, 341.0), (0.3, 930.0), (0.04, 81.0),
                                         (0.225, 635.5), (0.0, 0.0), (-0.1, 0.0), (2.0, 1198.0)])
def test_split_at_known_answers(time, split):
    assert model.split_at(TT_TABLE, time) == pytest.approx(split)


def test_split_at_is_not_i_t_over_c():
    assert model.split_at(TT_TABLE, 0.15) < 0.7 * 56 * 0.15 / 14.42 * 1e3


# agreement

def test_error_known_answer():
    assert model.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model.error_pct(2.7, 3.0) == pytest.approx(10.0)
    assert model.error_pct(890.0, 583.0, "split") == pytest.approx(52.66, abs=0.01)


@pytest.mark.parametrize("pair", [(0.0, 3.0), (3.0, 0.0), (-3.0, 3.0)])
def test_error_without_a_read_fails(pair):
    with pytest.raises(model.ModelError):
        model.error_pct(*pair)


# parameters printed back by the model

PRINTED = "gombit_model parameter vdd: 1.2\ngombit_model parameter t_sae_ns: 0.2302\nt_read_ns = 3.2\n"


def test_parameters_equal():
    printed = model.compare_parameters({"vdd": 1.2, "t_sae_ns": 0.23022}, PRINTED.replace("0.2302\n", "0.23022\n"))
    assert printed == {"vdd": 1.2, "t_sae_ns": 0.23022}


@pytest.mark.parametrize("passed", [
    {"vdd": 1.2, "t_sae_ns": 0.2418},                  # a stale value
    {"vdd": 1.2},                                     # one the bench did not pass
    {"vdd": 1.2, "t_sae_ns": 0.2302, "t_sae": 0.6},   # a misspelt one the model did not take
    {"vdd": 1.08, "t_sae_ns": 0.2302},
])
def test_parameters_different_fail(passed):
    with pytest.raises(model.ModelError):
        model.compare_parameters(passed, PRINTED)


def test_parameters_garbled_fail():
    with pytest.raises(model.ModelError):
        model.compare_parameters({"vdd": 1.2}, "gombit_model parameter vdd: one\n")
    with pytest.raises(model.ModelError):
        model.compare_parameters({"vdd": 1.2}, "")


# column block stimulus

PERIPHERY_TT = {"t_wl_rise_ns": 0.7975, "t_wl_fall_ns": 0.66896, "t_sae_ns": 0.23022, "wl_edge_ns": 0.12347, "sae_edge_ns": 0.10206}


def test_column_wordline_stays_up_through_the_sense():
    precharge, wordlines, sense = model.column_waves(PERIPHERY_TT, model.column_reads())
    wl_edge, sae_edge = 0.12347 / 0.6, 0.10206 / 0.6

    # each read: the wordline is fully up before it falls
    for row, points in wordlines.items():
        rises = [time for time, level in points[1::4]]
        falls = [time for time, level in points[3::4]]
        for rise, fall in zip(rises, falls):
            assert fall > rise + wl_edge
    # and its 50% fall lies t_wl_fall - t_sae after SAE's 50% rise, as in the macro
    fires = [time for time, _ in sense[1::4]]
    wl15 = wordlines[15]
    falls15 = [time for time, _ in wl15[3::4]]
    halves = [fire + sae_edge / 2 for fire in fires]
    for fall in falls15:
        gaps = [fall + wl_edge / 2 - half for half in halves]
        assert min(gap for gap in gaps if gap > 0) == pytest.approx(0.66896 - 0.23022, abs=1e-9)


def test_column_slow_wordline_edge_fails_not_reverses():
    # a wordline edge longer than SAE delay plus (t_wl_fall - t_sae) would need its fall before its rise ends
    slow = {**PERIPHERY_TT, "wl_edge_ns": 0.6}
    with pytest.raises(model.ModelError):
        model.column_waves(slow, model.column_reads())


def test_pwl_times_must_rise():
    assert model.check_pwl([(0.0, 0), (1.0, 1)]) == [(0.0, 0), (1.0, 1)]
    with pytest.raises(model.ModelError):
        model.check_pwl([(0.0, 0), (18.72, 1), (18.70, 0)])


def test_pwl_warning_is_an_error():
    assert model.PWL_WARNING.search("Warning : voltage source vwl15 has non-increasing PWL time points.")


def test_sense_offset_per_corner():
    assert model.sense_offset_mv("ss_cold") == pytest.approx(42.86)
    assert model.sense_offset_mv("ff_hot") == pytest.approx(57.06)
    with pytest.raises(model.ModelError):
        model.sense_offset_mv("nokit_corner")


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


# transistor read deck

@pytest.fixture
def simulator(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "netlist.spice").write_text(".subckt col16 BL BLB VDD VSS\n.ends\n")
    return model.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_read_deck_takes_the_named_sequencer_netlist(simulator, monkeypatch):
    lines = model.macro_deck(simulator, model.read_plan())
    assert f'.include "{model.ROOT / model.SEQUENCER_NETLIST}"' in lines
    assert model.SEQUENCER_NETLIST == "build/flow/gombit_ctrl.spice"
    monkeypatch.setattr(model, "SEQUENCER_NETLIST", "build/other/gombit_ctrl.spice")
    lines = model.macro_deck(simulator, model.read_plan())
    assert f'.include "{model.ROOT / "build/other/gombit_ctrl.spice"}"' in lines
    assert not any(line.endswith('build/flow/gombit_ctrl.spice"') for line in lines)


def test_read_deck_takes_the_drawn_core_from_the_netlist(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt col16 BL BLB VDD VSS\n.ends\n")
    schematic = model.macro_deck(model.Simulator(tmp_path, tmp_path / "header.spice", netlist), model.read_plan())
    assert any(line.endswith('netlist/gombit_core.spice"') for line in schematic)
    netlist.write_text(".subckt col16 BL BLB VDD VSS\n.ends\n.subckt gombit_core PCH_B WLEN\n.ends\n")
    simulator = model.Simulator(tmp_path, tmp_path / "header.spice", netlist)
    drawn = model.macro_deck(simulator, model.read_plan())
    assert not any("gombit_core.spice" in line or "rowdec.spice" in line for line in drawn)
    assert any(line.startswith("xcore ") and line.endswith(" gombit_core") for line in drawn)
    # the periphery run keeps its core of column loads
    loads = model.macro_deck(simulator, model.read_plan(), core_include="loads.spice", core_name="gombit_core_loads")
    assert '.include "loads.spice"' in loads or any(line.endswith('loads.spice"') for line in loads)


def test_periphery_deck_takes_the_drawn_core_with_its_cells_started(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt col16 BL BLB VDD VSS\n.ends\n.subckt gombit_core PCH_B WLEN\n.ends\n")
    simulator = model.Simulator(tmp_path, tmp_path / "header.spice", netlist)
    lines = model.periphery_deck(simulator, 1.2, model.periphery_plan())
    assert not any("core_loads" in line or "gombit_core.spice" in line for line in lines)
    assert any(line.startswith("xcore ") and line.endswith(" gombit_core") for line in lines)
    assert any(line.startswith(".ic v(xcore.xcol15_xcell15_q)") for line in lines)
    assert decks.SOLVER in lines and not any(line.startswith(".save") for line in lines)


def test_read_deck_splits_by_polarity():
    # the far row holds 0x5555: column 15 reads 0 (its BL falls) and column 14 reads 1; row 14 the opposite
    lines = model.read_plan().extra
    zeros = [line.split()[4] for line in lines if line.startswith("meas tran vzero find")]
    ones = [line.split()[4] for line in lines if line.startswith("meas tran vone find")]
    assert zeros == ["v(xcore.bl15)", "v(xcore.bl14)"]
    assert ones == ["v(xcore.bl14)", "v(xcore.bl15)"]
    assert "let split_mv = min(vzerob - vzero, vone - voneb) * 1000" in lines
    assert "let split_1ph_mv = min(vzerob - vzero, vone - voneb) * 1000" in lines


def test_read_plan_widths():
    plan = model.read_plan()
    assert [(access.row, access.width) for access in plan.accesses] == [(15, 2), (14, 1)]
    text = "\n".join(plan.extra)
    assert f"td={model.decks.ns(plan.p0(1) + 2 * model.PHASE - 0.4e-9)}" in text
    assert f"td={model.decks.ns(plan.p0(2) + model.PHASE - 0.4e-9)}" in text
