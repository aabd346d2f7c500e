# Tests of the macro deck writer's sequencer start

from pathlib import Path

import pytest

from benches import make_decks as decks

CASES = Path(__file__).parent / "cases" / "start"


def starts(name):
    return decks.flop_starts(CASES / name, decks.kit_cell_pins(CASES / "cells.spice"))


def test_flip_flop_outputs_at_their_reset_values():
    ports, found = starts("routed.spice")
    assert ports[0] == "clk" and ports[-1] == "vss" and len(ports) == 12
    # reset clears Q and sets Q_N; a set pin does the opposite; the clock gate and buffer are no flip-flops
    assert found == [("x", 0), ("x_b", 1), ("write", 0), ("seen", 1), ("seen_b", 0), ("we", 0)]


def test_a_port_driven_by_a_flip_flop_is_started_on_the_deck_node(monkeypatch):
    monkeypatch.setattr(decks, "ROOT", CASES)
    monkeypatch.setattr(decks, "CELL_SPICE", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    lines = decks.sequencer_start("routed.spice")
    assert ".ic v(xctrl.x)=0" in lines and ".ic v(xctrl.x_b)={vdd}" in lines
    assert ".ic v(we)=0" in lines and ".ic v(xctrl.seen)={vdd}" in lines
    assert not any("xctrl.we)" in line for line in lines)


@pytest.mark.parametrize("name, message", [
    ("both_pins.spice", "no single reset pin"),
    ("short_line.spice", "6 nodes for the 7 pins"),
    ("no_flops.spice", "no flip-flop"),
    ("unknown_cell.spice", "not a kit cell"),
    ("missing.spice", "sequencer netlist"),
])
def test_netlists_without_a_clear_start_fail(name, message):
    with pytest.raises(decks.StartError, match=message):
        starts(name)


def test_missing_kit_cells_fail():
    with pytest.raises(decks.StartError, match="kit cells"):
        decks.kit_cell_pins(CASES / "nothing.spice")
    with pytest.raises(decks.StartError, match="no .subckt"):
        decks.kit_cell_pins(Path(__file__))


def test_gate_level_decks_start_the_flip_flops_and_cosim_decks_do_not(monkeypatch):
    monkeypatch.setattr(decks, "ROOT", CASES)
    monkeypatch.setattr(decks, "CELL_SPICE", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    monkeypatch.setitem(decks.SEQUENCERS, "gate", ("routed.spice", "gombit_ctrl"))
    monkeypatch.setitem(decks.SEQUENCERS, "synth", ("routed.spice", "gombit_ctrl"))
    for plan in decks.plans():
        text = decks.deck(plan)
        started = "* sequencer flip-flops at their reset values" in text
        assert started == (plan.sequencer in decks.GATE_LEVEL), plan.name
        # the transient operating point comes before the run, and Sparse solves, in the routed
        # sequencer's decks only
        control = text[text.index(".control"):].splitlines()
        assert (control[1] == decks.OPERATING_POINT and control[2] == "run") == (plan.sequencer == "gate"), plan.name
        assert control.count("run") == 1
        assert (decks.SOLVER in text.splitlines()) == (plan.sequencer == "gate"), plan.name
    assert {plan.name: plan.sequencer for plan in decks.plans()}["core"] == "synth"


def test_energy_split_adds_up_to_the_whole_and_counts_each_charge_once(monkeypatch):
    monkeypatch.setattr(decks, "ROOT", CASES)
    monkeypatch.setattr(decks, "CELL_SPICE", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    monkeypatch.setitem(decks.SEQUENCERS, "gate", ("routed.spice", "gombit_ctrl"))
    text = decks.deck(decks.energy_plan())
    names = ["e_access_pj", "e_seq_pj", "e_clock_tree_pj", "e_clock_pins_pj", "e_clock_wire_pj", "e_array_pj"]
    for name in names:
        assert f'echo "{name} = $&' in text
    # unequal charges: VDD -10 (drawn), sequencer 4 of it with 0.5 in the tree, of which 0.1 into the
    # tree's wiring; the clock driver 2 into CLK, of which 0.3 into its wiring
    values = {"vtop": 1.2, "charge": -10.0, "charge_seq": 4.0, "charge_tree": 0.5, "charge_clock": 2.0,
              "charge_root_wire": 0.3, "charge_tree_wire": 0.1}
    for line in text.splitlines():
        if line.startswith("let ") and ("per_access" in line or line.startswith("let e_")):
            name, expression = line[4:].split(" = ", 1)
            values[name] = eval(expression.replace(" * 1e12", " * 1"), {}, values)
    scale = 1.2 / 8
    assert values["e_total_pj"] == pytest.approx(12.0 * scale)
    assert values["e_seq_pj"] == pytest.approx(3.5 * scale)
    assert values["e_clock_tree_pj"] == pytest.approx(0.4 * scale)
    assert values["e_clock_pins_pj"] == pytest.approx(1.7 * scale)
    assert values["e_clock_wire_pj"] == pytest.approx(0.4 * scale)
    assert values["e_array_pj"] == pytest.approx(6.0 * scale)
    parts = sum(values[name] for name in names[1:])
    assert parts == pytest.approx(values["e_total_pj"])
