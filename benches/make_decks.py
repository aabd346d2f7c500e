"""Gombit macro testbench writer

Types out the macro-level decks (func, func_inverse, access, droop, energy, standby, clockstop, core) beside
this file. Every deck drives the pins through kit buffers from PWL sources behind 100 ohm, loads each Q
with 10 fF and a kit inverter, and checks data in its own .control section.
"""

import argparse
import os
import re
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
# a probe's value before its measure, far from any node voltage: a node at a rail can sit a few
# microvolts below 0 V
MISSING = -100

# The core is drawn, and every macro bench runs its extraction: the inner nets of the columns carry
# the extracted netlist's flat names (xcol3/xcell5/q becomes xcol3_xcell5_q), which the decks name
# themselves, since signoff does not rewrite probes that reach into a cell through a loop.
CORE_EXTRACTED = True

# The gate-level benches take the OpenROAD flow's routed netlist, typed out as kit-cell SPICE with
# its wire capacitance (mk/flow.mk), clock buffers and repair buffers included.
ROOT = Path(__file__).absolute().parents[1]
SEQUENCERS = {
    "cosim": ("netlist/ctrl_cosim.spice", "gombit_ctrl_cosim"),
    "gate": ("build/flow/gombit_ctrl.spice", "gombit_ctrl"),
    # the synthesized netlist without wires, for a configuration of kind analog, which extracts the
    # kit's cells: their extraction in the routed netlist stopped ngspice's transient operating point
    # at ss_cold and tt on an inner node of a kit cell (doc/failures.md); the column bench takes the same
    "synth": ("build/ctrl/gombit_ctrl.spice", "gombit_ctrl"),
}
# the sequencers in kit cells, which start from their reset state
GATE_LEVEL = ("gate", "synth")
# the solver of the routed sequencer's decks, set after signoff's own options
SOLVER = ".option sparse"
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# ngspice's transient operating point alone: no Newton, gmin or source stepping, 100 ps steps for
# 10 ns, supplies on from the start
OPERATING_POINT = "optran 0 0 0 100p 10n 0"
# the deck's nodes on the sequencer's ports, in their order
CTRL_NODES = ["clk", "rst_n", "cen", "wen", "wlw1", "wlw0", "pch_b", "wlen", "sae", "we", "vdd_seq", "0"]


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
    hold_at: float = 0.0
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
    joint = "_" if CORE_EXTRACTED else "."
    return f"xcore.xcol{column}{joint}xcell{row}_{side}"


def latch_node(column, side):
    joint = "_" if CORE_EXTRACTED else "."
    return f"xcore.xcol{column}{joint}{side}"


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


def final_contents(plan):
    """The word each row holds after the last access."""
    memory = list(plan.contents)
    for access in plan.accesses:
        if access.op == "w":
            memory[access.row] = access.data
    return memory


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


class StartError(Exception):
    pass


def kit_cell_pins(path):
    """Pin names of each kit cell, in the order of its .subckt line."""
    pins = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StartError(f"kit cells: {error}") from None
    for words in (line.split() for line in text.splitlines()):
        if len(words) > 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise StartError(f"no .subckt lines in {path}")
    return pins


