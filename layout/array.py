# Bitcell and 16-row array

import os
import sys

import klayout.db as db

# Find draw.py beside this file; import this one as layout.array, since a
# plain "import array" finds Python's own module of that name
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Cell frame: a thin cell, point-symmetric about its centre, so every shape
# drawn for the left half has an image at (WIDTH - x, HEIGHT - y). Rows
# mirror in pairs and share the contacts on their top and bottom edges.
HEIGHT = 1.18
WIDTH = 5.20
ROWS = 16

# x of the Metal2 lines (VSS on both edges, shared with the next column)
X_BL = 0.87
X_BLB = WIDTH - X_BL
X_VDD = WIDTH / 2
# x of the wordline's poly-to-Metal3 stack
X_WL = 0.46
# y of the Metal3 wordline and of the poly lines (inverter gate, access gate)
Y_WL = HEIGHT / 2
Y_GATE = 0.285
Y_ACCESS = HEIGHT - Y_GATE
# inner node contacts, and the contacts of the left PMOS column
Y_NODE = 0.57
X_PMOS = 1.99
# an end row under row 0, mirrored as row 1 is, with its wordline and its q node at VSS: its BLB
# contact is shared with row 0, so that BL and BLB each have one unshared contact at an end of the
# array (BL here, BLB over row 15) and 17 access devices
END_ROW = (-HEIGHT, 0)
# bottom strip under the end row: Metal1 rails for the blocks below
VDD_RAIL = (END_ROW[0] - 0.635, END_ROW[0] - 0.335)
VSS_RAIL = (END_ROW[0] - 1.115, END_ROW[0] - 0.815)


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

    # NMOS column: pull-down 0.5 wide below the node, access 0.3 wide above it;
    # the step sits 0.23 (Act.c) from both gates
    both("Activ", 0.72, -0.15, 1.22, 0.59)
    both("Activ", 0.72, 0.59, 1.02, HEIGHT + 0.15)
    # PMOS column: 0.15 wide at the gate, 0.3 at the contacts, 0.07 (Gat.d) from the gate
    both("Activ", X_PMOS - 0.15, -0.15, X_PMOS + 0.15, 0.15)
    both("Activ", X_PMOS - 0.075, 0.15, X_PMOS + 0.075, Y_NODE - 0.15)
    both("Activ", X_PMOS - 0.15, Y_NODE - 0.15, X_PMOS + 0.15, Y_NODE + 0.15)

    # inverter gate: across both columns to a pad under the far PMOS column
    both("GatPoly", 0.54, Y_GATE - 0.065, WIDTH - X_PMOS + 0.15, Y_GATE + 0.065)
    both("GatPoly", WIDTH - X_PMOS - 0.15, 0.09, WIDTH - X_PMOS + 0.15, 0.39)
    both_cut("Cont", WIDTH - X_PMOS, 0.24)
    # access gate: to a pad beside the cell's edge, dropped 0.18 (Gat.b) clear of the inverter gate
    both("GatPoly", X_WL - 0.065, Y_ACCESS - 0.065, 1.20, Y_ACCESS + 0.065)
    both("GatPoly", X_WL - 0.065, 0.68, X_WL + 0.065, Y_ACCESS + 0.065)
    both("GatPoly", X_WL - 0.15, 0.53, X_WL + 0.15, 0.83)
    both_cut("Cont", X_WL, 0.68)

    # diffusion contacts: ground, node, bitline; supply, node
    for x, y in ((0.97, 0), (X_BL, Y_NODE), (X_BL, HEIGHT), (X_PMOS, 0), (X_PMOS, Y_NODE)):
        both_cut("Cont", x, y)

    # body ties on the edges, each shared by the two rows that meet there
    for x, y, kind in ((0, 0, "p"), (X_VDD, 0, "n")):
        draw.tie(cell, x, y, kind, well=False)
        draw.tie(cell, WIDTH - x, HEIGHT - y, kind, well=False)
    both("pSD", X_PMOS - 0.43, -0.33, X_VDD - 0.235, HEIGHT + 0.33)
    draw.rect(cell, "NWell", 1.53, -0.46, WIDTH - 1.53, HEIGHT + 0.46)

    # Metal1: ground bar, supply bar, node strap, bitline pad, wordline strap
    both("Metal1", 0, -0.08, 1.10, 0.08)
    both("Metal1", X_PMOS - 0.13, -0.08, X_VDD, 0.08)
    both("Metal1", 0.79, Y_NODE - 0.13, X_PMOS + 0.13, Y_NODE + 0.13)
    both("Metal1", X_PMOS - 0.08, Y_NODE - 0.13, X_PMOS + 0.08, HEIGHT - 0.11)
    both("Metal1", X_BL - 0.155, HEIGHT - 0.155, X_BL + 0.155, HEIGHT + 0.155)
    both("Metal1", X_WL - 0.105, 0.43, X_WL + 0.105, 0.86)

    # Via1 and Via2: ground and supply to Metal2, bitline, wordline stack to Metal3
    for x, y in ((0, 0), (X_VDD, 0), (X_BL, HEIGHT), (X_WL, Y_WL)):
        both_cut("Via1", x, y)
    for x, y in ((0, 0), (0, HEIGHT), (X_WL, Y_WL)):
        both_cut("Via2", x, y)

    # Metal2: vertical lines through the column, wordline pad
    for x in (0, X_BL):
        both("Metal2", x - 0.1, -0.15, x + 0.1, HEIGHT + 0.15)
    draw.rect(cell, "Metal2", X_VDD - 0.1, -0.15, X_VDD + 0.1, HEIGHT + 0.15)
    both("Metal2", X_WL - 0.1, Y_WL - 0.36, X_WL + 0.1, Y_WL + 0.36)

    # Metal3: ground rails on the row edges, wordline through the middle
    both("Metal3", -0.145, -0.1, WIDTH + 0.145, 0.1)
    draw.rect(cell, "Metal3", 0, Y_WL - 0.1, WIDTH, Y_WL + 0.1)
    return cell


