# Sense amplifier and output latch at the thin column pitch

import os
import sys

import klayout.db as db

# Find draw.py and frame.py beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import frame  # noqa: E402

# Column frame: the left half is drawn once and mirrored about the middle, so every net of one
# side has its image on the other. Metal2 tracks in each half: VSS on the edge, T1 a quarter in,
# T3 three quarters in (both Mn.b clear of the bitline's X_BL where they meet it), VDD in the
# middle; each half keeps its devices Act.b/2 inside.
WIDTH = frame.PITCH
MIDDLE = WIDTH / 2
X_BL = frame.X_BL
T1 = draw.snap(MIDDLE / 4)
T3 = draw.snap(3 * MIDDLE / 4)
EDGE = draw.RULES["Act_b"] / 2
RAIL = 0.30
LINE = 0.20
M1 = draw.RULES["M1_a"]
POLY = draw.RULES["Gat_a"]
# the latch's outputs leave at the bottom edge on Metal2: Q on the left, QB on its image
X_Q = T3
X_QB = WIDTH - T3


def mirror(x):
    return WIDTH - x


def place_halves(top, half):
    """Place the left half and its mirror image in the top cell."""
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(WIDTH, 0))))


def vline(cell, name, x, y1, y2, width=M1):
    """Draw a vertical line centred on x."""
    return draw.rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def hline(cell, name, y, x1, x2, width=M1):
    """Draw a horizontal line centred on y."""
    return draw.rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def gate_contact(cell, x, y, cap="y"):
    """Draw a contacted poly pad, with its Metal1 capped along the cap axis."""
    draw.around(cell, "GatPoly", x, y, draw.PAD["GatPoly"], draw.PAD["GatPoly"])
    return draw.contact(cell, x, y, cap)


def via1(cell, x, y, cap="y"):
    """Drop a Via1 with its Metal1 and Metal2 covers."""
    return draw.via(cell, "Via1", x, y, cap)


def sae_stack(cell, x, y, metal2_below):
    """Stack SAE from a poly pad at (x, y) to Metal3: Cont, Metal1 0.21 x 0.43, Via1, a Metal2 bar of
    least area reaching below (or above) the via, Via2."""
    gate_contact(cell, x, y)
    draw.around(cell, "Metal1", x, y, 0.21, 0.43)
    draw.cut(cell, "Via1", x, y)
    draw.cut(cell, "Via2", x, y)
    reach = 0.72 - 0.145
    if metal2_below:
        draw.rect(cell, "Metal2", x - 0.1, y - reach, x + 0.1, y + 0.145)
    else:
        draw.rect(cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + reach)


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
    # activ of each device between its contacts; pads of 0.3 at each contact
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
    return {"contacts": [draw.snap(c) for c in centres], "gates": gates, "sd": covers}


# Sense amplifier rows, bottom to top (um, cell frame; VDD rail at the bottom, VSS rail at the top).
# Each half holds its own latch side and the output inverter driven by the other side, so that the
# inverter's gates share the half's cross-coupled gate line: left half N1, P1, R1, R3, the pair's I1
# fingers and the OUTN inverter (BN2, BP2, gates on lp); the right half is its image.
SA = {
    "sae_low": 0.70,   # SAE stack to R3's gate, the reset gates' Metal3 line
    "pb": 1.30,        # PMOS: x1 | R3 | VDD | BP2 | OUTN (0.15 wide)
    "pa": 1.86,        # PMOS: ln | R1 | VDD | P1 | ln (0.3 wide), P1's gate Gat.d over the row below
    "bar": 2.25,       # ln's two PMOS contacts joined
    "well": 2.32,      # NWell and pSD edge
    "n": 2.93,         # NMOS latch: x1 | N1 | ln (0.6 wide)
    "low": 3.46,       # crossover: ln on Metal1 to its step, lp on Metal1 from its column
    "mid": 3.81,       # ln in poly under lp in Metal1 across the middle
    "high": 4.21,      # lp's step to poly, ln in poly to N2's gate line
    "bn": 4.76,        # NMOS: VSS | BN2 | OUTN (0.3 wide)
    "row_b": 5.83,     # input pair, lower row: x1 | I1 | t | dummy | t (0.75 wide), Gat.b over BN2's gate
    "t": 6.43,         # t bar between the rows, the dummies' gates on it
    "row_a": 7.03,     # input pair, upper row
    "inp": 7.92,       # BL's pad on the pair's gate line, where BL ends
    "sae": 8.40,       # tail bar with its two SAE stacks on T1, Gat.b over BL's pad
    "tail": 8.80,      # VSS | T | t | T | VSS (0.5 wide)
    "top": 9.68,       # the tie's pSD 0.3 from the tail's gates (pSD.j)
}
# the crossover's step, Gat.b clear of the gate line of N1 and P1 with a poly pad
X_STEP = 1.585
# ln's gate line widened outward over the field between N2 and BN1 (um), to balance lp's Metal1
# over ln's poly in the crossover and lp's pad beside the output NMOS
BALANCE = 0.10


