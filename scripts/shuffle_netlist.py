#!/usr/bin/env python3
"""Subcircuit lines in a seeded random order.

Writes a copy of a SPICE netlist with the element lines of one subcircuit in a random order drawn
from a fixed seed; comments, the .subckt and .ends lines stay where they are. A netlist whose
operating point converges in one order of its lines only is shown by running such copies.
"""

import argparse
import random
import re
import sys


class ShuffleError(Exception):
    pass


def shuffle(text, subckt, seed):
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{re.escape(subckt)}\s", line)), None)
    if start is None:
        raise ShuffleError(f"no .subckt {subckt}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[i])), None)
    if end is None:
        raise ShuffleError(f".subckt {subckt} has no .ends")
    body = lines[start + 1:end]
    if any(line.lstrip().startswith("+") for line in body):
        raise ShuffleError("continuation lines cannot be shuffled apart from their element")
    elements = [line for line in body if line.strip() and not line.lstrip().startswith("*")]
    if len(elements) < 2:
        raise ShuffleError(f".subckt {subckt} has fewer than two element lines")
    random.Random(seed).shuffle(elements)
    return "\n".join(lines[:start + 1] + elements + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--subckt", default="gombit_ctrl")
    parser.add_argument("--seed", type=int, required=True)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            text = shuffle(handle.read(), arguments.subckt, arguments.seed)
    except (ShuffleError, OSError) as error:
        print(f"shuffle_netlist: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
