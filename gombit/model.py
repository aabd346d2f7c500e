# Timed model's parameters and its read against the transistors

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import make_decks as decks
from gombit import dnm, snm

ROOT = Path(__file__).absolute().parents[1]
MODEL_SOURCES = [ROOT / "model" / "gombit_model.sv", ROOT / "model" / "gombit_read_tb.sv", ROOT / "rtl" / "gombit_ctrl.sv"]
MODEL_TOP = "gombit_read_tb"
STDCELLS = "libs.ref/sg13g2_stdcell"
# the routed sequencer in the periphery block and the transistor read, as in the macro benches
SEQUENCER_NETLIST = "build/flow/gombit_ctrl.spice"
PHASE = decks.PHASE
FAR_ROW = 15
# SAE fires this long after the wordline's 50% rise in the column block's reads, one read of each
# polarity at each delay. The sense delays span the sense amplifier's range at every corner and give
# its delay table; the split delays give the split table, with a point at 0.5 ns, since on the drawn
# core the one-phase read senses 0.45 to 0.5 ns after the wordline at sf_cold and ss_cold, where a
# line from 0.3 to 0.8 ns fell 16% short of the saturating split (doc/failures.md). Past 0.8 ns, where
# the two-phase read senses, the split is within 2% of its end value and the model holds it there.
SENSE_DELAYS_NS = (0.08, 0.15, 0.3, 0.8)
SPLIT_DELAYS_NS = (0.08, 0.15, 0.3, 0.5, 0.8)
SLOPE_FROM_V, SLOPE_TO_V = 0.05, 0.25
PROBE_UA, PROBE_NS = 2.0, 2.0
CYCLE_NS = 8.0
# critical pulse widths (ns) with the bisection's bracket (uA) and steps
PULSE_WIDTHS = ((0.5, 400.0, 11), (3.0, 200.0, 12), (20.0, 200.0, 10))
# The sense amplifier bench's offset on the drawn thin column, mean + 3 sigma over its 30 fixed-seed
# samples, at each corner (signoff sim of the sa bench's bisection with its 0.05 ns largest step, on
# the column of commit 3361de3). The model bench does not rerun those 30 samples.
SENSE_OFFSET_MV = {"tt": 45.73, "ss_cold": 42.86, "ff_hot": 57.06, "sf_cold": 39.51, "fs_hot": 47.59}
NGSPICE_ERROR = dnm.NGSPICE_ERROR
PWL_WARNING = re.compile(r"non-increasing PWL", re.I)
PARAMETER_LINE = re.compile(r"^gombit_model parameter (\w+): (\S+)$", re.M)
PARAMETER_FILE = "model.params"


class ModelError(RuntimeError):
    pass


# printed figures

