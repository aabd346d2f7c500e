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
PHASE = decks.PHASE
FAR_ROW = 15
# SAE fires this long after the wordline's 50% rise in the column block's reads, one read of each
# polarity at each delay; the splits they give span the sense amplifier's range at every corner.
SENSE_DELAYS_NS = (0.08, 0.15, 0.3, 0.8)
SLOPE_FROM_V, SLOPE_TO_V = 0.05, 0.25
PROBE_UA, PROBE_NS = 2.0, 2.0
CYCLE_NS = 8.0
NGSPICE_ERROR = dnm.NGSPICE_ERROR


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


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise ModelError(f"read access of {model_ns} ns (model) against {transistor_ns} ns (transistors)")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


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
        problems = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
        if done.returncode or problems:
            cause = problems[0] if problems else f"exit code {done.returncode}"
            raise ModelError(f"ngspice failed in {deck.name}: {cause}")
        return output


def macro_deck(simulator, plan, core_include=None, core_name=None):
    """A deck of make_decks with this run's header, netlist and absolute includes."""
    lines = decks.deck(plan).splitlines()
    out = [lines[0], *simulator.includes()]
    for line in lines[1:]:
        match = re.match(r"\.include (\S+)$", line)
        if match:
            path = match[1]
            if path.endswith("col16.spice"):
                continue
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


def periphery_run(simulator, vdd):
    """Sequencer, line drivers and decoder into 16 column loads: a read of the far row, then a write."""
    load, _ = column_load(simulator.netlist_text, vdd)
    core = (ROOT / "netlist" / "gombit_core.spice").read_text()
    core = re.sub(r"(?im)^(\.subckt\s+)gombit_core\b", r"\1gombit_core_loads", core)
    core = re.sub(r"(?im)^(xcol\d+\s.*\s)col16\s*$", r"\1column_load", core)
    (simulator.folder / "core_loads.spice").write_text(load + "\n" + core)

    start = [0xAAAA] * decks.WORDS
    start[FAR_ROW] = 0x5555
    plan = decks.Plan("model_periphery", "model block: sequencer, line drivers and decoder", "gate",
                      [decks.Access("r", FAR_ROW), decks.Access("w", FAR_ROW, 0x5555)], start, tstep="0.2n")
    lines = macro_deck(simulator, plan, core_include=str(simulator.folder / "core_loads.spice"), core_name="gombit_core_loads")
    lines = lines[:next(i for i, line in enumerate(lines) if line.startswith("* starting contents"))]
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
    return [(delay, stored, FAR_ROW - 1 if stored else FAR_ROW) for delay in SENSE_DELAYS_NS for stored in (1, 0)]


