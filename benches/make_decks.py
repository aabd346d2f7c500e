"""Gombit macro testbench writer

Types out the macro-level decks (func, access, droop, energy, standby, clockstop) beside this file.
Every deck drives the pins through kit buffers from PWL sources behind 100 ohm, loads each Q
with 10 fF and a kit inverter, and checks data in its own .control section.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

PHASE = 1.25e-9
FRAME = 8 * PHASE
FIRST_P0 = 2.5e-9
RESET_RELEASE = 2.0e-9
EDGE = 50e-12
# a wordline window opens 0.3 ns before the P0 edge and closes 1.5 ns after the P(w) edge, which
# covers the fall through the line driver and four decoder stages
WINDOW_LEAD = 0.3e-9
WINDOW_TAIL = 1.5e-9
WORDS = 16
BITS = 16
RAIL_SHARE = 0.1

# The column is drawn, so its inner nets carry the extracted netlist's flat names (x1/n becomes
# x1_n); the macro decks reach them through gombit_core, where signoff does not rewrite probes.
COLUMN_EXTRACTED = True

# The gate-level benches take the synthesized netlist, not the OpenROAD flow's routed one: with the
# routed netlist the operating point at ss_cold failed after gmin and source stepping, the standby
# run at ff_hot took 40 minutes instead of 89 s and the energy run at tt over 27 (doc/failures.md).
SEQUENCERS = {
    "cosim": ("netlist/ctrl_cosim.spice", "gombit_ctrl_cosim"),
    "gate": ("build/ctrl/gombit_ctrl.spice", "gombit_ctrl"),
}
DECKS = ("func", "access", "droop", "energy", "standby", "clockstop")


@dataclass
class Access:
    op: str
    row: int = 0
    data: int = 0
    width: int = 2
    label: str = ""
    bus: int = None


@dataclass
class Plan:
    name: str
    title: str
    sequencer: str
    accesses: list
    contents: list
    tstep: str = "0.5n"
    tmax: str = ""
    separate_drivers: bool = True
    tail: float = 0.0
    stop_clock: bool = False
    pause: tuple = ()
    droop: tuple = ()
    latches: int = 0
    clock_pins: bool = False
    extra: list = field(default_factory=list)
    extra_saves: list = field(default_factory=list)
    # frames whose D moves at another time than P4 of the frame before, by frame
    data_times: dict = field(default_factory=dict)

    @property
    def frames(self):
        """Frame 0 follows reset; access k runs in frame k + 1."""
        return len(self.accesses) + 1

    def edge(self, index):
        """Time of rising CLK edge index; edge 8 f opens P0 of frame f, and a pause delays the later edges."""
        time = FIRST_P0 + index * PHASE
        if self.pause and index >= 8 * self.pause[0]:
            time += self.pause[1]
        return time

    def p0(self, frame):
        return self.edge(8 * frame)

    def change(self, frame):
        """Inputs for a frame move in P4 of the frame before, ahead of the P7 edge that samples them."""
        return self.edge(8 * frame - 4) + PHASE / 2


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def checkerboard(row):
    return 0xAAAA if row % 2 == 0 else 0x5555


def distinct_word(row):
    return (row | row << 4 | (~row & 0xF) << 8 | (~row & 0xF) << 12) & 0xFFFF


def bit(value, index):
    return (value >> index) & 1


def width_pins(width):
    return {1: (0, 1), 2: (1, 0), 3: (1, 1), 0: (0, 0)}[width]


def cell_node(column, row, side):
    joint = "_" if COLUMN_EXTRACTED else "."
    return f"xcore.xcol{column}.xcell{row}{joint}{side}"


def latch_node(column, side):
    return f"xcore.xcol{column}.{side}"


def step_wave(levels, times):
    """PWL points for a logic level that changes at the given times."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if before != after:
            points += [(time, before), (time + EDGE, after)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{ns(time)} {'{vdd}' if level else 0}" for time, level in points) + ")"