def flop_starts(netlist, cell_pins, top="gombit_ctrl"):
    """(node, level) of every flip-flop output of the sequencer at its reset value.

    A flip-flop is a kit cell with a CLK pin and a Q or Q_N output; RESET_B clears it, SET_B sets it.
    One with neither has no reset value to start from, and is an error.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise StartError(f"sequencer netlist: {error}") from None
    body = re.search(rf"(?ims)^\.subckt\s+{top}\s(.*?)$(.*?)^\.ends", text)
    if not body:
        raise StartError(f"no .subckt {top} in {netlist}")
    ports = [port.lower() for port in body[1].split()]
    starts = []
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        kind = words[-1]
        if kind not in cell_pins:
            raise StartError(f"{words[0]}: {kind} is not a kit cell")
        pins = cell_pins[kind]
        if len(words) - 2 != len(pins):
            raise StartError(f"{words[0]}: {len(words) - 2} nodes for the {len(pins)} pins of {kind}")
        nodes = dict(zip(pins, words[1:-1]))
        if "CLK" not in nodes or not {"Q", "Q_N"} & set(nodes):
            continue
        if "RESET_B" in nodes and "SET_B" not in nodes:
            level = 0
        elif "SET_B" in nodes and "RESET_B" not in nodes:
            level = 1
        else:
            raise StartError(f"{words[0]}: {kind} has no single reset pin to start from")
        for pin, value in (("Q", level), ("Q_N", 1 - level)):
            if pin in nodes:
                starts.append((nodes[pin].lower(), value))
    if not starts:
        raise StartError(f"no flip-flop in {top} of {netlist}")
    return ports, starts


def sequencer_start(include):
    """.ic lines that start the gate-level sequencer's flip-flops at their reset values, named from
    the netlist the deck includes."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_SPICE)
    ports, starts = flop_starts(ROOT / include, kit_cell_pins(cells))
    if len(ports) != len(CTRL_NODES):
        raise StartError(f"{include}: {len(ports)} ports where the deck connects {len(CTRL_NODES)}")
    outer = dict(zip(ports, CTRL_NODES))
    return [f".ic v({outer.get(node, 'xctrl.' + node)})={'{vdd}' if level else 0}" for node, level in starts]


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
    if plan.sequencer in GATE_LEVEL:
        # The kit's latches leave stack nodes between off transistors; at -40 C their leakage is too
        # small for an operating point (KLU fails, Sparse took 14 minutes of source stepping). A
        # 1 Tohm shunt on every node, 1 pA at 1 V and about 10 nA over the macro, gives them a path.
        lines += [".option rshunt=1e12", ""]
    if plan.sequencer == "gate":
        # On the drawn core's flat extraction KLU took about 25 Newton iterations a time point in the
        # routed sequencer's decks: the access bench at tt ran out of its 30 minutes where the
        # schematic core took 398 s, and the same netlist in another line order failed its
        # operating point. Sparse 1.3 runs them at the same tolerances (doc/failures.md); the
        # co-simulated decks keep KLU, which runs them as fast as before.
        lines += [SOLVER, ""]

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
              f"xctrl {' '.join(CTRL_NODES)} {subckt}",
              f"xcore pch_b wlen sae we a0 a1 a2 a3 {data_pins} {out_pins} vdd 0 gombit_core", ""]
    if plan.sequencer in GATE_LEVEL:
        # Start the operating point where reset holds the sequencer: RST_N is low through it and every
        # flip-flop output sits at its reset value. Left free, KLU's operating point at ss_cold
        # depended on the order of the netlist's lines, and failed for some orders (doc/failures.md).
        lines += ["* sequencer flip-flops at their reset values", *sequencer_start(include), ""]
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
    lines += [f".save {' '.join(saved)}", tran, "", ".control"]
    if plan.sequencer == "gate":
        # Reach the operating point by a 10 ns transient from that start, with the supplies on and
        # reset held, skipping the Newton, gmin and source stepping whose success at ss_cold turned
        # on the order of the sequencer's lines even with the flip-flops started (doc/failures.md)
        lines += [OPERATING_POINT]
    lines += ["run", "let half = vtop / 2"]
    lines += start_checks(plan)
    lines += data_checks(plan)
    lines += wordline_checks(plan)
    lines += plan.extra
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def word_list(count):
    return " ".join(str(index) for index in range(count))


def cell_levels(memory):
    """The q level of every cell, column by column, in the order the control loops walk them."""
    return " ".join(str(bit(memory[row], column)) for column in range(BITS) for row in range(WORDS))


def probe_lines(node, at, found, errors, level=None):
    """Control lines that measure a node at a time, count it in found when it is there, and count
    it in errors when it is not within RAIL_SHARE of its level (of either rail when level is None)."""
    if at is None:
        measure = ["let nv = -1", f"let nv = v({node})[0]"]
    else:
        measure = [f"let nv = {MISSING}", f"meas tran nv find v({node}) at={ns(at)}"]
    seen = "(nv gt -0.5)" if at is None else f"(nv gt {MISSING / 2})"
    if level is None:
        wrong = f"(nv gt {RAIL_SHARE} * vtop) * (nv lt {1 - RAIL_SHARE} * vtop)"
    else:
        wrong = f"(abs(nv - ({level}) * vtop) gt {RAIL_SHARE} * vtop)"
    return measure + [f"let {found} = {found} + {seen}", f"let {errors} = {errors} + {seen} * {wrong}"]


def node_loop(at, found, errors, memory=None, latches=None, with_latches=True, bitlines=False):
    """A control loop over the columns and their rows: every cell's q and qb, each latch's q_int and
    qb_int unless with_latches is False, and the bitlines if asked; at their word's levels where memory
    is given, else at either rail. Returns the lines and the count of nodes it visits."""
    lines = []
    if memory is not None:
        lines += [f"compose cell_q values {cell_levels(memory)}"]
        if with_latches:
            lines += [f"compose latch_q values {' '.join(str(bit(latches, column)) for column in range(BITS))}"]
    levels = memory is not None
    lines += ["let k = 0", f"foreach c {word_list(BITS)}", f"  foreach r {word_list(WORDS)}"]
    for side, level in (("q", "cell_q[k]"), ("qb", "1 - cell_q[k]")):
        lines += ["    " + line for line in probe_lines(cell_node("{$c}", "{$r}", side), at, found, errors,
                                                          level if levels else None)]
    lines += ["    let k = k + 1", "  end"]
    for side, level in (("q_int", "latch_q[{$c}]"), ("qb_int", "1 - latch_q[{$c}]")) if with_latches else ():
        lines += ["  " + line for line in probe_lines(latch_node("{$c}", side), at, found, errors,
                                                      level if levels else None)]
    if bitlines:
        for line in ("bl", "blb"):
            lines += ["  " + text for text in probe_lines(f"xcore.{line}{{$c}}", at, found, errors)]
    lines += ["end"]
    count = BITS * (2 * WORDS + (2 if with_latches else 0) + (2 if bitlines else 0))
    return lines, count


