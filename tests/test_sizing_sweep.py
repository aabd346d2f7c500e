# Cell sizing sweep: netlists, figures and judgement

import math
import re
from pathlib import Path

import pytest

from scripts import sizing_sweep as sweep

ROOT = Path(__file__).absolute().parents[1]
CASE = Path(__file__).parent / "cases" / "sizing_col16.spice"
PARAMETERS = ("w", "l", "as", "ad", "ps", "pd")
SCALE = {"u": 1e-6, "p": 1e-12}


def devices(text):
    """Device name -> (nodes, parameters in SI units) from SPICE lines or xschem attributes."""
    found = {}
    for match in re.finditer(r"(?im)^(X\w+)\s+(.*)$", text):
        words = match[2].split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        found[match[1].upper()] = (words[:4], {key: float(values[key][:-1]) * SCALE[values[key][-1]] for key in PARAMETERS})
    return found


def schematic_devices():
    text = (ROOT / "cells" / "bitcell.sch").read_text()
    found = {}
    for match in re.finditer(r"name=(\w+) model=\S+ spiceprefix=X ([^}]*)\}", text):
        values = dict(word.split("=", 1) for word in match[2].split())
        found["X" + match[1]] = {key: float(values[key][:-1]) * SCALE[values[key][-1]] for key in PARAMETERS}
    return found


# check the variant cell against the schematic and its sizes

def test_chosen_cell_equals_schematic():
    drawn = schematic_devices()
    made = devices(sweep.bitcell(sweep.Sizes(*sweep.CHOSEN)))
    assert set(drawn) == set(made) == {"XPU1", "XPU2", "XPD1", "XPD2", "XAX1", "XAX2"}
    for name, values in drawn.items():
        for key in PARAMETERS:
            # the schematic rounds its areas to 1 fF-um
            assert made[name][1][key] == pytest.approx(values[key], rel=0.02), (name, key)


def test_widths_go_to_their_devices():
    made = devices(sweep.bitcell(sweep.Sizes(pd=0.6, ax=0.2, pu=0.3)))
    assert made["XPD1"][1]["w"] == pytest.approx(0.6e-6)
    assert made["XAX2"][1]["w"] == pytest.approx(0.2e-6)
    assert made["XPU2"][1]["w"] == pytest.approx(0.3e-6)
    assert made["XAX1"][0] == ["BL", "WL", "q", "VSS"]
    assert made["XPU1"][0] == ["q", "qb", "VDD", "VDD"]
    # junction area follows width
    assert made["XPD1"][1]["as"] == pytest.approx(3 * made["XAX1"][1]["as"])


def test_cell_below_kit_width_fails():
    with pytest.raises(sweep.SweepError, match="access"):
        sweep.bitcell(sweep.Sizes(pd=0.5, ax=0.1, pu=0.15))


def test_ratios():
    sizes = sweep.Sizes(pd=0.5, ax=0.25, pu=0.15)
    assert sizes.cell_ratio == pytest.approx(2.0)
    assert sizes.pullup_ratio == pytest.approx(0.6)


# check the column with its cells replaced

def test_replace_cells():
    text = sweep.replace_cells(CASE.read_text(), sweep.Sizes(0.4, 0.3, 0.2), rows=2)
    body = text.split(".ends col16")[0]
    assert not re.search(r"sg13_lv_[np]mos", body.split("* cells of the sweep's variant")[1])
    assert len(re.findall(r"(?m)^X\d+ .*sg13_lv_[np]mos", body)) == 2  # the precharge devices stay
    assert "xv0 BL BLB WL0 VDD VSS xcell0_q xcell0_qb bitcell_ports" in body
    assert "xv1 BL BLB WL1 VDD VSS xcell1_q xcell1_qb bitcell_ports" in body
    assert "Cw1 BL xcell0_q 4.7e-17" in body
    assert ".subckt bitcell_ports BL BLB WL VDD VSS q qb" in text
    assert devices(text.split(".ends col16")[1])["XPU1"][1]["w"] == pytest.approx(0.2e-6)


def test_replace_cells_missing_device_fails():
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("X7 ")]
    with pytest.raises(sweep.SweepError, match="6 devices"):
        sweep.replace_cells("\n".join(lines), sweep.Sizes(0.5, 0.3, 0.15), rows=2)


def test_replace_cells_wrong_netlist_fails():
    with pytest.raises(sweep.SweepError, match="col16"):
        sweep.replace_cells(CASE.read_text().replace("col16", "col8"), sweep.Sizes(0.5, 0.3, 0.15), rows=2)


# check figures read from ngspice's output

def test_figure_takes_last_line():
    assert sweep.figure("v_write_mv = 12.5\nv_write_mv = 249.6\n", "v_write_mv") == pytest.approx(249.6)


@pytest.mark.parametrize("text", ["", "v_write = 249.6\n", "v_write_mv = abc\n", "v_write_mv = nan\n"])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.figure(text, "v_write_mv")


def test_mean_minus_3sigma():
    assert sweep.mean_minus_3sigma([1.0, 2.0, 3.0]) == pytest.approx(-1.0)
    assert sweep.mean_minus_3sigma([3.0, 1.0, 2.0]) == pytest.approx(-1.0)


