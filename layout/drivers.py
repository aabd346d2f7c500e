# Line drivers: the five control-line drivers (drv) in turned rows, as the row periphery draws its gates
#
# One driver a row at the row pitch, rows mirrored in pairs sharing their source rails: the first
# inverter's NMOS (0.5u) and its PMOS in two 0.5u fingers, the output inverter in two fingers
# (N 2 x 0.75u, P 2 x 1.5u), which are the schematic's sizes. Inputs come in on Metal3 at the left
# edge, outputs leave on Metal3 at the right edge; the two SAE drivers sit in one pair, their
# inputs joined on Metal2 at the pad slot and their outputs on Metal2 between the output stacks.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import rowdec  # noqa: E402

ROW = rowdec.ROW
LINE = rowdec.LINE
COL = rowdec.columns(0.75, 1.5, 0.5, 1)
N1_WIDTH = 0.5
# the input pads' slot, Cnt.e and the pad covers' M1.b from the NMOS strip; a second column for the
# inputs' stacks in the rows whose pads sit close to a neighbour's
X_IN = round(COL["n1_right"] - N1_WIDTH - 0.42, 3)
X_IN2 = round(X_IN - 0.60, 3)
LEFT = round(X_IN2 - 0.65, 3)     # the inputs' Metal3 long enough for Mn.d

# drv: first inverter N 0.5u (one finger), P 1.0u (two 0.5u fingers on one input); output inverter
DRV = {
    "n1": {"w": N1_WIDTH, "lo": -0.15, "hi": 0.70, "S": [0.0], "D": [0.55], "G": {"A": 0.19}},
    "p1": {"w": 0.5, "lo": -0.15, "hi": ROW + 0.15, "S": [0.0, ROW], "D": [ROW / 2], "G": {"A": [0.19, ROW - 0.32]}},
    "y1": [("n1", 0.55), ("m1jog", 0.55), ("m1jog", ROW / 2), ("pad2", ROW / 2)],
    **rowdec.inverter(0.75, 1.5, 2),
    "out": ROW / 2,
}
# rows from the bottom: input, output, column of the input's stack
ROWS = [("PCH_B", "pchb_line", X_IN), ("WE", "we_line", X_IN2), ("SAE", "sae_line", X_IN),
        ("SAE", "sae_line", None), ("WLEN", "wlen_line", X_IN2)]


def main(path):
    layout = draw.new_layout()
    top = layout.create_cell("drivers")
    labels = []
    pads, outs = {}, {}
    for r, (net, line, x_stack) in enumerate(ROWS):
        origin, sign = (r * ROW, 1) if r % 2 == 0 else ((r + 1) * ROW, -1)
        row = rowdec.Row(top, origin, sign, DRV, COL)
        drains = row.strips()
        row.first_gate({"A": X_IN}, drains, vias=False)
        y_in = row.pad_heights()["A"]
        y_out = row.second_gate(drains)
        pads.setdefault(net, []).append(y_in)
        outs.setdefault(line, []).append(y_out)
        draw.rect(top, "Metal3", COL["x_out"] - 0.145, y_out - LINE / 2, 0, y_out + LINE / 2)
        if x_stack in (X_IN, None):
            draw.cut(top, "Via1", X_IN, y_in)
        if x_stack is None:
            continue
        # input: Metal3 from the left edge to a stack on the pad's Metal1, or on a strap from it
        if x_stack != X_IN:
            draw.rect(top, "Metal1", x_stack - 0.215, y_in - 0.105, X_IN, y_in + 0.105)
            draw.cut(top, "Via1", x_stack, y_in)
        draw.cut(top, "Via2", x_stack, y_in)
        draw.around(top, "Metal2", x_stack, y_in, draw.PAD["Metal2"], draw.PAD["Metal2"])
        draw.rect(top, "Metal3", LEFT, y_in - LINE / 2, x_stack + 0.145, y_in + LINE / 2)
        labels.append(("Metal3", LEFT + 0.1, y_in, net))
        labels.append(("Metal3", -0.15, y_out, line))
    # the two SAE drivers: inputs joined on Metal2 at the pad slot, outputs between the output stacks
    ys = pads["SAE"]
    draw.rect(top, "Metal2", X_IN - LINE / 2, min(ys) - 0.145, X_IN + LINE / 2, max(ys) + 0.145)
    ys = outs["sae_line"]
    draw.rect(top, "Metal2", COL["x_out"] - LINE / 2, min(ys), COL["x_out"] + LINE / 2, max(ys))

    # ties under the first row and over the last, wells, supply lines
    ties = [-rowdec.Y_TIE, len(ROWS) * ROW + rowdec.Y_TIE]
    for y in ties:
        rowdec.tie_row(top, y, COL, (N1_WIDTH, 0.75))
    bottom = ties[0] - 0.15 - draw.RULES["NW_e"]
    top_edge = ties[1] + 0.15 + draw.RULES["NW_e"]
    margin = 0.15 + draw.RULES["pSD_c"]
    rowdec.wells(top, COL, bottom, top_edge, [(-margin, len(ROWS) * ROW + margin)])
    for x in (COL["vss1"], COL["vdd1"], COL["vdd2"], COL["vss2"]):
        draw.rect(top, "Metal2", x - LINE / 2, bottom, x + LINE / 2, top_edge)
    labels.append(("Metal2", COL["vdd2"], len(ROWS) * ROW / 2, "VDD"))
    labels.append(("Metal2", COL["vss2"], len(ROWS) * ROW / 2, "VSS"))

    draw.finish(layout, top, top, path, labels)


if __name__ == "__main__":
    main(sys.argv[1])
