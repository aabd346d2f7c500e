# Row periphery and line drivers: the frame the core's assembly wires to

import klayout.db as db
import pytest

from layout import drivers, frame, rowdec

METAL3, METAL3_TEXT, METAL2_TEXT = (30, 0), (30, 25), (10, 25)


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    texts = {}
    for layer in (METAL3_TEXT, METAL2_TEXT):
        for shape in top.shapes(layout.layer(*layer)).each():
            texts.setdefault(shape.text_string, []).append((layer, shape.dtext.x, shape.dtext.y))
    metal3 = [shape.dbox for shape in top.shapes(layout.layer(*METAL3)).each()]
    return top.dbbox(), texts, metal3


@pytest.fixture(scope="module")
def row_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("rowdec") / "rowdec.gds"
    rowdec.main(str(path))
    return read(path, "rowdec")


def test_wordlines_leave_at_the_frame_heights(row_gds):
    box, texts, metal3 = row_gds
    for r in range(frame.ROWS):
        (layer, x, y), = texts[f"WL{r}"]
        assert layer == METAL3_TEXT
        assert y == pytest.approx(r * frame.ROW + frame.Y_WL, abs=1e-3)
        # the labelled Metal3 line reaches the array's edge at x = 0
        assert any(b.left <= x <= b.right and b.bottom <= y <= b.top and b.right == pytest.approx(0) for b in metal3)


def test_strip_sits_left_of_the_array_and_stays_narrow(row_gds):
    box, texts, _ = row_gds
    assert box.right == pytest.approx(0)
    assert box.width() <= 12.0
    # predecoders and address buffers below row 0, the row gates up to row 15
    assert box.bottom < 0 and box.top >= frame.ROWS * frame.ROW
    for name in ("A0", "A1", "A2", "A3", "WLEN", "VDD", "VSS"):
        assert name in texts


def test_drivers_inputs_left_outputs_right(tmp_path):
    path = tmp_path / "drivers.gds"
    drivers.main(str(path))
    box, texts, _ = read(path, "drivers")
    for name in ("PCH_B", "WLEN", "SAE", "WE"):
        (layer, x, _), = texts[name]
        assert layer == METAL3_TEXT and x < box.left + 0.2
    for name in ("pchb_line", "wlen_line", "sae_line", "we_line"):
        for layer, x, _ in texts[name]:
            assert layer == METAL3_TEXT and x > box.right - 0.2
