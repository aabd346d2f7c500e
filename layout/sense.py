# Sense amplifier and output latch

import os
import sys

import klayout.db as db

# Find draw.py beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

# Column frame: the left half is drawn once and mirrored about the middle,
# so every net of the INP side has its image on the INN side
WIDTH = 5.20
MIDDLE = WIDTH / 2
X_BL = 0.87
X_OUT = 0.43
RAIL = 0.30
LINE = 0.26
HALF_LINE = LINE / 2


def mirror(x):
    return WIDTH - x


def place_halves(layout, top, half):
    """Place the left half and its mirror image in the top cell."""
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(WIDTH, 0))))


def column(cell, x, y1, y2, width=draw.CONT):
    """Draw a vertical Metal1 strap centred on x."""
    return draw.rect(cell, "Metal1", x - width / 2, y1, x + width / 2, y2)


def gate_contact(cell, x, y, cap="y"):
    """Draw a contacted poly pad, with its Metal1 capped along the cap axis."""
    draw.around(cell, "GatPoly", x, y, draw.PAD["GatPoly"], draw.PAD["GatPoly"])
    return draw.contact(cell, x, y, cap)


def chain(cell, x, middle, devices, gate_ext=0.18):
    """Draw MOS devices of mixed widths in one strip, every diffusion contacted and shared.

    x is the activ's left edge, middle the strip's centre line; devices lists (w, l) from
    the left. Each device's activ spans from contact to contact, so a width step sits on the
    narrower device's side of a shared contact (Gat.d there, Act.c on the wider side).
    Returns a dict: contacts (x of each diffusion), gates (GatPoly boxes), sd (Metal1 covers)."""
    rules = draw.RULES
    pitch = draw.CONT + rules["Cnt_b"]
    centres = [x + rules["Cnt_c"] + draw.CONT / 2]
    gates = []
    for w, l in devices:
        narrow = w < draw.CONT + 2 * rules["Cnt_c"] - 1e-6
        to_gate = rules["Cnt_c"] + rules["Gat_d"] if narrow else rules["Cnt_f"]
        left = centres[-1] + draw.CONT / 2 + to_gate
        gates.append(draw.rect(cell, "GatPoly", left, middle - w / 2 - gate_ext, left + l, middle + w / 2 + gate_ext))
        centres.append(left + l + to_gate + draw.CONT / 2)
    # activ of each device between its contacts; pads of 0.3 at each contact, a little beyond the ends
    pad = draw.CONT + 2 * rules["Cnt_c"]
    for index, (w, l) in enumerate(devices):
        start = centres[index] - pad / 2 if index == 0 else centres[index] - draw.CONT / 2
        end = centres[index + 1] + pad / 2 if index == len(devices) - 1 else centres[index + 1] + draw.CONT / 2
        draw.rect(cell, "Activ", start, middle - w / 2, end, middle + w / 2)
    covers = []
    for index, centre in enumerate(centres):
        draw.around(cell, "Activ", centre, middle, pad, pad)
        widths = [devices[i][0] for i in (index - 1, index) if 0 <= i < len(devices)]
        count = max(1, int((min(widths) - 2 * rules["Cnt_c"] + rules["Cnt_b"]) // pitch))
        first = middle - (count - 1) * pitch / 2
        for row in range(count):
            draw.cut(cell, "Cont", centre, first + row * pitch)
        covers.append(draw.around(cell, "Metal1", centre, middle, draw.CONT, (count - 1) * pitch + draw.CONT + 2 * draw.ENDCAP))
    return {"contacts": centres, "gates": gates, "sd": covers}


# Sense amplifier rows, bottom to top (um, cell frame; VDD rail at the bottom, VSS rail at the top)
SA = {
    "r": 0.71,        # centre of the row of R3 and R4 (precharge of x1, x2)
    "bar": 0.995,     # centre of the SAE poly bar under the PMOS row
    "strap": 1.28,    # centre of the Metal1 strap from P1's source to VDD
    "p": 1.67,        # centre of the PMOS row (BP1, R1, P1)
    "cross_low": 2.14,  # cross-coupling: lp on the left, ln on the right
    "out": 2.36,      # OUTP and OUTN down to Metal2
    "cross_mid": 2.535,  # both lines through the crossover, ln in poly under lp
    "cross_high": 2.93,  # cross-coupling: ln on the left, lp on the right
    "n": 3.23,        # bottom of the NMOS row (BN1, N1)
    "vss": 3.90,      # strap from BN1's source to the VSS line
    "tail": 4.255,    # centre of the SAE poly bar to the tail gates, 0.18 clear of N1's and the pair's gates
    "sae": 4.17,      # SAE's pad under the tail bar, its stack to the Metal3 line
    "i": 4.68,        # bottom of the input row (tail, dummy, input pair)
    "t": 5.65,        # centre of the t bar over the input row
    "inp": 6.135,     # INP and INN to their gates, where BL and BLB end
    "top": 6.72,
}
SA_NWELL = 2.40
# poly on lp that balances the crossover (bottom of BN2's pad; width and bottom of N1's gate widening)
COMP = {"bn2": 2.20, "n1_width": 0.25, "n1_bottom": 2.25}
# VDD on Metal2: the middle line from the top edge ends Mn.b over SAE's stack, where a bar leads to the
# two links down to the VDD rail, one in each half (the left one goes on down the column)
X_LINK = 1.50
Y_JOG = 4.585


def draw_sa_half(layout):
    """Draw the INP half of the sense amplifier (x from 0 to the middle)."""
    cell = layout.create_cell("sa_half")
    y = SA

    # input row: VSS | T | t | dummy | t | I1 | x1 | I1 | t (middle); T is one 0.5u finger of the tail,
    # I1 two 0.75u fingers, the dummy a device shorted on t
    width = 0.75
    row = chain(cell, 0.20, y["i"] + width / 2, [(0.5, 0.13), (width, 0.2), (width, 0.2), (width, 0.2)])
    x_vss, x_t, _, x_x1, x_t_middle = row["contacts"]
    assert abs(x_t_middle - MIDDLE) < 1e-6
    tail, dummy, finger_a, finger_b = row["gates"]
    top = y["i"] + width
    # t bar over the row, with the dummy's gate on it
    draw.rect(cell, "Metal1", x_t - draw.CONT / 2, y["t"] - 0.08, MIDDLE, y["t"] + 0.08)
    for index in (1, 2, 4):
        column(cell, row["contacts"][index], row["sd"][index].top - 0.01, y["t"])
    draw.rect(cell, "GatPoly", dummy.left, dummy.top - 0.01, dummy.right, y["t"])
    gate_contact(cell, dummy.center().x, y["t"], "x")
    # VSS: the tail's source straight up to the rail
    column(cell, x_vss, row["sd"][0].bottom, y["top"] - 0.15)
    # INP: poly bar over the t bar from the pair's gates to a contact under the BL line, where BL ends
    for finger in (finger_a, finger_b):
        draw.rect(cell, "GatPoly", finger.left, finger.top - 0.01, finger.right, y["inp"])
    draw.rect(cell, "GatPoly", X_BL, y["inp"] - 0.065, finger_b.right, y["inp"] + 0.065)
    draw.around(cell, "GatPoly", X_BL, y["inp"], draw.PAD["GatPoly"], draw.PAD["GatPoly"])
    draw.cut(cell, "Cont", X_BL, y["inp"])
    draw.via(cell, "Via1", X_BL, y["inp"], cap="x")
    draw.around(cell, "Metal1", X_BL, y["inp"], 0.43, 0.21)
    draw.rect(cell, "Metal2", X_BL - 0.1, y["inp"], X_BL + 0.1, y["top"])

    # NMOS row: BN1 (output inverter) and N1 (latch), gates in line with the PMOS row's
    inverter_n = draw.mos(cell, 0.25, y["n"], 0.3, 0.13)
    latch_n = draw.mos(cell, 1.33, y["n"], 0.6, 0.3)
    x_ln = latch_n["sd"][0].center().x
    x_x1_n = latch_n["sd"][1].center().x
    # x1: from the pair's drain down to N1's source, then on down on Metal2 to R3
    draw.rect(cell, "Metal1", x_x1 - draw.CONT / 2, latch_n["sd"][1].top - 0.01,
              x_x1_n + 0.105, row["sd"][3].bottom + 0.01)
    # x1's Metal2 line runs down Mn.b from the VDD link, clear of the crossover in the middle
    x_x1_line = draw.snap(X_LINK + 0.1 + draw.RULES["Mn_b"] + 0.115)
    x_level = latch_n["sd"][1].center().y
    draw.via(cell, "Via1", x_x1_line, x_level)
    draw.rect(cell, "Metal1", x_x1_line - 0.105, x_level - 0.145, x_x1_n + 0.105, latch_n["sd"][1].top)
    # BN1 source: up to a strap to the VSS line on the column's edge
    x_bn_source = inverter_n["sd"][1].center().x
    column(cell, x_bn_source, inverter_n["sd"][1].bottom, y["vss"] + 0.105)
    draw.rect(cell, "Metal1", -0.145, y["vss"] - 0.105, x_bn_source + draw.CONT / 2, y["vss"] + 0.105)
    draw.cut(cell, "Via1", 0, y["vss"])

    # PMOS row: OUTP | BP1 | VDD | R1 | ln | P1 | VDD
    p_row = chain(cell, 0.25, y["p"], [(0.15, 0.13), (0.3, 0.13), (0.3, 0.3)])
    _, x_vdd_a, x_ln_p, x_vdd_b = p_row["contacts"]
    assert abs(x_ln_p - x_ln) < 1e-6
    bp_gate, r1_gate, p1_gate = p_row["gates"]
    # gates shared with the NMOS row
    draw.rect(cell, "GatPoly", bp_gate.left, bp_gate.top - 0.01, bp_gate.right, inverter_n["gates"][0].bottom + 0.01)
    draw.rect(cell, "GatPoly", p1_gate.left, p1_gate.top - 0.01, p1_gate.right, latch_n["gates"][0].bottom + 0.01)
    # ln: N1's drain to P1's and R1's drain
    column(cell, x_ln, p_row["sd"][2].bottom, latch_n["sd"][0].top)
    # OUTP: BN1's drain to BP1's, then down on Metal2
    draw.rect(cell, "Metal1", 0.32, p_row["sd"][0].bottom, 0.535, inverter_n["sd"][0].top)
    draw.cut(cell, "Via1", X_OUT, y["out"])
    draw.rect(cell, "Metal2", X_OUT - 0.1, 0, X_OUT + 0.1, y["out"] + 0.145)
    # VDD: BP1 and R1's source straight down; P1's source by a strap to R3's source
    column(cell, x_vdd_a, 0.15, p_row["sd"][1].top)

    # R3 (x1 precharge): VDD | R3 | x1, x1 under N1's source
    r3 = draw.mos(cell, x_x1_n - 0.72, y["r"] - 0.075, 0.15, 0.13, kind="p")
    x_vdd_r = r3["sd"][0].center().x
    column(cell, x_vdd_r, 0.15, y["strap"] + 0.08)
    draw.rect(cell, "Metal1", x_vdd_r - draw.CONT / 2, y["strap"] - 0.08, x_vdd_b + draw.CONT / 2, y["strap"] + 0.08)
    column(cell, x_vdd_b, y["strap"] - 0.08, p_row["sd"][3].top)
    draw.via(cell, "Via1", x_x1_n, y["r"])
    draw.around(cell, "Metal1", x_x1_n, y["r"], 0.21, 0.43)
    draw.rect(cell, "Metal2", x_x1_line - 0.1, y["r"] - 0.145, x_x1_n + 0.1, y["r"] + 0.145)
    draw.rect(cell, "Metal2", x_x1_line - 0.1, y["r"] - 0.145, x_x1_line + 0.1, x_level + 0.145)

    # SAE: poly bars from R1's gate over R3's gate, and from the tail's gate, to the middle, each with
    # a pad there; no poly joins them through the latch, where the cross-coupling crosses over
    r3_gate = r3["gates"][0]
    draw.rect(cell, "GatPoly", r1_gate.left, y["bar"] - 0.065, MIDDLE, y["bar"] + 0.065)
    draw.rect(cell, "GatPoly", r1_gate.left, y["bar"] - 0.065, r1_gate.right, r1_gate.bottom + 0.01)
    draw.rect(cell, "GatPoly", r3_gate.left, r3_gate.top - 0.01, r3_gate.right, y["bar"] + 0.065)
    draw.rect(cell, "GatPoly", tail.left, y["tail"] - 0.065, MIDDLE, y["tail"] + 0.065)
    draw.rect(cell, "GatPoly", tail.left, y["tail"], tail.right, tail.bottom + 0.01)
    draw.around(cell, "GatPoly", MIDDLE, y["sae"], draw.PAD["GatPoly"], draw.PAD["GatPoly"])
    draw.around(cell, "GatPoly", MIDDLE, y["bar"], draw.PAD["GatPoly"], draw.PAD["GatPoly"])

    # Metal2: VSS on the edge, VDD link from the jog down to the rail
    draw.rect(cell, "Metal2", -0.1, 0, 0.1, y["top"])
    draw.cut(cell, "Via1", 0, y["top"] - RAIL / 2)
    draw.rect(cell, "Metal2", X_LINK - 0.1, 0, X_LINK + 0.1, Y_JOG + 0.1)
    draw.rect(cell, "Metal2", X_LINK - 0.1, Y_JOG - 0.1, MIDDLE, Y_JOG + 0.1)
    draw.cut(cell, "Via1", X_LINK, RAIL / 2)

    return cell, {"x_ln": x_ln, "x1": x_x1_line, "p1_gate": p1_gate, "bp_gate": bp_gate}


def draw_sa(layout):
    """Draw the StrongARM sense amplifier with its output inverters; return (cell, pins).

    BL (INP) and BLB (INN) come in on Metal2 at x = 0.87 and 4.33 from the top edge and end on
    the pair's gates; VSS is on Metal2 on both edges, VDD in the middle from the top edge down to
    a link in each half. SAE is on Metal3 across the cell twice, over the tail's bar and under the
    PMOS row, each line with a stack to its poly bar in the middle; the two lines join on the edges."""
    half, at = draw_sa_half(layout)
    cell = layout.create_cell("sa")
    place_halves(layout, cell, half)
    y = SA
    height = y["top"]

    # cross-coupling, a mirrored crossover: ln runs on the high track in the left half and on the low
    # track in the right half, lp the other way round, so each line passes the same rows, gates and
    # x1 and x2 lines as the other. In the middle both step through the middle track on the same
    # path, ln in poly under lp in Metal1; only that layer is not mirrored.
    gate = at["p1_gate"].center().x
    inverter = at["bp_gate"]
    # the pad on an inverter's gate keeps 0.18 from R2's gate end and from the output strap
    pad = 0.80
    assert inverter.left < pad - draw.PAD["GatPoly"] / 2 < inverter.right
    high, mid, low = y["cross_high"], y["cross_mid"], y["cross_low"]
    half = draw.RULES["M1_a"] / 2
    # the steps: ln's poly pads Gat.b clear of N1's and N2's gates
    step = draw.snap(at["p1_gate"].right + draw.RULES["Gat_b"] + draw.PAD["GatPoly"] / 2)

    def path(name, points, width):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            draw.rect(cell, name, min(x1, x2) - width, min(y1, y2) - width, max(x1, x2) + width, max(y1, y2) + width)

    # ln: BN1's gate (high), poly down through the middle track, N2's gate (low)
    gate_contact(cell, pad, high)
    draw.contact(cell, mirror(gate), low, "y")
    for x, level in ((step, high), (mirror(step), low)):
        gate_contact(cell, x, level, "x")
    path("Metal1", [(pad, high), (step, high)], half)
    path("GatPoly", [(step, high), (step, mid), (mirror(step), mid), (mirror(step), low)], draw.RULES["Gat_a"] / 2)
    path("Metal1", [(mirror(step), low), (mirror(gate), low)], half)
    # lp: N1's gate (low), Metal1 up through the middle track over ln's poly, BN2's gate (high)
    draw.contact(cell, gate, low, "y")
    gate_contact(cell, mirror(pad), high)
    path("Metal1", [(gate, low), (step, low), (step, mid), (mirror(step), mid), (mirror(step), high),
                    (mirror(pad), high)], half)

    # balance: ln's poly through the crossover couples to the substrate and well under it, so lp gets
    # as much poly over the field on its own gates (BN2's pad, N1's gate), measured in the extraction
    bn2 = mirror(inverter.left)
    draw.rect(cell, "GatPoly", mirror(pad) - draw.PAD["GatPoly"] / 2, COMP["bn2"], bn2, high + draw.PAD["GatPoly"] / 2)
    n1 = at["p1_gate"]
    draw.rect(cell, "GatPoly", n1.left - COMP["n1_width"], COMP["n1_bottom"], n1.left, y["n"] - draw.RULES["Gat_d"])

    # SAE to the reset bar: a stack on its pad up to a second Metal3 line, joined to the first on
    # the column's edges
    level = y["bar"]
    draw.cut(cell, "Cont", MIDDLE, level)
    draw.around(cell, "Metal1", MIDDLE, level, 0.21, 0.43)
    draw.cut(cell, "Via1", MIDDLE, level)
    draw.cut(cell, "Via2", MIDDLE, level)
    draw.around(cell, "Metal2", MIDDLE, level, 0.21, 0.70)
    draw.rect(cell, "Metal3", 0, level - 0.1, WIDTH, level + 0.1)
    for x in (0, WIDTH):
        draw.rect(cell, "Metal3", x - 0.1, level - 0.1, x + 0.1, y["sae"] + 0.1)

    # rails with their ties: NWell tie under VDD, substrate tie under VSS
    draw.tie(cell, MIDDLE, RAIL / 2, "n", length=WIDTH, well=False)
    draw.tie(cell, MIDDLE, height - RAIL / 2, "p", length=WIDTH)
    vdd = draw.rect(cell, "Metal1", 0, 0, WIDTH, RAIL)
    vss = draw.rect(cell, "Metal1", -0.145, height - RAIL, WIDTH + 0.145, height)
    draw.rect(cell, "NWell", -0.24, -0.24, WIDTH + 0.24, SA_NWELL)
    draw.rect(cell, "pSD", 0, 0.33, WIDTH, SA_NWELL)

    # SAE: a stack from the tail bar's pad (a flat Metal2 pad, Mn.b under the VDD jog) to Metal3 across
    level = y["sae"]
    draw.cut(cell, "Cont", MIDDLE, level)
    draw.around(cell, "Metal1", MIDDLE, level, 0.21, 0.43)
    draw.via(cell, "Via1", MIDDLE, level, cap="x")
    draw.via(cell, "Via2", MIDDLE, level, cap="x")
    draw.around(cell, "Metal2", MIDDLE, level, 0.70, 0.21)
    sae_across = draw.rect(cell, "Metal3", 0, level - 0.1, WIDTH, level + 0.1)
    # VDD: the middle line from the jog to the top edge
    vdd_line = draw.rect(cell, "Metal2", MIDDLE - 0.1, Y_JOG - 0.1, MIDDLE + 0.1, height)

    # labels: ports, and the inner nets by their schematic names
    draw.label(cell, "Metal2", X_BL, (y["inp"] + height) / 2, "INP")
    draw.label(cell, "Metal2", mirror(X_BL), (y["inp"] + height) / 2, "INN")
    draw.label(cell, "Metal3", MIDDLE, level, "SAE")
    draw.label(cell, "Metal2", X_OUT, 1.0, "OUTP")
    draw.label(cell, "Metal2", mirror(X_OUT), 1.0, "OUTN")
    draw.label(cell, "Metal1", MIDDLE, RAIL / 2, "VDD")
    draw.label(cell, "Metal1", MIDDLE, height - RAIL / 2, "VSS")
    draw.label(cell, "Metal1", MIDDLE, y["t"], "t")
    draw.label(cell, "Metal2", at["x1"], 2.0, "x1")
    draw.label(cell, "Metal2", mirror(at["x1"]), 2.0, "x2")
    draw.label(cell, "Metal1", at["x_ln"], y["out"], "ln")
    draw.label(cell, "Metal1", mirror(at["x_ln"]), y["out"], "lp")

    def line(x, bottom=0):
        return db.DBox(x - 0.1, bottom, x + 0.1, height)

    pins = {
        "INP": [("Metal2", line(X_BL, y["inp"]))],
        "INN": [("Metal2", line(mirror(X_BL), y["inp"]))],
        "SAE": [("Metal3", sae_across)],
        "OUTP": [("Metal2", db.DBox(X_OUT - 0.1, 0, X_OUT + 0.1, y["out"]))],
        "OUTN": [("Metal2", db.DBox(mirror(X_OUT) - 0.1, 0, mirror(X_OUT) + 0.1, y["out"]))],
        "VDD": [("Metal1", vdd), ("Metal2", vdd_line), ("Metal2", db.DBox(X_LINK - 0.1, 0, X_LINK + 0.1, Y_JOG))],
        "VSS": [("Metal1", vss), ("Metal2", line(0)), ("Metal2", line(WIDTH))],
    }
    return cell, pins


# Latch rows, bottom to top (um, cell frame; VSS rail at the bottom, VDD rail at the top)
SRL = {
    "n": 0.79,        # centre of the NMOS row
    "cross_q": 1.23,  # Q over to the QB side's inner gate
    "cross_qb": 1.67,  # QB over to the Q side's inner gate; S and R come in here too
    "jog": 2.06,      # each output from the PMOS row's inner contact to the NMOS row's middle one
    "p": 2.45,        # centre of the PMOS row
    "top": 3.38,
}
SRL_WELL = 1.55
X_Q = 3.00


def draw_srl_half(layout):
    """Draw the QB half of the latch: QB = NOR(S, Q), S outer, Q inner."""
    cell = layout.create_cell("srl_half")
    y = SRL
    top = y["top"]

    # PMOS: VDD | S | qb_a | Q | QB; NMOS: VSS | S | QB | Q | VSS, gates in line
    p_row = chain(cell, 0.25, y["p"], [(0.6, 0.13), (0.6, 0.13)])
    n_row = chain(cell, 0.25, y["n"], [(0.3, 0.13), (0.3, 0.13)])
    for p_gate, n_gate in zip(p_row["gates"], n_row["gates"]):
        draw.rect(cell, "GatPoly", p_gate.left, n_gate.top - 0.01, p_gate.right, p_gate.bottom + 0.01)
    x_outer, x_middle, x_inner = p_row["contacts"]
    s_gate, q_gate = p_row["gates"]
    # supplies: outer PMOS contact up, outer and inner NMOS contacts down
    column(cell, x_outer, p_row["sd"][0].bottom, top - 0.15)
    for index in (0, 2):
        column(cell, n_row["contacts"][index], 0.15, n_row["sd"][index].top)
    # qb_a: the series node, with Metal1 enough for M1.d
    draw.around(cell, "Metal1", x_middle, y["p"], 0.36, LINE)
    # QB: PMOS inner contact down to a jog, over to the NMOS middle contact
    column(cell, x_inner, y["jog"] - 0.08, p_row["sd"][2].top)
    draw.rect(cell, "Metal1", x_middle - draw.CONT / 2, y["jog"] - 0.08, x_inner + draw.CONT / 2, y["jog"] + 0.08)
    column(cell, x_middle, n_row["sd"][1].bottom, y["jog"] + 0.08)
    # S: Metal2 from the top edge, via and contact on a pad beside the S gate
    draw.rect(cell, "GatPoly", X_OUT - 0.15, y["cross_qb"] - 0.15, s_gate.right, y["cross_qb"] + 0.15)
    draw.cut(cell, "Cont", X_OUT, y["cross_qb"])
    draw.cut(cell, "Via1", X_OUT, y["cross_qb"])
    draw.around(cell, "Metal1", X_OUT, y["cross_qb"], 0.43, 0.21)
    draw.rect(cell, "Metal2", X_OUT - 0.1, y["cross_qb"] - 0.145, X_OUT + 0.1, top)

    # Metal2: VSS on the edge
    draw.rect(cell, "Metal2", -0.1, 0, 0.1, top)
    draw.cut(cell, "Via1", 0, RAIL / 2)
    return cell, {"x_middle": x_middle, "q_gate": q_gate, "q_pad": x_inner + 0.03}


def draw_srl(layout):
    """Draw the NOR SR latch (S from the sense amplifier's OUTP, R from OUTN); return (cell, pins).

    S and R come in on Metal2 at the top edge in line with the sense amplifier's outputs;
    Q and QB leave on Metal2 at the bottom edge."""
    half, at = draw_srl_half(layout)
    cell = layout.create_cell("srl")
    place_halves(layout, cell, half)
    y = SRL
    height = y["top"]

    # cross-coupling: QB to the Q side's inner gate, Q to the QB side's inner gate, each on a
    # poly pad beside the gate, clear of the output's Metal1. The two lines are images of each
    # other but for their heights.
    pad = at["q_pad"]
    gate = at["q_gate"]
    level = y["cross_q"]
    draw.rect(cell, "GatPoly", gate.left, level - 0.15, pad + 0.15, level + 0.15)
    draw.contact(cell, pad, level, "y")
    draw.rect(cell, "Metal1", pad - draw.CONT / 2, level - HALF_LINE, mirror(at["x_middle"]) + draw.CONT / 2, level + HALF_LINE)
    level = y["cross_qb"]
    draw.rect(cell, "GatPoly", mirror(pad) - 0.15, level - 0.15, mirror(gate.left), level + 0.15)
    draw.contact(cell, mirror(pad), level, "y")
    draw.rect(cell, "Metal1", at["x_middle"] - draw.CONT / 2, level - HALF_LINE, mirror(pad) + draw.CONT / 2, level + HALF_LINE)
    # Q and QB down to the bottom edge on Metal2
    outputs = {}
    for name, x, level in (("Q", X_Q, y["cross_q"]), ("QB", mirror(X_Q), y["cross_qb"])):
        draw.cut(cell, "Via1", x, level)
        outputs[name] = draw.rect(cell, "Metal2", x - 0.1, 0, x + 0.1, level + 0.145)

    # rails with their ties: substrate tie under VSS, NWell tie under VDD
    draw.tie(cell, MIDDLE, RAIL / 2, "p", length=WIDTH)
    draw.tie(cell, MIDDLE, height - RAIL / 2, "n", length=WIDTH, well=False)
    vss = draw.rect(cell, "Metal1", -0.145, 0, WIDTH + 0.145, RAIL)
    vdd = draw.rect(cell, "Metal1", 0, height - RAIL, WIDTH, height)
    draw.rect(cell, "NWell", -0.24, SRL_WELL, WIDTH + 0.24, height + 0.24)
    draw.rect(cell, "pSD", 0, SRL_WELL, WIDTH, height - RAIL - 0.03)

    # labels: ports, and the series nodes by their schematic names
    draw.label(cell, "Metal2", X_OUT, height - 0.6, "S")
    draw.label(cell, "Metal2", mirror(X_OUT), height - 0.6, "R")
    draw.label(cell, "Metal2", X_Q, 0.6, "Q")
    draw.label(cell, "Metal2", mirror(X_Q), 0.6, "QB")
    draw.label(cell, "Metal1", MIDDLE, height - RAIL / 2, "VDD")
    draw.label(cell, "Metal1", MIDDLE, RAIL / 2, "VSS")
    draw.label(cell, "Metal1", mirror(at["x_middle"]), y["p"], "qa")
    draw.label(cell, "Metal1", at["x_middle"], y["p"], "qb_a")

    def line(x):
        return db.DBox(x - 0.1, 0, x + 0.1, height)

    pins = {
        "S": [("Metal2", db.DBox(X_OUT - 0.1, y["cross_qb"], X_OUT + 0.1, height))],
        "R": [("Metal2", db.DBox(mirror(X_OUT) - 0.1, y["cross_qb"], mirror(X_OUT) + 0.1, height))],
        "Q": [("Metal2", outputs["Q"])],
        "QB": [("Metal2", outputs["QB"])],
        "VDD": [("Metal1", vdd)],
        "VSS": [("Metal1", vss), ("Metal2", line(0)), ("Metal2", line(WIDTH))],
    }
    return cell, pins
