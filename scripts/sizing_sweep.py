#!/usr/bin/env python3
"""Cell sizing sweep: read SNM and critical pulse at fs_hot, write margin and read current at sf_cold.

Each cell variant runs through the project's own decks and measurement code: benches/snm.sp read by
gombit.snm, the critical pulse by gombit.dnm's bisection on benches/dnm.sp, and benches/wm.sp. The
critical pulse runs on the extracted column (build/extracted/col16.spice) with its 96 cell devices
replaced by the variant, so the bitline, wordline and cell-node wire capacitances stay as drawn.
The result is written as a table in doc/sizing.md.
"""

import argparse
import contextlib
import dataclasses
import datetime
import itertools
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT))

from gombit import dnm, snm  # noqa: E402

LIMITS = ROOT / "signoff" / "gombit.limits.toml"
SNM_DECK = ROOT / "benches" / "snm.sp"
WM_DECK = ROOT / "benches" / "wm.sp"
PCH = ROOT / "build" / "netlist" / "pch.spice"
WLDRV = ROOT / "build" / "netlist" / "wldrv.spice"
EXTRACTED = ROOT / "build" / "extracted" / "col16.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# grid and chosen cell, widths in um
PD_WIDTHS = (0.4, 0.5, 0.6)
AX_WIDTHS = (0.2, 0.25, 0.3, 0.35, 0.4)
PU_WIDTHS = (0.15, 0.2, 0.3)
CHOSEN = (0.5, 0.3, 0.15)
LENGTH = 0.13
SAMPLES = 30
READ_CORNER, WRITE_CORNER = "fs_hot", "sf_cold"

# specification rows and the project's aims
SNM_ROW, SNM_AIM = 30.0, 50.0
DNM_ROW, DNM_AIM = 8.0, 12.0
WM_ROW, WM_AIM = 200.0, 250.0

# junction extent beyond the gate: contacted end, and half of it where two devices share the diffusion
Z_CONTACTED, Z_SHARED = 0.34, 0.17

IREAD_BODY = """* read current into a precharged bitline
vsupply vdd 0 {vdd}
vword word 0 {vdd}
rword word wl 100 $ wordline driver
vbitline bitline 0 {vdd}
rbitline bitline bl 100 $ precharge device
vbitlineb bitlineb 0 {vdd}
rbitlineb bitlineb blb 100 $ precharge device
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}
.control
op
let i_read_ua = -i(vbitline) * 1e6
let q_level = v(xcell.q)
let qb_level = v(xcell.qb)
echo "i_read_ua = $&i_read_ua"
echo "q_level = $&q_level"
echo "qb_level = $&qb_level"
.endc
"""


class SweepError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sizes:
    pd: float
    ax: float
    pu: float

    @property
    def name(self):
        return f"pd{self.pd:.2f}_ax{self.ax:.2f}_pu{self.pu:.2f}"

    @property
    def cell_ratio(self):
        return self.pd / self.ax

    @property
    def pullup_ratio(self):
        return self.pu / self.ax


@dataclasses.dataclass
class Point:
    sizes: Sizes
    snm_mv: float = math.nan
    snm_3sigma_mv: float = math.nan
    dnm_ua: float = math.nan
    wm_mv: float = math.nan
    iread_ua: float = math.nan
    seconds: float = 0.0


# ---- netlists -------------------------------------------------------------------------------

def _um(value):
    return f"{value:.6g}u"


def _pm2(value):
    return f"{value:.6g}p"