def input_waves(plan):
    """Pin levels for every frame, each set in P4 of the frame before its own (D where data_times says)."""
    change = [plan.change(frame) for frame in range(1, plan.frames)]
    data_change = [plan.data_times.get(frame, time) for frame, time in zip(range(1, plan.frames), change)]
    last_data = 0
    per_frame = {name: [0] for name in ["cen", "wen", "wlw1", "wlw0", *[f"a{i}" for i in range(4)], *[f"d{i}" for i in range(BITS)]]}
    per_frame["wlw1"], per_frame["wlw0"] = [1], [0]
    for access in plan.accesses:
        if access.op == "w":
            last_data = access.data
        elif access.bus is not None:
            last_data = access.bus
        high, low = width_pins(access.width)
        levels = {"cen": int(access.op in "rw"), "wen": int(access.op == "w"), "wlw1": high, "wlw0": low}
        levels |= {f"a{i}": bit(access.row, i) for i in range(4)}
        levels |= {f"d{i}": bit(last_data, i) for i in range(BITS)}
        for name, level in levels.items():
            per_frame[name].append(level)
    return {name: step_wave(levels, data_change if name[0] == "d" else change) for name, levels in per_frame.items()}


def clock_wave(plan):
    """A free-running pulse, or PWL edges where the clock pauses or stops."""
    if not (plan.stop_clock or plan.pause):
        return f"pulse(0 {{vdd}} {ns(FIRST_P0 - PHASE - EDGE / 2)} {ns(EDGE)} {ns(EDGE)} {ns(PHASE / 2 - EDGE)} {ns(PHASE)})"
    edges = [(0.0, 0)]
    last = 8 * plan.frames if plan.stop_clock else 8 * plan.frames + 8 * int(plan.tail / FRAME + 1)
    for index in range(last):
        rise = plan.edge(index)
        edges += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + PHASE / 2 - EDGE / 2, 1), (rise + PHASE / 2 + EDGE / 2, 0)]
    return pwl(edges)


def expected_reads(plan):
    """(frame, row, word, width, label) of every read, from the starting contents and the writes."""
    memory, reads = list(plan.contents), []
    for index, access in enumerate(plan.accesses):
        if access.op == "w":
            memory[access.row] = access.data
        elif access.op == "r":
            reads.append((index + 1, access.row, memory[access.row], access.width, access.label))
    return reads


def window(plan, index, access):
    """The wordline window of the access in frame index + 1, with its rise and fall allowance (WLW 0 acts as 2)."""
    start = plan.p0(index + 1)
    return start - WINDOW_LEAD, start + (access.width or 2) * PHASE + WINDOW_TAIL


def windows(plan):
    """Per row, the wordline windows of its accesses."""
    found = {row: [] for row in range(WORDS)}
    for index, access in enumerate(plan.accesses):
        if access.op in "rw":
            found[access.row].append(window(plan, index, access))
    return found


def outside(windows_of_row, signal):
    """A control-language expression: the signal after reset where the time lies outside every window."""
    mask = "".join(f" * ((time lt {ns(a)}) + (time gt {ns(b)}))" for a, b in windows_of_row)
    return f"{signal} * (time gt {ns(FIRST_P0)}){mask}"


def starting_nodes(plan):
    """(node, level) of every cell and latch node that .ic sets."""
    nodes = []
    for column in range(BITS):
        for row in range(WORDS):
            value = bit(plan.contents[row], column)
            nodes += [(cell_node(column, row, "q"), value), (cell_node(column, row, "qb"), 1 - value)]
        high = bit(plan.latches, column)
        nodes += [(latch_node(column, "q_int"), high), (latch_node(column, "qb_int"), 1 - high)]
    return nodes


