# Drawing primitives for the drawn column

import json
import math
import os
import re

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# GDS layer and datatype by the kit's layer names (sg13g2.lyp; "X" is X.drawing)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "PWell": (46, 0),
}

# Rule values of the kit's DRC deck, by its keys (Act_a, Cnt_b, M1_d, ...)
with open(os.path.join(KIT, "drc", "rule_decks", "sg13g2_tech_default.json")) as rules_file:
    RULES = json.load(rules_file)["drc_rules"]

GRID = 0.005
CONT = RULES["Cnt_a"]
VIA = RULES["V1_a"]
ENDCAP = RULES["M1_c1"]
# square pads that meet each layer's minimum area (M1.d, Mn.d); an Activ pad is 0.41 by 0.3 (Act.d)
PAD = {"Activ": 0.41, "GatPoly": 0.30, "Metal1": 0.31, "Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38}


def check_layers():
    """Compare LAYERS with the kit's layer properties file."""
    with open(os.path.join(KIT, "sg13g2.lyp")) as lyp:
        text = lyp.read()
    kit = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    for name, number in LAYERS.items():
        kit_name = name if "." in name else name + ".drawing"
        if kit.get(kit_name) != number:
            raise ValueError(f"layer {name} is {number} here and {kit.get(kit_name)} in the kit")


check_layers()


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def ceil(value, step=2 * GRID):
    """Round a size up to a step, so that a centred shape stays on grid."""
    return round(math.ceil(value / step - 1e-6) * step, 3)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer; return it as a DBox."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def around(cell, name, x, y, width, height):
    """Draw a rectangle centred on a point."""
    return rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut(cell, name, x, y):
    """Draw one square Cont or via centred on a point."""
    size = CONT if name == "Cont" else VIA
    return around(cell, name, x, y, size, size)


def contact(cell, x, y, cap="y"):
    """Draw a Cont with its Metal1 cover, ENDCAP beyond the cut along the cap axis."""
    cut(cell, "Cont", x, y)
    extra_x = ENDCAP if cap == "x" else 0
    extra_y = ENDCAP if cap == "y" else 0
    return around(cell, "Metal1", x, y, CONT + 2 * extra_x, CONT + 2 * extra_y)


def via(cell, name, x, y, cap="y"):
    """Draw a Via1, Via2 or Via3 with the metals below and above it, ENDCAP along the cap axis."""
    below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}[name]
    cut(cell, name, x, y)
    side = RULES["V1_c"] if name == "Via1" else RULES["Vn_c"]
    width = VIA + 2 * (ENDCAP if cap == "x" else side)
    height = VIA + 2 * (ENDCAP if cap == "y" else side)
    # Metal2 over Via1 and Metal3 over Via2 need at least the width of their layer
    return (around(cell, below, x, y, max(width, RULES["M1_a"]), max(height, RULES["M1_a"])),
            around(cell, above, x, y, max(width, RULES["Mn_a"]), max(height, RULES["Mn_a"])))