def draw_sa_half(layout):
    """Draw the left half of the sense amplifier (x from 0 to the middle)."""
    cell = layout.create_cell("sa_half")
    y = SA

    # PMOS rows: R3 under R1 and BP2 under P1, each pair on one gate line
    pb = chain(cell, EDGE, y["pb"], [(0.15, 0.13), (0.15, 0.13)])
    pa = chain(cell, EDGE, y["pa"], [(0.3, 0.13), (0.3, 0.3)])
    x_x1_p, x_vdd_b, x_outn_p = pb["contacts"]
    x_ln_o, x_vdd_a, x_ln_i = pa["contacts"]
    r3, bp2 = pb["gates"]
    r1, p1 = pa["gates"]
    draw.rect(cell, "GatPoly", r1.left, y["pb"] + 0.22, r3.right, y["pa"] - 0.22)
    draw.rect(cell, "GatPoly", bp2.left, bp2.top - 0.01, bp2.right, p1.bottom + 0.01)
    # SAE to the reset gates: R3's gate down to a pad on T1, a stack up to the Metal3 line
    draw.rect(cell, "GatPoly", r3.left, y["sae_low"], r3.right, r3.bottom + 0.01)
    sae_stack(cell, T1, y["sae_low"], metal2_below=True)
    # VDD: both rows' middle contacts down to the rail
    draw.rect(cell, "Metal1", x_vdd_b - M1 / 2, RAIL / 2, x_vdd_b + M1 / 2, y["pa"])
    # x1 and OUTN to their Metal2 tracks
    draw.rect(cell, "Metal1", x_x1_p - draw.CONT / 2, y["pb"] - 0.145, T1 + 0.105, y["pb"] + 0.145)
    via1(cell, T1, y["pb"])
    draw.around(cell, "Metal1", T3 + 0.05, y["pb"], 0.31, 0.31)
    via1(cell, T3, y["pb"])
    vline(cell, "Metal2", T3, 0, y["pb"], LINE)
    # ln: the row's two contacts joined over it, on up the inner column
    for x in (x_ln_o, x_ln_i):
        vline(cell, "Metal1", x, y["pa"], y["bar"] + M1 / 2, draw.CONT)
    hline(cell, "Metal1", y["bar"], x_ln_o - draw.CONT / 2, x_ln_i + draw.CONT / 2)

    # NMOS latch: x1 | N1 | ln, N1 on P1's gate line
    n_row = chain(cell, EDGE + (x_vdd_a - x_ln_o), y["n"], [(0.6, 0.3)])
    x_x1_n, x_ln_n = n_row["contacts"]
    n1 = n_row["gates"][0]
    assert abs(x_ln_n - x_ln_i) < 1e-6 and abs(n1.left - p1.left) < 1e-6
    draw.rect(cell, "GatPoly", p1.left, p1.top - 0.01, p1.right, n1.bottom + 0.01)
    vline(cell, "Metal1", x_ln_i, y["bar"], y["low"] + M1 / 2, draw.CONT)
    draw.rect(cell, "Metal1", T1 - 0.105, y["n"] - 0.145, x_x1_n + draw.CONT / 2, y["n"] + 0.145)
    via1(cell, T1, y["n"])

    # output inverter NMOS: VSS | BN2 | OUTN, its gate on N1's gate line, VSS to the edge line
    bn = chain(cell, EDGE + 0.57, y["bn"], [(0.3, 0.13)])
    x_vss_bn, x_outn_n = bn["contacts"]
    bn2 = bn["gates"][0]
    assert n1.left <= bn2.left and bn2.right <= n1.right
    draw.rect(cell, "GatPoly", n1.left, n1.top - 0.01, n1.right, bn2.bottom + 0.01)
    hline(cell, "Metal1", y["bn"], -0.145, x_vss_bn + draw.CONT / 2, 0.21)
    draw.cut(cell, "Via1", 0, y["bn"])
    draw.around(cell, "Metal1", T3 + 0.05, y["bn"], 0.31, 0.31)
    via1(cell, T3, y["bn"])
    vline(cell, "Metal2", T3, y["pb"], y["bn"], LINE)

    # input pair, two rows: x1 | I1 | t | dummy | t, the fingers of I1 on one gate line
    rows = []
    for key in ("row_b", "row_a"):
        row = chain(cell, EDGE, y[key], [(0.75, 0.2), (0.75, 0.2)])
        rows.append(row)
        x_x1_i = row["contacts"][0]
        draw.rect(cell, "Metal1", x_x1_i - draw.CONT / 2, y[key] - 0.145, T1 + 0.105, y[key] + 0.145)
        via1(cell, T1, y[key])
    x_x1_i, x_t_o, x_t_i = rows[0]["contacts"]
    finger, dummy = rows[0]["gates"]
    vline(cell, "Metal2", T1, y["pb"], y["row_a"], LINE)
    # t: both rows' t contacts to the bar, the dummies' gates on it
    for x in (x_t_o, x_t_i):
        vline(cell, "Metal1", x, y["row_b"], y["row_a"], draw.CONT)
    draw.rect(cell, "GatPoly", dummy.left, y["row_b"], dummy.right, y["row_a"])
    gate_contact(cell, dummy.center().x, y["t"], "x")
    # INP: the fingers' gate line up to a pad under the BL line, which ends there
    draw.rect(cell, "GatPoly", finger.left, y["row_b"], finger.right, y["inp"] + POLY / 2)
    hline(cell, "GatPoly", y["inp"], finger.left, X_BL, draw.PAD["GatPoly"])
    gate_contact(cell, X_BL, y["inp"])
    draw.around(cell, "Metal1", X_BL, y["inp"], 0.21, 0.43)
    draw.cut(cell, "Via1", X_BL, y["inp"])
    draw.rect(cell, "Metal2", X_BL - 0.1, y["inp"] - 0.145, X_BL + 0.1, y["top"])

    # SAE to the tail: a stack on T1 at the tail bar's end, above x1's line
    sae_stack(cell, T1, y["sae"], metal2_below=False)

    # Metal2: VSS on the edge, via at the top rail
    draw.rect(cell, "Metal2", -0.1, 0, 0.1, y["top"])
    draw.cut(cell, "Via1", 0, y["top"] - RAIL / 2)

    return cell, {"p1": p1, "n1": n1, "x_ln": x_ln_i, "x_t": x_t_i, "t_cover": rows[1]["sd"][2]}


