# Column periphery: precharge, write driver, output buffer

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Column frame, shared with the array: Metal2 lines 0.2 wide run down the whole column
WIDTH = 5.20
X_BL = 0.87
X_BLB = WIDTH - X_BL
X_VDD = WIDTH / 2
X_VSS = (0, WIDTH)
LINE = 0.2
# D on Metal4 up the column to its stack in the write driver, between DB and BLB; the output A on Metal2
X_D = 3.62
X_A = 3.00
# Metal1 rails and Metal3 control lines
RAIL = 0.3
# narrow Metal1 straps (M1.a 0.16); a Metal2 bar of least area (Mn.d 0.144)
STRAP = 0.16
BAR = (0.21, 0.70)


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

    VDD rail along the bottom (shared with the write driver); the bitline straps over the strip,
    the gates' bar over them to a stack in the middle up to PCH_B on Metal3 across the column.
    VDD comes down from the array on two Metal2 lines, one each side of the stack, to the sources."""
    cell = layout.create_cell("pch")
    w, l = 0.2, 0.13
    # strip centred on the column (half its length 1.005), its contacts' Metal1 M1.b over the rail
    middle = RAIL + draw.RULES["M1_b"] + 0.13
    y_strap = middle + 0.39          # bitline straps, M1.b over the sources' contacts
    y_bar = y_strap + 0.415          # gate bar and stack, its Metal1 pad M1.b over the straps
    device = draw.mos(cell, X_VDD - 1.005, middle - w / 2, w, l, fingers=3, kind="p",
                      gate_ext=(0.18, y_bar + 0.065 - middle - w / 2))
    sources = [device["sd"][0], device["sd"][3]]
    bl, blb = device["sd"][1], device["sd"][2]

    # supply: rail, n-ties, sources down to the rail
    vdd = rail(cell, RAIL / 2, "VDD", ())
    for x in (0.8, WIDTH - 0.8):
        draw.tie(cell, x, RAIL / 2, "n", length=0.8, well=False)
    for box in sources:
        strap(cell, [(box.center().x, RAIL / 2), (box.center().x, middle)])

    # bitlines: straps up and out to the Metal2 lines
    strap(cell, [(bl.center().x, middle), (bl.center().x, y_strap), (X_BL, y_strap)])
    strap(cell, [(blb.center().x, middle), (blb.center().x, y_strap), (X_BLB, y_strap)])
    draw.via(cell, "Via1", X_BL, y_strap, cap="x")
    draw.via(cell, "Via1", X_BLB, y_strap, cap="x")

    # gates: a bar over the straps to the stack in the middle, up to the PCH_B line
    gates = device["gates"]
    draw.rect(cell, "GatPoly", gates[0].left, y_bar - 0.065, gates[-1].right, y_bar + 0.065)
    gate_pad(cell, X_VDD, y_bar)
    draw.via(cell, "Via1", X_VDD, y_bar, cap="x")
    draw.via(cell, "Via2", X_VDD, y_bar, cap="x")
    # a flat Metal2 bar, which keeps Mn.b under the array's VDD line
    pad = draw.around(cell, "Metal2", X_VDD, y_bar, BAR[1], BAR[0])
    pch_b = line(cell, y_bar)

    # VDD: from the sources up on Metal2 to a bar Mn.b over the stack, where the array's line lands
    top = pad.top + draw.RULES["Mn_b"] + LINE
    supply = [draw.rect(cell, "Metal2", sources[0].center().x - LINE / 2, top - LINE, sources[1].center().x + LINE / 2, top)]
    for box in sources:
        draw.via(cell, "Via1", box.center().x, middle, cap="x")
        supply.append(draw.rect(cell, "Metal2", box.center().x - LINE / 2, middle, box.center().x + LINE / 2, top))

    draw.rect(cell, "NWell", 0, -0.24, WIDTH, middle + 0.15 + draw.RULES["NW_c"])
    lines = spine(cell, 0, top, ["BL", "BLB"])

    draw.label(cell, "Metal2", X_BL, top - 0.1, "BL")
    draw.label(cell, "Metal2", X_BLB, top - 0.1, "BLB")
    draw.label(cell, "Metal3", WIDTH / 2, y_bar, "PCH_B")
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, RAIL / 2, "VDD")
    pins = {
        "BL": [("Metal2", b) for b in lines["BL"]],
        "BLB": [("Metal2", b) for b in lines["BLB"]],
        "PCH_B": [("Metal3", pch_b)],
        "VDD": [("Metal1", vdd)] + [("Metal2", b) for b in supply],
    }
    return cell, pins


def draw_wdrv(layout):
    """Draw the write driver; return (cell, pins).

    Rows from the bottom: VSS rail; NMOS (BL stack, inverters, BLB stack); PMOS (XP1, inverters, XP2);
    XPH; VDD rail (shared with the precharge). WE joins its four gates by a poly bar under the NMOS."""
    cell = layout.create_cell("wdrv")
    l = 0.13
    # NMOS row low edge: the WE bar under it keeps Gat.d from a full-width tie under the shared rail
    ys = 0.86
    y_n = ys + 0.25                 # NMOS row centre
    y_p = ys + 0.73                 # gate pads over the NMOS row, DB and D straps
    y_d = ys + 1.20                 # D poly line to its pad
    y_q = y_d + 0.415               # XP1 gate (BLB) on Metal3
    y_3 = y_q + 0.49                # PMOS row centre
    y_2 = y_3 + 0.58                # XP2 gate (BL) poly line, hd strap
    y_4 = y_2 + 0.575               # XPH centre
    y_w = y_4 + 0.47                # XPH gate pad (WEB)
    y_vdd = y_w + 0.155 + 0.18 + RAIL / 2
    top = y_vdd + RAIL / 2
    bar = (ys - 0.49, ys - 0.36)    # WE poly bar
    x_inv = X_VDD - 0.72            # inverter strips, WEB|WE|supply|D|DB
    x_we = x_inv + 0.22             # WE stack to Metal3, its pad on the inverter's WE gate, between the VSS straps
    x_stk = 0.55                    # pull-down stacks, each drain under its bitline
    y_we = RAIL + draw.RULES["M1_b"] + 0.105
    x_db = x_inv + 1.29             # DB on Metal1, NMOS to PMOS
    x_web = x_inv + 0.15            # WEB on Metal2, NMOS to PMOS to XPH gate

    # NMOS: BL stack BL|WE|n1|DB|VSS, BLB stack VSS|D|n2|WE|BLB, mirror images, the WE device on the
    # bitline side so that a D edge reaches the floating bitline only through an off device, and the
    # data gates inside the bitlines, so that D and DB reach them without crossing a bitline;
    # inverters WEB|WE|VSS|D|DB
    left = draw.mos(cell, x_stk, ys, 0.5, l, 2, "n", [True, False, True])
    right = draw.mos(cell, WIDTH - x_stk - 1.12, ys, 0.5, l, 2, "n", [True, False, True])
    n_inv = draw.mos(cell, x_inv, y_n - 0.075, 0.15, l, 2, "n", gate_ext=(0.18, 0))
    # PMOS: XP1 BL|BLB|hd, inverters, XP2 hd|BL|BLB, XPH hd|WEB|VDD
    xp1 = draw.mos(cell, X_BL - 0.15, y_3 - 0.075, 0.15, l, 1, "p", gate_ext=(0.39, 0.18))
    p_inv = draw.mos(cell, x_inv, y_3 - 0.15, 0.3, l, 2, "p", gate_ext=(0.18, 0.18))
    xp2 = draw.mos(cell, X_BLB + 0.15 - 0.87, y_3 - 0.075, 0.15, l, 1, "p", gate_ext=(0.18, 0.55))
    xph = draw.mos(cell, x_inv, y_4 - 0.15, 0.3, l, 1, "p", gate_ext=(0.18, 0.18))

    # inverter gates run from the NMOS row up into the PMOS row
    for gate in n_inv["gates"]:
        draw.rect(cell, "GatPoly", gate.left, gate.top, gate.right, y_3 - 0.15)

    # WE: bar under the NMOS row to the four WE gates, a pad on it with a stack to the Metal3 line, which
    # runs under the DB and WEB lines' ends (flat Metal1 M1.b over the rail, Cnt.e over the tie)
    draw.rect(cell, "GatPoly", left["gates"][0].left, bar[0], right["gates"][1].right, bar[1])
    for gate in (left["gates"][0], n_inv["gates"][0], right["gates"][1]):
        draw.rect(cell, "GatPoly", gate.left, bar[0], gate.right, gate.bottom)
    draw.around(cell, "GatPoly", x_we, y_we, draw.PAD["GatPoly"], draw.PAD["GatPoly"])
    draw.cut(cell, "Cont", x_we, y_we)
    draw.around(cell, "Metal1", x_we, y_we, 0.43, 0.21)
    draw.cut(cell, "Via1", x_we, y_we)
    # a flat Metal2 pad reaching left, Mn.b from the VDD line and under WEB's line
    draw.rect(cell, "Metal2", x_we - 0.38, y_we - 0.15, x_we + 0.10, y_we + 0.15)
    draw.cut(cell, "Via2", x_we, y_we)
    we = line(cell, y_we)

    # VSS: rail over a full-width tie (the sense amplifier's top tie, when stacked), sources down to it
    vss = rail(cell, RAIL / 2, "VSS")
    draw.tie(cell, WIDTH / 2, RAIL / 2, "p", length=WIDTH)
    for box in (left["sd"][2], right["sd"][0], n_inv["sd"][1]):
        strap(cell, [(box.center().x, RAIL / 2), (box.center().x, y_n)])

    # bitlines: stack drains over to Via1 on the lines
    for box, x in ((left["sd"][0], X_BL), (right["sd"][2], X_BLB)):
        draw.rect(cell, "Metal1", min(box.left, x - 0.145), box.bottom, max(box.right, x + 0.145), box.top)
        draw.via(cell, "Via1", x, y_n, cap="x")

    # DB: inverter drains joined on Metal1, strap to the BL stack's inner gate
    # (pads sit 0.09 off their gates, away from the WE gates beside them)
    gate = left["gates"][1]
    draw.rect(cell, "GatPoly", gate.left, gate.top, gate.right, y_p)
    gate_pad(cell, gate.center().x + 0.09, y_p)
    strap(cell, [(gate.center().x + 0.09, y_p), (x_db, y_p)])
    draw.rect(cell, "Metal1", x_db - 0.105, y_n, x_db + 0.105, y_3)

    # D: poly from the inverter's gate under DB on to the BLB stack's inner gate, as DB's strap goes
    # to the BL stack's; a pad on it with a stack up to Metal4 between DB and BLB
    gate = right["gates"][0]
    draw.rect(cell, "GatPoly", gate.left, gate.top, gate.right, y_d + 0.065)
    draw.rect(cell, "GatPoly", n_inv["gates"][1].left, y_d - 0.065, gate.right, y_d + 0.065)
    pad = gate_pad(cell, X_D, y_d)["GatPoly"]
    # the pad and the gate joined below the line, leaving no Gat.b notch between them
    draw.rect(cell, "GatPoly", pad.right - 0.01, pad.bottom, gate.left + 0.01, y_d)
    strap(cell, [(X_D, y_d), (X_D, y_p)])
    d_pad = draw.stack(cell, X_D, (y_p + y_d) / 2, "Metal1", "Metal4")["Metal4"]

    # WEB: inverter drains on Metal2 up to XPH's gate pad
    via1(cell, x_web, y_n)
    via1(cell, x_web, y_3)
    draw.via(cell, "Via1", x_web, y_w)
    draw.rect(cell, "Metal2", x_web - 0.105, y_n, x_web + 0.105, y_w + 0.145)
    gate = xph["gates"][0]
    draw.rect(cell, "GatPoly", gate.left, gate.top, gate.right, y_w)
    gate_pad(cell, gate.center().x, y_w)
    draw.rect(cell, "Metal1", x_web - 0.105, y_w - 0.155, gate.center().x + 0.155, y_w + 0.155)

    # cross-coupled pair: XP1's gate on Metal3 to BLB, high over D's strap; XP2's gate poly line to BL
    gate = xp1["gates"][0]
    gate_pad(cell, gate.center().x, y_q)
    x_stack = (X_BL + x_web) / 2
    strap(cell, [(gate.center().x, y_q), (x_stack, y_q)])
    draw.stack(cell, x_stack, y_q, "Metal1", "Metal3")
    draw.via(cell, "Via2", X_BLB, y_q, cap="x")
    draw.rect(cell, "Metal3", x_stack, y_q - LINE / 2, X_BLB, y_q + LINE / 2)
    gate = xp2["gates"][0]
    x_cross = 0.60
    draw.rect(cell, "GatPoly", x_cross, y_2 - 0.065, gate.right, y_2 + 0.065)
    gate_pad(cell, x_cross, y_2)
    strap(cell, [(x_cross, y_2), (X_BL, y_2)])
    draw.via(cell, "Via1", X_BL, y_2, cap="x")
    for x in (X_BL, X_BLB):
        via1(cell, x, y_3, "x")

    # hd: XP1 and XP2 sources to XPH's drain
    hd = [xp1["sd"][1], xp2["sd"][0], xph["sd"][0]]
    strap(cell, [(hd[0].center().x, y_3), (hd[0].center().x, y_2), (hd[1].center().x, y_2), (hd[1].center().x, y_3)])
    strap(cell, [(hd[2].center().x, y_2), (hd[2].center().x, y_4)])

    # VDD: inverter and XPH sources on the VDD line, rail with NWell ties, NWell and pSD
    for y in (y_3, y_4):
        via1(cell, X_VDD, y, "x")
    vdd = rail(cell, y_vdd, "VDD")
    for x in (0.8, WIDTH - 0.8):
        draw.tie(cell, x, y_vdd, "n", length=0.8, well=False)
    draw.rect(cell, "NWell", 0, ys + 1.2, WIDTH, top + 0.24)
    draw.rect(cell, "pSD", xp1["implant"].left, xp1["implant"].bottom, xp2["implant"].right, xph["implant"].top)

    lines = spine(cell, 0, top, ["BL", "BLB", "VDD", "VSS"])
    draw.label(cell, "Metal2", X_BL, top - 0.1, "BL")
    draw.label(cell, "Metal2", X_BLB, top - 0.1, "BLB")
    draw.label(cell, "Metal4", X_D, d_pad.center().y, "D")
    draw.label(cell, "Metal3", WIDTH / 2, y_we, "WE")
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, y_vdd, "VDD")
    draw.label(cell, "Metal1", WIDTH / 2 + 1.0, RAIL / 2, "VSS")
    pins = {
        "BL": [("Metal2", b) for b in lines["BL"]],
        "BLB": [("Metal2", b) for b in lines["BLB"]],
        "D": [("Metal4", d_pad)],
        "WE": [("Metal3", we)],
        "VDD": [("Metal1", vdd)] + [("Metal2", b) for b in lines["VDD"]],
        "VSS": [("Metal1", vss)] + [("Metal2", b) for b in lines["VSS"]],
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
    x_gate = 3.17                   # first stage gate: the A pad sits left of it on X_A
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
