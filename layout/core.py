# Gombit core: 16 thin columns, the row periphery on their near side, the line drivers below it,
# and the few straight wires between them
#
# The blocks come from their own scripts' GDS (col16, rowdec, drivers). Their labels are taken off
# and put back in the top cell under the core's net names: a column's ports become its bit's nets
# (bl3, D3, ...), the lines it shares become the core's (wl5, sae_line, ...), and its inner nets
# xcolN_net, as the extracted netlist names the schematic's xcolN/net. Each shared net is labelled
# once, so that an open between two blocks shows in LVS instead of being joined by a name.

import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import frame  # noqa: E402
import drivers  # noqa: E402
import rowdec  # noqa: E402

TEXT_LAYERS = ("Metal1.text", "Metal2.text", "Metal3.text", "Metal4.text")
PITCH, ROW, ROWS, COLUMNS, Y_WL, LINE = frame.PITCH, frame.ROW, frame.ROWS, frame.COLUMNS, frame.Y_WL, frame.LINE
# Metal2 jogs in the channel between the row periphery and column 0, one a line, from the right
JOG_PITCH = 0.6
JOG_FIRST = -0.55
JOGS = ["pchb_line", "we_line", "sae_line", "wlen_line"]
# the channel: the jogs and Mn.b from the row periphery's right edge and from column 0's VSS line
GAP = round(-(JOG_FIRST - JOG_PITCH * (len(JOGS) - 1)) + 0.5, 3)
# a column's lines shared by the whole core, and the core's names of a column's ports
SHARED = {"PCH_B": "pchb_line", "WE": "we_line", "SAE": "sae_line", "VDD": "VDD", "VSS": "VSS",
          **{f"WL{row}": f"wl{row}" for row in range(ROWS)}}
COLUMN_PORTS = {"BL": "bl{c}", "BLB": "blb{c}", "D": "D{c}", "Q": "Q{c}"}
# supply straps on Metal3 over the blocks, 0.6 wide, and the Metal2 lines that feed them: in each
# column the array's VSS lines over its NMOS and its VDD line, in the row periphery (its frame) its
# two VDD and two VSS lines, of which the drivers share the inner two
STRAP = 0.6
COLUMN_SUPPLY = {"VSS": frame.X_VSS_CELL, "VDD": (frame.X_VDD,)}
ROW_SUPPLY = {"VSS": (rowdec.X_VSS1, rowdec.X_VSS2), "VDD": (rowdec.X_VDD1, rowdec.X_VDD2)}
SHARED_LINES = ((drivers.COL["vdd2"], rowdec.X_VDD2), (drivers.COL["vss2"], rowdec.X_VSS2))


