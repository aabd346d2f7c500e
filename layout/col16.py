# Bit column assembly

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout import array, draw, periphery, sense  # noqa: E402

W = periphery.WIDTH
# top of the array's rows, the column's top edge
TOP = array.ROWS * array.HEIGHT

# blocks from the array down: drawing function, instance in netlist/col16.spice, port nets
BLOCKS = [
    ("pch", periphery.draw_pch, "xpch", {}),
    ("wdrv", periphery.draw_wdrv, "xwdrv", {}),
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


def rail(pins, net):
    """A block's Metal1 rail of a supply."""
    return next(box for layer, box in pins[net] if layer == "Metal1")


def main(path):
    layout = draw.new_layout()
    top = layout.create_cell("col16")
    cell, pins = array.draw_array(layout)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    found = {"array16": (cell, pins, 0.0)}

    # stack: the precharge's highest Metal1 keeps M1.b under the array's VSS rail; below it each
    # block's top rail lies on the rail of the block above (VDD, VSS, VDD, VSS)
    above = None
    for name, function, instance, nets in BLOCKS:
        cell, pins = function(layout)
        relabel(cell, instance, nets)
        if above is None:
            y = array.VSS_RAIL[0] - draw.RULES["M1_b"] - cell.dbbox_per_layer(draw.layer(cell, "Metal1")).top
        else:
            net = "VDD" if name in ("wdrv", "srl") else "VSS"
            y = above[2] + rail(above[1], net).center().y - rail(pins, net).center().y
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))
        above = found[name] = (cell, pins, y)
        box = cell.dbbox()
        print(f"col16: {name} at y = {y:.3f}, {box.width():.3f} x {box.height():.3f} um")

    def at(name, net, index=0):
        """A block's pin box in the column's frame."""
        return found[name][1][net][index][1].moved(db.DVector(0, found[name][2]))

    bottom = found["dout"][2]
    # Metal2 lines: bitlines from the sense amplifier's gates up to the array, VSS on the edges all the way
    y_inp = at("sa", "INP").bottom
    for x in (periphery.X_BL, periphery.X_BLB):
        draw.rect(top, "Metal2", x - 0.1, y_inp, x + 0.1, 0)
    for x in periphery.X_VSS:
        draw.rect(top, "Metal2", x - 0.1, bottom, x + 0.1, 0)
    # VDD: the sense amplifier's left link on down to the buffer's rail
    link = at("sa", "VDD", 2)
    draw.rect(top, "Metal2", link.left, bottom, link.right, link.top)
    draw.cut(top, "Via1", link.center().x, rail(found["dout"][1], "VDD").center().y + bottom)
    # D on Metal4 from the bottom edge up to the write driver's stack
    d = draw.rect(top, "Metal4", periphery.X_D - 0.1, bottom, periphery.X_D + 0.1, at("wdrv", "D").center().y)

    # labels: every port in the top cell, and the probed nets between the blocks
    pins = {
        "BL": [("Metal2", db.DBox(periphery.X_BL - 0.1, y_inp, periphery.X_BL + 0.1, TOP))],
        "BLB": [("Metal2", db.DBox(periphery.X_BLB - 0.1, y_inp, periphery.X_BLB + 0.1, TOP))],
        "PCH_B": [("Metal3", at("pch", "PCH_B"))],
        "WE": [("Metal3", at("wdrv", "WE"))],
        "SAE": [("Metal3", at("sa", "SAE"))],
        "D": [("Metal4", d)],
        "Q": [("Metal2", at("dout", "Y"))],
        "VDD": [("Metal2", found["array16"][1]["VDD"][1][1]), ("Metal1", at("dout", "VDD"))],
        "VSS": [("Metal2", db.DBox(x - 0.1, bottom, x + 0.1, TOP)) for x in periphery.X_VSS],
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
    height = TOP - bottom
    print(f"col16: bounding box {box}, {box.width():.3f} x {box.height():.3f} um")
    print(f"col16: frame {W:.2f} x {height:.3f} um = {W * height:.1f} um2, {W * height / 16:.2f} um2 a bit")
    for net, boxes in pins.items():
        print(f"col16: pin {net}: " + ", ".join(f"{layer} {box}" for layer, box in boxes))
    print(f"col16: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