def start_checks(plan):
    """Count the .ic nodes found at their level at the first time point, since ngspice ignores .ic on
    a missing node."""
    loop, count = node_loop(None, "ic_found", "ic_wrong", plan.contents, plan.latches)
    lines = ["", "* every .ic node found at its level", "let ic_found = 0", "let ic_wrong = 0", *loop,
             "let ic_found = ic_found - ic_wrong", 'echo "ic_nodes = $&ic_found"', f"let ic_missing = {count} - ic_found"]
    return lines


def data_checks(plan):
    """Count bits of Q that differ from the expected word late in each read's frame."""
    reads = expected_reads(plan)
    lines = ["", "* compare Q with the expected word in P7 of every read", "let bit_errors = 0"]
    if reads:
        times = " ".join(f"{plan.p0(frame) + 7.5 * PHASE:.6e}" for frame, _, _, _, _ in reads)
        bits = " ".join(str(bit(word, i)) for _, _, word, _, _ in reads for i in range(BITS))
        lines += [f"compose read_bits values {bits}", "let k = 0",
                  f"foreach at {times}", f"  foreach i {word_list(BITS)}",
                  "    meas tran qv find v(q{$i}) at={$at}",
                  "    let bit_errors = bit_errors + (read_bits[k] gt 0.5) * (qv lt half) + (read_bits[k] lt 0.5) * (qv gt half)",
                  "    let k = k + 1", "  end", "end"]
    if plan.hold_at:
        lines += hold_checks(plan)
    lines += ["if ic_missing = 0", '  echo "bit_errors = $&bit_errors"', "else",
              '  echo "$&ic_missing .ic nodes missing: no data figure"', "end"]
    return lines


def hold_checks(plan):
    """Count cells whose q or qb is not within 10% of the rail their word puts it at, after the event;
    a node that is not found leaves no data figure."""
    loop, count = node_loop(plan.hold_at, "hold_found", "hold_errors", final_contents(plan), with_latches=False)
    lines = ["", f"* every cell node at its rail at {ns(plan.hold_at)}", "let hold_found = 0", "let hold_errors = 0", *loop]
    lines += ['echo "hold_nodes = $&hold_found"', 'echo "hold_errors = $&hold_errors"',
              "let bit_errors = bit_errors + hold_errors",
              f"let ic_missing = ic_missing + {count} - hold_found"]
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
    loop, count = node_loop(at, "rail_found", "undefined_nodes", bitlines=bitlines)
    lines = ["", "* every cell and latch node near a rail", "let rail_found = 0", "let undefined_nodes = 0", *loop,
             'echo "rail_nodes = $&rail_found"', 'echo "undefined_nodes = $&undefined_nodes"',
             f"let settled = (rail_found = {count}) * (undefined_nodes = 0) * (ic_missing = 0)"]
    return lines, nodes