def column_run(simulator, periphery, vdd):
    """The drawn column alone: bitline capacitance, read current, sense delay against split, latch and
    output buffer, with wordline and SAE edges as the periphery block gave them."""
    wl_edge = max(periphery["wl_edge_ns"], 0.02) / 0.6
    sae_edge = max(periphery["sae_edge_ns"], 0.02) / 0.6
    reads = column_reads()
    first = 8.0
    precharge = [(0.0, 0)]
    wordlines = {FAR_ROW - 1: [(0.0, 0)], FAR_ROW: [(0.0, 0)]}
    sense = [(0.0, 0)]
    for index, (delay, stored, row) in enumerate(reads):
        begin = first + index * CYCLE_NS
        rise = begin + 2.5
        fire = rise + wl_edge / 2 + delay - sae_edge / 2
        precharge += [(begin + 2.0, 0), (begin + 2.05, 1), (fire + 1.5, 1), (fire + 1.55, 0)]
        wordlines[row] += [(rise, 0), (rise + wl_edge, 1), (fire, 1), (fire + wl_edge, 0)]
        sense += [(fire, 0), (fire + sae_edge, 1), (fire + 0.625, 1), (fire + 0.625 + sae_edge, 0)]
    # bitline capacitance: precharge off from 3 ns, the probe current from 3.5 ns
    precharge = [(0.0, 0), (3.0, 0), (3.05, 1), (6.0, 1), (6.05, 0)] + precharge[1:]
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
              ".save v(bl) v(blb) v(sae) v(xcol.sa_p) v(xcol.sa_n) v(q) v(wl15)",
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
        lines += [f"meas tran ts{index} when v(sae)=$&half rise=1 {at}",
                  f"meas tran vh{index} find v({high}) at=$&ts{index}", f"meas tran vl{index} find v({low}) at=$&ts{index}",
                  f"meas tran to{index} when v(xcol.{out})=$&half rise=1 {at}",
                  f"meas tran tq{index} when v(q)=$&half {'rise' if stored else 'fall'}=1 {at}",
                  f"let split{index} = (vh{index} - vl{index}) * 1000",
                  f"let sense{index} = (to{index} - ts{index}) * 1e9", f"let latch{index} = (tq{index} - to{index}) * 1e9",
                  f'echo "block_split{index} = $&split{index}"', f'echo "block_sense{index} = $&sense{index}"',
                  f'echo "block_latch{index} = $&latch{index}"']
        if delay == max(SENSE_DELAYS_NS) and stored == 0:
            lines += [f"meas tran tf{index} when v(bl)=$&from_level fall=1 {at}",
                      f"meas tran tt{index} when v(bl)=$&to_level fall=1 {at}",
                      f"let slope_from = tf{index} * 1e9", f"let slope_to = tt{index} * 1e9",
                      'echo "block_slope_from = $&slope_from"', 'echo "block_slope_to = $&slope_to"']
    lines += [".endc", ".end"]
    output = simulator.run("model_column", "\n".join(lines) + "\n")

    names = ["block_v_before", "block_v_after", "block_slope_from", "block_slope_to"]
    names += [f"block_{kind}{index}" for index in range(len(reads)) for kind in ("split", "sense", "latch")]
    found = figures(output, names)
    c_bl = bitline_capacitance_ff(found["block_v_before"], found["block_v_after"])
    i_cell = cell_current_ua(found["block_slope_from"], found["block_slope_to"], c_bl)
    table = sense_table([(delay, found[f"block_split{index}"], found[f"block_sense{index}"])
                         for index, (delay, _, _) in enumerate(reads)])
    latch = {stored: max(found[f"block_latch{index}"] for index, (_, kind, _) in enumerate(reads) if kind == stored)
             for stored in (0, 1)}
    if min(latch.values()) <= 0:
        raise ModelError("Q moved before the sense output: wrong edge")
    return {"c_bl_ff": c_bl, "i_cell_ua": i_cell, "table": table, "t_q_rise_ns": latch[1], "t_q_fall_ns": latch[0]}


def margin_runs(simulator):
    """Read SNM, write margin and the critical pulse, from the project's own cell benches."""
    body = (ROOT / "benches" / "snm.sp").read_text().split("\n", 1)[1]
    simulator.run("model_snm", "\n".join(["Gombit model block: read SNM", *simulator.includes()[:2], body]))
    curve_a = snm.read_sweep(simulator.folder / snm.FILES["q"], "q")
    curve_b = snm.read_sweep(simulator.folder / snm.FILES["qb"], "qb")
    read_snm = snm.butterfly(curve_a, curve_b).read * 1e3

    body = (ROOT / "benches" / "wm.sp").read_text().split("\n", 1)[1]
    output = simulator.run("model_wm", "\n".join(["Gombit model block: write margin", *simulator.includes()[:2], body]))
    write_margin = figures(output, ["v_write_mv"])["v_write_mv"]

    vdd = float(os.environ["SIGNOFF_VDD"])
    simulate = dnm.ngspice(simulator.folder, simulator.header, simulator.netlist, os.environ.get("SIGNOFF_CORNER", "?"))
    try:
        critical = dnm.bisect(simulate, vdd)
    except dnm.DnmError as error:
        raise ModelError(f"critical pulse: {error}") from None
    return {"snm_mv": read_snm, "wm_mv": write_margin, "i_crit_ua": critical}


