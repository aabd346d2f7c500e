# Critical pulse bisection

import os
import sys
from pathlib import Path

import pytest

from gombit import dnm

VDD = 1.2
RESOLUTION = (dnm.HIGH_UA - dnm.LOW_UA) / 2 ** dnm.STEPS


class Cell:
    """Stands in for ngspice: flips at threshold uA or above, counting its runs."""

    def __init__(self, threshold, sign=1.0, before=(VDD, 0.0), after=None):
        self.threshold, self.sign, self.before, self.after = threshold, sign, before, after
        self.amplitudes = []

    def __call__(self, amplitude):
        self.amplitudes.append(amplitude)
        flips = self.sign * amplitude >= self.threshold
        after = self.after or ((0.0, VDD) if flips else (VDD, 0.0))
        return dnm.Levels(*self.before, *after)


def levels(q_after, qb_after, q_before=VDD, qb_before=0.0):
    return dnm.Levels(q_before, qb_before, q_after, qb_after)


# judge one run

def test_held_and_flipped():
    assert dnm.flipped(levels(0.98 * VDD, 0.03 * VDD), VDD) is False
    assert dnm.flipped(levels(0.02 * VDD, 0.95 * VDD), VDD) is True


@pytest.mark.parametrize("q_after, qb_after", [(0.5 * VDD, 0.5 * VDD), (0.02 * VDD, 0.02 * VDD), (0.85 * VDD, 0.05 * VDD),
                                               (0.05 * VDD, 0.85 * VDD), (VDD, VDD)])
def test_undecided_fails(q_after, qb_after):
    with pytest.raises(dnm.DnmError, match="neither held nor flipped"):
        dnm.flipped(levels(q_after, qb_after), VDD)


@pytest.mark.parametrize("q_before, qb_before", [(0.0, VDD), (0.85 * VDD, 0.0), (VDD, 0.15 * VDD), (0.6, 0.6)])
def test_wrong_start_fails(q_before, qb_before):
    with pytest.raises(dnm.DnmError, match="before the pulse"):
        dnm.flipped(levels(VDD, 0.0, q_before, qb_before), VDD)


# bisect with a stand-in cell

@pytest.mark.parametrize("threshold", [37.3, 8.2, 0.07, 199.99])
def test_known_threshold(threshold):
    found = dnm.bisect(Cell(threshold), VDD)
    assert threshold - RESOLUTION <= found < threshold


def test_fixed_step_count():
    for steps in (3, 12):
        cell = Cell(37.3)
        dnm.bisect(cell, VDD, steps=steps)
        assert len(cell.amplitudes) == steps + 2
        assert cell.amplitudes[:2] == [dnm.LOW_UA, dnm.HIGH_UA]


def test_other_bracket():
    found = dnm.bisect(Cell(12.34), VDD, low=10.0, high=20.0, steps=10)
    assert 12.34 - 10.0 / 2 ** 10 <= found < 12.34


def test_reversed_pulse_fails():
    with pytest.raises(dnm.DnmError, match="holds at the high end"):
        dnm.bisect(Cell(37.3, sign=-1.0), VDD)


def test_never_flips_fails():
    with pytest.raises(dnm.DnmError, match="holds at the high end"):
        dnm.bisect(Cell(1e9), VDD)


def test_flips_at_low_end_fails():
    with pytest.raises(dnm.DnmError, match="flips at the low end"):
        dnm.bisect(Cell(-1.0), VDD)


def test_already_flipped_fails():
    cell = Cell(37.3, before=(0.0, VDD))
    with pytest.raises(dnm.DnmError, match="before the pulse"):
        dnm.bisect(cell, VDD)
    assert len(cell.amplitudes) == 1


def test_undecided_run_fails():
    with pytest.raises(dnm.DnmError, match="neither held nor flipped"):
        dnm.bisect(Cell(37.3, after=(0.55 * VDD, 0.6 * VDD)), VDD)


# read ngspice output

