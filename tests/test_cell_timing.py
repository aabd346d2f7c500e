# Tests of the cell timing check's Liberty reader and measurements

from pathlib import Path

import pytest

from scripts import cell_timing as ct

CASES = Path(__file__).parent / "cases" / "cell_timing"


def table(name, *arguments):
    return ct.liberty_table((CASES / name).read_text(), "sg13g2_lgcp_1", *arguments)


def test_delay_tables_by_edge():
    slews, loads, rise = table("gate.lib", "GCLK", "CLK", "cell_rise")
    assert slews == [0.02, 0.1] and loads == [0.001, 0.02, 0.04]
    assert rise[0][1] == 0.22 and rise[1][0] == 0.15
    _, _, fall = table("gate.lib", "GCLK", "CLK", "cell_fall")
    assert fall[0][0] == 0.09 and fall[1][2] == 0.27


def test_setup_tables_skip_the_hold_arc():
    _, _, rise = table("gate.lib", "GATE", "CLK", "rise_constraint", "setup_rising")
    assert rise[0][0] == 0.12 and rise[1][1] == 0.21
    _, _, fall = table("gate.lib", "GATE", "CLK", "fall_constraint", "setup_rising")
    assert fall[0][0] == 0.088 and fall[0][1] == -0.07
    _, _, hold = table("gate.lib", "GATE", "CLK", "rise_constraint", "hold_rising")
    assert hold[0][0] == -0.05


@pytest.mark.parametrize("name, arguments, message", [
    ("short_table.lib", ("GCLK", "CLK", "cell_fall"), "5 values for a 2 by 3"),
    ("no_setup.lib", ("GATE", "CLK", "rise_constraint", "setup_rising"), "no rise_constraint"),
    ("unbalanced.lib", ("GCLK", "CLK", "cell_rise"), "unbalanced"),
    ("gate.lib", ("Q", "CLK", "cell_rise"), "no pin Q"),
])
def test_broken_or_missing_tables_fail(name, arguments, message):
    with pytest.raises(ct.TimingError, match=message):
        table(name, *arguments)


def test_missing_cell_fails():
    with pytest.raises(ct.TimingError, match="no cell sg13g2_dlhq_1"):
        ct.liberty_table((CASES / "gate.lib").read_text(), "sg13g2_dlhq_1", "GCLK", "CLK", "cell_rise")


def test_bisection_finds_a_known_threshold():
    found = ct.bisect(lambda lead: lead >= 0.137, -0.3, 0.7, 16)
    assert abs(found - 0.137) < 2e-5 and found >= 0.137


@pytest.mark.parametrize("passes, message", [(lambda lead: True, "low end"), (lambda lead: False, "high end")])
def test_bisection_without_a_bracket_fails(passes, message):
    with pytest.raises(ct.TimingError, match=message):
        ct.bisect(passes, -0.3, 0.7, 8)


def test_worse_than_takes_the_larger_tolerance_and_one_side():
    # 10% of 0.2 ns is 20 ps; 5 ps holds for small values
    assert not ct.worse_than(0.219, 0.2) and ct.worse_than(0.221, 0.2)
    assert not ct.worse_than(0.024, 0.02) and ct.worse_than(0.026, 0.02)
    # faster than the Liberty is no failure, slower by twice is
    assert not ct.worse_than(0.1, 0.2) and ct.worse_than(0.4, 0.2)


def test_figures_from_a_log():
    found = ct.figures("delay_rise = 1.1278E-10\ndelay_fall = 9.04566E-11\n", ["delay_rise", "delay_fall"])
    assert found == {"delay_rise": 1.1278e-10, "delay_fall": 9.04566e-11}


@pytest.mark.parametrize("text", ["", "delay_rise = nan-ish\n", "delay_fall = 1e-10\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ct.TimingError):
        ct.figures(text, ["delay_rise"])


def test_ramp_spans_its_slew_over_the_middle_60_percent():
    points = ct.ramp(1.0, 0.06, True).split()
    assert points == ["0.95000n", "0", "1.05000n", "{vdd}"]
    assert ct.ramp(1.0, 0.06, False).split()[1] == "{vdd}"


def test_gate_slack_from_a_path_report():
    assert ct.gate_slack(CASES / "paths_setup.rpt") == 0.1388


@pytest.mark.parametrize("name, message", [("paths_no_gate.rpt", "no setup path"), ("missing.rpt", "flow timing report")])
def test_gate_slack_missing_fails(name, message):
    with pytest.raises(ct.TimingError, match=message):
        ct.gate_slack(CASES / name)