def label_cell(cell, dy, mirror, wordline, node_prefix):
    """Label one cell's wordline and nodes at its place in a parent cell."""
    def place(y):
        return dy + (HEIGHT - y if mirror else y)
    draw.label(cell, "Metal3", WIDTH / 2, place(Y_WL), wordline)
    draw.label(cell, "Metal1", 1.40, place(Y_NODE), node_prefix + "q")
    draw.label(cell, "Metal1", WIDTH - 1.40, place(HEIGHT - Y_NODE), node_prefix + "qb")


def draw_bitcell(layout):
    """Draw the bitcell alone, with labels; return (cell, pins)."""
    core = draw_core(layout)
    cell = layout.create_cell("bitcell")
    cell.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    for text, x in (("BL", X_BL), ("BLB", X_BLB), ("VDD", X_VDD), ("VSS", 0)):
        draw.label(cell, "Metal2", x, Y_WL, text)
    label_cell(cell, 0, False, "WL", "")
    pins = {
        "BL": [("Metal2", db.DBox(X_BL - 0.1, 0, X_BL + 0.1, HEIGHT))],
        "BLB": [("Metal2", db.DBox(X_BLB - 0.1, 0, X_BLB + 0.1, HEIGHT))],
        "WL": [("Metal3", db.DBox(0, Y_WL - 0.1, WIDTH, Y_WL + 0.1))],
        "VDD": [("Metal2", db.DBox(X_VDD - 0.1, 0, X_VDD + 0.1, HEIGHT))],
        "VSS": [("Metal2", db.DBox(x - 0.1, 0, x + 0.1, HEIGHT)) for x in (0, WIDTH)],
    }
    return cell, pins


def draw_array(layout):
    """Draw 16 rows, row 0 at the bottom, over the end row and a strip of Metal1 rails; return (cell, pins).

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

    # end row: mirrored under row 0; its wordline joins the VSS lines on the edges, and a strap ties
    # its q node to its ground bar, so that qb stays at VDD
    cell.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, END_ROW[1]))))
    for x in (0, WIDTH):
        draw.rect(cell, "Metal3", x - 0.145, -Y_WL - 0.1, x + 0.145, -Y_WL + 0.1)
        draw.cut(cell, "Via2", x, -Y_WL)
    draw.rect(cell, "Metal1", X_BL - 0.05, -(Y_NODE - 0.13), X_BL + 0.11, -0.08)

    # rails under row 0, tied to the supply and ground lines
    bottom = VSS_RAIL[0]
    vdd_rail = draw.rect(cell, "Metal1", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    vss_rail = draw.rect(cell, "Metal1", -0.2, VSS_RAIL[0], WIDTH + 0.2, VSS_RAIL[1])
    for x, rail in ((X_VDD, VDD_RAIL), (0, VSS_RAIL), (WIDTH, VSS_RAIL)):
        draw.cut(cell, "Via1", x, sum(rail) / 2)
        draw.rect(cell, "Metal2", x - 0.1, bottom, x + 0.1, 0)
    for x in (X_BL, X_BLB):
        draw.rect(cell, "Metal2", x - 0.1, bottom, x + 0.1, 0)
    draw.label(cell, "Metal1", X_VDD, sum(VDD_RAIL) / 2, "VDD")
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, sum(VSS_RAIL) / 2, "VSS")
    draw.label(cell, "Metal2", X_BL, top / 2, "BL")
    draw.label(cell, "Metal2", X_BLB, top / 2, "BLB")

    pins = {
        "BL": [("Metal2", db.DBox(X_BL - 0.1, bottom, X_BL + 0.1, top))],
        "BLB": [("Metal2", db.DBox(X_BLB - 0.1, bottom, X_BLB + 0.1, top))],
        "VDD": [("Metal1", vdd_rail), ("Metal2", db.DBox(X_VDD - 0.1, bottom, X_VDD + 0.1, top))],
        "VSS": [("Metal1", vss_rail)] + [("Metal2", db.DBox(x - 0.1, bottom, x + 0.1, top)) for x in (0, WIDTH)],
    }
    for row in range(ROWS):
        y = row * HEIGHT + Y_WL
        pins[f"WL{row}"] = [("Metal3", db.DBox(0, y - 0.1, WIDTH, y + 0.1))]
    return cell, pins
