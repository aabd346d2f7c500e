#!/usr/bin/env python3
"""Figures a bench printed at each corner, from a signoff run's logs."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
END = "<!-- end of figures -->"


def begin(bench):
    return f"<!-- figures of {bench}: typed out by scripts/bench_figures.py -->"


class FigureError(ValueError):
    pass


def read_log(path, names):
    """name -> value of the last 'name = number' line of each name in a run log."""
    if not path.is_file():
        raise FigureError(f"{path}: no such run log")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not matches:
            raise FigureError(f"{path}: no line '{name} = number'")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise FigureError(f"{path}: '{name} = {matches[-1]}' is not a number") from None
    return found


def run_log(folder):
    """A deck's run.log, or a command bench's command.log."""
    deck = folder / "run.log"
    return deck if deck.is_file() or not (folder / "command.log").is_file() else folder / "command.log"


def seconds(spec, benches):
    """Wall seconds of each bench's runs, from the run folder's deck to its log's last write."""
    lines = ["| bench | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench in benches:
        cells = []
        for corner in CORNERS:
            deck, log = Path(spec, bench, corner, "run.sp"), Path(spec, bench, corner, "run.log")
            if not deck.is_file():
                deck, log = Path(spec, bench, corner, "command.log.cmd"), Path(spec, bench, corner, "command.log")
            cells.append(f"{log.stat().st_mtime - deck.stat().st_mtime:.0f} s" if deck.is_file() and log.is_file() else "")
        if not any(cells):
            raise FigureError(f"{Path(spec, bench)}: no run at any corner")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def table(spec, bench, names):
    """A markdown table of the figures by corner, for the corners the bench ran at."""
    folder = Path(spec, bench)
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    if not corners:
        raise FigureError(f"{folder}: no corner folder")
    values = {corner: read_log(run_log(folder / corner), names) for corner in corners}
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        lines.append(f"| {bench}.{name} | " + " | ".join(f"{values[corner][name]:.4g}" for corner in corners) + " |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, such as build/signoff/gombit/spec")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+", help="figures the bench prints, or more benches with --seconds")
    parser.add_argument("--seconds", action="store_true", help="wall time of each run of the benches instead")
    parser.add_argument("--readme", type=Path, help="replace the table between this bench's markers in this file")
    options = parser.parse_args(arguments)
    try:
        if options.seconds:
            text = seconds(options.spec, [options.bench, *options.names])
        else:
            text = table(options.spec, options.bench, options.names)
        if options.readme:
            old = options.readme.read_text()
            start = begin("times" if options.seconds else options.bench)
            pattern = re.compile(re.escape(start) + r".*?" + re.escape(END), re.S)
            if not pattern.search(old):
                raise FigureError(f"{options.readme}: no markers {start}")
            options.readme.write_text(pattern.sub(lambda _: f"{start}\n{text}\n{END}", old))
        print(text)
    except (FigureError, OSError) as error:
        print(f"bench_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
