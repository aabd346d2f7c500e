# Column periphery: precharge and output buffer

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import frame  # noqa: E402
import sense  # noqa: E402

# Column frame, shared with the array: Metal2 lines 0.2 wide run down the whole column
WIDTH = frame.PITCH
X_BL = frame.X_BL
X_BLB = frame.X_BLB
X_VDD = frame.X_VDD
X_VSS = frame.X_VSS
LINE = frame.LINE
# the buffer's input A comes down on Metal2 from the latch's Q
X_A = sense.X_Q
# Metal1 rails and Metal3 control lines
RAIL = 0.3
# narrow Metal1 straps (M1.a 0.16)
STRAP = 0.16


def strap(cell, points):
    """Draw a Manhattan Metal1 strap through points, each end extended by half its width."""
    half = STRAP / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        draw.rect(cell, "Metal1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def spine(cell, bottom, top, names):
    """Draw the column's Metal2 lines from bottom to top; names picks BL, BLB, VDD, VSS."""
    places = {"BL": [X_BL], "BLB": [X_BLB], "VDD": [X_VDD], "VSS": list(X_VSS)}
    boxes = {}
    for name in names:
        boxes[name] = [draw.rect(cell, "Metal2", x - LINE / 2, bottom, x + LINE / 2, top) for x in places[name]]
    return boxes


def rail(cell, y, net, lines=None):
    """Draw a Metal1 rail across the column centred on y, with Via1 to the net's Metal2 lines
    (by default VDD in the middle, VSS on the edges).

    A VSS rail runs past the edges to cover its vias there (V1.c1), as the neighbour's does."""
    margin = 0.145 if net == "VSS" else 0
    box = draw.rect(cell, "Metal1", -margin, y - RAIL / 2, WIDTH + margin, y + RAIL / 2)
    if lines is None:
        lines = [X_VDD] if net == "VDD" else X_VSS
    for x in lines:
        draw.cut(cell, "Via1", x, y)
    return box


def line(cell, y):
    """Draw a Metal3 control line across the column centred on y."""
    return draw.rect(cell, "Metal3", 0, y - LINE / 2, WIDTH, y + LINE / 2)


def gate_pad(cell, x, y):
    """Draw a contacted GatPoly pad with its Metal1 cover."""
    return draw.stack(cell, x, y, "GatPoly", "Metal1")


def via1(cell, x, y, along="y"):
    """Drop a Via1 on a contact, its Metal1 pad covering the contact's cover and meeting M1.d."""
    draw.via(cell, "Via1", x, y, cap=along)
    width, height = (0.44, 0.26) if along == "x" else (0.21, 0.44)
    draw.around(cell, "Metal1", x, y, width, height)


def draw_pch(layout):
    """Draw the precharge: three PMOS in one strip, VDD|P1|BL|EQ|BLB|P2|VDD; return (cell, pins).

    VDD rail along the bottom over an NWell tie (shared with the write driver); the bitline straps
    over the strip, the gates' bar over them out to a stack in each half up to PCH_B on Metal3
    across the column. VDD comes down from the array on its Metal2 line in the middle to the rail."""
    cell = layout.create_cell("pch")
    w, l = 0.2, 0.13
    # strip centred on the column (half its length 1.005); its pSD (pSD_i over the gates) keeps
    # Cnt_g1 from the tie's contacts and pSD_d1 from its activ
    middle = RAIL + draw.RULES["pSD_d1"] + draw.RULES["pSD_i"] + w / 2
    y_strap = middle + 0.44          # bitline straps, their vias' pads M1.b over the sources' contacts
    y_bar = y_strap + 0.415          # gate bar and stacks, their Metal1 pads M1.b over the straps
    x_stack = (X_BL / 2, WIDTH - X_BL / 2)
    device = draw.mos(cell, X_VDD - 1.005, middle - w / 2, w, l, fingers=3, kind="p",
                      gate_ext=(0.18, y_bar + 0.065 - middle - w / 2))
    sources = [device["sd"][0], device["sd"][3]]
    bl, blb = device["sd"][1], device["sd"][2]

    # supply: rail over an NWell tie across the column, sources down to it, the array's line to it
    vdd = rail(cell, RAIL / 2, "VDD")
    draw.tie(cell, WIDTH / 2, RAIL / 2, "n", length=WIDTH, well=False)
    for box in sources:
        strap(cell, [(box.center().x, RAIL / 2), (box.center().x, middle)])

    # bitlines: straps up and out to the Metal2 lines
    strap(cell, [(bl.center().x, middle), (bl.center().x, y_strap), (X_BL, y_strap)])
    strap(cell, [(blb.center().x, middle), (blb.center().x, y_strap), (X_BLB, y_strap)])
    for x, box in ((X_BL, bl), (X_BLB, blb)):
        draw.via(cell, "Via1", x, y_strap, cap="x")
        # the via's pad and the strap as one, leaving no M1.b notch between them
        draw.rect(cell, "Metal1", x, y_strap - 0.105, box.center().x, y_strap + 0.105)

    # gates: a bar over the straps out to a stack in each half, between the VSS and bitline lines,
    # up to the PCH_B line
    draw.rect(cell, "GatPoly", x_stack[0] - 0.15, y_bar - 0.065, x_stack[1] + 0.15, y_bar + 0.065)
    pads = [draw.stack(cell, x, y_bar, "GatPoly", "Metal3") for x in x_stack]
    pch_b = line(cell, y_bar)
    top = max(pad["Metal2"].top for pad in pads)

    draw.rect(cell, "NWell", -0.24, -0.24, WIDTH + 0.24, middle + 0.15 + draw.RULES["NW_c"])
    lines = spine(cell, 0, top, ["BL", "BLB", "VDD"])

    draw.label(cell, "Metal2", X_BL, top - 0.1, "BL")
    draw.label(cell, "Metal2", X_BLB, top - 0.1, "BLB")
    draw.label(cell, "Metal3", WIDTH / 2, y_bar, "PCH_B")
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, RAIL / 2, "VDD")
    pins = {
        "BL": [("Metal2", b) for b in lines["BL"]],
        "BLB": [("Metal2", b) for b in lines["BLB"]],
        "PCH_B": [("Metal3", pch_b)],
        "VDD": [("Metal1", vdd)] + [("Metal2", b) for b in lines["VDD"]],
    }
    return cell, pins


