"""Gombit area table, measured from the drawn core's GDS

The cell is the column pitch (the spacing of the col16 instances) by the row pitch (the spacing of the
wordline labels wl0 to wl15, one in the middle of each row); the column, the row periphery (rowdec and
drivers) and the core are their instances' bounding boxes. Beside them: the kit's 64x64 SRAM macro and
a latch register file in kit cells (256 dlhq_1 and a read mux of 80 mux4_1 at 70% utilization), both
from the kit's LEF sizes. With --readme FILE the table replaces the one between its markers.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

BITS = 256
BEGIN = "<!-- area table: typed out by scripts/area.py from the drawn core's GDS -->"
END = "<!-- end of area table -->"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref")
KIT_MACRO = ("sg13g2_sram/lef/RM_IHPSG13_1P_64x64_c2_bm_bist.lef", "RM_IHPSG13_1P_64x64_c2_bm_bist", 64 * 64)
STDCELL_LEF = "sg13g2_stdcell/lef/sg13g2_stdcell.lef"
# a 16x16 latch register file: one latch a bit and a 16:1 read mux a bit of the output, as 4:1 muxes
# in two levels (4 + 1 a bit: 80), placed at 70% utilization
REGISTER_FILE = {"sg13g2_dlhq_1": 256, "sg13g2_mux4_1": 80}
UTILIZATION = 0.7


class AreaError(Exception):
    pass


def lef_size(path, macro):
    """The SIZE of a MACRO in a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} not found")
    text = path.read_text(errors="replace")
    block = re.search(rf"(?ms)^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text)
    if not block:
        raise AreaError(f"no MACRO {macro} in {path}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block[1])
    if not size:
        raise AreaError(f"MACRO {macro} in {path} has no SIZE")
    return float(size[1]), float(size[2])


def instances(top, name):
    """Bounding boxes, in um, of the instances of the cell called name in top."""
    found = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == name]
    if not found:
        raise AreaError(f"{top.name} places no {name}")
    return found


def labels(top, pattern):
    """(text, x, y) of the top cell's labels whose text matches pattern, on any layer."""
    found = []
    layout = top.layout()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if re.fullmatch(pattern, shape.text_string):
                found.append((shape.text_string, shape.dtext.x, shape.dtext.y))
    return found


def measure(path, top_name="gombit_core"):
    """Areas in um2 from the core's GDS: cell, column, row periphery, core, and the core a bit."""
    if not Path(path).is_file():
        raise AreaError(f"{path} not found")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(top_name)
    if top is None:
        raise AreaError(f"{path} has no cell {top_name}")
    columns = sorted(box.left for box in instances(top, "col16"))
    if len(columns) != 16:
        raise AreaError(f"{top_name} places {len(columns)} col16, not 16")
    steps = {round(b - a, 4) for a, b in zip(columns, columns[1:])}
    if len(steps) != 1:
        raise AreaError(f"the columns are not evenly spaced: steps {sorted(steps)}")
    pitch = steps.pop()
    rows = {}
    for text, _, y in labels(top, r"wl\d+"):
        rows.setdefault(int(text[2:]), y)
    if sorted(rows) != list(range(16)):
        raise AreaError(f"wordline labels found: {sorted(rows)}; wl0 to wl15 needed")
    row = (rows[15] - rows[0]) / 15
    if row <= 0:
        raise AreaError("wl15 is not above wl0")
    column = instances(top, "col16")[0]
    periphery = sum(box.area() for name in ("rowdec", "drivers") for box in instances(top, name))
    core = top.dbbox().area()
    return {"cell": pitch * row, "cell_width": pitch, "cell_height": row,
            "column": pitch * column.height(), "column_height": column.height(),
            "row_periphery": periphery, "core": core, "core_width": top.dbbox().width(),
            "core_height": top.dbbox().height(), "bit": core / BITS}


def references(kit=KIT):
    """um2 a bit of the kit's 64x64 macro and of a latch register file in kit cells."""
    lef, macro, bits = KIT_MACRO
    width, height = lef_size(Path(kit) / lef, macro)
    cells = sum(count * (lambda size: size[0] * size[1])(lef_size(Path(kit) / STDCELL_LEF, name))
                for name, count in REGISTER_FILE.items())
    return {"kit_macro": width * height / bits, "register_file": cells / UTILIZATION / BITS}


def table(areas, refs):
    rows = [
        ("bit cell", f"{areas['cell_width']:.2f} x {areas['cell_height']:.2f}", areas["cell"], ""),
        ("column (16 cells and their periphery)", f"{areas['cell_width']:.2f} x {areas['column_height']:.2f}",
         areas["column"], ""),
        ("row periphery and line drivers", "", areas["row_periphery"], ""),
        ("core", f"{areas['core_width']:.2f} x {areas['core_height']:.2f}", areas["core"], f"{areas['bit']:.2f}"),
        ("kit's 64x64 SRAM macro (LEF size)", "", None, f"{refs['kit_macro']:.2f}"),
        ("latch register file in kit cells (256 dlhq_1, 80 mux4_1, 70% utilization)", "", None,
         f"{refs['register_file']:.2f}"),
    ]
    lines = ["| block | um | um2 | um2 a bit |", "|---|---|---|---|"]
    for name, size, area, per_bit in rows:
        shown = "" if area is None else f"{area:.2f}" if area < 10 else f"{area:.1f}"
        lines.append(f"| {name} | {size} | {shown} | {per_bit} |")
    return "\n".join(lines)


def replace(path, text):
    content = Path(path).read_text()
    if BEGIN not in content or END not in content:
        raise AreaError(f"{path} has no area table markers")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(path).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", help="the drawn core's GDS")
    parser.add_argument("--readme", help="a file whose area table this replaces")
    options = parser.parse_args(arguments)
    try:
        text = table(measure(options.gds), references())
        if options.readme:
            replace(options.readme, text)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