def draw_sa(layout):
    """Draw the StrongARM sense amplifier with its output inverters; return (cell, pins).

    BL (INP) and BLB (INN) come in on Metal2 at frame.X_BL and X_BLB from the top edge and end on
    the pair's gate lines; VSS is on Metal2 on both edges and VDD in the middle, from edge to edge.
    SAE is on Metal3 across the cell twice, over the tail's bar and under the PMOS rows, each line
    with a stack in each half. OUTN leaves the bottom edge on T3 in the left half, OUTP on its image."""
    half, at = draw_sa_half(layout)
    cell = layout.create_cell("sa")
    place_halves(cell, half)
    y = SA
    height = y["top"]

    # cross-coupling: each line leaves its column on Metal1 on the low track, and reaches the other
    # half's gate line in poly on the high track; across the middle ln runs in poly under lp's Metal1.
    # Both steps sit at X_STEP; the crossover alone is not mirrored.
    x_step, x_image = X_STEP, mirror(X_STEP)
    gate_line = at["n1"]
    low, mid, high = y["low"], y["mid"], y["high"]
    # ln: Metal1 low to its step, poly up to mid, across, up to high, on to N2's gate line
    hline(cell, "Metal1", low, at["x_ln"] - draw.CONT / 2, x_step)
    gate_contact(cell, x_step, low, "x")
    draw.rect(cell, "GatPoly", x_step - draw.PAD["GatPoly"] / 2, low, x_step + draw.PAD["GatPoly"] / 2, mid + POLY / 2)
    hline(cell, "GatPoly", mid, x_step - POLY / 2, x_image + POLY / 2, POLY)
    vline(cell, "GatPoly", x_image, mid - POLY / 2, high + POLY / 2, POLY)
    hline(cell, "GatPoly", high, x_image - POLY / 2, mirror(gate_line.left), POLY)
    # lp: Metal1 low from its column to the step's image, up to mid, across, up to high at the step
    hline(cell, "Metal1", low, x_image, mirror(at["x_ln"]) + draw.CONT / 2)
    vline(cell, "Metal1", x_image, low - M1 / 2, mid + M1 / 2)
    hline(cell, "Metal1", mid, x_step - M1 / 2, x_image + M1 / 2)
    vline(cell, "Metal1", x_step, mid - M1 / 2, high)
    gate_contact(cell, x_step, high, "y")
    hline(cell, "GatPoly", high, gate_line.right, x_step, POLY)

    # balance: ln's gate line wider over the field, from Gat.d over N2 up to where BN1's gate leaves it
    draw.rect(cell, "GatPoly", mirror(gate_line.left), y["n"] + 0.3 + draw.RULES["Gat_d"],
              mirror(gate_line.left) + BALANCE, y["bn"] - 0.15 - 0.18)

    # t: the bar between the pair's rows, the tail's drain down to it in the middle
    hline(cell, "Metal1", y["t"], at["x_t"] - 0.58 - draw.CONT / 2, mirror(at["x_t"] - 0.58) + draw.CONT / 2)
    tail = chain(cell, MIDDLE - 0.66, y["tail"], [(0.5, 0.13), (0.5, 0.13)])
    x_vss_l, x_t, x_vss_r = tail["contacts"]
    assert abs(x_t - MIDDLE) < 1e-6
    vline(cell, "Metal1", MIDDLE, y["t"], y["tail"], draw.CONT)
    for x in (x_vss_l, x_vss_r):
        vline(cell, "Metal1", x, y["tail"], height - RAIL / 2, draw.CONT)
    # SAE: the tail's gates down to a bar between the two stacks
    for gate in tail["gates"]:
        draw.rect(cell, "GatPoly", gate.left, y["sae"], gate.right, gate.bottom + 0.01)
    hline(cell, "GatPoly", y["sae"], T1, mirror(T1), POLY)
    sae = hline(cell, "Metal3", y["sae"], 0, WIDTH, LINE)
    hline(cell, "Metal3", y["sae_low"], 0, WIDTH, LINE)
    for x in (0, WIDTH):
        vline(cell, "Metal3", x, y["sae_low"] - LINE / 2, y["sae"] + LINE / 2, LINE)

    # rails with their ties: NWell tie under VDD, substrate tie under VSS; VDD on Metal2 in the middle
    draw.tie(cell, MIDDLE, RAIL / 2, "n", length=WIDTH, well=False)
    draw.tie(cell, MIDDLE, height - RAIL / 2, "p", length=WIDTH)
    vdd = draw.rect(cell, "Metal1", 0, 0, WIDTH, RAIL)
    vss = draw.rect(cell, "Metal1", -0.145, height - RAIL, WIDTH + 0.145, height)
    draw.rect(cell, "NWell", -0.24, -0.24, WIDTH + 0.24, y["well"])
    draw.rect(cell, "pSD", -0.18, 0.33, WIDTH + 0.18, y["well"])
    vdd_line = vline(cell, "Metal2", MIDDLE, 0, height, LINE)
    draw.cut(cell, "Via1", MIDDLE, RAIL / 2)

    # labels: ports, and the inner nets by their schematic names
    draw.label(cell, "Metal2", X_BL, (y["inp"] + height) / 2, "INP")
    draw.label(cell, "Metal2", mirror(X_BL), (y["inp"] + height) / 2, "INN")
    draw.label(cell, "Metal3", MIDDLE, y["sae"], "SAE")
    draw.label(cell, "Metal2", mirror(T3), 0.9, "OUTP")
    draw.label(cell, "Metal2", T3, 0.9, "OUTN")
    draw.label(cell, "Metal1", MIDDLE + 0.5, RAIL / 2, "VDD")
    draw.label(cell, "Metal1", MIDDLE + 0.5, height - RAIL / 2, "VSS")
    draw.label(cell, "Metal1", MIDDLE, y["t"], "t")
    draw.label(cell, "Metal2", T1, y["t"], "x1")
    draw.label(cell, "Metal2", mirror(T1), y["t"], "x2")
    draw.label(cell, "Metal1", at["x_ln"], y["bar"], "ln")
    draw.label(cell, "Metal1", mirror(at["x_ln"]), y["bar"], "lp")

    def line(x, bottom=0, top=height):
        return db.DBox(x - 0.1, bottom, x + 0.1, top)

    pins = {
        "INP": [("Metal2", line(X_BL, y["inp"]))],
        "INN": [("Metal2", line(mirror(X_BL), y["inp"]))],
        "SAE": [("Metal3", sae)],
        "OUTP": [("Metal2", line(mirror(T3), 0, y["pb"]))],
        "OUTN": [("Metal2", line(T3, 0, y["pb"]))],
        "VDD": [("Metal1", vdd), ("Metal2", vdd_line), ("Metal2", vdd_line)],
        "VSS": [("Metal1", vss), ("Metal2", line(0)), ("Metal2", line(WIDTH))],
    }
    return cell, pins


