# Read SNM extraction

from pathlib import Path

import numpy as np
import pytest

from gombit import snm

VDD = 1.2
SWEEP = np.linspace(0.0, VDD, 601)
CASE = Path(__file__).parent / "cases" / "snm_step"
TOLERANCE = 3e-3


def step(threshold, low=0.0, high=VDD):
    return np.where(SWEEP < threshold, high, low)


def margins(threshold_a, threshold_b, low_a=0.0, low_b=0.0, high_a=VDD, high_b=VDD):
    return snm.butterfly((SWEEP, step(threshold_a, low_a, high_a)), (SWEEP, step(threshold_b, low_b, high_b)))


def write(folder, name, q, qb, sweep=SWEEP):
    lines = [" v-sweep         v(xcell.q)      v(xcell.qb)"] + [f" {s:.8e}  {a:.8e}  {b:.8e}" for s, a, b in zip(sweep, q, qb)]
    Path(folder, name).write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    code = snm.main([str(folder)])
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, printed.err


# check ideal inverters, whose lobes are rectangles

def test_step_inverters():
    found = margins(0.4, 0.5)
    assert found.q_low == pytest.approx(0.4, abs=TOLERANCE)
    assert found.q_high == pytest.approx(0.5, abs=TOLERANCE)
    assert found.read == pytest.approx(0.4, abs=TOLERANCE)


def test_lobe_sizes_swapped():
    found = margins(0.5, 0.4)
    assert found.q_low == pytest.approx(0.5, abs=TOLERANCE)
    assert found.q_high == pytest.approx(0.4, abs=TOLERANCE)
    assert found.read == pytest.approx(0.4, abs=TOLERANCE)


def test_curves_swapped():
    curve_a, curve_b = (SWEEP, step(0.4)), (SWEEP, step(0.5))
    found = snm.butterfly(curve_b, curve_a)
    assert found.q_low == pytest.approx(0.5, abs=TOLERANCE)
    assert found.q_high == pytest.approx(0.4, abs=TOLERANCE)
    assert found.read == pytest.approx(0.4, abs=TOLERANCE)


def test_finite_gain():
    # flat to 0.35 V, then a straight fall to 0 at 0.85 V: the square's side is 0.35 V
    curve = np.interp(SWEEP, [0.0, 0.35, 0.85, VDD], [VDD, VDD, 0.0, 0.0])
    found = snm.butterfly((SWEEP, curve), (SWEEP, curve))
    assert found.q_low == pytest.approx(0.35, abs=1e-3)
    assert found.q_high == pytest.approx(0.35, abs=1e-3)


def test_read_levels_and_tails():
    # Levels short of the rails leave tails past the stable points.
    found = margins(0.45, 0.55, low_a=0.1, low_b=0.15, high_a=1.1, high_b=1.15)
    assert found.q_low == pytest.approx(min(0.45 - 0.15, 1.1 - 0.55), abs=TOLERANCE)
    assert found.q_high == pytest.approx(min(1.15 - 0.45, 0.55 - 0.1), abs=TOLERANCE)


def test_small_lobe_stays_positive():
    found = margins(0.45, 0.55, low_a=0.1, low_b=0.43, high_a=1.1, high_b=1.15)
    assert found.read == pytest.approx(0.02, abs=TOLERANCE)


# check cells that keep one state only

@pytest.mark.parametrize("low_a, low_b", [(0.1, 0.5), (0.6, 0.15)])
def test_monostable_is_zero(low_a, low_b):
    found = margins(0.45, 0.55, low_a=low_a, low_b=low_b, high_a=1.1, high_b=1.15)
    assert found.read == 0.0
    assert found.q_low == 0.0 and found.q_high == 0.0


def test_monostable_smooth_is_zero():
    def smooth(threshold, low):
        return low + (1.19 - low) / 2 * (1 - np.tanh((SWEEP - threshold) / 0.04))

    for curve_a, curve_b in [(smooth(0.45, 0.1), smooth(0.6, 0.5)), (smooth(0.6, 0.5), smooth(0.45, 0.1))]:
        assert snm.butterfly((SWEEP, curve_a), (SWEEP, curve_b)).read == 0.0


def test_closed_lobe_with_solver_noise_is_zero():
    # Curve B runs along curve A's fall with 10 uV of noise, so the q-high lobe has closed.
    curve_a = np.interp(SWEEP, [0.0, 0.4, 0.8, VDD], [VDD, VDD, 0.0, 0.0])
    curve_b = np.where(SWEEP < 0.6, 0.8 - SWEEP / 3, np.interp(SWEEP, [0.6, 0.7, VDD], [0.6, 0.0, 0.0]))
    noise = np.where(SWEEP < 0.6, np.random.default_rng(1).normal(0.0, 1e-5, len(SWEEP)), 0.0)
    assert snm.butterfly((SWEEP, curve_a), (SWEEP, curve_b + noise)).read == 0.0


