# Row periphery: address buffers, predecoders, row gates and wordline drivers at the row pitch
#
# A strip left of the array, its right edge at x = 0. Every gate is drawn turned: each device's
# width runs along x and its gates along y, so that a row of the array (ROW tall) holds a row gate
# (nand2) and its wordline driver, rows mirrored in pairs sharing their source rails. Columns from
# the right edge: wordline driver NMOS, its PMOS, the driver's gate pad, the row gate's PMOS (one
# NWell for both), the row gate's NMOS stack, then the predecoded lines on Metal2, one slot each.
# Below row 0 the predecoders and address buffers are drawn the same way: the WLEN-gated low
# predecoder (nand3 + inv) nearest, then the high predecoder (nand2 + inv) in mirrored pairs and the
# address buffers, their inputs on a Metal2 bus; each predecoded line goes over on Metal3 to its
# slot and up on Metal4 over the bus to its Metal2 line under row 0.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import frame  # noqa: E402

ROW, ROWS, Y_WL = frame.ROW, frame.ROWS, frame.Y_WL
# the turned rows fit a pitch of 1.075 um or more (two row gates' NMOS stacks, drain to drain, Act.b
# apart), and a wordline whose stack keeps M1.b from the source rails
if ROW < 1.075 or not 0.39 <= Y_WL <= ROW - 0.39:
    raise SystemExit(f"rowdec: drawn for a row pitch of at least 1.075 um and a wordline 0.39 um or more "
                     f"inside the row, not ROW = {ROW}, Y_WL = {Y_WL}")

def columns(n2_width, p2_width, p1_width, jogs, n1_width=0.7):
    """x of a block's columns (um; the block's right edge at x = 0), from the widest device of each
    strip: the strips' right edges, pads, jogs and Metal2 supply lines."""
    col = {"n2_right": -0.45}                                       # output inverter NMOS
    col["p2_right"] = col["n2_right"] - n2_width - 0.70             # its PMOS, NW.c plus NW.d away
    col["x_out"] = (col["p2_right"] + col["n2_right"] - n2_width) / 2   # output stack between them
    col["x_pad2"] = col["p2_right"] - p2_width - 0.22               # output inverter's gate pad (Cnt.e)
    col["p1_right"] = col["x_pad2"] - 0.15 - 2 * draw.RULES["Gat_b"]    # first gate's PMOS, Gat.c + Gat.b
    col["p1_width"] = p1_width
    p1_left = col["p1_right"] - p1_width
    if jogs == 2:
        # two poly jogs from the NMOS stack's gate heights to the PMOS gates', Gat.c and Gat.b apart
        col["x_jog"] = (p1_left - 0.18 - 0.065 - 0.31, p1_left - 0.18 - 0.065)
        col["n1_right"] = col["x_jog"][0] - 0.065 - 0.18
    else:
        col["n1_right"] = p1_left - 0.70
        col["x_jog"] = ((col["n1_right"] + p1_left) / 2,)
    col["x_m1jog"] = p1_left - 0.32         # first gate's output on Metal1, NMOS drain to PMOS drain
    col["x_af"] = p1_left - 0.37            # an address buffer's first output up to Metal3
    # Metal2 supply lines over the strips (VSS over the NMOS, VDD over the PMOS)
    col["vss1"] = col["n1_right"] - 0.15
    col["vdd1"] = col["p1_right"] - p1_width / 2
    col["vdd2"] = col["p2_right"] - 0.25
    col["vss2"] = col["n2_right"] - 0.15
    # first Metal2 slot left of the NMOS stack's pads: an input pad's Metal1 cover M1.b from the
    # stack's drain contacts beside it
    col["slot0"] = col["n1_right"] - max(1.22, n1_width + 0.38)
    return {k: tuple(round(x, 4) for x in v) if isinstance(v, tuple) else round(v, 4) for k, v in col.items()}


