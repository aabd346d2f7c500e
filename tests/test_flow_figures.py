# Sequencer flow figures from the OpenROAD reports

from pathlib import Path

import pytest

from scripts import flow_figures

CASES = Path(__file__).parent / "cases" / "flow"


def run(route="route_clean.log", drc="route_drc_empty.rpt", antenna="antenna_clean.log",
        slow="slack_slow.rpt", fast="slack_fast.rpt", kept=True):
    arguments = ["--route-log", str(CASES / route), "--drc-report", str(CASES / drc),
                 "--antenna-log", str(CASES / antenna)]
    if slow:
        arguments += ["--slack", f"slow={CASES / slow}"]
    if fast:
        arguments += ["--slack", f"fast={CASES / fast}"]
    if kept:
        arguments += ["--netlist", str(CASES / "routed.v"), "--rtl", str(CASES / "kept.sv")]
    return flow_figures.main(arguments)


# every figure, in order, each corner's own, the sign kept

def test_known_figures(capsys):
    assert run() == 0
    assert capsys.readouterr().out.splitlines() == [
        "drc_violations = 0",
        "antenna_violations = 0",
        "setup_slack_slow_ns = 0.0276",
        "hold_slack_slow_ns = 0.1651",
        "setup_slack_fast_ns = -0.3121",
        "hold_slack_fast_ns = 0.0710",
    ]


def test_last_iteration_counts(capsys):
    assert run(route="route_left.log", drc="route_drc_two.rpt", antenna="antenna_three.log") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["drc_violations = 2", "antenna_violations = 3"]


# a report missing, garbled, disagreeing or for the wrong corner gives no figure

@pytest.mark.parametrize("case", [
    {"route": "route_garbled.log"},
    {"route": "route_none.log"},
    {"route": "missing.log"},
    {"drc": "route_drc_two.rpt"},
    {"antenna": "antenna_none.log"},
    {"slow": "slack_fast.rpt"},
    {"fast": "slack_slow.rpt"},
    {"fast": None},
    {"slow": "slack_unconstrained.rpt"},
    {"slow": "slack_garbled.rpt"},
    {"fast": "slack_nohold.rpt"},
    {"slow": "missing.rpt"},
])
def test_no_figure(capsys, case):
    assert run(**case) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow_figures:" in captured.err


def test_two_antenna_counts():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n"
                                        "[INFO ANT-0002] Found 2 net violations.\n")


def test_kept_cell_lost(capsys):
    arguments = ["--route-log", str(CASES / "route_clean.log"), "--drc-report", str(CASES / "route_drc_empty.rpt"),
                 "--antenna-log", str(CASES / "antenna_clean.log"),
                 "--slack", f"slow={CASES / 'slack_slow.rpt'}", "--slack", f"fast={CASES / 'slack_fast.rpt'}",
                 "--netlist", str(CASES / "routed.v"), "--rtl", str(CASES / "kept_missing.sv")]
    assert flow_figures.main(arguments) == 1
    assert "sense_gate_2" in capsys.readouterr().err
