# Write driver at the thin column pitch

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import frame  # noqa: E402
from sense import LINE, M1, POLY, RAIL, chain, gate_contact, hline, vline  # noqa: E402

WIDTH = frame.PITCH
MIDDLE = WIDTH / 2
X_BL, X_BLB = frame.X_BL, frame.X_BLB
# D on Metal4 up the column's middle, as far from BL as from BLB, to a bar with a stack at each end
X_D = MIDDLE
# Metal2 tracks outside the bitlines, an eighth of the pitch in from each edge: the WE stacks and D's
X_SIDE = (draw.snap(MIDDLE / 4), draw.snap(WIDTH - MIDDLE / 4))
# WEB from the inverters up to the head device, on Metal1 outside BL
X_WEB = 0.85

# Rows, bottom to top (um, cell frame; VSS rail at the bottom, VDD rail at the top)
WDRV = {
    "we": 0.70,        # WE stacks beside each stack's WE gate, the Metal3 line
    "stack": 1.46,     # NMOS: BL | WE | n1 | DB | VSS | D | n2 | WE | BLB (0.5 wide)
    "db": 1.93,        # DB's pad on the BL stack's data gate
    "we_jog": 2.10,    # WE in poly from the BL stack's WE gate to the inverter's
    "vss_jog": 2.20,   # the WE inverter's source to the VSS line on the edge
    "n_inv": 2.60,     # NMOS: WEB | NW | VSS and VSS | ND | DB (0.15 wide)
    "well": 3.06,      # NWell edge
    "p_inv": 3.52,     # PMOS: WEB | PW | VDD and VDD | PD | DB (0.3 wide)
    "d": 4.10,         # D's poly bar across, a stack at each end, Gat.b over PW's gate
    "keep_a": 4.65,    # P1's gate to BLB
    "keep_b": 5.05,    # P2's gate to BL
    "keep": 5.45,      # PMOS keepers: BL | P1 | hd | P2 | BLB (0.15 wide)
    "web": 6.04,       # WEB in poly to the head device's gate
    "head": 6.33,      # PMOS head: hd | PH | VDD (0.3 wide)
    "hd": 6.72,        # hd over the head row to its drain
    "top": 7.28,
}