def transistor_read(simulator):
    """The access bench's read of the far row on the whole macro, in two frames."""
    start = [0xAAAA] * decks.WORDS
    start[FAR_ROW] = 0x5555
    plan = decks.Plan("model_read", "model check: read of the far row", "gate", [decks.Access("r", FAR_ROW, label="read")],
                      start, tstep="0.2n", latches=0xAAAA)
    at = plan.p0(1)
    plan.extra = ["", "* read access from the P0 edge to Q at half swing: bit 15 reads 0, bit 14 reads 1",
                  f"meas tran tp0 when v(clk)=$&half rise=1 td={decks.ns(at - 0.4e-9)}",
                  f"meas tran tq15 when v(q15)=$&half cross=1 td={decks.ns(at)}",
                  f"meas tran tq14 when v(q14)=$&half cross=1 td={decks.ns(at)}",
                  "let t_read_ns = max(tq15 - tp0, tq14 - tp0) * 1e9", 'echo "tran_t_read_ns = $&t_read_ns"']
    output = simulator.run("model_read", "\n".join(macro_deck(simulator, plan)) + "\n")
    found = figures(output, ["tran_t_read_ns", "bit_errors"])
    if found["bit_errors"] != 0:
        raise ModelError(f"the transistor read returned {found['bit_errors']:.0f} wrong bits")
    return found["tran_t_read_ns"]


# the model

def plusargs(vdd, periphery, column, margins):
    values = {"vdd": vdd, **{name: periphery[name] for name in ("t_wl_rise_ns", "t_wl_fall_ns", "t_sae_ns", "t_pch_ns", "t_we_ns")},
              "i_cell_ua": column["i_cell_ua"], "c_bl_ff": column["c_bl_ff"],
              "t_q_rise_ns": column["t_q_rise_ns"], "t_q_fall_ns": column["t_q_fall_ns"], **margins}
    for index, (split, delay) in enumerate(column["table"]):
        values[f"sa_split{index}_mv"] = split
        values[f"sa_delay{index}_ns"] = delay
    return values


def run_model(folder, values, offset_mv):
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
    arguments = [f"+{name}={value:.6g}" for name, value in {**values, "offset_mv": offset_mv}.items()]
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder)
    Path(folder, "model.log").write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"the model's read bench failed with exit code {done.returncode}; see model.log")
    found = figures(done.stdout, ["t_read_ns", "t_read_1ph_ns", "split_mv", "errors"])
    if found["errors"] != 0:
        raise ModelError(f"the model read {found['errors']:.0f} bits wrong")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Timed model's parameters from block runs, and its read against the transistors")
    parser.add_argument("--offset-mv", type=float, default=100.0,
                        help="sense amplifier offset the model resolves against (the project's sense_offset bound)")
    options = parser.parse_args(arguments)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; run under signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        simulator = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

        print("model: periphery block", flush=True)
        periphery = periphery_run(simulator, vdd)
        print("model: column block", flush=True)
        column = column_run(simulator, periphery, vdd)
        print("model: cell margins", flush=True)
        margins = margin_runs(simulator)
        values = plusargs(vdd, periphery, column, margins)
        for name, value in values.items():
            print(f"{name} = {value:.5g}")
        print("model: transistor read", flush=True)
        transistor = transistor_read(simulator)
        print(f"t_read_tran_ns = {transistor:.5g}")
        print("model: timed model", flush=True)
        model = run_model(simulator.folder, values, options.offset_mv)
        error = access_error_pct(model["t_read_ns"], transistor)
    except (ModelError, snm.SnmError, dnm.DnmError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    print(f"split_mv = {model['split_mv']:.5g}")
    print(f"t_read_1ph_ns = {model['t_read_1ph_ns']:.5g}")
    print(f"t_read_ns = {model['t_read_ns']:.5g}")
    print(f"access_err_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