# Latch rows, bottom to top (um, cell frame; VSS rail at the bottom, VDD rail at the top)
SRL = {
    "n": 0.79,        # NMOS: VSS | input | out | feedback | VSS (0.3 wide)
    "cross_q": 1.23,  # Q over to the QB half's feedback gate; Q leaves here on Metal2
    "cross_qb": 1.67,  # QB over to the Q half's feedback gate
    "jog": 2.06,      # each output from the PMOS row's inner contact to the NMOS row's middle one
    "p": 2.45,        # PMOS: VDD | input | series node | feedback | out (0.6 wide)
    "in": 3.25,       # R and S from the sense amplifier's outputs to the input gates
    "top": 3.84,
}
SRL_WELL = 1.55


def draw_srl_half(layout):
    """Draw the Q half of the latch: Q = NOR(R, QB), R outer, QB inner."""
    cell = layout.create_cell("srl_half")
    y = SRL
    top = y["top"]

    p_row = chain(cell, EDGE, y["p"], [(0.6, 0.13), (0.6, 0.13)])
    n_row = chain(cell, EDGE, y["n"], [(0.3, 0.13), (0.3, 0.13)])
    for p_gate, n_gate in zip(p_row["gates"], n_row["gates"]):
        draw.rect(cell, "GatPoly", p_gate.left, n_gate.top - 0.01, p_gate.right, p_gate.bottom + 0.01)
    x_outer, x_middle, x_inner = p_row["contacts"]
    in_gate, fb_gate = p_row["gates"]
    # supplies: outer PMOS contact up, outer and inner NMOS contacts down
    vline(cell, "Metal1", x_outer, p_row["sd"][0].bottom, top - RAIL / 2, draw.CONT)
    for index in (0, 2):
        vline(cell, "Metal1", n_row["contacts"][index], RAIL / 2, n_row["sd"][index].top, draw.CONT)
    # the series node, with Metal1 enough for M1.d
    draw.around(cell, "Metal1", x_middle, y["p"], 0.36, 0.26)
    # output: PMOS inner contact down to a jog, over to the NMOS middle contact
    vline(cell, "Metal1", x_inner, y["jog"] - M1 / 2, p_row["sd"][2].top, draw.CONT)
    hline(cell, "Metal1", y["jog"], x_middle - draw.CONT / 2, x_inner + draw.CONT / 2)
    vline(cell, "Metal1", x_middle, n_row["sd"][1].bottom, y["jog"] + M1 / 2, draw.CONT)
    # input: the input gate up over the row and across to a pad under T3, Metal2 from the top edge
    draw.rect(cell, "GatPoly", in_gate.left, in_gate.top - 0.01, in_gate.right, y["in"] + POLY / 2)
    hline(cell, "GatPoly", y["in"], in_gate.left, T3, POLY)
    gate_contact(cell, T3, y["in"], "x")
    draw.around(cell, "Metal1", T3, y["in"], 0.43, 0.21)
    draw.cut(cell, "Via1", T3, y["in"])
    draw.rect(cell, "Metal2", T3 - 0.1, y["in"] - 0.145, T3 + 0.1, top)

    # Metal2: VSS on the edge
    draw.rect(cell, "Metal2", -0.1, 0, 0.1, top)
    draw.cut(cell, "Via1", 0, RAIL / 2)
    return cell, {"x_middle": x_middle, "fb_gate": fb_gate, "pad": draw.snap(x_inner + 0.03)}


