# Bitcell and 16-row array
#
# Budget of the thin cell from the kit's rule values (sg13g2_tech_default.json): the left half from
# the column's edge to its middle, the right half its image through the cell's centre.
#
#   x (um)  across, left half                     | y (um)  up, one row
#   0.085   wordline pad, poly 0.30 (Cnt_a +      | 0.08  edge contact Cnt_a/2, shared with the
#           2 Cnt_d), Gat_b 0.18 from the next    |       mirrored row
#           column's gate end (Gat_c 0.18)        | 0.22  access gate track (Cnt_f 0.11 + 0.03)
#   0.315   its contact's edge; M1_b 0.18 to the  | 0.35  Gat_a 0.13
#           bitline contact's endcap (M1_c1 0.05) | 0.47  node contact (Cnt_f 0.11 + 0.01), Cnt_a
#   0.475   NMOS column, Cnt_e 0.14 + 0.02 from   | 0.75  inverter gate track (Cnt_f 0.11 + 0.01)
#           it: access part 0.30 (Cnt_a + 2 x     | 0.88  Gat_a 0.13
#           Cnt_c), pull-down 0.50 over its step  | 0.95  PMOS supply pad, Gat_d 0.07 over the gate
#   0.775   NW_d 0.31 + NW_c 0.31 (pSD_j, pSD_i   | 1.10  pad Cnt_c 0.07 + Cnt_a/2 to the edge
#           0.30); the far gate's contact between |
#   1.400   PMOS column 0.15, pads 0.30 (Cnt_c)   | Metal1 up a row: edge pads 0.21 (V1_a +
#           toward the middle                     |   2 V1_c), M1_b 0.18, q bar 0.16, 0.21,
#   1.700   Act_b 0.21 to the far PMOS's pad,     |   qb bar 0.16, M1_b 0.18, edge pad: 1.10
#           0.07 higher (0.20 across)             |
#   1.800   middle                                |
#
# Metal2 (Mn_a 0.20, Mn_b 0.21): the wordline pad at 0.205, VSS over the NMOS column at 0.625, BL at
# 1.20, VDD at 1.80. With VSS on the column's edge, the wordline's pad would need Mn_b clear of it and
# the NMOS column M1_b clear of that pad, 0.16 um more on each side than the pitch has.

import os
import sys

import klayout.db as db

# Find draw.py and frame.py beside this file; import this one as layout.array, since a
# plain "import array" finds Python's own module of that name
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import frame  # noqa: E402

WIDTH = frame.PITCH
HEIGHT = frame.ROW
ROWS = frame.ROWS
X_BL = frame.X_BL
X_BLB = frame.X_BLB
X_VDD = frame.X_VDD
X_VSS = frame.X_VSS_CELL[0]
Y_WL = frame.Y_WL
LINE = frame.LINE

# tracks of the poly lines: the access gate and the inverter gate of the left half
T1 = (0.22, 0.35)
T2 = (HEIGHT - T1[1], HEIGHT - T1[0])
# NMOS column: access part (0.3 wide) under the step, pull-down part (0.5) over it
X_N = X_VSS                        # contacts of the NMOS column
AX = (X_N - 0.15, X_N + 0.15)
PD = (AX[1] - 0.5, AX[1])
Y_STEP = 0.48
# PMOS column: 0.15 wide at the gate, 0.3 at its contacts, widened toward the middle
X_P = 1.40
X_PC = X_P + 0.15                  # its contacts
# wordline contact on the edge, its Via1 and Via2 on the Metal2 pad at frame.X_WL
X_WC, Y_WC = 0.235, 0.25
X_WV = frame.X_WL
# storage bars: q low, qb high (the right half's image); the far inverter's gate contact
Y_Q = 0.365
X_G = 1.08
# the end row under row 0, mirrored as row 1 is, with its wordline and its q at VSS: its BL contact
# is shared with row 0, so that BL and BLB each have one unshared contact at an end of the array
# (BLB here, BL over row 15) and 17 access devices
END_ROW = (-HEIGHT, 0)
# ties: a tie row over the array (substrate ties outside the NWell, an NWell tie in it) and a
# substrate tie under the VSS rail below the end row, which joins the VSS lines to the edge lines
TIE = 0.30
TIE_GAP = 0.21 + 0.15              # tie activ from the cells' edge contacts' activ (Act_b, pSD_c)
VSS_RAIL = (END_ROW[0] - 1.00, END_ROW[0] - 0.70)
TOP_TIE = 0.15 + TIE_GAP + TIE / 2  # tie row centre over the array