def func_plan(inverse=False):
    # The checkerboard and its inverse run as two benches of half the length each: the checkerboard
    # is written over rows that hold the inverse, and the inverse over rows that hold the checkerboard,
    # so every write turns every bit over, as in one run of both.
    board = [checkerboard(row) for row in range(WORDS)]
    inverse_board = [word ^ 0xFFFF for word in board]
    written, held = (inverse_board, board) if inverse else (board, inverse_board)
    accesses = [Access("w", row, written[row]) for row in range(WORDS)] + [Access("r", row) for row in range(WORDS)]
    if inverse:
        return Plan("func_inverse", "function: inverse checkerboard, all rows", "cosim", accesses, held,
                    separate_drivers=False)
    plan = Plan("func", "function: checkerboard, all rows", "cosim", accesses, held, separate_drivers=False)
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
    # Row 9 is read through Q while the supply drops; the cell nodes of every row are then judged in
    # P7 of the same frame, 5 ns after the supply is back, in place of reading each row back.
    start = [distinct_word(row) for row in range(WORDS)]
    accesses = [Access("r", 9, label="read during droop")]
    plan = Plan("droop", "supply droop during another row's read", "cosim", accesses, start, separate_drivers=False)
    plan.droop = (plan.p0(1), 0.15, 1.9e-9)
    plan.hold_at = plan.p0(1) + 7.5 * PHASE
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
    # The routed sequencer runs its clock tree cells from vclktree and returns the free clock's wiring
    # capacitance through vclkwire (CLK) and vtreewire (the tree's nets), 0 V sources inside it.
    tree, root_wire, tree_wire = (f"i(v.xctrl.{name})" for name in ("vclktree", "vclkwire", "vtreewire"))
    plan.extra_saves = [f"v({node})" for node in nodes] + [tree, root_wire, tree_wire]
    window = f"from={ns(begin)} to={ns(end)}"
    plan.extra = checks + [
        "", f"* VDD charge over {count} accesses; the split adds up to the whole: sequencer cells, clock tree,",
        "* clock pins, clock wiring and array. The clock wiring's charge counts from its own return, and",
        "* comes out of the clock driver's share (CLK) or the tree's supply (the tree's nets).",
        f"meas tran charge integ i(vvdd) {window}",
        f"meas tran charge_seq integ i(vseq) {window}",
        f"meas tran charge_tree integ {tree} {window}",
        "let clock_in = i(vclkpin) * (i(vclkpin) gt 0)",
        f"meas tran charge_clock integ clock_in {window}",
        f"let root_wire_in = {root_wire} * ({root_wire} gt 0)",
        f"meas tran charge_root_wire integ root_wire_in {window}",
        f"let tree_wire_in = {tree_wire} * ({tree_wire} gt 0)",
        f"meas tran charge_tree_wire integ tree_wire_in {window}",
        f"let per_access = vtop / {count} * 1e12",
        "let e_supply_pj = -charge * per_access",
        "let e_seq_pj = (charge_seq - charge_tree) * per_access",
        "let e_clock_tree_pj = (charge_tree - charge_tree_wire) * per_access",
        "let e_clock_pins_pj = (charge_clock - charge_root_wire) * per_access",
        "let e_clock_wire_pj = (charge_root_wire + charge_tree_wire) * per_access",
        "let e_array_pj = e_supply_pj - charge_seq * per_access",
        "let e_total_pj = e_supply_pj + charge_clock * per_access",
        "if settled",
        '  echo "e_access_pj = $&e_total_pj"',
        "else",
        '  echo "not every node is found near a rail: no energy figure"',
        "end",
        'echo "e_seq_pj = $&e_seq_pj"', 'echo "e_clock_tree_pj = $&e_clock_tree_pj"',
        'echo "e_clock_pins_pj = $&e_clock_pins_pj"', 'echo "e_clock_wire_pj = $&e_clock_wire_pj"',
        'echo "e_array_pj = $&e_array_pj"']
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
    # table allows. The first access after it reads row 0 through Q, the case where floating
    # bitlines would overwrite the cell, and then every cell node is judged at its rail.
    start = [distinct_word(row) for row in range(WORDS)]
    accesses = [Access("r", 9), Access("idle", 9), Access("r", 0, label="first read after the stop")]
    plan = Plan("clockstop", "clock stopped for 2 us, then a read and every cell judged", "cosim", accesses, start,
                separate_drivers=False, pause=(2, 2e-6), tmax="2n")
    plan.hold_at = plan.p0(plan.frames - 1) + 7.5 * PHASE
    return plan


def core_plan():
    # One one-phase read of row 15 through the core's own ports, as the access bench starts it:
    # column 15 reads 0 against 15 cells holding 1 and column 14 reads 1 against 15 cells holding 0.
    start = [0xAAAA] * WORDS
    start[15] = 0x5555
    plan = Plan("core", "bitline split at the far column's sense amplifier, one-phase read", "synth",
                [Access("r", 15, width=1, label="read 1ph")], start, tstep="0.2n", latches=0xAAAA)
    plan.extra_saves = [f"v(xcore.{line}{column})" for column in (14, 15) for line in ("bl", "blb")]
    start_time = plan.p0(1)
    plan.extra = ["", "* bitline split where SAE crosses half swing in the far columns"]
    plan.extra += edge_time("tsense", "v(xcore.sae_line)", start_time + PHASE - 0.4e-9)
    for column in (14, 15):
        plan.extra += [f"meas tran bl{column} find v(xcore.bl{column}) at=$&tsense",
                       f"meas tran blb{column} find v(xcore.blb{column}) at=$&tsense"]
    plan.extra += ["let split_mv = min(bl14 - blb14, blb15 - bl15) * 1000", 'echo "split_mv = $&split_mv"']
    return plan


def plans():
    return [func_plan(), func_plan(inverse=True), access_plan(), droop_plan(), energy_plan(), standby_plan(),
            clockstop_plan(), core_plan()]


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