# device widths as the schematics size them (um): the wordline driver and the predecoders' inverter
# in two fingers each (width a finger), the row gate's NMOS stack and its two PMOS fingers, the
# NAND3's NMOS stack and PMOS. The row gate's stack is as wide as the pl line's pad beside it
# allows; the NAND3's reaches Gat.d and Cnt.e from the WLEN pad, its drain contacts kept M1.b from
# the pad's cover
WLDRV_N, WLDRV_P = 1.2, 1.3
INV_N, INV_P = 0.4, 0.65
NAND2_N, NAND2_P = 0.84, 0.8
NAND3_N, NAND3_P, NAND3_D_INSET = 1.0, 0.8, 0.25
COL = columns(WLDRV_N, WLDRV_P, NAND2_P, 2, NAND2_N)
N2_RIGHT, X_OUT, P2_RIGHT = COL["n2_right"], COL["x_out"], COL["p2_right"]
X_PAD2, P1_RIGHT, P1_WIDTH, N1_RIGHT = COL["x_pad2"], COL["p1_right"], COL["p1_width"], COL["n1_right"]
X_VSS1, X_VDD1, X_VDD2, X_VSS2 = COL["vss1"], COL["vdd1"], COL["vdd2"], COL["vss2"]
X_AF = COL["x_af"]
LINE = 0.2
# Metal2 slots of the predecoder's bus, 0.41 apart from the stack's side, wider where input pads of
# one gate would otherwise sit diagonally closer than Gat.b
SLOT0 = COL["slot0"]


def slot(index):
    return round(SLOT0 - 0.41 * index - 0.1 * (index >= 4) - 0.1 * (index >= 7), 3)


# Metal2 lines of the predecoded lines past the row gates: each row gate's pl pad right of its ph
# pad; the pl lines, which launch and end the wordline, 0.82 apart (at 0.41 a line's two
# neighbours doubled its wire capacitance), the ph lines, settled before WLEN, 0.41 apart
ROW_SLOT = {**{f"pl{k}": round(SLOT0 - 0.82 * k, 3) for k in range(4)},
            **{f"ph{k}": round(SLOT0 - 0.82 * 3 - 0.51 - 0.41 * k, 3) for k in range(4)}}
LEFT = round(min(slot(8), *ROW_SLOT.values()) - 0.35, 3)

# the bus under row 0 carries WLEN and the buffered address bits, each input of a predecoder gate
# on a slot left of the gate above it
BUS_SLOT = {"WLEN": 0, "at1": 1, "af1": 2, "at0": 3, "af0": 4, "at3": 5, "af3": 6, "at2": 7, "af2": 8}
# each address input on a slot that no buffered line uses below its buffer
A_SLOT = {"A0": 8, "A1": 7, "A2": 5, "A3": 0}

# gate kinds in the row's own frame (y up from its source rail): strips with their width, activ
# extent, source and drain contact heights and gate heights; gate heights of the first gate by input,
# the input nearest the drain first
NAND2 = {
    "n1": {"w": NAND2_N, "lo": -0.15, "hi": 0.97, "S": [0.0], "D": [0.82], "G": {"A": 0.50, "B": 0.19}},
    "p1": {"w": P1_WIDTH, "lo": -0.15, "hi": ROW + 0.15, "S": [0.0, ROW], "D": [ROW / 2], "G": {"A": ROW - 0.32, "B": 0.19}},
    "y1": [("n1", 0.82), ("m1jog", 0.82), ("m1jog", ROW / 2), ("pad2", ROW / 2)],
}
NAND3 = {
    "n1": {"w": NAND3_N, "lo": -0.15, "hi": 1.58, "S": [0.0], "D": [1.43], "D_inset": NAND3_D_INSET,
           "G": {"A": 1.11, "B": 0.65, "C": 0.19}},
    "p1": {"w": NAND3_P, "lo": -0.15, "hi": 1.80, "S": [0.0, 1.10], "D": [0.55, 1.65], "G": {"A": 1.29, "B": 0.78, "C": 0.19}},
    "y1": [("n1", 1.43), ("m1jog", 1.43), ("m1jog", 1.65), ("pad2", 1.65), ("pad2", 0.55), ("p1", 0.55)],
}
INV1 = {
    "n1": {"w": 0.3, "lo": -0.15, "hi": 0.70, "S": [0.0], "D": [0.55], "G": {"A": 0.19}},
    "p1": {"w": 0.5, "lo": -0.15, "hi": 0.70, "S": [0.0], "D": [0.55], "G": {"A": 0.19}},
    "y1": [("n1", 0.55), ("pad2", 0.55)],
}


def inverter(wn, wp, fingers):
    """Output inverter strips: one finger S|G|D, or two S|G|D|G|S over a full row."""
    if fingers == 1:
        strip = {"lo": -0.15, "hi": 0.70, "S": [0.0], "D": [0.55], "G": [0.19]}
    else:
        strip = {"lo": -0.15, "hi": ROW + 0.15, "S": [0.0, ROW], "D": [ROW / 2], "G": [0.19, ROW - 0.32]}
    return {"n2": {**strip, "w": wn}, "p2": {**strip, "w": wp}}


