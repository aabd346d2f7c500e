# Macro model in SystemVerilog: read access figures, margins, parameters and the record

import re
import subprocess
from pathlib import Path

import pytest

from gombit import model as bench
from model import record

ROOT = Path(__file__).absolute().parents[1]
CASES = ROOT / "tests" / "cases" / "model_record"
READ_IMAGE = ROOT / "build" / "model" / "gombit_read_tb.vvp"
MARGIN_IMAGE = ROOT / "build" / "model" / "gombit_margin_tb.vvp"

# Read-bench parameters with a hand-worked answer. The far wordline is up at 0.8 ns and SAE
# arrives 0.3 ns after its edge. Two-phase: SAE at 2.8 ns, 2.0 ns of wordline, split 1000 mV,
# SA 0.125 ns. One-phase: SAE at 1.55 ns, 0.75 ns of wordline, split 600 mV (I x t / C through
# the 0.1 ns point would give 375 mV), SA 0.175 ns.
KNOWN = {
    "vdd": 1.2, "phase_ns": 1.25,
    "t_wl_rise_ns": 0.8, "t_wl_fall_ns": 0.6, "t_sae_ns": 0.3, "t_pch_ns": 0.9, "t_we_ns": 0.7,
    "offset_mv": 50,
    "split_t0_ns": 0.1, "split0_mv": 50, "split_t1_ns": 0.2, "split1_mv": 150, "split_t2_ns": 0.5, "split2_mv": 400,
    "split_t3_ns": 1.0, "split3_mv": 800, "split_t4_ns": 2.0, "split4_mv": 1000,
    "sa_split0_mv": 50, "sa_split1_mv": 150, "sa_split2_mv": 400, "sa_split3_mv": 1200,
    "sa_delay0_ns": 0.4, "sa_delay1_ns": 0.3, "sa_delay2_ns": 0.2, "sa_delay3_ns": 0.1,
    "t_q_rise_ns": 0.25, "t_q_fall_ns": 0.2,
    "snm_mv": 200, "wm_mv": 300,
    "crit_width0_ns": 0.5, "crit0_ua": 60, "crit_width1_ns": 3, "crit1_ua": 38, "crit_width2_ns": 20, "crit2_ua": 30,
}
SENSE_2PH_NS = 2.8 + 0.125
SENSE_1PH_NS = 1.55 + 0.175


@pytest.fixture(scope="module")
def images():
    print("building the model's bench images")
    subprocess.run(["make", "-s", "-f", "mk/model.mk", str(READ_IMAGE.relative_to(ROOT)),
                    str(MARGIN_IMAGE.relative_to(ROOT))], cwd=ROOT, check=True)
    return READ_IMAGE, MARGIN_IMAGE


def run(image, **changes):
    plusargs = {**KNOWN, **changes}
    args = ["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items() if value is not None]
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=120)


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
    values = figures(run(images[0], t_q_rise_ns=rise, t_q_fall_ns=fall))
    assert values["t_read0_ns"] == pytest.approx(SENSE_2PH_NS + fall, abs=2e-3)
    assert values["t_read1_ns"] == pytest.approx(SENSE_2PH_NS + rise, abs=2e-3)
    assert values["t_read_ns"] == pytest.approx(SENSE_2PH_NS + max(rise, fall), abs=2e-3)
    assert values["t_pw_q_ns"] == pytest.approx(SENSE_2PH_NS - 2.5 + max(rise, fall), abs=2e-3)
    assert values["t_read_1ph_ns"] == pytest.approx(SENSE_1PH_NS + max(rise, fall), abs=2e-3)
    assert values["t_pw_q_1ph_ns"] == pytest.approx(SENSE_1PH_NS - 1.25 + max(rise, fall), abs=2e-3)
    assert values["split_mv"] == pytest.approx(1000.0, abs=1.0)
    assert values["split_1ph_mv"] == pytest.approx(600.0, abs=1.0)
    assert values["errors"] == 0


def test_split_follows_the_table_not_the_slope(images):
    # moving one table point moves the one-phase split by its share: 0.75 ns lies halfway between
    # 0.5 and 1.0 ns, so 800 -> 1000 mV at 1.0 ns gives 700 mV
    values = figures(run(images[0], split3_mv=1000))
    assert values["split_1ph_mv"] == pytest.approx(700.0, abs=1.0)
    assert values["split_mv"] == pytest.approx(1000.0, abs=1.0)


def test_split_agrees_with_the_bench_interpolation(images):
    table = [(KNOWN[f"split_t{i}_ns"], KNOWN[f"split{i}_mv"]) for i in range(5)]
    values = figures(run(images[0]))
    assert values["split_1ph_mv"] == pytest.approx(bench.split_at(table, 1.25 + 0.3 - 0.8), abs=1.0)


def test_split_clamps_at_vdd(images):
    values = figures(run(images[0], vdd=0.9))
    assert values["split_mv"] == pytest.approx(900.0, abs=1.0)


def test_split_below_offset_reads_unknown(images):
    # 600 mV at the one-phase sense, under a 650 mV offset: that read's 16 bits go X
    assert figures(run(images[0], offset_mv=650))["errors"] == 16
    assert figures(run(images[0], offset_mv=550))["errors"] == 0


# margins below the specification's bounds

def test_read_below_the_snm_bound_is_unknown(images):
    # 29 mV is under the specification's 30 mV: the first read upsets its row and reads X
    result = run(images[0], snm_mv=29)
    assert result.returncode != 0 or figures(result)["errors"] >= 16
    assert figures(run(images[0], snm_mv=31))["errors"] == 0


