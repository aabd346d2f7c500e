# Sense threshold bisection, run by ngspice on a behavioural comparator

import re
import shutil
import subprocess

import pytest

from gombit import sa

VDD = 1.2
FIGURES = ("threshold_up_mv", "threshold_down_mv", "offset_mv", "trip_mv", "systematic_mv")
# the split printed is the bitline's at the sense, a few microvolts from the trial's value
SLACK_MV = 0.01


def comparator(up_mv, down_mv):
    """Stands in for the column: at each SAE rise Q turns high if the split exceeds up_mv while Q was
    low, or low if it falls below down_mv while Q was high; qs holds Q from before the sense."""
    return [
        f".param vdd={VDD} th_up={up_mv / 1000} th_dn={down_mv / 1000}",
        "rsae clk sae 100",
        "csae sae 0 50f",
        "cbl bl 0 15f",
        "cblb blb 0 15f",
        "bqs 0 qs i = v(sae) < 0.6 ? 1e-3 * (v(q) - v(qs)) : 0",
        "cqs qs 0 10f",
        "rqs qs 0 1g",
        "bq 0 q i = v(sae) > 0.6 ? 1e-3 * ((v(bl) - v(blb)) > (v(qs) > 0.6 ? th_dn : th_up) ? (1.2 - v(q)) : -v(q)) : 0",
        "cq q 0 10f",
        "rq q 0 1g",
        ".ic v(q)=0 v(qs)=0",
    ]


def run(tmp_path, text):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    deck = tmp_path / "sa.sp"
    deck.write_text(text)
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = done.stdout + done.stderr
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+_mv) = (\S+)$", printed)}
    return figures, printed


def search(tmp_path, up_mv, down_mv):
    return run(tmp_path, sa.deck(comparator(up_mv, down_mv), "Gombit sense threshold on a comparator"))


@pytest.mark.parametrize("up_mv, down_mv", [(20.0, -10.0), (-20.0, 10.0)])
def test_known_thresholds(tmp_path, up_mv, down_mv):
    figures, printed = search(tmp_path, up_mv, down_mv)
    assert set(figures) == set(FIGURES), printed
    # each figure lies on the side a ramp would give: the first split that turned Q over
    assert up_mv - SLACK_MV <= figures["threshold_up_mv"] <= up_mv + sa.RESOLUTION_MV + SLACK_MV
    assert down_mv - sa.RESOLUTION_MV - SLACK_MV <= figures["threshold_down_mv"] <= down_mv + SLACK_MV
    assert figures["offset_mv"] == pytest.approx(20.0, abs=sa.RESOLUTION_MV + SLACK_MV)
    assert figures["trip_mv"] == pytest.approx((up_mv + down_mv) / 2, abs=sa.RESOLUTION_MV + SLACK_MV)
    assert figures["systematic_mv"] == pytest.approx(abs(figures["trip_mv"]))
    assert printed.count("sa: trial on the way up") == sa.TRIALS
    assert printed.count("sa: trial on the way down") == sa.TRIALS


def test_resolution_finer_than_a_millivolt():
    assert sa.RESOLUTION_MV < 1.0 and sa.BRACKET_MV >= 138.0


def test_never_turns_over(tmp_path):
    figures, printed = search(tmp_path, 200.0, -200.0)
    assert not figures
    assert "the high end of the bracket, 138 mV, leaves Q on the way up" in printed
    assert "sa: no figure" in printed


def test_always_turns_over(tmp_path):
    figures, printed = search(tmp_path, -200.0, 200.0)
    assert not figures
    assert "not the level 0 V of a decisive sense" in printed


def test_same_split_on_both_lines_fails(tmp_path):
    text = sa.deck(comparator(20.0, -10.0), "Gombit sense threshold on a comparator")
    text = text.replace("alter @vinn[pwl] = nv", "alter @vinn[pwl] = pv")
    figures, printed = run(tmp_path, text)
    assert not figures
    assert "unsettled or swapped bitlines" in printed


def test_no_sense_edge_fails(tmp_path):
    path = [line.replace("rsae clk sae 100", "rsae 0 sae 100") for line in comparator(20.0, -10.0)]
    figures, printed = run(tmp_path, sa.deck(path, "Gombit sense threshold on a comparator"))
    assert not figures
    assert "has no sense edge in its cycle" in printed


# schedule of the bitline sources

def test_slots_hold_the_trial_split():
    points = sa.schedule()
    vector = [value for point in points for value in point]
    assert len(points) == 1 + 4 * 2 * sa.TRIALS
    for trial in (0, 5, 2 * sa.TRIALS - 1):
        start = sa.CLOCK_START_NS + trial * sa.TRIAL_NS
        first, second = sa.slots(trial)
        assert vector[first - 1] == pytest.approx(start + sa.MOVE_NS + sa.MOVE_EDGE_NS)
        assert vector[second - 1] == pytest.approx(start + sa.BACK_NS)
        # the trial sense starts after the move and the move back after its SAE has fallen
        assert start + sa.MOVE_NS + sa.MOVE_EDGE_NS < start + sa.CYCLE_NS < start + sa.BACK_NS < start + sa.AFTER_NS < start + sa.TRIAL_NS
    assert [split for _, split in points[:3]] == [-sa.BRACKET_MV] * 3
    assert points[-1][1] == sa.BRACKET_MV


# the committed deck

def test_committed_deck_matches(capsys):
    assert sa.main(["--check", str(sa.DECK)]) == 0


def test_changed_deck_fails(tmp_path, capsys):
    copy = tmp_path / "sa.sp"
    copy.write_text(sa.DECK.read_text().replace("reltol=1e-4", "reltol=1e-3"))
    assert sa.main(["--check", str(copy)]) == 1
    assert sa.main(["--check", str(tmp_path / "absent.sp")]) == 1
    assert "differs" in capsys.readouterr().err