def test_extra_crossings_fail():
    stairs = np.where(SWEEP < 0.3, VDD, np.where(SWEEP < 0.9, 0.6, 0.0))
    with pytest.raises(snm.SnmError, match="2 falling crossings"):
        snm.butterfly((SWEEP, stairs), (SWEEP, stairs))


def test_rising_curve_fails():
    with pytest.raises(snm.SnmError, match="no falling transfer curve"):
        snm.butterfly((SWEEP, step(0.4)), (SWEEP, SWEEP))


# read files from the command line

def test_case_files(capsys):
    code, figures, _ = run(CASE, capsys)
    assert code == 0
    assert figures["read_snm_mv"] == pytest.approx(405, abs=5)
    assert figures["snm_q_low_mv"] == pytest.approx(405, abs=5)
    assert figures["snm_q_high_mv"] == pytest.approx(505, abs=5)


def test_monostable_prints_zero(tmp_path, capsys):
    write(tmp_path, "force_q.txt", SWEEP, step(0.45, 0.1, 1.1))
    write(tmp_path, "force_qb.txt", step(0.55, 0.5, 1.15), SWEEP)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["read_snm_mv"] == 0.0


def test_folder_from_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASE))
    assert snm.main([]) == 0
    assert "read_snm_mv = " in capsys.readouterr().out


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def damaged(tmp_path, name, change):
    for file in ("force_q.txt", "force_qb.txt"):
        lines = (CASE / file).read_text().splitlines()
        Path(tmp_path, file).write_text("\n".join(change(lines) if file == name else lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("name, change, message", [
    ("force_q.txt", lambda lines: lines[:60], "short of"),
    ("force_qb.txt", lambda lines: lines[:60], "short of"),
    ("force_q.txt", lambda lines: lines[:8], "points"),
    ("force_q.txt", lambda lines: [], "points"),
    ("force_qb.txt", lambda lines: lines[:50] + [" 1.0e-01  2.0e-01"] + lines[51:], "columns"),
    ("force_q.txt", lambda lines: lines[:50] + [" 0.49 0.49 0.49 1.2"] + lines[51:], "columns"),
    ("force_q.txt", lambda lines: lines[:50] + [" 4.9e-01  4.9e-01  nan"] + lines[51:], "NaN"),
    ("force_q.txt", lambda lines: lines[:50] + [" 4.9e-01  ********  1.2e+00"] + lines[51:], "not a number"),
    ("force_qb.txt", lambda lines: lines[:1] + lines[1:][::-1], "rise"),
    ("force_q.txt", lambda lines: lines[:30] + lines[40:41] + lines[31:40] + lines[41:], "rise"),
])
def test_garbled_input_fails(tmp_path, capsys, name, change, message):
    code, figures, error = run(damaged(tmp_path, name, change), capsys)
    assert code == 1
    assert "read_snm_mv" not in figures
    assert message in error


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "force_q.txt").write_text((CASE / "force_q.txt").read_text())
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and not figures
    assert "force_qb.txt: no such VTC file" in error


def test_files_swapped_fail(tmp_path, capsys):
    (tmp_path / "force_q.txt").write_text((CASE / "force_qb.txt").read_text())
    (tmp_path / "force_qb.txt").write_text((CASE / "force_q.txt").read_text())
    code, figures, error = run(tmp_path, capsys)
    assert code == 1 and not figures
    assert "does not follow the sweep" in error


def test_unforced_node_fails(tmp_path, capsys):
    write(tmp_path, "force_q.txt", SWEEP * 0.5, step(0.4))
    write(tmp_path, "force_qb.txt", step(0.5), SWEEP)
    code, _, error = run(tmp_path, capsys)
    assert code == 1
    assert "node q does not follow the sweep" in error


# refuse curves that climb back

def test_rising_case_fails(capsys):
    code, figures, error = run(CASE.parent / "snm_rising", capsys)
    assert code == 1 and not figures
    assert "curve A rises by 20.0 mV" in error


@pytest.mark.parametrize("order", ["a", "b"])
def test_small_rise_fails_either_curve(order):
    bumped = np.where((SWEEP > 0.8) & (SWEEP < 0.9), 0.005, step(0.5))
    curves = [(SWEEP, step(0.4)), (SWEEP, bumped)]
    if order == "b":
        curves.reverse()
    with pytest.raises(snm.SnmError, match="rises by 5.0 mV"):
        snm.butterfly(*curves)


def test_solver_noise_passes():
    wiggle = step(0.5) + np.where(SWEEP > 0.8, np.random.default_rng(2).uniform(0.0, 5e-4, len(SWEEP)), 0.0)
    assert snm.butterfly((SWEEP, step(0.4)), (SWEEP, wiggle)).read == pytest.approx(0.4, abs=TOLERANCE)
