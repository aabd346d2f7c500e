# Macro model in SystemVerilog: read access figures, margins and the record parser

import re
import subprocess
from pathlib import Path

import pytest

from model import record

ROOT = Path(__file__).absolute().parents[1]
CASES = ROOT / "tests" / "cases" / "model_record"
READ_IMAGE = ROOT / "build" / "model" / "gombit_read_tb.vvp"
MARGIN_IMAGE = ROOT / "build" / "model" / "gombit_margin_tb.vvp"

# Read-bench parameters with a hand-worked answer. The split grows at
# 10 uA / 20 fF = 0.5 V/ns from the wordline at 0.8 ns; SAE is 0.3 ns after its edge.
KNOWN = {
    "t_wl_rise_ns": 0.8, "t_wl_fall_ns": 0.6, "t_sae_ns": 0.3,
    "i_cell_ua": 10, "c_bl_ff": 20, "offset_mv": 50,
    "sa_split0_mv": 50, "sa_split1_mv": 150, "sa_split2_mv": 400, "sa_split3_mv": 1200,
    "sa_delay0_ns": 0.4, "sa_delay1_ns": 0.3, "sa_delay2_ns": 0.2, "sa_delay3_ns": 0.1,
}
# Two-phase: SAE at 2.8 ns, split 1000 mV, SA 0.125 ns. One-phase: SAE at 1.55 ns,
# split 375 mV, SA 0.21 ns.
SENSE_2PH_NS = 2.8 + 0.125
SENSE_1PH_NS = 1.55 + 0.21


@pytest.fixture(scope="module")
def images():
    print("building the model's bench images")
    subprocess.run(["make", "-s", "-f", "mk/model.mk", str(READ_IMAGE.relative_to(ROOT)),
                    str(MARGIN_IMAGE.relative_to(ROOT))], cwd=ROOT, check=True)
    return READ_IMAGE, MARGIN_IMAGE


def run(image, **plusargs):
    args = ["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# read access against the hand-worked answer, both Q delays in both orders

@pytest.mark.parametrize("rise, fall", [(0.5, 0.2), (0.2, 0.5)])
def test_read_known_answer(images, rise, fall):
    values = figures(run(images[0], t_q_rise_ns=rise, t_q_fall_ns=fall, **KNOWN))
    assert values["t_read0_ns"] == pytest.approx(SENSE_2PH_NS + fall, abs=2e-3)
    assert values["t_read1_ns"] == pytest.approx(SENSE_2PH_NS + rise, abs=2e-3)
    assert values["t_read_ns"] == pytest.approx(SENSE_2PH_NS + max(rise, fall), abs=2e-3)
    assert values["t_read_1ph_ns"] == pytest.approx(SENSE_1PH_NS + max(rise, fall), abs=2e-3)
    assert values["split_mv"] == pytest.approx(1000.0, abs=1.0)
    assert values["errors"] == 0


def test_read_defaults(images):
    # P2 edge 2.5 ns + SAE 0.2418 + sense at full split 0.2030 + Q rise 0.2910
    values = figures(run(images[0]))
    assert values["t_read_ns"] == pytest.approx(3.2358, abs=0.002)
    assert values["t_read_1ph_ns"] == pytest.approx(1.9858, abs=0.002)
    assert values["split_mv"] == pytest.approx(1200.0, abs=1.0)
    assert values["errors"] == 0


def test_split_clamps_at_vdd(images):
    values = figures(run(images[0], vdd=0.9, **KNOWN))
    assert values["split_mv"] == pytest.approx(900.0, abs=1.0)


def test_split_below_offset_reads_unknown(images):
    # 375 mV at the one-phase sense, under a 500 mV offset: that read's 16 bits go X
    values = figures(run(images[0], **{**KNOWN, "offset_mv": 500}))
    assert values["errors"] == 16
    assert figures(run(images[0], **{**KNOWN, "offset_mv": 300}))["errors"] == 0


def test_read_upsets_without_snm(images):
    # The upset rows read X, so the last read's Q cannot move and the run fails
    result = run(images[0], snm_mv=0)
    assert result.returncode != 0
    assert "did not move" in result.stdout
    assert figures(run(images[0], snm_mv=20))["errors"] == 0


# unreadable parameters stop the run

@pytest.mark.parametrize("plusarg", ["+t_sae_ns=fast", "+c_bl_ff=", "+c_bl_ff", "+vdd=1.2V",
                                     "+sa_split2_mv=100", "+c_bl_ff=0"])
def test_bad_parameter_fails(images, plusarg):
    result = subprocess.run(["vvp", "-n", str(images[0]), plusarg], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "t_read_ns" not in result.stdout


# write margin and critical pulse

def test_write_without_margin_fails(images):
    assert figures(run(images[1]))["errors"] == 0
    assert figures(run(images[1], wm_mv=0))["errors"] == 16


@pytest.mark.parametrize("amplitude, width, flips", [(40, 3, 1), (30, 3, 0), (40, 2.5, 0), (38.28, 3, 1)])
def test_pulse_flips_at_critical_current(images, amplitude, width, flips):
    assert figures(run(images[1], pulse_ua=amplitude, pulse_ns=width))["flips"] == flips


def test_pulse_follows_parameter(images):
    assert figures(run(images[1], pulse_ua=20, i_crit_ua=15))["flips"] == 1
    assert figures(run(images[1], pulse_ua=20, i_crit_ua=25))["flips"] == 0


# the record's log parser

def test_record_log_parsed():
    run_figures = record.parse_log((CASES / "record_clean.log").read_text())
    assert (run_figures["accesses"], run_figures["reads"], run_figures["failures"]) == (320, 160, 0)
    assert run_figures["seconds"] == pytest.approx(0.52)


def test_record_log_keeps_failures():
    run_figures = record.parse_log((CASES / "record_failing.log").read_text())
    assert run_figures["failures"] == 2
    assert len(run_figures["notes"]) == 2


@pytest.mark.parametrize("name", ["record_garbled.log", "record_truncated.log"])
def test_record_log_bad_fails(name):
    with pytest.raises(record.RecordError):
        record.parse_log((CASES / name).read_text())


def test_record_missing_log_fails(tmp_path):
    assert record.main([str(tmp_path), str(tmp_path / "record.md"), "--steps", "10"]) == 1
    assert not (tmp_path / "record.md").exists()


def test_record_written(tmp_path):
    for width in record.WIDTHS:
        (tmp_path / f"record_wlw{width}.log").write_text((CASES / "record_clean.log").read_text())
    out = tmp_path / "record.md"
    assert record.main([str(tmp_path), str(out), "--steps", "10"]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by")
    assert "| all | 1280 | 640 | 0 |" in text