def deck(plan):
    include, subckt = SEQUENCERS[plan.sequencer]
    stop = plan.p0(plan.frames) + plan.tail
    driver_supply = "vdd_drv" if plan.separate_drivers else "vdd"
    lines = [
        f"Gombit {plan.title}",
        "* Generated by benches/make_decks.py; edit the generator, not this file.",
        "",
        ".include netlist/gombit_core.spice",
        ".include netlist/rowdec.spice",
        ".include netlist/col16.spice",
        f".include {include}",
        ".csparam vtop={vdd}",
        "",
    ]
    if plan.sequencer == "cosim":
        # Gear's step collapsed to 6e-22 s in a read of the droop bench at tt (ngspice: "timestep too
        # small, cause unrecorded"); the trapezoidal rule runs it through, at the same tolerances and
        # in fewer steps. These benches count bits; the timed and energy benches keep gear.
        lines += [".option method=trap", ""]
    if plan.sequencer == "gate":
        # The kit's latches leave stack nodes between off transistors; at -40 C their leakage is too
        # small for an operating point (KLU fails, Sparse took 14 minutes of source stepping). A
        # 1 Tohm shunt on every node, 1 pA at 1 V and about 10 nA over the macro, gives them a path.
        lines += [".option rshunt=1e12", ""]

    # supply
    if plan.droop:
        start, depth, length = plan.droop
        lines += ["* supply dropping 150 mV for 2 ns, delivered through 1 ohm",
                  f"vvdd vdd_source 0 pwl(0 {{vdd}} {ns(start)} {{vdd}} {ns(start + 100e-12)} {{vdd-{depth}}} "
                  f"{ns(start + 100e-12 + length)} {{vdd-{depth}}} {ns(start + 200e-12 + length)} {{vdd}})",
                  "rgrid vdd_source vdd 1"]
    else:
        lines += ["* supply", "vvdd vdd 0 {vdd}"]
    if plan.separate_drivers:
        lines += ["vdrv vdd_drv 0 {vdd}"]
    lines += ["vseq vdd vdd_seq 0", ""]

    # clock
    clock_pin = "clk_pin" if plan.clock_pins else "clk"
    lines += ["* clock and reset through kit buffers", f"vclk clk_src 0 {clock_wave(plan)}", "rclk clk_src clk_in 100",
              f"xclk {clock_pin} clk_in {driver_supply} 0 sg13g2_buf_4"]
    if plan.clock_pins:
        lines += ["* the charge the sequencer's CLK pins draw from the clock driver", "vclkpin clk_pin clk 0"]
    lines += [f"vrst rst_src 0 {pwl([(0.0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + EDGE, 1)])}", "rrst rst_src rst_in 100",
              f"xrst rst_n rst_in {driver_supply} 0 sg13g2_buf_2", ""]

    # pins
    lines += ["* request, address and data through kit buffers"]
    for name, points in input_waves(plan).items():
        lines += [f"v{name} {name}_src 0 {pwl(points)}", f"r{name} {name}_src {name}_in 100",
                  f"x{name} {name} {name}_in {driver_supply} 0 sg13g2_buf_2"]
    lines += [""]

    # macro
    data_pins = " ".join(f"d{i}" for i in range(BITS))
    out_pins = " ".join(f"q{i}" for i in range(BITS))
    lines += ["* sequencer and core",
              f"xctrl clk rst_n cen wen wlw1 wlw0 pch_b wlen sae we vdd_seq 0 {subckt}",
              f"xcore pch_b wlen sae we a0 a1 a2 a3 {data_pins} {out_pins} vdd 0 gombit_core", ""]
    lines += ["* output loads"]
    for i in range(BITS):
        lines += [f"cq{i} q{i} 0 10f", f"xload{i} qload{i} q{i} {driver_supply} 0 sg13g2_inv_1"]
    lines += [""]

    # starting state
    lines += ["* starting contents and latches"]
    nodes = starting_nodes(plan)
    for first, second in zip(nodes[::2], nodes[1::2]):
        lines.append(f".ic v({first[0]})={'{vdd}' if first[1] else 0} v({second[0]})={'{vdd}' if second[1] else 0}")
    lines += [""]

    saved = ["v(clk)", "v(wlen)", "v(sae)", "v(we)", "v(pch_b)", "v(xcore.we_line)", "v(xcore.sae_line)",
             *[f"v(q{i})" for i in range(BITS)], *[f"v(xcore.wl{row})" for row in range(WORDS)], "i(vvdd)", "i(vseq)"]
    saved += [f"v({node})" for node, _ in nodes]
    saved += [saved_node for saved_node in plan.extra_saves if saved_node not in saved]
    if plan.clock_pins:
        saved.append("i(vclkpin)")
    tran = f".tran {plan.tstep} {ns(stop)}" + (f" 0 {plan.tmax}" if plan.tmax else "")
    lines += [f".save {' '.join(saved)}", tran, "", ".control", "run", "let half = vtop / 2"]
    lines += start_checks(nodes)
    lines += data_checks(plan)
    lines += wordline_checks(plan)
    lines += plan.extra
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_checks(nodes):
    """Count the .ic nodes found at their level at the first time point, since ngspice ignores .ic on
    a missing node."""
    lines = ["", "* every .ic node found at its level", "let ic_found = 0"]
    for node, level in nodes:
        lines += ["let icv = -1", f"let icv = v({node})[0]",
                  f"let ic_found = ic_found + (abs(icv - {level} * vtop) lt {RAIL_SHARE} * vtop)"]
    lines += ['echo "ic_nodes = $&ic_found"', f"let ic_missing = {len(nodes)} - ic_found"]
    return lines


