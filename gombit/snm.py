# Read SNM from the rotated butterfly

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT2 = np.sqrt(2.0)
MIN_POINTS = 20
FOLLOW_TOLERANCE = 1e-3
COVER_TOLERANCE = 5e-3
SIGN_TOLERANCE = 1e-4
RISE_TOLERANCE = 1e-3
FILES = {"q": "force_q.txt", "qb": "force_qb.txt"}


class SnmError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Margins:
    q_low: float
    q_high: float

    @property
    def read(self):
        return min(self.q_low, self.q_high)


def read_sweep(path, forced):
    """Forced and response columns of a wrdata file whose columns are sweep, q, qb."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path}: no such VTC file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or number == 1 and not _numeric(words[0]):
            continue
        if len(words) != 3:
            raise SnmError(f"{path}:{number}: {len(words)} columns, expected 3 (sweep, q, qb)")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SnmError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    table = np.array(rows, dtype=float).reshape(-1, 3)
    if not np.isfinite(table).all():
        raise SnmError(f"{path}: NaN or infinite value")
    if len(table) < MIN_POINTS:
        raise SnmError(f"{path}: {len(table)} points, at least {MIN_POINTS} needed")

    sweep, q, qb = table.T
    forced_values, response = (q, qb) if forced == "q" else (qb, q)
    if np.abs(forced_values - sweep).max() > FOLLOW_TOLERANCE:
        raise SnmError(f"{path}: node {forced} does not follow the sweep, so it was not forced")
    if not (np.diff(forced_values) > 0).all():
        raise SnmError(f"{path}: the forced node {forced} does not rise monotonically")
    return forced_values, response


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def rotate(x, y):
    return (x - y) / ROOT2, (x + y) / ROOT2


def butterfly(curve_a, curve_b):
    """Square sides of both lobes, after "Static and Dynamic Stability Criteria of 6T SRAM Bit Cell", section II.

    curve_a is (q, qb) with q forced, curve_b is (qb, q) with qb forced. A butterfly with no metastable
    crossing holds one state only, and both of its lobes are given as 0.
    """
    q_a, qb_a = map(np.asarray, curve_a)
    qb_b, q_b = map(np.asarray, curve_b)

    # check both curves fall, since the rotation assumes it
    # A rise above the lowest level reached so far, beyond solver noise, is a wrong node or a
    # cell that is not inverting.
    for name, response in (("curve A", qb_a), ("curve B", q_b)):
        rise = response - np.minimum.accumulate(response)
        if rise.max() > RISE_TOLERANCE:
            at = int(rise.argmax())
            raise SnmError(f"{name} rises by {rise[at] * 1e3:.1f} mV at point {at}, so it is no falling transfer curve")

    # check both curves span the square
    for name, forced, response in (("curve A", q_a, q_b), ("curve B", qb_b, qb_a)):
        if forced.min() > response.min() + COVER_TOLERANCE or forced.max() < response.max() - COVER_TOLERANCE:
            raise SnmError(f"{name} is forced over {forced.min():.3f} to {forced.max():.3f} V, "
                           f"short of the other curve's {response.min():.3f} to {response.max():.3f} V")

    # rotate by 45 degrees
    u_a, v_a = rotate(q_a, qb_a)
    u_b, v_b = rotate(q_b, qb_b)
    u_b, v_b = u_b[::-1], v_b[::-1]
    for name, u in (("curve A", u_a), ("curve B", u_b)):
        if not (np.diff(u) > 0).all():
            raise SnmError(f"{name} is no falling transfer curve: its rotated form is not single-valued")

    # resample onto the breakpoints of both
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    if len(u) < MIN_POINTS:
        raise SnmError("the two curves barely overlap once rotated")
    difference = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # find the metastable crossing
    sign = np.where(difference > SIGN_TOLERANCE, 1, np.where(difference < -SIGN_TOLERANCE, -1, 0))
    marked = np.flatnonzero(sign)
    falls = marked[:-1][(sign[marked[:-1]] > 0) & (sign[marked[1:]] < 0)]
    if len(falls) == 0:
        return Margins(0.0, 0.0)
    if len(falls) > 1:
        raise SnmError(f"the butterfly has {len(falls)} falling crossings, expected exactly one metastable point")

    # take each lobe's widest diagonal
    # With one falling crossing, the tails past the stable points have the other lobe's sign, so they never win.
    middle = falls[0] + 1
    return Margins(float(difference[:middle].max() / ROOT2), float(-difference[middle:].min() / ROOT2))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SnmError("give the run folder as an argument or in SIGNOFF_DIR")
        curve_a = read_sweep(Path(folder, FILES["q"]), "q")
        curve_b = read_sweep(Path(folder, FILES["qb"]), "qb")
        margins = butterfly(curve_a, curve_b)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    if margins.read == 0:
        print("snm: no metastable crossing, so the cell keeps one state only and its SNM is 0")
    print(f"read_snm_mv = {margins.read * 1e3:.2f}")
    print(f"snm_q_low_mv = {margins.q_low * 1e3:.2f}")
    print(f"snm_q_high_mv = {margins.q_high * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
