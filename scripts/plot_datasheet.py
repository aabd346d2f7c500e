#!/usr/bin/env python3
"""Datasheet plots: read SNM butterfly, read waveform and figures against corner.

butterfly  runs benches/snm.sp on the schematic cell at a corner and draws both curves with the
           squares of gombit.snm;
read       reruns a signoff run folder of the access bench up to the end of its first read, writing
           the traced vectors, and draws them;
corners    draws read access and critical pulse at each corner from a signoff run's values.csv.
Every plot names the commit of the run that made its data in its title lines: the butterfly's own run
at the checkout's commit, and the signoff run given to the other two by --commit.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from gombit import snm  # noqa: E402
from scripts import results_table  # noqa: E402
from scripts import sizing_sweep as sweep  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SIZE_IN, DPI = (6.0, 4.0), 100
SIDE_TOLERANCE = 1e-3

# the first access of the access bench: a read of row 15 from the P0 edge at 12.5 ns
READ_END_NS = 23.0
READ_FROM_NS, READ_TO_NS = 11.0, 19.0
READ_PANELS = (0, 1, 2, 2, 1, 2)
READ_TRACES = (
    # (vector, label)
    ("v(clk)", "CLK"),
    ("v(xcore.wl15)", "WL15 (row farthest from the SA)"),
    ("v(xcore.bl15)", "BL15 (far column)"),
    ("v(xcore.blb15)", "BLB15"),
    ("v(xcore.sae_line)", "SAE line"),
    ("v(q15)", "Q15"),
)


class PlotError(RuntimeError):
    pass


# ---- butterfly ------------------------------------------------------------------------------

def squares(curve_a, curve_b):
    """Lower-left corner and side of each lobe's largest square, as {'q_low': (q, qb, side), 'q_high': ...}.

    The sides are gombit.snm's; this finds where the widest diagonal sits so the square can be drawn,
    and fails if the drawn square's side differs from gombit.snm's by more than 1 mV.
    """
    margins = snm.butterfly(curve_a, curve_b)
    q_a, qb_a = map(np.asarray, curve_a)
    qb_b, q_b = map(np.asarray, curve_b)
    u_a, v_a = snm.rotate(q_a, qb_a)
    u_b, v_b = snm.rotate(q_b, qb_b)
    u_b, v_b = u_b[::-1], v_b[::-1]
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    top, bottom = np.interp(u, u_a, v_a), np.interp(u, u_b, v_b)
    difference = top - bottom

    # split the lobes at the metastable crossing, where curve A falls below curve B
    sign = np.where(difference > snm.SIGN_TOLERANCE, 1, np.where(difference < -snm.SIGN_TOLERANCE, -1, 0))
    marked = np.flatnonzero(sign)
    falls = marked[:-1][(sign[marked[:-1]] > 0) & (sign[marked[1:]] < 0)]
    found = {"q_low": None, "q_high": None}
    if len(falls) != 1:
        return found
    middle = falls[0] + 1
    for name, side, part, scale in (("q_low", margins.q_low, slice(0, middle), 1.0),
                                    ("q_high", margins.q_high, slice(middle, len(u)), -1.0)):
        index = part.start + int(np.argmax(scale * difference[part]))
        drawn = scale * difference[index] / np.sqrt(2.0)
        if abs(drawn - side) > SIDE_TOLERANCE:
            raise PlotError(f"{name} square side {drawn * 1e3:.1f} mV differs from gombit.snm's {side * 1e3:.1f} mV")
        corners = [((u[index] + v) / np.sqrt(2.0), (v - u[index]) / np.sqrt(2.0)) for v in (top[index], bottom[index])]
        found[name] = (float(min(c[0] for c in corners)), float(min(c[1] for c in corners)), float(side))
    return found


def plot_butterfly(out_png, run, corner_name, commit):
    entry = sweep.corner(corner_name)
    folder = sweep.prepare(run)
    cells = (ROOT / "build" / "netlist" / "bitcell.spice", ROOT / "build" / "netlist" / "pch.spice")
    for path in cells:
        if not path.is_file():
            raise PlotError(f"{path} not found (make netlists)")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    sweep.ngspice(folder, sweep.header(entry) + ".include cells.spice\n" + sweep.deck_body(sweep.SNM_DECK) + ".end\n")
    curve_a = snm.read_sweep(folder / snm.FILES["q"], "q")
    curve_b = snm.read_sweep(folder / snm.FILES["qb"], "qb")
    found = squares(curve_a, curve_b)
    margins = snm.butterfly(curve_a, curve_b)

    plt, figure, axes = _figure()
    axes.plot(curve_a[0], curve_a[1], color="tab:blue", label="q forced, qb")
    axes.plot(curve_b[1], curve_b[0], color="tab:red", label="qb forced, q")
    for name, square in found.items():
        if square is None:
            continue
        q0, qb0, side = square
        axes.add_patch(plt.Rectangle((q0, qb0), side, side, fill=False, color="black", linewidth=1.2))
        axes.annotate(f"{side * 1e3:.0f} mV", (q0 + side / 2, qb0 + side / 2), ha="center", va="center", fontsize=8)
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.legend(loc="upper right", fontsize=8)
    _title(axes, f"Read SNM butterfly at {corner_name} ({_corner_text(entry)}): {margins.read * 1e3:.1f} mV, "
           "the nominal curve without mismatch",
           "schematic cell, wordline on, bitlines precharged; the read_snm row judges mean - 3 sigma of 30 samples",
           f"benches/snm.sp at commit {commit}")
    _save(plt, figure, out_png)


# ---- read waveform --------------------------------------------------------------------------

def read_deck(text, end_ns=READ_END_NS, traces=READ_TRACES, data="read.txt"):
    """The access bench's run.sp cut to its first read, saving and writing only the traced vectors."""
    lines = text.splitlines()
    tran = [i for i, line in enumerate(lines) if re.match(r"(?i)^\s*\.tran\s", line)]
    saves = [i for i, line in enumerate(lines) if re.match(r"(?i)^\s*\.save\s", line)]
    control = [i for i, line in enumerate(lines) if re.match(r"(?i)^\s*\.control\b", line)]
    endc = [i for i, line in enumerate(lines) if re.match(r"(?i)^\s*\.endc\b", line)]
    if len(tran) != 1 or len(control) != 1 or len(endc) != 1 or not control[0] < endc[0]:
        raise PlotError("the run.sp has not one .tran and one .control block")
    words = lines[tran[0]].split()
    if len(words) < 3:
        raise PlotError(f"unparsed .tran line: {lines[tran[0]]}")
    names = " ".join(vector for vector, _ in traces)
    lines[tran[0]] = f".tran {words[1]} {end_ns:g}n"
    for index in saves:
        lines[index] = ""
    block = [".save " + names, ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data} {names}", ".endc"]
    return "\n".join(lines[:control[0]] + block + lines[endc[0] + 1:]) + "\n"


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time, then each name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such wrdata file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise PlotError(f"{path}: columns {header}, expected time and {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise PlotError(f"{path}:{number}: {len(words)} columns, expected {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    table = np.array(rows, dtype=float)
    if len(table) < 10 or not np.isfinite(table).all():
        raise PlotError(f"{path}: {len(table)} rows or a value that is not finite")
    if not (np.diff(table[:, 0]) > 0).all():
        raise PlotError(f"{path}: time does not rise")
    return table


def plot_read(out_png, access_run, run, commit):
    access_run = Path(access_run)
    for name in ("run.sp", "cells.spice"):
        if not (access_run / name).is_file():
            raise PlotError(f"{access_run / name} not found: give the run folder of a signoff run of the access bench")
    folder = sweep.prepare(run)
    shutil.copy(access_run / "cells.spice", folder / "cells.spice")
    text = (access_run / "run.sp").read_text()
    first = text.splitlines()[0]
    match = re.match(r"\*\s*run at (\w+), ([\d.]+) V, (-?[\d.]+) C", first)
    if not match:
        raise PlotError(f"{access_run / 'run.sp'}: first line '{first}' names no corner")
    sweep.ngspice(folder, read_deck(text))
    table = read_table(folder / "read.txt", [vector for vector, _ in READ_TRACES])
    cells = (folder / "cells.spice").read_text()
    if "gombit_core, extracted by Magic" in cells:
        column = "extracted core"
    else:
        column = "extracted column" if "extracted by Magic" in cells else "schematic column"

    plt, figure, panels = _figure(rows=3)
    time_ns = table[:, 0] * 1e9
    shown = (time_ns >= READ_FROM_NS) & (time_ns <= READ_TO_NS)
    for index, (_, label) in enumerate(READ_TRACES, 1):
        axes = panels[READ_PANELS[index - 1]]
        axes.plot(time_ns[shown], table[shown, index], label=label, linewidth=1.0)
    for axes in panels:
        axes.set_ylabel("V", fontsize=8)
        axes.set_ylim(-0.15, 1.4)
        axes.tick_params(labelsize=7)
        axes.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7, frameon=False)
    panels[-1].set_xlabel("time (ns); the read's P0 edge at 12.5 ns", fontsize=8)
    _title(panels[0], f"Read of row 15, far column, two-phase wordline, {match[1]}, {match[2]} V, {match[3]} C",
           f"{column}, gate-level sequencer",
           f"the access bench's deck of the signoff run of commit {commit}, rerun to {READ_END_NS:g} ns")
    _save(plt, figure, out_png)


# ---- against corner -------------------------------------------------------------------------

def corner_values(values_csv, row):
    """Value and netlist of a row at each corner, from signoff's values.csv; every corner must be there."""
    try:
        values = results_table.read_values(values_csv)
    except results_table.TableError as error:
        raise PlotError(str(error)) from None
    found = []
    for corner_name in CORNERS:
        entries = values.get((row, corner_name))
        if not entries:
            raise PlotError(f"{values_csv}: no {row} at {corner_name}")
        if len(entries) != 1:
            raise PlotError(f"{values_csv}: {len(entries)} values of {row} at {corner_name}, expected one")
        found.append(entries[0])
    return found


def plot_corners(out_png, values_csv, commit):
    values_csv = Path(values_csv)
    access = corner_values(values_csv, "read_access")
    pulse = corner_values(values_csv, "dnm_pulse")
    plt, figure, axes = _figure()
    positions = np.arange(len(CORNERS))
    axes.bar(positions - 0.2, [value for value, _ in access], 0.4, color="tab:blue", label="read access (ns)")
    axes.axhline(4.0, color="tab:blue", linestyle="--", linewidth=1, label="read access row, 4.0 ns max")
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(0, 6.5)
    other = axes.twinx()
    other.bar(positions + 0.2, [value for value, _ in pulse], 0.4, color="tab:orange", label="critical pulse (uA)")
    other.axhline(8.0, color="tab:orange", linestyle="--", linewidth=1, label="critical pulse row, 8 uA min")
    other.set_ylabel("critical 3 ns pulse (uA)")
    other.set_ylim(0, 1.6 * max(value for value, _ in pulse))
    axes.set_xticks(positions, CORNERS)
    handles = axes.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axes.legend(handles[0] + more[0], handles[1] + more[1], loc="upper center", ncol=2, fontsize=7)
    netlists = ", ".join(sorted({netlist for _, netlist in access + pulse}))
    _title(axes, "Read access and critical pulse against corner",
           f"signoff run of commit {commit}; its values.csv names the netlist {netlists}",
           column_source(values_csv.parent, ("access", "dnm")))
    _save(plt, figure, out_png)


def column_source(spec, benches):
    """Which col16 the benches' run folders simulated, read from each corner's cells.spice."""
    kinds = set()
    for bench in benches:
        for corner_name in CORNERS:
            cells = Path(spec, bench, corner_name, "cells.spice")
            if not cells.is_file():
                return f"no {bench}/{corner_name}/cells.spice beside it, so the column is not known"
            kinds.add("extracted" if "extracted by Magic" in cells.read_text(errors="replace") else "schematic")
    return f"col16 in the run folders' cells.spice: {' and '.join(sorted(kinds))}"


# ---- common ---------------------------------------------------------------------------------

def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    return plt, figure, axes


def _title(axes, title, *captions):
    lines = (title,) + captions
    axes.figure.suptitle("\n".join(lines), fontsize=7.5, x=0.01, ha="left")


def _save(plt, figure, out_png):
    figure.tight_layout()
    figure.savefig(out_png, dpi=DPI, metadata={"Software": "scripts/plot_datasheet.py"})
    plt.close(figure)
    size = Path(out_png).stat().st_size
    if size > 100_000:
        raise PlotError(f"{out_png} is {size} bytes, over 100 kB")
    print(f"plots: wrote {out_png} ({size // 1000} kB)")


def _corner_text(entry):
    return f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C"


def checkout_commit():
    """The checkout's short commit, marked when the tree has changes that are not committed."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"no commit to name: {error}") from None
    return f"{commit} with changes not committed" if changed else commit


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    butterfly = commands.add_parser("butterfly", help="read SNM butterfly at a corner")
    butterfly.add_argument("png", type=Path)
    butterfly.add_argument("--corner", default="fs_hot")
    butterfly.add_argument("--run", type=Path, default=ROOT / "build" / "plots" / "snm")
    butterfly.add_argument("--commit", help="commit to name (default: the checkout's)")
    read = commands.add_parser("read", help="read waveform from an access run folder")
    read.add_argument("png", type=Path)
    read.add_argument("access_run", type=Path, help="signoff run folder of the access bench at one corner")
    read.add_argument("--run", type=Path, default=ROOT / "build" / "plots" / "read")
    read.add_argument("--commit", required=True, help="commit of the signoff run the folder comes from")
    corners = commands.add_parser("corners", help="read access and critical pulse against corner")
    corners.add_argument("png", type=Path)
    corners.add_argument("values_csv", type=Path, help="spec/values.csv of a signoff run")
    corners.add_argument("--commit", required=True, help="commit of that signoff run")
    options = parser.parse_args(arguments)
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        if options.command == "butterfly":
            plot_butterfly(options.png, options.run, options.corner, options.commit or checkout_commit())
        elif options.command == "read":
            plot_read(options.png, options.access_run, options.run, options.commit)
        else:
            plot_corners(options.png, options.values_csv, options.commit)
    except (PlotError, sweep.SweepError, snm.SnmError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