def data_checks(plan):
    """Count bits of Q that differ from the expected word late in each read's frame."""
    lines = ["", "* compare Q with the expected word in P7 of every read", "let bit_errors = 0"]
    for frame, row, word, width, label in expected_reads(plan):
        at = ns(plan.p0(frame) + 7.5 * PHASE)
        for i in range(BITS):
            test = "lt" if bit(word, i) else "gt"
            lines += [f"meas tran qv find v(q{i}) at={at}", f"let bit_errors = bit_errors + (qv {test} half)"]
    lines += ["if ic_missing = 0", '  echo "bit_errors = $&bit_errors"', "else",
              '  echo "$&ic_missing .ic nodes missing: no data figure"', "end"]
    return lines


def wordline_checks(plan):
    """Largest wordline and WE excursion outside their windows, and rows that rose outside them."""
    rows = windows(plan)
    lines = ["", "* wordlines and WE outside their windows", "let wl_excursion = 0", "let wrong_rows = 0"]
    for row in range(WORDS):
        lines += [f"let outside_wl = {outside(rows[row], f'v(xcore.wl{row})')}",
                  "let wl_excursion = max(wl_excursion, vecmax(outside_wl))",
                  "let wrong_rows = wrong_rows + (vecmax(outside_wl) gt half)"]
    write_windows = [window(plan, index, access) for index, access in enumerate(plan.accesses) if access.op == "w"]
    lines += [f"let outside_we = {outside(write_windows, 'v(xcore.we_line)')}",
              "let we_excursion = vecmax(outside_we)",
              "let wl_excursion_mv = wl_excursion * 1000", "let we_excursion_mv = we_excursion * 1000",
              'echo "wl_excursion_mv = $&wl_excursion_mv"', 'echo "we_excursion_mv = $&we_excursion_mv"',
              'echo "wrong_rows = $&wrong_rows"']
    return lines


def edge_time(name, signal, after, edge="rise"):
    return [f"meas tran {name} when {signal}=$&half {edge}=1 td={ns(after)}"]


def rail_checks(at, bitlines=False):
    """Count cell, latch and (optionally) bitline nodes found, and those not within 10% of a rail."""
    nodes = [cell_node(c, r, side) for c in range(BITS) for r in range(WORDS) for side in ("q", "qb")]
    nodes += [latch_node(c, side) for c in range(BITS) for side in ("q_int", "qb_int")]
    if bitlines:
        nodes += [f"xcore.{line}{c}" for c in range(BITS) for line in ("bl", "blb")]
    lines = ["", "* every cell and latch node near a rail", "let rail_found = 0", "let undefined_nodes = 0"]
    for node in nodes:
        lines += ["let nv = -1", f"meas tran nv find v({node}) at={ns(at)}",
                  "let rail_found = rail_found + (nv ge 0)",
                  f"let undefined_nodes = undefined_nodes + (nv gt {RAIL_SHARE} * vtop) * (nv lt {1 - RAIL_SHARE} * vtop)"]
    lines += ['echo "rail_nodes = $&rail_found"', 'echo "undefined_nodes = $&undefined_nodes"',
              f"let settled = (rail_found = {len(nodes)}) * (undefined_nodes = 0) * (ic_missing = 0)"]
    return lines, nodes


def func_plan():
    first = [checkerboard(row) for row in range(WORDS)]
    second = [word ^ 0xFFFF for word in first]
    accesses = [Access("w", row, first[row]) for row in range(WORDS)] + [Access("r", row) for row in range(WORDS)]
    accesses += [Access("w", row, second[row]) for row in range(WORDS)] + [Access("r", row) for row in range(WORDS)]
    plan = Plan("func", "function: checkerboard and inverse, all rows", "cosim", accesses, second, separate_drivers=False)
    # clock to WLEN of the co-simulated view, for the gate-level figure of the access bench
    plan.extra = ["", "* clock to WLEN of the first access"] + edge_time("tp0", "v(clk)", plan.p0(1) - 0.4e-9)
    plan.extra += edge_time("tw", "v(wlen)", plan.p0(1) - 0.4e-9)
    plan.extra += ["let t_clk_wlen_ns = (tw - tp0) * 1e9", 'echo "t_clk_wlen_ns = $&t_clk_wlen_ns"']
    return plan


