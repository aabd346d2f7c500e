# Latch-up and wide-metal rules

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# GDS layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# Latch-up limit and distance resolution (LU_b)
TIE_LIMIT_UM = 20.0
RESOLUTION_UM = 0.002


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


# Wide-metal spaces (M1_e, M1_f, Mn_e, Mn_f, TM2_bR with their _w and _cr keys)
# Note that TM2_bR is a recommended rule, which the kit's deck runs only on request.
WIDE_RULES = [
    WideRule("m1_e", (8, 0), 0.3, 1.0, 0.22),
    WideRule("m1_f", (8, 0), 10.0, 10.0, 0.6),
    *[WideRule(f"m{n}_e", layer, 0.39, 1.0, 0.24) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    *[WideRule(f"m{n}_f", layer, 10.0, 10.0, 0.6) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    WideRule("tm2_br", (134, 0), 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    pass


def progress(message):
    print(f"rules: {message}", flush=True)


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no such file: {path}")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RulesError(f"not a GDS file: {path}")

    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise RulesError(f"unreadable GDS {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RulesError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RulesError(f"give --top, since {path} has top cells: {names}")
        top = tops[0]

    if top.bbox().empty():
        raise RulesError(f"cell {top.name} in {path} is empty")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disc(radius, tolerance):
    # Snap the count to a multiple of 8 so that the axis and diagonal offsets are exact
    count = max(8, 8 * math.ceil(math.pi / math.sqrt(2 * tolerance / radius) / 8))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)])


class TieReach:
    # Grow the ties by a Euclidean radius as bands along their edges plus discs on
    # their vertices, and draw only the discs near what the bands leave uncovered,
    # because a Minkowski sum over every tie is slow on a full array.

    def __init__(self, ties, tolerance):
        self.ties = ties
        self.edges = ties.edges()
        self.tolerance = tolerance
        self.vertices = db.Region()
        for polygon in ties.each():
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            for point in points:
                self.vertices.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))

    def beyond(self, region, radius):
        rest = region - self.ties - self.edges.extended(0, 0, radius, radius, False)
        if rest.is_empty():
            return rest
        shape = disc(radius, self.tolerance)
        discs = db.Region()
        for marker in self.vertices.interacting(rest.sized(radius)).each():
            discs.insert(shape.moved(marker.bbox().center() - db.Point(0, 0)))
        return rest - discs


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    digisub = flat(layout, top, DIGISUB)

    # Derive PWell, N+ Activ and ties as the kit's deck does, channel included
    chip = db.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - flat(layout, top, PWELL_BLOCK) - flat(layout, top, NWELL) - digisub_gap
    nplus = (activ - (psd + flat(layout, top, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    nplus.merge()
    ties.merge()
    progress(f"LU.b: {nplus.count()} N+ Activ pieces in PWell, {ties.count()} substrate ties")

    if nplus.is_empty():
        progress("LU.b: no N+ Activ in PWell, so there is nothing to tie")
        print("lu_b_violations = 0")
        return 0
    if ties.is_empty():
        progress("LU.b: no substrate tie at all, so worst_tie_um is undefined and every N+ piece fails")
        print(f"lu_b_violations = {nplus.count()}")
        return nplus.count()

    # Count pieces with any part beyond the limit
    # Note that the kit's deck passes a piece once any part of it reaches the octagonal
    # 20 um halo of a tie, so it can miss the far end of a long strip.
    reach = TieReach(ties, RESOLUTION_UM / 4 / dbu)
    limit = round(TIE_LIMIT_UM / dbu)
    far = reach.beyond(nplus, limit)
    violations = nplus.interacting(far).count()

    # Bracket the worst distance
    if far.is_empty():
        low, high, rest = 0, limit, nplus
    else:
        extent = (nplus + ties).bbox()
        low, high, rest = limit, limit + math.ceil(math.hypot(extent.width(), extent.height())), far
        if not reach.beyond(rest, high).is_empty():
            raise RulesError("LU.b: ties grown across the whole layout leave N+ Activ uncovered")

    # Bisect on the part still uncovered at the lower bound
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        uncovered = reach.beyond(rest, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low, rest = middle, uncovered
    worst = next(rest.each()).bbox().center()
    progress(f"LU.b: farthest N+ Activ near ({worst.x * dbu:.3f}, {worst.y * dbu:.3f}) um")

    print(f"lu_b_violations = {violations}")
    print(f"worst_tie_um = {high * dbu:.3f}")
    return violations


def wide_markers(metal, wide_source, rule, dbu):
    # Keep the parts wider than the rule width
    half = round(rule.width_um / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)

    # Check every metal edge against the wide parts over a run strictly above the limit
    # The check is unshielded because in the deck's form the facing line's own wide edge
    # shields it, so two wide lines facing each other go unflagged there. Metal between
    # the lines never shields in the deck's form either.
    pairs = metal.separation_check(wide, round(rule.space_um / dbu), False, db.Region.Euclidian, None,
                                   round(rule.run_um / dbu) + 1, None, False)

    # Count merged markers, so that one gap between two wide lines counts once
    return pairs.polygons().merged().count()


def wide_metal(layout, top):
    total = 0
    counts = []
    for rule in WIDE_RULES:
        metal = flat(layout, top, rule.layer)
        wide_source = metal - flat(layout, top, IND) if rule.name == "tm2_br" else metal
        count = wide_markers(metal, wide_source, rule, layout.dbu)
        progress(f"{rule.name}: {metal.count()} shapes on {rule.layer[0]}/{rule.layer[1]}, "
                 f"space {rule.space_um} um beside width above {rule.width_um} um over run above {rule.run_um} um")
        counts.append((rule.name, count))
        total += count

    print(f"wide_metal_violations = {total}")
    for name, count in counts:
        print(f"{name}_violations = {count}")
    return total


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules", description="LU.b and wide-metal spacing on a GDS",
                                     epilog="exit status: 0 pass, 1 violations, 2 not measured")
    parser.add_argument("gds")
    parser.add_argument("--top")
    options = parser.parse_args(arguments)

    try:
        progress(f"reading {options.gds}")
        layout, top = load(options.gds, options.top)
        progress(f"top cell {top.name}, dbu {layout.dbu} um")
        failures = latchup(layout, top)
        failures += wide_metal(layout, top)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