def draw_dout(layout):
    """Draw the output buffer, two inverters A -> m -> Y; return (cell, pins).

    VDD rail and PMOS at the bottom (the column's bottom edge), NMOS and the VSS rail at the
    top (shared with the latch). A comes down on Metal2 at X_A, Y leaves at the bottom edge."""
    cell = layout.create_cell("dout")
    l = 0.13
    height = 3.48                   # pSD.j: the tie's pSD under the rail keeps 0.3 from the NMOS gates
    y_p = 0.63                      # PMOS activ bottom, clear of the NWell tie under the rail
    y_n = 2.25                      # NMOS activ bottom, 0.31 from the NWell edge
    y_a = 1.60                      # A pad
    y_m = 1.95                      # m strap, over XP2's contacts
    x_gate = X_A + 0.17             # first stage gate: the A pad sits left of it on X_A
    to_second = 0.21                # Act.b between the stages

    # first stage VSS|A|m, second stage VSS|m|Y; each PMOS gate in line with its NMOS gate
    xn1 = draw.mos(cell, x_gate - 0.065 - 0.37, y_n, 0.3, l, 1, "n", gate_ext=(0.18, 0.18))
    xp1 = draw.mos(cell, x_gate - 0.065 - 0.34, y_p, 0.5, l, 1, "p", gate_ext=(0.18, 0.18))
    x2 = xn1["activ"].right + to_second
    xn2 = draw.mos(cell, x2, y_n, 0.6, l, 1, "n", gate_ext=(0.18, 0.18))
    xp2 = draw.mos(cell, x2, y_p, 1.0, l, 1, "p", gate_ext=(0.18, 0.18))
    for top, bottom in ((xn1, xp1), (xn2, xp2)):
        gate_n, gate_p = top["gates"][0], bottom["gates"][0]
        draw.rect(cell, "GatPoly", gate_p.left, gate_p.top, gate_p.right, gate_n.bottom)

    # rails with full-width ties, as the latch above has
    vdd = draw.rect(cell, "Metal1", 0, 0, WIDTH, RAIL)
    vss = draw.rect(cell, "Metal1", -0.145, height - RAIL, WIDTH + 0.145, height)
    draw.tie(cell, WIDTH / 2, RAIL / 2, "n", length=WIDTH, well=False)
    draw.tie(cell, WIDTH / 2, height - RAIL / 2, "p", length=WIDTH)
    for x in X_VSS:
        draw.cut(cell, "Via1", x, height - RAIL / 2)
    for device in (xn1, xn2):
        box = device["sd"][0]
        strap(cell, [(box.center().x, box.center().y), (box.center().x, height - RAIL / 2)])
    for device in (xp1, xp2):
        box = device["sd"][0]
        strap(cell, [(box.center().x, RAIL / 2), (box.center().x, box.center().y)])

    # A: pad overlapping the first gate from the left, Metal2 up to the top edge
    gate_pad(cell, X_A, y_a)
    draw.via(cell, "Via1", X_A, y_a)
    a_line = draw.rect(cell, "Metal2", X_A - LINE / 2, y_a - 0.145, X_A + LINE / 2, height)

    # m: first stage drains joined, strap to a pad on the second gate
    top, bottom = xn1["sd"][1], xp1["sd"][1]
    draw.rect(cell, "Metal1", min(top.left, bottom.left), bottom.center().y, max(top.right, bottom.right), top.center().y)
    gate = xn2["gates"][0]
    gate_pad(cell, gate.center().x, y_m)
    strap(cell, [(top.center().x, y_m), (gate.center().x, y_m)])

    # Y: second stage drains joined on Metal1 past the m pad, Metal2 from the PMOS drain to the bottom edge
    low, high = xp2["sd"][1], xn2["sd"][1]
    x_y = low.center().x
    x_join = x_y + 0.215
    for box in (low, high):
        draw.rect(cell, "Metal1", box.left, box.bottom, x_join + STRAP / 2, box.top)
    draw.rect(cell, "Metal1", x_join - STRAP / 2, low.top, x_join + STRAP / 2, high.bottom)
    via1(cell, x_y, low.center().y)
    y_line = draw.rect(cell, "Metal2", x_y - 0.105, 0, x_y + 0.105, low.center().y + 0.22)

    draw.rect(cell, "NWell", -0.24, -0.24, WIDTH + 0.24, y_n - 0.31)
    lines = spine(cell, 0, height, ["VSS"])
    draw.label(cell, "Metal2", X_A, height - 0.3, "A")
    draw.label(cell, "Metal2", x_y, 0.1, "Y")
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, RAIL / 2, "VDD")
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, height - RAIL / 2, "VSS")
    pins = {
        "A": [("Metal2", a_line)],
        "Y": [("Metal2", y_line)],
        "VDD": [("Metal1", vdd)],
        "VSS": [("Metal1", vss)] + [("Metal2", b) for b in lines["VSS"]],
    }
    return cell, pins