def access_plan():
    # Column 15 reads 0 against 15 cells holding 1 and column 14 reads 1 against 15 cells holding 0
    # in the same access, so one read gives both polarities at the far end of the wordline.
    start = [0xAAAA] * WORDS
    start[15] = 0x5555
    # The one-phase write follows a read and is read back by the one-phase read, whose Q crosses
    # from the read before, so one frame serves each sequence.
    accesses = [Access("r", 15, width=2, label="read"),
                Access("w", 15, 0xAAAA, label="write"),
                Access("r", 15, bus=0x5555, label="write then read, D opposite"),
                Access("w", 15, 0x5555, width=1, label="read then write, one phase"),
                Access("idle", 3, bus=0x0F0F, label="idle after write, A and D moving"),
                Access("r", 15, width=1, label="read 1ph"),
                Access("w", 14, 0xFFFF, width=3, label="write 3ph"),
                Access("r", 14, width=3, label="read 3ph"),
                Access("r", 3, label="idle kept row 3"),
                Access("r", 15, width=0, label="width 0 acts as 2")]
    plan = Plan("access", "read access and sequences", "gate", accesses, start, tstep="0.2n", latches=0xAAAA)
    # The next access's D (0xFFFF after 0x0F0F: columns 14 and 15 rise) moves at the earliest edge
    # the pins table allows during the one-phase read, the falling CLK edge in P1, while SAE is still
    # high and both bitlines float, so that the D edge couples into them through the write driver
    # as the sense ends.
    frame = [access.label for access in accesses].index("read 1ph") + 1
    plan.data_times = {frame + 1: plan.edge(8 * frame + 1) + PHASE / 2 - EDGE / 2}
    plan.extra_saves = [f"v(xcore.{line}{column})" for column in (14, 15) for line in ("bl", "blb")]
    plan.extra = access_extra(plan)
    return plan


def access_extra(plan):
    reads = {label: frame for frame, row, word, width, label in expected_reads(plan)}
    lines = ["", "* read access from the P0 edge to Q at half swing: bit 15 reads 0, bit 14 reads 1"]
    for label, suffix in (("read", ""), ("read 1ph", "_1ph")):
        start = plan.p0(reads[label])
        lines += edge_time("tp0", "v(clk)", start - 0.4e-9)
        lines += [f"meas tran tq15 when v(q15)=$&half cross=1 td={ns(start)}",
                  f"meas tran tq14 when v(q14)=$&half cross=1 td={ns(start)}",
                  f"let t_read0{suffix}_ns = (tq15 - tp0) * 1e9", f"let t_read1{suffix}_ns = (tq14 - tp0) * 1e9",
                  f"let t_read{suffix}_ns = max(t_read0{suffix}_ns, t_read1{suffix}_ns)",
                  f'echo "t_read0{suffix}_ns = $&t_read0{suffix}_ns"', f'echo "t_read1{suffix}_ns = $&t_read1{suffix}_ns"',
                  f'echo "t_read{suffix}_ns = $&t_read{suffix}_ns"']

        # bitline split where SAE crosses half swing at the far columns
        width = 1 if suffix else 2
        lines += edge_time("tsense", "v(xcore.sae_line)", start + width * PHASE - 0.4e-9)
        for column in (14, 15):
            lines += [f"meas tran bl{column} find v(xcore.bl{column}) at=$&tsense",
                      f"meas tran blb{column} find v(xcore.blb{column}) at=$&tsense"]
        lines += [f"let split_wlw{width}_mv = min(bl14 - blb14, blb15 - bl15) * 1000",
                  f'echo "split_wlw{width}_mv = $&split_wlw{width}_mv"']
        if not suffix:
            lines += edge_time("tw", "v(wlen)", start - 0.4e-9)
            lines += edge_time("twl", "v(xcore.wl15)", start - 0.4e-9)
            lines += edge_time("tp2", "v(clk)", start + 2 * PHASE - 0.4e-9)
            lines += edge_time("ts", "v(xcore.sae_line)", start + 2 * PHASE - 0.4e-9)
            lines += edge_time("twlf", "v(xcore.wl15)", start + 2 * PHASE - 0.4e-9, "fall")
            lines += ["let t_clk_wlen_ns = (tw - tp0) * 1e9", "let t_clk_wl_ns = (twl - tp0) * 1e9",
                      "let t_clk_sae_ns = (ts - tp2) * 1e9", "let t_clk_wl_fall_ns = (twlf - tp2) * 1e9",
                      'echo "t_clk_wlen_ns = $&t_clk_wlen_ns"', 'echo "t_clk_wl_ns = $&t_clk_wl_ns"',
                      'echo "t_clk_sae_ns = $&t_clk_sae_ns"', 'echo "t_clk_wl_fall_ns = $&t_clk_wl_fall_ns"']
    return lines