def bitcell(sizes, name="bitcell", ports=False):
    """A 6T cell subcircuit, junction areas drawn as the schematic draws them."""
    for label, width in (("pull-down", sizes.pd), ("access", sizes.ax), ("pull-up", sizes.pu)):
        if not width >= 0.15:
            raise SweepError(f"{label} width {width} um is below the kit's 0.15 um")
    pu, pd, ax = sizes.pu, sizes.pd, sizes.ax
    pmos = (f"l={_um(LENGTH)} ng=1 m=1 as={_pm2(pu * Z_SHARED)} ad={_pm2(pu * Z_CONTACTED)} "
            f"ps={_um(2 * (pu + Z_SHARED))} pd={_um(2 * (pu + Z_CONTACTED))}")
    down = f"l={_um(LENGTH)} ng=1 m=1 as={_pm2(pd * Z_SHARED)} ad={_pm2(pd * Z_SHARED)} ps={_um(pd + 2 * Z_SHARED)} pd={_um(pd + 2 * Z_SHARED)}"
    access = f"l={_um(LENGTH)} ng=1 m=1 as={_pm2(ax * Z_SHARED)} ad={_pm2(ax * Z_SHARED)} ps={_um(ax + 2 * Z_SHARED)} pd={_um(ax + 2 * Z_SHARED)}"
    pins = "BL BLB WL VDD VSS q qb" if ports else "BL BLB WL VDD VSS"
    return "\n".join([
        f".subckt {name} {pins}",
        f"XPU1 q qb VDD VDD sg13_lv_pmos w={_um(pu)} {pmos}",
        f"XPU2 qb q VDD VDD sg13_lv_pmos w={_um(pu)} {pmos}",
        f"XPD1 q qb VSS VSS sg13_lv_nmos w={_um(pd)} {down}",
        f"XPD2 qb q VSS VSS sg13_lv_nmos w={_um(pd)} {down}",
        f"XAX1 BL WL q VSS sg13_lv_nmos w={_um(ax)} {access}",
        f"XAX2 BLB WL qb VSS sg13_lv_nmos w={_um(ax)} {access}",
        f".ends {name}",
    ]) + "\n"


CELL_NODE = re.compile(r"(?i)^xcell(\d+)_(q|qb)$")


def replace_cells(extracted, sizes, rows=16):
    """The extracted column with every cell's devices replaced by one instance of the variant.

    The cell nodes keep their extracted names (xcellN_q, xcellN_qb) and wire capacitances.
    """
    if not re.search(r"(?im)^\s*\.subckt\s+col16\s", extracted):
        raise SweepError("the extracted netlist has no .subckt col16")
    kept, removed = [], {}
    for line in extracted.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and re.match(r"(?i)sg13_lv_[np]mos$", words[5]):
            cells = {match[1] for match in map(CELL_NODE.match, words[1:4]) if match}
            if len(cells) > 1:
                raise SweepError(f"device joins two cells: {line.strip()}")
            if cells:
                cell = int(cells.pop())
                removed[cell] = removed.get(cell, 0) + 1
                continue
        kept.append(line)
    if sorted(removed) != list(range(rows)) or set(removed.values()) != {6}:
        raise SweepError(f"expected 6 devices in each of {rows} cells, found {dict(sorted(removed.items()))}")
    end = max(number for number, line in enumerate(kept) if re.match(r"(?i)^\s*\.ends\b", line))
    instances = [f"xv{row} BL BLB WL{row} VDD VSS xcell{row}_q xcell{row}_qb bitcell_ports" for row in range(rows)]
    return "\n".join(kept[:end] + ["* cells of the sweep's variant"] + instances + kept[end:]) + "\n" + bitcell(sizes, "bitcell_ports", ports=True)


# ---- corners and decks ---------------------------------------------------------------------

def corner(name, limits=LIMITS):
    """Process, supply, temperature and passive corners of one of the specification's corners."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{limits}: no corners ({error})") from None
    for entry in corners:
        if entry.get("name") == name:
            return entry
    raise SweepError(f"{limits}: no corner {name}")


def header(entry, seed=1, mismatch=False):
    """Model header as signoff writes it for a run at that corner."""
    tail = "_mismatch" if mismatch else ""
    process = entry["process"]
    passive = {key: entry.get(key, "typ") for key in ("res", "cap", "hbt")}
    models = MODELS / "models"
    return "\n".join([
        f"* run at {process}, {entry['vdd']:g} V, {entry['temp']:g} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{passive['res']}{tail}",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{passive['hbt']}{tail}",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed} method=gear klu",
        f".temp {entry['temp']:g}",
        f".param vdd={entry['vdd']:g}",
    ]) + "\n"


def deck_body(path):
    """A bench deck without its title line and its .end."""
    if not Path(path).is_file():
        raise SweepError(f"{path} not found")
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"(?i)^\s*\.end\s*$", line)) + "\n"


def prepare(folder):
    """A run folder with the kit's start-up file and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = MODELS / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"{spiceinit} not found")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    return folder


def ngspice(folder, deck_text, name="run.sp"):
    """Run one deck in folder; any error line or non-zero exit fails."""
    folder = prepare(folder)
    (folder / name).write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=600,
                              env={**os.environ, "PDK": "ihp-sg13g2"})
    except FileNotFoundError:
        raise SweepError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice ran over 600 s in {folder}") from None
    text = done.stdout + done.stderr
    (folder / Path(name).with_suffix(".log")).write_text(text)
    problems = [line.strip() for line in text.splitlines() if dnm.NGSPICE_ERROR.search(line)]
    if done.returncode or problems:
        raise SweepError(f"ngspice failed in {folder}: {problems[0] if problems else f'exit code {done.returncode}'}")
    return text