def test_write_below_the_margin_bound_is_unknown(images):
    assert figures(run(images[1], wm_mv=201))["errors"] == 0
    assert figures(run(images[1], wm_mv=199))["errors"] == 16


# critical pulse by charge and width: 30 fC below 0.5 ns, 30 to 114 fC between 0.5 and 3 ns,
# 114 to 600 fC between 3 and 20 ns, 30 uA beyond

@pytest.mark.parametrize("amplitude, width, flips", [
    (1000, 2.9, 1),     # far above the charge at any width
    (37, 1000, 1),      # a long pulse above the 30 uA of the longest width
    (29, 1000, 0),
    (39, 3, 1), (37, 3, 0),
    (160, 0.2, 1), (140, 0.2, 0),   # charge held below the shortest width: 30 fC
    (48, 1, 1), (45, 1, 0),         # 46.8 fC at 1 ns
])
def test_pulse_acts_by_charge_and_width(images, amplitude, width, flips):
    assert figures(run(images[1], pulse_ua=amplitude, pulse_ns=width))["flips"] == flips


def test_pulse_follows_parameter(images):
    assert figures(run(images[1], pulse_ua=20, pulse_ns=3, crit1_ua=15))["flips"] == 1
    assert figures(run(images[1], pulse_ua=20, pulse_ns=3, crit1_ua=25))["flips"] == 0


# every parameter required and printed back

def test_parameters_printed_back(images):
    result = run(images[0])
    printed = bench.compare_parameters(KNOWN, result.stdout)
    assert printed["t_sae_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["t_sae_ns", "offset_mv", "phase_ns", "split_t4_ns", "crit2_ua"])
def test_missing_parameter_fails(images, name):
    result = run(images[0], **{name: None})
    assert result.returncode != 0
    assert f"+{name}=" in result.stdout
    assert "t_read_ns" not in result.stdout


def test_misspelt_parameter_fails(images):
    # +t_sae=0.6 in place of +t_sae_ns: the model stops, and the bench's comparison names it too
    result = run(images[0], t_sae_ns=None, t_sae=0.6)
    assert result.returncode != 0
    assert "+t_sae_ns=" in result.stdout
    with pytest.raises(bench.ModelError, match="t_sae"):
        bench.compare_parameters({**KNOWN, "t_sae": 0.6}, run(images[0]).stdout)


@pytest.mark.parametrize("plusarg", ["+t_sae_ns=fast", "+t_pch_ns=", "+vdd=1.2V", "+sa_split2_mv=100", "+vdd=0",
                                     "+split_t2_ns=0.15", "+crit_width1_ns=0.4"])
def test_bad_parameter_fails(images, plusarg):
    name, value = plusarg[1:].split("=")
    result = run(images[0], **{name: value})
    assert result.returncode != 0
    assert "t_read_ns" not in result.stdout


# the record's parameter files and logs

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    bench.write_parameters(path, {"vdd": 1.08, "t_sae_ns": 0.36345678}, "ss_cold")
    corner, arguments = record.read_parameters(path.read_text())
    assert corner == "ss_cold"
    assert arguments == ["+vdd=1.08", "+t_sae_ns=0.363457"]


@pytest.mark.parametrize("text", ["+vdd=1.2\n", "# gombit model parameters, corner: tt\n",
                                  "# gombit model parameters, corner: tt\n+vdd=1.2\nvdd = 1.2\n"])
def test_parameter_file_bad_fails(text):
    with pytest.raises(record.RecordError):
        record.read_parameters(text)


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


def test_record_missing_parameters_fail(tmp_path):
    assert record.main(["--image", "none.vvp", "--runs", str(tmp_path), "--steps", "10",
                        "--out", str(tmp_path / "record.md"), "--logs", str(tmp_path)]) == 1
    assert not (tmp_path / "record.md").exists()


def test_record_written_with_width_0_apart(tmp_path):
    clean = record.parse_log((CASES / "record_clean.log").read_text())
    failing = record.parse_log((CASES / "record_failing.log").read_text())
    runs = {("tt", width): clean for width in record.WIDTHS} | {("ss_cold", width): clean for width in record.WIDTHS}
    runs["ss_cold", 0] = failing
    out = tmp_path / "record.md"
    assert record.write_record(runs, 10, out) == failing["failures"]
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by")
    assert "| all | widths 1 to 3 | 1920 | 960 | 0 |" in text
    assert f"| all | WLW 0 | {320 + failing['accesses']} | {160 + failing['reads']} | {failing['failures']} |" in text
    assert "| ss_cold | 0 (acts as 2) |" in text


def test_record_runs_the_bench(images, tmp_path):
    subprocess.run(["make", "-s", "-f", "mk/model.mk", "build/model/gombit_record_tb.vvp"], cwd=ROOT, check=True)
    folder = tmp_path / "run"
    folder.mkdir()
    bench.write_parameters(folder / "model.params", KNOWN, "tt")
    out = tmp_path / "record.md"
    assert record.main(["--image", str(ROOT / "build" / "model" / "gombit_record_tb.vvp"), "--runs", str(folder),
                        "--steps", "2", "--out", str(out), "--logs", str(tmp_path)]) == 0
    assert "| all | widths 1 to 3 | 192 | 96 | 0 |" in out.read_text()