def test_measures_read():
    text = "  Measurements for Transient Analysis\n\nq_before            =  1.199990e+00\nqb_before           =  2.235940e-08\n" \
           "q_after             =  2.236604e-08\nqb_after            =  1.200000e+00\n"
    assert dnm.measures(text) == dnm.Levels(1.19999, 2.23594e-08, 2.236604e-08, 1.2)


def test_missing_measure_fails():
    with pytest.raises(dnm.DnmError, match="no value for q_after"):
        dnm.measures("q_before = 1.2\nqb_before = 0\nqb_after = 0\nq_after failed!\n")


def test_flat_probes():
    assert dnm.flat_probes("v(xcol.xcell5.q) idrain xcol.xcell12.qb 0") == "v(xcol.xcell5_q) idrain xcol.xcell12_qb 0"
    assert dnm.flat_probes("v(xcol.q) v(xother.xcell5.q)") == "v(xcol.q) v(xother.xcell5.q)"


def test_environment_missing(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert dnm.main([]) == 1
    printed = capsys.readouterr()
    assert "SIGNOFF_NETLIST" in printed.err and "i_crit_ua" not in printed.out


# run the command with a stand-in ngspice on the path

FAKE_NGSPICE = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
amplitude = float(re.search(r"ipulse=(\\S+)u", deck)[1])
if "{mode}" == "error":
    print("Error: unknown subckt: xcol")
if "{mode}" == "crash":
    sys.exit(1)
q, qb = (0.0, 1.2) if amplitude >= 42.0 else (1.2, 0.0)
print(f"q_before = 1.2\\nqb_before = 0.0\\nq_after = {{q}}\\nqb_after = {{qb}}")
"""


def command(tmp_path, monkeypatch, mode="run", netlist=".subckt col16 BL BLB\n.ends\n"):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return dnm.main(["--steps", "6"])


def test_command(tmp_path, monkeypatch, capsys):
    assert command(tmp_path, monkeypatch) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == "i_crit_ua = 40.625"
    assert [line for line in printed if "=" in line] == [printed[-1]]
    decks = sorted(tmp_path.glob("dnm_*.sp"))
    assert len(decks) == 8
    text = decks[0].read_text()
    assert f'.include "{tmp_path / "header.spice"}"' in text and f'.include "{tmp_path / "cells.spice"}"' in text
    assert "xcol.xcell5_q" in text and "xcol.xcell5.q" not in text


@pytest.mark.parametrize("mode, message", [("error", "Error: unknown subckt"), ("crash", "exit code 1")])
def test_command_fails_with_ngspice(tmp_path, monkeypatch, capsys, mode, message):
    assert command(tmp_path, monkeypatch, mode) == 1
    printed = capsys.readouterr()
    assert message in printed.err and "i_crit_ua" not in printed.out


def test_command_needs_column(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dnm, "COLUMN", tmp_path / "absent" / "col16.spice")
    assert command(tmp_path, monkeypatch, netlist="* no column here\n") == 1
    assert "col16.spice not found" in capsys.readouterr().err


# pulse width of the bench body

def test_pulse_width_rewrites_pulse_and_settling():
    body = dnm.BODY.read_text()
    assert dnm.pulse_width(body, 3.0) == body
    wide = dnm.pulse_width(body, 20.0)
    assert "pulse(0 {ipulse} 2n 100p 100p 19.9n 1)" in wide
    assert ".meas tran q_after find v(xcol.xcell5.q) at=27.1n" in wide
    assert ".meas tran qb_after find v(xcol.xcell5.qb) at=27.1n" in wide
    assert ".tran 20p 27.5n" in wide
    short = dnm.pulse_width(body, 0.5)
    assert "pulse(0 {ipulse} 2n 100p 100p 0.4n 1)" in short
    assert "at=7.6n" in short


def test_pulse_width_garbled_body_fails():
    body = dnm.BODY.read_text()
    with pytest.raises(dnm.DnmError):
        dnm.pulse_width(body.replace("2.9n 1)", "2.9n)"), 0.5)
    with pytest.raises(dnm.DnmError):
        dnm.pulse_width(body, 0.05)