# row gate + wordline driver; high predecoder nand2 + inv; low predecoder nand3 + inv, the inverters
# in two fingers as the wordline driver; address buffer inv + inv (both N 0.3u, P 0.5u)
KINDS = {
    "dec": {**NAND2, **inverter(WLDRV_N, WLDRV_P, 2), "out": ROW / 2},
    "ph": {**NAND2, **inverter(INV_N, INV_P, 2), "out": ROW / 2},
    "pl": {**NAND3, **inverter(INV_N, INV_P, 2), "out": ROW / 2},
    "abuf": {**INV1, **inverter(0.3, 0.5, 1), "out": 1.05, "af": 0.55},
}
# heights under row 0, from the top: a tie row, the predecoded lines' stacks from Metal4 down to
# their Metal2 lines, the low predecoder's rows (nearest, since WLEN launches the wordline through
# them), a tie row, the high predecoder's two pairs of rows and the address buffers' rows
Y_TIE = 0.58            # tie rows' centres this far outside the rows' source rails
Y_STACK = -1.00
PL_PITCH = 2.20
Y_PL_BOT = -2.80 - 3 * PL_PITCH     # the top row's PMOS pSD clear of the tie row's NWell tie
Y_PH_TOP = Y_PL_BOT - 2 * Y_TIE     # a tie row between the predecoders
Y_PH_BOT = Y_PH_TOP - 4 * ROW
AB_PITCH = 1.60
Y_AB_BOT = Y_PH_BOT - 4 * AB_PITCH