def draw_srl(layout):
    """Draw the NOR SR latch (S from the sense amplifier's OUTP, R from OUTN); return (cell, pins).

    R and S come in on Metal2 at the top edge in line with the sense amplifier's OUTN and OUTP
    (T3 and its image); Q and QB leave on Metal2 at the bottom edge at X_Q and X_QB."""
    half, at = draw_srl_half(layout)
    cell = layout.create_cell("srl")
    place_halves(cell, half)
    y = SRL
    height = y["top"]
    wide = 0.26

    # cross-coupling: Q to the QB half's feedback gate, QB to the Q half's, each on a poly pad beside
    # the gate, clear of the output's Metal1; the two lines are images of each other but for their heights
    pad, gate = at["pad"], at["fb_gate"]
    level = y["cross_q"]
    draw.rect(cell, "GatPoly", mirror(pad) - 0.15, level - 0.15, mirror(gate.left), level + 0.15)
    draw.contact(cell, mirror(pad), level, "y")
    hline(cell, "Metal1", level, at["x_middle"] - draw.CONT / 2, mirror(pad) + draw.CONT / 2, wide)
    level = y["cross_qb"]
    draw.rect(cell, "GatPoly", gate.left, level - 0.15, pad + 0.15, level + 0.15)
    draw.contact(cell, pad, level, "y")
    hline(cell, "Metal1", level, pad - draw.CONT / 2, mirror(at["x_middle"]) + draw.CONT / 2, wide)
    # Q and QB down to the bottom edge on Metal2
    outputs = {}
    for name, x, level in (("Q", X_Q, y["cross_q"]), ("QB", X_QB, y["cross_qb"])):
        draw.cut(cell, "Via1", x, level)
        outputs[name] = draw.rect(cell, "Metal2", x - 0.1, 0, x + 0.1, level + 0.145)

    # rails with their ties: substrate tie under VSS, NWell tie under VDD
    draw.tie(cell, MIDDLE, RAIL / 2, "p", length=WIDTH)
    draw.tie(cell, MIDDLE, height - RAIL / 2, "n", length=WIDTH, well=False)
    vss = draw.rect(cell, "Metal1", -0.145, 0, WIDTH + 0.145, RAIL)
    vdd = draw.rect(cell, "Metal1", 0, height - RAIL, WIDTH, height)
    draw.rect(cell, "NWell", -0.24, SRL_WELL, WIDTH + 0.24, height + 0.24)
    draw.rect(cell, "pSD", -0.18, SRL_WELL, WIDTH + 0.18, height - RAIL - 0.03)

    # labels: ports, and the series nodes by their schematic names
    draw.label(cell, "Metal2", mirror(T3), height - 0.3, "S")
    draw.label(cell, "Metal2", T3, height - 0.3, "R")
    draw.label(cell, "Metal2", X_Q, 0.6, "Q")
    draw.label(cell, "Metal2", X_QB, 0.6, "QB")
    draw.label(cell, "Metal1", MIDDLE + 0.5, height - RAIL / 2, "VDD")
    draw.label(cell, "Metal1", MIDDLE + 0.5, RAIL / 2, "VSS")
    draw.label(cell, "Metal1", at["x_middle"], y["p"], "qa")
    draw.label(cell, "Metal1", mirror(at["x_middle"]), y["p"], "qb_a")

    def line(x):
        return db.DBox(x - 0.1, 0, x + 0.1, height)

    pins = {
        "S": [("Metal2", db.DBox(mirror(T3) - 0.1, y["in"], mirror(T3) + 0.1, height))],
        "R": [("Metal2", db.DBox(T3 - 0.1, y["in"], T3 + 0.1, height))],
        "Q": [("Metal2", outputs["Q"])],
        "QB": [("Metal2", outputs["QB"])],
        "VDD": [("Metal1", vdd)],
        "VSS": [("Metal1", vss), ("Metal2", line(0)), ("Metal2", line(WIDTH))],
    }
    return cell, pins
