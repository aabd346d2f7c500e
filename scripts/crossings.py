#!/usr/bin/env python3
"""Each block's shortest bench at the crossings the ranges allow beyond the five corners."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from results_table import read_rows

# crossing: (corner it starts from, what --at changes)
CROSSINGS = {
    "ss, 85 C, 1.08 V": ("ss_cold", "temp=85"),
    "ff, 85 C, 1.08 V": ("ff_hot", "vdd=1.08"),
    "ff, -40 C, 1.32 V": ("ff_hot", "temp=-40"),
}
# block: (configuration, bench)
BENCHES = {
    "bitcell, read": ("signoff/gombit.toml", "snm"),
    "bitcell, write": ("signoff/gombit.toml", "wm"),
    "column, critical pulse": ("signoff/gombit.toml", "dnm"),
    "sense amplifier": ("signoff/gombit.toml", "sa"),
    "column, one-phase read": ("signoff/col16.toml", "column"),
    "macro: sequencer, decoder, drivers, column": ("signoff/gombit.toml", "access"),
}
OUT = Path("build/crossings")


def folder(block, crossing):
    return OUT / f"{BENCHES[block][1]}_{CROSSINGS[crossing][0]}_{CROSSINGS[crossing][1].replace('=', '')}"


def run_block(block):
    """Run one block's bench at every crossing, one after another, since each run empties its folder."""
    config, bench = BENCHES[block]
    for crossing, (corner, at) in CROSSINGS.items():
        out = folder(block, crossing)
        command = ["signoff", "sim", config, bench, "--corner", corner, "--at", at, "--out", str(out), "-j", "1"]
        print(f"crossings: {block} at {crossing}: {' '.join(command)}", flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "sim.log").write_text(done.stdout + done.stderr)
        print(f"crossings: {block} at {crossing}: exit {done.returncode}", flush=True)


def table_rows(out, names):
    """Rows of signoff's spec/table.md in a run folder: (row, worst, unit, status), rows named as in names."""
    path = out / "spec" / "table.md"
    if not path.is_file():
        return [("(no table)", "", "", f"the run left no {path}; see {out / 'sim.log'}")]
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            about, limit, worst, unit, status = cells[0], cells[1], cells[2], cells[3], cells[7]
            rows.append((names.get(about, about), f"{worst} ({limit})", unit, status))
    return rows


def report():
    lines = ["# Crossings", "",
             "Typed out by scripts/crossings.py (`make crossings`) from signoff's spec/table.md of each run; the",
             "runs are `signoff sim` of each block's shortest bench at the corner named, with --at moving its",
             "temperature or supply. Figures are worst cases over the run's samples, on the netlists each bench",
             "uses (the extracted column where it is drawn).", "",
             "| block | crossing | row | figure (limit) | unit | status |", "|---|---|---|---|---|---|"]
    misses = []
    for block, (config, _) in BENCHES.items():
        names = {row.get("about", name): name for name, row in read_rows(config)[0].items()}
        for crossing in CROSSINGS:
            for about, figure, unit, status in table_rows(folder(block, crossing), names):
                lines.append(f"| {block} | {crossing} | {about} | {figure} | {unit} | {status} |")
                if "missed" in status or "(no table)" in about:
                    misses.append(f"- {block} at {crossing}: {about} {figure} {unit}, {status}")
    lines += ["", "Rows missed at a crossing:", ""] + (misses or ["- none"])
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="blocks run at once")
    parser.add_argument("--report-only", action="store_true", help="type out the table from earlier runs")
    parser.add_argument("--table", type=Path, default=Path("doc/crossings.md"))
    options = parser.parse_args(arguments)
    if not options.report_only:
        with ThreadPoolExecutor(options.jobs) as pool:
            list(pool.map(run_block, BENCHES))
    text = report()
    options.table.parent.mkdir(parents=True, exist_ok=True)
    options.table.write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