def image(x1, y1, x2, y2):
    return WIDTH - x1, HEIGHT - y1, WIDTH - x2, HEIGHT - y2


def draw_core(layout):
    """Draw the unlabelled cell once per layout and return it."""
    cell = layout.cell("bitcell_core")
    if cell is not None:
        return cell
    cell = layout.create_cell("bitcell_core")

    def both(name, x1, y1, x2, y2):
        draw.rect(cell, name, x1, y1, x2, y2)
        draw.rect(cell, name, *image(x1, y1, x2, y2))

    def both_cut(name, x, y):
        draw.cut(cell, name, x, y)
        draw.cut(cell, name, WIDTH - x, HEIGHT - y)

    # NMOS column: access device over the bitline contact, pull-down under the ground contact
    both("Activ", AX[0], -0.15, AX[1], Y_STEP)
    both("Activ", PD[0], Y_STEP, PD[1], HEIGHT + 0.15)
    # PMOS column: supply contact on the row's top edge, drain on the q bar
    both("Activ", X_P, Y_Q - 0.15, X_P + 0.15, HEIGHT + 0.15)
    both("Activ", X_P, Y_Q - 0.15, X_P + 0.3, Y_Q + 0.15)
    both("Activ", X_P, HEIGHT - 0.15, X_P + 0.3, HEIGHT + 0.15)

    # access gate on T1 out to the wordline pad on the edge
    both("GatPoly", X_WC - 0.15, T1[0], AX[1] + 0.18, T1[1])
    both("GatPoly", X_WC - 0.15, Y_WC - 0.15, X_WC + 0.15, Y_WC + 0.15)
    # inverter gate on T2 across both columns to a pad in the gap, on the far storage bar
    both("GatPoly", PD[0] - 0.18, T2[0], X_P + 0.15 + 0.18, T2[1])
    y_g = HEIGHT - Y_Q
    both("GatPoly", X_G - 0.15, y_g - 0.15, X_G + 0.15, y_g + 0.15)

    # contacts: bitline, node, ground; drain, supply; wordline, gate
    for x, y in ((X_N, 0), (X_N, HEIGHT / 2), (X_N, HEIGHT), (X_PC, Y_Q), (X_PC, HEIGHT),
                 (X_WC, Y_WC), (X_G, y_g)):
        both_cut("Cont", x, y)

    # implant and well: one NWell stripe over both PMOS columns, pSD over it (pSD_i, pSD_j)
    draw.rect(cell, "NWell", 1.09, -0.31, WIDTH - 1.09, HEIGHT + 0.31)
    draw.rect(cell, "pSD", 1.10, -0.31, WIDTH - 1.10, HEIGHT + 0.31)

    # Metal1: bitline bar on the bottom edge to its via, node to the q bar, ground pad,
    # supply bar on the top edge to its via, wordline island up to its via
    both("Metal1", X_N - 0.13, -0.08, X_BL + 0.145, 0.08)
    both("Metal1", X_BL - 0.145, -0.105, X_BL + 0.145, 0.105)
    both("Metal1", X_N - 0.08, Y_Q - 0.08, X_N + 0.08, HEIGHT / 2 + 0.13)
    both("Metal1", X_N - 0.08, Y_Q - 0.08, WIDTH - X_G + 0.13, Y_Q + 0.08)
    both("Metal1", X_N - 0.105, HEIGHT - 0.215, X_N + 0.105, HEIGHT + 0.215)
    both("Metal1", X_PC - 0.13, HEIGHT - 0.08, X_VDD, HEIGHT + 0.08)
    both("Metal1", X_VDD - 0.145, HEIGHT - 0.105, X_VDD + 0.145, HEIGHT + 0.105)
    both("Metal1", X_WV - 0.105, Y_WC - 0.13, X_WC + 0.08, Y_WL + 0.145)

    # Via1: bitline, ground, supply, wordline; Via2: wordline
    for x, y in ((X_BL, 0), (X_N, HEIGHT), (X_VDD, HEIGHT), (X_WV, Y_WL)):
        both_cut("Via1", x, y)
    both_cut("Via2", X_WV, Y_WL)

    # Metal2: lines down the column, the wordline pad
    for x in (X_VSS, X_BL):
        both("Metal2", x - LINE / 2, -0.15, x + LINE / 2, HEIGHT + 0.15)
    draw.rect(cell, "Metal2", X_VDD - LINE / 2, -0.15, X_VDD + LINE / 2, HEIGHT + 0.15)
    both("Metal2", X_WV - 0.1, Y_WL - 0.36, X_WV + 0.1, Y_WL + 0.36)

    # Metal3: the wordline through the row's middle
    draw.rect(cell, "Metal3", 0, Y_WL - LINE / 2, WIDTH, Y_WL + LINE / 2)
    return cell


