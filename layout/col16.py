# Bit column assembly

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout import array, draw, frame, periphery, sense, wdrv  # noqa: E402

W = frame.PITCH
# top of the array's rows
TOP = array.ROWS * array.HEIGHT

# blocks from the array down: drawing function, instance in netlist/col16.spice, port nets
BLOCKS = [
    ("pch", periphery.draw_pch, "xpch", {}),
    ("wdrv", wdrv.draw_wdrv, "xwdrv", {}),
    ("sa", sense.draw_sa, "xsa", {"INP": "BL", "INN": "BLB", "OUTP": "sa_p", "OUTN": "sa_n"}),
    ("srl", sense.draw_srl, "xsrl", {"S": "sa_p", "R": "sa_n", "Q": "q_int", "QB": "qb_int"}),
    ("dout", periphery.draw_dout, "xdout", {"A": "q_int", "Y": "Q"}),
]
PORTS = {"BL", "BLB", "PCH_B", "WE", "SAE", "D", "VDD", "VSS"}


def relabel(cell, instance, nets):
    """Rename a block's labels to col16's nets: ports by their connection, inner nets as instance_net."""
    for name in ("Metal1.text", "Metal2.text", "Metal3.text", "Metal4.text"):
        for shape in cell.shapes(draw.layer(cell, name)).each():
            text = shape.text_string
            shape.text_string = nets.get(text, text if text in PORTS else f"{instance}_{text}")


def rails(pins):
    """A block's Metal1 rails: (net, box) at its bottom and at its top."""
    boxes = [(net, box) for net in ("VDD", "VSS") for layer, box in pins.get(net, []) if layer == "Metal1"]
    return min(boxes, key=lambda item: item[1].bottom), max(boxes, key=lambda item: item[1].top)


def top_edge(cell, name):
    """The top of a cell's shapes on one layer (None if it has none)."""
    box = cell.dbbox_per_layer(draw.layer(cell, name))
    return None if box.empty() else box.top


def free_track(top, y1, y2):
    """The x of a vertical Metal2 line from y1 to y2 farthest from the column's Metal2 there."""
    band = db.Region(top.begin_shapes_rec_touching(draw.layer(top, "Metal2"),
                                                    db.DBox(0, y1, W, y2).to_itype(top.layout().dbu)))
    band.merge()
    boxes = [box.to_dtype(top.layout().dbu) for box in (polygon.bbox() for polygon in band.each())]
    best = None
    for step in range(int(W / draw.GRID) + 1):
        x = draw.snap(step * draw.GRID)
        clear = min(max(box.left - x, x - box.right) for box in boxes) - frame.LINE / 2
        if best is None or clear > best[1]:
            best = (x, clear)
    assert best[1] >= draw.RULES["Mn_b"], f"no Metal2 track from {y1} to {y2}"
    return best[0]


