# Area table from a drawn core's GDS

from pathlib import Path

import klayout.db as db
import pytest

from scripts import area

CASES = Path(__file__).parent / "cases" / "area"


def core(path, pitch=3.6, row=1.1, columns=16, rows=16, uneven=False):
    """A made-up core: 16 column boxes 40 um tall, a row periphery 10 x 20 and drivers 5 x 5."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(8, 0)
    text = layout.layer(30, 25)
    blocks = {}
    for name, width, height in (("col16", pitch, 40.0), ("rowdec", 10.0, 20.0), ("drivers", 5.0, 5.0)):
        cell = layout.create_cell(name)
        cell.shapes(metal).insert(db.DBox(0, 0, width, height))
        blocks[name] = cell
    top = layout.create_cell("gombit_core")
    for column in range(columns):
        x = column * pitch + (0.05 if uneven and column == 7 else 0)
        top.insert(db.DCellInstArray(blocks["col16"].cell_index(), db.DTrans(db.DVector(x, 0))))
    top.insert(db.DCellInstArray(blocks["rowdec"].cell_index(), db.DTrans(db.DVector(-10, 0))))
    top.insert(db.DCellInstArray(blocks["drivers"].cell_index(), db.DTrans(db.DVector(-10, -5))))
    for index in range(rows):
        top.shapes(text).insert(db.DText(f"wl{index}", db.DTrans(db.DVector(-1, 20 + (index + 0.5) * row))))
    layout.write(str(path))
    return path


def test_known_areas(tmp_path):
    found = area.measure(core(tmp_path / "core.gds"))
    assert found["cell"] == pytest.approx(3.96)
    assert found["cell_width"] == pytest.approx(3.6) and found["cell_height"] == pytest.approx(1.1)
    assert found["column"] == pytest.approx(144.0)
    assert found["row_periphery"] == pytest.approx(225.0)
    # bounding box: x from -10 to 57.6, y from -5 to 40
    assert found["core"] == pytest.approx(67.6 * 45)
    assert found["bit"] == pytest.approx(67.6 * 45 / 256)


def test_row_pitch_twice_as_tall_doubles_the_cell(tmp_path):
    found = area.measure(core(tmp_path / "core.gds", row=2.2))
    assert found["cell"] == pytest.approx(7.92)


@pytest.mark.parametrize("kind, message", [({"uneven": True}, "evenly"), ({"columns": 15}, "15 col16"),
                                           ({"rows": 15}, "wl0 to wl15")])
def test_broken_cores_fail(tmp_path, kind, message):
    with pytest.raises(area.AreaError, match=message):
        area.measure(core(tmp_path / "core.gds", **kind))


def test_missing_gds_and_cell_fail(tmp_path):
    with pytest.raises(area.AreaError, match="not found"):
        area.measure(tmp_path / "none.gds")
    with pytest.raises(area.AreaError, match="no cell"):
        area.measure(core(tmp_path / "core.gds"), top_name="other")


def test_references_from_lef_sizes():
    refs = area.references(CASES)
    assert refs["kit_macro"] == pytest.approx(409.6 * 100 / 4096)
    # the dlhq_1 is taken, not the dlhq_10 whose name begins the same
    assert refs["register_file"] == pytest.approx((256 * 10 + 80 * 28) / 0.7 / 256)


def test_lef_without_the_macro_or_its_size_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no MACRO"):
        area.lef_size(CASES / "sg13g2_stdcell/lef/sg13g2_stdcell.lef", "sg13g2_inv_1")
    lef = tmp_path / "broken.lef"
    lef.write_text("MACRO x\n  CLASS CORE ;\nEND x\n")
    with pytest.raises(area.AreaError, match="no SIZE"):
        area.lef_size(lef, "x")


def test_readme_table_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n{area.BEGIN}\nold\n{area.END}\ntail\n")
    area.replace(readme, "| new |")
    assert readme.read_text() == f"# x\n{area.BEGIN}\n| new |\n{area.END}\ntail\n"
    readme.write_text("no markers\n")
    with pytest.raises(area.AreaError, match="markers"):
        area.replace(readme, "| new |")