def label_cell(cell, dy, mirror, wordline, node_prefix):
    """Label one cell's wordline and nodes at its place in a parent cell."""
    def place(y):
        return dy + (HEIGHT - y if mirror else y)
    draw.label(cell, "Metal3", WIDTH / 2, place(Y_WL), wordline)
    draw.label(cell, "Metal1", 1.0, place(Y_Q), node_prefix + "q")
    draw.label(cell, "Metal1", WIDTH - 1.0, place(HEIGHT - Y_Q), node_prefix + "qb")


def draw_bitcell(layout):
    """Draw the bitcell alone, with labels; return (cell, pins)."""
    core = draw_core(layout)
    cell = layout.create_cell("bitcell")
    cell.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    for text, x in (("BL", X_BL), ("BLB", X_BLB), ("VDD", X_VDD), ("VSS", X_VSS)):
        draw.label(cell, "Metal2", x, Y_WL, text)
    label_cell(cell, 0, False, "WL", "")
    pins = {
        "BL": [("Metal2", db.DBox(X_BL - 0.1, 0, X_BL + 0.1, HEIGHT))],
        "BLB": [("Metal2", db.DBox(X_BLB - 0.1, 0, X_BLB + 0.1, HEIGHT))],
        "WL": [("Metal3", db.DBox(0, Y_WL - 0.1, WIDTH, Y_WL + 0.1))],
        "VDD": [("Metal2", db.DBox(X_VDD - 0.1, 0, X_VDD + 0.1, HEIGHT))],
        "VSS": [("Metal2", db.DBox(x - 0.1, 0, x + 0.1, HEIGHT)) for x in frame.X_VSS_CELL],
    }
    return cell, pins


def tie_row(cell, y):
    """Draw the tie row over the array, centred on y: a substrate tie on each VSS line, outside
    the NWell (NW_f), and an NWell tie on the VDD line, in the array's NWell stripe."""
    for x in frame.X_VSS_CELL:
        side = 1 if x < X_VDD else -1
        draw.tie(cell, x - side * 0.125, y, "p", length=0.46)
        draw.cut(cell, "Via1", x, y)
        draw.rect(cell, "Metal1", x - side * 0.355, y - 0.105, x + side * 0.15, y + 0.105)
    draw.tie(cell, X_VDD, y, "n", length=0.5, well=False)
    draw.cut(cell, "Via1", X_VDD, y)
    draw.around(cell, "Metal1", X_VDD, y, 0.5, 0.21)
    draw.rect(cell, "NWell", 1.09, y - 1.0, WIDTH - 1.09, y + TIE / 2 + 0.24)


def rail_tie(cell, y):
    """Draw a substrate tie across the column under a Metal1 rail centred on y; its activ and pSD
    meet the next column's."""
    draw.rect(cell, "Activ", 0, y - TIE / 2, WIDTH, y + TIE / 2)
    draw.rect(cell, "pSD", -0.2, y - TIE / 2 - 0.03, WIDTH + 0.2, y + TIE / 2 + 0.03)
    for index in range(10):
        draw.cut(cell, "Cont", 0.18 + index * 0.36, y)