class Row:
    """One row of turned gates, drawn in its own frame: y_global = origin + sign * y."""

    def __init__(self, cell, origin, sign, kind, col=COL):
        self.cell, self.origin, self.sign, self.col = cell, origin, sign, col
        self.kind = KINDS[kind] if isinstance(kind, str) else kind

    def y(self, local):
        return round(self.origin + self.sign * local, 4)

    def rect(self, name, x1, y1, x2, y2):
        return draw.rect(self.cell, name, x1, self.y(y1), x2, self.y(y2))

    def around(self, name, x, y, width, height):
        return draw.around(self.cell, name, x, self.y(y), width, height)

    def strip_x(self, name):
        right = self.col[name + "_right"]
        return right - self.kind[name]["w"], right

    def contacts(self, name, y, height=draw.CONT, inset=0.0):
        """A row of contacts across a strip at y (clear of its left end by inset), with its Metal1
        cover; return the centre x's."""
        x1, x2 = self.strip_x(name)
        x1 += inset
        pitch = draw.CONT + draw.RULES["Cnt_b"]
        count = max(1, int((x2 - x1 - 2 * draw.RULES["Cnt_c"] + draw.RULES["Cnt_b"] + 1e-6) // pitch))
        first = (x1 + x2) / 2 - (count - 1) * pitch / 2
        xs = [first + i * pitch for i in range(count)]
        for x in xs:
            draw.cut(self.cell, "Cont", x, self.y(y))
        self.around("Metal1", (xs[0] + xs[-1]) / 2, y, xs[-1] - xs[0] + draw.CONT + 2 * draw.ENDCAP, height)
        return xs

    def via1(self, x, y):
        """Via1 on Metal1 with a cover of least area, the Metal2 above left to the line it lands on."""
        draw.cut(self.cell, "Via1", x, self.y(y))
        self.around("Metal1", x, y, 0.43, 0.21)

    def stack(self, x, y):
        """Via1 and Via2 at a point: Metal1 cover, a square Metal2 pad; Metal3 is drawn by the caller."""
        self.via1(x, y)
        draw.cut(self.cell, "Via2", x, self.y(y))
        self.around("Metal2", x, y, draw.PAD["Metal2"], draw.PAD["Metal2"])

    def strap(self, points):
        half = 0.08
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect("Metal1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def strips(self):
        """Draw the four strips with their source and drain contacts, and the sources' vias."""
        supply = {"n1": self.col["vss1"], "p1": self.col["vdd1"], "p2": self.col["vdd2"], "n2": self.col["vss2"]}
        drains = {}
        for name, spec in ((n, self.kind[n]) for n in ("n1", "p1", "p2", "n2")):
            x1, x2 = self.strip_x(name)
            self.rect("Activ", x1, spec["lo"], x2, spec["hi"])
            for y in spec["S"]:
                self.contacts(name, y, 0.21)
                self.via1(supply[name], y)
            drains[name] = {y: self.contacts(name, y, inset=spec.get("D_inset", 0.0)) for y in spec["D"]}
        return drains

    def first_gate(self, pads, drains, vias=True):
        """Draw the first gate's poly (NMOS stack and PMOS fingers joined, jogs where their heights
        differ) from each input's pad at its slot, with a Via1 up to the slot's line unless vias is
        false, and the gate's output on Metal1. pads: input -> slot x."""
        n_gates, p_gates = self.kind["n1"]["G"], self.kind["p1"]["G"]
        inputs = list(n_gates)                      # nearest the drain first
        end = self.col["p1_right"] + draw.RULES["Gat_c"]
        jogs = iter(self.col["x_jog"])
        for index, net in enumerate(inputs):
            # an input drives one NMOS gate and one PMOS gate or more (parallel fingers)
            yn, yps = n_gates[net], p_gates[net] if isinstance(p_gates[net], list) else [p_gates[net]]
            x_pad = pads[net]
            if yps == [yn]:
                self.rect("GatPoly", x_pad, yn, end, yn + 0.13)
            else:
                xj = next(jogs)
                self.rect("GatPoly", x_pad, yn, xj + 0.065, yn + 0.13)
                self.rect("GatPoly", xj - 0.065, min(yn, *yps), xj + 0.065, max(yn, *yps) + 0.13)
                for yp in yps:
                    self.rect("GatPoly", xj - 0.065, yp, end, yp + 0.13)
            # the lowest input's pad is centred on its line; the others stand on theirs, so that the
            # lines below pass Gat.b under them
            y_pad = yn + 0.065 if index == len(inputs) - 1 else yn + 0.15
            self.around("GatPoly", x_pad, y_pad, 0.3, 0.3)
            draw.cut(self.cell, "Cont", x_pad, self.y(y_pad))
            if vias:
                self.via1(x_pad, y_pad)
            else:
                self.around("Metal1", x_pad, y_pad, 0.43, 0.21)
        # output: NMOS drain to PMOS drain(s) and on to the output inverter's pad
        points = []
        for x, y in self.kind["y1"]:
            if x in drains:
                xs = drains[x][y]
                x = (xs[0] + xs[-1]) / 2
            else:
                x = self.col["x_" + x]
            points.append((x, y))
        self.strap(points)

    def pad_heights(self):
        """Heights of the first gate's input pads, by input."""
        gates = self.kind["n1"]["G"]
        inputs = list(gates)
        return {net: self.y(gates[net] + 0.065 if i == len(inputs) - 1 else gates[net] + 0.15)
                for i, net in enumerate(inputs)}

    def second_gate(self, drains, out=None):
        """Draw the output inverter's poly from its pad, join its drains and take them up to Metal3
        at the output height (the kind's, or out in the row's frame); return its global y."""
        gates = self.kind["p2"]["G"]
        y_pad = 0.55 if len(gates) == 1 else ROW / 2
        low, high = min(gates), max(max(gates) + 0.13, y_pad + 0.15)
        x_pad, x_out = self.col["x_pad2"], self.col["x_out"]
        # one block from the lowest gate to the pad (or the highest gate): no notch between them
        self.rect("GatPoly", x_pad - 0.15, low, x_pad + 0.15, high)
        for y in gates:
            self.rect("GatPoly", x_pad, y, self.col["n2_right"] + draw.RULES["Gat_c"], y + 0.13)
        draw.cut(self.cell, "Cont", x_pad, self.y(y_pad))
        self.around("Metal1", x_pad, y_pad, draw.CONT + 2 * draw.ENDCAP, draw.CONT)
        y = self.kind["p2"]["D"][0]
        xp, xn = drains["p2"][y], drains["n2"][y]
        self.strap([((xp[0] + xp[-1]) / 2, y), ((xn[0] + xn[-1]) / 2, y)])
        out = self.kind["out"] if out is None else out
        if out != y:
            self.strap([(x_out, y), (x_out, out)])
        self.stack(x_out, out)
        return self.y(out)


def metal3(cell, x1, x2, y):
    """A Metal3 line along x centred on y, at least long enough for Mn.d."""
    if x2 - x1 < 0.75:
        x2 = x1 + 0.75
    return draw.rect(cell, "Metal3", x1, y - LINE / 2, x2, y + LINE / 2)


def tie_row(cell, y, col=COL, n_widths=(NAND2_N, WLDRV_N)):
    """Substrate ties under both NMOS columns, an NWell tie across the PMOS columns, their vias to
    the supply lines, and a Metal3 strap joining the two VSS lines."""
    n1 = (col["n1_right"] - n_widths[0], col["n1_right"])
    n2 = (col["n2_right"] - n_widths[1], col["n2_right"])
    p = (col["p1_right"] - col["p1_width"], col["p2_right"])
    for x1, x2, kind in ((*n1, "p"), (*n2, "p"), (*p, "n")):
        draw.tie(cell, (x1 + x2) / 2, y, kind, length=x2 - x1, well=False)
    for x in (col["vss1"], col["vdd1"], col["vdd2"], col["vss2"]):
        draw.cut(cell, "Via1", x, y)
        draw.around(cell, "Metal1", x, y, 0.43, 0.21)
    for x in (col["vss1"], col["vss2"]):
        draw.cut(cell, "Via2", x, y)
    draw.rect(cell, "Metal3", col["vss1"] - 0.145, y - LINE / 2, col["vss2"] + 0.145, y + LINE / 2)


def wells(cell, col, bottom, top, implants):
    """One NWell over both PMOS columns from bottom to top, and pSD over them for each (y1, y2) in
    implants, pSD.i around the PMOS gates and pSD.j from the NMOS gates."""
    x_p1 = col["p1_right"] - col["p1_width"]
    draw.rect(cell, "NWell", x_p1 - draw.RULES["NW_c"], bottom, col["p2_right"] + draw.RULES["NW_c"], top)
    for y1, y2 in implants:
        draw.rect(cell, "pSD", x_p1 - draw.RULES["pSD_i"], y1, col["p2_right"] + draw.RULES["pSD_i"], y2)


def main(path):
    layout = draw.new_layout()
    top = layout.create_cell("rowdec")
    c = top
    lines = {}          # Metal2 slot line name -> list of y's it must reach
    labels = []

    def reach(name, y):
        lines.setdefault(name, []).append(y)

    # row gates and wordline drivers, mirrored in pairs
    for r in range(ROWS):
        origin, sign = (r * ROW, 1) if r % 2 == 0 else ((r + 1) * ROW, -1)
        row = Row(c, origin, sign, "dec")
        drains = row.strips()
        pl, ph = f"pl{r % 4}", f"ph{r // 4}"
        row.first_gate({"A": ROW_SLOT[pl], "B": ROW_SLOT[ph]}, drains)
        heights = row.pad_heights()
        reach(pl, heights["A"])
        reach(ph, heights["B"])
        # the wordline at Y_WL in every row, mirrored or not
        y = row.second_gate(drains, Y_WL if sign > 0 else ROW - Y_WL)
        draw.rect(c, "Metal3", X_OUT - 0.145, y - LINE / 2, 0, y + LINE / 2)
        labels.append(("Metal3", -0.15, y, f"WL{r}"))

    # predecoders
    outputs = {}
    for i in range(4):
        origin, sign = (Y_PH_BOT + i * ROW, 1) if i % 2 == 0 else (Y_PH_BOT + (i + 1) * ROW, -1)
        row = Row(c, origin, sign, "ph")
        drains = row.strips()
        a3, a2 = ("at3" if i & 2 else "af3"), ("at2" if i & 1 else "af2")
        row.first_gate({"A": slot(BUS_SLOT[a3]), "B": slot(BUS_SLOT[a2])}, drains)
        heights = row.pad_heights()
        reach(a3, heights["A"])
        reach(a2, heights["B"])
        outputs[f"ph{i}"] = row.second_gate(drains)
    for k in range(4):
        row = Row(c, Y_PL_BOT + (3 - k) * PL_PITCH, 1, "pl")
        drains = row.strips()
        a1, a0 = ("at1" if k & 2 else "af1"), ("at0" if k & 1 else "af0")
        row.first_gate({"A": slot(BUS_SLOT["WLEN"]), "B": slot(BUS_SLOT[a1]), "C": slot(BUS_SLOT[a0])}, drains)
        heights = row.pad_heights()
        reach("WLEN", heights["A"])
        reach(a1, heights["B"])
        reach(a0, heights["C"])
        outputs[f"pl{k}"] = row.second_gate(drains)
    for name, y in outputs.items():
        # over on Metal3 to its line's slot, up on Metal4 over the bus, down to its Metal2 line
        x = ROW_SLOT[name]
        metal3(c, x - 0.145, X_OUT + 0.145, y)
        draw.cut(c, "Via3", x, y)
        # the ph lines' stacks staggered: Magic's reading of the GDS merges vias 0.22 um apart
        y_stack = Y_STACK - 0.93 * (name in ("ph1", "ph3"))
        draw.rect(c, "Metal4", x - LINE / 2, y - 0.145, x + LINE / 2, y_stack + 0.145)
        draw.cut(c, "Via3", x, y_stack)
        draw.cut(c, "Via2", x, y_stack)
        # a Metal3 pad of least area, narrow enough for the ph lines' 0.41 um pitch
        draw.around(c, "Metal3", x, y_stack, LINE, 0.72)
        reach(name, y_stack)

    # address buffers, bit 0 at the bottom: A in from its line below, af and at up to their bus slots
    for bit in range(4):
        origin = Y_AB_BOT + bit * AB_PITCH
        row = Row(c, origin, 1, "abuf")
        drains = row.strips()
        row.first_gate({"A": slot(A_SLOT[f"A{bit}"])}, drains)
        reach(f"A{bit}", row.pad_heights()["A"])
        y_at = row.second_gate(drains)
        y_af = row.y(KINDS["abuf"]["af"])
        row.stack(X_AF, KINDS["abuf"]["af"])
        for net, x, y in ((f"af{bit}", X_AF, y_af), (f"at{bit}", X_OUT, y_at)):
            x2 = slot(BUS_SLOT[net])
            draw.rect(c, "Metal3", x2 - 0.145, y - LINE / 2, x + 0.145, y + LINE / 2)
            draw.cut(c, "Via2", x2, y)
            reach(net, y)

    # ties above row 15, under row 0 and under the address buffers
    ties = [ROWS * ROW + Y_TIE, -Y_TIE, Y_PH_TOP + Y_TIE, Y_AB_BOT - Y_TIE]
    for y in ties:
        tie_row(c, y)
    top_edge = ties[0] + 0.15 + draw.RULES["NW_e"]
    bottom = ties[-1] - 0.15 - draw.RULES["NW_e"]

    # wells and implants, the pSD clear of the NWell ties
    margin = 0.15 + draw.RULES["pSD_c"]
    pl_top = Y_PL_BOT + 3 * PL_PITCH + KINDS["pl"]["p1"]["hi"] + draw.RULES["pSD_c"]
    wells(c, COL, bottom, top_edge, [(-margin, ROWS * ROW + margin), (Y_PL_BOT - margin, pl_top),
                                     (Y_AB_BOT - margin, Y_PH_TOP + margin)])

    # supply lines
    for x in (X_VSS1, X_VDD1, X_VDD2, X_VSS2):
        draw.rect(c, "Metal2", x - LINE / 2, bottom, x + LINE / 2, top_edge)

    # Metal2 slot lines: predecoded lines from their stacks up to their last row gate, the bus from each
    # buffer up to its last predecoder gate, each address input from its buffer down to the bottom edge
    for name, ys in lines.items():
        x = slot(A_SLOT[name]) if name in A_SLOT else ROW_SLOT[name] if name in ROW_SLOT else slot(BUS_SLOT[name])
        low = bottom if name in A_SLOT else min(ys) - 0.145
        draw.rect(c, "Metal2", x - LINE / 2, low, x + LINE / 2, max(ys) + 0.145)
        if name in A_SLOT:
            labels.append(("Metal2", x, bottom + 0.2, name))
    # WLEN in from the left edge on Metal3 to its bus line, between the low predecoder's pads
    y_wlen = round(Y_PL_BOT + 2 * PL_PITCH + 1.75, 3)
    if not min(lines["WLEN"]) < y_wlen < max(lines["WLEN"]):
        raise SystemExit("rowdec: the WLEN entry misses its bus line")
    draw.rect(c, "Metal3", LEFT, y_wlen - LINE / 2, slot(0) + 0.145, y_wlen + LINE / 2)
    draw.cut(c, "Via2", slot(0), y_wlen)
    labels.append(("Metal3", LEFT + 0.1, y_wlen, "WLEN"))
    labels.append(("Metal2", X_VDD2, ROWS * ROW / 2, "VDD"))
    labels.append(("Metal2", X_VSS2, ROWS * ROW / 2, "VSS"))

    draw.finish(layout, top, c, path, labels)


if __name__ == "__main__":
    main(sys.argv[1])