def load(layout, path, name):
    """Copy a block's top cell and its hierarchy into layout, take its labels off and return them
    as (text, metal, x, y) in the block's frame."""
    if not os.path.isfile(path):
        raise SystemExit(f"core: {path} not found; draw the block first")
    source = db.Layout()
    source.read(path)
    block = source.cell(name)
    if block is None:
        raise SystemExit(f"core: {path} has no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(block)
    labels = []
    for text_layer in TEXT_LAYERS:
        index = draw.layer(cell, text_layer)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.dtext.transformed(shapes.dtrans())
                labels.append((shape.text_string, text_layer.split(".")[0], text.x, text.y))
            shapes.next()
        for child in [cell.cell_index(), *cell.called_cells()]:
            layout.cell(child).shapes(index).clear()
    return cell, labels


def pin(labels, text):
    """The (metal, x, y) of a block's label."""
    found = [(metal, x, y) for name, metal, x, y in labels if name == text]
    if not found:
        raise SystemExit(f"core: no label {text} in the block")
    return found[0]


def column_net(text, column):
    """The core's name of a column's labelled net, or None where another label names it already."""
    if text in COLUMN_PORTS:
        return COLUMN_PORTS[text].format(c=column)
    if text in SHARED:
        return SHARED[text] if column == 0 else None
    return f"xcol{column}_{text}"


def jog(top, x, y_from, y_to):
    """A Metal2 jog at x between two Metal3 lines, with a Via2 at each end."""
    draw.rect(top, "Metal2", x - LINE / 2, min(y_from, y_to), x + LINE / 2, max(y_from, y_to))
    for y in (y_from, y_to):
        draw.via(top, "Via2", x, y, cap="y")


def main(path, blocks):
    layout = draw.new_layout()
    top = layout.create_cell("gombit_core")
    column, column_labels = load(layout, blocks["col16"], "col16")
    rowdec, row_labels = load(layout, blocks["rowdec"], "rowdec")
    drivers_cell, driver_labels = load(layout, blocks["drivers"], "drivers")

    # place: columns from x = 0, the row periphery GAP to their left, the drivers under it
    for c in range(COLUMNS):
        top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DVector(c * PITCH, 0))))
    row_x = -GAP
    top.insert(db.DCellInstArray(rowdec.cell_index(), db.DTrans(db.DVector(row_x, 0))))
    row_box = rowdec.dbbox().moved(db.DVector(row_x, 0))
    drivers_box = drivers_cell.dbbox()
    drivers_at = db.DVector(row_x, row_box.bottom - 1.0 - drivers_box.top)
    top.insert(db.DCellInstArray(drivers_cell.cell_index(), db.DTrans(drivers_at)))
    drivers_box = drivers_box.moved(drivers_at)
    column_box = column.dbbox()
    address_pins = []
    # tracks over the blocks, 0.6 apart: the VSS and VDD straps, then WLEN's way to the row periphery
    top_edge = max(row_box.top, column_box.top)
    tracks = [top_edge + 0.6 + index * (STRAP + 0.6) for index in range(3)]

    # wordlines: Metal3 across the channel from the row periphery to column 0
    for row in range(ROWS):
        y = row * ROW + Y_WL
        draw.rect(top, "Metal3", row_x - 0.1, y - LINE / 2, 0.1, y + LINE / 2)

    # control lines: from each driver's output across the channel and up a Metal2 jog to the line
    # where it enters column 0
    lines = {"pchb_line": "PCH_B", "we_line": "WE", "sae_line": "SAE"}
    for index, net in enumerate(JOGS):
        x = round(JOG_FIRST - JOG_PITCH * index, 3)
        _, _, y_out = pin(driver_labels, net)
        y_out += drivers_at.y
        draw.rect(top, "Metal3", row_x - 0.1, y_out - LINE / 2, x + 0.1, y_out + LINE / 2)
        if net in lines:
            _, _, y_line = pin(column_labels, lines[net])
            draw.rect(top, "Metal3", x - 0.1, y_line - LINE / 2, 0.1, y_line + LINE / 2)
            jog(top, x, y_out, y_line)
        else:
            # WLEN to the row periphery's input on its left edge: up the channel, over the top on
            # Metal4, down its left side
            _, _, y_in = pin(row_labels, "WLEN")
            y_over = tracks[2]
            x_left = row_box.left - 0.6
            draw.rect(top, "Metal2", x - LINE / 2, y_out, x + LINE / 2, y_over)
            draw.via(top, "Via2", x, y_out, cap="y")
            draw.stack(top, x, y_over, "Metal2", "Metal4")
            draw.rect(top, "Metal4", x_left - LINE / 2, y_over - LINE / 2, x + LINE / 2, y_over + LINE / 2)
            draw.stack(top, x_left, y_over, "Metal3", "Metal4")
            draw.rect(top, "Metal4", x_left - LINE / 2, y_in, x_left + LINE / 2, y_over)
            draw.stack(top, x_left, y_in, "Metal3", "Metal4")
            draw.rect(top, "Metal3", x_left, y_in - LINE / 2, row_box.left + 0.2, y_in + LINE / 2)

    # supplies: the drivers' inner VDD and VSS lines on up into the row periphery's, jogging across the gap;
    # VSS and VDD straps on Metal3 over the blocks, fed by every column's and the row periphery's lines
    y_bridge = (drivers_box.top + row_box.bottom) / 2
    for below, above in SHARED_LINES:
        x1, x2 = row_x + below, row_x + above
        draw.rect(top, "Metal2", x1 - LINE / 2, drivers_box.top - 0.1, x1 + LINE / 2, y_bridge + LINE / 2)
        draw.rect(top, "Metal2", min(x1, x2) - LINE / 2, y_bridge - LINE / 2, max(x1, x2) + LINE / 2, y_bridge + LINE / 2)
        draw.rect(top, "Metal2", x2 - LINE / 2, y_bridge - LINE / 2, x2 + LINE / 2, row_box.bottom + 0.1)
    straps = {}
    left = row_box.left
    right = COLUMNS * PITCH
    for net, y_strap in zip(("VSS", "VDD"), tracks):
        straps[net] = draw.rect(top, "Metal3", left, y_strap - STRAP / 2, right, y_strap + STRAP / 2)
        feeds = [row_x + x for x in ROW_SUPPLY[net]]
        feeds += [c * PITCH + x for c in range(COLUMNS) for x in COLUMN_SUPPLY[net]]
        for x in feeds:
            draw.rect(top, "Metal2", x - LINE / 2, top_edge - 0.3, x + LINE / 2, y_strap)
            draw.via(top, "Via2", x, y_strap, cap="x")

    # address bits: A0 to A2 on down the left of the drivers on Metal2, A3 over them on Metal4, so
    # that every address pin ends on the core's bottom edge
    bottom = drivers_box.bottom
    for text, metal, x, y in row_labels:
        if re.fullmatch(r"A\d", text):
            x += row_x
            if drivers_box.left - 0.5 < x:
                draw.stack(top, x, row_box.bottom + 0.2, "Metal2", "Metal4")
                draw.rect(top, "Metal4", x - LINE / 2, bottom, x + LINE / 2, row_box.bottom + 0.2)
                address_pins.append(("Metal4", x, bottom + 0.2, text))
            else:
                draw.rect(top, "Metal2", x - LINE / 2, bottom, x + LINE / 2, row_box.bottom + 0.1)
                address_pins.append(("Metal2", x, bottom + 0.2, text))

    # labels: the columns' nets, the row periphery's address pins and inner nets, the drivers' inputs
    for c in range(COLUMNS):
        for text, metal, x, y in column_labels:
            net = column_net(text, c)
            if net:
                draw.label(top, metal, x + c * PITCH, y, net)
    for metal, x, y, text in address_pins:
        draw.label(top, metal, x, y, text)
    for net, box in straps.items():
        draw.label(top, "Metal3", box.left + 0.5, box.center().y, net)
    for text, metal, x, y in row_labels:
        if re.fullmatch(r"A\d", text):
            continue
        elif text == "WLEN":
            draw.label(top, metal, x + row_x, y, "wlen_line")
        elif not (text in ("VDD", "VSS") or re.fullmatch(r"WL\d+", text)):
            draw.label(top, metal, x + row_x, y, f"xrow_{text}")
    for text, metal, x, y in driver_labels:
        if text in ("PCH_B", "WE", "SAE", "WLEN"):
            draw.label(top, metal, x + drivers_at.x, y + drivers_at.y, text)

    draw.write(layout, path)
    box = top.dbbox()
    print(f"gombit_core: bounding box {box}, {box.width():.3f} x {box.height():.3f} um = {box.area():.0f} um2")
    print(f"gombit_core: row periphery {row_box}, drivers {drivers_box}, column {column_box}")
    print(f"gombit_core: wrote {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Gombit core from its blocks' GDS")
    parser.add_argument("gds", help="the core's GDS to write")
    parser.add_argument("--blocks", default="build/layout", help="folder of col16.gds, rowdec.gds and drivers.gds")
    options = parser.parse_args()
    main(options.gds, {name: os.path.join(options.blocks, f"{name}.gds") for name in ("col16", "rowdec", "drivers")})