def draw_wdrv(layout):
    """Draw the write driver; return (cell, pins).

    The pull-down stacks share one strip under the bitlines, mirrored about the middle, each with its
    WE device on the bitline side and its data gate inside, so that a D edge meets the floating
    bitlines only through an off device; D comes down the middle on Metal4 to a bar with a stack at
    each end, outside BL and BLB alike. VSS rail at the bottom
    (on the sense amplifier's), VDD rail at the top (under the precharge's)."""
    cell = layout.create_cell("wdrv")
    y = WDRV
    top = y["top"]
    rules = draw.RULES

    # pull-down stacks: BL | WE | n1 | DB | VSS | D | n2 | WE | BLB, the series nodes uncontacted
    span = 2 * (rules["Cnt_c"] + draw.CONT + rules["Cnt_f"]) + 4 * 0.13 + 2 * rules["Gat_b"] + 2 * rules["Cnt_f"] + draw.CONT
    stack = draw.mos(cell, MIDDLE - span / 2, y["stack"] - 0.25, 0.5, 0.13, 4, "n", [True, False, True, False, True])
    we_l, db_gate, d_gate, we_r = stack["gates"]
    x_bl_c, x_vss_c, x_blb_c = (box.center().x for box in stack["sd"] if box is not None)
    assert abs(x_vss_c - MIDDLE) < 1e-6
    for x_contact, x_line in ((x_bl_c, X_BL), (x_blb_c, X_BLB)):
        draw.rect(cell, "Metal1", min(x_contact, x_line) - 0.105, y["stack"] - 0.18, max(x_contact, x_line) + 0.08, y["stack"] + 0.18)
        draw.via(cell, "Via1", x_line, y["stack"], "y")
    vline(cell, "Metal1", MIDDLE, RAIL / 2, y["stack"], draw.CONT)

    # WE: each stack's WE gate down to its own stack on the side track, joined by the Metal3 line
    for gate, x in ((we_l, X_SIDE[0]), (we_r, X_SIDE[1])):
        draw.rect(cell, "GatPoly", gate.left, y["we"], gate.right, gate.bottom + 0.01)
        hline(cell, "GatPoly", y["we"], min(x, gate.left), max(x, gate.right), POLY)
        gate_contact(cell, x, y["we"])
        draw.around(cell, "Metal1", x, y["we"], 0.21, 0.43)
        draw.cut(cell, "Via1", x, y["we"])
        draw.cut(cell, "Via2", x, y["we"])
        draw.rect(cell, "Metal2", x - 0.1, y["we"] - 0.575, x + 0.1, y["we"] + 0.145)
    we = hline(cell, "Metal3", y["we"], 0, WIDTH, LINE)

    # inverters: WEB | NW | VSS and DB | ND | VSS (NMOS), WEB | PW | VDD and DB | PD | VDD (PMOS),
    # each inverter's gates on one line; D's inverter on the data gate line of the BLB stack
    x_nd = d_gate.left - rules["Gat_d"] - rules["Cnt_c"] - draw.CONT - rules["Cnt_c"]
    n_d = chain(cell, x_nd, y["n_inv"], [(0.15, 0.13)])
    n_w = chain(cell, n_d["contacts"][0] - 0.15 - rules["Act_b"] - 0.87, y["n_inv"], [(0.15, 0.13)])
    p_w = chain(cell, n_w["gates"][0].left - 0.34, y["p_inv"], [(0.3, 0.13)])
    p_d = chain(cell, d_gate.left - 0.34, y["p_inv"], [(0.3, 0.13)])
    assert abs(n_d["gates"][0].left - d_gate.left) < 1e-6 and abs(p_w["gates"][0].left - n_w["gates"][0].left) < 1e-6
    x_web_n, x_vss_w = n_w["contacts"]
    x_vss_d, x_db_n = n_d["contacts"]
    x_web_p, x_vdd_w = p_w["contacts"]
    x_vdd_d, x_db_p = p_d["contacts"]
    for lower, upper in ((n_w, p_w), (n_d, p_d)):
        gate_n, gate_p = lower["gates"][0], upper["gates"][0]
        draw.rect(cell, "GatPoly", gate_p.left, gate_n.top - 0.01, gate_p.right, gate_p.bottom + 0.01)
    # D's gate line from the stack up through its inverter to D's pad
    draw.rect(cell, "GatPoly", d_gate.left, d_gate.top - 0.01, d_gate.right, n_d["gates"][0].bottom + 0.01)
    draw.rect(cell, "GatPoly", d_gate.left, p_d["gates"][0].top - 0.01, d_gate.right, y["d"] + POLY / 2)
    hline(cell, "GatPoly", y["d"], X_SIDE[0], X_SIDE[1], POLY)
    # WE to its inverter: from the BL stack's WE gate over in poly to the inverter's gate line
    gate = n_w["gates"][0]
    draw.rect(cell, "GatPoly", we_l.left, we_l.top - 0.01, we_l.right, y["we_jog"] + POLY / 2)
    hline(cell, "GatPoly", y["we_jog"], gate.left, we_l.right, POLY)
    draw.rect(cell, "GatPoly", gate.left, y["we_jog"], gate.right, gate.bottom + 0.01)
    # DB: a pad beside the BL stack's data gate, Metal1 under the inverters over to both their drains
    x_db_pad = draw.snap(db_gate.left + 0.15)
    draw.rect(cell, "GatPoly", db_gate.left, db_gate.top - 0.01, db_gate.right, y["db"])
    gate_contact(cell, x_db_pad, y["db"], "y")
    hline(cell, "Metal1", y["db"], x_db_pad - 0.08, x_db_n + 0.08, M1)
    draw.rect(cell, "Metal1", min(x_db_n, x_db_p) - 0.08, y["db"], max(x_db_n, x_db_p) + 0.08, y["p_inv"])
    # VSS: both inverters' sources joined, down to a strap to the VSS line on the left edge
    hline(cell, "Metal1", y["n_inv"], x_vss_w - 0.08, x_vss_d + 0.08, M1)
    vline(cell, "Metal1", x_vss_w, y["vss_jog"], y["n_inv"], draw.CONT)
    hline(cell, "Metal1", y["vss_jog"], -0.145, x_vss_w + 0.08, M1)
    draw.around(cell, "Metal1", 0, y["vss_jog"], 0.29, 0.21)
    draw.cut(cell, "Via1", 0, y["vss_jog"])
    # WEB: both inverter drains, then up outside BL to the head device
    draw.rect(cell, "Metal1", x_web_n - 0.08, y["n_inv"], x_web_p + 0.08, y["p_inv"])
    draw.rect(cell, "Metal1", x_web_p - 0.08, y["p_inv"] - 0.13, X_WEB + 0.08, y["p_inv"] + 0.13)
    vline(cell, "Metal1", X_WEB, y["p_inv"], y["web"], M1)
    # VDD: the PMOS inverters' sources joined to the middle line
    hline(cell, "Metal1", y["p_inv"], x_vdd_w - 0.08, x_vdd_d + 0.08, M1)
    draw.via(cell, "Via1", MIDDLE, y["p_inv"], "x")

    # D: a stack at each end of its poly bar, Metal4 across between them
    for x in X_SIDE:
        gate_contact(cell, x, y["d"])
        draw.around(cell, "Metal1", x, y["d"], 0.21, 0.43)
        for name in ("Via1", "Via2", "Via3"):
            draw.cut(cell, name, x, y["d"])
        draw.rect(cell, "Metal2", x - 0.1, y["d"] - 0.575, x + 0.1, y["d"] + 0.145)
        draw.around(cell, "Metal3", x, y["d"], draw.PAD["Metal3"], draw.PAD["Metal3"])
    d_pad = draw.rect(cell, "Metal4", X_SIDE[0] - 0.19, y["d"] - 0.19, X_SIDE[1] + 0.19, y["d"] + 0.19)

    # keepers: BL | P1 | hd | P2 | BLB, P1's gate to BLB under the row, P2's to BL a track higher
    keep = chain(cell, MIDDLE - 0.72, y["keep"], [(0.15, 0.13), (0.15, 0.13)])
    x_bl_k, x_hd_k, x_blb_k = keep["contacts"]
    p1, p2 = keep["gates"]
    assert abs(x_hd_k - MIDDLE) < 1e-6
    # each bitline's contact on its Metal2 line; P1's gate to BLB under the row, P2's to BL's contact a
    # track higher
    for x_contact in (x_bl_k, x_blb_k):
        draw.via(cell, "Via1", x_contact, y["keep"])
    draw.around(cell, "Metal1", x_blb_k, y["keep"], 0.36, 0.25)
    vline(cell, "Metal1", x_bl_k, y["keep_b"], y["keep"], 0.21)
    x_pad = p1.center().x
    draw.rect(cell, "GatPoly", p1.left, y["keep_a"], p1.right, p1.bottom + 0.01)
    gate_contact(cell, x_pad, y["keep_a"], "x")
    hline(cell, "Metal1", y["keep_a"], x_pad, X_BLB, M1)
    draw.via(cell, "Via1", X_BLB, y["keep_a"], "y")
    x_pad = p2.center().x
    draw.rect(cell, "GatPoly", p2.left, y["keep_b"], p2.right, p2.bottom + 0.01)
    gate_contact(cell, x_pad, y["keep_b"], "x")
    hline(cell, "Metal1", y["keep_b"], x_bl_k - 0.08, x_pad, M1)

    # head: hd | PH | VDD, its gate on WEB's poly line under the row, hd over the row from the keepers
    head = chain(cell, x_blb_k - 0.21, y["head"], [(0.3, 0.13)])
    x_hd_h, x_vdd_h = head["contacts"]
    ph = head["gates"][0]
    x_web_pad = draw.snap(p1.left - 0.04)
    hline(cell, "GatPoly", y["web"], x_web_pad, ph.right, POLY)
    draw.rect(cell, "GatPoly", ph.left, y["web"], ph.right, ph.bottom + 0.01)
    gate_contact(cell, x_web_pad, y["web"], "y")
    hline(cell, "Metal1", y["web"], X_WEB - 0.08, x_web_pad, M1)
    vline(cell, "Metal1", MIDDLE, y["keep"], y["hd"] + M1 / 2, draw.CONT)
    hline(cell, "Metal1", y["hd"], MIDDLE - 0.08, x_hd_h + 0.08, M1)
    vline(cell, "Metal1", x_hd_h, y["head"], y["hd"], draw.CONT)
    vline(cell, "Metal1", x_vdd_h, y["head"], top - RAIL / 2, draw.CONT)

    # rails with their ties, wells
    vss = draw.rect(cell, "Metal1", -0.145, 0, WIDTH + 0.145, RAIL)
    vdd = draw.rect(cell, "Metal1", 0, top - RAIL, WIDTH, top)
    draw.tie(cell, MIDDLE, RAIL / 2, "p", length=WIDTH)
    draw.tie(cell, MIDDLE, top - RAIL / 2, "n", length=WIDTH, well=False)
    draw.rect(cell, "NWell", -0.24, y["well"], WIDTH + 0.24, top + 0.24)
    draw.rect(cell, "pSD", -0.18, y["well"], WIDTH + 0.18, top - RAIL - 0.03)

    # Metal2: BL and BLB, VSS on the edges, VDD in the middle split around D's stack
    lines = {}
    for name, x in (("BL", X_BL), ("BLB", X_BLB)):
        lines[name] = [vline(cell, "Metal2", x, 0, top, LINE)]
    lines["VSS"] = [vline(cell, "Metal2", x, 0, top, LINE) for x in frame.X_VSS]
    for x in frame.X_VSS:
        draw.cut(cell, "Via1", x, RAIL / 2)
    lines["VDD"] = [vline(cell, "Metal2", MIDDLE, 0, top, LINE)]
    draw.cut(cell, "Via1", MIDDLE, top - RAIL / 2)

    draw.label(cell, "Metal2", X_BL, top - 0.1, "BL")
    draw.label(cell, "Metal2", X_BLB, top - 0.1, "BLB")
    draw.label(cell, "Metal4", X_D, y["d"], "D")
    draw.label(cell, "Metal3", MIDDLE, y["we"], "WE")
    draw.label(cell, "Metal1", MIDDLE + 0.5, top - RAIL / 2, "VDD")
    draw.label(cell, "Metal1", MIDDLE + 0.5, RAIL / 2, "VSS")
    draw.label(cell, "Metal1", x_db_n, y["n_inv"], "DB")
    draw.label(cell, "Metal1", X_WEB, y["keep"], "WEB")
    draw.label(cell, "Metal1", MIDDLE, y["hd"], "hd")
    pins = {
        "BL": [("Metal2", b) for b in lines["BL"]],
        "BLB": [("Metal2", b) for b in lines["BLB"]],
        "D": [("Metal4", d_pad)],
        "WE": [("Metal3", we)],
        "VDD": [("Metal1", vdd)] + [("Metal2", b) for b in lines["VDD"]],
        "VSS": [("Metal1", vss)] + [("Metal2", b) for b in lines["VSS"]],
    }
    return cell, pins