def main(path):
    layout = draw.new_layout()
    top = layout.create_cell("col16")
    cell, pins = array.draw_array(layout)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    found = {"array16": (cell, pins, 0.0)}
    floor = array.VSS_RAIL[0]

    # stack: the precharge clear of the array's bottom (its rail, its Metal2 line ends and its
    # substrate tie, NW_f); below it each block's top rail lies on the bottom rail of the block above
    above = None
    for name, function, instance, nets in BLOCKS:
        cell, pins = function(layout)
        relabel(cell, instance, nets)
        if above is None:
            limits = [(name, floor - space) for name, space in
                      (("Metal1", draw.RULES["M1_b"]), ("Metal2", draw.RULES["Mn_b"]),
                       ("NWell", draw.RULES["NW_f"]), ("Metal3", 0))]
            y = min(limit - top_edge(cell, layer) for layer, limit in limits if top_edge(cell, layer) is not None)
        else:
            net, box = rails(above[1])[0]
            own_net, own = rails(pins)[1]
            assert own_net == net, f"{name}'s top rail is {own_net}, the rail above it {net}"
            y = above[2] + box.center().y - own.center().y
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))
        above = found[name] = (cell, pins, y)
        box = cell.dbbox()
        print(f"col16: {name} at y = {y:.3f}, {box.width():.3f} x {box.height():.3f} um")

    def at(name, net, index=0):
        """A block's pin box in the column's frame."""
        return found[name][1][net][index][1].moved(db.DVector(0, found[name][2]))

    bottom = found["dout"][2]
    # Metal2 lines: bitlines from the sense amplifier's gates up to the array, VSS on the edges
    # from the bottom edge up to the array's VSS rail, VDD from the array down to the precharge
    y_inp = at("sa", "INP").bottom
    for x in (frame.X_BL, frame.X_BLB):
        draw.rect(top, "Metal2", x - 0.1, y_inp, x + 0.1, 0)
    for x in frame.X_VSS:
        draw.rect(top, "Metal2", x - 0.1, bottom, x + 0.1, array.VSS_RAIL[1])
    supply = max((box for layer, box in found["pch"][1]["VDD"] if layer == "Metal2"), key=lambda b: b.top)
    supply = supply.moved(db.DVector(0, found["pch"][2]))
    draw.rect(top, "Metal2", frame.X_VDD - 0.1, supply.bottom, frame.X_VDD + 0.1, floor + 0.1)
    # VDD: the buffer's rail up to the latch's, which the sense amplifier shares
    low = rails(found["dout"][1])[0][1].moved(db.DVector(0, bottom))
    high = rails(found["srl"][1])[1][1].moved(db.DVector(0, found["srl"][2]))
    x_link = free_track(top, low.bottom, high.top + draw.RULES["Mn_b"])
    draw.rect(top, "Metal2", x_link - 0.1, low.bottom, x_link + 0.1, high.top)
    for box in (low, high):
        draw.cut(top, "Via1", x_link, box.center().y)
    # D on Metal4 from the bottom edge up to the write driver's stack
    d_pad = at("wdrv", "D")
    d = draw.rect(top, "Metal4", d_pad.center().x - 0.1, bottom, d_pad.center().x + 0.1, d_pad.center().y)

    # labels: every port in the top cell, and the probed nets between the blocks
    pins = {
        "BL": [("Metal2", db.DBox(frame.X_BL - 0.1, y_inp, frame.X_BL + 0.1, TOP))],
        "BLB": [("Metal2", db.DBox(frame.X_BLB - 0.1, y_inp, frame.X_BLB + 0.1, TOP))],
        "PCH_B": [("Metal3", at("pch", "PCH_B"))],
        "WE": [("Metal3", at("wdrv", "WE"))],
        "SAE": [("Metal3", at("sa", "SAE"))],
        "D": [("Metal4", d)],
        "Q": [("Metal2", at("dout", "Y"))],
        "VDD": [("Metal1", low)],
        "VSS": [("Metal2", db.DBox(x - 0.1, bottom, x + 0.1, array.VSS_RAIL[1])) for x in frame.X_VSS],
    }
    for row in range(array.ROWS):
        pins[f"WL{row}"] = found["array16"][1][f"WL{row}"]
    for net, boxes in pins.items():
        layer, box = boxes[0]
        x = 1.0 if layer == "Metal3" else box.center().x
        y = box.bottom + 0.3 if net in ("D", "Q") else box.center().y
        draw.label(top, layer, x, y, net)
    for net, block, port in (("sa_p", "srl", "S"), ("sa_n", "srl", "R"), ("q_int", "srl", "Q"), ("qb_int", "srl", "QB")):
        box = at(block, port)
        draw.label(top, "Metal2", box.center().x, box.center().y, net)
    # the cells' node labels (xcellN_q, xcellN_qb) up from the array, which sits at the origin
    cell = found["array16"][0]
    texts = cell.shapes(draw.layer(cell, "Metal1.text"))
    for shape in texts.each():
        if shape.text_string.startswith("xcell"):
            top.shapes(draw.layer(top, "Metal1.text")).insert(shape.dtext)

    draw.write(layout, path)
    box = top.dbbox()
    height = TOP + array.TOP_TIE + 0.15 - bottom
    print(f"col16: bounding box {box}, {box.width():.3f} x {box.height():.3f} um")
    print(f"col16: frame {W:.2f} x {height:.3f} um = {W * height:.1f} um2, {W * height / 16:.2f} um2 a bit")
    print(f"col16: periphery {-bottom:.3f} um under the array's rows, {floor - bottom:.3f} um under its VSS rail")
    for net, boxes in pins.items():
        print(f"col16: pin {net}: " + ", ".join(f"{layer} {box}" for layer, box in boxes))
    print(f"col16: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