def figures(text, names):
    """Values of 'name = number' lines; a missing or unparsable one is an error."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise ModelError(f"no value printed for {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise ModelError(f"{name} = {matches[-1]} is not a number") from None
        if not np.isfinite(value):
            raise ModelError(f"{name} = {matches[-1]} is not finite")
        found[name] = value
    return found


# parameters from the block runs

def bitline_capacitance_ff(v_before, v_after, current_ua=PROBE_UA, width_ns=PROBE_NS):
    """Bitline capacitance from the drop a known current pulse leaves on the floating line."""
    drop = v_before - v_after
    if drop <= 0:
        raise ModelError(f"the probe current raised the bitline ({v_before:.4f} V to {v_after:.4f} V): wrong sign or node")
    return current_ua * width_ns / drop


def cell_current_ua(t_from_ns, t_to_ns, c_bl_ff, drop_v=SLOPE_TO_V - SLOPE_FROM_V):
    """Read current from the time the bitline takes to fall by drop_v."""
    if t_to_ns <= t_from_ns:
        raise ModelError(f"the bitline crossed {SLOPE_TO_V} V below the rail before {SLOPE_FROM_V} V: edges swapped")
    return c_bl_ff * drop_v / (t_to_ns - t_from_ns)


def sense_table(reads):
    """Sense amplifier delay against split, the worse polarity at each SAE delay.

    reads holds (sae_delay_ns, split_mv, sense_ns) for reads of both polarities. At each delay the
    smaller split and the longer sense time are kept, so the table is pessimistic where the two differ.
    """
    by_delay = {}
    for delay, split, sense in reads:
        if split <= 0:
            raise ModelError(f"read with SAE {delay} ns after the wordline has a split of {split:.1f} mV: wrong polarity")
        if sense <= 0:
            raise ModelError(f"sense output moved {sense:.3f} ns before SAE: wrong edge")
        low, slow = by_delay.get(delay, (np.inf, 0.0))
        by_delay[delay] = (min(low, split), max(slow, sense))
    if len(by_delay) < 2:
        raise ModelError("the sense table needs two SAE delays or more")
    rows = sorted(by_delay.values())
    splits = [split for split, _ in rows]
    if len(set(splits)) != len(splits):
        raise ModelError("two SAE delays gave the same split")
    return rows


def split_table(reads):
    """Bitline split against the time the wordline has been up, the worse polarity at each SAE delay.

    reads holds (sae_delay_ns, measured_ns, split_mv) for reads of both polarities, where measured_ns
    is the time from the wordline's 50% rise to SAE's in that read. At each delay the read with the
    smaller split is kept, with its own time.
    """
    by_delay = {}
    for delay, measured, split in reads:
        if split <= 0:
            raise ModelError(f"read with SAE {delay} ns after the wordline has a split of {split:.1f} mV: wrong polarity")
        if measured <= 0:
            raise ModelError(f"SAE rose {measured:.3f} ns after the wordline: wrong edge or order")
        if delay not in by_delay or split < by_delay[delay][1]:
            by_delay[delay] = (measured, split)
    rows = sorted(by_delay.values())
    if len(rows) < 2:
        raise ModelError("the split table needs two SAE delays or more")
    times = [time for time, _ in rows]
    if len(set(times)) != len(times):
        raise ModelError("two SAE delays gave the same time")
    return rows


def split_at(table, up_ns):
    """The table's split in mV after the wordline has been up for up_ns: zero at the 50% rise, linear
    between the pairs, held after the last."""
    if up_ns <= 0:
        return 0.0
    times = [0.0] + [time for time, _ in table]
    splits = [0.0] + [split for _, split in table]
    return float(np.interp(up_ns, times, splits))


def error_pct(model, transistor, what="read access"):
    if transistor <= 0 or model <= 0:
        raise ModelError(f"{what} of {model} (model) against {transistor} (transistors)")
    return abs(model - transistor) / transistor * 100


def compare_parameters(passed, text):
    """The values the model printed against those passed; a missing, extra or different one is an error."""
    printed = {}
    for name, value in PARAMETER_LINE.findall(text):
        try:
            printed[name] = float(value)
        except ValueError:
            raise ModelError(f"the model printed {name} as {value}") from None
    missing = sorted(set(passed) - set(printed))
    if missing:
        raise ModelError(f"the model did not take {', '.join(missing)}")
    extra = sorted(set(printed) - set(passed))
    if extra:
        raise ModelError(f"the model ran with {', '.join(extra)}, which the bench did not pass")
    for name, value in passed.items():
        if not np.isclose(printed[name], float(f"{value:.6g}"), rtol=1e-6, atol=0):
            raise ModelError(f"the model ran with {name} = {printed[name]:.6g}, the bench passed {value:.6g}")
    return printed


def check_pwl(points):
    """PWL points as (time, level); times must rise strictly."""
    for (before, _), (after, _) in zip(points, points[1:]):
        if after <= before:
            raise ModelError(f"PWL time {after:.4f} ns does not follow {before:.4f} ns")
    return points


# decks

class Simulator:
    """Writes and runs the block decks in one folder with signoff's header and netlist."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header, self.netlist = Path(header).absolute(), Path(netlist).absolute()
        cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", STDCELLS, "spice", "sg13g2_stdcell.spice")
        for path in (self.header, self.netlist, cells):
            if not path.is_file():
                raise ModelError(f"{path} not found")
        self.stdcells = cells
        self.netlist_text = self.netlist.read_text(errors="replace")
        if not re.search(r"(?im)^\s*\.subckt\s+col16\s", self.netlist_text):
            raise ModelError(f"{self.netlist} holds no col16")
        # the drawn core's extraction, which the run's netlist holds where the bench lists the core
        self.drawn_core = bool(re.search(r"(?im)^\s*\.subckt\s+gombit_core\s", self.netlist_text))

    def includes(self):
        return [f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{self.stdcells}"']

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError("ngspice not found") from None
        output = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(output)
        problems = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line) or PWL_WARNING.search(line)]
        if done.returncode or problems:
            cause = problems[0] if problems else f"exit code {done.returncode}"
            raise ModelError(f"ngspice failed in {deck.name}: {cause}")
        return output