def draw_array(layout):
    """Draw 16 rows, row 0 at the bottom, over the end row, the tie rows and a VSS rail; return (cell, pins).

    Rows 1, 3, ... are mirrored so each pair of rows shares the contacts on its edge.
    Each cell's nodes are labelled xcellN_q and xcellN_qb."""
    core = draw_core(layout)
    cell = layout.create_cell("array16")
    top = ROWS * HEIGHT
    for row in range(ROWS):
        mirror = row % 2 == 1
        dy = (row + 1) * HEIGHT if mirror else row * HEIGHT
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(0, dy))
        cell.insert(db.DCellInstArray(core.cell_index(), trans))
        label_cell(cell, row * HEIGHT, mirror, f"WL{row}", f"xcell{row}_")

    # end row: mirrored under row 0; its wordline pads bridged on Metal2 to the VSS lines, and a
    # strap from its q node down to its ground contact, so that qb stays at VDD
    cell.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, END_ROW[1]))))
    for x1, x2 in ((X_WV + 0.1, X_VSS - 0.1), (WIDTH - X_VSS + 0.1, WIDTH - X_WV - 0.1)):
        draw.rect(cell, "Metal2", x1, -Y_WL - 0.15, x2, -Y_WL + 0.15)
    draw.rect(cell, "Metal1", X_N - 0.08, -HEIGHT + 0.145, X_N + 0.08, -HEIGHT / 2 - 0.13)

    # tie row over the array; under the end row a substrate tie under the VSS rail, clear of the
    # NWell stripe (NW_f), which reaches NW_c under the end row's PMOS contacts
    y_top = top + 0.15 + TIE_GAP + TIE / 2
    tie_row(cell, y_top)
    draw.rect(cell, "pSD", 1.10, top, WIDTH - 1.10, top + 0.15 + 0.18)
    draw.rect(cell, "pSD", 1.10, END_ROW[0] - 0.15 - 0.18, WIDTH - 1.10, END_ROW[0])
    draw.rect(cell, "NWell", 1.09, END_ROW[0] - 0.15 - 0.31, WIDTH - 1.09, END_ROW[0])
    rail_tie(cell, sum(VSS_RAIL) / 2)

    # VSS rail under it, on the cells' VSS lines and the column's edge lines
    bottom = VSS_RAIL[0]
    vss_rail = draw.rect(cell, "Metal1", -0.145, VSS_RAIL[0], WIDTH + 0.145, VSS_RAIL[1])
    for x in frame.X_VSS + frame.X_VSS_CELL:
        draw.cut(cell, "Via1", x, sum(VSS_RAIL) / 2)
    for x in frame.X_VSS_CELL:
        draw.rect(cell, "Metal2", x - LINE / 2, VSS_RAIL[0], x + LINE / 2, y_top + 0.2)
    for x in frame.X_VSS:
        draw.rect(cell, "Metal2", x - LINE / 2, bottom - 0.42, x + LINE / 2, VSS_RAIL[1])
    for x in (X_BL, X_BLB, X_VDD):
        draw.rect(cell, "Metal2", x - LINE / 2, bottom, x + LINE / 2, y_top + 0.2)
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, sum(VSS_RAIL) / 2, "VSS")
    draw.label(cell, "Metal2", X_VDD, top / 2, "VDD")
    draw.label(cell, "Metal2", X_BL, top / 2, "BL")
    draw.label(cell, "Metal2", X_BLB, top / 2, "BLB")

    pins = {
        "BL": [("Metal2", db.DBox(X_BL - 0.1, bottom, X_BL + 0.1, top))],
        "BLB": [("Metal2", db.DBox(X_BLB - 0.1, bottom, X_BLB + 0.1, top))],
        "VDD": [("Metal2", db.DBox(X_VDD - 0.1, bottom, X_VDD + 0.1, top))],
        "VSS": [("Metal1", vss_rail)] + [("Metal2", db.DBox(x - 0.1, bottom, x + 0.1, VSS_RAIL[1]))
                                        for x in frame.X_VSS],
    }
    for row in range(ROWS):
        y = row * HEIGHT + Y_WL
        pins[f"WL{row}"] = [("Metal3", db.DBox(0, y - 0.1, WIDTH, y + 0.1))]
    return cell, pins


def main(path):
    """Write the array alone (a check while drawing)."""
    layout = draw.new_layout()
    cell, pins = draw_array(layout)
    for row in range(ROWS):
        draw.label(cell, "Metal3", 0.1, row * HEIGHT + Y_WL, f"WL{row}")
    draw.write(layout, path)
    print(f"array16: {cell.dbbox()}")


if __name__ == "__main__":
    main(sys.argv[1])