def droop_plan():
    start = [distinct_word(row) for row in range(WORDS)]
    accesses = [Access("r", 9, label="read during droop")] + [Access("r", row) for row in range(WORDS)]
    plan = Plan("droop", "supply droop during another row's read", "cosim", accesses, start, separate_drivers=False)
    plan.droop = (plan.p0(1), 0.15, 1.9e-9)
    return plan


def energy_plan():
    start = [checkerboard(row) for row in range(WORDS)]
    accesses = [Access("r", 15)]
    for index in range(4):
        row = (5 * index + 2) % WORDS
        accesses += [Access("r", row), Access("w", row, (checkerboard(row) ^ (0xFFFF if index % 2 else 0)))]
    plan = Plan("energy", "energy per access, reads and writes alternating", "gate", accesses, start,
                latches=checkerboard(15), clock_pins=True)
    first, count = 2, len(accesses) - 1
    begin, end = plan.change(first), plan.change(first + count)
    checks, nodes = rail_checks(begin)
    plan.extra_saves = [f"v({node})" for node in nodes]
    plan.extra = checks + [
        "", f"* VDD charge over {count} accesses, with the sequencer's share and the clock pins apart",
        f"meas tran charge integ i(vvdd) from={ns(begin)} to={ns(end)}",
        f"meas tran charge_seq integ i(vseq) from={ns(begin)} to={ns(end)}",
        "let clock_in = i(vclkpin) * (i(vclkpin) gt 0)",
        f"meas tran charge_clock integ clock_in from={ns(begin)} to={ns(end)}",
        f"let e_supply_pj = -charge * vtop / {count} * 1e12",
        f"let e_seq_pj = charge_seq * vtop / {count} * 1e12",
        f"let e_clock_pins_pj = charge_clock * vtop / {count} * 1e12",
        "let e_array_pj = e_supply_pj - e_seq_pj",
        "let e_total_pj = e_supply_pj + e_clock_pins_pj",
        "if settled",
        '  echo "e_access_pj = $&e_total_pj"',
        "else",
        '  echo "not every node is found near a rail: no energy figure"',
        "end",
        'echo "e_seq_pj = $&e_seq_pj"', 'echo "e_clock_pins_pj = $&e_clock_pins_pj"', 'echo "e_array_pj = $&e_array_pj"']
    return plan


def standby_plan():
    start = [checkerboard(row) for row in range(WORDS)]
    accesses = [Access("r", 15), Access("idle", 15)]
    plan = Plan("standby", "standby current, clock stopped", "gate", accesses, start, latches=checkerboard(15),
                tail=40e-9, stop_clock=True)
    settle = plan.p0(plan.frames) + 20e-9
    checks, nodes = rail_checks(settle, bitlines=True)
    plan.extra_saves = [f"v({node})" for node in nodes]
    plan.extra = checks + [
        "", "* VDD current averaged over 20 ns with the clock stopped",
        f"meas tran i_vdd avg i(vvdd) from={ns(settle)} to={ns(settle + 20e-9)}",
        "let i_standby = -i_vdd * 1e6",
        "if settled",
        '  echo "i_standby_ua = $&i_standby"',
        "else",
        '  echo "not every node is found near a rail: no standby figure"',
        "end"]
    return plan


def clockstop_plan():
    # The clock stops for 2 us after the P7 edge that sampled the idle request, the state the pins
    # table allows, then every row is read back.
    start = [distinct_word(row) for row in range(WORDS)]
    accesses = [Access("r", 9), Access("idle", 9)] + [Access("r", row) for row in range(WORDS)]
    plan = Plan("clockstop", "clock stopped for 2 us, every row read back", "cosim", accesses, start,
                separate_drivers=False, pause=(2, 2e-6), tmax="2n")
    return plan


def plans():
    return [func_plan(), access_plan(), droop_plan(), energy_plan(), standby_plan(), clockstop_plan()]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path, help="where the decks go")
    parser.add_argument("--check", action="store_true", help="compare with the decks in the folder instead of writing")
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    stale = []
    for plan in plans():
        path = arguments.folder / f"{plan.name}.sp"
        text = deck(plan)
        if arguments.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(path)
            continue
        path.write_text(text)
        print(f"wrote {path}")
    if stale:
        print(f"make_decks: {', '.join(map(str, stale))} differ from what the generator writes; run make decks",
              file=sys.stderr)
        return 1
    if arguments.check:
        print("make_decks: committed decks match the generator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
