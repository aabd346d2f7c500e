# Layout rule checks

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).absolute().parents[1]
ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)
TOLERANCE = 0.01


def draw(folder, shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = Path(folder, f"{name}.gds")
    layout.write(str(path))
    return path


def run(path, capsys, *options):
    code = rules.main([str(path), *options])
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}


def tied(nplus, ties):
    return {ACTIV: nplus + ties, PSD: ties}


# measure the tie distance to the far edge or corner

@pytest.mark.parametrize("nplus, ties, worst", [
    ([(6, 0, 8, 1)], [(0, 0, 1, 1)], 7.0),
    ([(4, 5, 7, 9)], [(0, 0, 1, 1)], 10.0),
    ([(0.5, 0, 29.5, 1)], [(-1, 0, 0, 1), (30, 0, 31, 1)], 15.0),
    ([(9, 9, 11, 11)], [(0, 0, 20, 2), (0, 18, 20, 20), (0, 2, 2, 18), (18, 2, 20, 18)], 8.0),
], ids=["far_edge", "far_corner", "between_ties", "inside_ring"])
def test_tie_distance(tmp_path, capsys, nplus, ties, worst):
    code, figures = run(draw(tmp_path, tied(nplus, ties)), capsys)
    assert code == 0
    assert figures["worst_tie_um"] == pytest.approx(worst, abs=TOLERANCE)
    assert figures["lu_b_violations"] == 0


def test_lu_b_pass(tmp_path, capsys):
    code, figures = run(draw(tmp_path, tied([(5, 0, 19.9, 1)], [(0, 0, 1, 1)])), capsys)
    assert code == 0
    assert figures["lu_b_violations"] == 0
    assert figures["worst_tie_um"] == pytest.approx(18.9, abs=TOLERANCE)


def test_lu_b_violations(tmp_path, capsys):
    nplus = [(5, 0, 25, 1), (0, 3, 1, 31), (3, 3, 4, 4)]
    code, figures = run(draw(tmp_path, tied(nplus, [(0, 0, 1, 1)])), capsys)
    assert code == 1
    assert figures["lu_b_violations"] == 2
    assert figures["worst_tie_um"] == pytest.approx(30.0, abs=TOLERANCE)


def test_nwell_not_tied(tmp_path, capsys):
    shapes = tied([(6, 0, 8, 1), (60, 0, 62, 1)], [(0, 0, 1, 1)])
    shapes[NWELL] = [(59, -1, 63, 2)]
    code, figures = run(draw(tmp_path, shapes), capsys)
    assert code == 0
    assert figures["worst_tie_um"] == pytest.approx(7.0, abs=TOLERANCE)


def test_instances_flattened(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top, spare, device = (layout.create_cell(name) for name in ("top", "spare", "device"))
    device.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 1))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(10, 0))))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, 5))))
    for layer in (ACTIV, PSD):
        top.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
        spare.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert run(path, capsys)[0] == 2
    code, figures = run(path, capsys, "--top", "top")
    assert code == 0
    assert figures["worst_tie_um"] == pytest.approx(11.0, abs=TOLERANCE)


def test_no_tie(tmp_path, capsys):
    code, figures = run(draw(tmp_path, {ACTIV: [(0, 0, 2, 1), (5, 0, 6, 1)]}), capsys)
    assert code == 1
    assert figures["lu_b_violations"] == 2
    assert "worst_tie_um" not in figures


# draw a wide line beside a narrow one in either order

WIDE_CASES = [(rule.name, rule.layer, rule.width_um, rule.run_um, rule.space_um) for rule in rules.WIDE_RULES]


def pair(width, length, space, wide_first, narrow):
    lines = [width, narrow] if wide_first else [narrow, width]
    return [(0, 0, lines[0], length), (lines[0] + space, 0, lines[0] + space + lines[1], length)]


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("name, layer, width, length, space", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
@pytest.mark.parametrize("case, expected", [("violation", 1), ("space_equal", 0), ("width_equal", 0), ("run_equal", 0)])
def test_wide_metal(tmp_path, capsys, name, layer, width, length, space, wide_first, case, expected):
    drawn = {
        "violation": (width + 0.01, length + 0.01, space - 0.01),
        "space_equal": (width + 0.01, length + 0.01, space),
        "width_equal": (width, length + 0.01, space - 0.01),
        "run_equal": (width + 0.01, length, space - 0.01),
    }[case]
    code, figures = run(draw(tmp_path, {layer: pair(*drawn, wide_first, width / 2)}), capsys)
    assert figures[f"{name}_violations"] == expected
    assert figures["wide_metal_violations"] == expected
    assert code == expected


def test_two_wide_lines_facing(tmp_path, capsys):
    code, figures = run(draw(tmp_path, {METAL1: pair(0.4, 5, 0.2, True, 0.4)}), capsys)
    assert figures["m1_e_violations"] == 1


def test_inductor_not_wide(tmp_path, capsys):
    shapes = {TOPMETAL2: pair(6, 60, 4, True, 2), IND: [(-1, -1, 7, 61)]}
    code, figures = run(draw(tmp_path, shapes), capsys)
    assert figures["tm2_br_violations"] == 0


# refuse what cannot be measured

def test_missing_gds(tmp_path, capsys):
    code, figures = run(tmp_path / "absent.gds", capsys)
    assert code == 2
    assert figures == {}


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02\x02\x58"], ids=["random", "gds_header"])
def test_garbled_gds(tmp_path, capsys, head):
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + random.Random(1).randbytes(4096))
    code, figures = run(path, capsys)
    assert code == 2
    assert figures == {}


def test_missing_top_cell(tmp_path, capsys):
    code, figures = run(draw(tmp_path, tied([(6, 0, 8, 1)], [(0, 0, 1, 1)])), capsys, "--top", "absent")
    assert code == 2
    assert figures == {}


def test_empty_layout(tmp_path, capsys):
    code, figures = run(draw(tmp_path, {}), capsys)
    assert code == 2
    assert figures == {}


def test_command_line(tmp_path):
    path = draw(tmp_path, tied([(5, 0, 25, 1)], [(0, 0, 1, 1)]))
    result = subprocess.run([sys.executable, "-m", "layout.rules", str(path)], cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert result.returncode == 1
    assert float(figures["lu_b_violations"]) == 1
    assert float(figures["worst_tie_um"]) == pytest.approx(24.0, abs=TOLERANCE)