def macro_deck(simulator, plan, core_include=None, core_name=None):
    """A deck of make_decks with this run's header, netlist and absolute includes."""
    lines = decks.deck(plan).splitlines()
    sequencer = f".include {decks.SEQUENCERS[plan.sequencer][0]}"
    if plan.sequencer == "gate" and sequencer not in lines:
        raise ModelError(f"the deck of {plan.name} includes no {decks.SEQUENCERS[plan.sequencer][0]}")
    out = [lines[0], *simulator.includes()]
    # the drawn core's extraction, where the run's netlist holds it, takes the place of the core's
    # schematic levels (the periphery run keeps its own core of column loads)
    drawn_core = simulator.drawn_core and not core_include
    for line in lines[1:]:
        match = re.match(r"\.include (\S+)$", line)
        if match:
            path = match[1]
            if path.endswith("col16.spice"):
                continue
            if drawn_core and path.endswith(("gombit_core.spice", "rowdec.spice")):
                continue
            if plan.sequencer == "gate" and path == decks.SEQUENCERS[plan.sequencer][0]:
                path = SEQUENCER_NETLIST
            if core_include and path.endswith("gombit_core.spice"):
                path = core_include
            line = f'.include "{ROOT / path}"'
        if core_name and line.startswith("xcore "):
            line = re.sub(r"\sgombit_core$", f" {core_name}", line)
        out.append(line)
    return out