def stack(cell, x, y, bottom="Metal1", top="Metal2", pads=True):
    """Stack cuts at one point from bottom (Activ, GatPoly or a metal) to top, with square pads.

    Returns the pad of each layer drawn, by layer name."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4"]
    drawn = {}
    if bottom in ("Activ", "GatPoly"):
        cut(cell, "Cont", x, y)
        drawn[bottom] = around(cell, bottom, x, y, PAD[bottom], PAD[bottom] if bottom == "GatPoly" else 0.30)
        bottom = "Metal1"
    for lower, cut_name in (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3")):
        if order.index(bottom) <= order.index(lower) < order.index(top):
            cut(cell, cut_name, x, y)
    for metal in order[order.index(bottom):order.index(top) + 1]:
        size = PAD[metal] if pads else 0.29
        drawn[metal] = around(cell, metal, x, y, size, size)
    return drawn


def mos(cell, x, y, w, l, fingers=1, kind="n", contacts=None, well=False, gate_ext=(0.18, 0.18)):
    """Draw a MOS strip with vertical gates: activ from (x, y), w along y, fingers along x.

    l is one length or a list by finger. contacts lists, for each of the fingers + 1 diffusions,
    whether it gets contacts; a diffusion without them is a shared, uncontacted node between
    two gates (a series stack). Diffusions under 0.3 um wide widen to 0.3 at their contacts.
    gate_ext is how far each gate runs beyond the activ (below, above).
    Returns a dict: activ, gates (GatPoly boxes), sd (Metal1 cover of each diffusion's contacts,
    or None; alone it may miss M1.d), implant (pSD box of a PMOS), well (NWell box if drawn)."""
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * fingers
    contacts = list(contacts) if contacts is not None else [True] * (fingers + 1)
    narrow = w < CONT + 2 * RULES["Cnt_c"]
    # contact to gate: Cnt.f, or keep a widened diffusion Gat.d from the gate
    to_gate = RULES["Cnt_c"] + RULES["Gat_d"] if narrow else RULES["Cnt_f"]
    spans = []
    for index, contacted in enumerate(contacts):
        if not contacted:
            spans.append(RULES["Gat_b"])
        elif index in (0, fingers):
            spans.append(RULES["Cnt_c"] + CONT + to_gate)
        else:
            spans.append(2 * to_gate + CONT)
    drawn = {"gates": [], "sd": []}
    top = y + w
    middle = y + w / 2
    cursor = x
    for index, span in enumerate(spans):
        left, right = cursor, cursor + span
        if contacts[index]:
            centre = right - to_gate - CONT / 2 if index == 0 else left + to_gate + CONT / 2
            if narrow:
                around(cell, "Activ", centre, middle, CONT + 2 * RULES["Cnt_c"], CONT + 2 * RULES["Cnt_c"])
            count = max(1, int((w - 2 * RULES["Cnt_c"] + RULES["Cnt_b"]) // (CONT + RULES["Cnt_b"])))
            pitch = CONT + RULES["Cnt_b"]
            first = middle - (count - 1) * pitch / 2
            for row in range(count):
                cut(cell, "Cont", centre, first + row * pitch)
            height = (count - 1) * pitch + CONT + 2 * ENDCAP
            drawn["sd"].append(around(cell, "Metal1", centre, middle, CONT, height))
        else:
            drawn["sd"].append(None)
        cursor = right
        if index < fingers:
            drawn["gates"].append(rect(cell, "GatPoly", cursor, y - gate_ext[0],
                                       cursor + lengths[index], top + gate_ext[1]))
            cursor += lengths[index]
    drawn["activ"] = rect(cell, "Activ", x, y, cursor, top)
    extent = max(w, CONT + 2 * RULES["Cnt_c"]) if narrow else w
    low, high = middle - extent / 2, middle + extent / 2
    if kind == "p":
        drawn["implant"] = rect(cell, "pSD", x - RULES["pSD_c"], min(low - RULES["pSD_c"], y - RULES["pSD_i"]),
                                cursor + RULES["pSD_c"], max(high + RULES["pSD_c"], top + RULES["pSD_i"]))
        if well:
            drawn["well"] = rect(cell, "NWell", x - RULES["NW_c"], low - RULES["NW_c"],
                                 cursor + RULES["NW_c"], high + RULES["NW_c"])
    return drawn


def tie(cell, x, y, kind="p", length=None, well=True):
    """Draw a body tie centred on (x, y): a row of contacts along x in activ 0.3 um high.

    kind "p" is a substrate tie (P+ under pSD), kind "n" an NWell tie (N+, with its NWell if well).
    length is the activ's length along x (default: the least that meets Act.d).
    Returns a dict: activ, metal (Metal1 box), implant or well."""
    height = CONT + 2 * RULES["Cnt_c"]
    length = ceil(max(length or 0, RULES["Act_d"] / height))
    count = max(1, int((length - 2 * RULES["Cnt_c"] + RULES["Cnt_b"]) // (CONT + RULES["Cnt_b"])))
    pitch = CONT + RULES["Cnt_b"]
    first = x - (count - 1) * pitch / 2
    for index in range(count):
        cut(cell, "Cont", first + index * pitch, y)
    span = (count - 1) * pitch + CONT + 2 * ENDCAP
    metal = ceil(max(span, PAD["Metal1"]))
    drawn = {"activ": around(cell, "Activ", x, y, length, height),
             "metal": around(cell, "Metal1", x, y, metal, ceil(max(CONT, RULES["M1_d"] / metal)))}
    if kind == "p":
        width = ceil(max(length + 2 * RULES["pSD_c1"], RULES["pSD_a"]))
        drawn["implant"] = around(cell, "pSD", x, y, width,
                                  ceil(max(height + 2 * RULES["pSD_c1"], RULES["pSD_a"], RULES["pSD_k"] / width)))
    elif well:
        drawn["well"] = around(cell, "NWell", x, y, ceil(max(length + 2 * RULES["NW_e"], RULES["NW_a"])),
                               ceil(max(height + 2 * RULES["NW_e"], RULES["NW_a"])))
    return drawn


def label(cell, metal, x, y, text):
    """Put a text label on a metal's text layer (datatype 25) at (x, y)."""
    cell.shapes(layer(cell, metal + ".text")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


def finish(layout, top, cell, path, labels):
    """Label a block's ports in cell (text layer by metal), write the layout, and print its box and ports."""
    for metal, x, y, text in labels:
        label(cell, metal, x, y, text)
    write(layout, path)
    box = top.dbbox()
    name = top.name
    print(f"{name}: bounding box {box}, {box.width():.3f} x {box.height():.3f} um")
    for metal, x, y, text in labels:
        print(f"{name}: port {text}: {metal} at ({x:.3f}, {y:.3f})")
    print(f"{name}: wrote {path}")
