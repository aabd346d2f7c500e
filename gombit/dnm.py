# Critical pulse by bisection

import argparse
import dataclasses
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
COLUMN = ROOT / "netlist" / "col16.spice"
BODY = ROOT / "benches" / "dnm.sp"
RAIL_SHARE = 0.1
LOW_UA, HIGH_UA, STEPS = 0.0, 200.0, 12
# the bench's pulse: 3 ns at half height from 2 ns, 100 ps edges, levels read 5 ns after it ends
PULSE_NS, PULSE_START_NS, EDGE_NS, SETTLE_NS = 3.0, 2.0, 0.1, 5.0
MEASURES = ("q_before", "qb_before", "q_after", "qb_after")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                           r"unable to open|undefined parameter|too (few|many) parameters|ic on non-existent node", re.I)


class DnmError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Levels:
    q_before: float
    qb_before: float
    q_after: float
    qb_after: float


def near(value, rail, vdd):
    return abs(value - rail) <= RAIL_SHARE * vdd


def flipped(levels, vdd):
    """True if the pulse flipped the cell, False if it held. Any other state is an error."""
    if not (near(levels.q_before, vdd, vdd) and near(levels.qb_before, 0.0, vdd)):
        raise DnmError(f"before the pulse q is {levels.q_before:.3f} V and qb {levels.qb_before:.3f} V, not high and low "
                       "(a wrong node, a failed operating point or a cell that was never set)")
    if near(levels.q_after, vdd, vdd) and near(levels.qb_after, 0.0, vdd):
        return False
    if near(levels.q_after, 0.0, vdd) and near(levels.qb_after, vdd, vdd):
        return True
    raise DnmError(f"after the pulse q is {levels.q_after:.3f} V and qb {levels.qb_after:.3f} V, neither held nor flipped")


def bisect(simulate, vdd, low=LOW_UA, high=HIGH_UA, steps=STEPS):
    """Largest amplitude in uA that the cell was seen to hold, within (high - low) / 2**steps of the flip.

    The critical pulse is that of "Static and Dynamic Stability Criteria of 6T SRAM Bit Cell", section III.
    """

    def trial(amplitude):
        result = flipped(simulate(amplitude), vdd)
        print(f"dnm: {amplitude:.4f} uA {'flipped' if result else 'held'}", flush=True)
        return result

    # check the bracket
    if trial(low):
        raise DnmError(f"the cell flips at the low end of the bracket, {low:g} uA")
    if not trial(high):
        raise DnmError(f"the cell holds at the high end of the bracket, {high:g} uA "
                       "(a pulse that charges the node, or a cell that never flips)")

    # halve a fixed number of times
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return low


def flat_probes(text, instance="xcol"):
    """Probes into an extracted instance: xcol.xcell5.q becomes xcol.xcell5_q."""
    pattern = rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)"
    return re.sub(pattern, lambda match: match[1] + match[2].replace(".", "_"), text)


def measures(text):
    found = {}
    for name in MEASURES:
        match = re.search(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
        try:
            found[name] = float(match[1])
        except (TypeError, ValueError):
            raise DnmError(f"ngspice printed no value for {name}") from None
    return Levels(**found)


def pulse_width(body, width_ns):
    """The bench body with a draining pulse width_ns wide at half height, its edges and the settling
    time after it kept; each line it changes must be found exactly once."""
    if width_ns == PULSE_NS:
        return body
    if width_ns <= EDGE_NS:
        raise DnmError(f"a {width_ns} ns pulse is not wider than its {EDGE_NS} ns edges")
    end = PULSE_START_NS + EDGE_NS + width_ns
    edits = [(r"(?m)^(idrain .*pulse\(0 \{ipulse\} \S+ \S+ \S+ )2\.9n( 1\))", rf"\g<1>{width_ns - EDGE_NS:.4g}n\g<2>"),
             (r"(?m)^\.tran 20p 10\.5n$", f".tran 20p {end + SETTLE_NS + 0.4:.4g}n"),
             (r"(?m)^(\.meas tran q_after find \S+ at=)10\.1n$", rf"\g<1>{end + SETTLE_NS:.4g}n"),
             (r"(?m)^(\.meas tran qb_after find \S+ at=)10\.1n$", rf"\g<1>{end + SETTLE_NS:.4g}n")]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body)
        if count != 1:
            raise DnmError(f"the critical pulse bench has no single line for {pattern}")
    return body


def ngspice(folder, header, netlist, corner, width_ns=PULSE_NS, prefix="dnm"):
    """A simulate function that writes one deck an amplitude and runs it in folder."""
    if not BODY.is_file():
        raise DnmError(f"{BODY} not found")
    header, netlist = Path(header).absolute(), Path(netlist).absolute()
    netlist_text = netlist.read_text(errors="replace")
    if re.search(r"(?im)^\s*\.subckt\s+col16\s", netlist_text):
        body, column = flat_probes(BODY.read_text()), []
    elif COLUMN.is_file():
        body, column = BODY.read_text(), [f'.include "{COLUMN}"']
    else:
        raise DnmError(f"{COLUMN} not found")
    body = pulse_width(body, width_ns)
    count = itertools.count()

    def simulate(amplitude):
        deck = Path(folder, f"{prefix}_{next(count):02d}.sp")
        lines = [f"Gombit critical pulse {amplitude:.4f} uA, {width_ns:g} ns, at {corner}", f'.include "{header}"', f'.include "{netlist}"',
                 *column, f".param ipulse={amplitude:.10g}u", body, ".end"]
        deck.write_text("\n".join(lines) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise DnmError("ngspice not found") from None
        log = deck.with_suffix(".log")
        log.write_text(done.stdout + done.stderr)
        problems = [line.strip() for line in (done.stdout + done.stderr).splitlines() if NGSPICE_ERROR.search(line)]
        if done.returncode or problems:
            cause = problems[0] if problems else f"exit code {done.returncode}"
            raise DnmError(f"ngspice failed at {amplitude:.4f} uA: {cause}; see {log}")
        return measures(done.stdout)

    return simulate


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m gombit.dnm", description="Critical 3 ns draining pulse of a non-accessed cell.")
    parser.add_argument("--low-ua", type=float, default=LOW_UA)
    parser.add_argument("--high-ua", type=float, default=HIGH_UA)
    parser.add_argument("--steps", type=int, default=STEPS)
    options = parser.parse_args(arguments)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise DnmError(f"{', '.join(missing)} not set")
        simulate = ngspice(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           os.environ.get("SIGNOFF_CORNER", "unnamed corner"))
        critical = bisect(simulate, float(os.environ["SIGNOFF_VDD"]), options.low_ua, options.high_ua, options.steps)
    except (DnmError, OSError, ValueError) as error:
        print(f"dnm: {error}", file=sys.stderr)
        return 1
    print(f"i_crit_ua = {critical:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