def figure(text, name):
    """The number of the last 'name = number' line ngspice printed."""
    matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not matches:
        raise SweepError(f"ngspice printed no '{name} = number' line")
    try:
        value = float(matches[-1])
    except ValueError:
        raise SweepError(f"'{name} = {matches[-1]}' is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"'{name} = {matches[-1]}' is not finite")
    return value


def mean_minus_3sigma(values):
    """Mean minus three sample standard deviations, as the specification's 3sigma statistic."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise SweepError(f"need at least 2 finite samples, got {values}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean - 3 * sigma


def read_current(text, vdd):
    """Read current in uA from the iread deck, after checking the cell kept q low and qb high."""
    q, qb, current = figure(text, "q_level"), figure(text, "qb_level"), figure(text, "i_read_ua")
    if not (q <= 0.3 * vdd and qb >= 0.7 * vdd):
        raise SweepError(f"the read current's operating point has q at {q:.3f} V and qb at {qb:.3f} V, "
                         "not the stored 0 it reads (a failed operating point or a cell that flipped on read)")
    if current <= 0:
        raise SweepError(f"read current {current:.3f} uA does not flow from the bitline into the cell")
    return current


def drive_deck(widths):
    """Deck body printing the saturation current of one device per (kind, width), gate and drain at the rail."""
    lines = ["* saturation current of single devices", "vsupply vdd 0 {vdd}"]
    for index, (kind, width) in enumerate(widths):
        if kind == "pmos":
            lines.append(f"x{index} d{index} 0 vdd vdd sg13_lv_pmos w={_um(width)} l={_um(LENGTH)} ng=1 m=1")
            lines.append(f"vmeter{index} d{index} 0 0")
        else:
            lines.append(f"x{index} d{index} vdd 0 0 sg13_lv_nmos w={_um(width)} l={_um(LENGTH)} ng=1 m=1")
            lines.append(f"vmeter{index} vdd d{index} 0")
    lines += [".control", "op"]
    for index, _ in enumerate(widths):
        lines += [f"let idrive{index} = abs(i(vmeter{index})) * 1e6", f'echo "idrive{index}_ua = $&idrive{index}"']
    return "\n".join(lines + [".endc"]) + "\n"


def drive_currents(text, widths):
    """(kind, width) -> saturation current in uA, from the drive deck's output."""
    found = {}
    for index, key in enumerate(widths):
        value = figure(text, f"idrive{index}_ua")
        if value <= 0:
            raise SweepError(f"{key[0]} {key[1]:g} um draws no current")
        found[key] = value
    return found


def measure_drive(out, pmos, nmos):
    widths = [("pmos", width) for width in sorted(set(pmos))] + [("nmos", width) for width in sorted(set(nmos))]
    entry = corner(READ_CORNER)
    text = ngspice(prepare(Path(out, "drive")), header(entry) + drive_deck(widths) + ".end\n")
    return drive_currents(text, widths)


# ---- one grid point ------------------------------------------------------------------------

def measure_snm(folder, entry, cells):
    folder = prepare(folder)
    (folder / "cells.spice").write_text(cells)
    ngspice(folder, header(entry["corner"], entry["seed"], entry["mismatch"]) + ".include cells.spice\n" + deck_body(SNM_DECK) + ".end\n")
    curves = snm.read_sweep(folder / snm.FILES["q"], "q"), snm.read_sweep(folder / snm.FILES["qb"], "qb")
    return snm.butterfly(*curves).read * 1e3


def measure_point(sizes, out, samples):
    """All four figures of one cell variant; out is the sweep's run folder."""
    start = time.monotonic()
    point = Point(sizes)
    folder = Path(out, sizes.name)
    read, write = corner(READ_CORNER), corner(WRITE_CORNER)
    cell = bitcell(sizes)
    pch = PCH.read_text()

    # read SNM at fs_hot, nominal and over fixed-seed mismatch samples
    point.snm_mv = measure_snm(folder / "snm", {"corner": read, "seed": 1, "mismatch": False}, cell + pch)
    if samples:
        values = [measure_snm(folder / f"snm_sample_{seed}", {"corner": read, "seed": seed, "mismatch": True}, cell + pch)
                  for seed in range(1, samples + 1)]
        point.snm_3sigma_mv = mean_minus_3sigma(values)

    # critical pulse at fs_hot on the extracted column, by gombit.dnm's bisection
    pulse = prepare(folder / "dnm")
    (pulse / "header.spice").write_text(header(read))
    (pulse / "cells.spice").write_text(replace_cells(EXTRACTED.read_text(), sizes) + WLDRV.read_text())
    with open(pulse / "bisection.log", "w") as log, contextlib.redirect_stdout(log):
        try:
            simulate = dnm.ngspice(pulse, pulse / "header.spice", pulse / "cells.spice", READ_CORNER)
            point.dnm_ua = dnm.bisect(simulate, read["vdd"])
        except dnm.DnmError as error:
            raise SweepError(f"{sizes.name}: critical pulse: {error}") from None

    # write margin and read current at sf_cold
    text = ngspice(prepare(folder / "wm"), header(write) + bitcell(sizes) + deck_body(WM_DECK) + ".end\n")
    point.wm_mv = figure(text, "v_write_mv")
    text = ngspice(prepare(folder / "iread"), header(write) + bitcell(sizes) + IREAD_BODY + ".end\n")
    point.iread_ua = read_current(text, write["vdd"])
    point.seconds = time.monotonic() - start
    return point


def _work(arguments):
    sizes, out, samples = arguments
    try:
        return measure_point(sizes, out, samples)
    except (SweepError, snm.SnmError, OSError) as error:
        return f"{sizes.name}: {error}"


# ---- judgement and report ------------------------------------------------------------------

MARGINS = (
    # (attribute, label, row, aim)
    ("snm_3sigma_mv", "read SNM mean - 3 sigma", SNM_ROW, SNM_AIM),
    ("dnm_ua", "critical pulse", DNM_ROW, DNM_AIM),
    ("wm_mv", "write margin", WM_ROW, WM_AIM),
)


def binding(point):
    """The margin with the least headroom over its aim, as (label, value / aim)."""
    ratios = []
    for attribute, label, _, aim in MARGINS:
        value = getattr(point, attribute)
        if math.isnan(value):
            raise SweepError(f"{point.sizes.name}: no {label}")
        ratios.append((value / aim, label))
    ratio, label = min(ratios)
    return label, ratio


def verdict(point):
    """'fails LABEL' below a row, 'under aim LABEL' below an aim only, else 'meets aims'."""
    failing = [label for attribute, label, row, _ in MARGINS if getattr(point, attribute) < row]
    if failing:
        return "fails " + ", ".join(failing)
    short = [label for attribute, label, _, aim in MARGINS if getattr(point, attribute) < aim]
    if short:
        return "under aim: " + ", ".join(short)
    return "meets aims"


def _cell(value, digits=1):
    return "n/a" if math.isnan(value) else f"{value:.{digits}f}"


def report(points, options, seconds, started, drive):
    chosen = next((p for p in points if (p.sizes.pd, p.sizes.ax, p.sizes.pu) == CHOSEN), None)
    lines = [
        "<!-- Generated by scripts/sizing_sweep.py (make sizing); do not edit by hand. -->",
        "# Cell sizing sweep",
        "",
        f"Run of {started:%Y-%m-%d %H:%M} UTC, {len(points)} cell variants in {seconds / 60:.1f} minutes on "
        f"{options.jobs} ngspice processes. Read SNM and critical pulse at {READ_CORNER} "
        f"({_corner_text(READ_CORNER)}); write margin and read current at {WRITE_CORNER} ({_corner_text(WRITE_CORNER)}).",
        "",
        f"Grid in um (L = {LENGTH} um throughout): pull-down {_list(options.pd)}, access {_list(options.ax)}, "
        f"pull-up {_list(options.pu)}.",
        "",
        "How each figure is made:",
        "",
        f"- read SNM: benches/snm.sp with the cell variant, read by gombit.snm (smaller lobe of the rotated butterfly), "
        f"nominal models and mean - 3 sigma over {options.samples} fixed-seed mismatch samples (seeds 1 to {options.samples}, "
        "sample standard deviation), schematic cell;",
        "- critical pulse: gombit.dnm's bisection (3 ns pulse draining the high node of cell 5, bitlines precharged, no "
        "wordline) on the extracted column build/extracted/col16.spice with its 96 cell devices replaced by the variant, "
        "so the bitline, wordline and cell-node wire capacitances are the drawn column's; junction areas are the "
        "schematic's, scaled with width, and the wires are not redrawn for wider devices;",
        "- write margin: benches/wm.sp with the cell variant (bitline level at the flip, wordline on), schematic cell;",
        "- read current: DC current into a bitline held at VDD through 100 ohm, wordline on, cell storing 0 on that side, "
        f"at {WRITE_CORNER}, slow NMOS and cold, where the cell current is least; it sets the bitline swing a wordline "
        "pulse gives, so access time and read energy.",
        "",
        f"Limits: read SNM >= {SNM_ROW:g} mV as mean - 3 sigma (aim {SNM_AIM:g}), critical pulse >= {DNM_ROW:g} uA "
        f"(aim {DNM_AIM:g}), write margin >= {WM_ROW:g} mV (stretch row; aim {WM_AIM:g}). \"binds\" names the margin "
        "with the least headroom over its aim and gives that margin over its aim.",
        "",
        "| PD | AX | PU | PD/AX | PU/AX | SNM nom mV | SNM -3s mV | pulse uA | WM mV | I read uA | binds (over aim) | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        label, ratio = binding(point)
        mark = " **chosen**" if point is chosen else ""
        lines.append(
            f"| {point.sizes.pd:g}{mark} | {point.sizes.ax:g} | {point.sizes.pu:g} | {point.sizes.cell_ratio:.2f} | "
            f"{point.sizes.pullup_ratio:.2f} | {_cell(point.snm_mv)} | {_cell(point.snm_3sigma_mv)} | "
            f"{_cell(point.dnm_ua, 2)} | {_cell(point.wm_mv)} | {_cell(point.iread_ua, 2)} | {label} ({ratio:.2f}) | "
            f"{verdict(point)} |")
    lines += ["", "## Where each limit binds", ""] + limits(points)
    lines += ["", "## The chosen cell", ""] + reasons(points, chosen)
    lines += ["", f"## Device drive at {READ_CORNER}", "",
              "Saturation current of one device of each width (gate and drain at the rail, L = 0.13 um), from the "
              "kit's models; it shows where the narrow-width effect makes a wider device no stronger.", "",
              "| device | W um | current uA | uA per um |", "|---|---|---|---|"]
    for (kind, width), current in sorted(drive.items()):
        lines.append(f"| {kind} | {width:g} | {current:.1f} | {current / width:.1f} |")
    lines.append("")
    return "\n".join(lines)


def limits(points):
    """One line a margin: its least value, the variants under its row and aim, and where it meets its aim."""
    out = []
    for attribute, label, row, aim in MARGINS:
        worst = min(points, key=lambda p: getattr(p, attribute))
        under_row = [p for p in points if getattr(p, attribute) < row]
        under_aim = [p for p in points if getattr(p, attribute) < aim]
        text = (f"- {label}: least {getattr(worst, attribute):.1f} at PD {worst.sizes.pd:g} / AX {worst.sizes.ax:g} / "
                f"PU {worst.sizes.pu:g}; {len(under_row)} of {len(points)} variants under the row ({row:g}), "
                f"{len(under_aim)} under the aim ({aim:g})")
        if not under_aim:
            out.append(text + "; it binds nowhere on this grid.")
            continue
        out.append(text + "; access widths that meet the aim:")
        for pd, pu in sorted({(p.sizes.pd, p.sizes.pu) for p in points}):
            meeting = sorted(p.sizes.ax for p in points if (p.sizes.pd, p.sizes.pu) == (pd, pu) and getattr(p, attribute) >= aim)
            span = "none" if not meeting else f"{meeting[0]:g}" if len(meeting) == 1 else f"{meeting[0]:g} to {meeting[-1]:g}"
            out.append(f"  - PD {pd:g}, PU {pu:g}: AX {span}")
    return out


def _corner_text(name):
    entry = corner(name)
    return f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C"


def _list(values):
    return ", ".join(f"{value:g}" for value in values)


def neighbour(points, chosen, **change):
    sizes = dataclasses.replace(chosen.sizes, **change)
    return next((p for p in points if p.sizes == sizes), None)


def reasons(points, chosen):
    """Sentences from the measured grid on why the chosen cell sits where it does."""
    if chosen is None:
        return [f"The chosen cell {CHOSEN} is not on this grid."]
    s = chosen.sizes
    label, ratio = binding(chosen)
    out = [f"PD {s.pd:g} / AX {s.ax:g} / PU {s.pu:g} um: cell ratio {s.cell_ratio:.2f}, pull-up ratio {s.pullup_ratio:.2f}; "
           f"read SNM {chosen.snm_3sigma_mv:.1f} mV (mean - 3 sigma), pulse {chosen.dnm_ua:.2f} uA, write margin "
           f"{chosen.wm_mv:.1f} mV, read current {chosen.iread_ua:.2f} uA; {verdict(chosen)}; the least headroom is "
           f"{label}, at {ratio:.2f} times its aim.", ""]
    steps = []
    for field, sign in itertools.product(("pd", "ax", "pu"), (-1, 1)):
        grid = sorted({getattr(p.sizes, field) for p in points})
        here = grid.index(getattr(s, field))
        if not 0 <= here + sign < len(grid):
            continue
        other = neighbour(points, chosen, **{field: grid[here + sign]})
        if other is None:
            continue
        steps.append(
            f"- {field.upper()} {getattr(s, field):g} -> {grid[here + sign]:g} um: read SNM {_delta(chosen.snm_3sigma_mv, other.snm_3sigma_mv)} mV, "
            f"pulse {_delta(chosen.dnm_ua, other.dnm_ua, 2)} uA, write margin {_delta(chosen.wm_mv, other.wm_mv)} mV, "
            f"read current {_delta(chosen.iread_ua, other.iread_ua, 2)} uA; {verdict(other)}.")
    out += ["Each one-step move from the chosen cell on this grid:", ""] + steps
    passing = [p for p in points if verdict(p) == "meets aims"]
    if passing:
        best = max(passing, key=lambda p: p.iread_ua)
        out += ["", f"Of the {len(passing)} variants that meet all three aims, the largest read current is "
                f"{best.iread_ua:.2f} uA (PD {best.sizes.pd:g}, AX {best.sizes.ax:g}, PU {best.sizes.pu:g}); "
                f"the chosen cell draws {chosen.iread_ua:.2f} uA."]
    return out


def _delta(before, after, digits=1):
    return f"{before:.{digits}f} -> {after:.{digits}f}"


# ---- command -------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pd", type=float, nargs="+", default=PD_WIDTHS, help="pull-down widths, um")
    parser.add_argument("--ax", type=float, nargs="+", default=AX_WIDTHS, help="access widths, um")
    parser.add_argument("--pu", type=float, nargs="+", default=PU_WIDTHS, help="pull-up widths, um")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the read SNM (0: nominal only)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing" / "run", help="run folder")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "sizing.md", help="table to write")
    options = parser.parse_args(arguments)
    os.environ["PDK"] = "ihp-sg13g2"

    for path in (SNM_DECK, WM_DECK, PCH, WLDRV, EXTRACTED, LIMITS):
        if not path.is_file():
            print(f"sizing: {path} not found (make all builds the netlists and the extracted column)", file=sys.stderr)
            return 1

    started = datetime.datetime.now(datetime.timezone.utc)
    begin = time.monotonic()
    grid = [Sizes(pd, ax, pu) for pd, ax, pu in itertools.product(options.pd, options.ax, options.pu)]
    work = [(sizes, options.out, options.samples) for sizes in grid]
    with multiprocessing.Pool(options.jobs) as pool:
        results = []
        for result in pool.imap(_work, work):
            results.append(result)
            if isinstance(result, Point):
                print(f"sizing: {result.sizes.name}: snm {result.snm_mv:.1f} / {result.snm_3sigma_mv:.1f} mV, "
                      f"pulse {result.dnm_ua:.2f} uA, wm {result.wm_mv:.1f} mV, iread {result.iread_ua:.2f} uA "
                      f"({result.seconds:.0f} s)", flush=True)
            else:
                print(f"sizing: {result}", file=sys.stderr, flush=True)
    try:
        drive = measure_drive(options.out, options.pu, list(options.pd) + list(options.ax))
    except SweepError as error:
        print(f"sizing: drive currents: {error}", file=sys.stderr)
        return 1
    failed = [result for result in results if not isinstance(result, Point)]
    if failed:
        print(f"sizing: {len(failed)} of {len(results)} variants failed; {options.doc} not written", file=sys.stderr)
        return 1
    seconds = time.monotonic() - begin
    try:
        text = report(results, options, seconds, started, drive)
    except SweepError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    options.doc.write_text(text)
    print(f"sizing: {len(results)} variants in {seconds:.0f} s; wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