def column_load(netlist_text, vdd):
    """The load one column puts on the lines it shares: its precharge, write driver, sense amplifier,
    one cell on the far row, and the drawn column's wire capacitance on each line."""
    body = re.search(r"(?ims)^\s*\.subckt\s+col16\s+(.*?)^\s*\.ends", netlist_text)
    header = body[1].splitlines()[0]
    ports = header.split()
    wires = {port: 0.0 for port in ports}
    for line in body[1].splitlines()[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            value = spice_number(words[3])
            for node in words[1:3]:
                if node in wires:
                    wires[node] += value
    lines = ["* one column's load on the shared lines", f".subckt column_load {' '.join(ports)}",
             "xpch BL BLB PCH_B VDD pch", "xwdrv BL BLB D WE VDD VSS wdrv",
             "xsa BL BLB SAE sa_p sa_n VDD VSS sa", f"xcell BL BLB WL{FAR_ROW} VDD VSS bitcell"]
    for port in ports:
        if port not in ("VDD", "VSS", "Q", "D") and wires[port] > 0:
            lines.append(f"cw_{port} {port} VSS {wires[port]:.6g}")
    lines += [".ends"]
    return "\n".join(lines) + "\n", wires


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", word.strip().lower())
    if not match:
        raise ModelError(f"capacitance {word} is not a number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def periphery_plan():
    start = [0xAAAA] * decks.WORDS
    start[FAR_ROW] = 0x5555
    return decks.Plan("model_periphery", "model block: sequencer, line drivers and decoder", "gate",
                      [decks.Access("r", FAR_ROW), decks.Access("w", FAR_ROW, 0x5555)], start, tstep="0.2n")


def periphery_deck(simulator, vdd, plan):
    """The periphery run's circuit: the drawn core's extraction where the run's netlist holds it, its
    decoder, line drivers and wires as every macro bench has them and its cells started as the plan
    has them; else the schematic core with 16 column loads."""
    if simulator.drawn_core:
        lines = macro_deck(simulator, plan)
        return lines[:next(i for i, line in enumerate(lines) if line.startswith(".save"))]
    load, _ = column_load(simulator.netlist_text, vdd)
    core = (ROOT / "netlist" / "gombit_core.spice").read_text()
    core = re.sub(r"(?im)^(\.subckt\s+)gombit_core\b", r"\1gombit_core_loads", core)
    core = re.sub(r"(?im)^(xcol\d+\s.*\s)col16\s*$", r"\1column_load", core)
    (simulator.folder / "core_loads.spice").write_text(load + "\n" + core)
    lines = macro_deck(simulator, plan, core_include=str(simulator.folder / "core_loads.spice"), core_name="gombit_core_loads")
    lines = lines[:next(i for i, line in enumerate(lines) if line.startswith("* starting contents"))]
    # the column loads are schematic: KLU, as the configuration sets it, runs them
    return [line for line in lines if line != decks.SOLVER]


def periphery_run(simulator, vdd):
    """Sequencer, line drivers and decoder into the columns: a read of the far row, then a write."""
    plan = periphery_plan()
    lines = periphery_deck(simulator, vdd, plan)
    read, write = plan.p0(1), plan.p0(2)
    lead = decks.ns(0.4e-9)
    lines += ["* far wordline, SAE, precharge and WE lines",
              ".save v(clk) v(xcore.wl15) v(xcore.sae_line) v(xcore.pchb_line) v(xcore.we_line)",
              f".tran {plan.tstep} {decks.ns(plan.p0(3))}", "", ".control",
              # the operating point as the gate-level decks reach it, from the reset state
              decks.OPERATING_POINT, "run", "let half = vtop / 2",
              "let low20 = vtop * 0.2", "let high80 = vtop * 0.8",
              f"meas tran tp7 when v(clk)=$&half rise=1 td={decks.ns(read - PHASE - 0.4e-9)}",
              f"meas tran tp0 when v(clk)=$&half rise=1 td={decks.ns(read - 0.4e-9)}",
              f"meas tran tp2 when v(clk)=$&half rise=1 td={decks.ns(read + 2 * PHASE - 0.4e-9)}",
              f"meas tran tw0 when v(clk)=$&half rise=1 td={decks.ns(write - 0.4e-9)}",
              f"meas tran twl when v(xcore.wl15)=$&half rise=1 td={decks.ns(read - 0.4e-9)}",
              f"meas tran twl20 when v(xcore.wl15)=$&low20 rise=1 td={decks.ns(read - 0.4e-9)}",
              f"meas tran twl80 when v(xcore.wl15)=$&high80 rise=1 td={decks.ns(read - 0.4e-9)}",
              f"meas tran twlf when v(xcore.wl15)=$&half fall=1 td={decks.ns(read + 2 * PHASE - 0.4e-9)}",
              f"meas tran ts when v(xcore.sae_line)=$&half rise=1 td={decks.ns(read + 2 * PHASE - 0.4e-9)}",
              f"meas tran ts20 when v(xcore.sae_line)=$&low20 rise=1 td={decks.ns(read + 2 * PHASE - 0.4e-9)}",
              f"meas tran ts80 when v(xcore.sae_line)=$&high80 rise=1 td={decks.ns(read + 2 * PHASE - 0.4e-9)}",
              f"meas tran tpch when v(xcore.pchb_line)=$&half rise=1 td={decks.ns(read - PHASE - 0.4e-9)}",
              f"meas tran twe when v(xcore.we_line)=$&half rise=1 td={decks.ns(write - 0.4e-9)}",
              "let t_wl_rise_ns = (twl - tp0) * 1e9", "let t_wl_fall_ns = (twlf - tp2) * 1e9",
              "let t_sae_ns = (ts - tp2) * 1e9", "let t_pch_ns = (tpch - tp7) * 1e9", "let t_we_ns = (twe - tw0) * 1e9",
              "let wl_edge_ns = (twl80 - twl20) * 1e9", "let sae_edge_ns = (ts80 - ts20) * 1e9"]
    names = ["t_wl_rise_ns", "t_wl_fall_ns", "t_sae_ns", "t_pch_ns", "t_we_ns", "wl_edge_ns", "sae_edge_ns"]
    lines += [f'echo "block_{name} = $&{name}"' for name in names] + [".endc", ".end"]
    output = simulator.run("model_periphery", "\n".join(lines) + "\n")
    found = figures(output, [f"block_{name}" for name in names])
    return {name: found[f"block_{name}"] for name in names}


def column_reads():
    """(delay_ns, stored, row) of the column block's reads: at each SAE delay a 1 then a 0, so Q turns
    over at every read."""
    return [(delay, stored, FAR_ROW - 1 if stored else FAR_ROW) for delay in SPLIT_DELAYS_NS for stored in (1, 0)]


def column_waves(periphery, reads, first=8.0):
    """PWL points (ns, level) of precharge, the two wordlines and SAE for the column block's reads.

    As in the macro, SAE reaches half swing t_sae after its CLK edge and the wordline falls through
    half swing t_wl_fall after the same edge, so the wordline stays up through the sense.
    """
    wl_edge = max(periphery["wl_edge_ns"], 0.02) / 0.6
    sae_edge = max(periphery["sae_edge_ns"], 0.02) / 0.6
    wl_after_sae = periphery["t_wl_fall_ns"] - periphery["t_sae_ns"]
    # bitline capacitance: precharge off from 3 ns, the probe current from 3.5 ns
    precharge = [(0.0, 0), (3.0, 0), (3.05, 1), (6.0, 1), (6.05, 0)]
    wordlines = {FAR_ROW - 1: [(0.0, 0)], FAR_ROW: [(0.0, 0)]}
    sense = [(0.0, 0)]
    for index, (delay, stored, row) in enumerate(reads):
        begin = first + index * CYCLE_NS
        rise = begin + 2.5
        sae_half = rise + wl_edge / 2 + delay
        fire = sae_half - sae_edge / 2
        fall = sae_half + wl_after_sae - wl_edge / 2
        restore = max(fire + 1.5, fall + wl_edge + 0.3)
        if restore + 0.05 >= begin + CYCLE_NS:
            raise ModelError(f"the read with SAE {delay} ns after the wordline does not end within its {CYCLE_NS} ns cycle")
        precharge += [(begin + 2.0, 0), (begin + 2.05, 1), (restore, 1), (restore + 0.05, 0)]
        wordlines[row] += [(rise, 0), (rise + wl_edge, 1), (fall, 1), (fall + wl_edge, 0)]
        sense += [(fire, 0), (fire + sae_edge, 1), (fire + PHASE * 1e9 / 2, 1), (fire + PHASE * 1e9 / 2 + sae_edge, 0)]
    for points in (precharge, sense, *wordlines.values()):
        check_pwl(points)
    return precharge, wordlines, sense


def column_run(simulator, periphery, vdd):
    """The drawn column alone: bitline capacitance, read current, split and sense delay against time,
    latch and output buffer, with wordline and SAE edges as the periphery block gave them."""
    reads = column_reads()
    first = 8.0
    precharge, wordlines, sense = column_waves(periphery, reads, first)
    stop = first + len(reads) * CYCLE_NS

    def wave(points):
        return "pwl(" + " ".join(f"{time:.4f}n {'{vdd}' if level else 0}" for time, level in points) + ")"

    lines = ["Gombit model block: the drawn column", *simulator.includes(), ".csparam vtop={vdd}", "",
             "* supply through the grid's resistance", "vsupply supply 0 {vdd}", "rsupply supply vdd 1", "",
             "* lines through source resistance, edges as the periphery block measured them",
             f"vpch pch_src 0 {wave(precharge)}", "rpch pch_src pch_b 100",
             f"vsae sae_src 0 {wave(sense)}", "rsae sae_src sae 100",
             f"vwl14 wl14_src 0 {wave(wordlines[FAR_ROW - 1])}", "rwl14 wl14_src wl14 100",
             f"vwl15 wl15_src 0 {wave(wordlines[FAR_ROW])}", "rwl15 wl15_src wl15 100",
             "vidle idle 0 0", *[f"rwl{row} idle wl{row} 100" for row in range(FAR_ROW - 1)],
             "rwe idle we 100", "rd idle d 100", "",
             "* probe current that measures the bitline capacitance",
             f"iprobe bl 0 pulse(0 {PROBE_UA}u 3.5n 1p 1p {PROBE_NS}n 100n)", "",
             "xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b we sae d q vdd 0 col16",
             "cq q 0 10f", "xload qload q vdd 0 sg13g2_inv_1", "",
             "* row 14 holds 1, the far row 0, the others 1; the latch starts at 0 so the first read turns it over"]
    for row in range(decks.WORDS):
        value = 0 if row == FAR_ROW else 1
        lines.append(f".ic v(xcol.xcell{row}_q)={'{vdd}' if value else 0} v(xcol.xcell{row}_qb)={0 if value else '{vdd}'}")
    lines += [".ic v(xcol.q_int)=0 v(xcol.qb_int)={vdd}", "",
              ".save v(bl) v(blb) v(sae) v(xcol.sa_p) v(xcol.sa_n) v(q) v(wl14) v(wl15)",
              f".tran 0.02n {stop:.3f}n", "", ".control", "run", "let half = vtop / 2",
              f"let from_level = vtop - {SLOPE_FROM_V}", f"let to_level = vtop - {SLOPE_TO_V}",
              "meas tran vb_before find v(bl) at=3.45n",
              f"meas tran vb_after find v(bl) at={3.5 + PROBE_NS + 0.05:.3f}n",
              'echo "block_v_before = $&vb_before"', 'echo "block_v_after = $&vb_after"']
    for index, (delay, stored, row) in enumerate(reads):
        begin = first + index * CYCLE_NS
        low, high = ("bl", "blb") if stored == 0 else ("blb", "bl")
        out = "sa_p" if stored else "sa_n"
        at = f"td={begin + 2.2:.3f}n"
        lines += [f"meas tran tw{index} when v(wl{row})=$&half rise=1 {at}",
                  f"meas tran ts{index} when v(sae)=$&half rise=1 {at}",
                  f"meas tran vh{index} find v({high}) at=$&ts{index}", f"meas tran vl{index} find v({low}) at=$&ts{index}",
                  f"meas tran to{index} when v(xcol.{out})=$&half rise=1 {at}",
                  f"meas tran tq{index} when v(q)=$&half {'rise' if stored else 'fall'}=1 {at}",
                  f"let split{index} = (vh{index} - vl{index}) * 1000", f"let up{index} = (ts{index} - tw{index}) * 1e9",
                  f"let sense{index} = (to{index} - ts{index}) * 1e9", f"let latch{index} = (tq{index} - to{index}) * 1e9",
                  f'echo "block_split{index} = $&split{index}"', f'echo "block_up{index} = $&up{index}"',
                  f'echo "block_sense{index} = $&sense{index}"', f'echo "block_latch{index} = $&latch{index}"']
        if delay == max(SENSE_DELAYS_NS) and stored == 0:
            lines += [f"meas tran tf{index} when v(bl)=$&from_level fall=1 {at}",
                      f"meas tran tt{index} when v(bl)=$&to_level fall=1 {at}",
                      f"let slope_from = tf{index} * 1e9", f"let slope_to = tt{index} * 1e9",
                      'echo "block_slope_from = $&slope_from"', 'echo "block_slope_to = $&slope_to"']
    lines += [".endc", ".end"]
    output = simulator.run("model_column", "\n".join(lines) + "\n")

    names = ["block_v_before", "block_v_after", "block_slope_from", "block_slope_to"]
    names += [f"block_{kind}{index}" for index in range(len(reads)) for kind in ("split", "up", "sense", "latch")]
    found = figures(output, names)
    c_bl = bitline_capacitance_ff(found["block_v_before"], found["block_v_after"])
    i_cell = cell_current_ua(found["block_slope_from"], found["block_slope_to"], c_bl)
    splits = split_table([(delay, found[f"block_up{index}"], found[f"block_split{index}"])
                          for index, (delay, _, _) in enumerate(reads)])
    table = sense_table([(delay, found[f"block_split{index}"], found[f"block_sense{index}"])
                         for index, (delay, _, _) in enumerate(reads) if delay in SENSE_DELAYS_NS])
    latch = {stored: max(found[f"block_latch{index}"] for index, (_, kind, _) in enumerate(reads) if kind == stored)
             for stored in (0, 1)}
    if min(latch.values()) <= 0:
        raise ModelError("Q moved before the sense output: wrong edge")
    return {"c_bl_ff": c_bl, "i_cell_ua": i_cell, "splits": splits, "table": table,
            "t_q_rise_ns": latch[1], "t_q_fall_ns": latch[0]}


def margin_runs(simulator):
    """Read SNM, write margin and the critical pulse at three widths, from the project's own cell benches."""
    body = (ROOT / "benches" / "snm.sp").read_text().split("\n", 1)[1]
    simulator.run("model_snm", "\n".join(["Gombit model block: read SNM", *simulator.includes()[:2], body]))
    curve_a = snm.read_sweep(simulator.folder / snm.FILES["q"], "q")
    curve_b = snm.read_sweep(simulator.folder / snm.FILES["qb"], "qb")
    read_snm = snm.butterfly(curve_a, curve_b).read * 1e3

    body = (ROOT / "benches" / "wm.sp").read_text().split("\n", 1)[1]
    output = simulator.run("model_wm", "\n".join(["Gombit model block: write margin", *simulator.includes()[:2], body]))
    write_margin = figures(output, ["v_write_mv"])["v_write_mv"]

    vdd = float(os.environ["SIGNOFF_VDD"])
    margins = {"snm_mv": read_snm, "wm_mv": write_margin}
    for index, (width, high, steps) in enumerate(PULSE_WIDTHS):
        print(f"model: critical pulse of {width:g} ns", flush=True)
        simulate = dnm.ngspice(simulator.folder, simulator.header, simulator.netlist, os.environ.get("SIGNOFF_CORNER", "?"),
                               width_ns=width, prefix=f"dnm_w{index}")
        try:
            critical = dnm.bisect(simulate, vdd, high=high, steps=steps)
        except dnm.DnmError as error:
            raise ModelError(f"critical pulse of {width:g} ns: {error}") from None
        margins[f"crit_width{index}_ns"] = width
        margins[f"crit{index}_ua"] = critical
    return margins


def read_plan():
    """The far row with the two-phase wordline, then row 14 with the one-phase wordline, so that Q turns
    over at both reads; bit 15 reads 0 and bit 14 reads 1 in the first, the opposite in the second."""
    start = [0xAAAA] * decks.WORDS
    start[FAR_ROW] = 0x5555
    accesses = [decks.Access("r", FAR_ROW, width=2, label="read"), decks.Access("r", FAR_ROW - 1, width=1, label="read 1ph")]
    plan = decks.Plan("model_read", "model check: reads of the far rows", "gate", accesses, start, tstep="0.2n", latches=0xAAAA)
    plan.extra_saves = [f"v(xcore.{line}{column})" for column in (14, 15) for line in ("bl", "blb")]
    plan.extra = ["", "* from the P0 and P(w) edges to Q at half swing, and the split where SAE crosses half swing"]
    for frame, (access, suffix) in enumerate(zip(accesses, ("", "_1ph")), start=1):
        at = plan.p0(frame)
        zero, one = (15, 14) if access.row == FAR_ROW else (14, 15)
        plan.extra += [f"meas tran tp0 when v(clk)=$&half rise=1 td={decks.ns(at - 0.4e-9)}",
                       f"meas tran tpw when v(clk)=$&half rise=1 td={decks.ns(at + access.width * PHASE - 0.4e-9)}",
                       f"meas tran tsense when v(xcore.sae_line)=$&half rise=1 td={decks.ns(at + access.width * PHASE - 0.4e-9)}",
                       f"meas tran tq15 when v(q15)=$&half cross=1 td={decks.ns(at)}",
                       f"meas tran tq14 when v(q14)=$&half cross=1 td={decks.ns(at)}",
                       f"meas tran vzero find v(xcore.bl{zero}) at=$&tsense", f"meas tran vzerob find v(xcore.blb{zero}) at=$&tsense",
                       f"meas tran vone find v(xcore.bl{one}) at=$&tsense", f"meas tran voneb find v(xcore.blb{one}) at=$&tsense",
                       "let tq = max(tq15, tq14)",
                       f"let t_read{suffix}_ns = (tq - tp0) * 1e9", f"let t_pw_q{suffix}_ns = (tq - tpw) * 1e9",
                       f"let split{suffix}_mv = min(vzerob - vzero, vone - voneb) * 1000",
                       f'echo "tran_t_read{suffix}_ns = $&t_read{suffix}_ns"', f'echo "tran_t_pw_q{suffix}_ns = $&t_pw_q{suffix}_ns"',
                       f'echo "tran_split{suffix}_mv = $&split{suffix}_mv"']
    plan.extra += ["rusage trantime", "rusage accept", "rusage traniter"]
    return plan


def transistor_read(simulator):
    """The far rows read on the whole macro in three frames, as the access bench reads them."""
    output = simulator.run("model_read", "\n".join(macro_deck(simulator, read_plan())) + "\n")
    names = [f"tran_{name}{suffix}_{unit}" for suffix in ("", "_1ph") for name, unit in (("t_read", "ns"), ("t_pw_q", "ns"), ("split", "mv"))]
    found = figures(output, names + ["bit_errors"])
    if found["bit_errors"] != 0:
        raise ModelError(f"the transistor read returned {found['bit_errors']:.0f} wrong bits")
    return {name[len("tran_"):]: found[name] for name in names}


# the model

def sense_offset_mv(corner):
    if corner not in SENSE_OFFSET_MV:
        raise ModelError(f"no sense amplifier offset for corner {corner!r}")
    return SENSE_OFFSET_MV[corner]


def plusargs(vdd, periphery, column, margins, offset_mv):
    values = {"vdd": vdd, "phase_ns": PHASE * 1e9,
              **{name: periphery[name] for name in ("t_wl_rise_ns", "t_wl_fall_ns", "t_sae_ns", "t_pch_ns", "t_we_ns")},
              "offset_mv": offset_mv}
    for index, (time, split) in enumerate(column["splits"]):
        values[f"split_t{index}_ns"] = time
        values[f"split{index}_mv"] = split
    for index, (split, delay) in enumerate(column["table"]):
        values[f"sa_split{index}_mv"] = split
        values[f"sa_delay{index}_ns"] = delay
    values |= {"t_q_rise_ns": column["t_q_rise_ns"], "t_q_fall_ns": column["t_q_fall_ns"], **margins}
    return values


def write_parameters(path, values, corner):
    """The plusargs the model runs with, one a line, for `make model-record`."""
    lines = [f"# gombit model parameters, corner: {corner}"] + [f"+{name}={value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, values):
    """Compile the model's read bench and run it with this corner's parameters."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", STDCELLS, "verilog")
    sources = [*MODEL_SOURCES, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")
    image = Path(folder, "gombit_model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {done.stderr.strip().splitlines()[-1:]}")
    arguments = [f"+{name}={value:.6g}" for name, value in values.items()]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder)
    Path(folder, "model.log").write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"the model's read bench failed with exit code {done.returncode}; see model.log")
    compare_parameters(values, done.stdout)
    found = figures(done.stdout, ["t_read_ns", "t_pw_q_ns", "split_mv", "t_read_1ph_ns", "t_pw_q_1ph_ns", "split_1ph_mv", "errors"])
    if found["errors"] != 0:
        raise ModelError(f"the model read {found['errors']:.0f} bits wrong")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Timed model's parameters from block runs, and its reads against the transistors")
    parser.parse_args(arguments)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; run under signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        offset = sense_offset_mv(corner)
        simulator = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

        print("model: periphery block", flush=True)
        periphery = periphery_run(simulator, vdd)
        print("model: column block", flush=True)
        column = column_run(simulator, periphery, vdd)
        print("model: cell margins", flush=True)
        margins = margin_runs(simulator)
        values = plusargs(vdd, periphery, column, margins, offset)
        write_parameters(simulator.folder / PARAMETER_FILE, values, corner)
        for name, value in values.items():
            print(f"{name} = {value:.5g}")
        print(f"i_cell_ua = {column['i_cell_ua']:.5g}")
        print(f"c_bl_ff = {column['c_bl_ff']:.5g}")

        print("model: transistor reads", flush=True)
        transistor = transistor_read(simulator)
        print("model: timed model", flush=True)
        model = run_model(simulator.folder, values)

        # the split the table gives at the one-phase sense, and what I x t / C would give there
        up_1ph = PHASE * 1e9 + values["t_sae_ns"] - values["t_wl_rise_ns"]
        expected = min(split_at(column["splits"], up_1ph), vdd * 1e3)
        if abs(expected - model["split_1ph_mv"]) > 1.0:
            raise ModelError(f"the model's one-phase split is {model['split_1ph_mv']:.1f} mV where its table gives {expected:.1f} mV")
        linear = min(column["i_cell_ua"] * up_1ph / column["c_bl_ff"] * 1e3, vdd * 1e3)

        errors = {"access_err_pct": error_pct(model["t_read_ns"], transistor["t_read_ns"]),
                  "pw_q_err_pct": error_pct(model["t_pw_q_ns"], transistor["t_pw_q_ns"], "P2 edge to Q"),
                  "pw_q_1ph_err_pct": error_pct(model["t_pw_q_1ph_ns"], transistor["t_pw_q_1ph_ns"], "P1 edge to Q"),
                  "split_1ph_err_pct": error_pct(model["split_1ph_mv"], transistor["split_1ph_mv"], "one-phase split")}
    except (ModelError, snm.SnmError, dnm.DnmError, OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    for name in ("t_read", "t_pw_q", "split", "t_read_1ph", "t_pw_q_1ph", "split_1ph"):
        unit = "mv" if name.startswith("split") else "ns"
        print(f"{name}_tran_{unit} = {transistor[f'{name}_{unit}']:.5g}")
        print(f"{name}_{unit} = {model[f'{name}_{unit}']:.5g}")
    print(f"split_1ph_itc_mv = {linear:.5g}")
    for name, value in errors.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