@pytest.mark.parametrize("values", [[], [5.0], [1.0, math.nan]])
def test_mean_minus_3sigma_short_fails(values):
    with pytest.raises(sweep.SweepError):
        sweep.mean_minus_3sigma(values)


def iread(current, q, qb):
    return f"i_read_ua = {current}\nq_level = {q}\nqb_level = {qb}\n"


def test_read_current():
    assert sweep.read_current(iread(47.7, 0.05, 1.08), 1.08) == pytest.approx(47.7)


@pytest.mark.parametrize("text", [iread(47.7, 1.08, 0.0), iread(47.7, 0.5, 0.6), iread(-47.7, 0.05, 1.08),
                                  "i_read_ua = 47.7\nq_level = 0.05\n"])
def test_read_current_bad_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.read_current(text, 1.08)


# check which margin binds, in both orders

def point(snm, dnm, wm):
    return sweep.Point(sweep.Sizes(*sweep.CHOSEN), snm_3sigma_mv=snm, dnm_ua=dnm, wm_mv=wm, iread_ua=40.0)


def test_binding_pulse():
    label, ratio = sweep.binding(point(snm=60.0, dnm=13.0, wm=300.0))
    assert label == "critical pulse"
    assert ratio == pytest.approx(13.0 / 12.0)


def test_binding_write():
    label, ratio = sweep.binding(point(snm=60.0, dnm=24.0, wm=260.0))
    assert label == "write margin"
    assert ratio == pytest.approx(260.0 / 250.0)


def test_binding_missing_fails():
    with pytest.raises(sweep.SweepError):
        sweep.binding(point(snm=math.nan, dnm=24.0, wm=260.0))


def test_verdict():
    assert sweep.verdict(point(snm=60.0, dnm=24.0, wm=260.0)) == "meets aims"
    assert sweep.verdict(point(snm=60.0, dnm=24.0, wm=240.0)) == "under aim: write margin"
    assert sweep.verdict(point(snm=29.0, dnm=24.0, wm=240.0)) == "fails read SNM mean - 3 sigma"
    assert sweep.verdict(point(snm=60.0, dnm=7.0, wm=190.0)) == "fails critical pulse, write margin"


# check the corners and the model header

def test_header_at_fs_hot():
    entry = sweep.corner("fs_hot")
    text = sweep.header(entry)
    assert "cornerMOSlv.lib mos_fs\n" in text
    assert ".temp 85" in text and ".param vdd=1.08" in text
    assert "res_typ\n" in text


def test_header_mismatch_and_seed():
    text = sweep.header(sweep.corner("ss_cold"), seed=7, mismatch=True)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert ".option seed=7 " in text and ".temp -40" in text


def test_unknown_corner_fails():
    with pytest.raises(sweep.SweepError):
        sweep.corner("nocorner")


def test_deck_body(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\nr1 a 0 1\n.END\n")
    assert sweep.deck_body(deck) == "r1 a 0 1\n"
    with pytest.raises(sweep.SweepError):
        sweep.deck_body(tmp_path / "none.sp")


# check the drive-current deck and its reader

def test_drive_deck():
    deck = sweep.drive_deck([("pmos", 0.2), ("nmos", 0.5)])
    assert "x0 d0 0 vdd vdd sg13_lv_pmos w=0.2u l=0.13u" in deck
    assert "x1 d1 vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u" in deck
    assert 'echo "idrive1_ua = $&idrive1"' in deck


def test_drive_currents():
    widths = [("pmos", 0.15), ("pmos", 0.2)]
    found = sweep.drive_currents("idrive0_ua = 28.4\nidrive1_ua = 28.8\n", widths)
    assert found == {("pmos", 0.15): pytest.approx(28.4), ("pmos", 0.2): pytest.approx(28.8)}


@pytest.mark.parametrize("text", ["idrive0_ua = 28.4\n", "idrive0_ua = 28.4\nidrive1_ua = 0\n"])
def test_drive_currents_missing_or_zero_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.drive_currents(text, [("pmos", 0.15), ("pmos", 0.2)])


# check where a limit is said to bind

def test_limits():
    points = [sweep.Point(sweep.Sizes(0.5, ax, 0.15), snm_3sigma_mv=snm, dnm_ua=24.0, wm_mv=wm, iread_ua=40.0)
              for ax, snm, wm in ((0.2, 180.0, 210.0), (0.3, 170.0, 260.0), (0.4, 160.0, 300.0))]
    lines = sweep.limits(points)
    assert lines[0].startswith("- read SNM mean - 3 sigma: least 160.0 at PD 0.5 / AX 0.4 / PU 0.15")
    assert lines[0].endswith("binds nowhere on this grid.")
    assert "1 of 3 variants under the row (200), 1 under the aim (250)" not in lines[2]
    assert "0 of 3 variants under the row (200), 1 under the aim (250)" in lines[2]
    assert lines[3] == "  - PD 0.5, PU 0.15: AX 0.3 to 0.4"
